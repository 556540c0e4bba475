VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wiscell_tap
  CLASS BLOCK ;
  FOREIGN wiscell_tap 0 0 ;
  ORIGIN 0 0 ;
  SIZE 2.66 BY 1.395 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.165 0 0.395 1.395 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.265 0 2.495 1.395 ;
    END
  END BLB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.015 0 1.245 1.395 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.415 0 1.645 1.395 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT 1.365 0.24 1.695 0.41 ;
      RECT 0.965 1.03 1.295 1.2 ;
  END
END wiscell_tap

END LIBRARY
