VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rs_driver
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rs_driver 0 0 ;
  SIZE 4.330 BY 3.300 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 1.240 0.000 1.440 3.300 ;
    END
  END CLK
  PIN RS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.130 1.180 4.330 1.380 ;
    END
  END RS
  PIN SEL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.340 2.095 0.540 ;
    END
  END SEL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.150 4.330 3.450 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 4.330 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.855 0.150 1.015 1.190 ;
      RECT 2.465 0.150 2.625 1.190 ;
      RECT 3.485 0.150 3.645 1.190 ;
      RECT 1.195 0.335 1.625 0.545 ;
      RECT 1.805 0.335 2.235 0.545 ;
      RECT 0.805 0.730 1.065 1.190 ;
      RECT 1.315 0.730 1.610 1.190 ;
      RECT 1.860 0.730 2.120 1.190 ;
      RECT 1.910 0.730 2.070 1.650 ;
      RECT 2.415 0.830 2.675 1.190 ;
      RECT 2.925 0.830 3.185 1.190 ;
      RECT 2.975 0.830 3.135 1.675 ;
      RECT 3.435 0.830 3.695 1.190 ;
      RECT 0.335 1.425 0.650 1.715 ;
      RECT 2.050 1.440 2.210 1.700 ;
      RECT 2.910 1.465 3.200 1.675 ;
      RECT 0.335 1.490 0.675 1.650 ;
      RECT 0.855 1.490 2.210 1.650 ;
      RECT 0.855 1.490 1.015 2.310 ;
      RECT 2.465 1.490 3.645 1.650 ;
      RECT 2.465 1.490 2.625 2.710 ;
      RECT 3.485 1.490 3.645 2.710 ;
      RECT 0.125 1.950 0.385 2.310 ;
      RECT 0.175 1.950 0.335 3.150 ;
      RECT 0.805 1.950 1.065 2.310 ;
      RECT 1.315 1.950 1.575 2.310 ;
      RECT 1.365 1.950 1.525 3.150 ;
      RECT 1.905 1.950 2.165 2.710 ;
      RECT 1.955 1.950 2.115 3.150 ;
      RECT 2.415 1.950 2.675 2.710 ;
      RECT 2.925 1.950 3.185 2.710 ;
      RECT 2.975 1.950 3.135 3.150 ;
      RECT 3.435 1.950 3.695 2.710 ;
      RECT 3.945 1.950 4.205 2.710 ;
      RECT 3.995 1.950 4.155 3.150 ;
      RECT 0.895 2.610 1.185 2.925 ;
    LAYER Metal2 ;
      RECT 1.850 0.295 2.050 1.015 ;
      RECT 0.445 1.065 0.645 1.785 ;
      RECT 2.955 1.065 3.155 1.785 ;
      RECT 0.895 2.720 1.240 2.920 ;
    LAYER Metal3 ;
      RECT 0.400 1.180 4.130 1.380 ;
  END
END rs_driver

END LIBRARY
