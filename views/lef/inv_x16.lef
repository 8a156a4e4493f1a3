VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_x16
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_x16 0 0 ;
  SIZE 9.6 BY 5.04 ;
  SYMMETRY X Y ;
  SITE MesoSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.7 0.475 4.9 1.525 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 3.8688 LAYER Metal1 ;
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
        RECT 0 4.82 9.6 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.64 0.22 0.8 1.1 ;
      RECT 1.66 0.22 1.82 1.1 ;
      RECT 2.68 0.22 2.84 1.1 ;
      RECT 3.7 0.22 3.86 1.1 ;
      RECT 4.72 0.22 4.88 1.1 ;
      RECT 5.74 0.22 5.9 1.1 ;
      RECT 6.76 0.22 6.92 1.1 ;
      RECT 7.78 0.22 7.94 1.1 ;
      RECT 8.8 0.22 8.96 1.1 ;
      RECT -0.08 -0.22 0 0.22 ;
      RECT -0.08 0.22 0.08 1.49 ;
      RECT 9.6 -0.22 9.68 0.22 ;
      RECT 9.52 0.22 9.68 1.49 ;
      RECT 0.4 1.31 0.56 1.905 ;
      RECT 0.375 1.905 0.585 2.195 ;
      RECT 0.4 2.195 0.56 2.79 ;
      RECT 4.72 1.31 4.88 1.905 ;
      RECT 4.695 1.905 4.905 2.195 ;
      RECT 4.72 2.195 4.88 2.79 ;
      RECT 8.8 1.31 8.96 1.905 ;
      RECT 8.775 1.905 8.985 2.195 ;
      RECT 8.8 2.195 8.96 2.79 ;
      RECT 1.15 0.5 1.31 0.855 ;
      RECT 1.125 0.855 1.335 1.145 ;
      RECT 1.15 1.145 1.31 3.91 ;
      RECT 2.17 0.5 2.33 0.855 ;
      RECT 2.145 0.855 2.355 1.145 ;
      RECT 2.17 1.145 2.33 3.91 ;
      RECT 3.19 0.5 3.35 0.855 ;
      RECT 3.165 0.855 3.375 1.145 ;
      RECT 3.19 1.145 3.35 3.91 ;
      RECT 4.21 0.5 4.37 0.855 ;
      RECT 4.185 0.855 4.395 1.145 ;
      RECT 4.21 1.145 4.37 3.91 ;
      RECT 5.23 0.5 5.39 0.855 ;
      RECT 5.205 0.855 5.415 1.145 ;
      RECT 5.23 1.145 5.39 3.91 ;
      RECT 6.25 0.5 6.41 0.855 ;
      RECT 6.225 0.855 6.435 1.145 ;
      RECT 6.25 1.145 6.41 3.91 ;
      RECT 7.27 0.5 7.43 0.855 ;
      RECT 7.245 0.855 7.455 1.145 ;
      RECT 7.27 1.145 7.43 3.91 ;
      RECT 8.29 0.5 8.45 0.855 ;
      RECT 8.265 0.855 8.475 1.145 ;
      RECT 8.29 1.145 8.45 3.91 ;
      RECT 0.64 2.97 0.8 4.82 ;
      RECT 1.66 2.97 1.82 4.82 ;
      RECT 2.68 2.97 2.84 4.82 ;
      RECT 3.7 2.97 3.86 4.82 ;
      RECT 4.72 2.97 4.88 4.82 ;
      RECT 5.74 2.97 5.9 4.82 ;
      RECT 6.76 2.97 6.92 4.82 ;
      RECT 7.78 2.97 7.94 4.82 ;
      RECT 8.8 2.97 8.96 4.82 ;
      RECT -0.08 2.53 0.08 4.82 ;
      RECT -0.08 4.82 0 5.26 ;
      RECT 9.52 2.53 9.68 4.82 ;
      RECT 9.6 4.82 9.68 5.26 ;
    LAYER Metal2 ;
      RECT 1.085 0.9 4.7 1.1 ;
      RECT 4.9 0.9 8.515 1.1 ;
      RECT 0.335 1.95 0.38 2.15 ;
      RECT 0.58 1.95 9.025 2.15 ;
  END
END inv_x16

END LIBRARY
