VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wiscell_column16
  CLASS BLOCK ;
  FOREIGN wiscell_column16 0 0 ;
  ORIGIN 0 0 ;
  SIZE 5.45 BY 104.29 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.56 102.895 1.79 104.29 ;
      LAYER met1 ;
        RECT 1.56 0 1.79 7.63 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.66 102.895 3.89 104.29 ;
      LAYER met1 ;
        RECT 3.66 0 3.89 7.63 ;
    END
  END BLB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 2.41 102.895 2.64 104.29 ;
      LAYER met1 ;
        RECT 2.41 0 2.64 7.63 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.81 102.895 3.04 104.29 ;
      LAYER met1 ;
        RECT 2.81 0 3.04 7.63 ;
    END
  END VDD
  PIN WL15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 102.38 1.395 102.64 ;
      LAYER met2 ;
        RECT 4.055 102.38 5.45 102.64 ;
    END
  END WL15
  PIN WL14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 95.3 1.395 95.56 ;
      LAYER met2 ;
        RECT 4.055 95.3 5.45 95.56 ;
    END
  END WL14
  PIN WL13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 94.53 1.395 94.79 ;
      LAYER met2 ;
        RECT 4.055 94.53 5.45 94.79 ;
    END
  END WL13
  PIN WL12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 87.45 1.395 87.71 ;
      LAYER met2 ;
        RECT 4.055 87.45 5.45 87.71 ;
    END
  END WL12
  PIN WL11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 86.68 1.395 86.94 ;
      LAYER met2 ;
        RECT 4.055 86.68 5.45 86.94 ;
    END
  END WL11
  PIN WL10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 79.6 1.395 79.86 ;
      LAYER met2 ;
        RECT 4.055 79.6 5.45 79.86 ;
    END
  END WL10
  PIN WL9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 78.83 1.395 79.09 ;
      LAYER met2 ;
        RECT 4.055 78.83 5.45 79.09 ;
    END
  END WL9
  PIN WL8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 71.75 1.395 72.01 ;
      LAYER met2 ;
        RECT 4.055 71.75 5.45 72.01 ;
    END
  END WL8
  PIN WL7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 66.43 1.395 66.69 ;
      LAYER met2 ;
        RECT 4.055 66.43 5.45 66.69 ;
    END
  END WL7
  PIN WL6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 65.66 1.395 65.92 ;
      LAYER met2 ;
        RECT 4.055 65.66 5.45 65.92 ;
    END
  END WL6
  PIN WL5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 58.58 1.395 58.84 ;
      LAYER met2 ;
        RECT 4.055 58.58 5.45 58.84 ;
    END
  END WL5
  PIN WL4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 57.81 1.395 58.07 ;
      LAYER met2 ;
        RECT 4.055 57.81 5.45 58.07 ;
    END
  END WL4
  PIN WL3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 50.73 1.395 50.99 ;
      LAYER met2 ;
        RECT 4.055 50.73 5.45 50.99 ;
    END
  END WL3
  PIN WL2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 49.96 1.395 50.22 ;
      LAYER met2 ;
        RECT 4.055 49.96 5.45 50.22 ;
    END
  END WL2
  PIN WL1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 42.88 1.395 43.14 ;
      LAYER met2 ;
        RECT 4.055 42.88 5.45 43.14 ;
    END
  END WL1
  PIN WL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 42.11 1.395 42.37 ;
      LAYER met2 ;
        RECT 4.055 42.11 5.45 42.37 ;
    END
  END WL0
  PIN DR_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 32.51 5.45 32.83 ;
    END
  END DR_B
  PIN EQ_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 27.17 5.45 27.49 ;
    END
  END EQ_B
  PIN PRE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 30.655 5.45 30.975 ;
    END
  END PRE_B
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 21.915 5.45 22.235 ;
    END
  END WE
  PIN DOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.945 0 2.245 4.085 ;
    END
  END DOUT
  PIN DIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.205 0 3.505 7.63 ;
    END
  END DIN
  OBS
    LAYER li1 ;
      RECT 0.195 0.195 5.255 0.365 ;
      RECT 0.195 0.195 0.365 36.95 ;
      RECT 5.085 0.195 5.255 36.95 ;
      RECT 0.985 0.985 4.465 1.155 ;
      RECT 0.985 0.985 1.155 36.16 ;
      RECT 4.295 0.985 4.465 36.16 ;
      RECT 2.36 1.59 2.69 1.76 ;
      RECT 2.36 2.15 3.42 2.32 ;
      RECT 2.41 2.15 3.42 2.32 ;
      RECT 1.59 2.5 1.86 2.67 ;
      RECT 1.69 2.5 1.86 2.83 ;
      RECT 2.36 2.58 3.42 2.75 ;
      RECT 2.41 2.58 3.42 2.75 ;
      RECT 2.36 3.01 3.42 3.18 ;
      RECT 2.41 3.01 3.42 3.18 ;
      RECT 2.36 3.57 3.42 3.74 ;
      RECT 2.41 3.57 3.42 3.74 ;
      RECT 3.69 3.92 3.86 4.25 ;
      RECT 1.93 4 3.42 4.17 ;
      RECT 2.41 4 3.42 4.17 ;
      RECT 2.36 4.43 3.42 4.6 ;
      RECT 2.41 4.43 3.42 4.6 ;
      RECT 2.46 5.24 2.79 5.41 ;
      RECT 2.46 5.24 3.09 5.41 ;
      RECT 3.69 5.375 3.86 5.705 ;
      RECT 1.93 5.67 2.79 5.84 ;
      RECT 2.46 5.67 2.79 5.84 ;
      RECT 2.46 6.23 2.79 6.4 ;
      RECT 2.46 6.23 3.09 6.4 ;
      RECT 1.59 6.365 1.86 6.535 ;
      RECT 1.69 6.365 1.86 6.695 ;
      RECT 2.46 6.66 2.79 6.83 ;
      RECT 2.46 6.66 3.09 6.83 ;
      RECT 2.76 7.22 3.09 7.39 ;
      RECT 2.76 7.87 3.09 8.04 ;
      RECT 2.5 8.43 3.17 8.6 ;
      RECT 2.5 8.43 3.17 8.6 ;
      RECT 2.01 8.565 2.18 8.895 ;
      RECT 2.5 8.86 3.17 9.03 ;
      RECT 2.5 8.86 3.52 9.03 ;
      RECT 2.46 9.42 2.79 9.59 ;
      RECT 2.46 9.42 3.09 9.59 ;
      RECT 2.01 10.13 2.18 10.46 ;
      RECT 2.46 10.21 2.79 10.38 ;
      RECT 2.46 10.21 3.94 10.38 ;
      RECT 3.27 10.92 3.44 11.25 ;
      RECT 2.46 11 2.79 11.17 ;
      RECT 2.46 11 3.09 11.17 ;
      RECT 1.51 11.56 2.88 11.73 ;
      RECT 2.21 11.56 2.88 11.73 ;
      RECT 3.27 11.605 3.44 11.935 ;
      RECT 1.72 12.145 1.89 12.475 ;
      RECT 1.72 12.145 1.89 15.355 ;
      RECT 2.21 12.35 2.88 12.52 ;
      RECT 2.21 12.35 3.09 12.52 ;
      RECT 1.64 12.91 2.88 13.08 ;
      RECT 2.21 12.91 2.88 13.08 ;
      RECT 2.21 13.34 2.88 13.51 ;
      RECT 2.21 13.34 3.09 13.51 ;
      RECT 3.27 13.665 3.44 13.995 ;
      RECT 2.36 14.15 2.79 14.32 ;
      RECT 2.46 14.15 2.79 14.32 ;
      RECT 1.64 14.58 2.79 14.75 ;
      RECT 2.46 14.58 2.79 14.75 ;
      RECT 2.075 15.14 3.085 15.31 ;
      RECT 2.075 15.14 3.085 15.31 ;
      RECT 1.58 15.185 1.89 15.355 ;
      RECT 1.58 15.185 1.75 15.515 ;
      RECT 3.27 15.85 3.44 16.18 ;
      RECT 1.51 15.93 3.085 16.1 ;
      RECT 2.075 15.93 3.085 16.1 ;
      RECT 2.075 16.72 3.085 16.89 ;
      RECT 2.075 16.72 3.085 16.89 ;
      RECT 2.36 17.28 2.82 17.45 ;
      RECT 2.49 17.28 2.82 17.45 ;
      RECT 2.01 17.99 2.18 18.32 ;
      RECT 2.49 18.07 2.82 18.24 ;
      RECT 2.49 18.07 3.94 18.24 ;
      RECT 3.27 18.78 3.44 19.11 ;
      RECT 2.36 18.86 2.82 19.03 ;
      RECT 2.49 18.86 2.82 19.03 ;
      RECT 2.01 19.57 2.18 19.9 ;
      RECT 2.49 19.65 2.82 19.82 ;
      RECT 2.49 19.65 3.94 19.82 ;
      RECT 2.36 20.44 2.82 20.61 ;
      RECT 2.49 20.44 2.82 20.61 ;
      RECT 2.36 21 2.79 21.17 ;
      RECT 2.46 21 2.79 21.17 ;
      RECT 2.01 21.135 2.18 21.465 ;
      RECT 2.46 21.43 2.79 21.6 ;
      RECT 2.46 21.43 3.52 21.6 ;
      RECT 2.36 21.99 2.69 22.16 ;
      RECT 2.36 22.55 2.69 22.72 ;
      RECT 1.51 23.11 2.83 23.28 ;
      RECT 2.5 23.11 2.83 23.28 ;
      RECT 2.5 23.64 2.83 23.81 ;
      RECT 2.5 23.64 3.94 23.81 ;
      RECT 3.27 24.09 3.44 24.42 ;
      RECT 1.51 24.17 2.83 24.34 ;
      RECT 2.5 24.17 2.83 24.34 ;
      RECT 2.5 24.7 2.83 24.87 ;
      RECT 2.5 24.7 3.94 24.87 ;
      RECT 1.51 25.23 2.83 25.4 ;
      RECT 2.5 25.23 2.83 25.4 ;
      RECT 2.36 25.79 2.79 25.96 ;
      RECT 2.46 25.79 2.79 25.96 ;
      RECT 2.01 25.925 2.18 26.255 ;
      RECT 2.46 26.22 2.79 26.39 ;
      RECT 2.46 26.22 3.52 26.39 ;
      RECT 2.41 27.03 3.42 27.2 ;
      RECT 2.41 27.03 3.42 27.2 ;
      RECT 2.01 27.165 2.18 27.495 ;
      RECT 2.41 27.46 3.42 27.63 ;
      RECT 2.41 27.46 3.52 27.63 ;
      RECT 1.51 28.02 3.42 28.19 ;
      RECT 2.41 28.02 3.42 28.19 ;
      RECT 2.01 28.37 2.18 28.7 ;
      RECT 2.41 28.45 3.42 28.62 ;
      RECT 2.41 28.45 3.94 28.62 ;
      RECT 1.51 28.88 3.42 29.05 ;
      RECT 2.41 28.88 3.42 29.05 ;
      RECT 2.41 29.31 3.42 29.48 ;
      RECT 2.41 29.31 3.94 29.48 ;
      RECT 1.51 29.74 3.42 29.91 ;
      RECT 2.41 29.74 3.42 29.91 ;
      RECT 1.51 30.3 3.42 30.47 ;
      RECT 2.41 30.3 3.42 30.47 ;
      RECT 2.01 30.65 2.18 30.98 ;
      RECT 2.41 30.73 3.42 30.9 ;
      RECT 2.41 30.73 3.42 30.9 ;
      RECT 2.41 31.16 3.42 31.33 ;
      RECT 2.41 31.16 3.94 31.33 ;
      RECT 2.76 31.72 3.09 31.89 ;
      RECT 2.5 32.37 3.17 32.54 ;
      RECT 2.5 32.37 3.17 32.54 ;
      RECT 2.01 32.505 2.18 32.835 ;
      RECT 2.5 32.8 3.17 32.97 ;
      RECT 2.5 32.8 3.52 32.97 ;
      RECT 2.46 33.36 2.79 33.53 ;
      RECT 2.46 33.36 3.52 33.53 ;
      RECT 3.69 33.495 3.86 33.825 ;
      RECT 1.51 33.79 2.79 33.96 ;
      RECT 2.46 33.79 2.79 33.96 ;
      RECT 2.46 34.35 2.79 34.52 ;
      RECT 2.46 34.35 3.52 34.52 ;
      RECT 1.59 34.485 1.86 34.655 ;
      RECT 1.69 34.485 1.86 34.815 ;
      RECT 2.46 34.78 2.79 34.95 ;
      RECT 2.46 34.78 3.94 34.95 ;
      RECT 2.76 35.34 3.09 35.51 ;
      RECT 0.985 35.99 4.465 36.16 ;
      RECT 0.195 36.78 5.255 36.95 ;
      RECT 2.36 37.5 2.69 37.67 ;
      RECT 2.76 38.29 3.09 38.46 ;
      RECT 2.56 38.94 3.01 39.11 ;
      RECT 2.64 38.94 2.81 39.815 ;
      RECT 2.05 39.485 2.22 41.59 ;
      RECT 2.64 39.485 2.81 39.815 ;
      RECT 3.23 39.485 3.4 41.59 ;
      RECT 2.05 40.095 3.06 40.265 ;
      RECT 2.39 40.635 3.4 40.805 ;
      RECT 2.64 40.98 2.81 41.65 ;
      RECT 2.64 40.98 2.81 42.43 ;
      RECT 1.59 41.24 1.76 41.61 ;
      RECT 3.69 41.24 3.86 41.61 ;
      RECT 2.015 42.075 2.185 42.405 ;
      RECT 2.44 42.26 2.89 42.43 ;
      RECT 2.44 42.82 2.89 42.99 ;
      RECT 2.64 42.82 2.81 44.27 ;
      RECT 2.015 42.845 2.185 43.175 ;
      RECT 2.64 43.6 2.81 44.27 ;
      RECT 1.59 43.64 1.76 44.01 ;
      RECT 3.69 43.64 3.86 44.01 ;
      RECT 2.05 43.66 2.22 45.765 ;
      RECT 3.23 43.66 3.4 45.765 ;
      RECT 2.39 44.445 3.4 44.615 ;
      RECT 2.05 44.985 3.06 45.155 ;
      RECT 2.64 45.435 2.81 45.765 ;
      RECT 2.64 45.435 2.81 46.31 ;
      RECT 2.56 46.14 3.01 46.31 ;
      RECT 2.56 46.79 3.01 46.96 ;
      RECT 2.64 46.79 2.81 47.665 ;
      RECT 2.05 47.335 2.22 49.44 ;
      RECT 2.64 47.335 2.81 47.665 ;
      RECT 3.23 47.335 3.4 49.44 ;
      RECT 2.05 47.945 3.06 48.115 ;
      RECT 2.39 48.485 3.4 48.655 ;
      RECT 2.64 48.83 2.81 49.5 ;
      RECT 2.64 48.83 2.81 50.28 ;
      RECT 1.59 49.09 1.76 49.46 ;
      RECT 3.69 49.09 3.86 49.46 ;
      RECT 2.015 49.925 2.185 50.255 ;
      RECT 2.44 50.11 2.89 50.28 ;
      RECT 2.44 50.67 2.89 50.84 ;
      RECT 2.64 50.67 2.81 52.12 ;
      RECT 2.015 50.695 2.185 51.025 ;
      RECT 2.64 51.45 2.81 52.12 ;
      RECT 1.59 51.49 1.76 51.86 ;
      RECT 3.69 51.49 3.86 51.86 ;
      RECT 2.05 51.51 2.22 53.615 ;
      RECT 3.23 51.51 3.4 53.615 ;
      RECT 2.39 52.295 3.4 52.465 ;
      RECT 2.05 52.835 3.06 53.005 ;
      RECT 2.64 53.285 2.81 53.615 ;
      RECT 2.64 53.285 2.81 54.16 ;
      RECT 2.56 53.99 3.01 54.16 ;
      RECT 2.56 54.64 3.01 54.81 ;
      RECT 2.64 54.64 2.81 55.515 ;
      RECT 2.05 55.185 2.22 57.29 ;
      RECT 2.64 55.185 2.81 55.515 ;
      RECT 3.23 55.185 3.4 57.29 ;
      RECT 2.05 55.795 3.06 55.965 ;
      RECT 2.39 56.335 3.4 56.505 ;
      RECT 2.64 56.68 2.81 57.35 ;
      RECT 2.64 56.68 2.81 58.13 ;
      RECT 1.59 56.94 1.76 57.31 ;
      RECT 3.69 56.94 3.86 57.31 ;
      RECT 2.015 57.775 2.185 58.105 ;
      RECT 2.44 57.96 2.89 58.13 ;
      RECT 2.44 58.52 2.89 58.69 ;
      RECT 2.64 58.52 2.81 59.97 ;
      RECT 2.015 58.545 2.185 58.875 ;
      RECT 2.64 59.3 2.81 59.97 ;
      RECT 1.59 59.34 1.76 59.71 ;
      RECT 3.69 59.34 3.86 59.71 ;
      RECT 2.05 59.36 2.22 61.465 ;
      RECT 3.23 59.36 3.4 61.465 ;
      RECT 2.39 60.145 3.4 60.315 ;
      RECT 2.05 60.685 3.06 60.855 ;
      RECT 2.64 61.135 2.81 61.465 ;
      RECT 2.64 61.135 2.81 62.01 ;
      RECT 2.56 61.84 3.01 62.01 ;
      RECT 2.56 62.49 3.01 62.66 ;
      RECT 2.64 62.49 2.81 63.365 ;
      RECT 2.05 63.035 2.22 65.14 ;
      RECT 2.64 63.035 2.81 63.365 ;
      RECT 3.23 63.035 3.4 65.14 ;
      RECT 2.05 63.645 3.06 63.815 ;
      RECT 2.39 64.185 3.4 64.355 ;
      RECT 2.64 64.53 2.81 65.2 ;
      RECT 2.64 64.53 2.81 65.98 ;
      RECT 1.59 64.79 1.76 65.16 ;
      RECT 3.69 64.79 3.86 65.16 ;
      RECT 2.015 65.625 2.185 65.955 ;
      RECT 2.44 65.81 2.89 65.98 ;
      RECT 2.44 66.37 2.89 66.54 ;
      RECT 2.64 66.37 2.81 67.82 ;
      RECT 2.015 66.395 2.185 66.725 ;
      RECT 2.64 67.15 2.81 67.82 ;
      RECT 1.59 67.19 1.76 67.56 ;
      RECT 3.69 67.19 3.86 67.56 ;
      RECT 2.05 67.21 2.22 69.315 ;
      RECT 3.23 67.21 3.4 69.315 ;
      RECT 2.39 67.995 3.4 68.165 ;
      RECT 2.05 68.535 3.06 68.705 ;
      RECT 2.64 68.985 2.81 69.315 ;
      RECT 2.64 68.985 2.81 69.86 ;
      RECT 2.56 69.69 3.01 69.86 ;
      RECT 2.76 70.34 3.09 70.51 ;
      RECT 2.36 71.13 2.69 71.3 ;
      RECT 2.44 71.69 2.89 71.86 ;
      RECT 2.64 71.69 2.81 73.14 ;
      RECT 2.015 71.715 2.185 72.045 ;
      RECT 2.64 72.47 2.81 73.14 ;
      RECT 1.59 72.51 1.76 72.88 ;
      RECT 3.69 72.51 3.86 72.88 ;
      RECT 2.05 72.53 2.22 74.635 ;
      RECT 3.23 72.53 3.4 74.635 ;
      RECT 2.39 73.315 3.4 73.485 ;
      RECT 2.05 73.855 3.06 74.025 ;
      RECT 2.64 74.305 2.81 74.635 ;
      RECT 2.64 74.305 2.81 75.18 ;
      RECT 2.56 75.01 3.01 75.18 ;
      RECT 2.56 75.66 3.01 75.83 ;
      RECT 2.64 75.66 2.81 76.535 ;
      RECT 2.05 76.205 2.22 78.31 ;
      RECT 2.64 76.205 2.81 76.535 ;
      RECT 3.23 76.205 3.4 78.31 ;
      RECT 2.05 76.815 3.06 76.985 ;
      RECT 2.39 77.355 3.4 77.525 ;
      RECT 2.64 77.7 2.81 78.37 ;
      RECT 2.64 77.7 2.81 79.15 ;
      RECT 1.59 77.96 1.76 78.33 ;
      RECT 3.69 77.96 3.86 78.33 ;
      RECT 2.015 78.795 2.185 79.125 ;
      RECT 2.44 78.98 2.89 79.15 ;
      RECT 2.44 79.54 2.89 79.71 ;
      RECT 2.64 79.54 2.81 80.99 ;
      RECT 2.015 79.565 2.185 79.895 ;
      RECT 2.64 80.32 2.81 80.99 ;
      RECT 1.59 80.36 1.76 80.73 ;
      RECT 3.69 80.36 3.86 80.73 ;
      RECT 2.05 80.38 2.22 82.485 ;
      RECT 3.23 80.38 3.4 82.485 ;
      RECT 2.39 81.165 3.4 81.335 ;
      RECT 2.05 81.705 3.06 81.875 ;
      RECT 2.64 82.155 2.81 82.485 ;
      RECT 2.64 82.155 2.81 83.03 ;
      RECT 2.56 82.86 3.01 83.03 ;
      RECT 2.56 83.51 3.01 83.68 ;
      RECT 2.64 83.51 2.81 84.385 ;
      RECT 2.05 84.055 2.22 86.16 ;
      RECT 2.64 84.055 2.81 84.385 ;
      RECT 3.23 84.055 3.4 86.16 ;
      RECT 2.05 84.665 3.06 84.835 ;
      RECT 2.39 85.205 3.4 85.375 ;
      RECT 2.64 85.55 2.81 86.22 ;
      RECT 2.64 85.55 2.81 87 ;
      RECT 1.59 85.81 1.76 86.18 ;
      RECT 3.69 85.81 3.86 86.18 ;
      RECT 2.015 86.645 2.185 86.975 ;
      RECT 2.44 86.83 2.89 87 ;
      RECT 2.44 87.39 2.89 87.56 ;
      RECT 2.64 87.39 2.81 88.84 ;
      RECT 2.015 87.415 2.185 87.745 ;
      RECT 2.64 88.17 2.81 88.84 ;
      RECT 1.59 88.21 1.76 88.58 ;
      RECT 3.69 88.21 3.86 88.58 ;
      RECT 2.05 88.23 2.22 90.335 ;
      RECT 3.23 88.23 3.4 90.335 ;
      RECT 2.39 89.015 3.4 89.185 ;
      RECT 2.05 89.555 3.06 89.725 ;
      RECT 2.64 90.005 2.81 90.335 ;
      RECT 2.64 90.005 2.81 90.88 ;
      RECT 2.56 90.71 3.01 90.88 ;
      RECT 2.56 91.36 3.01 91.53 ;
      RECT 2.64 91.36 2.81 92.235 ;
      RECT 2.05 91.905 2.22 94.01 ;
      RECT 2.64 91.905 2.81 92.235 ;
      RECT 3.23 91.905 3.4 94.01 ;
      RECT 2.05 92.515 3.06 92.685 ;
      RECT 2.39 93.055 3.4 93.225 ;
      RECT 2.64 93.4 2.81 94.07 ;
      RECT 2.64 93.4 2.81 94.85 ;
      RECT 1.59 93.66 1.76 94.03 ;
      RECT 3.69 93.66 3.86 94.03 ;
      RECT 2.015 94.495 2.185 94.825 ;
      RECT 2.44 94.68 2.89 94.85 ;
      RECT 2.44 95.24 2.89 95.41 ;
      RECT 2.64 95.24 2.81 96.69 ;
      RECT 2.015 95.265 2.185 95.595 ;
      RECT 2.64 96.02 2.81 96.69 ;
      RECT 1.59 96.06 1.76 96.43 ;
      RECT 3.69 96.06 3.86 96.43 ;
      RECT 2.05 96.08 2.22 98.185 ;
      RECT 3.23 96.08 3.4 98.185 ;
      RECT 2.39 96.865 3.4 97.035 ;
      RECT 2.05 97.405 3.06 97.575 ;
      RECT 2.64 97.855 2.81 98.185 ;
      RECT 2.64 97.855 2.81 98.73 ;
      RECT 2.56 98.56 3.01 98.73 ;
      RECT 2.56 99.21 3.01 99.38 ;
      RECT 2.64 99.21 2.81 100.085 ;
      RECT 2.05 99.755 2.22 101.86 ;
      RECT 2.64 99.755 2.81 100.085 ;
      RECT 3.23 99.755 3.4 101.86 ;
      RECT 2.05 100.365 3.06 100.535 ;
      RECT 2.39 100.905 3.4 101.075 ;
      RECT 2.64 101.25 2.81 101.92 ;
      RECT 2.64 101.25 2.81 102.7 ;
      RECT 1.59 101.51 1.76 101.88 ;
      RECT 3.69 101.51 3.86 101.88 ;
      RECT 2.015 102.345 2.185 102.675 ;
      RECT 2.44 102.53 2.89 102.7 ;
      RECT 2.36 103.09 2.69 103.26 ;
      RECT 2.76 103.88 3.09 104.05 ;
    LAYER met1 ;
      RECT 1.56 1.395 1.79 7.63 ;
      RECT 2.41 1.395 2.64 7.63 ;
      RECT 2.81 1.395 3.04 7.63 ;
      RECT 3.66 1.395 3.89 7.63 ;
      RECT 1.935 3.925 2.255 4.245 ;
      RECT 1.95 3.94 2.24 4.23 ;
      RECT 1.95 3.94 2.24 5.9 ;
      RECT 1.95 5.61 2.24 5.9 ;
      RECT 1.56 7.63 1.79 22.355 ;
      RECT 2.41 7.63 2.64 22.355 ;
      RECT 2.81 7.63 3.04 22.355 ;
      RECT 3.66 7.63 3.89 22.355 ;
      RECT 1.935 8.57 2.255 8.89 ;
      RECT 1.95 8.585 2.24 8.875 ;
      RECT 3.195 8.785 3.515 9.105 ;
      RECT 3.21 8.8 3.5 9.09 ;
      RECT 1.935 10.135 2.255 10.455 ;
      RECT 1.95 10.15 2.24 10.44 ;
      RECT 3.195 10.925 3.515 11.245 ;
      RECT 3.21 10.94 3.5 11.23 ;
      RECT 3.195 11.61 3.515 11.93 ;
      RECT 3.21 11.625 3.5 11.915 ;
      RECT 3.195 13.67 3.515 13.99 ;
      RECT 3.21 13.685 3.5 13.975 ;
      RECT 3.195 15.855 3.515 16.175 ;
      RECT 3.21 15.87 3.5 16.16 ;
      RECT 1.935 17.995 2.255 18.315 ;
      RECT 1.95 18.01 2.24 18.3 ;
      RECT 3.195 18.785 3.515 19.105 ;
      RECT 3.21 18.8 3.5 19.09 ;
      RECT 1.935 19.575 2.255 19.895 ;
      RECT 1.95 19.59 2.24 19.88 ;
      RECT 1.935 21.14 2.255 21.46 ;
      RECT 1.95 21.155 2.24 21.445 ;
      RECT 3.195 21.355 3.515 21.675 ;
      RECT 3.21 21.37 3.5 21.66 ;
      RECT 1.56 22.355 1.79 32.13 ;
      RECT 2.41 22.355 2.64 32.13 ;
      RECT 2.81 22.355 3.04 32.13 ;
      RECT 3.66 22.355 3.89 32.13 ;
      RECT 3.21 24.11 3.5 24.4 ;
      RECT 3.21 24.11 3.5 27.69 ;
      RECT 1.95 25.945 2.24 26.235 ;
      RECT 1.95 25.945 2.24 28.68 ;
      RECT 3.21 26.16 3.5 26.45 ;
      RECT 1.935 27.17 2.255 27.49 ;
      RECT 1.95 27.185 2.24 27.475 ;
      RECT 3.21 27.4 3.5 27.69 ;
      RECT 1.95 28.39 2.24 28.68 ;
      RECT 1.935 30.655 2.255 30.975 ;
      RECT 1.95 30.67 2.24 30.96 ;
      RECT 1.56 32.13 1.79 35.75 ;
      RECT 1.56 32.13 1.79 37.305 ;
      RECT 2.41 32.13 2.64 35.75 ;
      RECT 2.41 32.13 2.64 37.305 ;
      RECT 2.81 32.13 3.04 35.75 ;
      RECT 2.81 32.13 3.04 37.305 ;
      RECT 3.66 32.13 3.89 35.75 ;
      RECT 3.66 32.13 3.89 37.305 ;
      RECT 1.935 32.51 2.255 32.83 ;
      RECT 1.95 32.525 2.24 32.815 ;
      RECT 3.21 32.74 3.5 33.03 ;
      RECT 3.21 32.74 3.5 34.58 ;
      RECT 3.21 33.3 3.5 33.59 ;
      RECT 3.21 34.29 3.5 34.58 ;
      RECT 1.56 37.305 1.79 38.7 ;
      RECT 2.41 37.305 2.64 38.7 ;
      RECT 2.81 37.305 3.04 38.7 ;
      RECT 3.66 37.305 3.89 38.7 ;
      RECT 1.56 38.7 1.79 42.625 ;
      RECT 2.41 38.7 2.64 42.625 ;
      RECT 2.81 38.7 3.04 42.625 ;
      RECT 3.66 38.7 3.89 42.625 ;
      RECT 1.97 42.07 2.23 42.41 ;
      RECT 1.56 42.625 1.79 46.55 ;
      RECT 2.41 42.625 2.64 46.55 ;
      RECT 2.81 42.625 3.04 46.55 ;
      RECT 3.66 42.625 3.89 46.55 ;
      RECT 1.97 42.84 2.23 43.18 ;
      RECT 1.56 46.55 1.79 50.475 ;
      RECT 2.41 46.55 2.64 50.475 ;
      RECT 2.81 46.55 3.04 50.475 ;
      RECT 3.66 46.55 3.89 50.475 ;
      RECT 1.97 49.92 2.23 50.26 ;
      RECT 1.56 50.475 1.79 54.4 ;
      RECT 2.41 50.475 2.64 54.4 ;
      RECT 2.81 50.475 3.04 54.4 ;
      RECT 3.66 50.475 3.89 54.4 ;
      RECT 1.97 50.69 2.23 51.03 ;
      RECT 1.56 54.4 1.79 58.325 ;
      RECT 2.41 54.4 2.64 58.325 ;
      RECT 2.81 54.4 3.04 58.325 ;
      RECT 3.66 54.4 3.89 58.325 ;
      RECT 1.97 57.77 2.23 58.11 ;
      RECT 1.56 58.325 1.79 62.25 ;
      RECT 2.41 58.325 2.64 62.25 ;
      RECT 2.81 58.325 3.04 62.25 ;
      RECT 3.66 58.325 3.89 62.25 ;
      RECT 1.97 58.54 2.23 58.88 ;
      RECT 1.56 62.25 1.79 66.175 ;
      RECT 2.41 62.25 2.64 66.175 ;
      RECT 2.81 62.25 3.04 66.175 ;
      RECT 3.66 62.25 3.89 66.175 ;
      RECT 1.97 65.62 2.23 65.96 ;
      RECT 1.56 66.175 1.79 70.1 ;
      RECT 2.41 66.175 2.64 70.1 ;
      RECT 2.81 66.175 3.04 70.1 ;
      RECT 3.66 66.175 3.89 70.1 ;
      RECT 1.97 66.39 2.23 66.73 ;
      RECT 1.56 70.1 1.79 71.495 ;
      RECT 2.41 70.1 2.64 71.495 ;
      RECT 2.81 70.1 3.04 71.495 ;
      RECT 3.66 70.1 3.89 71.495 ;
      RECT 1.56 71.495 1.79 75.42 ;
      RECT 2.41 71.495 2.64 75.42 ;
      RECT 2.81 71.495 3.04 75.42 ;
      RECT 3.66 71.495 3.89 75.42 ;
      RECT 1.97 71.71 2.23 72.05 ;
      RECT 1.56 75.42 1.79 79.345 ;
      RECT 2.41 75.42 2.64 79.345 ;
      RECT 2.81 75.42 3.04 79.345 ;
      RECT 3.66 75.42 3.89 79.345 ;
      RECT 1.97 78.79 2.23 79.13 ;
      RECT 1.56 79.345 1.79 83.27 ;
      RECT 2.41 79.345 2.64 83.27 ;
      RECT 2.81 79.345 3.04 83.27 ;
      RECT 3.66 79.345 3.89 83.27 ;
      RECT 1.97 79.56 2.23 79.9 ;
      RECT 1.56 83.27 1.79 87.195 ;
      RECT 2.41 83.27 2.64 87.195 ;
      RECT 2.81 83.27 3.04 87.195 ;
      RECT 3.66 83.27 3.89 87.195 ;
      RECT 1.97 86.64 2.23 86.98 ;
      RECT 1.56 87.195 1.79 91.12 ;
      RECT 2.41 87.195 2.64 91.12 ;
      RECT 2.81 87.195 3.04 91.12 ;
      RECT 3.66 87.195 3.89 91.12 ;
      RECT 1.97 87.41 2.23 87.75 ;
      RECT 1.56 91.12 1.79 95.045 ;
      RECT 2.41 91.12 2.64 95.045 ;
      RECT 2.81 91.12 3.04 95.045 ;
      RECT 3.66 91.12 3.89 95.045 ;
      RECT 1.97 94.49 2.23 94.83 ;
      RECT 1.56 95.045 1.79 98.97 ;
      RECT 2.41 95.045 2.64 98.97 ;
      RECT 2.81 95.045 3.04 98.97 ;
      RECT 3.66 95.045 3.89 98.97 ;
      RECT 1.97 95.26 2.23 95.6 ;
      RECT 1.56 98.97 1.79 102.895 ;
      RECT 2.41 98.97 2.64 102.895 ;
      RECT 2.81 98.97 3.04 102.895 ;
      RECT 3.66 98.97 3.89 102.895 ;
      RECT 1.97 102.34 2.23 102.68 ;
    LAYER met2 ;
      RECT 1.91 3.9 2.28 4.27 ;
      RECT 1.935 3.925 2.255 4.245 ;
      RECT 1.91 8.545 2.28 8.915 ;
      RECT 1.935 8.57 2.255 8.89 ;
      RECT 2.54 8.76 2.91 9.13 ;
      RECT 3.195 8.785 3.515 9.105 ;
      RECT 2.725 8.815 3.355 9.075 ;
      RECT 2.54 10.11 2.91 10.48 ;
      RECT 1.935 10.135 2.255 10.455 ;
      RECT 2.095 10.165 2.725 10.425 ;
      RECT 3.17 10.9 3.54 11.27 ;
      RECT 3.195 10.925 3.515 11.245 ;
      RECT 2.54 11.585 2.91 11.955 ;
      RECT 3.195 11.61 3.515 11.93 ;
      RECT 2.725 11.64 3.355 11.9 ;
      RECT 3.17 13.645 3.54 14.015 ;
      RECT 3.195 13.67 3.515 13.99 ;
      RECT 1.91 15.83 2.28 16.2 ;
      RECT 3.195 15.855 3.515 16.175 ;
      RECT 2.095 15.885 3.355 16.145 ;
      RECT 1.91 17.97 2.28 18.34 ;
      RECT 1.935 17.995 2.255 18.315 ;
      RECT 3.17 18.76 3.54 19.13 ;
      RECT 3.195 18.785 3.515 19.105 ;
      RECT 1.91 19.55 2.28 19.92 ;
      RECT 1.935 19.575 2.255 19.895 ;
      RECT 1.91 21.115 2.28 21.485 ;
      RECT 1.935 21.14 2.255 21.46 ;
      RECT 2.54 21.33 2.91 21.7 ;
      RECT 3.195 21.355 3.515 21.675 ;
      RECT 2.725 21.385 3.355 21.645 ;
      RECT 1.91 21.89 2.28 22.26 ;
      RECT 1.395 21.915 4.055 22.235 ;
      RECT 1.395 27.17 4.055 27.49 ;
      RECT 1.935 27.17 2.255 27.49 ;
      RECT 1.395 30.655 4.055 30.975 ;
      RECT 1.935 30.655 2.255 30.975 ;
      RECT 1.395 32.51 4.055 32.83 ;
      RECT 1.935 32.51 2.255 32.83 ;
      RECT 1.395 42.11 4.055 42.37 ;
      RECT 1.395 42.88 4.055 43.14 ;
      RECT 1.395 49.96 4.055 50.22 ;
      RECT 1.395 50.73 4.055 50.99 ;
      RECT 1.395 57.81 4.055 58.07 ;
      RECT 1.395 58.58 4.055 58.84 ;
      RECT 1.395 65.66 4.055 65.92 ;
      RECT 1.395 66.43 4.055 66.69 ;
      RECT 1.395 71.75 4.055 72.01 ;
      RECT 1.395 78.83 4.055 79.09 ;
      RECT 1.395 79.6 4.055 79.86 ;
      RECT 1.395 86.68 4.055 86.94 ;
      RECT 1.395 87.45 4.055 87.71 ;
      RECT 1.395 94.53 4.055 94.79 ;
      RECT 1.395 95.3 4.055 95.56 ;
      RECT 1.395 102.38 4.055 102.64 ;
    LAYER met3 ;
      RECT 1.945 1.395 2.245 4.085 ;
      RECT 3.205 1.395 3.505 7.63 ;
      RECT 1.93 3.92 2.26 4.25 ;
      RECT 3.205 7.63 3.505 18.945 ;
      RECT 1.93 8.565 2.26 8.895 ;
      RECT 1.945 8.73 2.245 22.075 ;
      RECT 2.56 8.78 2.89 9.11 ;
      RECT 2.575 8.945 2.875 21.515 ;
      RECT 2.56 10.13 2.89 10.46 ;
      RECT 3.19 10.92 3.52 11.25 ;
      RECT 2.56 11.605 2.89 11.935 ;
      RECT 3.19 13.665 3.52 13.995 ;
      RECT 1.93 15.85 2.26 16.18 ;
      RECT 1.93 17.99 2.26 18.32 ;
      RECT 3.19 18.78 3.52 19.11 ;
      RECT 1.93 19.57 2.26 19.9 ;
      RECT 1.93 21.135 2.26 21.465 ;
      RECT 2.56 21.35 2.89 21.68 ;
      RECT 1.93 21.91 2.26 22.24 ;
  END
END wiscell_column16

END LIBRARY
