VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ilkeep_7t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 2.94 ;
END ilkeep_7t

END LIBRARY
