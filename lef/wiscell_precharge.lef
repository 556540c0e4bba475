VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wiscell_precharge
  CLASS BLOCK ;
  FOREIGN wiscell_precharge 0 0 ;
  ORIGIN 0 0 ;
  SIZE 2.66 BY 9.775 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.165 0 0.395 9.775 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.265 0 2.495 9.775 ;
    END
  END BLB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.015 0 1.245 9.775 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.415 0 1.645 9.775 ;
    END
  END VDD
  PIN EQ_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 4.815 2.66 5.135 ;
    END
  END EQ_B
  PIN PRE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0 8.3 2.66 8.62 ;
    END
  END PRE_B
  OBS
    LAYER li1 ;
      RECT 0.965 0.195 1.295 0.365 ;
      RECT 0.115 0.755 1.435 0.925 ;
      RECT 1.105 0.755 1.435 0.925 ;
      RECT 1.105 1.285 1.435 1.455 ;
      RECT 1.105 1.285 2.545 1.455 ;
      RECT 1.875 1.735 2.045 2.065 ;
      RECT 0.115 1.815 1.435 1.985 ;
      RECT 1.105 1.815 1.435 1.985 ;
      RECT 1.105 2.345 1.435 2.515 ;
      RECT 1.105 2.345 2.545 2.515 ;
      RECT 0.115 2.875 1.435 3.045 ;
      RECT 1.105 2.875 1.435 3.045 ;
      RECT 0.965 3.435 1.395 3.605 ;
      RECT 1.065 3.435 1.395 3.605 ;
      RECT 0.615 3.57 0.785 3.9 ;
      RECT 1.065 3.865 1.395 4.035 ;
      RECT 1.065 3.865 2.125 4.035 ;
      RECT 1.015 4.675 2.025 4.845 ;
      RECT 1.015 4.675 2.025 4.845 ;
      RECT 0.615 4.81 0.785 5.14 ;
      RECT 1.015 5.105 2.025 5.275 ;
      RECT 1.015 5.105 2.125 5.275 ;
      RECT 0.115 5.665 2.025 5.835 ;
      RECT 1.015 5.665 2.025 5.835 ;
      RECT 0.615 6.015 0.785 6.345 ;
      RECT 1.015 6.095 2.025 6.265 ;
      RECT 1.015 6.095 2.545 6.265 ;
      RECT 0.115 6.525 2.025 6.695 ;
      RECT 1.015 6.525 2.025 6.695 ;
      RECT 1.015 6.955 2.025 7.125 ;
      RECT 1.015 6.955 2.545 7.125 ;
      RECT 0.115 7.385 2.025 7.555 ;
      RECT 1.015 7.385 2.025 7.555 ;
      RECT 0.115 7.945 2.025 8.115 ;
      RECT 1.015 7.945 2.025 8.115 ;
      RECT 0.615 8.295 0.785 8.625 ;
      RECT 1.015 8.375 2.025 8.545 ;
      RECT 1.015 8.375 2.025 8.545 ;
      RECT 1.015 8.805 2.025 8.975 ;
      RECT 1.015 8.805 2.545 8.975 ;
      RECT 1.365 9.365 1.695 9.535 ;
    LAYER met1 ;
      RECT 1.815 1.755 2.105 2.045 ;
      RECT 1.815 1.755 2.105 5.335 ;
      RECT 0.555 3.59 0.845 3.88 ;
      RECT 0.555 3.59 0.845 6.325 ;
      RECT 1.815 3.805 2.105 4.095 ;
      RECT 0.54 4.815 0.86 5.135 ;
      RECT 0.555 4.83 0.845 5.12 ;
      RECT 1.815 5.045 2.105 5.335 ;
      RECT 0.555 6.035 0.845 6.325 ;
      RECT 0.54 8.3 0.86 8.62 ;
      RECT 0.555 8.315 0.845 8.605 ;
    LAYER met2 ;
      RECT 0.54 4.815 0.86 5.135 ;
      RECT 0.54 8.3 0.86 8.62 ;
  END
END wiscell_precharge

END LIBRARY
