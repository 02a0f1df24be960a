VERSION 5.8 ;
DESIGN trim_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 0 40000 ) ( 40000 40000 ) ( 40000 0 ) ;
END DESIGN
