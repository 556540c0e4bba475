VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wiscell_sense_inverter
  CLASS BLOCK ;
  FOREIGN wiscell_sense_inverter 0 0 ;
  ORIGIN 0 0 ;
  SIZE 8.49 BY 4.62 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.53 0 1.76 4.62 ;
    END
  END VDD
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4 0 4.23 4.62 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.37 0 4.6 4.62 ;
    END
  END BLB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 7.43 0 7.66 4.62 ;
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
        RECT 6.135 0 6.455 4.62 ;
    END
  END DIN
  OBS
    LAYER li1 ;
      RECT 0.195 0.195 8.295 0.365 ;
      RECT 0.195 0.195 0.365 4.425 ;
      RECT 8.125 0.195 8.295 4.425 ;
      RECT 0.875 0.875 4.08 1.045 ;
      RECT 0.875 0.875 1.045 3.745 ;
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
      RECT 0.875 3.575 4.08 3.745 ;
      RECT 0.195 4.255 8.295 4.425 ;
    LAYER met1 ;
      RECT 1.53 1.395 1.76 3.225 ;
      RECT 4 1.395 4.23 3.225 ;
      RECT 4.37 1.395 4.6 3.225 ;
      RECT 7.43 1.395 7.66 3.225 ;
      RECT 5.635 2.15 5.955 2.47 ;
      RECT 5.65 2.165 5.94 2.455 ;
    LAYER met2 ;
      RECT 5.635 1.395 5.955 2.47 ;
      RECT 6.135 1.395 6.455 3.225 ;
      RECT 5.635 2.15 5.955 2.47 ;
  END
END wiscell_sense_inverter

END LIBRARY
