VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lbl_lcr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lbl_lcr 0 0 ;
  SIZE 5.010 BY 57.855 ;
  SYMMETRY X Y ;
  PIN BIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.740 2.505 2.940 ;
    END
  END BIAS
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.900 2.505 2.100 ;
    END
  END CLK
  PIN DIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.995 54.555 2.195 57.855 ;
    END
  END DIN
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
  PIN RS0_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.235 5.010 6.435 ;
    END
  END RS0_0
  PIN RS0_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 10.275 5.010 10.475 ;
    END
  END RS0_1
  PIN RS0_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 39.235 5.010 39.435 ;
    END
  END RS0_10
  PIN RS0_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 43.275 5.010 43.475 ;
    END
  END RS0_11
  PIN RS0_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 45.835 5.010 46.035 ;
    END
  END RS0_12
  PIN RS0_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 49.875 5.010 50.075 ;
    END
  END RS0_13
  PIN RS0_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.435 5.010 52.635 ;
    END
  END RS0_14
  PIN RS0_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 56.475 5.010 56.675 ;
    END
  END RS0_15
  PIN RS0_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 12.835 5.010 13.035 ;
    END
  END RS0_2
  PIN RS0_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 16.875 5.010 17.075 ;
    END
  END RS0_3
  PIN RS0_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 19.435 5.010 19.635 ;
    END
  END RS0_4
  PIN RS0_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 23.475 5.010 23.675 ;
    END
  END RS0_5
  PIN RS0_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 26.035 5.010 26.235 ;
    END
  END RS0_6
  PIN RS0_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 30.075 5.010 30.275 ;
    END
  END RS0_7
  PIN RS0_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 32.635 5.010 32.835 ;
    END
  END RS0_8
  PIN RS0_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 36.675 5.010 36.875 ;
    END
  END RS0_9
  PIN RS1_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.655 5.010 6.855 ;
    END
  END RS1_0
  PIN RS1_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 9.855 5.010 10.055 ;
    END
  END RS1_1
  PIN RS1_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 39.655 5.010 39.855 ;
    END
  END RS1_10
  PIN RS1_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 42.855 5.010 43.055 ;
    END
  END RS1_11
  PIN RS1_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.255 5.010 46.455 ;
    END
  END RS1_12
  PIN RS1_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 49.455 5.010 49.655 ;
    END
  END RS1_13
  PIN RS1_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.855 5.010 53.055 ;
    END
  END RS1_14
  PIN RS1_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 56.055 5.010 56.255 ;
    END
  END RS1_15
  PIN RS1_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 13.255 5.010 13.455 ;
    END
  END RS1_2
  PIN RS1_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 16.455 5.010 16.655 ;
    END
  END RS1_3
  PIN RS1_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 19.855 5.010 20.055 ;
    END
  END RS1_4
  PIN RS1_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 23.055 5.010 23.255 ;
    END
  END RS1_5
  PIN RS1_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 26.455 5.010 26.655 ;
    END
  END RS1_6
  PIN RS1_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 29.655 5.010 29.855 ;
    END
  END RS1_7
  PIN RS1_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 33.055 5.010 33.255 ;
    END
  END RS1_8
  PIN RS1_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 36.255 5.010 36.455 ;
    END
  END RS1_9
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
        RECT 0.000 4.905 5.010 5.205 ;
    END
  END VSS
  PIN WWL_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.815 5.010 6.015 ;
    END
  END WWL_0
  PIN WWL_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 10.695 5.010 10.895 ;
    END
  END WWL_1
  PIN WWL_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 38.815 5.010 39.015 ;
    END
  END WWL_10
  PIN WWL_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 43.695 5.010 43.895 ;
    END
  END WWL_11
  PIN WWL_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 45.415 5.010 45.615 ;
    END
  END WWL_12
  PIN WWL_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.295 5.010 50.495 ;
    END
  END WWL_13
  PIN WWL_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.015 5.010 52.215 ;
    END
  END WWL_14
  PIN WWL_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 56.895 5.010 57.095 ;
    END
  END WWL_15
  PIN WWL_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 12.415 5.010 12.615 ;
    END
  END WWL_2
  PIN WWL_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 17.295 5.010 17.495 ;
    END
  END WWL_3
  PIN WWL_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 19.015 5.010 19.215 ;
    END
  END WWL_4
  PIN WWL_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 23.895 5.010 24.095 ;
    END
  END WWL_5
  PIN WWL_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 25.615 5.010 25.815 ;
    END
  END WWL_6
  PIN WWL_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 30.495 5.010 30.695 ;
    END
  END WWL_7
  PIN WWL_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 32.215 5.010 32.415 ;
    END
  END WWL_8
  PIN WWL_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 37.095 5.010 37.295 ;
    END
  END WWL_9
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.150 0.335 3.585 ;
      RECT 1.505 0.150 1.665 1.010 ;
      RECT 3.345 0.150 3.505 1.010 ;
      RECT 4.675 0.150 4.835 3.585 ;
      RECT 0.125 0.550 0.385 1.010 ;
      RECT 0.635 0.550 0.895 1.010 ;
      RECT 1.455 0.550 1.715 1.010 ;
      RECT 3.295 0.550 3.555 1.010 ;
      RECT 4.115 0.550 4.375 1.010 ;
      RECT 4.625 0.550 4.885 1.010 ;
      RECT 0.620 0.570 0.910 0.885 ;
      RECT 4.100 0.570 4.390 0.885 ;
      RECT 0.515 1.220 0.675 1.480 ;
      RECT 4.335 1.220 4.495 1.480 ;
      RECT 1.865 1.245 2.155 1.455 ;
      RECT 2.855 1.245 3.145 1.455 ;
      RECT 0.515 1.270 2.155 1.430 ;
      RECT 2.855 1.270 4.495 1.430 ;
      RECT 2.360 1.725 2.650 1.935 ;
      RECT 0.685 1.750 1.065 1.910 ;
      RECT 0.685 1.750 0.845 4.505 ;
      RECT 1.285 1.750 3.725 1.910 ;
      RECT 3.945 1.750 4.325 1.910 ;
      RECT 4.165 1.750 4.325 4.505 ;
      RECT 0.125 2.120 0.385 3.585 ;
      RECT 0.635 2.120 0.895 3.585 ;
      RECT 4.115 2.120 4.375 3.585 ;
      RECT 4.625 2.120 4.885 3.585 ;
      RECT 1.470 2.130 1.730 3.585 ;
      RECT 1.980 2.130 2.240 3.585 ;
      RECT 2.770 2.130 3.030 3.585 ;
      RECT 3.280 2.130 3.540 3.585 ;
      RECT 0.110 3.770 0.400 4.085 ;
      RECT 4.610 3.770 4.900 4.085 ;
      RECT 0.110 3.795 0.505 3.955 ;
      RECT 4.505 3.795 4.900 3.955 ;
      RECT 1.455 4.250 1.745 4.460 ;
      RECT 3.265 4.250 3.555 4.460 ;
      RECT 0.685 4.275 1.745 4.435 ;
      RECT 3.265 4.275 4.325 4.435 ;
      RECT 0.125 4.345 0.385 4.505 ;
      RECT 0.175 4.345 0.335 4.905 ;
      RECT 0.635 4.345 0.895 4.505 ;
      RECT 4.115 4.345 4.375 4.505 ;
      RECT 4.625 4.345 4.885 4.505 ;
      RECT 4.675 4.345 4.835 4.905 ;
      RECT 0.995 5.205 1.155 6.245 ;
      RECT 2.525 5.205 2.685 6.245 ;
      RECT 3.855 5.205 4.015 6.245 ;
      RECT 0.520 5.390 0.810 5.600 ;
      RECT 1.540 5.390 1.970 5.600 ;
      RECT 3.110 5.390 3.540 5.600 ;
      RECT 4.200 5.390 4.490 5.600 ;
      RECT 0.295 5.415 0.810 5.575 ;
      RECT 4.200 5.415 4.715 5.575 ;
      RECT 0.125 5.785 0.385 6.245 ;
      RECT 0.945 5.785 1.205 6.245 ;
      RECT 1.455 5.785 1.715 6.245 ;
      RECT 1.505 5.785 1.665 8.015 ;
      RECT 1.965 5.785 2.225 6.245 ;
      RECT 2.015 5.785 2.175 6.635 ;
      RECT 2.475 5.785 2.735 6.245 ;
      RECT 3.295 5.785 3.555 6.245 ;
      RECT 3.345 5.785 3.505 7.535 ;
      RECT 3.805 5.785 4.065 6.245 ;
      RECT 4.625 5.785 4.885 6.245 ;
      RECT 0.105 5.865 0.405 6.165 ;
      RECT 4.605 5.865 4.905 6.165 ;
      RECT 1.950 5.910 2.240 6.120 ;
      RECT 2.015 6.475 2.905 6.635 ;
      RECT 0.945 7.005 1.205 7.165 ;
      RECT 0.995 7.005 1.155 9.705 ;
      RECT 1.455 7.005 1.715 7.165 ;
      RECT 3.295 7.005 3.555 7.165 ;
      RECT 3.805 7.005 4.065 7.165 ;
      RECT 3.855 7.005 4.015 9.705 ;
      RECT 3.155 7.375 3.505 7.535 ;
      RECT 1.455 7.855 1.715 8.015 ;
      RECT 0.000 8.205 5.010 8.505 ;
      RECT 1.455 8.695 1.715 8.855 ;
      RECT 1.505 8.695 1.665 10.925 ;
      RECT 3.155 9.175 3.505 9.335 ;
      RECT 3.345 9.175 3.505 10.925 ;
      RECT 0.945 9.545 1.205 9.705 ;
      RECT 1.455 9.545 1.715 9.705 ;
      RECT 3.295 9.545 3.555 9.705 ;
      RECT 3.805 9.545 4.065 9.705 ;
      RECT 2.015 10.075 2.905 10.235 ;
      RECT 2.015 10.075 2.175 10.925 ;
      RECT 0.125 10.465 0.385 10.925 ;
      RECT 0.945 10.465 1.205 10.925 ;
      RECT 0.995 10.465 1.155 12.845 ;
      RECT 1.455 10.465 1.715 10.925 ;
      RECT 1.965 10.465 2.225 10.925 ;
      RECT 2.475 10.465 2.735 10.925 ;
      RECT 2.525 10.465 2.685 12.845 ;
      RECT 3.295 10.465 3.555 10.925 ;
      RECT 3.805 10.465 4.065 10.925 ;
      RECT 3.855 10.465 4.015 12.845 ;
      RECT 4.625 10.465 4.885 10.925 ;
      RECT 0.105 10.545 0.405 10.845 ;
      RECT 4.605 10.545 4.905 10.845 ;
      RECT 1.950 10.590 2.240 10.800 ;
      RECT 0.520 11.110 0.810 11.320 ;
      RECT 1.540 11.110 1.970 11.320 ;
      RECT 3.110 11.110 3.540 11.320 ;
      RECT 4.200 11.110 4.490 11.320 ;
      RECT 0.295 11.135 0.810 11.295 ;
      RECT 4.200 11.135 4.715 11.295 ;
      RECT 0.000 11.505 5.010 11.805 ;
      RECT 0.520 11.990 0.810 12.200 ;
      RECT 1.540 11.990 1.970 12.200 ;
      RECT 3.110 11.990 3.540 12.200 ;
      RECT 4.200 11.990 4.490 12.200 ;
      RECT 0.295 12.015 0.810 12.175 ;
      RECT 4.200 12.015 4.715 12.175 ;
      RECT 0.125 12.385 0.385 12.845 ;
      RECT 0.945 12.385 1.205 12.845 ;
      RECT 1.455 12.385 1.715 12.845 ;
      RECT 1.505 12.385 1.665 14.615 ;
      RECT 1.965 12.385 2.225 12.845 ;
      RECT 2.015 12.385 2.175 13.235 ;
      RECT 2.475 12.385 2.735 12.845 ;
      RECT 3.295 12.385 3.555 12.845 ;
      RECT 3.345 12.385 3.505 14.135 ;
      RECT 3.805 12.385 4.065 12.845 ;
      RECT 4.625 12.385 4.885 12.845 ;
      RECT 0.105 12.465 0.405 12.765 ;
      RECT 4.605 12.465 4.905 12.765 ;
      RECT 1.950 12.510 2.240 12.720 ;
      RECT 2.015 13.075 2.905 13.235 ;
      RECT 0.945 13.605 1.205 13.765 ;
      RECT 0.995 13.605 1.155 16.305 ;
      RECT 1.455 13.605 1.715 13.765 ;
      RECT 3.295 13.605 3.555 13.765 ;
      RECT 3.805 13.605 4.065 13.765 ;
      RECT 3.855 13.605 4.015 16.305 ;
      RECT 3.155 13.975 3.505 14.135 ;
      RECT 1.455 14.455 1.715 14.615 ;
      RECT 0.000 14.805 5.010 15.105 ;
      RECT 1.455 15.295 1.715 15.455 ;
      RECT 1.505 15.295 1.665 17.525 ;
      RECT 3.155 15.775 3.505 15.935 ;
      RECT 3.345 15.775 3.505 17.525 ;
      RECT 0.945 16.145 1.205 16.305 ;
      RECT 1.455 16.145 1.715 16.305 ;
      RECT 3.295 16.145 3.555 16.305 ;
      RECT 3.805 16.145 4.065 16.305 ;
      RECT 2.015 16.675 2.905 16.835 ;
      RECT 2.015 16.675 2.175 17.525 ;
      RECT 0.125 17.065 0.385 17.525 ;
      RECT 0.945 17.065 1.205 17.525 ;
      RECT 0.995 17.065 1.155 19.445 ;
      RECT 1.455 17.065 1.715 17.525 ;
      RECT 1.965 17.065 2.225 17.525 ;
      RECT 2.475 17.065 2.735 17.525 ;
      RECT 2.525 17.065 2.685 19.445 ;
      RECT 3.295 17.065 3.555 17.525 ;
      RECT 3.805 17.065 4.065 17.525 ;
      RECT 3.855 17.065 4.015 19.445 ;
      RECT 4.625 17.065 4.885 17.525 ;
      RECT 0.105 17.145 0.405 17.445 ;
      RECT 4.605 17.145 4.905 17.445 ;
      RECT 1.950 17.190 2.240 17.400 ;
      RECT 0.520 17.710 0.810 17.920 ;
      RECT 1.540 17.710 1.970 17.920 ;
      RECT 3.110 17.710 3.540 17.920 ;
      RECT 4.200 17.710 4.490 17.920 ;
      RECT 0.295 17.735 0.810 17.895 ;
      RECT 4.200 17.735 4.715 17.895 ;
      RECT 0.000 18.105 5.010 18.405 ;
      RECT 0.520 18.590 0.810 18.800 ;
      RECT 1.540 18.590 1.970 18.800 ;
      RECT 3.110 18.590 3.540 18.800 ;
      RECT 4.200 18.590 4.490 18.800 ;
      RECT 0.295 18.615 0.810 18.775 ;
      RECT 4.200 18.615 4.715 18.775 ;
      RECT 0.125 18.985 0.385 19.445 ;
      RECT 0.945 18.985 1.205 19.445 ;
      RECT 1.455 18.985 1.715 19.445 ;
      RECT 1.505 18.985 1.665 21.215 ;
      RECT 1.965 18.985 2.225 19.445 ;
      RECT 2.015 18.985 2.175 19.835 ;
      RECT 2.475 18.985 2.735 19.445 ;
      RECT 3.295 18.985 3.555 19.445 ;
      RECT 3.345 18.985 3.505 20.735 ;
      RECT 3.805 18.985 4.065 19.445 ;
      RECT 4.625 18.985 4.885 19.445 ;
      RECT 0.105 19.065 0.405 19.365 ;
      RECT 4.605 19.065 4.905 19.365 ;
      RECT 1.950 19.110 2.240 19.320 ;
      RECT 2.015 19.675 2.905 19.835 ;
      RECT 0.945 20.205 1.205 20.365 ;
      RECT 0.995 20.205 1.155 22.905 ;
      RECT 1.455 20.205 1.715 20.365 ;
      RECT 3.295 20.205 3.555 20.365 ;
      RECT 3.805 20.205 4.065 20.365 ;
      RECT 3.855 20.205 4.015 22.905 ;
      RECT 3.155 20.575 3.505 20.735 ;
      RECT 1.455 21.055 1.715 21.215 ;
      RECT 0.000 21.405 5.010 21.705 ;
      RECT 1.455 21.895 1.715 22.055 ;
      RECT 1.505 21.895 1.665 24.125 ;
      RECT 3.155 22.375 3.505 22.535 ;
      RECT 3.345 22.375 3.505 24.125 ;
      RECT 0.945 22.745 1.205 22.905 ;
      RECT 1.455 22.745 1.715 22.905 ;
      RECT 3.295 22.745 3.555 22.905 ;
      RECT 3.805 22.745 4.065 22.905 ;
      RECT 2.015 23.275 2.905 23.435 ;
      RECT 2.015 23.275 2.175 24.125 ;
      RECT 0.125 23.665 0.385 24.125 ;
      RECT 0.945 23.665 1.205 24.125 ;
      RECT 0.995 23.665 1.155 26.045 ;
      RECT 1.455 23.665 1.715 24.125 ;
      RECT 1.965 23.665 2.225 24.125 ;
      RECT 2.475 23.665 2.735 24.125 ;
      RECT 2.525 23.665 2.685 26.045 ;
      RECT 3.295 23.665 3.555 24.125 ;
      RECT 3.805 23.665 4.065 24.125 ;
      RECT 3.855 23.665 4.015 26.045 ;
      RECT 4.625 23.665 4.885 24.125 ;
      RECT 0.105 23.745 0.405 24.045 ;
      RECT 4.605 23.745 4.905 24.045 ;
      RECT 1.950 23.790 2.240 24.000 ;
      RECT 0.520 24.310 0.810 24.520 ;
      RECT 1.540 24.310 1.970 24.520 ;
      RECT 3.110 24.310 3.540 24.520 ;
      RECT 4.200 24.310 4.490 24.520 ;
      RECT 0.295 24.335 0.810 24.495 ;
      RECT 4.200 24.335 4.715 24.495 ;
      RECT 0.000 24.705 5.010 25.005 ;
      RECT 0.520 25.190 0.810 25.400 ;
      RECT 1.540 25.190 1.970 25.400 ;
      RECT 3.110 25.190 3.540 25.400 ;
      RECT 4.200 25.190 4.490 25.400 ;
      RECT 0.295 25.215 0.810 25.375 ;
      RECT 4.200 25.215 4.715 25.375 ;
      RECT 0.125 25.585 0.385 26.045 ;
      RECT 0.945 25.585 1.205 26.045 ;
      RECT 1.455 25.585 1.715 26.045 ;
      RECT 1.505 25.585 1.665 27.815 ;
      RECT 1.965 25.585 2.225 26.045 ;
      RECT 2.015 25.585 2.175 26.435 ;
      RECT 2.475 25.585 2.735 26.045 ;
      RECT 3.295 25.585 3.555 26.045 ;
      RECT 3.345 25.585 3.505 27.335 ;
      RECT 3.805 25.585 4.065 26.045 ;
      RECT 4.625 25.585 4.885 26.045 ;
      RECT 0.105 25.665 0.405 25.965 ;
      RECT 4.605 25.665 4.905 25.965 ;
      RECT 1.950 25.710 2.240 25.920 ;
      RECT 2.015 26.275 2.905 26.435 ;
      RECT 0.945 26.805 1.205 26.965 ;
      RECT 0.995 26.805 1.155 29.505 ;
      RECT 1.455 26.805 1.715 26.965 ;
      RECT 3.295 26.805 3.555 26.965 ;
      RECT 3.805 26.805 4.065 26.965 ;
      RECT 3.855 26.805 4.015 29.505 ;
      RECT 3.155 27.175 3.505 27.335 ;
      RECT 1.455 27.655 1.715 27.815 ;
      RECT 0.000 28.005 5.010 28.305 ;
      RECT 1.455 28.495 1.715 28.655 ;
      RECT 1.505 28.495 1.665 30.725 ;
      RECT 3.155 28.975 3.505 29.135 ;
      RECT 3.345 28.975 3.505 30.725 ;
      RECT 0.945 29.345 1.205 29.505 ;
      RECT 1.455 29.345 1.715 29.505 ;
      RECT 3.295 29.345 3.555 29.505 ;
      RECT 3.805 29.345 4.065 29.505 ;
      RECT 2.015 29.875 2.905 30.035 ;
      RECT 2.015 29.875 2.175 30.725 ;
      RECT 0.125 30.265 0.385 30.725 ;
      RECT 0.945 30.265 1.205 30.725 ;
      RECT 0.995 30.265 1.155 32.645 ;
      RECT 1.455 30.265 1.715 30.725 ;
      RECT 1.965 30.265 2.225 30.725 ;
      RECT 2.475 30.265 2.735 30.725 ;
      RECT 2.525 30.265 2.685 32.645 ;
      RECT 3.295 30.265 3.555 30.725 ;
      RECT 3.805 30.265 4.065 30.725 ;
      RECT 3.855 30.265 4.015 32.645 ;
      RECT 4.625 30.265 4.885 30.725 ;
      RECT 0.105 30.345 0.405 30.645 ;
      RECT 4.605 30.345 4.905 30.645 ;
      RECT 1.950 30.390 2.240 30.600 ;
      RECT 0.520 30.910 0.810 31.120 ;
      RECT 1.540 30.910 1.970 31.120 ;
      RECT 3.110 30.910 3.540 31.120 ;
      RECT 4.200 30.910 4.490 31.120 ;
      RECT 0.295 30.935 0.810 31.095 ;
      RECT 4.200 30.935 4.715 31.095 ;
      RECT 0.000 31.305 5.010 31.605 ;
      RECT 0.520 31.790 0.810 32.000 ;
      RECT 1.540 31.790 1.970 32.000 ;
      RECT 3.110 31.790 3.540 32.000 ;
      RECT 4.200 31.790 4.490 32.000 ;
      RECT 0.295 31.815 0.810 31.975 ;
      RECT 4.200 31.815 4.715 31.975 ;
      RECT 0.125 32.185 0.385 32.645 ;
      RECT 0.945 32.185 1.205 32.645 ;
      RECT 1.455 32.185 1.715 32.645 ;
      RECT 1.505 32.185 1.665 34.415 ;
      RECT 1.965 32.185 2.225 32.645 ;
      RECT 2.015 32.185 2.175 33.035 ;
      RECT 2.475 32.185 2.735 32.645 ;
      RECT 3.295 32.185 3.555 32.645 ;
      RECT 3.345 32.185 3.505 33.935 ;
      RECT 3.805 32.185 4.065 32.645 ;
      RECT 4.625 32.185 4.885 32.645 ;
      RECT 0.105 32.265 0.405 32.565 ;
      RECT 4.605 32.265 4.905 32.565 ;
      RECT 1.950 32.310 2.240 32.520 ;
      RECT 2.015 32.875 2.905 33.035 ;
      RECT 0.945 33.405 1.205 33.565 ;
      RECT 0.995 33.405 1.155 36.105 ;
      RECT 1.455 33.405 1.715 33.565 ;
      RECT 3.295 33.405 3.555 33.565 ;
      RECT 3.805 33.405 4.065 33.565 ;
      RECT 3.855 33.405 4.015 36.105 ;
      RECT 3.155 33.775 3.505 33.935 ;
      RECT 1.455 34.255 1.715 34.415 ;
      RECT 0.000 34.605 5.010 34.905 ;
      RECT 1.455 35.095 1.715 35.255 ;
      RECT 1.505 35.095 1.665 37.325 ;
      RECT 3.155 35.575 3.505 35.735 ;
      RECT 3.345 35.575 3.505 37.325 ;
      RECT 0.945 35.945 1.205 36.105 ;
      RECT 1.455 35.945 1.715 36.105 ;
      RECT 3.295 35.945 3.555 36.105 ;
      RECT 3.805 35.945 4.065 36.105 ;
      RECT 2.015 36.475 2.905 36.635 ;
      RECT 2.015 36.475 2.175 37.325 ;
      RECT 0.125 36.865 0.385 37.325 ;
      RECT 0.945 36.865 1.205 37.325 ;
      RECT 0.995 36.865 1.155 39.245 ;
      RECT 1.455 36.865 1.715 37.325 ;
      RECT 1.965 36.865 2.225 37.325 ;
      RECT 2.475 36.865 2.735 37.325 ;
      RECT 2.525 36.865 2.685 39.245 ;
      RECT 3.295 36.865 3.555 37.325 ;
      RECT 3.805 36.865 4.065 37.325 ;
      RECT 3.855 36.865 4.015 39.245 ;
      RECT 4.625 36.865 4.885 37.325 ;
      RECT 0.105 36.945 0.405 37.245 ;
      RECT 4.605 36.945 4.905 37.245 ;
      RECT 1.950 36.990 2.240 37.200 ;
      RECT 0.520 37.510 0.810 37.720 ;
      RECT 1.540 37.510 1.970 37.720 ;
      RECT 3.110 37.510 3.540 37.720 ;
      RECT 4.200 37.510 4.490 37.720 ;
      RECT 0.295 37.535 0.810 37.695 ;
      RECT 4.200 37.535 4.715 37.695 ;
      RECT 0.000 37.905 5.010 38.205 ;
      RECT 0.520 38.390 0.810 38.600 ;
      RECT 1.540 38.390 1.970 38.600 ;
      RECT 3.110 38.390 3.540 38.600 ;
      RECT 4.200 38.390 4.490 38.600 ;
      RECT 0.295 38.415 0.810 38.575 ;
      RECT 4.200 38.415 4.715 38.575 ;
      RECT 0.125 38.785 0.385 39.245 ;
      RECT 0.945 38.785 1.205 39.245 ;
      RECT 1.455 38.785 1.715 39.245 ;
      RECT 1.505 38.785 1.665 41.015 ;
      RECT 1.965 38.785 2.225 39.245 ;
      RECT 2.015 38.785 2.175 39.635 ;
      RECT 2.475 38.785 2.735 39.245 ;
      RECT 3.295 38.785 3.555 39.245 ;
      RECT 3.345 38.785 3.505 40.535 ;
      RECT 3.805 38.785 4.065 39.245 ;
      RECT 4.625 38.785 4.885 39.245 ;
      RECT 0.105 38.865 0.405 39.165 ;
      RECT 4.605 38.865 4.905 39.165 ;
      RECT 1.950 38.910 2.240 39.120 ;
      RECT 2.015 39.475 2.905 39.635 ;
      RECT 0.945 40.005 1.205 40.165 ;
      RECT 0.995 40.005 1.155 42.705 ;
      RECT 1.455 40.005 1.715 40.165 ;
      RECT 3.295 40.005 3.555 40.165 ;
      RECT 3.805 40.005 4.065 40.165 ;
      RECT 3.855 40.005 4.015 42.705 ;
      RECT 3.155 40.375 3.505 40.535 ;
      RECT 1.455 40.855 1.715 41.015 ;
      RECT 0.000 41.205 5.010 41.505 ;
      RECT 1.455 41.695 1.715 41.855 ;
      RECT 1.505 41.695 1.665 43.925 ;
      RECT 3.155 42.175 3.505 42.335 ;
      RECT 3.345 42.175 3.505 43.925 ;
      RECT 0.945 42.545 1.205 42.705 ;
      RECT 1.455 42.545 1.715 42.705 ;
      RECT 3.295 42.545 3.555 42.705 ;
      RECT 3.805 42.545 4.065 42.705 ;
      RECT 2.015 43.075 2.905 43.235 ;
      RECT 2.015 43.075 2.175 43.925 ;
      RECT 0.125 43.465 0.385 43.925 ;
      RECT 0.945 43.465 1.205 43.925 ;
      RECT 0.995 43.465 1.155 45.845 ;
      RECT 1.455 43.465 1.715 43.925 ;
      RECT 1.965 43.465 2.225 43.925 ;
      RECT 2.475 43.465 2.735 43.925 ;
      RECT 2.525 43.465 2.685 45.845 ;
      RECT 3.295 43.465 3.555 43.925 ;
      RECT 3.805 43.465 4.065 43.925 ;
      RECT 3.855 43.465 4.015 45.845 ;
      RECT 4.625 43.465 4.885 43.925 ;
      RECT 0.105 43.545 0.405 43.845 ;
      RECT 4.605 43.545 4.905 43.845 ;
      RECT 1.950 43.590 2.240 43.800 ;
      RECT 0.520 44.110 0.810 44.320 ;
      RECT 1.540 44.110 1.970 44.320 ;
      RECT 3.110 44.110 3.540 44.320 ;
      RECT 4.200 44.110 4.490 44.320 ;
      RECT 0.295 44.135 0.810 44.295 ;
      RECT 4.200 44.135 4.715 44.295 ;
      RECT 0.000 44.505 5.010 44.805 ;
      RECT 0.520 44.990 0.810 45.200 ;
      RECT 1.540 44.990 1.970 45.200 ;
      RECT 3.110 44.990 3.540 45.200 ;
      RECT 4.200 44.990 4.490 45.200 ;
      RECT 0.295 45.015 0.810 45.175 ;
      RECT 4.200 45.015 4.715 45.175 ;
      RECT 0.125 45.385 0.385 45.845 ;
      RECT 0.945 45.385 1.205 45.845 ;
      RECT 1.455 45.385 1.715 45.845 ;
      RECT 1.505 45.385 1.665 47.615 ;
      RECT 1.965 45.385 2.225 45.845 ;
      RECT 2.015 45.385 2.175 46.235 ;
      RECT 2.475 45.385 2.735 45.845 ;
      RECT 3.295 45.385 3.555 45.845 ;
      RECT 3.345 45.385 3.505 47.135 ;
      RECT 3.805 45.385 4.065 45.845 ;
      RECT 4.625 45.385 4.885 45.845 ;
      RECT 0.105 45.465 0.405 45.765 ;
      RECT 4.605 45.465 4.905 45.765 ;
      RECT 1.950 45.510 2.240 45.720 ;
      RECT 2.015 46.075 2.905 46.235 ;
      RECT 0.945 46.605 1.205 46.765 ;
      RECT 0.995 46.605 1.155 49.305 ;
      RECT 1.455 46.605 1.715 46.765 ;
      RECT 3.295 46.605 3.555 46.765 ;
      RECT 3.805 46.605 4.065 46.765 ;
      RECT 3.855 46.605 4.015 49.305 ;
      RECT 3.155 46.975 3.505 47.135 ;
      RECT 1.455 47.455 1.715 47.615 ;
      RECT 0.000 47.805 5.010 48.105 ;
      RECT 1.455 48.295 1.715 48.455 ;
      RECT 1.505 48.295 1.665 50.525 ;
      RECT 3.155 48.775 3.505 48.935 ;
      RECT 3.345 48.775 3.505 50.525 ;
      RECT 0.945 49.145 1.205 49.305 ;
      RECT 1.455 49.145 1.715 49.305 ;
      RECT 3.295 49.145 3.555 49.305 ;
      RECT 3.805 49.145 4.065 49.305 ;
      RECT 2.015 49.675 2.905 49.835 ;
      RECT 2.015 49.675 2.175 50.525 ;
      RECT 0.125 50.065 0.385 50.525 ;
      RECT 0.945 50.065 1.205 50.525 ;
      RECT 0.995 50.065 1.155 52.445 ;
      RECT 1.455 50.065 1.715 50.525 ;
      RECT 1.965 50.065 2.225 50.525 ;
      RECT 2.475 50.065 2.735 50.525 ;
      RECT 2.525 50.065 2.685 52.445 ;
      RECT 3.295 50.065 3.555 50.525 ;
      RECT 3.805 50.065 4.065 50.525 ;
      RECT 3.855 50.065 4.015 52.445 ;
      RECT 4.625 50.065 4.885 50.525 ;
      RECT 0.105 50.145 0.405 50.445 ;
      RECT 4.605 50.145 4.905 50.445 ;
      RECT 1.950 50.190 2.240 50.400 ;
      RECT 0.520 50.710 0.810 50.920 ;
      RECT 1.540 50.710 1.970 50.920 ;
      RECT 3.110 50.710 3.540 50.920 ;
      RECT 4.200 50.710 4.490 50.920 ;
      RECT 0.295 50.735 0.810 50.895 ;
      RECT 4.200 50.735 4.715 50.895 ;
      RECT 0.000 51.105 5.010 51.405 ;
      RECT 0.520 51.590 0.810 51.800 ;
      RECT 1.540 51.590 1.970 51.800 ;
      RECT 3.110 51.590 3.540 51.800 ;
      RECT 4.200 51.590 4.490 51.800 ;
      RECT 0.295 51.615 0.810 51.775 ;
      RECT 4.200 51.615 4.715 51.775 ;
      RECT 0.125 51.985 0.385 52.445 ;
      RECT 0.945 51.985 1.205 52.445 ;
      RECT 1.455 51.985 1.715 52.445 ;
      RECT 1.505 51.985 1.665 54.215 ;
      RECT 1.965 51.985 2.225 52.445 ;
      RECT 2.015 51.985 2.175 52.835 ;
      RECT 2.475 51.985 2.735 52.445 ;
      RECT 3.295 51.985 3.555 52.445 ;
      RECT 3.345 51.985 3.505 53.735 ;
      RECT 3.805 51.985 4.065 52.445 ;
      RECT 4.625 51.985 4.885 52.445 ;
      RECT 0.105 52.065 0.405 52.365 ;
      RECT 4.605 52.065 4.905 52.365 ;
      RECT 1.950 52.110 2.240 52.320 ;
      RECT 2.015 52.675 2.905 52.835 ;
      RECT 0.945 53.205 1.205 53.365 ;
      RECT 0.995 53.205 1.155 55.905 ;
      RECT 1.455 53.205 1.715 53.365 ;
      RECT 3.295 53.205 3.555 53.365 ;
      RECT 3.805 53.205 4.065 53.365 ;
      RECT 3.855 53.205 4.015 55.905 ;
      RECT 3.155 53.575 3.505 53.735 ;
      RECT 1.455 54.055 1.715 54.215 ;
      RECT 0.000 54.405 5.010 54.705 ;
      RECT 1.455 54.895 1.715 55.055 ;
      RECT 1.505 54.895 1.665 57.125 ;
      RECT 3.155 55.375 3.505 55.535 ;
      RECT 3.345 55.375 3.505 57.125 ;
      RECT 0.945 55.745 1.205 55.905 ;
      RECT 1.455 55.745 1.715 55.905 ;
      RECT 3.295 55.745 3.555 55.905 ;
      RECT 3.805 55.745 4.065 55.905 ;
      RECT 2.015 56.275 2.905 56.435 ;
      RECT 2.015 56.275 2.175 57.125 ;
      RECT 0.125 56.665 0.385 57.125 ;
      RECT 0.945 56.665 1.205 57.125 ;
      RECT 0.995 56.665 1.155 58.005 ;
      RECT 1.455 56.665 1.715 57.125 ;
      RECT 1.965 56.665 2.225 57.125 ;
      RECT 2.475 56.665 2.735 57.125 ;
      RECT 2.525 56.665 2.685 58.005 ;
      RECT 3.295 56.665 3.555 57.125 ;
      RECT 3.805 56.665 4.065 57.125 ;
      RECT 3.855 56.665 4.015 58.005 ;
      RECT 4.625 56.665 4.885 57.125 ;
      RECT 0.105 56.745 0.405 57.045 ;
      RECT 4.605 56.745 4.905 57.045 ;
      RECT 1.950 56.790 2.240 57.000 ;
      RECT 0.520 57.310 0.810 57.520 ;
      RECT 1.540 57.310 1.970 57.520 ;
      RECT 3.110 57.310 3.540 57.520 ;
      RECT 4.200 57.310 4.490 57.520 ;
      RECT 0.295 57.335 0.810 57.495 ;
      RECT 4.200 57.335 4.715 57.495 ;
      RECT 0.000 57.705 5.010 58.005 ;
    LAYER Metal2 ;
      RECT 1.075 -0.145 1.275 57.855 ;
      RECT 1.500 -0.100 1.700 0.000 ;
      RECT 3.310 -0.100 3.510 0.000 ;
      RECT 3.730 0.000 3.930 58.000 ;
      RECT 1.500 0.200 1.700 4.500 ;
      RECT 3.310 0.200 3.510 4.500 ;
      RECT 0.665 0.635 0.865 1.690 ;
      RECT 4.145 0.635 4.345 1.690 ;
      RECT 1.910 1.205 2.110 2.145 ;
      RECT 2.900 1.205 3.100 2.145 ;
      RECT 0.155 1.490 0.865 1.690 ;
      RECT 0.155 1.490 0.355 57.855 ;
      RECT 4.145 1.490 4.855 1.690 ;
      RECT 4.655 1.490 4.855 57.855 ;
      RECT 2.405 1.685 2.605 2.985 ;
      RECT 2.010 3.195 2.210 3.915 ;
      RECT 2.800 3.195 3.000 3.915 ;
      RECT 1.995 5.055 2.195 54.555 ;
      RECT 1.585 5.345 1.785 6.065 ;
      RECT 3.155 5.345 3.355 6.065 ;
      RECT 0.565 5.350 0.765 6.480 ;
      RECT 4.245 5.350 4.445 6.900 ;
      RECT 4.245 9.810 4.445 11.360 ;
      RECT 0.565 10.230 0.765 11.360 ;
      RECT 1.585 10.645 1.785 11.365 ;
      RECT 3.155 10.645 3.355 11.365 ;
      RECT 1.585 11.945 1.785 12.665 ;
      RECT 3.155 11.945 3.355 12.665 ;
      RECT 0.565 11.950 0.765 13.080 ;
      RECT 4.245 11.950 4.445 13.500 ;
      RECT 4.245 16.410 4.445 17.960 ;
      RECT 0.565 16.830 0.765 17.960 ;
      RECT 1.585 17.245 1.785 17.965 ;
      RECT 3.155 17.245 3.355 17.965 ;
      RECT 1.585 18.545 1.785 19.265 ;
      RECT 3.155 18.545 3.355 19.265 ;
      RECT 0.565 18.550 0.765 19.680 ;
      RECT 4.245 18.550 4.445 20.100 ;
      RECT 4.245 23.010 4.445 24.560 ;
      RECT 0.565 23.430 0.765 24.560 ;
      RECT 1.585 23.845 1.785 24.565 ;
      RECT 3.155 23.845 3.355 24.565 ;
      RECT 1.585 25.145 1.785 25.865 ;
      RECT 3.155 25.145 3.355 25.865 ;
      RECT 0.565 25.150 0.765 26.280 ;
      RECT 4.245 25.150 4.445 26.700 ;
      RECT 4.245 29.610 4.445 31.160 ;
      RECT 0.565 30.030 0.765 31.160 ;
      RECT 1.585 30.445 1.785 31.165 ;
      RECT 3.155 30.445 3.355 31.165 ;
      RECT 1.585 31.745 1.785 32.465 ;
      RECT 3.155 31.745 3.355 32.465 ;
      RECT 0.565 31.750 0.765 32.880 ;
      RECT 4.245 31.750 4.445 33.300 ;
      RECT 4.245 36.210 4.445 37.760 ;
      RECT 0.565 36.630 0.765 37.760 ;
      RECT 1.585 37.045 1.785 37.765 ;
      RECT 3.155 37.045 3.355 37.765 ;
      RECT 1.585 38.345 1.785 39.065 ;
      RECT 3.155 38.345 3.355 39.065 ;
      RECT 0.565 38.350 0.765 39.480 ;
      RECT 4.245 38.350 4.445 39.900 ;
      RECT 4.245 42.810 4.445 44.360 ;
      RECT 0.565 43.230 0.765 44.360 ;
      RECT 1.585 43.645 1.785 44.365 ;
      RECT 3.155 43.645 3.355 44.365 ;
      RECT 1.585 44.945 1.785 45.665 ;
      RECT 3.155 44.945 3.355 45.665 ;
      RECT 0.565 44.950 0.765 46.080 ;
      RECT 4.245 44.950 4.445 46.500 ;
      RECT 4.245 49.410 4.445 50.960 ;
      RECT 0.565 49.830 0.765 50.960 ;
      RECT 1.585 50.245 1.785 50.965 ;
      RECT 3.155 50.245 3.355 50.965 ;
      RECT 1.585 51.545 1.785 52.265 ;
      RECT 3.155 51.545 3.355 52.265 ;
      RECT 0.565 51.550 0.765 52.680 ;
      RECT 4.245 51.550 4.445 53.100 ;
      RECT 4.245 56.010 4.445 57.560 ;
      RECT 0.565 56.430 0.765 57.560 ;
      RECT 1.585 56.845 1.785 57.565 ;
      RECT 3.155 56.845 3.355 57.565 ;
    LAYER Metal3 ;
      RECT 2.505 1.900 5.010 2.100 ;
      RECT 2.505 2.740 5.010 2.940 ;
      RECT 1.030 3.240 3.935 3.440 ;
  END
END lbl_lcr

END LIBRARY
