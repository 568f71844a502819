VERSION 5.8 ;
DIVIDERCHAR "/" ;
DESIGN lavssc_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 150000 120000 ) ;
END DESIGN
