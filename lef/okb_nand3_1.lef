VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO okb_nand3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN okb_nand3_1 0 0 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2392 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.390 0.925 1.685 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2392 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.125 1.390 1.435 1.685 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2392 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.635 1.390 1.945 1.685 ;
    END
  END C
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0512 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.275 0.630 0.645 1.210 ;
        RECT 0.275 0.630 0.435 2.030 ;
        RECT 0.275 1.870 2.175 2.030 ;
        RECT 0.895 1.870 1.155 2.210 ;
        RECT 1.915 1.870 2.175 2.210 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 1.965 0.220 2.125 1.210 ;
      RECT 1.915 0.630 2.175 1.210 ;
      RECT 0.385 2.210 0.645 3.190 ;
      RECT 0.435 2.210 0.595 3.560 ;
      RECT 0.895 2.210 1.155 3.190 ;
      RECT 1.405 2.210 1.665 3.190 ;
      RECT 1.455 2.210 1.615 3.560 ;
      RECT 1.915 2.210 2.175 3.190 ;
  END
END okb_nand3_1

END LIBRARY
