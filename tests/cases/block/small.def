VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 45360 ) ;
ROW ROW_0 pc_site 2400 11340 N DO 10 BY 1 STEP 480 0 ;
ROW ROW_1 pc_site 2400 22680 FS DO 10 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - left pc_cell + PLACED ( 2400 11340 ) N ;
    - right pc_cell + PLACED ( 2400 22680 ) FS ;
    - FILLER_0_5 pc_gap + SOURCE DIST + PLACED ( 4800 11340 ) N ;
END COMPONENTS
END DESIGN
