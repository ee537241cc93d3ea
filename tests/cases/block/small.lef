VERSION 5.8 ;

SITE pc_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 11.34 ;
END pc_site

MACRO pc_cell
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.4 BY 11.34 ;
  SITE pc_site ;
END pc_cell

MACRO pc_gap
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  SIZE 0.48 BY 11.34 ;
  SITE pc_site ;
END pc_gap

END LIBRARY
