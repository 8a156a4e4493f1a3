VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buf_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_x8 0 0 ;
  SIZE 7.2 BY 5.04 ;
  SYMMETRY X Y ;
  SITE MesoSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.7 1.525 4.9 2.575 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7254 LAYER Metal1 ;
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
        RECT 0 4.82 7.2 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.46 0.22 0.62 1.1 ;
      RECT 1.48 0.22 1.64 1.1 ;
      RECT 2.5 0.22 2.66 1.1 ;
      RECT 3.52 0.22 3.68 1.1 ;
      RECT 4.54 0.22 4.7 1.1 ;
      RECT 5.56 0.22 5.72 1.1 ;
      RECT 6.58 0.22 6.74 1.1 ;
      RECT -0.08 -0.22 0 0.22 ;
      RECT -0.08 0.22 0.08 1.49 ;
      RECT 7.2 -0.22 7.28 0.22 ;
      RECT 7.12 0.22 7.28 1.49 ;
      RECT 0.46 1.31 0.62 1.905 ;
      RECT 0.375 1.905 0.62 2.195 ;
      RECT 0.46 2.195 0.62 2.79 ;
      RECT 0.97 0.5 1.13 1.905 ;
      RECT 1.99 0.5 2.15 1.905 ;
      RECT 2.5 1.31 2.66 1.905 ;
      RECT 0.97 1.905 2.66 2.195 ;
      RECT 2.5 2.195 2.66 2.79 ;
      RECT 0.97 2.195 1.13 3.91 ;
      RECT 1.99 2.195 2.15 3.91 ;
      RECT 3.01 0.5 3.17 1.905 ;
      RECT 4.03 0.5 4.19 1.905 ;
      RECT 5.05 0.5 5.21 1.905 ;
      RECT 6.07 0.5 6.23 1.905 ;
      RECT 3.01 1.905 6.23 2.195 ;
      RECT 3.01 2.195 3.17 3.91 ;
      RECT 4.03 2.195 4.19 3.91 ;
      RECT 5.05 2.195 5.21 3.91 ;
      RECT 6.07 2.195 6.23 3.91 ;
      RECT 0.46 2.97 0.62 4.82 ;
      RECT 1.48 2.97 1.64 4.82 ;
      RECT 2.5 2.97 2.66 4.82 ;
      RECT 3.52 2.97 3.68 4.82 ;
      RECT 4.54 2.97 4.7 4.82 ;
      RECT 5.56 2.97 5.72 4.82 ;
      RECT 6.58 2.97 6.74 4.82 ;
      RECT -0.08 2.53 0.08 4.82 ;
      RECT -0.08 4.82 0 5.26 ;
      RECT 7.12 2.53 7.28 4.82 ;
      RECT 7.2 4.82 7.28 5.26 ;
  END
END buf_x8

END LIBRARY
