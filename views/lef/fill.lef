VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fill
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE MesoSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.48 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.08 -0.22 0 0.22 ;
      RECT -0.08 0.22 0.08 1.49 ;
      RECT 0.48 -0.22 0.56 0.22 ;
      RECT 0.4 0.22 0.56 1.49 ;
      RECT -0.08 2.53 0.08 4.82 ;
      RECT -0.08 4.82 0 5.26 ;
      RECT 0.4 2.53 0.56 4.82 ;
      RECT 0.48 4.82 0.56 5.26 ;
  END
END fill

END LIBRARY
