VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wiscell_write_driver
  CLASS BLOCK ;
  FOREIGN wiscell_write_driver 0 0 ;
  ORIGIN 0 0 ;
  SIZE 8.49 BY 7.88 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.53 0 1.76 7.88 ;
    END
  END VDD
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4 0 4.23 7.88 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.37 0 4.6 7.88 ;
    END
  END BLB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 7.43 0 7.66 7.88 ;
    END
  END VSS
  PIN DIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.135 0 6.455 4.5 ;
    END
  END DIN
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 5.41 8.49 5.73 ;
    END
  END WE
  OBS
    LAYER li1 ;
      RECT 0.195 0.195 8.295 0.365 ;
      RECT 0.195 0.195 0.365 7.685 ;
      RECT 8.125 0.195 8.295 7.685 ;
      RECT 0.875 0.875 4.08 1.045 ;
      RECT 0.875 0.875 1.045 7.005 ;
      RECT 3.63 1.715 3.8 2.045 ;
      RECT 4.8 1.715 4.97 2.045 ;
      RECT 1.48 1.795 3.35 1.965 ;
      RECT 3.02 1.795 3.35 1.965 ;
      RECT 3.63 1.795 4.97 1.965 ;
      RECT 5.205 1.795 5.535 1.965 ;
      RECT 5.205 1.795 7.71 1.965 ;
      RECT 3.02 2.225 3.35 2.395 ;
      RECT 3.02 2.225 5.535 2.395 ;
      RECT 5.205 2.225 5.535 2.395 ;
      RECT 1.48 2.785 3.31 2.955 ;
      RECT 2.64 2.785 3.31 2.955 ;
      RECT 5.155 2.785 6.165 2.955 ;
      RECT 5.155 2.785 7.71 2.955 ;
      RECT 3.63 2.825 3.8 3.155 ;
      RECT 4.8 2.825 4.97 3.155 ;
      RECT 3.63 2.905 4.97 3.075 ;
      RECT 1.995 3.28 2.165 3.61 ;
      RECT 6.71 3.28 6.88 3.61 ;
      RECT 2.64 3.575 3.31 3.745 ;
      RECT 2.64 3.575 4.28 3.745 ;
      RECT 3.95 3.575 6.165 3.745 ;
      RECT 5.155 3.575 6.165 3.745 ;
      RECT 1.48 4.135 3.31 4.305 ;
      RECT 2.64 4.135 3.31 4.305 ;
      RECT 5.155 4.135 6.165 4.305 ;
      RECT 5.155 4.135 7.71 4.305 ;
      RECT 3.63 4.175 3.8 4.505 ;
      RECT 4.8 4.175 4.97 4.505 ;
      RECT 3.63 4.255 4.97 4.425 ;
      RECT 1.995 4.63 2.165 4.96 ;
      RECT 6.71 4.63 6.88 4.96 ;
      RECT 2.64 4.925 3.31 5.095 ;
      RECT 2.64 4.925 4.65 5.095 ;
      RECT 4.32 4.925 6.165 5.095 ;
      RECT 5.155 4.925 6.165 5.095 ;
      RECT 3.63 5.405 3.8 5.735 ;
      RECT 4.8 5.405 4.97 5.735 ;
      RECT 1.48 5.485 3.35 5.655 ;
      RECT 3.02 5.485 3.35 5.655 ;
      RECT 3.63 5.485 4.97 5.655 ;
      RECT 5.205 5.485 5.535 5.655 ;
      RECT 5.205 5.485 7.71 5.655 ;
      RECT 1.915 5.915 5.535 6.085 ;
      RECT 3.02 5.915 3.35 6.085 ;
      RECT 5.205 5.915 5.535 6.085 ;
      RECT 0.875 6.835 4.08 7.005 ;
      RECT 0.195 7.515 8.295 7.685 ;
    LAYER met1 ;
      RECT 1.53 1.395 1.76 6.485 ;
      RECT 4 1.395 4.23 6.485 ;
      RECT 4.37 1.395 4.6 6.485 ;
      RECT 7.43 1.395 7.66 6.485 ;
      RECT 6.135 1.72 6.455 2.04 ;
      RECT 4.74 1.735 5.03 2.025 ;
      RECT 4.885 1.735 6.295 2.025 ;
      RECT 3.57 2.165 3.86 2.455 ;
      RECT 3.57 2.165 3.86 3.135 ;
      RECT 3.57 2.845 3.86 3.135 ;
      RECT 1.935 3.3 2.225 3.59 ;
      RECT 1.935 3.3 2.225 6.145 ;
      RECT 6.65 3.3 6.94 3.59 ;
      RECT 6.65 3.3 6.94 4.94 ;
      RECT 6.65 3.445 6.94 5.715 ;
      RECT 6.135 4.18 6.455 4.5 ;
      RECT 4.74 4.195 5.03 4.485 ;
      RECT 4.885 4.195 6.295 4.485 ;
      RECT 1.935 4.65 2.225 4.94 ;
      RECT 6.65 4.65 6.94 4.94 ;
      RECT 3.535 5.41 3.855 5.73 ;
      RECT 6.635 5.41 6.955 5.73 ;
      RECT 3.57 5.425 3.86 5.715 ;
      RECT 1.935 5.855 2.225 6.145 ;
    LAYER met2 ;
      RECT 6.135 1.395 6.455 4.5 ;
      RECT 6.135 1.72 6.455 2.04 ;
      RECT 6.135 4.18 6.455 4.5 ;
      RECT 1.395 5.41 7.795 5.73 ;
      RECT 3.535 5.41 3.855 5.73 ;
      RECT 6.635 5.41 6.955 5.73 ;
  END
END wiscell_write_driver

END LIBRARY
