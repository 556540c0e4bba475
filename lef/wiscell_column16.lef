VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wiscell_column16
  CLASS BLOCK ;
  FOREIGN wiscell_column16 0 0 ;
  ORIGIN 0 0 ;
  SIZE 8.49 BY 90.01 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.135 88.615 3.365 90.01 ;
      LAYER met1 ;
        RECT 4 0 4.23 4.645 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.235 88.615 5.465 90.01 ;
      LAYER met1 ;
        RECT 4.37 0 4.6 4.645 ;
    END
  END BLB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 3.985 88.615 4.215 90.01 ;
      LAYER met1 ;
        RECT 7.43 0 7.66 4.645 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 4.385 88.615 4.615 90.01 ;
      LAYER met1 ;
        RECT 1.53 0 1.76 4.645 ;
    END
  END VDD
  PIN WL15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 88.1 8.49 88.36 ;
    END
  END WL15
  PIN WL14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 81.02 8.49 81.28 ;
    END
  END WL14
  PIN WL13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 80.25 8.49 80.51 ;
    END
  END WL13
  PIN WL12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 73.17 8.49 73.43 ;
    END
  END WL12
  PIN WL11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 72.4 8.49 72.66 ;
    END
  END WL11
  PIN WL10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 65.32 8.49 65.58 ;
    END
  END WL10
  PIN WL9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 64.55 8.49 64.81 ;
    END
  END WL9
  PIN WL8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 57.47 8.49 57.73 ;
    END
  END WL8
  PIN WL7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 52.15 8.49 52.41 ;
    END
  END WL7
  PIN WL6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 51.38 8.49 51.64 ;
    END
  END WL6
  PIN WL5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 44.3 8.49 44.56 ;
    END
  END WL5
  PIN WL4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 43.53 8.49 43.79 ;
    END
  END WL4
  PIN WL3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 36.45 8.49 36.71 ;
    END
  END WL3
  PIN WL2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 35.68 8.49 35.94 ;
    END
  END WL2
  PIN WL1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 28.6 8.49 28.86 ;
    END
  END WL1
  PIN WL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 27.83 8.49 28.09 ;
    END
  END WL0
  PIN DR_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 17.355 8.49 17.675 ;
      LAYER met3 ;
        RECT 2.39 0 2.72 17.68 ;
    END
  END DR_B
  PIN EQ_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 12.945 8.49 13.265 ;
      LAYER met3 ;
        RECT 1.13 0 1.46 13.27 ;
    END
  END EQ_B
  PIN PRE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 15.74 8.49 16.06 ;
      LAYER met3 ;
        RECT 1.76 0 2.09 16.065 ;
    END
  END PRE_B
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 10.24 8.49 10.56 ;
      LAYER met3 ;
        RECT 0.5 0 0.83 10.565 ;
    END
  END WE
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
        RECT 6.135 0 6.455 4.645 ;
    END
  END DIN
  OBS
    LAYER li1 ;
      RECT 0.195 0.195 8.295 0.365 ;
      RECT 0.195 0.195 0.365 21.395 ;
      RECT 8.125 0.195 8.295 21.395 ;
      RECT 0.875 0.875 4.08 1.045 ;
      RECT 0.875 0.875 1.045 20.715 ;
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
      RECT 3.63 4.965 3.8 5.295 ;
      RECT 4.8 4.965 4.97 5.295 ;
      RECT 1.48 5.045 3.31 5.215 ;
      RECT 2.64 5.045 3.31 5.215 ;
      RECT 3.63 5.045 4.97 5.215 ;
      RECT 5.205 5.045 5.535 5.215 ;
      RECT 5.205 5.045 7.71 5.215 ;
      RECT 2.64 5.475 3.31 5.645 ;
      RECT 2.64 5.475 5.535 5.645 ;
      RECT 5.205 5.475 5.535 5.645 ;
      RECT 1.48 6.035 3.31 6.205 ;
      RECT 2.64 6.035 3.31 6.205 ;
      RECT 5.155 6.035 6.165 6.205 ;
      RECT 5.155 6.035 7.71 6.205 ;
      RECT 3.63 6.075 3.8 6.405 ;
      RECT 4.8 6.075 4.97 6.405 ;
      RECT 3.63 6.155 4.97 6.325 ;
      RECT 1.995 6.53 2.165 6.86 ;
      RECT 6.71 6.745 6.88 7.075 ;
      RECT 2.64 6.825 3.31 6.995 ;
      RECT 2.64 6.825 4.28 6.995 ;
      RECT 3.95 6.825 6.165 6.995 ;
      RECT 5.155 6.825 6.165 6.995 ;
      RECT 4.8 7.41 4.97 7.74 ;
      RECT 5.155 7.615 6.165 7.785 ;
      RECT 5.155 7.615 7.71 7.785 ;
      RECT 1.48 8.175 3.31 8.345 ;
      RECT 2.64 8.175 3.31 8.345 ;
      RECT 5.155 8.175 6.165 8.345 ;
      RECT 5.155 8.175 7.71 8.345 ;
      RECT 3.63 8.215 3.8 8.545 ;
      RECT 4.8 8.215 4.97 8.545 ;
      RECT 3.63 8.295 4.97 8.465 ;
      RECT 1.995 8.67 2.165 9 ;
      RECT 6.71 8.885 6.88 9.215 ;
      RECT 2.64 8.965 3.31 9.135 ;
      RECT 2.64 8.965 4.65 9.135 ;
      RECT 4.32 8.965 6.165 9.135 ;
      RECT 5.155 8.965 6.165 9.135 ;
      RECT 4.8 9.55 4.97 9.88 ;
      RECT 5.155 9.755 6.165 9.925 ;
      RECT 5.155 9.755 7.71 9.925 ;
      RECT 3.63 10.235 3.8 10.565 ;
      RECT 4.8 10.235 4.97 10.565 ;
      RECT 1.48 10.315 3.31 10.485 ;
      RECT 2.64 10.315 3.31 10.485 ;
      RECT 3.63 10.315 4.97 10.485 ;
      RECT 5.205 10.315 5.535 10.485 ;
      RECT 5.205 10.315 7.71 10.485 ;
      RECT 1.915 10.745 5.535 10.915 ;
      RECT 2.64 10.745 3.31 10.915 ;
      RECT 5.205 10.745 5.535 10.915 ;
      RECT 3.63 11.635 3.8 11.965 ;
      RECT 4.8 11.635 4.97 11.965 ;
      RECT 1.48 11.715 3.4 11.885 ;
      RECT 2.39 11.715 3.4 11.885 ;
      RECT 3.63 11.715 4.97 11.885 ;
      RECT 5.205 11.715 5.535 11.885 ;
      RECT 5.205 11.715 7.71 11.885 ;
      RECT 2.39 12.145 3.4 12.315 ;
      RECT 2.39 12.145 6.1 12.315 ;
      RECT 5.205 12.145 5.535 12.315 ;
      RECT 3.95 12.705 5.575 12.875 ;
      RECT 5.245 12.705 5.575 12.875 ;
      RECT 2.39 12.805 3.4 12.975 ;
      RECT 2.39 12.805 4.28 12.975 ;
      RECT 5.85 12.89 6.02 13.22 ;
      RECT 1.99 12.94 2.16 13.27 ;
      RECT 2.39 13.235 3.4 13.405 ;
      RECT 2.39 13.235 4.65 13.405 ;
      RECT 4.32 13.235 5.575 13.405 ;
      RECT 5.245 13.235 5.575 13.405 ;
      RECT 2.39 13.765 3.4 13.935 ;
      RECT 2.39 13.765 4.28 13.935 ;
      RECT 3.95 13.765 5.575 13.935 ;
      RECT 5.245 13.765 5.575 13.935 ;
      RECT 2.39 14.295 3.4 14.465 ;
      RECT 2.39 14.295 4.65 14.465 ;
      RECT 4.32 14.295 5.575 14.465 ;
      RECT 5.245 14.295 5.575 14.465 ;
      RECT 2.39 14.825 3.4 14.995 ;
      RECT 2.39 14.825 4.28 14.995 ;
      RECT 3.95 14.825 5.575 14.995 ;
      RECT 5.245 14.825 5.575 14.995 ;
      RECT 2.39 15.385 3.4 15.555 ;
      RECT 2.39 15.385 4.28 15.555 ;
      RECT 3.63 15.735 3.8 16.065 ;
      RECT 1.48 15.815 3.4 15.985 ;
      RECT 2.39 15.815 3.4 15.985 ;
      RECT 2.39 16.245 3.4 16.415 ;
      RECT 2.39 16.245 4.65 16.415 ;
      RECT 1.48 17.215 3.31 17.385 ;
      RECT 2.64 17.215 3.31 17.385 ;
      RECT 3.63 17.35 3.8 17.68 ;
      RECT 2.64 17.645 3.31 17.815 ;
      RECT 3.63 18.125 3.8 18.455 ;
      RECT 3.02 18.205 3.35 18.375 ;
      RECT 3.63 18.205 4.65 18.375 ;
      RECT 3.02 18.635 3.35 18.805 ;
      RECT 3.02 18.635 4.28 18.805 ;
      RECT 3.63 19.115 3.8 19.445 ;
      RECT 3.02 19.195 3.35 19.365 ;
      RECT 3.63 19.195 4.28 19.365 ;
      RECT 3.02 19.625 3.35 19.795 ;
      RECT 3.02 19.625 4.65 19.795 ;
      RECT 0.875 20.545 4.08 20.715 ;
      RECT 0.195 21.225 8.295 21.395 ;
      RECT 3.935 23.22 4.265 23.39 ;
      RECT 4.335 24.01 4.665 24.18 ;
      RECT 4.135 24.66 4.585 24.83 ;
      RECT 4.215 24.66 4.385 25.535 ;
      RECT 3.625 25.205 3.795 27.31 ;
      RECT 4.215 25.205 4.385 25.535 ;
      RECT 4.805 25.205 4.975 27.31 ;
      RECT 3.625 25.815 4.635 25.985 ;
      RECT 3.965 26.355 4.975 26.525 ;
      RECT 4.215 26.7 4.385 27.37 ;
      RECT 4.215 26.7 4.385 28.15 ;
      RECT 3.165 26.96 3.335 27.33 ;
      RECT 5.265 26.96 5.435 27.33 ;
      RECT 3.59 27.795 3.76 28.125 ;
      RECT 4.015 27.98 4.465 28.15 ;
      RECT 4.015 28.54 4.465 28.71 ;
      RECT 4.215 28.54 4.385 29.99 ;
      RECT 3.59 28.565 3.76 28.895 ;
      RECT 4.215 29.32 4.385 29.99 ;
      RECT 3.165 29.36 3.335 29.73 ;
      RECT 5.265 29.36 5.435 29.73 ;
      RECT 3.625 29.38 3.795 31.485 ;
      RECT 4.805 29.38 4.975 31.485 ;
      RECT 3.965 30.165 4.975 30.335 ;
      RECT 3.625 30.705 4.635 30.875 ;
      RECT 4.215 31.155 4.385 31.485 ;
      RECT 4.215 31.155 4.385 32.03 ;
      RECT 4.135 31.86 4.585 32.03 ;
      RECT 4.135 32.51 4.585 32.68 ;
      RECT 4.215 32.51 4.385 33.385 ;
      RECT 3.625 33.055 3.795 35.16 ;
      RECT 4.215 33.055 4.385 33.385 ;
      RECT 4.805 33.055 4.975 35.16 ;
      RECT 3.625 33.665 4.635 33.835 ;
      RECT 3.965 34.205 4.975 34.375 ;
      RECT 4.215 34.55 4.385 35.22 ;
      RECT 4.215 34.55 4.385 36 ;
      RECT 3.165 34.81 3.335 35.18 ;
      RECT 5.265 34.81 5.435 35.18 ;
      RECT 3.59 35.645 3.76 35.975 ;
      RECT 4.015 35.83 4.465 36 ;
      RECT 4.015 36.39 4.465 36.56 ;
      RECT 4.215 36.39 4.385 37.84 ;
      RECT 3.59 36.415 3.76 36.745 ;
      RECT 4.215 37.17 4.385 37.84 ;
      RECT 3.165 37.21 3.335 37.58 ;
      RECT 5.265 37.21 5.435 37.58 ;
      RECT 3.625 37.23 3.795 39.335 ;
      RECT 4.805 37.23 4.975 39.335 ;
      RECT 3.965 38.015 4.975 38.185 ;
      RECT 3.625 38.555 4.635 38.725 ;
      RECT 4.215 39.005 4.385 39.335 ;
      RECT 4.215 39.005 4.385 39.88 ;
      RECT 4.135 39.71 4.585 39.88 ;
      RECT 4.135 40.36 4.585 40.53 ;
      RECT 4.215 40.36 4.385 41.235 ;
      RECT 3.625 40.905 3.795 43.01 ;
      RECT 4.215 40.905 4.385 41.235 ;
      RECT 4.805 40.905 4.975 43.01 ;
      RECT 3.625 41.515 4.635 41.685 ;
      RECT 3.965 42.055 4.975 42.225 ;
      RECT 4.215 42.4 4.385 43.07 ;
      RECT 4.215 42.4 4.385 43.85 ;
      RECT 3.165 42.66 3.335 43.03 ;
      RECT 5.265 42.66 5.435 43.03 ;
      RECT 3.59 43.495 3.76 43.825 ;
      RECT 4.015 43.68 4.465 43.85 ;
      RECT 4.015 44.24 4.465 44.41 ;
      RECT 4.215 44.24 4.385 45.69 ;
      RECT 3.59 44.265 3.76 44.595 ;
      RECT 4.215 45.02 4.385 45.69 ;
      RECT 3.165 45.06 3.335 45.43 ;
      RECT 5.265 45.06 5.435 45.43 ;
      RECT 3.625 45.08 3.795 47.185 ;
      RECT 4.805 45.08 4.975 47.185 ;
      RECT 3.965 45.865 4.975 46.035 ;
      RECT 3.625 46.405 4.635 46.575 ;
      RECT 4.215 46.855 4.385 47.185 ;
      RECT 4.215 46.855 4.385 47.73 ;
      RECT 4.135 47.56 4.585 47.73 ;
      RECT 4.135 48.21 4.585 48.38 ;
      RECT 4.215 48.21 4.385 49.085 ;
      RECT 3.625 48.755 3.795 50.86 ;
      RECT 4.215 48.755 4.385 49.085 ;
      RECT 4.805 48.755 4.975 50.86 ;
      RECT 3.625 49.365 4.635 49.535 ;
      RECT 3.965 49.905 4.975 50.075 ;
      RECT 4.215 50.25 4.385 50.92 ;
      RECT 4.215 50.25 4.385 51.7 ;
      RECT 3.165 50.51 3.335 50.88 ;
      RECT 5.265 50.51 5.435 50.88 ;
      RECT 3.59 51.345 3.76 51.675 ;
      RECT 4.015 51.53 4.465 51.7 ;
      RECT 4.015 52.09 4.465 52.26 ;
      RECT 4.215 52.09 4.385 53.54 ;
      RECT 3.59 52.115 3.76 52.445 ;
      RECT 4.215 52.87 4.385 53.54 ;
      RECT 3.165 52.91 3.335 53.28 ;
      RECT 5.265 52.91 5.435 53.28 ;
      RECT 3.625 52.93 3.795 55.035 ;
      RECT 4.805 52.93 4.975 55.035 ;
      RECT 3.965 53.715 4.975 53.885 ;
      RECT 3.625 54.255 4.635 54.425 ;
      RECT 4.215 54.705 4.385 55.035 ;
      RECT 4.215 54.705 4.385 55.58 ;
      RECT 4.135 55.41 4.585 55.58 ;
      RECT 4.335 56.06 4.665 56.23 ;
      RECT 3.935 56.85 4.265 57.02 ;
      RECT 4.015 57.41 4.465 57.58 ;
      RECT 4.215 57.41 4.385 58.86 ;
      RECT 3.59 57.435 3.76 57.765 ;
      RECT 4.215 58.19 4.385 58.86 ;
      RECT 3.165 58.23 3.335 58.6 ;
      RECT 5.265 58.23 5.435 58.6 ;
      RECT 3.625 58.25 3.795 60.355 ;
      RECT 4.805 58.25 4.975 60.355 ;
      RECT 3.965 59.035 4.975 59.205 ;
      RECT 3.625 59.575 4.635 59.745 ;
      RECT 4.215 60.025 4.385 60.355 ;
      RECT 4.215 60.025 4.385 60.9 ;
      RECT 4.135 60.73 4.585 60.9 ;
      RECT 4.135 61.38 4.585 61.55 ;
      RECT 4.215 61.38 4.385 62.255 ;
      RECT 3.625 61.925 3.795 64.03 ;
      RECT 4.215 61.925 4.385 62.255 ;
      RECT 4.805 61.925 4.975 64.03 ;
      RECT 3.625 62.535 4.635 62.705 ;
      RECT 3.965 63.075 4.975 63.245 ;
      RECT 4.215 63.42 4.385 64.09 ;
      RECT 4.215 63.42 4.385 64.87 ;
      RECT 3.165 63.68 3.335 64.05 ;
      RECT 5.265 63.68 5.435 64.05 ;
      RECT 3.59 64.515 3.76 64.845 ;
      RECT 4.015 64.7 4.465 64.87 ;
      RECT 4.015 65.26 4.465 65.43 ;
      RECT 4.215 65.26 4.385 66.71 ;
      RECT 3.59 65.285 3.76 65.615 ;
      RECT 4.215 66.04 4.385 66.71 ;
      RECT 3.165 66.08 3.335 66.45 ;
      RECT 5.265 66.08 5.435 66.45 ;
      RECT 3.625 66.1 3.795 68.205 ;
      RECT 4.805 66.1 4.975 68.205 ;
      RECT 3.965 66.885 4.975 67.055 ;
      RECT 3.625 67.425 4.635 67.595 ;
      RECT 4.215 67.875 4.385 68.205 ;
      RECT 4.215 67.875 4.385 68.75 ;
      RECT 4.135 68.58 4.585 68.75 ;
      RECT 4.135 69.23 4.585 69.4 ;
      RECT 4.215 69.23 4.385 70.105 ;
      RECT 3.625 69.775 3.795 71.88 ;
      RECT 4.215 69.775 4.385 70.105 ;
      RECT 4.805 69.775 4.975 71.88 ;
      RECT 3.625 70.385 4.635 70.555 ;
      RECT 3.965 70.925 4.975 71.095 ;
      RECT 4.215 71.27 4.385 71.94 ;
      RECT 4.215 71.27 4.385 72.72 ;
      RECT 3.165 71.53 3.335 71.9 ;
      RECT 5.265 71.53 5.435 71.9 ;
      RECT 3.59 72.365 3.76 72.695 ;
      RECT 4.015 72.55 4.465 72.72 ;
      RECT 4.015 73.11 4.465 73.28 ;
      RECT 4.215 73.11 4.385 74.56 ;
      RECT 3.59 73.135 3.76 73.465 ;
      RECT 4.215 73.89 4.385 74.56 ;
      RECT 3.165 73.93 3.335 74.3 ;
      RECT 5.265 73.93 5.435 74.3 ;
      RECT 3.625 73.95 3.795 76.055 ;
      RECT 4.805 73.95 4.975 76.055 ;
      RECT 3.965 74.735 4.975 74.905 ;
      RECT 3.625 75.275 4.635 75.445 ;
      RECT 4.215 75.725 4.385 76.055 ;
      RECT 4.215 75.725 4.385 76.6 ;
      RECT 4.135 76.43 4.585 76.6 ;
      RECT 4.135 77.08 4.585 77.25 ;
      RECT 4.215 77.08 4.385 77.955 ;
      RECT 3.625 77.625 3.795 79.73 ;
      RECT 4.215 77.625 4.385 77.955 ;
      RECT 4.805 77.625 4.975 79.73 ;
      RECT 3.625 78.235 4.635 78.405 ;
      RECT 3.965 78.775 4.975 78.945 ;
      RECT 4.215 79.12 4.385 79.79 ;
      RECT 4.215 79.12 4.385 80.57 ;
      RECT 3.165 79.38 3.335 79.75 ;
      RECT 5.265 79.38 5.435 79.75 ;
      RECT 3.59 80.215 3.76 80.545 ;
      RECT 4.015 80.4 4.465 80.57 ;
      RECT 4.015 80.96 4.465 81.13 ;
      RECT 4.215 80.96 4.385 82.41 ;
      RECT 3.59 80.985 3.76 81.315 ;
      RECT 4.215 81.74 4.385 82.41 ;
      RECT 3.165 81.78 3.335 82.15 ;
      RECT 5.265 81.78 5.435 82.15 ;
      RECT 3.625 81.8 3.795 83.905 ;
      RECT 4.805 81.8 4.975 83.905 ;
      RECT 3.965 82.585 4.975 82.755 ;
      RECT 3.625 83.125 4.635 83.295 ;
      RECT 4.215 83.575 4.385 83.905 ;
      RECT 4.215 83.575 4.385 84.45 ;
      RECT 4.135 84.28 4.585 84.45 ;
      RECT 4.135 84.93 4.585 85.1 ;
      RECT 4.215 84.93 4.385 85.805 ;
      RECT 3.625 85.475 3.795 87.58 ;
      RECT 4.215 85.475 4.385 85.805 ;
      RECT 4.805 85.475 4.975 87.58 ;
      RECT 3.625 86.085 4.635 86.255 ;
      RECT 3.965 86.625 4.975 86.795 ;
      RECT 4.215 86.97 4.385 87.64 ;
      RECT 4.215 86.97 4.385 88.42 ;
      RECT 3.165 87.23 3.335 87.6 ;
      RECT 5.265 87.23 5.435 87.6 ;
      RECT 3.59 88.065 3.76 88.395 ;
      RECT 4.015 88.25 4.465 88.42 ;
      RECT 3.935 88.81 4.265 88.98 ;
      RECT 4.335 89.6 4.665 89.77 ;
    LAYER met1 ;
      RECT 1.53 1.395 1.76 4.645 ;
      RECT 4 1.395 4.23 4.645 ;
      RECT 4.37 1.395 4.6 4.645 ;
      RECT 7.43 1.395 7.66 4.645 ;
      RECT 5.635 2.15 5.955 2.47 ;
      RECT 5.65 2.165 5.94 2.455 ;
      RECT 1.53 4.645 1.76 11.315 ;
      RECT 4 4.645 4.23 11.315 ;
      RECT 4.37 4.645 4.6 11.315 ;
      RECT 7.43 4.645 7.66 11.315 ;
      RECT 6.135 4.97 6.455 5.29 ;
      RECT 4.74 4.985 5.03 5.275 ;
      RECT 4.885 4.985 6.295 5.275 ;
      RECT 3.57 5.415 3.86 5.705 ;
      RECT 3.57 5.415 3.86 6.385 ;
      RECT 3.57 6.095 3.86 6.385 ;
      RECT 4.74 6.095 5.03 6.385 ;
      RECT 4.74 6.095 5.03 7.72 ;
      RECT 1.935 6.55 2.225 6.84 ;
      RECT 1.935 6.55 2.225 10.975 ;
      RECT 6.65 6.765 6.94 7.055 ;
      RECT 6.65 6.765 6.94 9.195 ;
      RECT 6.65 6.91 6.94 10.545 ;
      RECT 4.74 7.43 5.03 7.72 ;
      RECT 6.135 8.22 6.455 8.54 ;
      RECT 4.74 8.235 5.03 8.525 ;
      RECT 4.74 8.235 5.03 9.86 ;
      RECT 4.885 8.235 6.295 8.525 ;
      RECT 1.935 8.69 2.225 8.98 ;
      RECT 6.65 8.905 6.94 9.195 ;
      RECT 4.74 9.57 5.03 9.86 ;
      RECT 3.535 10.24 3.855 10.56 ;
      RECT 6.635 10.24 6.955 10.56 ;
      RECT 3.57 10.255 3.86 10.545 ;
      RECT 1.935 10.685 2.225 10.975 ;
      RECT 1.53 11.315 1.76 16.815 ;
      RECT 4 11.315 4.23 16.815 ;
      RECT 4.37 11.315 4.6 16.815 ;
      RECT 7.43 11.315 7.66 16.815 ;
      RECT 1.93 11.655 3.86 11.945 ;
      RECT 1.93 11.655 2.22 13.25 ;
      RECT 3.57 11.655 3.86 11.945 ;
      RECT 5.79 12.085 6.08 12.375 ;
      RECT 5.79 12.085 6.08 13.2 ;
      RECT 5.79 12.91 6.08 13.2 ;
      RECT 1.915 12.945 2.235 13.265 ;
      RECT 1.93 12.96 2.22 13.25 ;
      RECT 3.535 15.74 3.855 16.06 ;
      RECT 3.57 15.755 3.86 16.045 ;
      RECT 1.53 16.815 1.76 20.195 ;
      RECT 1.53 16.815 1.76 21.59 ;
      RECT 4 16.815 4.23 20.195 ;
      RECT 4 16.815 4.23 21.59 ;
      RECT 4.37 16.815 4.6 20.195 ;
      RECT 4.37 16.815 4.6 21.59 ;
      RECT 7.43 16.815 7.66 20.195 ;
      RECT 7.43 16.815 7.66 21.59 ;
      RECT 3.535 17.355 3.855 17.675 ;
      RECT 3.57 17.37 3.86 17.66 ;
      RECT 3.04 17.585 3.33 17.875 ;
      RECT 3.04 17.585 3.33 19.425 ;
      RECT 3.04 18.145 3.33 18.435 ;
      RECT 3.04 19.135 3.33 19.425 ;
      RECT 1.53 21.59 1.76 21.6 ;
      RECT 1.53 21.59 1.76 22.485 ;
      RECT 4 21.59 4.23 21.6 ;
      RECT 4 21.59 4.23 22.02 ;
      RECT 4.37 21.59 4.6 21.6 ;
      RECT 4.37 21.59 4.6 22.02 ;
      RECT 7.43 21.59 7.66 21.6 ;
      RECT 7.43 21.59 7.66 22.885 ;
      RECT 3.135 21.79 4.23 22.02 ;
      RECT 3.135 21.79 3.365 23.025 ;
      RECT 4.37 21.79 5.465 22.02 ;
      RECT 5.235 21.79 5.465 23.025 ;
      RECT 1.515 22.165 1.775 22.485 ;
      RECT 4.37 22.165 4.63 22.485 ;
      RECT 4.385 22.165 4.615 23.025 ;
      RECT 3.97 22.565 4.23 22.885 ;
      RECT 3.985 22.565 4.215 23.025 ;
      RECT 7.415 22.565 7.675 22.885 ;
      RECT 3.135 23.015 3.365 23.025 ;
      RECT 3.985 23.015 4.215 23.025 ;
      RECT 4.385 23.015 4.615 23.025 ;
      RECT 5.235 23.015 5.465 23.025 ;
      RECT 3.135 23.025 3.365 24.42 ;
      RECT 3.985 23.025 4.215 24.42 ;
      RECT 4.385 23.025 4.615 24.42 ;
      RECT 5.235 23.025 5.465 24.42 ;
      RECT 3.135 24.42 3.365 28.345 ;
      RECT 3.985 24.42 4.215 28.345 ;
      RECT 4.385 24.42 4.615 28.345 ;
      RECT 5.235 24.42 5.465 28.345 ;
      RECT 3.545 27.79 3.805 28.13 ;
      RECT 3.135 28.345 3.365 32.27 ;
      RECT 3.985 28.345 4.215 32.27 ;
      RECT 4.385 28.345 4.615 32.27 ;
      RECT 5.235 28.345 5.465 32.27 ;
      RECT 3.545 28.56 3.805 28.9 ;
      RECT 3.135 32.27 3.365 36.195 ;
      RECT 3.985 32.27 4.215 36.195 ;
      RECT 4.385 32.27 4.615 36.195 ;
      RECT 5.235 32.27 5.465 36.195 ;
      RECT 3.545 35.64 3.805 35.98 ;
      RECT 3.135 36.195 3.365 40.12 ;
      RECT 3.985 36.195 4.215 40.12 ;
      RECT 4.385 36.195 4.615 40.12 ;
      RECT 5.235 36.195 5.465 40.12 ;
      RECT 3.545 36.41 3.805 36.75 ;
      RECT 3.135 40.12 3.365 44.045 ;
      RECT 3.985 40.12 4.215 44.045 ;
      RECT 4.385 40.12 4.615 44.045 ;
      RECT 5.235 40.12 5.465 44.045 ;
      RECT 3.545 43.49 3.805 43.83 ;
      RECT 3.135 44.045 3.365 47.97 ;
      RECT 3.985 44.045 4.215 47.97 ;
      RECT 4.385 44.045 4.615 47.97 ;
      RECT 5.235 44.045 5.465 47.97 ;
      RECT 3.545 44.26 3.805 44.6 ;
      RECT 3.135 47.97 3.365 51.895 ;
      RECT 3.985 47.97 4.215 51.895 ;
      RECT 4.385 47.97 4.615 51.895 ;
      RECT 5.235 47.97 5.465 51.895 ;
      RECT 3.545 51.34 3.805 51.68 ;
      RECT 3.135 51.895 3.365 55.82 ;
      RECT 3.985 51.895 4.215 55.82 ;
      RECT 4.385 51.895 4.615 55.82 ;
      RECT 5.235 51.895 5.465 55.82 ;
      RECT 3.545 52.11 3.805 52.45 ;
      RECT 3.135 55.82 3.365 57.215 ;
      RECT 3.985 55.82 4.215 57.215 ;
      RECT 4.385 55.82 4.615 57.215 ;
      RECT 5.235 55.82 5.465 57.215 ;
      RECT 3.135 57.215 3.365 61.14 ;
      RECT 3.985 57.215 4.215 61.14 ;
      RECT 4.385 57.215 4.615 61.14 ;
      RECT 5.235 57.215 5.465 61.14 ;
      RECT 3.545 57.43 3.805 57.77 ;
      RECT 3.135 61.14 3.365 65.065 ;
      RECT 3.985 61.14 4.215 65.065 ;
      RECT 4.385 61.14 4.615 65.065 ;
      RECT 5.235 61.14 5.465 65.065 ;
      RECT 3.545 64.51 3.805 64.85 ;
      RECT 3.135 65.065 3.365 68.99 ;
      RECT 3.985 65.065 4.215 68.99 ;
      RECT 4.385 65.065 4.615 68.99 ;
      RECT 5.235 65.065 5.465 68.99 ;
      RECT 3.545 65.28 3.805 65.62 ;
      RECT 3.135 68.99 3.365 72.915 ;
      RECT 3.985 68.99 4.215 72.915 ;
      RECT 4.385 68.99 4.615 72.915 ;
      RECT 5.235 68.99 5.465 72.915 ;
      RECT 3.545 72.36 3.805 72.7 ;
      RECT 3.135 72.915 3.365 76.84 ;
      RECT 3.985 72.915 4.215 76.84 ;
      RECT 4.385 72.915 4.615 76.84 ;
      RECT 5.235 72.915 5.465 76.84 ;
      RECT 3.545 73.13 3.805 73.47 ;
      RECT 3.135 76.84 3.365 80.765 ;
      RECT 3.985 76.84 4.215 80.765 ;
      RECT 4.385 76.84 4.615 80.765 ;
      RECT 5.235 76.84 5.465 80.765 ;
      RECT 3.545 80.21 3.805 80.55 ;
      RECT 3.135 80.765 3.365 84.69 ;
      RECT 3.985 80.765 4.215 84.69 ;
      RECT 4.385 80.765 4.615 84.69 ;
      RECT 5.235 80.765 5.465 84.69 ;
      RECT 3.545 80.98 3.805 81.32 ;
      RECT 3.135 84.69 3.365 88.615 ;
      RECT 3.985 84.69 4.215 88.615 ;
      RECT 4.385 84.69 4.615 88.615 ;
      RECT 5.235 84.69 5.465 88.615 ;
      RECT 3.545 88.06 3.805 88.4 ;
    LAYER met2 ;
      RECT 5.635 1.395 5.955 2.47 ;
      RECT 6.135 1.395 6.455 4.645 ;
      RECT 5.635 2.15 5.955 2.47 ;
      RECT 6.135 4.645 6.455 8.54 ;
      RECT 6.135 4.97 6.455 5.29 ;
      RECT 6.135 8.22 6.455 8.54 ;
      RECT 1.395 10.24 7.795 10.56 ;
      RECT 3.535 10.24 3.855 10.56 ;
      RECT 6.635 10.24 6.955 10.56 ;
      RECT 1.395 12.945 7.795 13.265 ;
      RECT 1.915 12.945 2.235 13.265 ;
      RECT 1.395 15.74 7.795 16.06 ;
      RECT 3.535 15.74 3.855 16.06 ;
      RECT 1.395 17.355 7.795 17.675 ;
      RECT 3.535 17.355 3.855 17.675 ;
      RECT 1.485 22.195 4.66 22.455 ;
      RECT 3.94 22.595 7.705 22.855 ;
      RECT 2.97 27.83 5.63 28.09 ;
      RECT 2.97 28.6 5.63 28.86 ;
      RECT 2.97 35.68 5.63 35.94 ;
      RECT 2.97 36.45 5.63 36.71 ;
      RECT 2.97 43.53 5.63 43.79 ;
      RECT 2.97 44.3 5.63 44.56 ;
      RECT 2.97 51.38 5.63 51.64 ;
      RECT 2.97 52.15 5.63 52.41 ;
      RECT 2.97 57.47 5.63 57.73 ;
      RECT 2.97 64.55 5.63 64.81 ;
      RECT 2.97 65.32 5.63 65.58 ;
      RECT 2.97 72.4 5.63 72.66 ;
      RECT 2.97 73.17 5.63 73.43 ;
      RECT 2.97 80.25 5.63 80.51 ;
      RECT 2.97 81.02 5.63 81.28 ;
      RECT 2.97 88.1 5.63 88.36 ;
  END
END wiscell_column16

END LIBRARY
