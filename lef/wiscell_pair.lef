VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wiscell_pair
  CLASS BLOCK ;
  FOREIGN wiscell_pair 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.83 BY 3.87 ;
  SYMMETRY X Y ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.77 0.195 1.06 0.485 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.77 3.34 1.06 3.63 ;
    END
  END VDD
  PIN Q
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.24 0.8 0.41 2.965 ;
    END
  END Q
  PIN QB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.42 0.8 1.59 2.965 ;
    END
  END QB
  OBS
    LAYER li1 ;
      RECT 0.83 0.175 1 0.505 ;
      RECT 0.83 0.195 1 1.47 ;
      RECT 0.83 0.8 1 1.47 ;
      RECT 0.58 1.645 1.59 1.815 ;
      RECT 0.24 2.185 1.25 2.355 ;
      RECT 0.83 2.635 1 2.965 ;
      RECT 0.83 2.635 1 3.63 ;
      RECT 0.83 3.32 1 3.65 ;
  END
END wiscell_pair

END LIBRARY
