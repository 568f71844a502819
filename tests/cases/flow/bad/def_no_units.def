VERSION 5.8 ;
DESIGN lavssc_ctrl ;
DIEAREA ( 0 0 ) ( 150000 120000 ) ;
END DESIGN
