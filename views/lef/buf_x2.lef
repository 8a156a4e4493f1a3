VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_x2 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE MesoSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.3 1.525 2.5 2.575 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal2 ;
        RECT 0.38 1.525 0.58 2.575 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 3.36 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.58 0.22 0.74 1.1 ;
      RECT 1.6 0.22 1.76 1.1 ;
      RECT 2.62 0.22 2.78 1.1 ;
      RECT -0.08 -0.22 0 0.22 ;
      RECT -0.08 0.22 0.08 1.49 ;
      RECT 3.36 -0.22 3.44 0.22 ;
      RECT 3.28 0.22 3.44 1.49 ;
      RECT 0.58 1.31 0.74 1.905 ;
      RECT 0.375 1.905 0.74 2.195 ;
      RECT 0.58 2.195 0.74 2.79 ;
      RECT 1.09 0.5 1.25 1.905 ;
      RECT 1.6 1.31 1.76 1.905 ;
      RECT 1.09 1.905 1.76 2.195 ;
      RECT 1.6 2.195 1.76 2.79 ;
      RECT 1.09 2.195 1.25 3.91 ;
      RECT 2.11 0.5 2.27 1.905 ;
      RECT 2.11 1.905 2.505 2.195 ;
      RECT 2.11 2.195 2.27 3.91 ;
      RECT 0.58 2.97 0.74 4.82 ;
      RECT 1.6 2.97 1.76 4.82 ;
      RECT 2.62 2.97 2.78 4.82 ;
      RECT -0.08 2.53 0.08 4.82 ;
      RECT -0.08 4.82 0 5.26 ;
      RECT 3.28 2.53 3.44 4.82 ;
      RECT 3.36 4.82 3.44 5.26 ;
  END
END buf_x2

END LIBRARY
