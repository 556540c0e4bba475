VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wiscell_sense_inverter
  CLASS BLOCK ;
  FOREIGN wiscell_sense_inverter 0 0 ;
  ORIGIN 0 0 ;
  SIZE 8.49 BY 6.04 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.53 0 1.76 6.04 ;
    END
  END VDD
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4 0 4.23 6.04 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.37 0 4.6 6.04 ;
    END
  END BLB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 7.43 0 7.66 6.04 ;
    END
  END VSS
  PIN DOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.635 0 5.955 2.47 ;
    END
  END DOUT
  PIN DIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.135 0 6.455 6.04 ;
    END
  END DIN
  OBS
    LAYER li1 ;
      RECT 0.195 0.195 8.295 0.365 ;
      RECT 0.195 0.195 0.365 5.845 ;
      RECT 8.125 0.195 8.295 5.845 ;
      RECT 0.875 0.875 4.08 1.045 ;
      RECT 0.875 0.875 1.045 5.165 ;
      RECT 3.63 1.715 3.8 2.045 ;
      RECT 4.8 1.715 4.97 2.045 ;
      RECT 1.48 1.795 3.35 1.965 ;
      RECT 3.02 1.795 3.35 1.965 ;
      RECT 3.63 1.795 4.97 1.965 ;
      RECT 5.155 1.795 6.165 1.965 ;
      RECT 5.155 1.795 7.71 1.965 ;
      RECT 3.02 2.225 3.35 2.395 ;
      RECT 3.02 2.225 6.165 2.395 ;
      RECT 5.155 2.225 6.165 2.395 ;
      RECT 5.155 2.655 6.165 2.825 ;
      RECT 5.155 2.655 7.71 2.825 ;
      RECT 3.63 3.135 3.8 3.465 ;
      RECT 4.8 3.135 4.97 3.465 ;
      RECT 1.48 3.215 3.35 3.385 ;
      RECT 3.02 3.215 3.35 3.385 ;
      RECT 3.63 3.215 4.97 3.385 ;
      RECT 5.155 3.215 6.165 3.385 ;
      RECT 5.155 3.215 7.71 3.385 ;
      RECT 1.48 3.645 3.35 3.815 ;
      RECT 3.02 3.645 3.35 3.815 ;
      RECT 5.155 3.645 6.165 3.815 ;
      RECT 5.155 3.645 7.71 3.815 ;
      RECT 5.155 4.075 6.165 4.245 ;
      RECT 5.155 4.075 7.71 4.245 ;
      RECT 0.875 4.995 4.08 5.165 ;
      RECT 0.195 5.675 8.295 5.845 ;
    LAYER met1 ;
      RECT 1.53 1.395 1.76 4.645 ;
      RECT 4 1.395 4.23 4.645 ;
      RECT 4.37 1.395 4.6 4.645 ;
      RECT 7.43 1.395 7.66 4.645 ;
      RECT 5.635 2.15 5.955 2.47 ;
      RECT 5.65 2.165 5.94 2.455 ;
    LAYER met2 ;
      RECT 5.635 1.395 5.955 2.47 ;
      RECT 6.135 1.395 6.455 4.645 ;
      RECT 5.635 2.15 5.955 2.47 ;
  END
END wiscell_sense_inverter

END LIBRARY
