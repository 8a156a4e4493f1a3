VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_x2 0 0 ;
  SIZE 2.4 BY 5.04 ;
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
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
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
        RECT 0 4.82 2.4 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.61 0.22 0.77 1.1 ;
      RECT 1.63 0.22 1.79 1.1 ;
      RECT -0.08 -0.22 0 0.22 ;
      RECT -0.08 0.22 0.08 1.49 ;
      RECT 2.4 -0.22 2.48 0.22 ;
      RECT 2.32 0.22 2.48 1.49 ;
      RECT 0.4 1.31 0.56 1.905 ;
      RECT 0.375 1.905 0.585 2.195 ;
      RECT 0.4 2.195 0.56 2.79 ;
      RECT 1.12 0.5 1.28 1.905 ;
      RECT 1.12 1.905 1.545 2.195 ;
      RECT 1.12 2.195 1.28 3.91 ;
      RECT 0.61 2.97 0.77 4.82 ;
      RECT 1.63 2.97 1.79 4.82 ;
      RECT -0.08 2.53 0.08 4.82 ;
      RECT -0.08 4.82 0 5.26 ;
      RECT 2.32 2.53 2.48 4.82 ;
      RECT 2.4 4.82 2.48 5.26 ;
  END
END inv_x2

END LIBRARY
