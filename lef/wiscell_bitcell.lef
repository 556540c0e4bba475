VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wiscell_bitcell
  CLASS BLOCK ;
  FOREIGN wiscell_bitcell 0 0 ;
  ORIGIN 0 0 ;
  SIZE 2.66 BY 3.925 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.165 0 0.395 3.925 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.265 0 2.495 3.925 ;
    END
  END BLB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.015 0 1.245 3.925 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.415 0 1.645 3.925 ;
    END
  END VDD
  PIN WL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 0.255 2.66 0.515 ;
    END
  END WL
  OBS
    LAYER li1 ;
      RECT 1.045 0.195 1.495 0.365 ;
      RECT 1.245 0.195 1.415 1.645 ;
      RECT 0.62 0.22 0.79 0.55 ;
      RECT 1.245 0.975 1.415 1.645 ;
      RECT 0.195 1.015 0.365 1.385 ;
      RECT 2.295 1.015 2.465 1.385 ;
      RECT 0.655 1.035 0.825 3.14 ;
      RECT 1.835 1.035 2.005 3.14 ;
      RECT 0.995 1.82 2.005 1.99 ;
      RECT 0.655 2.36 1.665 2.53 ;
      RECT 1.245 2.81 1.415 3.14 ;
      RECT 1.245 2.81 1.415 3.685 ;
      RECT 1.165 3.515 1.615 3.685 ;
    LAYER met1 ;
      RECT 0.575 0.215 0.835 0.555 ;
  END
END wiscell_bitcell

END LIBRARY
