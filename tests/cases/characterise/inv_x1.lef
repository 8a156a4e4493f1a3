VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
END inv_x1

END LIBRARY
