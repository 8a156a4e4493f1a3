VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tiehi
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
END tiehi

END LIBRARY
