VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO okb_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN okb_inv_2 0 0 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4992 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 1.490 0.580 1.850 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7296 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 0.630 1.090 3.190 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.370 0.220 0.530 1.210 ;
      RECT 1.390 0.220 1.550 1.210 ;
      RECT 0.320 0.630 0.580 1.210 ;
      RECT 1.340 0.630 1.600 1.210 ;
      RECT 0.320 2.130 0.580 3.190 ;
      RECT 0.370 2.130 0.530 3.560 ;
      RECT 1.340 2.130 1.600 3.190 ;
      RECT 1.390 2.130 1.550 3.560 ;
  END
END okb_inv_2

END LIBRARY
