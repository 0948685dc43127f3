VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lbl_ckccd
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lbl_ckccd 0 0 ;
  SIZE 5.010 BY 61.600 ;
  SYMMETRY X Y ;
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
        RECT 1.995 58.300 2.195 61.600 ;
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
        RECT 0.000 9.980 5.010 10.180 ;
    END
  END RS0_0
  PIN RS0_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 14.020 5.010 14.220 ;
    END
  END RS0_1
  PIN RS0_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 42.980 5.010 43.180 ;
    END
  END RS0_10
  PIN RS0_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 47.020 5.010 47.220 ;
    END
  END RS0_11
  PIN RS0_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 49.580 5.010 49.780 ;
    END
  END RS0_12
  PIN RS0_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 53.620 5.010 53.820 ;
    END
  END RS0_13
  PIN RS0_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 56.180 5.010 56.380 ;
    END
  END RS0_14
  PIN RS0_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 60.220 5.010 60.420 ;
    END
  END RS0_15
  PIN RS0_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 16.580 5.010 16.780 ;
    END
  END RS0_2
  PIN RS0_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 20.620 5.010 20.820 ;
    END
  END RS0_3
  PIN RS0_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 23.180 5.010 23.380 ;
    END
  END RS0_4
  PIN RS0_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 27.220 5.010 27.420 ;
    END
  END RS0_5
  PIN RS0_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 29.780 5.010 29.980 ;
    END
  END RS0_6
  PIN RS0_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 33.820 5.010 34.020 ;
    END
  END RS0_7
  PIN RS0_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 36.380 5.010 36.580 ;
    END
  END RS0_8
  PIN RS0_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 40.420 5.010 40.620 ;
    END
  END RS0_9
  PIN RS1_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 10.400 5.010 10.600 ;
    END
  END RS1_0
  PIN RS1_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 13.600 5.010 13.800 ;
    END
  END RS1_1
  PIN RS1_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 43.400 5.010 43.600 ;
    END
  END RS1_10
  PIN RS1_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.600 5.010 46.800 ;
    END
  END RS1_11
  PIN RS1_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.000 5.010 50.200 ;
    END
  END RS1_12
  PIN RS1_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 53.200 5.010 53.400 ;
    END
  END RS1_13
  PIN RS1_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 56.600 5.010 56.800 ;
    END
  END RS1_14
  PIN RS1_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 59.800 5.010 60.000 ;
    END
  END RS1_15
  PIN RS1_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 17.000 5.010 17.200 ;
    END
  END RS1_2
  PIN RS1_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 20.200 5.010 20.400 ;
    END
  END RS1_3
  PIN RS1_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 23.600 5.010 23.800 ;
    END
  END RS1_4
  PIN RS1_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 26.800 5.010 27.000 ;
    END
  END RS1_5
  PIN RS1_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 30.200 5.010 30.400 ;
    END
  END RS1_6
  PIN RS1_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 33.400 5.010 33.600 ;
    END
  END RS1_7
  PIN RS1_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 36.800 5.010 37.000 ;
    END
  END RS1_8
  PIN RS1_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 40.000 5.010 40.200 ;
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
        RECT 0.000 8.650 5.010 8.950 ;
    END
  END VSS
  PIN WWL_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 9.560 5.010 9.760 ;
    END
  END WWL_0
  PIN WWL_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 14.440 5.010 14.640 ;
    END
  END WWL_1
  PIN WWL_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 42.560 5.010 42.760 ;
    END
  END WWL_10
  PIN WWL_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 47.440 5.010 47.640 ;
    END
  END WWL_11
  PIN WWL_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 49.160 5.010 49.360 ;
    END
  END WWL_12
  PIN WWL_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 54.040 5.010 54.240 ;
    END
  END WWL_13
  PIN WWL_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 55.760 5.010 55.960 ;
    END
  END WWL_14
  PIN WWL_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 60.640 5.010 60.840 ;
    END
  END WWL_15
  PIN WWL_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 16.160 5.010 16.360 ;
    END
  END WWL_2
  PIN WWL_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 21.040 5.010 21.240 ;
    END
  END WWL_3
  PIN WWL_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 22.760 5.010 22.960 ;
    END
  END WWL_4
  PIN WWL_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 27.640 5.010 27.840 ;
    END
  END WWL_5
  PIN WWL_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 29.360 5.010 29.560 ;
    END
  END WWL_6
  PIN WWL_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.240 5.010 34.440 ;
    END
  END WWL_7
  PIN WWL_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 35.960 5.010 36.160 ;
    END
  END WWL_8
  PIN WWL_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 40.840 5.010 41.040 ;
    END
  END WWL_9
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.150 0.335 0.910 ;
      RECT 1.405 0.150 1.565 5.640 ;
      RECT 2.425 0.150 2.585 2.590 ;
      RECT 3.445 0.150 3.605 5.640 ;
      RECT 4.675 0.150 4.835 0.910 ;
      RECT 0.125 0.550 0.385 0.910 ;
      RECT 0.635 0.550 0.895 0.910 ;
      RECT 0.660 0.550 0.870 1.200 ;
      RECT 1.355 0.550 1.615 0.910 ;
      RECT 1.865 0.550 2.125 0.910 ;
      RECT 1.915 0.550 2.075 2.035 ;
      RECT 2.375 0.550 2.635 0.910 ;
      RECT 2.885 0.550 3.145 0.910 ;
      RECT 2.935 0.550 3.095 2.035 ;
      RECT 3.395 0.550 3.655 0.910 ;
      RECT 4.115 0.550 4.375 0.910 ;
      RECT 4.140 0.550 4.350 1.200 ;
      RECT 4.625 0.550 4.885 0.910 ;
      RECT 0.685 1.120 1.035 1.280 ;
      RECT 3.975 1.120 4.325 1.280 ;
      RECT 0.585 1.550 0.745 2.060 ;
      RECT 4.265 1.550 4.425 2.060 ;
      RECT 2.010 1.810 2.220 2.100 ;
      RECT 2.790 1.810 3.000 2.100 ;
      RECT 0.520 1.850 0.810 2.060 ;
      RECT 4.200 1.850 4.490 2.060 ;
      RECT 1.865 1.875 2.220 2.035 ;
      RECT 2.790 1.875 3.145 2.035 ;
      RECT 0.175 2.030 0.335 2.580 ;
      RECT 4.675 2.030 4.835 2.580 ;
      RECT 0.845 2.280 1.105 5.640 ;
      RECT 0.895 2.280 1.055 6.990 ;
      RECT 1.355 2.280 1.615 5.640 ;
      RECT 1.865 2.280 2.125 2.590 ;
      RECT 1.915 2.280 2.075 7.390 ;
      RECT 2.375 2.280 2.635 2.590 ;
      RECT 2.885 2.280 3.145 2.590 ;
      RECT 2.935 2.280 3.095 7.390 ;
      RECT 3.395 2.280 3.655 5.640 ;
      RECT 3.905 2.280 4.165 5.640 ;
      RECT 3.955 2.280 4.115 6.990 ;
      RECT 0.150 2.290 0.360 2.580 ;
      RECT 4.650 2.290 4.860 2.580 ;
      RECT 1.495 5.820 1.705 6.110 ;
      RECT 3.305 5.820 3.515 6.110 ;
      RECT 0.895 5.885 1.705 6.045 ;
      RECT 3.305 5.885 4.115 6.045 ;
      RECT 1.235 6.290 1.395 6.550 ;
      RECT 3.615 6.290 3.775 6.550 ;
      RECT 1.235 6.340 2.075 6.500 ;
      RECT 2.935 6.340 3.775 6.500 ;
      RECT 0.845 6.730 1.105 6.990 ;
      RECT 1.355 6.730 1.615 6.990 ;
      RECT 1.405 6.730 1.565 8.650 ;
      RECT 1.865 6.730 2.125 7.390 ;
      RECT 2.375 6.730 2.635 7.390 ;
      RECT 2.425 6.730 2.585 8.650 ;
      RECT 2.885 6.730 3.145 7.390 ;
      RECT 3.395 6.730 3.655 6.990 ;
      RECT 3.445 6.730 3.605 8.650 ;
      RECT 3.905 6.730 4.165 6.990 ;
      RECT 2.010 8.025 2.220 8.455 ;
      RECT 2.790 8.025 3.000 8.455 ;
      RECT 1.355 8.090 1.615 8.250 ;
      RECT 1.865 8.090 2.220 8.250 ;
      RECT 2.790 8.090 3.145 8.250 ;
      RECT 3.395 8.090 3.655 8.250 ;
      RECT 0.995 8.950 1.155 9.990 ;
      RECT 2.525 8.950 2.685 9.990 ;
      RECT 3.855 8.950 4.015 9.990 ;
      RECT 0.520 9.135 0.810 9.345 ;
      RECT 1.540 9.135 1.970 9.345 ;
      RECT 3.110 9.135 3.540 9.345 ;
      RECT 4.200 9.135 4.490 9.345 ;
      RECT 0.295 9.160 0.810 9.320 ;
      RECT 4.200 9.160 4.715 9.320 ;
      RECT 0.125 9.530 0.385 9.990 ;
      RECT 0.945 9.530 1.205 9.990 ;
      RECT 1.455 9.530 1.715 9.990 ;
      RECT 1.505 9.530 1.665 11.760 ;
      RECT 1.965 9.530 2.225 9.990 ;
      RECT 2.015 9.530 2.175 10.380 ;
      RECT 2.475 9.530 2.735 9.990 ;
      RECT 3.295 9.530 3.555 9.990 ;
      RECT 3.345 9.530 3.505 11.280 ;
      RECT 3.805 9.530 4.065 9.990 ;
      RECT 4.625 9.530 4.885 9.990 ;
      RECT 0.105 9.610 0.405 9.910 ;
      RECT 4.605 9.610 4.905 9.910 ;
      RECT 1.950 9.655 2.240 9.865 ;
      RECT 2.015 10.220 2.905 10.380 ;
      RECT 0.945 10.750 1.205 10.910 ;
      RECT 0.995 10.750 1.155 13.450 ;
      RECT 1.455 10.750 1.715 10.910 ;
      RECT 3.295 10.750 3.555 10.910 ;
      RECT 3.805 10.750 4.065 10.910 ;
      RECT 3.855 10.750 4.015 13.450 ;
      RECT 3.155 11.120 3.505 11.280 ;
      RECT 1.455 11.600 1.715 11.760 ;
      RECT 0.000 11.950 5.010 12.250 ;
      RECT 1.455 12.440 1.715 12.600 ;
      RECT 1.505 12.440 1.665 14.670 ;
      RECT 3.155 12.920 3.505 13.080 ;
      RECT 3.345 12.920 3.505 14.670 ;
      RECT 0.945 13.290 1.205 13.450 ;
      RECT 1.455 13.290 1.715 13.450 ;
      RECT 3.295 13.290 3.555 13.450 ;
      RECT 3.805 13.290 4.065 13.450 ;
      RECT 2.015 13.820 2.905 13.980 ;
      RECT 2.015 13.820 2.175 14.670 ;
      RECT 0.125 14.210 0.385 14.670 ;
      RECT 0.945 14.210 1.205 14.670 ;
      RECT 0.995 14.210 1.155 16.590 ;
      RECT 1.455 14.210 1.715 14.670 ;
      RECT 1.965 14.210 2.225 14.670 ;
      RECT 2.475 14.210 2.735 14.670 ;
      RECT 2.525 14.210 2.685 16.590 ;
      RECT 3.295 14.210 3.555 14.670 ;
      RECT 3.805 14.210 4.065 14.670 ;
      RECT 3.855 14.210 4.015 16.590 ;
      RECT 4.625 14.210 4.885 14.670 ;
      RECT 0.105 14.290 0.405 14.590 ;
      RECT 4.605 14.290 4.905 14.590 ;
      RECT 1.950 14.335 2.240 14.545 ;
      RECT 0.520 14.855 0.810 15.065 ;
      RECT 1.540 14.855 1.970 15.065 ;
      RECT 3.110 14.855 3.540 15.065 ;
      RECT 4.200 14.855 4.490 15.065 ;
      RECT 0.295 14.880 0.810 15.040 ;
      RECT 4.200 14.880 4.715 15.040 ;
      RECT 0.000 15.250 5.010 15.550 ;
      RECT 0.520 15.735 0.810 15.945 ;
      RECT 1.540 15.735 1.970 15.945 ;
      RECT 3.110 15.735 3.540 15.945 ;
      RECT 4.200 15.735 4.490 15.945 ;
      RECT 0.295 15.760 0.810 15.920 ;
      RECT 4.200 15.760 4.715 15.920 ;
      RECT 0.125 16.130 0.385 16.590 ;
      RECT 0.945 16.130 1.205 16.590 ;
      RECT 1.455 16.130 1.715 16.590 ;
      RECT 1.505 16.130 1.665 18.360 ;
      RECT 1.965 16.130 2.225 16.590 ;
      RECT 2.015 16.130 2.175 16.980 ;
      RECT 2.475 16.130 2.735 16.590 ;
      RECT 3.295 16.130 3.555 16.590 ;
      RECT 3.345 16.130 3.505 17.880 ;
      RECT 3.805 16.130 4.065 16.590 ;
      RECT 4.625 16.130 4.885 16.590 ;
      RECT 0.105 16.210 0.405 16.510 ;
      RECT 4.605 16.210 4.905 16.510 ;
      RECT 1.950 16.255 2.240 16.465 ;
      RECT 2.015 16.820 2.905 16.980 ;
      RECT 0.945 17.350 1.205 17.510 ;
      RECT 0.995 17.350 1.155 20.050 ;
      RECT 1.455 17.350 1.715 17.510 ;
      RECT 3.295 17.350 3.555 17.510 ;
      RECT 3.805 17.350 4.065 17.510 ;
      RECT 3.855 17.350 4.015 20.050 ;
      RECT 3.155 17.720 3.505 17.880 ;
      RECT 1.455 18.200 1.715 18.360 ;
      RECT 0.000 18.550 5.010 18.850 ;
      RECT 1.455 19.040 1.715 19.200 ;
      RECT 1.505 19.040 1.665 21.270 ;
      RECT 3.155 19.520 3.505 19.680 ;
      RECT 3.345 19.520 3.505 21.270 ;
      RECT 0.945 19.890 1.205 20.050 ;
      RECT 1.455 19.890 1.715 20.050 ;
      RECT 3.295 19.890 3.555 20.050 ;
      RECT 3.805 19.890 4.065 20.050 ;
      RECT 2.015 20.420 2.905 20.580 ;
      RECT 2.015 20.420 2.175 21.270 ;
      RECT 0.125 20.810 0.385 21.270 ;
      RECT 0.945 20.810 1.205 21.270 ;
      RECT 0.995 20.810 1.155 23.190 ;
      RECT 1.455 20.810 1.715 21.270 ;
      RECT 1.965 20.810 2.225 21.270 ;
      RECT 2.475 20.810 2.735 21.270 ;
      RECT 2.525 20.810 2.685 23.190 ;
      RECT 3.295 20.810 3.555 21.270 ;
      RECT 3.805 20.810 4.065 21.270 ;
      RECT 3.855 20.810 4.015 23.190 ;
      RECT 4.625 20.810 4.885 21.270 ;
      RECT 0.105 20.890 0.405 21.190 ;
      RECT 4.605 20.890 4.905 21.190 ;
      RECT 1.950 20.935 2.240 21.145 ;
      RECT 0.520 21.455 0.810 21.665 ;
      RECT 1.540 21.455 1.970 21.665 ;
      RECT 3.110 21.455 3.540 21.665 ;
      RECT 4.200 21.455 4.490 21.665 ;
      RECT 0.295 21.480 0.810 21.640 ;
      RECT 4.200 21.480 4.715 21.640 ;
      RECT 0.000 21.850 5.010 22.150 ;
      RECT 0.520 22.335 0.810 22.545 ;
      RECT 1.540 22.335 1.970 22.545 ;
      RECT 3.110 22.335 3.540 22.545 ;
      RECT 4.200 22.335 4.490 22.545 ;
      RECT 0.295 22.360 0.810 22.520 ;
      RECT 4.200 22.360 4.715 22.520 ;
      RECT 0.125 22.730 0.385 23.190 ;
      RECT 0.945 22.730 1.205 23.190 ;
      RECT 1.455 22.730 1.715 23.190 ;
      RECT 1.505 22.730 1.665 24.960 ;
      RECT 1.965 22.730 2.225 23.190 ;
      RECT 2.015 22.730 2.175 23.580 ;
      RECT 2.475 22.730 2.735 23.190 ;
      RECT 3.295 22.730 3.555 23.190 ;
      RECT 3.345 22.730 3.505 24.480 ;
      RECT 3.805 22.730 4.065 23.190 ;
      RECT 4.625 22.730 4.885 23.190 ;
      RECT 0.105 22.810 0.405 23.110 ;
      RECT 4.605 22.810 4.905 23.110 ;
      RECT 1.950 22.855 2.240 23.065 ;
      RECT 2.015 23.420 2.905 23.580 ;
      RECT 0.945 23.950 1.205 24.110 ;
      RECT 0.995 23.950 1.155 26.650 ;
      RECT 1.455 23.950 1.715 24.110 ;
      RECT 3.295 23.950 3.555 24.110 ;
      RECT 3.805 23.950 4.065 24.110 ;
      RECT 3.855 23.950 4.015 26.650 ;
      RECT 3.155 24.320 3.505 24.480 ;
      RECT 1.455 24.800 1.715 24.960 ;
      RECT 0.000 25.150 5.010 25.450 ;
      RECT 1.455 25.640 1.715 25.800 ;
      RECT 1.505 25.640 1.665 27.870 ;
      RECT 3.155 26.120 3.505 26.280 ;
      RECT 3.345 26.120 3.505 27.870 ;
      RECT 0.945 26.490 1.205 26.650 ;
      RECT 1.455 26.490 1.715 26.650 ;
      RECT 3.295 26.490 3.555 26.650 ;
      RECT 3.805 26.490 4.065 26.650 ;
      RECT 2.015 27.020 2.905 27.180 ;
      RECT 2.015 27.020 2.175 27.870 ;
      RECT 0.125 27.410 0.385 27.870 ;
      RECT 0.945 27.410 1.205 27.870 ;
      RECT 0.995 27.410 1.155 29.790 ;
      RECT 1.455 27.410 1.715 27.870 ;
      RECT 1.965 27.410 2.225 27.870 ;
      RECT 2.475 27.410 2.735 27.870 ;
      RECT 2.525 27.410 2.685 29.790 ;
      RECT 3.295 27.410 3.555 27.870 ;
      RECT 3.805 27.410 4.065 27.870 ;
      RECT 3.855 27.410 4.015 29.790 ;
      RECT 4.625 27.410 4.885 27.870 ;
      RECT 0.105 27.490 0.405 27.790 ;
      RECT 4.605 27.490 4.905 27.790 ;
      RECT 1.950 27.535 2.240 27.745 ;
      RECT 0.520 28.055 0.810 28.265 ;
      RECT 1.540 28.055 1.970 28.265 ;
      RECT 3.110 28.055 3.540 28.265 ;
      RECT 4.200 28.055 4.490 28.265 ;
      RECT 0.295 28.080 0.810 28.240 ;
      RECT 4.200 28.080 4.715 28.240 ;
      RECT 0.000 28.450 5.010 28.750 ;
      RECT 0.520 28.935 0.810 29.145 ;
      RECT 1.540 28.935 1.970 29.145 ;
      RECT 3.110 28.935 3.540 29.145 ;
      RECT 4.200 28.935 4.490 29.145 ;
      RECT 0.295 28.960 0.810 29.120 ;
      RECT 4.200 28.960 4.715 29.120 ;
      RECT 0.125 29.330 0.385 29.790 ;
      RECT 0.945 29.330 1.205 29.790 ;
      RECT 1.455 29.330 1.715 29.790 ;
      RECT 1.505 29.330 1.665 31.560 ;
      RECT 1.965 29.330 2.225 29.790 ;
      RECT 2.015 29.330 2.175 30.180 ;
      RECT 2.475 29.330 2.735 29.790 ;
      RECT 3.295 29.330 3.555 29.790 ;
      RECT 3.345 29.330 3.505 31.080 ;
      RECT 3.805 29.330 4.065 29.790 ;
      RECT 4.625 29.330 4.885 29.790 ;
      RECT 0.105 29.410 0.405 29.710 ;
      RECT 4.605 29.410 4.905 29.710 ;
      RECT 1.950 29.455 2.240 29.665 ;
      RECT 2.015 30.020 2.905 30.180 ;
      RECT 0.945 30.550 1.205 30.710 ;
      RECT 0.995 30.550 1.155 33.250 ;
      RECT 1.455 30.550 1.715 30.710 ;
      RECT 3.295 30.550 3.555 30.710 ;
      RECT 3.805 30.550 4.065 30.710 ;
      RECT 3.855 30.550 4.015 33.250 ;
      RECT 3.155 30.920 3.505 31.080 ;
      RECT 1.455 31.400 1.715 31.560 ;
      RECT 0.000 31.750 5.010 32.050 ;
      RECT 1.455 32.240 1.715 32.400 ;
      RECT 1.505 32.240 1.665 34.470 ;
      RECT 3.155 32.720 3.505 32.880 ;
      RECT 3.345 32.720 3.505 34.470 ;
      RECT 0.945 33.090 1.205 33.250 ;
      RECT 1.455 33.090 1.715 33.250 ;
      RECT 3.295 33.090 3.555 33.250 ;
      RECT 3.805 33.090 4.065 33.250 ;
      RECT 2.015 33.620 2.905 33.780 ;
      RECT 2.015 33.620 2.175 34.470 ;
      RECT 0.125 34.010 0.385 34.470 ;
      RECT 0.945 34.010 1.205 34.470 ;
      RECT 0.995 34.010 1.155 36.390 ;
      RECT 1.455 34.010 1.715 34.470 ;
      RECT 1.965 34.010 2.225 34.470 ;
      RECT 2.475 34.010 2.735 34.470 ;
      RECT 2.525 34.010 2.685 36.390 ;
      RECT 3.295 34.010 3.555 34.470 ;
      RECT 3.805 34.010 4.065 34.470 ;
      RECT 3.855 34.010 4.015 36.390 ;
      RECT 4.625 34.010 4.885 34.470 ;
      RECT 0.105 34.090 0.405 34.390 ;
      RECT 4.605 34.090 4.905 34.390 ;
      RECT 1.950 34.135 2.240 34.345 ;
      RECT 0.520 34.655 0.810 34.865 ;
      RECT 1.540 34.655 1.970 34.865 ;
      RECT 3.110 34.655 3.540 34.865 ;
      RECT 4.200 34.655 4.490 34.865 ;
      RECT 0.295 34.680 0.810 34.840 ;
      RECT 4.200 34.680 4.715 34.840 ;
      RECT 0.000 35.050 5.010 35.350 ;
      RECT 0.520 35.535 0.810 35.745 ;
      RECT 1.540 35.535 1.970 35.745 ;
      RECT 3.110 35.535 3.540 35.745 ;
      RECT 4.200 35.535 4.490 35.745 ;
      RECT 0.295 35.560 0.810 35.720 ;
      RECT 4.200 35.560 4.715 35.720 ;
      RECT 0.125 35.930 0.385 36.390 ;
      RECT 0.945 35.930 1.205 36.390 ;
      RECT 1.455 35.930 1.715 36.390 ;
      RECT 1.505 35.930 1.665 38.160 ;
      RECT 1.965 35.930 2.225 36.390 ;
      RECT 2.015 35.930 2.175 36.780 ;
      RECT 2.475 35.930 2.735 36.390 ;
      RECT 3.295 35.930 3.555 36.390 ;
      RECT 3.345 35.930 3.505 37.680 ;
      RECT 3.805 35.930 4.065 36.390 ;
      RECT 4.625 35.930 4.885 36.390 ;
      RECT 0.105 36.010 0.405 36.310 ;
      RECT 4.605 36.010 4.905 36.310 ;
      RECT 1.950 36.055 2.240 36.265 ;
      RECT 2.015 36.620 2.905 36.780 ;
      RECT 0.945 37.150 1.205 37.310 ;
      RECT 0.995 37.150 1.155 39.850 ;
      RECT 1.455 37.150 1.715 37.310 ;
      RECT 3.295 37.150 3.555 37.310 ;
      RECT 3.805 37.150 4.065 37.310 ;
      RECT 3.855 37.150 4.015 39.850 ;
      RECT 3.155 37.520 3.505 37.680 ;
      RECT 1.455 38.000 1.715 38.160 ;
      RECT 0.000 38.350 5.010 38.650 ;
      RECT 1.455 38.840 1.715 39.000 ;
      RECT 1.505 38.840 1.665 41.070 ;
      RECT 3.155 39.320 3.505 39.480 ;
      RECT 3.345 39.320 3.505 41.070 ;
      RECT 0.945 39.690 1.205 39.850 ;
      RECT 1.455 39.690 1.715 39.850 ;
      RECT 3.295 39.690 3.555 39.850 ;
      RECT 3.805 39.690 4.065 39.850 ;
      RECT 2.015 40.220 2.905 40.380 ;
      RECT 2.015 40.220 2.175 41.070 ;
      RECT 0.125 40.610 0.385 41.070 ;
      RECT 0.945 40.610 1.205 41.070 ;
      RECT 0.995 40.610 1.155 42.990 ;
      RECT 1.455 40.610 1.715 41.070 ;
      RECT 1.965 40.610 2.225 41.070 ;
      RECT 2.475 40.610 2.735 41.070 ;
      RECT 2.525 40.610 2.685 42.990 ;
      RECT 3.295 40.610 3.555 41.070 ;
      RECT 3.805 40.610 4.065 41.070 ;
      RECT 3.855 40.610 4.015 42.990 ;
      RECT 4.625 40.610 4.885 41.070 ;
      RECT 0.105 40.690 0.405 40.990 ;
      RECT 4.605 40.690 4.905 40.990 ;
      RECT 1.950 40.735 2.240 40.945 ;
      RECT 0.520 41.255 0.810 41.465 ;
      RECT 1.540 41.255 1.970 41.465 ;
      RECT 3.110 41.255 3.540 41.465 ;
      RECT 4.200 41.255 4.490 41.465 ;
      RECT 0.295 41.280 0.810 41.440 ;
      RECT 4.200 41.280 4.715 41.440 ;
      RECT 0.000 41.650 5.010 41.950 ;
      RECT 0.520 42.135 0.810 42.345 ;
      RECT 1.540 42.135 1.970 42.345 ;
      RECT 3.110 42.135 3.540 42.345 ;
      RECT 4.200 42.135 4.490 42.345 ;
      RECT 0.295 42.160 0.810 42.320 ;
      RECT 4.200 42.160 4.715 42.320 ;
      RECT 0.125 42.530 0.385 42.990 ;
      RECT 0.945 42.530 1.205 42.990 ;
      RECT 1.455 42.530 1.715 42.990 ;
      RECT 1.505 42.530 1.665 44.760 ;
      RECT 1.965 42.530 2.225 42.990 ;
      RECT 2.015 42.530 2.175 43.380 ;
      RECT 2.475 42.530 2.735 42.990 ;
      RECT 3.295 42.530 3.555 42.990 ;
      RECT 3.345 42.530 3.505 44.280 ;
      RECT 3.805 42.530 4.065 42.990 ;
      RECT 4.625 42.530 4.885 42.990 ;
      RECT 0.105 42.610 0.405 42.910 ;
      RECT 4.605 42.610 4.905 42.910 ;
      RECT 1.950 42.655 2.240 42.865 ;
      RECT 2.015 43.220 2.905 43.380 ;
      RECT 0.945 43.750 1.205 43.910 ;
      RECT 0.995 43.750 1.155 46.450 ;
      RECT 1.455 43.750 1.715 43.910 ;
      RECT 3.295 43.750 3.555 43.910 ;
      RECT 3.805 43.750 4.065 43.910 ;
      RECT 3.855 43.750 4.015 46.450 ;
      RECT 3.155 44.120 3.505 44.280 ;
      RECT 1.455 44.600 1.715 44.760 ;
      RECT 0.000 44.950 5.010 45.250 ;
      RECT 1.455 45.440 1.715 45.600 ;
      RECT 1.505 45.440 1.665 47.670 ;
      RECT 3.155 45.920 3.505 46.080 ;
      RECT 3.345 45.920 3.505 47.670 ;
      RECT 0.945 46.290 1.205 46.450 ;
      RECT 1.455 46.290 1.715 46.450 ;
      RECT 3.295 46.290 3.555 46.450 ;
      RECT 3.805 46.290 4.065 46.450 ;
      RECT 2.015 46.820 2.905 46.980 ;
      RECT 2.015 46.820 2.175 47.670 ;
      RECT 0.125 47.210 0.385 47.670 ;
      RECT 0.945 47.210 1.205 47.670 ;
      RECT 0.995 47.210 1.155 49.590 ;
      RECT 1.455 47.210 1.715 47.670 ;
      RECT 1.965 47.210 2.225 47.670 ;
      RECT 2.475 47.210 2.735 47.670 ;
      RECT 2.525 47.210 2.685 49.590 ;
      RECT 3.295 47.210 3.555 47.670 ;
      RECT 3.805 47.210 4.065 47.670 ;
      RECT 3.855 47.210 4.015 49.590 ;
      RECT 4.625 47.210 4.885 47.670 ;
      RECT 0.105 47.290 0.405 47.590 ;
      RECT 4.605 47.290 4.905 47.590 ;
      RECT 1.950 47.335 2.240 47.545 ;
      RECT 0.520 47.855 0.810 48.065 ;
      RECT 1.540 47.855 1.970 48.065 ;
      RECT 3.110 47.855 3.540 48.065 ;
      RECT 4.200 47.855 4.490 48.065 ;
      RECT 0.295 47.880 0.810 48.040 ;
      RECT 4.200 47.880 4.715 48.040 ;
      RECT 0.000 48.250 5.010 48.550 ;
      RECT 0.520 48.735 0.810 48.945 ;
      RECT 1.540 48.735 1.970 48.945 ;
      RECT 3.110 48.735 3.540 48.945 ;
      RECT 4.200 48.735 4.490 48.945 ;
      RECT 0.295 48.760 0.810 48.920 ;
      RECT 4.200 48.760 4.715 48.920 ;
      RECT 0.125 49.130 0.385 49.590 ;
      RECT 0.945 49.130 1.205 49.590 ;
      RECT 1.455 49.130 1.715 49.590 ;
      RECT 1.505 49.130 1.665 51.360 ;
      RECT 1.965 49.130 2.225 49.590 ;
      RECT 2.015 49.130 2.175 49.980 ;
      RECT 2.475 49.130 2.735 49.590 ;
      RECT 3.295 49.130 3.555 49.590 ;
      RECT 3.345 49.130 3.505 50.880 ;
      RECT 3.805 49.130 4.065 49.590 ;
      RECT 4.625 49.130 4.885 49.590 ;
      RECT 0.105 49.210 0.405 49.510 ;
      RECT 4.605 49.210 4.905 49.510 ;
      RECT 1.950 49.255 2.240 49.465 ;
      RECT 2.015 49.820 2.905 49.980 ;
      RECT 0.945 50.350 1.205 50.510 ;
      RECT 0.995 50.350 1.155 53.050 ;
      RECT 1.455 50.350 1.715 50.510 ;
      RECT 3.295 50.350 3.555 50.510 ;
      RECT 3.805 50.350 4.065 50.510 ;
      RECT 3.855 50.350 4.015 53.050 ;
      RECT 3.155 50.720 3.505 50.880 ;
      RECT 1.455 51.200 1.715 51.360 ;
      RECT 0.000 51.550 5.010 51.850 ;
      RECT 1.455 52.040 1.715 52.200 ;
      RECT 1.505 52.040 1.665 54.270 ;
      RECT 3.155 52.520 3.505 52.680 ;
      RECT 3.345 52.520 3.505 54.270 ;
      RECT 0.945 52.890 1.205 53.050 ;
      RECT 1.455 52.890 1.715 53.050 ;
      RECT 3.295 52.890 3.555 53.050 ;
      RECT 3.805 52.890 4.065 53.050 ;
      RECT 2.015 53.420 2.905 53.580 ;
      RECT 2.015 53.420 2.175 54.270 ;
      RECT 0.125 53.810 0.385 54.270 ;
      RECT 0.945 53.810 1.205 54.270 ;
      RECT 0.995 53.810 1.155 56.190 ;
      RECT 1.455 53.810 1.715 54.270 ;
      RECT 1.965 53.810 2.225 54.270 ;
      RECT 2.475 53.810 2.735 54.270 ;
      RECT 2.525 53.810 2.685 56.190 ;
      RECT 3.295 53.810 3.555 54.270 ;
      RECT 3.805 53.810 4.065 54.270 ;
      RECT 3.855 53.810 4.015 56.190 ;
      RECT 4.625 53.810 4.885 54.270 ;
      RECT 0.105 53.890 0.405 54.190 ;
      RECT 4.605 53.890 4.905 54.190 ;
      RECT 1.950 53.935 2.240 54.145 ;
      RECT 0.520 54.455 0.810 54.665 ;
      RECT 1.540 54.455 1.970 54.665 ;
      RECT 3.110 54.455 3.540 54.665 ;
      RECT 4.200 54.455 4.490 54.665 ;
      RECT 0.295 54.480 0.810 54.640 ;
      RECT 4.200 54.480 4.715 54.640 ;
      RECT 0.000 54.850 5.010 55.150 ;
      RECT 0.520 55.335 0.810 55.545 ;
      RECT 1.540 55.335 1.970 55.545 ;
      RECT 3.110 55.335 3.540 55.545 ;
      RECT 4.200 55.335 4.490 55.545 ;
      RECT 0.295 55.360 0.810 55.520 ;
      RECT 4.200 55.360 4.715 55.520 ;
      RECT 0.125 55.730 0.385 56.190 ;
      RECT 0.945 55.730 1.205 56.190 ;
      RECT 1.455 55.730 1.715 56.190 ;
      RECT 1.505 55.730 1.665 57.960 ;
      RECT 1.965 55.730 2.225 56.190 ;
      RECT 2.015 55.730 2.175 56.580 ;
      RECT 2.475 55.730 2.735 56.190 ;
      RECT 3.295 55.730 3.555 56.190 ;
      RECT 3.345 55.730 3.505 57.480 ;
      RECT 3.805 55.730 4.065 56.190 ;
      RECT 4.625 55.730 4.885 56.190 ;
      RECT 0.105 55.810 0.405 56.110 ;
      RECT 4.605 55.810 4.905 56.110 ;
      RECT 1.950 55.855 2.240 56.065 ;
      RECT 2.015 56.420 2.905 56.580 ;
      RECT 0.945 56.950 1.205 57.110 ;
      RECT 0.995 56.950 1.155 59.650 ;
      RECT 1.455 56.950 1.715 57.110 ;
      RECT 3.295 56.950 3.555 57.110 ;
      RECT 3.805 56.950 4.065 57.110 ;
      RECT 3.855 56.950 4.015 59.650 ;
      RECT 3.155 57.320 3.505 57.480 ;
      RECT 1.455 57.800 1.715 57.960 ;
      RECT 0.000 58.150 5.010 58.450 ;
      RECT 1.455 58.640 1.715 58.800 ;
      RECT 1.505 58.640 1.665 60.870 ;
      RECT 3.155 59.120 3.505 59.280 ;
      RECT 3.345 59.120 3.505 60.870 ;
      RECT 0.945 59.490 1.205 59.650 ;
      RECT 1.455 59.490 1.715 59.650 ;
      RECT 3.295 59.490 3.555 59.650 ;
      RECT 3.805 59.490 4.065 59.650 ;
      RECT 2.015 60.020 2.905 60.180 ;
      RECT 2.015 60.020 2.175 60.870 ;
      RECT 0.125 60.410 0.385 60.870 ;
      RECT 0.945 60.410 1.205 60.870 ;
      RECT 0.995 60.410 1.155 61.750 ;
      RECT 1.455 60.410 1.715 60.870 ;
      RECT 1.965 60.410 2.225 60.870 ;
      RECT 2.475 60.410 2.735 60.870 ;
      RECT 2.525 60.410 2.685 61.750 ;
      RECT 3.295 60.410 3.555 60.870 ;
      RECT 3.805 60.410 4.065 60.870 ;
      RECT 3.855 60.410 4.015 61.750 ;
      RECT 4.625 60.410 4.885 60.870 ;
      RECT 0.105 60.490 0.405 60.790 ;
      RECT 4.605 60.490 4.905 60.790 ;
      RECT 1.950 60.535 2.240 60.745 ;
      RECT 0.520 61.055 0.810 61.265 ;
      RECT 1.540 61.055 1.970 61.265 ;
      RECT 3.110 61.055 3.540 61.265 ;
      RECT 4.200 61.055 4.490 61.265 ;
      RECT 0.295 61.080 0.810 61.240 ;
      RECT 4.200 61.080 4.715 61.240 ;
      RECT 0.000 61.450 5.010 61.750 ;
    LAYER Metal2 ;
      RECT 1.075 -0.145 1.275 61.600 ;
      RECT 1.500 -0.100 1.700 0.000 ;
      RECT 3.310 -0.100 3.510 0.000 ;
      RECT 3.730 0.000 3.930 61.745 ;
      RECT 1.500 0.200 1.700 6.110 ;
      RECT 3.310 0.200 3.510 6.110 ;
      RECT 0.665 0.585 0.865 0.875 ;
      RECT 4.145 0.585 4.345 0.875 ;
      RECT 0.155 0.630 0.865 0.830 ;
      RECT 0.155 0.630 0.355 61.600 ;
      RECT 4.145 0.630 4.855 0.830 ;
      RECT 4.655 0.630 4.855 61.600 ;
      RECT 0.565 1.615 0.765 2.340 ;
      RECT 4.245 1.615 4.445 2.340 ;
      RECT 2.015 1.810 2.215 8.315 ;
      RECT 2.795 1.810 2.995 8.315 ;
      RECT 1.995 8.800 2.195 58.300 ;
      RECT 1.585 9.090 1.785 9.810 ;
      RECT 3.155 9.090 3.355 9.810 ;
      RECT 0.565 9.095 0.765 10.225 ;
      RECT 4.245 9.095 4.445 10.645 ;
      RECT 4.245 13.555 4.445 15.105 ;
      RECT 0.565 13.975 0.765 15.105 ;
      RECT 1.585 14.390 1.785 15.110 ;
      RECT 3.155 14.390 3.355 15.110 ;
      RECT 1.585 15.690 1.785 16.410 ;
      RECT 3.155 15.690 3.355 16.410 ;
      RECT 0.565 15.695 0.765 16.825 ;
      RECT 4.245 15.695 4.445 17.245 ;
      RECT 4.245 20.155 4.445 21.705 ;
      RECT 0.565 20.575 0.765 21.705 ;
      RECT 1.585 20.990 1.785 21.710 ;
      RECT 3.155 20.990 3.355 21.710 ;
      RECT 1.585 22.290 1.785 23.010 ;
      RECT 3.155 22.290 3.355 23.010 ;
      RECT 0.565 22.295 0.765 23.425 ;
      RECT 4.245 22.295 4.445 23.845 ;
      RECT 4.245 26.755 4.445 28.305 ;
      RECT 0.565 27.175 0.765 28.305 ;
      RECT 1.585 27.590 1.785 28.310 ;
      RECT 3.155 27.590 3.355 28.310 ;
      RECT 1.585 28.890 1.785 29.610 ;
      RECT 3.155 28.890 3.355 29.610 ;
      RECT 0.565 28.895 0.765 30.025 ;
      RECT 4.245 28.895 4.445 30.445 ;
      RECT 4.245 33.355 4.445 34.905 ;
      RECT 0.565 33.775 0.765 34.905 ;
      RECT 1.585 34.190 1.785 34.910 ;
      RECT 3.155 34.190 3.355 34.910 ;
      RECT 1.585 35.490 1.785 36.210 ;
      RECT 3.155 35.490 3.355 36.210 ;
      RECT 0.565 35.495 0.765 36.625 ;
      RECT 4.245 35.495 4.445 37.045 ;
      RECT 4.245 39.955 4.445 41.505 ;
      RECT 0.565 40.375 0.765 41.505 ;
      RECT 1.585 40.790 1.785 41.510 ;
      RECT 3.155 40.790 3.355 41.510 ;
      RECT 1.585 42.090 1.785 42.810 ;
      RECT 3.155 42.090 3.355 42.810 ;
      RECT 0.565 42.095 0.765 43.225 ;
      RECT 4.245 42.095 4.445 43.645 ;
      RECT 4.245 46.555 4.445 48.105 ;
      RECT 0.565 46.975 0.765 48.105 ;
      RECT 1.585 47.390 1.785 48.110 ;
      RECT 3.155 47.390 3.355 48.110 ;
      RECT 1.585 48.690 1.785 49.410 ;
      RECT 3.155 48.690 3.355 49.410 ;
      RECT 0.565 48.695 0.765 49.825 ;
      RECT 4.245 48.695 4.445 50.245 ;
      RECT 4.245 53.155 4.445 54.705 ;
      RECT 0.565 53.575 0.765 54.705 ;
      RECT 1.585 53.990 1.785 54.710 ;
      RECT 3.155 53.990 3.355 54.710 ;
      RECT 1.585 55.290 1.785 56.010 ;
      RECT 3.155 55.290 3.355 56.010 ;
      RECT 0.565 55.295 0.765 56.425 ;
      RECT 4.245 55.295 4.445 56.845 ;
      RECT 4.245 59.755 4.445 61.305 ;
      RECT 0.565 60.175 0.765 61.305 ;
      RECT 1.585 60.590 1.785 61.310 ;
      RECT 3.155 60.590 3.355 61.310 ;
    LAYER Metal3 ;
      RECT 2.505 1.900 5.010 2.100 ;
  END
END lbl_ckccd

END LIBRARY
