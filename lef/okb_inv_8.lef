VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO okb_inv_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN okb_inv_8 0 0 ;
  SIZE 4.800 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.9968 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.230 1.490 0.490 1.850 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.9184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.740 0.630 1.000 3.190 ;
        RECT 1.760 0.630 2.020 3.190 ;
        RECT 2.780 0.630 3.040 3.190 ;
        RECT 3.800 0.630 4.060 3.190 ;
        RECT 0.740 1.540 4.060 1.800 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.280 0.220 0.440 1.210 ;
      RECT 1.300 0.220 1.460 1.210 ;
      RECT 2.320 0.220 2.480 1.210 ;
      RECT 3.340 0.220 3.500 1.210 ;
      RECT 4.360 0.220 4.520 1.210 ;
      RECT 0.230 0.630 0.490 1.210 ;
      RECT 1.250 0.630 1.510 1.210 ;
      RECT 2.270 0.630 2.530 1.210 ;
      RECT 3.290 0.630 3.550 1.210 ;
      RECT 4.310 0.630 4.570 1.210 ;
      RECT 0.230 2.130 0.490 3.190 ;
      RECT 0.280 2.130 0.440 3.560 ;
      RECT 1.250 2.130 1.510 3.190 ;
      RECT 1.300 2.130 1.460 3.560 ;
      RECT 2.270 2.130 2.530 3.190 ;
      RECT 2.320 2.130 2.480 3.560 ;
      RECT 3.290 2.130 3.550 3.190 ;
      RECT 3.340 2.130 3.500 3.560 ;
      RECT 4.310 2.130 4.570 3.190 ;
      RECT 4.360 2.130 4.520 3.560 ;
  END
END okb_inv_8

END LIBRARY
