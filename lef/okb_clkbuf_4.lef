VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO okb_clkbuf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN okb_clkbuf_4 0 0 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2496 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.260 1.490 0.520 1.850 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4592 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.790 0.630 2.050 3.190 ;
        RECT 2.810 0.630 3.070 3.190 ;
        RECT 1.790 1.540 3.070 1.800 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.310 0.220 0.470 1.210 ;
      RECT 1.330 0.220 1.490 1.210 ;
      RECT 2.350 0.220 2.510 1.210 ;
      RECT 3.370 0.220 3.530 1.210 ;
      RECT 0.260 0.630 0.520 1.210 ;
      RECT 0.770 0.630 1.030 3.190 ;
      RECT 1.280 0.630 1.540 1.210 ;
      RECT 2.300 0.630 2.560 1.210 ;
      RECT 3.320 0.630 3.580 1.210 ;
      RECT 0.770 1.590 1.540 1.750 ;
      RECT 0.260 2.130 0.520 3.190 ;
      RECT 0.310 2.130 0.470 3.560 ;
      RECT 1.280 2.130 1.540 3.190 ;
      RECT 1.330 2.130 1.490 3.560 ;
      RECT 2.300 2.130 2.560 3.190 ;
      RECT 2.350 2.130 2.510 3.560 ;
      RECT 3.320 2.130 3.580 3.190 ;
      RECT 3.370 2.130 3.530 3.560 ;
  END
END okb_clkbuf_4

END LIBRARY
