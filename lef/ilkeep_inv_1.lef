VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ilkeep_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ilkeep_inv_1 0 0 ;
  SIZE 1.44 BY 2.94 ;
  SYMMETRY X Y ;
  SITE ilkeep_7t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.455 1.11 0.715 1.46 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 0.33 1.055 2.45 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.58 1.44 1.78 ;
    END
  END VDD
  PIN VVDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 2.79 1.44 3.09 ;
        RECT 0.385 1.85 0.545 2.94 ;
    END
  END VVDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 1.44 0.15 ;
        RECT 0.385 0 0.545 0.93 ;
    END
  END VSS
END ilkeep_inv_1

END LIBRARY
