VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wiscell_precharge
  CLASS BLOCK ;
  FOREIGN wiscell_precharge 0 0 ;
  ORIGIN 0 0 ;
  SIZE 8.49 BY 8.29 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.53 0 1.76 8.29 ;
    END
  END VDD
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4 0 4.23 8.29 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.37 0 4.6 8.29 ;
    END
  END BLB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 7.43 0 7.66 8.29 ;
    END
  END VSS
  PIN EQ_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 3.025 8.49 3.345 ;
    END
  END EQ_B
  PIN PRE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 5.82 8.49 6.14 ;
    END
  END PRE_B
  OBS
    LAYER li1 ;
      RECT 0.195 0.195 8.295 0.365 ;
      RECT 0.195 0.195 0.365 8.095 ;
      RECT 8.125 0.195 8.295 8.095 ;
      RECT 0.875 0.875 4.08 1.045 ;
      RECT 0.875 0.875 1.045 7.415 ;
      RECT 3.63 1.715 3.8 2.045 ;
      RECT 4.8 1.715 4.97 2.045 ;
      RECT 1.48 1.795 3.4 1.965 ;
      RECT 2.39 1.795 3.4 1.965 ;
      RECT 3.63 1.795 4.97 1.965 ;
      RECT 5.205 1.795 5.535 1.965 ;
      RECT 5.205 1.795 7.71 1.965 ;
      RECT 2.39 2.225 3.4 2.395 ;
      RECT 2.39 2.225 6.1 2.395 ;
      RECT 5.205 2.225 5.535 2.395 ;
      RECT 3.95 2.785 5.575 2.955 ;
      RECT 5.245 2.785 5.575 2.955 ;
      RECT 2.39 2.885 3.4 3.055 ;
      RECT 2.39 2.885 4.28 3.055 ;
      RECT 5.85 2.97 6.02 3.3 ;
      RECT 1.99 3.02 2.16 3.35 ;
      RECT 2.39 3.315 3.4 3.485 ;
      RECT 2.39 3.315 4.65 3.485 ;
      RECT 4.32 3.315 5.575 3.485 ;
      RECT 5.245 3.315 5.575 3.485 ;
      RECT 2.39 3.845 3.4 4.015 ;
      RECT 2.39 3.845 4.28 4.015 ;
      RECT 3.95 3.845 5.575 4.015 ;
      RECT 5.245 3.845 5.575 4.015 ;
      RECT 2.39 4.375 3.4 4.545 ;
      RECT 2.39 4.375 4.65 4.545 ;
      RECT 4.32 4.375 5.575 4.545 ;
      RECT 5.245 4.375 5.575 4.545 ;
      RECT 2.39 4.905 3.4 5.075 ;
      RECT 2.39 4.905 4.28 5.075 ;
      RECT 3.95 4.905 5.575 5.075 ;
      RECT 5.245 4.905 5.575 5.075 ;
      RECT 2.39 5.465 3.4 5.635 ;
      RECT 2.39 5.465 4.28 5.635 ;
      RECT 3.63 5.815 3.8 6.145 ;
      RECT 1.48 5.895 3.4 6.065 ;
      RECT 2.39 5.895 3.4 6.065 ;
      RECT 2.39 6.325 3.4 6.495 ;
      RECT 2.39 6.325 4.65 6.495 ;
      RECT 0.875 7.245 4.08 7.415 ;
      RECT 0.195 7.925 8.295 8.095 ;
    LAYER met1 ;
      RECT 1.53 1.395 1.76 6.895 ;
      RECT 4 1.395 4.23 6.895 ;
      RECT 4.37 1.395 4.6 6.895 ;
      RECT 7.43 1.395 7.66 6.895 ;
      RECT 1.93 1.735 3.86 2.025 ;
      RECT 1.93 1.735 2.22 3.33 ;
      RECT 3.57 1.735 3.86 2.025 ;
      RECT 5.79 2.165 6.08 2.455 ;
      RECT 5.79 2.165 6.08 3.28 ;
      RECT 5.79 2.99 6.08 3.28 ;
      RECT 1.915 3.025 2.235 3.345 ;
      RECT 1.93 3.04 2.22 3.33 ;
      RECT 3.535 5.82 3.855 6.14 ;
      RECT 3.57 5.835 3.86 6.125 ;
    LAYER met2 ;
      RECT 1.395 3.025 7.795 3.345 ;
      RECT 1.915 3.025 2.235 3.345 ;
      RECT 1.395 5.82 7.795 6.14 ;
      RECT 3.535 5.82 3.855 6.14 ;
  END
END wiscell_precharge

END LIBRARY
