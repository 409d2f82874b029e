VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_in_row ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 8140 ) ;
ROW ROW_0 igdar_site 0 0 N DO 80 BY 1 STEP 480 0 ;
ROW ROW_1 igdar_site 0 4070 FS DO 80 BY 1 STEP 480 0 ;
COMPONENTS 4 ;
    - b0 igdar__ndrbias_1 + PLACED ( 20160 0 ) N ;
    - b2 igdar__ndrbias_1 + PLACED ( 30240 0 ) N ;
    - u0 igdar__ndrcb4_1 + PLACED ( 1920 0 ) N ;
    - i0 igdar__inv_1 + PLACED ( 1920 4070 ) FS ;
END COMPONENTS
NETS 1 ;
    - nb0 ( b0 NB ) ( u0 NB ) + USE SIGNAL ;
END NETS
END DESIGN
