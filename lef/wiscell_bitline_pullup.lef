VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wiscell_bitline_pullup
  CLASS BLOCK ;
  FOREIGN wiscell_bitline_pullup 0 0 ;
  ORIGIN 0 0 ;
  SIZE 8.49 BY 6.17 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.53 0 1.76 6.17 ;
    END
  END VDD
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4 0 4.23 6.17 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.37 0 4.6 6.17 ;
    END
  END BLB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 7.43 0 7.66 6.17 ;
    END
  END VSS
  PIN DR_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 1.935 8.49 2.255 ;
    END
  END DR_B
  OBS
    LAYER li1 ;
      RECT 0.195 0.195 8.295 0.365 ;
      RECT 0.195 0.195 0.365 5.975 ;
      RECT 8.125 0.195 8.295 5.975 ;
      RECT 0.875 0.875 4.08 1.045 ;
      RECT 0.875 0.875 1.045 5.295 ;
      RECT 1.48 1.795 3.31 1.965 ;
      RECT 2.64 1.795 3.31 1.965 ;
      RECT 3.63 1.93 3.8 2.26 ;
      RECT 2.64 2.225 3.31 2.395 ;
      RECT 3.63 2.705 3.8 3.035 ;
      RECT 3.02 2.785 3.35 2.955 ;
      RECT 3.63 2.785 4.65 2.955 ;
      RECT 3.02 3.215 3.35 3.385 ;
      RECT 3.02 3.215 4.28 3.385 ;
      RECT 3.63 3.695 3.8 4.025 ;
      RECT 3.02 3.775 3.35 3.945 ;
      RECT 3.63 3.775 4.28 3.945 ;
      RECT 3.02 4.205 3.35 4.375 ;
      RECT 3.02 4.205 4.65 4.375 ;
      RECT 0.875 5.125 4.08 5.295 ;
      RECT 0.195 5.805 8.295 5.975 ;
    LAYER met1 ;
      RECT 1.53 1.395 1.76 4.775 ;
      RECT 4 1.395 4.23 4.775 ;
      RECT 4.37 1.395 4.6 4.775 ;
      RECT 7.43 1.395 7.66 4.775 ;
      RECT 3.535 1.935 3.855 2.255 ;
      RECT 3.57 1.95 3.86 2.24 ;
      RECT 3.04 2.165 3.33 2.455 ;
      RECT 3.04 2.165 3.33 4.005 ;
      RECT 3.04 2.725 3.33 3.015 ;
      RECT 3.04 3.715 3.33 4.005 ;
    LAYER met2 ;
      RECT 1.395 1.935 7.795 2.255 ;
      RECT 3.535 1.935 3.855 2.255 ;
  END
END wiscell_bitline_pullup

END LIBRARY
