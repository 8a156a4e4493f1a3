VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clkbuf_x16
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN clkbuf_x16 0 0 ;
  SIZE 12.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE MesoSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.58 1.525 7.78 2.575 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.5210 LAYER Metal1 ;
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
        RECT 0 4.82 12.48 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12.48 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.55 0.22 0.71 1.1 ;
      RECT 1.57 0.22 1.73 1.1 ;
      RECT 2.59 0.22 2.75 1.1 ;
      RECT 3.61 0.22 3.77 1.1 ;
      RECT 4.63 0.22 4.79 1.1 ;
      RECT 5.65 0.22 5.81 1.1 ;
      RECT 6.67 0.22 6.83 1.1 ;
      RECT 7.69 0.22 7.85 1.1 ;
      RECT 8.71 0.22 8.87 1.1 ;
      RECT 9.73 0.22 9.89 1.1 ;
      RECT 10.75 0.22 10.91 1.1 ;
      RECT 11.77 0.22 11.93 1.1 ;
      RECT -0.08 -0.22 0 0.22 ;
      RECT -0.08 0.22 0.08 1.49 ;
      RECT 12.48 -0.22 12.56 0.22 ;
      RECT 12.4 0.22 12.56 1.49 ;
      RECT 0.55 1.31 0.71 1.905 ;
      RECT 0.375 1.905 0.71 2.195 ;
      RECT 0.55 2.195 0.71 2.79 ;
      RECT 1.06 0.5 1.22 1.905 ;
      RECT 2.08 0.5 2.24 1.905 ;
      RECT 3.1 0.5 3.26 1.905 ;
      RECT 3.61 1.31 3.77 1.905 ;
      RECT 1.06 1.905 3.77 2.195 ;
      RECT 3.61 2.195 3.77 2.79 ;
      RECT 1.06 2.195 1.22 4.25 ;
      RECT 2.08 2.195 2.24 4.25 ;
      RECT 3.1 2.195 3.26 4.25 ;
      RECT 4.12 0.5 4.28 1.905 ;
      RECT 5.14 0.5 5.3 1.905 ;
      RECT 6.16 0.5 6.32 1.905 ;
      RECT 7.18 0.5 7.34 1.905 ;
      RECT 8.2 0.5 8.36 1.905 ;
      RECT 9.22 0.5 9.38 1.905 ;
      RECT 10.24 0.5 10.4 1.905 ;
      RECT 11.26 0.5 11.42 1.905 ;
      RECT 4.12 1.905 11.42 2.195 ;
      RECT 4.12 2.195 4.28 4.25 ;
      RECT 5.14 2.195 5.3 4.25 ;
      RECT 6.16 2.195 6.32 4.25 ;
      RECT 7.18 2.195 7.34 4.25 ;
      RECT 8.2 2.195 8.36 4.25 ;
      RECT 9.22 2.195 9.38 4.25 ;
      RECT 10.24 2.195 10.4 4.25 ;
      RECT 11.26 2.195 11.42 4.25 ;
      RECT 0.55 2.97 0.71 4.82 ;
      RECT 1.57 2.97 1.73 4.82 ;
      RECT 2.59 2.97 2.75 4.82 ;
      RECT 3.61 2.97 3.77 4.82 ;
      RECT 4.63 2.97 4.79 4.82 ;
      RECT 5.65 2.97 5.81 4.82 ;
      RECT 6.67 2.97 6.83 4.82 ;
      RECT 7.69 2.97 7.85 4.82 ;
      RECT 8.71 2.97 8.87 4.82 ;
      RECT 9.73 2.97 9.89 4.82 ;
      RECT 10.75 2.97 10.91 4.82 ;
      RECT 11.77 2.97 11.93 4.82 ;
      RECT -0.08 2.53 0.08 4.82 ;
      RECT -0.08 4.82 0 5.26 ;
      RECT 12.4 2.53 12.56 4.82 ;
      RECT 12.48 4.82 12.56 5.26 ;
  END
END clkbuf_x16

END LIBRARY
