VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wiscell_devtest
  CLASS BLOCK ;
  FOREIGN wiscell_devtest 0 0 ;
  ORIGIN 0 0 ;
  SIZE 4.885 BY 2.205 ;
  SYMMETRY X Y ;
  PIN NG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.34 1.78 1.63 2.07 ;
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
        RECT 1.125 1.04 2.275 1.33 ;
    END
  END ND
  PIN PG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.59 1.49 3.88 1.78 ;
    END
  END PG
  PIN PS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.795 0.325 3.085 0.615 ;
    END
  END PS
  PIN PD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.325 0.895 3.615 1.185 ;
    END
  END PD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.135 1.04 0.425 1.33 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 4.415 0.895 4.705 1.185 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT 0.755 0.385 1.785 0.555 ;
      RECT 0.755 0.385 0.925 1.52 ;
      RECT 1.615 0.385 1.785 1.52 ;
      RECT 2.855 0.385 4.085 0.555 ;
      RECT 2.855 0.385 3.025 1.205 ;
      RECT 3.915 0.385 4.085 1.205 ;
      RECT 0.195 0.85 0.365 1.52 ;
      RECT 0.755 0.85 0.925 1.52 ;
      RECT 1.185 0.85 1.355 1.52 ;
      RECT 1.615 0.85 1.785 1.52 ;
      RECT 2.045 0.85 2.215 1.52 ;
      RECT 2.855 0.875 3.025 1.205 ;
      RECT 3.385 0.875 3.555 1.205 ;
      RECT 3.915 0.875 4.085 1.205 ;
      RECT 4.475 0.875 4.645 1.205 ;
      RECT 3.57 1.55 3.9 1.72 ;
      RECT 1.32 1.84 1.65 2.01 ;
  END
END wiscell_devtest

END LIBRARY
