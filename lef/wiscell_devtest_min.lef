VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wiscell_devtest_min
  CLASS BLOCK ;
  FOREIGN wiscell_devtest_min 0 0 ;
  ORIGIN 0 0 ;
  SIZE 4.685 BY 1.785 ;
  SYMMETRY X Y ;
  PIN NG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.91 1.36 1.2 1.65 ;
    END
  END NG
  PIN NS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.695 0.325 0.985 0.615 ;
    END
  END NS
  PIN ND
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.125 0.83 1.415 1.12 ;
    END
  END ND
  PIN PG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.01 1.36 3.3 1.65 ;
    END
  END PG
  PIN PS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.935 0.325 2.225 0.615 ;
    END
  END PS
  PIN PD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.365 0.83 3.515 1.12 ;
    END
  END PD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.135 0.83 0.425 1.12 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 4.215 0.83 4.505 1.12 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT 0.755 0.385 0.925 0.555 ;
      RECT 0.755 0.385 0.925 1.14 ;
      RECT 1.995 0.385 3.885 0.555 ;
      RECT 1.995 0.385 2.165 1.14 ;
      RECT 2.855 0.385 3.025 1.14 ;
      RECT 3.715 0.385 3.885 1.14 ;
      RECT 0.195 0.81 0.365 1.14 ;
      RECT 0.755 0.81 0.925 1.14 ;
      RECT 1.185 0.81 1.355 1.14 ;
      RECT 1.995 0.81 2.165 1.14 ;
      RECT 2.425 0.81 2.595 1.14 ;
      RECT 2.855 0.81 3.025 1.14 ;
      RECT 3.285 0.81 3.455 1.14 ;
      RECT 3.715 0.81 3.885 1.14 ;
      RECT 4.275 0.81 4.445 1.14 ;
      RECT 0.89 1.42 1.22 1.59 ;
      RECT 2.99 1.42 3.32 1.59 ;
  END
END wiscell_devtest_min

END LIBRARY
