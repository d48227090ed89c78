VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN stub_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 10080 ) ;
COMPONENTS 3 ;
    - u0 stub_1 + PLACED ( 960 3360 ) N ;
    - u1 stub_1 + PLACED ( 1440 6720 ) FS ;
    - u2 stub_2 + FIXED ( 2400 3360 ) N ;
END COMPONENTS
PINS 2 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 1200 360 ) N ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER TopMetal1 ( -820 -3000 ) ( 820 3000 )
        + FIXED ( 3600 5040 ) N ;
END PINS
SPECIALNETS 1 ;
    - VDD ( PIN VDD ) + USE POWER
      + ROUTED TopMetal1 1640 + SHAPE STRIPE ( 3600 2040 ) ( 3600 8040 )
      NEW Metal1 300 + SHAPE FOLLOWPIN ( 960 6720 ) ( 3360 6720 ) ;
END SPECIALNETS
NETS 1 ;
    - A ( PIN A ) + USE SIGNAL
      + ROUTED Metal2 ( 1200 420 0 ) ( * 2520 )
      NEW Metal1 ( 1200 2520 ) Via1_XY ;
END NETS
END DESIGN
