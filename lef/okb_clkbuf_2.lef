VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO okb_clkbuf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN okb_clkbuf_2 0 0 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2496 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.290 1.490 0.550 1.850 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.880 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7296 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.820 0.630 2.080 3.190 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.340 0.220 0.500 1.210 ;
      RECT 1.360 0.220 1.520 1.210 ;
      RECT 2.380 0.220 2.540 1.210 ;
      RECT 0.290 0.630 0.550 1.210 ;
      RECT 0.800 0.630 1.060 3.190 ;
      RECT 1.310 0.630 1.570 1.210 ;
      RECT 2.330 0.630 2.590 1.210 ;
      RECT 0.800 1.590 1.570 1.750 ;
      RECT 0.290 2.130 0.550 3.190 ;
      RECT 0.340 2.130 0.500 3.560 ;
      RECT 1.310 2.130 1.570 3.190 ;
      RECT 1.360 2.130 1.520 3.560 ;
      RECT 2.330 2.130 2.590 3.190 ;
      RECT 2.380 2.130 2.540 3.560 ;
  END
END okb_clkbuf_2

END LIBRARY
