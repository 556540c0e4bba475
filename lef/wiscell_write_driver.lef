VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wiscell_write_driver
  CLASS BLOCK ;
  FOREIGN wiscell_write_driver 0 0 ;
  ORIGIN 0 0 ;
  SIZE 8.49 BY 9.46 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.53 0 1.76 9.46 ;
    END
  END VDD
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4 0 4.23 9.46 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.37 0 4.6 9.46 ;
    END
  END BLB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 7.43 0 7.66 9.46 ;
    END
  END VSS
  PIN DIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.135 0 6.455 5.29 ;
    END
  END DIN
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 6.99 8.49 7.31 ;
    END
  END WE
  OBS
    LAYER li1 ;
      RECT 0.195 0.195 8.295 0.365 ;
      RECT 0.195 0.195 0.365 9.265 ;
      RECT 8.125 0.195 8.295 9.265 ;
      RECT 0.875 0.875 4.08 1.045 ;
      RECT 0.875 0.875 1.045 8.585 ;
      RECT 3.63 1.715 3.8 2.045 ;
      RECT 4.8 1.715 4.97 2.045 ;
      RECT 1.48 1.795 3.31 1.965 ;
      RECT 2.64 1.795 3.31 1.965 ;
      RECT 3.63 1.795 4.97 1.965 ;
      RECT 5.205 1.795 5.535 1.965 ;
      RECT 5.205 1.795 7.71 1.965 ;
      RECT 2.64 2.225 3.31 2.395 ;
      RECT 2.64 2.225 5.535 2.395 ;
      RECT 5.205 2.225 5.535 2.395 ;
      RECT 1.48 2.785 3.31 2.955 ;
      RECT 2.64 2.785 3.31 2.955 ;
      RECT 5.155 2.785 6.165 2.955 ;
      RECT 5.155 2.785 7.71 2.955 ;
      RECT 3.63 2.825 3.8 3.155 ;
      RECT 4.8 2.825 4.97 3.155 ;
      RECT 3.63 2.905 4.97 3.075 ;
      RECT 1.995 3.28 2.165 3.61 ;
      RECT 6.71 3.495 6.88 3.825 ;
      RECT 2.64 3.575 3.31 3.745 ;
      RECT 2.64 3.575 4.28 3.745 ;
      RECT 3.95 3.575 6.165 3.745 ;
      RECT 5.155 3.575 6.165 3.745 ;
      RECT 4.8 4.16 4.97 4.49 ;
      RECT 5.155 4.365 6.165 4.535 ;
      RECT 5.155 4.365 7.71 4.535 ;
      RECT 1.48 4.925 3.31 5.095 ;
      RECT 2.64 4.925 3.31 5.095 ;
      RECT 5.155 4.925 6.165 5.095 ;
      RECT 5.155 4.925 7.71 5.095 ;
      RECT 3.63 4.965 3.8 5.295 ;
      RECT 4.8 4.965 4.97 5.295 ;
      RECT 3.63 5.045 4.97 5.215 ;
      RECT 1.995 5.42 2.165 5.75 ;
      RECT 6.71 5.635 6.88 5.965 ;
      RECT 2.64 5.715 3.31 5.885 ;
      RECT 2.64 5.715 4.65 5.885 ;
      RECT 4.32 5.715 6.165 5.885 ;
      RECT 5.155 5.715 6.165 5.885 ;
      RECT 4.8 6.3 4.97 6.63 ;
      RECT 5.155 6.505 6.165 6.675 ;
      RECT 5.155 6.505 7.71 6.675 ;
      RECT 3.63 6.985 3.8 7.315 ;
      RECT 4.8 6.985 4.97 7.315 ;
      RECT 1.48 7.065 3.31 7.235 ;
      RECT 2.64 7.065 3.31 7.235 ;
      RECT 3.63 7.065 4.97 7.235 ;
      RECT 5.205 7.065 5.535 7.235 ;
      RECT 5.205 7.065 7.71 7.235 ;
      RECT 1.915 7.495 5.535 7.665 ;
      RECT 2.64 7.495 3.31 7.665 ;
      RECT 5.205 7.495 5.535 7.665 ;
      RECT 0.875 8.415 4.08 8.585 ;
      RECT 0.195 9.095 8.295 9.265 ;
    LAYER met1 ;
      RECT 1.53 1.395 1.76 8.065 ;
      RECT 4 1.395 4.23 8.065 ;
      RECT 4.37 1.395 4.6 8.065 ;
      RECT 7.43 1.395 7.66 8.065 ;
      RECT 6.135 1.72 6.455 2.04 ;
      RECT 4.74 1.735 5.03 2.025 ;
      RECT 4.885 1.735 6.295 2.025 ;
      RECT 3.57 2.165 3.86 2.455 ;
      RECT 3.57 2.165 3.86 3.135 ;
      RECT 3.57 2.845 3.86 3.135 ;
      RECT 4.74 2.845 5.03 3.135 ;
      RECT 4.74 2.845 5.03 4.47 ;
      RECT 1.935 3.3 2.225 3.59 ;
      RECT 1.935 3.3 2.225 7.725 ;
      RECT 6.65 3.515 6.94 3.805 ;
      RECT 6.65 3.515 6.94 5.945 ;
      RECT 6.65 3.66 6.94 7.295 ;
      RECT 4.74 4.18 5.03 4.47 ;
      RECT 6.135 4.97 6.455 5.29 ;
      RECT 4.74 4.985 5.03 5.275 ;
      RECT 4.74 4.985 5.03 6.61 ;
      RECT 4.885 4.985 6.295 5.275 ;
      RECT 1.935 5.44 2.225 5.73 ;
      RECT 6.65 5.655 6.94 5.945 ;
      RECT 4.74 6.32 5.03 6.61 ;
      RECT 3.535 6.99 3.855 7.31 ;
      RECT 6.635 6.99 6.955 7.31 ;
      RECT 3.57 7.005 3.86 7.295 ;
      RECT 1.935 7.435 2.225 7.725 ;
    LAYER met2 ;
      RECT 6.135 1.395 6.455 5.29 ;
      RECT 6.135 1.72 6.455 2.04 ;
      RECT 6.135 4.97 6.455 5.29 ;
      RECT 1.395 6.99 7.795 7.31 ;
      RECT 3.535 6.99 3.855 7.31 ;
      RECT 6.635 6.99 6.955 7.31 ;
  END
END wiscell_write_driver

END LIBRARY
