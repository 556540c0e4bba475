VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wiscell_precharge
  CLASS BLOCK ;
  FOREIGN wiscell_precharge 0 0 ;
  ORIGIN 0 0 ;
  SIZE 8.49 BY 6.6 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.53 0 1.76 6.6 ;
    END
  END VDD
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4 0 4.23 6.6 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.37 0 4.6 6.6 ;
    END
  END BLB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 7.43 0 7.66 6.6 ;
    END
  END VSS
  PIN EQ_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 2.925 8.49 3.245 ;
    END
  END EQ_B
  PIN PRE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 4.13 8.49 4.45 ;
    END
  END PRE_B
  OBS
    LAYER li1 ;
      RECT 0.195 0.195 8.295 0.365 ;
      RECT 0.195 0.195 0.365 6.405 ;
      RECT 8.125 0.195 8.295 6.405 ;
      RECT 0.875 0.875 4.08 1.045 ;
      RECT 0.875 0.875 1.045 5.725 ;
      RECT 3.63 1.715 3.8 2.045 ;
      RECT 4.8 1.715 4.97 2.045 ;
      RECT 1.48 1.795 3.35 1.965 ;
      RECT 3.02 1.795 3.35 1.965 ;
      RECT 3.63 1.795 4.97 1.965 ;
      RECT 5.205 1.795 5.535 1.965 ;
      RECT 5.205 1.795 7.71 1.965 ;
      RECT 3.02 2.225 3.35 2.395 ;
      RECT 3.02 2.225 6.6 2.395 ;
      RECT 5.205 2.225 5.535 2.395 ;
      RECT 2.39 2.785 3.4 2.955 ;
      RECT 2.39 2.785 4.28 2.955 ;
      RECT 3.95 2.785 6.165 2.955 ;
      RECT 5.155 2.785 6.165 2.955 ;
      RECT 1.99 2.92 2.16 3.25 ;
      RECT 6.35 2.92 6.52 3.25 ;
      RECT 2.39 3.215 3.4 3.385 ;
      RECT 2.39 3.215 4.65 3.385 ;
      RECT 4.32 3.215 6.165 3.385 ;
      RECT 5.155 3.215 6.165 3.385 ;
      RECT 2.39 3.775 3.4 3.945 ;
      RECT 2.39 3.775 4.28 3.945 ;
      RECT 3.63 4.125 3.8 4.455 ;
      RECT 1.48 4.205 3.4 4.375 ;
      RECT 2.39 4.205 3.4 4.375 ;
      RECT 2.39 4.635 3.4 4.805 ;
      RECT 2.39 4.635 4.65 4.805 ;
      RECT 0.875 5.555 4.08 5.725 ;
      RECT 0.195 6.235 8.295 6.405 ;
    LAYER met1 ;
      RECT 1.53 1.395 1.76 5.205 ;
      RECT 4 1.395 4.23 5.205 ;
      RECT 4.37 1.395 4.6 5.205 ;
      RECT 7.43 1.395 7.66 5.205 ;
      RECT 1.93 1.735 3.86 2.025 ;
      RECT 1.93 1.735 2.22 3.23 ;
      RECT 3.57 1.735 3.86 2.025 ;
      RECT 6.29 2.165 6.58 2.455 ;
      RECT 6.29 2.165 6.58 3.23 ;
      RECT 1.915 2.925 2.235 3.245 ;
      RECT 1.93 2.94 2.22 3.23 ;
      RECT 6.29 2.94 6.58 3.23 ;
      RECT 3.535 4.13 3.855 4.45 ;
      RECT 3.57 4.145 3.86 4.435 ;
    LAYER met2 ;
      RECT 1.395 2.925 7.795 3.245 ;
      RECT 1.915 2.925 2.235 3.245 ;
      RECT 1.395 4.13 7.795 4.45 ;
      RECT 3.535 4.13 3.855 4.45 ;
  END
END wiscell_precharge

END LIBRARY
