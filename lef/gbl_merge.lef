VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gbl_merge
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gbl_merge 0 0 ;
  SIZE 5.010 BY 7.450 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.950 5.010 1.150 ;
    END
  END CLK
  PIN IN0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.410 4.670 0.610 7.450 ;
    END
  END IN0
  PIN IN1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.920 4.670 1.120 7.450 ;
    END
  END IN1
  PIN IN2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.430 4.670 1.630 7.450 ;
    END
  END IN2
  PIN IN3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.940 4.670 2.140 7.450 ;
    END
  END IN3
  PIN IN4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.450 4.670 2.650 7.450 ;
    END
  END IN4
  PIN IN5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.960 4.670 3.160 7.450 ;
    END
  END IN5
  PIN IN6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.470 4.670 3.670 7.450 ;
    END
  END IN6
  PIN IN7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.980 4.670 4.180 7.450 ;
    END
  END IN7
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.405 0.000 2.605 0.200 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 5.010 0.150 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.300 5.010 7.600 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.150 0.335 0.710 ;
      RECT 1.195 0.150 1.355 0.710 ;
      RECT 4.675 0.150 4.835 2.910 ;
      RECT 0.620 0.420 0.910 0.735 ;
      RECT 0.125 0.550 0.385 0.710 ;
      RECT 1.145 0.550 1.405 0.710 ;
      RECT 4.115 0.550 4.375 2.910 ;
      RECT 4.165 0.550 4.325 4.030 ;
      RECT 4.625 0.550 4.885 2.910 ;
      RECT 0.210 0.945 0.640 1.155 ;
      RECT 2.400 1.270 2.610 1.560 ;
      RECT 0.890 1.335 4.375 1.495 ;
      RECT 4.505 3.090 4.730 3.490 ;
      RECT 4.505 3.185 4.795 3.395 ;
      RECT 4.115 3.670 4.375 4.030 ;
      RECT 4.625 3.670 4.885 4.030 ;
      RECT 4.135 4.210 4.425 4.420 ;
      RECT 4.405 4.235 4.565 5.260 ;
      RECT 0.365 4.605 0.655 4.920 ;
      RECT 0.875 4.605 1.165 4.920 ;
      RECT 1.385 4.605 1.675 4.920 ;
      RECT 1.895 4.605 2.185 4.920 ;
      RECT 2.405 4.605 2.695 4.920 ;
      RECT 2.915 4.605 3.205 4.920 ;
      RECT 3.425 4.605 3.715 4.920 ;
      RECT 3.935 4.605 4.225 4.920 ;
      RECT 0.685 5.100 4.565 5.260 ;
      RECT 0.685 5.100 0.845 6.900 ;
      RECT 1.705 5.100 1.865 6.900 ;
      RECT 2.725 5.100 2.885 6.900 ;
      RECT 3.745 5.100 3.905 6.900 ;
      RECT 0.125 5.440 0.385 6.900 ;
      RECT 0.175 5.440 0.335 7.300 ;
      RECT 0.635 5.440 0.895 6.900 ;
      RECT 1.145 5.440 1.405 6.900 ;
      RECT 1.195 5.440 1.355 7.300 ;
      RECT 1.655 5.440 1.915 6.900 ;
      RECT 2.165 5.440 2.425 6.900 ;
      RECT 2.215 5.440 2.375 7.300 ;
      RECT 2.675 5.440 2.935 6.900 ;
      RECT 3.185 5.440 3.445 6.900 ;
      RECT 3.235 5.440 3.395 7.300 ;
      RECT 3.695 5.440 3.955 6.900 ;
      RECT 4.205 5.440 4.465 6.900 ;
      RECT 4.255 5.440 4.415 7.300 ;
    LAYER Metal2 ;
      RECT 2.405 -0.100 2.605 0.000 ;
      RECT 2.405 0.200 2.605 1.560 ;
      RECT 0.665 0.485 0.865 3.390 ;
      RECT 0.255 0.690 0.455 1.410 ;
      RECT 0.665 3.190 4.795 3.390 ;
      RECT 4.180 3.190 4.380 4.460 ;
      RECT 4.655 3.705 4.855 7.595 ;
  END
END gbl_merge

END LIBRARY
