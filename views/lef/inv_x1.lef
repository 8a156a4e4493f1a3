VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_x1 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE MesoSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.34 1.525 1.54 2.575 ;
    END
  END Y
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
        RECT 0 4.82 1.92 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.625 0.22 0.785 1.1 ;
      RECT -0.08 -0.22 0 0.22 ;
      RECT -0.08 0.22 0.08 1.49 ;
      RECT 1.92 -0.22 2 0.22 ;
      RECT 1.84 0.22 2 1.49 ;
      RECT 0.4 1.31 0.56 1.905 ;
      RECT 0.375 1.905 0.585 2.195 ;
      RECT 0.4 2.195 0.56 2.79 ;
      RECT 1.135 0.5 1.295 0.94 ;
      RECT 1.135 0.94 1.52 1.1 ;
      RECT 1.36 1.1 1.52 1.905 ;
      RECT 1.335 1.905 1.545 2.195 ;
      RECT 1.36 2.195 1.52 2.97 ;
      RECT 1.135 2.97 1.52 3.13 ;
      RECT 1.135 3.13 1.295 3.91 ;
      RECT 0.625 2.97 0.785 4.82 ;
      RECT -0.08 2.53 0.08 4.82 ;
      RECT -0.08 4.82 0 5.26 ;
      RECT 1.84 2.53 2 4.82 ;
      RECT 1.92 4.82 2 5.26 ;
  END
END inv_x1

END LIBRARY
