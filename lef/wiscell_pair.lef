VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wiscell_pair
  CLASS BLOCK ;
  FOREIGN wiscell_pair 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.74 BY 2.51 ;
  SYMMETRY X Y ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.785 0.12 0.955 0.79 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.785 1.955 0.955 2.285 ;
    END
  END VDD
  PIN Q
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.12 0.365 2.285 ;
    END
  END Q
  PIN QB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.375 0.12 1.545 2.285 ;
    END
  END QB
  OBS
    LAYER li1 ;
      RECT 0.535 0.965 1.545 1.135 ;
      RECT 0.195 1.505 1.205 1.675 ;
  END
END wiscell_pair

END LIBRARY
