VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lbl_ccd_head
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lbl_ccd_head 0 0 ;
  SIZE 5.010 BY 5.700 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.900 2.505 2.100 ;
    END
  END CLK
  PIN OUT0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.500 0.000 1.700 0.200 ;
    END
  END OUT0
  PIN OUT1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.310 0.000 3.510 0.200 ;
    END
  END OUT1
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
        RECT 0.000 5.550 5.010 5.850 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.150 0.335 2.090 ;
      RECT 1.405 0.150 1.565 2.940 ;
      RECT 2.425 0.150 2.585 2.940 ;
      RECT 3.445 0.150 3.605 2.940 ;
      RECT 4.675 0.150 4.835 2.090 ;
      RECT 0.660 0.485 0.870 1.000 ;
      RECT 4.140 0.485 4.350 1.000 ;
      RECT 0.125 0.550 0.385 0.710 ;
      RECT 0.635 0.550 0.895 0.710 ;
      RECT 1.355 0.550 1.615 0.710 ;
      RECT 1.865 0.550 2.125 0.710 ;
      RECT 1.915 0.550 2.075 1.835 ;
      RECT 2.375 0.550 2.635 0.710 ;
      RECT 2.885 0.550 3.145 0.710 ;
      RECT 2.935 0.550 3.095 1.835 ;
      RECT 3.395 0.550 3.655 0.710 ;
      RECT 4.115 0.550 4.375 0.710 ;
      RECT 4.625 0.550 4.885 0.710 ;
      RECT 0.685 0.920 1.035 1.080 ;
      RECT 3.975 0.920 4.325 1.080 ;
      RECT 0.585 1.350 0.745 1.860 ;
      RECT 4.265 1.350 4.425 1.860 ;
      RECT 2.010 1.610 2.220 1.900 ;
      RECT 2.790 1.610 3.000 1.900 ;
      RECT 0.520 1.650 0.810 1.860 ;
      RECT 4.200 1.650 4.490 1.860 ;
      RECT 1.865 1.675 2.220 1.835 ;
      RECT 2.790 1.675 3.145 1.835 ;
      RECT 0.845 2.080 1.105 2.940 ;
      RECT 0.895 2.080 1.055 4.290 ;
      RECT 1.355 2.080 1.615 2.940 ;
      RECT 1.865 2.080 2.125 2.940 ;
      RECT 1.915 2.080 2.075 4.290 ;
      RECT 2.375 2.080 2.635 2.940 ;
      RECT 2.885 2.080 3.145 2.940 ;
      RECT 2.935 2.080 3.095 4.290 ;
      RECT 3.395 2.080 3.655 2.940 ;
      RECT 3.905 2.080 4.165 2.940 ;
      RECT 3.955 2.080 4.115 4.290 ;
      RECT 1.495 3.120 1.705 3.410 ;
      RECT 3.305 3.120 3.515 3.410 ;
      RECT 0.895 3.185 1.705 3.345 ;
      RECT 3.305 3.185 4.115 3.345 ;
      RECT 1.235 3.590 1.395 3.850 ;
      RECT 3.615 3.590 3.775 3.850 ;
      RECT 1.235 3.640 2.075 3.800 ;
      RECT 2.935 3.640 3.775 3.800 ;
      RECT 0.845 4.030 1.105 4.290 ;
      RECT 1.355 4.030 1.615 4.290 ;
      RECT 1.405 4.030 1.565 5.550 ;
      RECT 1.865 4.030 2.125 4.290 ;
      RECT 2.375 4.030 2.635 4.290 ;
      RECT 2.425 4.030 2.585 5.550 ;
      RECT 2.885 4.030 3.145 4.290 ;
      RECT 3.395 4.030 3.655 4.290 ;
      RECT 3.445 4.030 3.605 5.550 ;
      RECT 3.905 4.030 4.165 4.290 ;
      RECT 2.010 4.925 2.220 5.355 ;
      RECT 2.790 4.925 3.000 5.355 ;
      RECT 0.205 4.990 0.465 5.150 ;
      RECT 0.255 4.990 0.415 5.550 ;
      RECT 1.985 4.990 2.245 5.150 ;
      RECT 2.765 4.990 3.025 5.150 ;
      RECT 4.545 4.990 4.805 5.150 ;
      RECT 4.595 4.990 4.755 5.550 ;
    LAYER Metal2 ;
      RECT 1.075 -0.145 1.275 5.700 ;
      RECT 1.500 -0.100 1.700 0.000 ;
      RECT 3.310 -0.100 3.510 0.000 ;
      RECT 3.730 0.000 3.930 5.845 ;
      RECT 1.500 0.200 1.700 3.410 ;
      RECT 3.310 0.200 3.510 3.410 ;
      RECT 0.665 0.485 0.865 0.775 ;
      RECT 4.145 0.485 4.345 0.775 ;
      RECT 0.155 0.530 0.865 0.730 ;
      RECT 0.155 0.530 0.355 5.800 ;
      RECT 4.145 0.530 4.855 0.730 ;
      RECT 4.655 0.530 4.855 5.800 ;
      RECT 0.565 1.515 0.765 2.240 ;
      RECT 4.245 1.515 4.445 2.240 ;
      RECT 2.015 1.610 2.215 5.215 ;
      RECT 2.795 1.610 2.995 5.215 ;
    LAYER Metal3 ;
      RECT 2.505 1.900 5.010 2.100 ;
  END
END lbl_ccd_head

END LIBRARY
