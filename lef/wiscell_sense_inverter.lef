VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wiscell_sense_inverter
  CLASS BLOCK ;
  FOREIGN wiscell_sense_inverter 0 0 ;
  ORIGIN 0 0 ;
  SIZE 2.66 BY 6.235 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.165 0 0.395 6.235 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.265 0 2.495 6.235 ;
    END
  END BLB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.015 0 1.245 6.235 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.415 0 1.645 6.235 ;
    END
  END VDD
  PIN DOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.55 0 0.85 2.69 ;
    END
  END DOUT
  PIN DIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.81 0 2.11 6.235 ;
    END
  END DIN
  OBS
    LAYER li1 ;
      RECT 0.965 0.195 1.295 0.365 ;
      RECT 0.965 0.755 2.025 0.925 ;
      RECT 1.015 0.755 2.025 0.925 ;
      RECT 0.195 1.105 0.465 1.275 ;
      RECT 0.295 1.105 0.465 1.435 ;
      RECT 0.965 1.185 2.025 1.355 ;
      RECT 1.015 1.185 2.025 1.355 ;
      RECT 0.965 1.615 2.025 1.785 ;
      RECT 1.015 1.615 2.025 1.785 ;
      RECT 0.965 2.175 2.025 2.345 ;
      RECT 1.015 2.175 2.025 2.345 ;
      RECT 2.295 2.525 2.465 2.855 ;
      RECT 0.535 2.605 2.025 2.775 ;
      RECT 1.015 2.605 2.025 2.775 ;
      RECT 0.965 3.035 2.025 3.205 ;
      RECT 1.015 3.035 2.025 3.205 ;
      RECT 1.065 3.845 1.395 4.015 ;
      RECT 1.065 3.845 1.695 4.015 ;
      RECT 2.295 3.98 2.465 4.31 ;
      RECT 0.535 4.275 1.395 4.445 ;
      RECT 1.065 4.275 1.395 4.445 ;
      RECT 1.065 4.835 1.395 5.005 ;
      RECT 1.065 4.835 1.695 5.005 ;
      RECT 0.195 4.97 0.465 5.14 ;
      RECT 0.295 4.97 0.465 5.3 ;
      RECT 1.065 5.265 1.395 5.435 ;
      RECT 1.065 5.265 1.695 5.435 ;
      RECT 1.365 5.825 1.695 5.995 ;
    LAYER met1 ;
      RECT 0.54 2.53 0.86 2.85 ;
      RECT 0.555 2.545 0.845 2.835 ;
      RECT 0.555 2.545 0.845 4.505 ;
      RECT 0.555 4.215 0.845 4.505 ;
    LAYER met2 ;
      RECT 0.515 2.505 0.885 2.875 ;
      RECT 0.54 2.53 0.86 2.85 ;
    LAYER met3 ;
      RECT 0.535 2.525 0.865 2.855 ;
  END
END wiscell_sense_inverter

END LIBRARY
