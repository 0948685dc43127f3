VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO okb_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN okb_nand2_1 0 0 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2392 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.630 1.390 0.940 1.685 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2392 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.140 1.390 1.450 1.685 ;
    END
  END B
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
    ANTENNADIFFAREA 0.6704 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.290 0.630 0.660 1.210 ;
        RECT 0.290 0.630 0.450 2.030 ;
        RECT 0.290 1.870 1.170 2.030 ;
        RECT 0.910 1.870 1.170 2.210 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 1.470 0.220 1.630 1.210 ;
      RECT 1.420 0.630 1.680 1.210 ;
      RECT 0.400 2.210 0.660 3.190 ;
      RECT 0.450 2.210 0.610 3.560 ;
      RECT 0.910 2.210 1.170 3.190 ;
      RECT 1.420 2.210 1.680 3.190 ;
      RECT 1.470 2.210 1.630 3.560 ;
  END
END okb_nand2_1

END LIBRARY
