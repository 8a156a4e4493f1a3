VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_x8 0 0 ;
  SIZE 5.28 BY 5.04 ;
  SYMMETRY X Y ;
  SITE MesoSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.78 0.475 2.98 1.525 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.9344 LAYER Metal1 ;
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
        RECT 0 4.82 5.28 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.52 0.22 0.68 1.1 ;
      RECT 1.54 0.22 1.7 1.1 ;
      RECT 2.56 0.22 2.72 1.1 ;
      RECT 3.58 0.22 3.74 1.1 ;
      RECT 4.6 0.22 4.76 1.1 ;
      RECT -0.08 -0.22 0 0.22 ;
      RECT -0.08 0.22 0.08 1.49 ;
      RECT 5.28 -0.22 5.36 0.22 ;
      RECT 5.2 0.22 5.36 1.49 ;
      RECT 0.4 1.31 0.56 1.905 ;
      RECT 0.375 1.905 0.585 2.195 ;
      RECT 0.4 2.195 0.56 2.79 ;
      RECT 4.6 1.31 4.76 1.905 ;
      RECT 4.575 1.905 4.785 2.195 ;
      RECT 4.6 2.195 4.76 2.79 ;
      RECT 1.03 0.5 1.19 0.855 ;
      RECT 1.005 0.855 1.215 1.145 ;
      RECT 1.03 1.145 1.19 3.91 ;
      RECT 2.05 0.5 2.21 0.855 ;
      RECT 2.025 0.855 2.235 1.145 ;
      RECT 2.05 1.145 2.21 3.91 ;
      RECT 3.07 0.5 3.23 0.855 ;
      RECT 3.045 0.855 3.255 1.145 ;
      RECT 3.07 1.145 3.23 3.91 ;
      RECT 4.09 0.5 4.25 0.855 ;
      RECT 4.065 0.855 4.275 1.145 ;
      RECT 4.09 1.145 4.25 3.91 ;
      RECT 0.52 2.97 0.68 4.82 ;
      RECT 1.54 2.97 1.7 4.82 ;
      RECT 2.56 2.97 2.72 4.82 ;
      RECT 3.58 2.97 3.74 4.82 ;
      RECT 4.6 2.97 4.76 4.82 ;
      RECT -0.08 2.53 0.08 4.82 ;
      RECT -0.08 4.82 0 5.26 ;
      RECT 5.2 2.53 5.36 4.82 ;
      RECT 5.28 4.82 5.36 5.26 ;
    LAYER Metal2 ;
      RECT 0.965 0.9 2.78 1.1 ;
      RECT 2.98 0.9 4.315 1.1 ;
      RECT 0.335 1.95 0.38 2.15 ;
      RECT 0.58 1.95 4.825 2.15 ;
  END
END inv_x8

END LIBRARY
