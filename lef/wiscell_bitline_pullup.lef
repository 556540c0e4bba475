VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wiscell_bitline_pullup
  CLASS BLOCK ;
  FOREIGN wiscell_bitline_pullup 0 0 ;
  ORIGIN 0 0 ;
  SIZE 2.66 BY 3.62 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.165 0 0.395 3.62 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.265 0 2.495 3.62 ;
    END
  END BLB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.015 0 1.245 3.62 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.415 0 1.645 3.62 ;
    END
  END VDD
  PIN DR_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 0.38 2.66 0.7 ;
    END
  END DR_B
  OBS
    LAYER li1 ;
      RECT 1.105 0.24 1.775 0.41 ;
      RECT 1.105 0.24 1.775 0.41 ;
      RECT 0.615 0.375 0.785 0.705 ;
      RECT 1.105 0.67 1.775 0.84 ;
      RECT 1.105 0.67 2.125 0.84 ;
      RECT 1.065 1.23 1.395 1.4 ;
      RECT 1.065 1.23 2.125 1.4 ;
      RECT 2.295 1.365 2.465 1.695 ;
      RECT 0.115 1.66 1.395 1.83 ;
      RECT 1.065 1.66 1.395 1.83 ;
      RECT 1.065 2.22 1.395 2.39 ;
      RECT 1.065 2.22 2.125 2.39 ;
      RECT 0.195 2.355 0.465 2.525 ;
      RECT 0.295 2.355 0.465 2.685 ;
      RECT 1.065 2.65 1.395 2.82 ;
      RECT 1.065 2.65 2.545 2.82 ;
      RECT 1.365 3.21 1.695 3.38 ;
    LAYER met1 ;
      RECT 0.54 0.38 0.86 0.7 ;
      RECT 0.555 0.395 0.845 0.685 ;
      RECT 1.815 0.61 2.105 0.9 ;
      RECT 1.815 0.61 2.105 2.45 ;
      RECT 1.815 1.17 2.105 1.46 ;
      RECT 1.815 2.16 2.105 2.45 ;
    LAYER met2 ;
      RECT 0.54 0.38 0.86 0.7 ;
  END
END wiscell_bitline_pullup

END LIBRARY
