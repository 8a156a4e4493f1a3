VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE MesoSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END MesoSite

SITE MesoHybrid
  CLASS CORE ;
  SYMMETRY Y ;
  ROWPATTERN CoreSite N MesoSite FS ;
  SIZE 0.48 BY 8.82 ;
END MesoHybrid

END LIBRARY
