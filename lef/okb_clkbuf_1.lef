VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO okb_clkbuf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN okb_clkbuf_1 0 0 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2496 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.305 1.490 0.565 1.850 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6528 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.835 0.630 2.095 3.190 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.355 0.220 0.515 1.210 ;
      RECT 1.375 0.220 1.535 1.210 ;
      RECT 0.305 0.630 0.565 1.210 ;
      RECT 0.815 0.630 1.075 3.190 ;
      RECT 1.325 0.630 1.585 1.210 ;
      RECT 0.815 1.590 1.585 1.750 ;
      RECT 0.305 2.130 0.565 3.190 ;
      RECT 0.355 2.130 0.515 3.560 ;
      RECT 1.325 2.130 1.585 3.190 ;
      RECT 1.375 2.130 1.535 3.560 ;
  END
END okb_clkbuf_1

END LIBRARY
