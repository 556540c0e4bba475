VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wiscell_write_driver
  CLASS BLOCK ;
  FOREIGN wiscell_write_driver 0 0 ;
  ORIGIN 0 0 ;
  SIZE 2.66 BY 14.725 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.165 0 0.395 14.725 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.265 0 2.495 14.725 ;
    END
  END BLB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.015 0 1.245 14.725 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.415 0 1.645 14.725 ;
    END
  END VDD
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 14.285 2.66 14.605 ;
    END
  END WE
  PIN DIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.81 0 2.11 11.315 ;
    END
  END DIN
  OBS
    LAYER li1 ;
      RECT 1.365 0.24 1.695 0.41 ;
      RECT 1.105 0.8 1.775 0.97 ;
      RECT 1.105 0.8 1.775 0.97 ;
      RECT 0.615 0.935 0.785 1.265 ;
      RECT 1.105 1.23 1.775 1.4 ;
      RECT 1.105 1.23 2.125 1.4 ;
      RECT 1.065 1.79 1.395 1.96 ;
      RECT 1.065 1.79 1.695 1.96 ;
      RECT 0.615 2.5 0.785 2.83 ;
      RECT 1.065 2.58 1.395 2.75 ;
      RECT 1.065 2.58 2.545 2.75 ;
      RECT 1.875 3.29 2.045 3.62 ;
      RECT 1.065 3.37 1.395 3.54 ;
      RECT 1.065 3.37 1.695 3.54 ;
      RECT 0.115 3.93 1.485 4.1 ;
      RECT 0.815 3.93 1.485 4.1 ;
      RECT 1.875 3.975 2.045 4.305 ;
      RECT 0.325 4.515 0.495 4.845 ;
      RECT 0.325 4.515 0.495 7.725 ;
      RECT 0.815 4.72 1.485 4.89 ;
      RECT 0.815 4.72 1.695 4.89 ;
      RECT 0.245 5.28 1.485 5.45 ;
      RECT 0.815 5.28 1.485 5.45 ;
      RECT 0.815 5.71 1.485 5.88 ;
      RECT 0.815 5.71 1.695 5.88 ;
      RECT 1.875 6.035 2.045 6.365 ;
      RECT 0.965 6.52 1.395 6.69 ;
      RECT 1.065 6.52 1.395 6.69 ;
      RECT 0.245 6.95 1.395 7.12 ;
      RECT 1.065 6.95 1.395 7.12 ;
      RECT 0.68 7.51 1.69 7.68 ;
      RECT 0.68 7.51 1.69 7.68 ;
      RECT 0.185 7.555 0.495 7.725 ;
      RECT 0.185 7.555 0.355 7.885 ;
      RECT 1.875 8.22 2.045 8.55 ;
      RECT 0.115 8.3 1.69 8.47 ;
      RECT 0.68 8.3 1.69 8.47 ;
      RECT 0.68 9.09 1.69 9.26 ;
      RECT 0.68 9.09 1.69 9.26 ;
      RECT 0.965 9.65 1.425 9.82 ;
      RECT 1.095 9.65 1.425 9.82 ;
      RECT 0.615 10.36 0.785 10.69 ;
      RECT 1.095 10.44 1.425 10.61 ;
      RECT 1.095 10.44 2.545 10.61 ;
      RECT 1.875 11.15 2.045 11.48 ;
      RECT 0.965 11.23 1.425 11.4 ;
      RECT 1.095 11.23 1.425 11.4 ;
      RECT 0.615 11.94 0.785 12.27 ;
      RECT 1.095 12.02 1.425 12.19 ;
      RECT 1.095 12.02 2.545 12.19 ;
      RECT 0.965 12.81 1.425 12.98 ;
      RECT 1.095 12.81 1.425 12.98 ;
      RECT 0.965 13.37 1.395 13.54 ;
      RECT 1.065 13.37 1.395 13.54 ;
      RECT 0.615 13.505 0.785 13.835 ;
      RECT 1.065 13.8 1.395 13.97 ;
      RECT 1.065 13.8 2.125 13.97 ;
      RECT 0.965 14.36 1.295 14.53 ;
    LAYER met1 ;
      RECT 0.54 0.94 0.86 1.26 ;
      RECT 0.555 0.955 0.845 1.245 ;
      RECT 1.8 1.155 2.12 1.475 ;
      RECT 1.815 1.17 2.105 1.46 ;
      RECT 0.54 2.505 0.86 2.825 ;
      RECT 0.555 2.52 0.845 2.81 ;
      RECT 1.8 3.295 2.12 3.615 ;
      RECT 1.815 3.31 2.105 3.6 ;
      RECT 1.8 3.98 2.12 4.3 ;
      RECT 1.815 3.995 2.105 4.285 ;
      RECT 1.8 6.04 2.12 6.36 ;
      RECT 1.815 6.055 2.105 6.345 ;
      RECT 1.8 8.225 2.12 8.545 ;
      RECT 1.815 8.24 2.105 8.53 ;
      RECT 0.54 10.365 0.86 10.685 ;
      RECT 0.555 10.38 0.845 10.67 ;
      RECT 1.8 11.155 2.12 11.475 ;
      RECT 1.815 11.17 2.105 11.46 ;
      RECT 0.54 11.945 0.86 12.265 ;
      RECT 0.555 11.96 0.845 12.25 ;
      RECT 0.54 13.51 0.86 13.83 ;
      RECT 0.555 13.525 0.845 13.815 ;
      RECT 1.8 13.725 2.12 14.045 ;
      RECT 1.815 13.74 2.105 14.03 ;
    LAYER met2 ;
      RECT 0.515 0.915 0.885 1.285 ;
      RECT 0.54 0.94 0.86 1.26 ;
      RECT 1.145 1.13 1.515 1.5 ;
      RECT 1.8 1.155 2.12 1.475 ;
      RECT 1.33 1.185 1.96 1.445 ;
      RECT 1.145 2.48 1.515 2.85 ;
      RECT 0.54 2.505 0.86 2.825 ;
      RECT 0.7 2.535 1.33 2.795 ;
      RECT 1.775 3.27 2.145 3.64 ;
      RECT 1.8 3.295 2.12 3.615 ;
      RECT 1.145 3.955 1.515 4.325 ;
      RECT 1.8 3.98 2.12 4.3 ;
      RECT 1.33 4.01 1.96 4.27 ;
      RECT 1.775 6.015 2.145 6.385 ;
      RECT 1.8 6.04 2.12 6.36 ;
      RECT 0.515 8.2 0.885 8.57 ;
      RECT 1.8 8.225 2.12 8.545 ;
      RECT 0.7 8.255 1.96 8.515 ;
      RECT 0.515 10.34 0.885 10.71 ;
      RECT 0.54 10.365 0.86 10.685 ;
      RECT 1.775 11.13 2.145 11.5 ;
      RECT 1.8 11.155 2.12 11.475 ;
      RECT 0.515 11.92 0.885 12.29 ;
      RECT 0.54 11.945 0.86 12.265 ;
      RECT 0.515 13.485 0.885 13.855 ;
      RECT 0.54 13.51 0.86 13.83 ;
      RECT 1.145 13.7 1.515 14.07 ;
      RECT 1.8 13.725 2.12 14.045 ;
      RECT 1.33 13.755 1.96 14.015 ;
      RECT 0.515 14.26 0.885 14.63 ;
    LAYER met3 ;
      RECT 0.535 0.935 0.865 1.265 ;
      RECT 0.55 1.1 0.85 14.445 ;
      RECT 1.165 1.15 1.495 1.48 ;
      RECT 1.18 1.315 1.48 13.885 ;
      RECT 1.165 2.5 1.495 2.83 ;
      RECT 1.795 3.29 2.125 3.62 ;
      RECT 1.165 3.975 1.495 4.305 ;
      RECT 1.795 6.035 2.125 6.365 ;
      RECT 0.535 8.22 0.865 8.55 ;
      RECT 0.535 10.36 0.865 10.69 ;
      RECT 1.795 11.15 2.125 11.48 ;
      RECT 0.535 11.94 0.865 12.27 ;
      RECT 0.535 13.505 0.865 13.835 ;
      RECT 1.165 13.72 1.495 14.05 ;
      RECT 0.535 14.28 0.865 14.61 ;
  END
END wiscell_write_driver

END LIBRARY
