VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO stub_1
  CLASS CORE ;
  FOREIGN stub_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 0.48 BY 3.36 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.21 0.48 3.51 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 0.48 0.15 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.1 1 0.38 2 ;
  END
END stub_1

MACRO stub_2
  CLASS CORE ;
  FOREIGN stub_2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.21 0.96 3.51 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 0.96 0.15 ;
    END
  END VSS
END stub_2

END LIBRARY
