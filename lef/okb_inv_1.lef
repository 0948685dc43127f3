VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO okb_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN okb_inv_1 0 0 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2496 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.490 0.595 1.850 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6528 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.845 0.630 1.105 3.190 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.385 0.220 0.545 1.210 ;
      RECT 0.335 0.630 0.595 1.210 ;
      RECT 0.335 2.130 0.595 3.190 ;
      RECT 0.385 2.130 0.545 3.560 ;
  END
END okb_inv_1

END LIBRARY
