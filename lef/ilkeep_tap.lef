VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ilkeep_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN ilkeep_tap 0 0 ;
  SIZE 0.96 BY 2.94 ;
  SYMMETRY X Y ;
  SITE ilkeep_7t ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.58 0.96 1.78 ;
    END
  END VDD
  PIN VVDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 2.79 0.96 3.09 ;
        RECT 0.4 1.645 0.56 2.94 ;
    END
  END VVDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 0.96 0.15 ;
        RECT 0.4 0 0.56 0.52 ;
    END
  END VSS
END ilkeep_tap

END LIBRARY
