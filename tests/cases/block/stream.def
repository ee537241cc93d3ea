VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN stream ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 21600 11340 ) ;
ROW ROW_0 pc_site 0 0 N DO 45 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
    - stage0 pc_ninv_1 + PLACED ( 0 0 ) N ;
    - FILLER_0_43 pc_fill_2 + SOURCE DIST + PLACED ( 20640 0 ) N ;
END COMPONENTS
END DESIGN
