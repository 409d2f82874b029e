VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN shared ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 8140 ) ;
ROW ROW_0 igdar_site 0 0 N DO 80 BY 1 STEP 480 0 ;
ROW ROW_1 igdar_site 0 4070 FS DO 80 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - b0 igdar__ndrbias_1 + PLACED ( 20160 0 ) N ;
    - u0 igdar__ndrcb4_1 + PLACED ( 1920 0 ) N ;
    - u1 igdar__ndrcb6_1 + PLACED ( 1920 4070 ) FS ;
END COMPONENTS
NETS 1 ;
    - nb ( b0 NB ) ( u0 NB ) ( u1 NB ) + USE SIGNAL
      + ROUTED met1 ( 2160 1665 ) ( 20400 * )
      NEW met2 ( 2160 1665 ) ( * 6475 ) ;
END NETS
END DESIGN
