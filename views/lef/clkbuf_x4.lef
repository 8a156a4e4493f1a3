VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clkbuf_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN clkbuf_x4 0 0 ;
  SIZE 4.32 BY 5.04 ;
  SYMMETRY X Y ;
  SITE MesoSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.78 1.525 2.98 2.575 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3042 LAYER Metal1 ;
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
        RECT 0 4.82 4.32 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.55 0.22 0.71 1.1 ;
      RECT 1.57 0.22 1.73 1.1 ;
      RECT 2.59 0.22 2.75 1.1 ;
      RECT 3.61 0.22 3.77 1.1 ;
      RECT -0.08 -0.22 0 0.22 ;
      RECT -0.08 0.22 0.08 1.49 ;
      RECT 4.32 -0.22 4.4 0.22 ;
      RECT 4.24 0.22 4.4 1.49 ;
      RECT 0.55 1.31 0.71 1.905 ;
      RECT 0.375 1.905 0.71 2.195 ;
      RECT 0.55 2.195 0.71 2.79 ;
      RECT 1.06 0.5 1.22 1.905 ;
      RECT 1.57 1.31 1.73 1.905 ;
      RECT 1.06 1.905 1.73 2.195 ;
      RECT 1.57 2.195 1.73 2.79 ;
      RECT 1.06 2.195 1.22 4.25 ;
      RECT 2.08 0.5 2.24 1.905 ;
      RECT 3.1 0.5 3.26 1.905 ;
      RECT 2.08 1.905 3.26 2.195 ;
      RECT 2.08 2.195 2.24 4.25 ;
      RECT 3.1 2.195 3.26 4.25 ;
      RECT 0.55 2.97 0.71 4.82 ;
      RECT 1.57 2.97 1.73 4.82 ;
      RECT 2.59 2.97 2.75 4.82 ;
      RECT 3.61 2.97 3.77 4.82 ;
      RECT -0.08 2.53 0.08 4.82 ;
      RECT -0.08 4.82 0 5.26 ;
      RECT 4.24 2.53 4.4 4.82 ;
      RECT 4.32 4.82 4.4 5.26 ;
  END
END clkbuf_x4

END LIBRARY
