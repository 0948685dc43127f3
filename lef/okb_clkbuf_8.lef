VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO okb_clkbuf_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN okb_clkbuf_8 0 0 ;
  SIZE 6.240 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4992 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.185 1.490 0.445 1.850 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.240 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.240 0.220 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.9184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.225 0.630 2.485 3.190 ;
        RECT 3.245 0.630 3.505 3.190 ;
        RECT 4.265 0.630 4.525 3.190 ;
        RECT 5.285 0.630 5.545 3.190 ;
        RECT 2.225 1.540 5.545 1.800 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.235 0.220 0.395 1.210 ;
      RECT 1.255 0.220 1.415 1.210 ;
      RECT 1.765 0.220 1.925 1.210 ;
      RECT 2.785 0.220 2.945 1.210 ;
      RECT 3.805 0.220 3.965 1.210 ;
      RECT 4.825 0.220 4.985 1.210 ;
      RECT 5.845 0.220 6.005 1.210 ;
      RECT 0.185 0.630 0.445 1.210 ;
      RECT 0.695 0.630 0.955 3.190 ;
      RECT 1.205 0.630 1.465 1.210 ;
      RECT 1.715 0.630 1.975 1.210 ;
      RECT 2.735 0.630 2.995 1.210 ;
      RECT 3.755 0.630 4.015 1.210 ;
      RECT 4.775 0.630 5.035 1.210 ;
      RECT 5.795 0.630 6.055 1.210 ;
      RECT 0.695 1.590 1.975 1.750 ;
      RECT 0.185 2.130 0.445 3.190 ;
      RECT 0.235 2.130 0.395 3.560 ;
      RECT 1.205 2.130 1.465 3.190 ;
      RECT 1.255 2.130 1.415 3.560 ;
      RECT 1.715 2.130 1.975 3.190 ;
      RECT 1.765 2.130 1.925 3.560 ;
      RECT 2.735 2.130 2.995 3.190 ;
      RECT 2.785 2.130 2.945 3.560 ;
      RECT 3.755 2.130 4.015 3.190 ;
      RECT 3.805 2.130 3.965 3.560 ;
      RECT 4.775 2.130 5.035 3.190 ;
      RECT 4.825 2.130 4.985 3.560 ;
      RECT 5.795 2.130 6.055 3.190 ;
      RECT 5.845 2.130 6.005 3.560 ;
  END
END okb_clkbuf_8

END LIBRARY
