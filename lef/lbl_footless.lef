VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lbl_footless
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lbl_footless 0 0 ;
  SIZE 5.010 BY 60.170 ;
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
        RECT 1.995 56.870 2.195 60.170 ;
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
        RECT 0.000 8.550 5.010 8.750 ;
    END
  END RS0_0
  PIN RS0_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 12.590 5.010 12.790 ;
    END
  END RS0_1
  PIN RS0_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 41.550 5.010 41.750 ;
    END
  END RS0_10
  PIN RS0_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 45.590 5.010 45.790 ;
    END
  END RS0_11
  PIN RS0_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 48.150 5.010 48.350 ;
    END
  END RS0_12
  PIN RS0_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.190 5.010 52.390 ;
    END
  END RS0_13
  PIN RS0_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 54.750 5.010 54.950 ;
    END
  END RS0_14
  PIN RS0_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 58.790 5.010 58.990 ;
    END
  END RS0_15
  PIN RS0_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 15.150 5.010 15.350 ;
    END
  END RS0_2
  PIN RS0_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 19.190 5.010 19.390 ;
    END
  END RS0_3
  PIN RS0_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 21.750 5.010 21.950 ;
    END
  END RS0_4
  PIN RS0_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 25.790 5.010 25.990 ;
    END
  END RS0_5
  PIN RS0_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 28.350 5.010 28.550 ;
    END
  END RS0_6
  PIN RS0_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 32.390 5.010 32.590 ;
    END
  END RS0_7
  PIN RS0_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.950 5.010 35.150 ;
    END
  END RS0_8
  PIN RS0_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 38.990 5.010 39.190 ;
    END
  END RS0_9
  PIN RS1_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 8.970 5.010 9.170 ;
    END
  END RS1_0
  PIN RS1_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 12.170 5.010 12.370 ;
    END
  END RS1_1
  PIN RS1_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 41.970 5.010 42.170 ;
    END
  END RS1_10
  PIN RS1_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 45.170 5.010 45.370 ;
    END
  END RS1_11
  PIN RS1_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 48.570 5.010 48.770 ;
    END
  END RS1_12
  PIN RS1_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 51.770 5.010 51.970 ;
    END
  END RS1_13
  PIN RS1_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 55.170 5.010 55.370 ;
    END
  END RS1_14
  PIN RS1_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 58.370 5.010 58.570 ;
    END
  END RS1_15
  PIN RS1_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 15.570 5.010 15.770 ;
    END
  END RS1_2
  PIN RS1_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 18.770 5.010 18.970 ;
    END
  END RS1_3
  PIN RS1_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 22.170 5.010 22.370 ;
    END
  END RS1_4
  PIN RS1_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 25.370 5.010 25.570 ;
    END
  END RS1_5
  PIN RS1_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 28.770 5.010 28.970 ;
    END
  END RS1_6
  PIN RS1_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 31.970 5.010 32.170 ;
    END
  END RS1_7
  PIN RS1_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 35.370 5.010 35.570 ;
    END
  END RS1_8
  PIN RS1_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 38.570 5.010 38.770 ;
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
        RECT 0.000 7.220 5.010 7.520 ;
    END
  END VSS
  PIN WWL_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 8.130 5.010 8.330 ;
    END
  END WWL_0
  PIN WWL_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 13.010 5.010 13.210 ;
    END
  END WWL_1
  PIN WWL_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 41.130 5.010 41.330 ;
    END
  END WWL_10
  PIN WWL_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.010 5.010 46.210 ;
    END
  END WWL_11
  PIN WWL_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 47.730 5.010 47.930 ;
    END
  END WWL_12
  PIN WWL_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.610 5.010 52.810 ;
    END
  END WWL_13
  PIN WWL_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 54.330 5.010 54.530 ;
    END
  END WWL_14
  PIN WWL_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 59.210 5.010 59.410 ;
    END
  END WWL_15
  PIN WWL_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 14.730 5.010 14.930 ;
    END
  END WWL_2
  PIN WWL_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 19.610 5.010 19.810 ;
    END
  END WWL_3
  PIN WWL_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 21.330 5.010 21.530 ;
    END
  END WWL_4
  PIN WWL_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 26.210 5.010 26.410 ;
    END
  END WWL_5
  PIN WWL_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 27.930 5.010 28.130 ;
    END
  END WWL_6
  PIN WWL_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 32.810 5.010 33.010 ;
    END
  END WWL_7
  PIN WWL_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.530 5.010 34.730 ;
    END
  END WWL_8
  PIN WWL_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 39.410 5.010 39.610 ;
    END
  END WWL_9
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.150 0.335 5.680 ;
      RECT 2.065 0.150 2.225 0.710 ;
      RECT 2.785 0.150 2.945 0.710 ;
      RECT 4.675 0.150 4.835 5.680 ;
      RECT 0.620 0.420 0.910 0.735 ;
      RECT 4.100 0.420 4.390 0.735 ;
      RECT 0.125 0.550 0.385 0.710 ;
      RECT 2.015 0.550 2.275 0.710 ;
      RECT 2.735 0.550 2.995 0.710 ;
      RECT 4.625 0.550 4.885 0.710 ;
      RECT 0.515 0.920 0.675 1.180 ;
      RECT 4.335 0.920 4.495 1.180 ;
      RECT 1.865 0.945 2.155 1.155 ;
      RECT 2.855 0.945 3.145 1.155 ;
      RECT 0.515 0.970 2.155 1.130 ;
      RECT 2.855 0.970 4.495 1.130 ;
      RECT 0.685 1.450 1.585 1.610 ;
      RECT 0.685 1.450 0.845 6.620 ;
      RECT 3.425 1.450 4.325 1.610 ;
      RECT 4.165 1.450 4.325 6.620 ;
      RECT 0.125 1.820 0.385 5.680 ;
      RECT 0.635 1.820 0.895 5.680 ;
      RECT 4.115 1.820 4.375 5.680 ;
      RECT 4.625 1.820 4.885 5.680 ;
      RECT 0.110 5.865 0.400 6.180 ;
      RECT 4.610 5.865 4.900 6.180 ;
      RECT 0.110 5.890 0.505 6.050 ;
      RECT 4.505 5.890 4.900 6.050 ;
      RECT 1.455 6.345 1.745 6.555 ;
      RECT 3.265 6.345 3.555 6.555 ;
      RECT 0.685 6.370 1.745 6.530 ;
      RECT 3.265 6.370 4.325 6.530 ;
      RECT 0.125 6.460 0.385 6.620 ;
      RECT 0.175 6.460 0.335 7.220 ;
      RECT 0.635 6.460 0.895 6.620 ;
      RECT 4.115 6.460 4.375 6.620 ;
      RECT 4.625 6.460 4.885 6.620 ;
      RECT 4.675 6.460 4.835 7.220 ;
      RECT 0.995 7.520 1.155 8.560 ;
      RECT 2.525 7.520 2.685 8.560 ;
      RECT 3.855 7.520 4.015 8.560 ;
      RECT 0.520 7.705 0.810 7.915 ;
      RECT 1.540 7.705 1.970 7.915 ;
      RECT 3.110 7.705 3.540 7.915 ;
      RECT 4.200 7.705 4.490 7.915 ;
      RECT 0.295 7.730 0.810 7.890 ;
      RECT 4.200 7.730 4.715 7.890 ;
      RECT 0.125 8.100 0.385 8.560 ;
      RECT 0.945 8.100 1.205 8.560 ;
      RECT 1.455 8.100 1.715 8.560 ;
      RECT 1.505 8.100 1.665 10.330 ;
      RECT 1.965 8.100 2.225 8.560 ;
      RECT 2.015 8.100 2.175 8.950 ;
      RECT 2.475 8.100 2.735 8.560 ;
      RECT 3.295 8.100 3.555 8.560 ;
      RECT 3.345 8.100 3.505 9.850 ;
      RECT 3.805 8.100 4.065 8.560 ;
      RECT 4.625 8.100 4.885 8.560 ;
      RECT 0.105 8.180 0.405 8.480 ;
      RECT 4.605 8.180 4.905 8.480 ;
      RECT 1.950 8.225 2.240 8.435 ;
      RECT 2.015 8.790 2.905 8.950 ;
      RECT 0.945 9.320 1.205 9.480 ;
      RECT 0.995 9.320 1.155 12.020 ;
      RECT 1.455 9.320 1.715 9.480 ;
      RECT 3.295 9.320 3.555 9.480 ;
      RECT 3.805 9.320 4.065 9.480 ;
      RECT 3.855 9.320 4.015 12.020 ;
      RECT 3.155 9.690 3.505 9.850 ;
      RECT 1.455 10.170 1.715 10.330 ;
      RECT 0.000 10.520 5.010 10.820 ;
      RECT 1.455 11.010 1.715 11.170 ;
      RECT 1.505 11.010 1.665 13.240 ;
      RECT 3.155 11.490 3.505 11.650 ;
      RECT 3.345 11.490 3.505 13.240 ;
      RECT 0.945 11.860 1.205 12.020 ;
      RECT 1.455 11.860 1.715 12.020 ;
      RECT 3.295 11.860 3.555 12.020 ;
      RECT 3.805 11.860 4.065 12.020 ;
      RECT 2.015 12.390 2.905 12.550 ;
      RECT 2.015 12.390 2.175 13.240 ;
      RECT 0.125 12.780 0.385 13.240 ;
      RECT 0.945 12.780 1.205 13.240 ;
      RECT 0.995 12.780 1.155 15.160 ;
      RECT 1.455 12.780 1.715 13.240 ;
      RECT 1.965 12.780 2.225 13.240 ;
      RECT 2.475 12.780 2.735 13.240 ;
      RECT 2.525 12.780 2.685 15.160 ;
      RECT 3.295 12.780 3.555 13.240 ;
      RECT 3.805 12.780 4.065 13.240 ;
      RECT 3.855 12.780 4.015 15.160 ;
      RECT 4.625 12.780 4.885 13.240 ;
      RECT 0.105 12.860 0.405 13.160 ;
      RECT 4.605 12.860 4.905 13.160 ;
      RECT 1.950 12.905 2.240 13.115 ;
      RECT 0.520 13.425 0.810 13.635 ;
      RECT 1.540 13.425 1.970 13.635 ;
      RECT 3.110 13.425 3.540 13.635 ;
      RECT 4.200 13.425 4.490 13.635 ;
      RECT 0.295 13.450 0.810 13.610 ;
      RECT 4.200 13.450 4.715 13.610 ;
      RECT 0.000 13.820 5.010 14.120 ;
      RECT 0.520 14.305 0.810 14.515 ;
      RECT 1.540 14.305 1.970 14.515 ;
      RECT 3.110 14.305 3.540 14.515 ;
      RECT 4.200 14.305 4.490 14.515 ;
      RECT 0.295 14.330 0.810 14.490 ;
      RECT 4.200 14.330 4.715 14.490 ;
      RECT 0.125 14.700 0.385 15.160 ;
      RECT 0.945 14.700 1.205 15.160 ;
      RECT 1.455 14.700 1.715 15.160 ;
      RECT 1.505 14.700 1.665 16.930 ;
      RECT 1.965 14.700 2.225 15.160 ;
      RECT 2.015 14.700 2.175 15.550 ;
      RECT 2.475 14.700 2.735 15.160 ;
      RECT 3.295 14.700 3.555 15.160 ;
      RECT 3.345 14.700 3.505 16.450 ;
      RECT 3.805 14.700 4.065 15.160 ;
      RECT 4.625 14.700 4.885 15.160 ;
      RECT 0.105 14.780 0.405 15.080 ;
      RECT 4.605 14.780 4.905 15.080 ;
      RECT 1.950 14.825 2.240 15.035 ;
      RECT 2.015 15.390 2.905 15.550 ;
      RECT 0.945 15.920 1.205 16.080 ;
      RECT 0.995 15.920 1.155 18.620 ;
      RECT 1.455 15.920 1.715 16.080 ;
      RECT 3.295 15.920 3.555 16.080 ;
      RECT 3.805 15.920 4.065 16.080 ;
      RECT 3.855 15.920 4.015 18.620 ;
      RECT 3.155 16.290 3.505 16.450 ;
      RECT 1.455 16.770 1.715 16.930 ;
      RECT 0.000 17.120 5.010 17.420 ;
      RECT 1.455 17.610 1.715 17.770 ;
      RECT 1.505 17.610 1.665 19.840 ;
      RECT 3.155 18.090 3.505 18.250 ;
      RECT 3.345 18.090 3.505 19.840 ;
      RECT 0.945 18.460 1.205 18.620 ;
      RECT 1.455 18.460 1.715 18.620 ;
      RECT 3.295 18.460 3.555 18.620 ;
      RECT 3.805 18.460 4.065 18.620 ;
      RECT 2.015 18.990 2.905 19.150 ;
      RECT 2.015 18.990 2.175 19.840 ;
      RECT 0.125 19.380 0.385 19.840 ;
      RECT 0.945 19.380 1.205 19.840 ;
      RECT 0.995 19.380 1.155 21.760 ;
      RECT 1.455 19.380 1.715 19.840 ;
      RECT 1.965 19.380 2.225 19.840 ;
      RECT 2.475 19.380 2.735 19.840 ;
      RECT 2.525 19.380 2.685 21.760 ;
      RECT 3.295 19.380 3.555 19.840 ;
      RECT 3.805 19.380 4.065 19.840 ;
      RECT 3.855 19.380 4.015 21.760 ;
      RECT 4.625 19.380 4.885 19.840 ;
      RECT 0.105 19.460 0.405 19.760 ;
      RECT 4.605 19.460 4.905 19.760 ;
      RECT 1.950 19.505 2.240 19.715 ;
      RECT 0.520 20.025 0.810 20.235 ;
      RECT 1.540 20.025 1.970 20.235 ;
      RECT 3.110 20.025 3.540 20.235 ;
      RECT 4.200 20.025 4.490 20.235 ;
      RECT 0.295 20.050 0.810 20.210 ;
      RECT 4.200 20.050 4.715 20.210 ;
      RECT 0.000 20.420 5.010 20.720 ;
      RECT 0.520 20.905 0.810 21.115 ;
      RECT 1.540 20.905 1.970 21.115 ;
      RECT 3.110 20.905 3.540 21.115 ;
      RECT 4.200 20.905 4.490 21.115 ;
      RECT 0.295 20.930 0.810 21.090 ;
      RECT 4.200 20.930 4.715 21.090 ;
      RECT 0.125 21.300 0.385 21.760 ;
      RECT 0.945 21.300 1.205 21.760 ;
      RECT 1.455 21.300 1.715 21.760 ;
      RECT 1.505 21.300 1.665 23.530 ;
      RECT 1.965 21.300 2.225 21.760 ;
      RECT 2.015 21.300 2.175 22.150 ;
      RECT 2.475 21.300 2.735 21.760 ;
      RECT 3.295 21.300 3.555 21.760 ;
      RECT 3.345 21.300 3.505 23.050 ;
      RECT 3.805 21.300 4.065 21.760 ;
      RECT 4.625 21.300 4.885 21.760 ;
      RECT 0.105 21.380 0.405 21.680 ;
      RECT 4.605 21.380 4.905 21.680 ;
      RECT 1.950 21.425 2.240 21.635 ;
      RECT 2.015 21.990 2.905 22.150 ;
      RECT 0.945 22.520 1.205 22.680 ;
      RECT 0.995 22.520 1.155 25.220 ;
      RECT 1.455 22.520 1.715 22.680 ;
      RECT 3.295 22.520 3.555 22.680 ;
      RECT 3.805 22.520 4.065 22.680 ;
      RECT 3.855 22.520 4.015 25.220 ;
      RECT 3.155 22.890 3.505 23.050 ;
      RECT 1.455 23.370 1.715 23.530 ;
      RECT 0.000 23.720 5.010 24.020 ;
      RECT 1.455 24.210 1.715 24.370 ;
      RECT 1.505 24.210 1.665 26.440 ;
      RECT 3.155 24.690 3.505 24.850 ;
      RECT 3.345 24.690 3.505 26.440 ;
      RECT 0.945 25.060 1.205 25.220 ;
      RECT 1.455 25.060 1.715 25.220 ;
      RECT 3.295 25.060 3.555 25.220 ;
      RECT 3.805 25.060 4.065 25.220 ;
      RECT 2.015 25.590 2.905 25.750 ;
      RECT 2.015 25.590 2.175 26.440 ;
      RECT 0.125 25.980 0.385 26.440 ;
      RECT 0.945 25.980 1.205 26.440 ;
      RECT 0.995 25.980 1.155 28.360 ;
      RECT 1.455 25.980 1.715 26.440 ;
      RECT 1.965 25.980 2.225 26.440 ;
      RECT 2.475 25.980 2.735 26.440 ;
      RECT 2.525 25.980 2.685 28.360 ;
      RECT 3.295 25.980 3.555 26.440 ;
      RECT 3.805 25.980 4.065 26.440 ;
      RECT 3.855 25.980 4.015 28.360 ;
      RECT 4.625 25.980 4.885 26.440 ;
      RECT 0.105 26.060 0.405 26.360 ;
      RECT 4.605 26.060 4.905 26.360 ;
      RECT 1.950 26.105 2.240 26.315 ;
      RECT 0.520 26.625 0.810 26.835 ;
      RECT 1.540 26.625 1.970 26.835 ;
      RECT 3.110 26.625 3.540 26.835 ;
      RECT 4.200 26.625 4.490 26.835 ;
      RECT 0.295 26.650 0.810 26.810 ;
      RECT 4.200 26.650 4.715 26.810 ;
      RECT 0.000 27.020 5.010 27.320 ;
      RECT 0.520 27.505 0.810 27.715 ;
      RECT 1.540 27.505 1.970 27.715 ;
      RECT 3.110 27.505 3.540 27.715 ;
      RECT 4.200 27.505 4.490 27.715 ;
      RECT 0.295 27.530 0.810 27.690 ;
      RECT 4.200 27.530 4.715 27.690 ;
      RECT 0.125 27.900 0.385 28.360 ;
      RECT 0.945 27.900 1.205 28.360 ;
      RECT 1.455 27.900 1.715 28.360 ;
      RECT 1.505 27.900 1.665 30.130 ;
      RECT 1.965 27.900 2.225 28.360 ;
      RECT 2.015 27.900 2.175 28.750 ;
      RECT 2.475 27.900 2.735 28.360 ;
      RECT 3.295 27.900 3.555 28.360 ;
      RECT 3.345 27.900 3.505 29.650 ;
      RECT 3.805 27.900 4.065 28.360 ;
      RECT 4.625 27.900 4.885 28.360 ;
      RECT 0.105 27.980 0.405 28.280 ;
      RECT 4.605 27.980 4.905 28.280 ;
      RECT 1.950 28.025 2.240 28.235 ;
      RECT 2.015 28.590 2.905 28.750 ;
      RECT 0.945 29.120 1.205 29.280 ;
      RECT 0.995 29.120 1.155 31.820 ;
      RECT 1.455 29.120 1.715 29.280 ;
      RECT 3.295 29.120 3.555 29.280 ;
      RECT 3.805 29.120 4.065 29.280 ;
      RECT 3.855 29.120 4.015 31.820 ;
      RECT 3.155 29.490 3.505 29.650 ;
      RECT 1.455 29.970 1.715 30.130 ;
      RECT 0.000 30.320 5.010 30.620 ;
      RECT 1.455 30.810 1.715 30.970 ;
      RECT 1.505 30.810 1.665 33.040 ;
      RECT 3.155 31.290 3.505 31.450 ;
      RECT 3.345 31.290 3.505 33.040 ;
      RECT 0.945 31.660 1.205 31.820 ;
      RECT 1.455 31.660 1.715 31.820 ;
      RECT 3.295 31.660 3.555 31.820 ;
      RECT 3.805 31.660 4.065 31.820 ;
      RECT 2.015 32.190 2.905 32.350 ;
      RECT 2.015 32.190 2.175 33.040 ;
      RECT 0.125 32.580 0.385 33.040 ;
      RECT 0.945 32.580 1.205 33.040 ;
      RECT 0.995 32.580 1.155 34.960 ;
      RECT 1.455 32.580 1.715 33.040 ;
      RECT 1.965 32.580 2.225 33.040 ;
      RECT 2.475 32.580 2.735 33.040 ;
      RECT 2.525 32.580 2.685 34.960 ;
      RECT 3.295 32.580 3.555 33.040 ;
      RECT 3.805 32.580 4.065 33.040 ;
      RECT 3.855 32.580 4.015 34.960 ;
      RECT 4.625 32.580 4.885 33.040 ;
      RECT 0.105 32.660 0.405 32.960 ;
      RECT 4.605 32.660 4.905 32.960 ;
      RECT 1.950 32.705 2.240 32.915 ;
      RECT 0.520 33.225 0.810 33.435 ;
      RECT 1.540 33.225 1.970 33.435 ;
      RECT 3.110 33.225 3.540 33.435 ;
      RECT 4.200 33.225 4.490 33.435 ;
      RECT 0.295 33.250 0.810 33.410 ;
      RECT 4.200 33.250 4.715 33.410 ;
      RECT 0.000 33.620 5.010 33.920 ;
      RECT 0.520 34.105 0.810 34.315 ;
      RECT 1.540 34.105 1.970 34.315 ;
      RECT 3.110 34.105 3.540 34.315 ;
      RECT 4.200 34.105 4.490 34.315 ;
      RECT 0.295 34.130 0.810 34.290 ;
      RECT 4.200 34.130 4.715 34.290 ;
      RECT 0.125 34.500 0.385 34.960 ;
      RECT 0.945 34.500 1.205 34.960 ;
      RECT 1.455 34.500 1.715 34.960 ;
      RECT 1.505 34.500 1.665 36.730 ;
      RECT 1.965 34.500 2.225 34.960 ;
      RECT 2.015 34.500 2.175 35.350 ;
      RECT 2.475 34.500 2.735 34.960 ;
      RECT 3.295 34.500 3.555 34.960 ;
      RECT 3.345 34.500 3.505 36.250 ;
      RECT 3.805 34.500 4.065 34.960 ;
      RECT 4.625 34.500 4.885 34.960 ;
      RECT 0.105 34.580 0.405 34.880 ;
      RECT 4.605 34.580 4.905 34.880 ;
      RECT 1.950 34.625 2.240 34.835 ;
      RECT 2.015 35.190 2.905 35.350 ;
      RECT 0.945 35.720 1.205 35.880 ;
      RECT 0.995 35.720 1.155 38.420 ;
      RECT 1.455 35.720 1.715 35.880 ;
      RECT 3.295 35.720 3.555 35.880 ;
      RECT 3.805 35.720 4.065 35.880 ;
      RECT 3.855 35.720 4.015 38.420 ;
      RECT 3.155 36.090 3.505 36.250 ;
      RECT 1.455 36.570 1.715 36.730 ;
      RECT 0.000 36.920 5.010 37.220 ;
      RECT 1.455 37.410 1.715 37.570 ;
      RECT 1.505 37.410 1.665 39.640 ;
      RECT 3.155 37.890 3.505 38.050 ;
      RECT 3.345 37.890 3.505 39.640 ;
      RECT 0.945 38.260 1.205 38.420 ;
      RECT 1.455 38.260 1.715 38.420 ;
      RECT 3.295 38.260 3.555 38.420 ;
      RECT 3.805 38.260 4.065 38.420 ;
      RECT 2.015 38.790 2.905 38.950 ;
      RECT 2.015 38.790 2.175 39.640 ;
      RECT 0.125 39.180 0.385 39.640 ;
      RECT 0.945 39.180 1.205 39.640 ;
      RECT 0.995 39.180 1.155 41.560 ;
      RECT 1.455 39.180 1.715 39.640 ;
      RECT 1.965 39.180 2.225 39.640 ;
      RECT 2.475 39.180 2.735 39.640 ;
      RECT 2.525 39.180 2.685 41.560 ;
      RECT 3.295 39.180 3.555 39.640 ;
      RECT 3.805 39.180 4.065 39.640 ;
      RECT 3.855 39.180 4.015 41.560 ;
      RECT 4.625 39.180 4.885 39.640 ;
      RECT 0.105 39.260 0.405 39.560 ;
      RECT 4.605 39.260 4.905 39.560 ;
      RECT 1.950 39.305 2.240 39.515 ;
      RECT 0.520 39.825 0.810 40.035 ;
      RECT 1.540 39.825 1.970 40.035 ;
      RECT 3.110 39.825 3.540 40.035 ;
      RECT 4.200 39.825 4.490 40.035 ;
      RECT 0.295 39.850 0.810 40.010 ;
      RECT 4.200 39.850 4.715 40.010 ;
      RECT 0.000 40.220 5.010 40.520 ;
      RECT 0.520 40.705 0.810 40.915 ;
      RECT 1.540 40.705 1.970 40.915 ;
      RECT 3.110 40.705 3.540 40.915 ;
      RECT 4.200 40.705 4.490 40.915 ;
      RECT 0.295 40.730 0.810 40.890 ;
      RECT 4.200 40.730 4.715 40.890 ;
      RECT 0.125 41.100 0.385 41.560 ;
      RECT 0.945 41.100 1.205 41.560 ;
      RECT 1.455 41.100 1.715 41.560 ;
      RECT 1.505 41.100 1.665 43.330 ;
      RECT 1.965 41.100 2.225 41.560 ;
      RECT 2.015 41.100 2.175 41.950 ;
      RECT 2.475 41.100 2.735 41.560 ;
      RECT 3.295 41.100 3.555 41.560 ;
      RECT 3.345 41.100 3.505 42.850 ;
      RECT 3.805 41.100 4.065 41.560 ;
      RECT 4.625 41.100 4.885 41.560 ;
      RECT 0.105 41.180 0.405 41.480 ;
      RECT 4.605 41.180 4.905 41.480 ;
      RECT 1.950 41.225 2.240 41.435 ;
      RECT 2.015 41.790 2.905 41.950 ;
      RECT 0.945 42.320 1.205 42.480 ;
      RECT 0.995 42.320 1.155 45.020 ;
      RECT 1.455 42.320 1.715 42.480 ;
      RECT 3.295 42.320 3.555 42.480 ;
      RECT 3.805 42.320 4.065 42.480 ;
      RECT 3.855 42.320 4.015 45.020 ;
      RECT 3.155 42.690 3.505 42.850 ;
      RECT 1.455 43.170 1.715 43.330 ;
      RECT 0.000 43.520 5.010 43.820 ;
      RECT 1.455 44.010 1.715 44.170 ;
      RECT 1.505 44.010 1.665 46.240 ;
      RECT 3.155 44.490 3.505 44.650 ;
      RECT 3.345 44.490 3.505 46.240 ;
      RECT 0.945 44.860 1.205 45.020 ;
      RECT 1.455 44.860 1.715 45.020 ;
      RECT 3.295 44.860 3.555 45.020 ;
      RECT 3.805 44.860 4.065 45.020 ;
      RECT 2.015 45.390 2.905 45.550 ;
      RECT 2.015 45.390 2.175 46.240 ;
      RECT 0.125 45.780 0.385 46.240 ;
      RECT 0.945 45.780 1.205 46.240 ;
      RECT 0.995 45.780 1.155 48.160 ;
      RECT 1.455 45.780 1.715 46.240 ;
      RECT 1.965 45.780 2.225 46.240 ;
      RECT 2.475 45.780 2.735 46.240 ;
      RECT 2.525 45.780 2.685 48.160 ;
      RECT 3.295 45.780 3.555 46.240 ;
      RECT 3.805 45.780 4.065 46.240 ;
      RECT 3.855 45.780 4.015 48.160 ;
      RECT 4.625 45.780 4.885 46.240 ;
      RECT 0.105 45.860 0.405 46.160 ;
      RECT 4.605 45.860 4.905 46.160 ;
      RECT 1.950 45.905 2.240 46.115 ;
      RECT 0.520 46.425 0.810 46.635 ;
      RECT 1.540 46.425 1.970 46.635 ;
      RECT 3.110 46.425 3.540 46.635 ;
      RECT 4.200 46.425 4.490 46.635 ;
      RECT 0.295 46.450 0.810 46.610 ;
      RECT 4.200 46.450 4.715 46.610 ;
      RECT 0.000 46.820 5.010 47.120 ;
      RECT 0.520 47.305 0.810 47.515 ;
      RECT 1.540 47.305 1.970 47.515 ;
      RECT 3.110 47.305 3.540 47.515 ;
      RECT 4.200 47.305 4.490 47.515 ;
      RECT 0.295 47.330 0.810 47.490 ;
      RECT 4.200 47.330 4.715 47.490 ;
      RECT 0.125 47.700 0.385 48.160 ;
      RECT 0.945 47.700 1.205 48.160 ;
      RECT 1.455 47.700 1.715 48.160 ;
      RECT 1.505 47.700 1.665 49.930 ;
      RECT 1.965 47.700 2.225 48.160 ;
      RECT 2.015 47.700 2.175 48.550 ;
      RECT 2.475 47.700 2.735 48.160 ;
      RECT 3.295 47.700 3.555 48.160 ;
      RECT 3.345 47.700 3.505 49.450 ;
      RECT 3.805 47.700 4.065 48.160 ;
      RECT 4.625 47.700 4.885 48.160 ;
      RECT 0.105 47.780 0.405 48.080 ;
      RECT 4.605 47.780 4.905 48.080 ;
      RECT 1.950 47.825 2.240 48.035 ;
      RECT 2.015 48.390 2.905 48.550 ;
      RECT 0.945 48.920 1.205 49.080 ;
      RECT 0.995 48.920 1.155 51.620 ;
      RECT 1.455 48.920 1.715 49.080 ;
      RECT 3.295 48.920 3.555 49.080 ;
      RECT 3.805 48.920 4.065 49.080 ;
      RECT 3.855 48.920 4.015 51.620 ;
      RECT 3.155 49.290 3.505 49.450 ;
      RECT 1.455 49.770 1.715 49.930 ;
      RECT 0.000 50.120 5.010 50.420 ;
      RECT 1.455 50.610 1.715 50.770 ;
      RECT 1.505 50.610 1.665 52.840 ;
      RECT 3.155 51.090 3.505 51.250 ;
      RECT 3.345 51.090 3.505 52.840 ;
      RECT 0.945 51.460 1.205 51.620 ;
      RECT 1.455 51.460 1.715 51.620 ;
      RECT 3.295 51.460 3.555 51.620 ;
      RECT 3.805 51.460 4.065 51.620 ;
      RECT 2.015 51.990 2.905 52.150 ;
      RECT 2.015 51.990 2.175 52.840 ;
      RECT 0.125 52.380 0.385 52.840 ;
      RECT 0.945 52.380 1.205 52.840 ;
      RECT 0.995 52.380 1.155 54.760 ;
      RECT 1.455 52.380 1.715 52.840 ;
      RECT 1.965 52.380 2.225 52.840 ;
      RECT 2.475 52.380 2.735 52.840 ;
      RECT 2.525 52.380 2.685 54.760 ;
      RECT 3.295 52.380 3.555 52.840 ;
      RECT 3.805 52.380 4.065 52.840 ;
      RECT 3.855 52.380 4.015 54.760 ;
      RECT 4.625 52.380 4.885 52.840 ;
      RECT 0.105 52.460 0.405 52.760 ;
      RECT 4.605 52.460 4.905 52.760 ;
      RECT 1.950 52.505 2.240 52.715 ;
      RECT 0.520 53.025 0.810 53.235 ;
      RECT 1.540 53.025 1.970 53.235 ;
      RECT 3.110 53.025 3.540 53.235 ;
      RECT 4.200 53.025 4.490 53.235 ;
      RECT 0.295 53.050 0.810 53.210 ;
      RECT 4.200 53.050 4.715 53.210 ;
      RECT 0.000 53.420 5.010 53.720 ;
      RECT 0.520 53.905 0.810 54.115 ;
      RECT 1.540 53.905 1.970 54.115 ;
      RECT 3.110 53.905 3.540 54.115 ;
      RECT 4.200 53.905 4.490 54.115 ;
      RECT 0.295 53.930 0.810 54.090 ;
      RECT 4.200 53.930 4.715 54.090 ;
      RECT 0.125 54.300 0.385 54.760 ;
      RECT 0.945 54.300 1.205 54.760 ;
      RECT 1.455 54.300 1.715 54.760 ;
      RECT 1.505 54.300 1.665 56.530 ;
      RECT 1.965 54.300 2.225 54.760 ;
      RECT 2.015 54.300 2.175 55.150 ;
      RECT 2.475 54.300 2.735 54.760 ;
      RECT 3.295 54.300 3.555 54.760 ;
      RECT 3.345 54.300 3.505 56.050 ;
      RECT 3.805 54.300 4.065 54.760 ;
      RECT 4.625 54.300 4.885 54.760 ;
      RECT 0.105 54.380 0.405 54.680 ;
      RECT 4.605 54.380 4.905 54.680 ;
      RECT 1.950 54.425 2.240 54.635 ;
      RECT 2.015 54.990 2.905 55.150 ;
      RECT 0.945 55.520 1.205 55.680 ;
      RECT 0.995 55.520 1.155 58.220 ;
      RECT 1.455 55.520 1.715 55.680 ;
      RECT 3.295 55.520 3.555 55.680 ;
      RECT 3.805 55.520 4.065 55.680 ;
      RECT 3.855 55.520 4.015 58.220 ;
      RECT 3.155 55.890 3.505 56.050 ;
      RECT 1.455 56.370 1.715 56.530 ;
      RECT 0.000 56.720 5.010 57.020 ;
      RECT 1.455 57.210 1.715 57.370 ;
      RECT 1.505 57.210 1.665 59.440 ;
      RECT 3.155 57.690 3.505 57.850 ;
      RECT 3.345 57.690 3.505 59.440 ;
      RECT 0.945 58.060 1.205 58.220 ;
      RECT 1.455 58.060 1.715 58.220 ;
      RECT 3.295 58.060 3.555 58.220 ;
      RECT 3.805 58.060 4.065 58.220 ;
      RECT 2.015 58.590 2.905 58.750 ;
      RECT 2.015 58.590 2.175 59.440 ;
      RECT 0.125 58.980 0.385 59.440 ;
      RECT 0.945 58.980 1.205 59.440 ;
      RECT 0.995 58.980 1.155 60.320 ;
      RECT 1.455 58.980 1.715 59.440 ;
      RECT 1.965 58.980 2.225 59.440 ;
      RECT 2.475 58.980 2.735 59.440 ;
      RECT 2.525 58.980 2.685 60.320 ;
      RECT 3.295 58.980 3.555 59.440 ;
      RECT 3.805 58.980 4.065 59.440 ;
      RECT 3.855 58.980 4.015 60.320 ;
      RECT 4.625 58.980 4.885 59.440 ;
      RECT 0.105 59.060 0.405 59.360 ;
      RECT 4.605 59.060 4.905 59.360 ;
      RECT 1.950 59.105 2.240 59.315 ;
      RECT 0.520 59.625 0.810 59.835 ;
      RECT 1.540 59.625 1.970 59.835 ;
      RECT 3.110 59.625 3.540 59.835 ;
      RECT 4.200 59.625 4.490 59.835 ;
      RECT 0.295 59.650 0.810 59.810 ;
      RECT 4.200 59.650 4.715 59.810 ;
      RECT 0.000 60.020 5.010 60.320 ;
    LAYER Metal2 ;
      RECT 1.075 -0.145 1.275 60.170 ;
      RECT 1.500 -0.100 1.700 0.000 ;
      RECT 3.310 -0.100 3.510 0.000 ;
      RECT 3.730 0.000 3.930 60.315 ;
      RECT 1.500 0.200 1.700 6.595 ;
      RECT 3.310 0.200 3.510 6.595 ;
      RECT 0.665 0.485 0.865 1.390 ;
      RECT 4.145 0.485 4.345 1.390 ;
      RECT 1.910 0.905 2.110 2.145 ;
      RECT 2.900 0.905 3.100 2.145 ;
      RECT 0.155 1.190 0.865 1.390 ;
      RECT 0.155 1.190 0.355 60.170 ;
      RECT 4.145 1.190 4.855 1.390 ;
      RECT 4.655 1.190 4.855 60.170 ;
      RECT 1.995 7.370 2.195 56.870 ;
      RECT 1.585 7.660 1.785 8.380 ;
      RECT 3.155 7.660 3.355 8.380 ;
      RECT 0.565 7.665 0.765 8.795 ;
      RECT 4.245 7.665 4.445 9.215 ;
      RECT 4.245 12.125 4.445 13.675 ;
      RECT 0.565 12.545 0.765 13.675 ;
      RECT 1.585 12.960 1.785 13.680 ;
      RECT 3.155 12.960 3.355 13.680 ;
      RECT 1.585 14.260 1.785 14.980 ;
      RECT 3.155 14.260 3.355 14.980 ;
      RECT 0.565 14.265 0.765 15.395 ;
      RECT 4.245 14.265 4.445 15.815 ;
      RECT 4.245 18.725 4.445 20.275 ;
      RECT 0.565 19.145 0.765 20.275 ;
      RECT 1.585 19.560 1.785 20.280 ;
      RECT 3.155 19.560 3.355 20.280 ;
      RECT 1.585 20.860 1.785 21.580 ;
      RECT 3.155 20.860 3.355 21.580 ;
      RECT 0.565 20.865 0.765 21.995 ;
      RECT 4.245 20.865 4.445 22.415 ;
      RECT 4.245 25.325 4.445 26.875 ;
      RECT 0.565 25.745 0.765 26.875 ;
      RECT 1.585 26.160 1.785 26.880 ;
      RECT 3.155 26.160 3.355 26.880 ;
      RECT 1.585 27.460 1.785 28.180 ;
      RECT 3.155 27.460 3.355 28.180 ;
      RECT 0.565 27.465 0.765 28.595 ;
      RECT 4.245 27.465 4.445 29.015 ;
      RECT 4.245 31.925 4.445 33.475 ;
      RECT 0.565 32.345 0.765 33.475 ;
      RECT 1.585 32.760 1.785 33.480 ;
      RECT 3.155 32.760 3.355 33.480 ;
      RECT 1.585 34.060 1.785 34.780 ;
      RECT 3.155 34.060 3.355 34.780 ;
      RECT 0.565 34.065 0.765 35.195 ;
      RECT 4.245 34.065 4.445 35.615 ;
      RECT 4.245 38.525 4.445 40.075 ;
      RECT 0.565 38.945 0.765 40.075 ;
      RECT 1.585 39.360 1.785 40.080 ;
      RECT 3.155 39.360 3.355 40.080 ;
      RECT 1.585 40.660 1.785 41.380 ;
      RECT 3.155 40.660 3.355 41.380 ;
      RECT 0.565 40.665 0.765 41.795 ;
      RECT 4.245 40.665 4.445 42.215 ;
      RECT 4.245 45.125 4.445 46.675 ;
      RECT 0.565 45.545 0.765 46.675 ;
      RECT 1.585 45.960 1.785 46.680 ;
      RECT 3.155 45.960 3.355 46.680 ;
      RECT 1.585 47.260 1.785 47.980 ;
      RECT 3.155 47.260 3.355 47.980 ;
      RECT 0.565 47.265 0.765 48.395 ;
      RECT 4.245 47.265 4.445 48.815 ;
      RECT 4.245 51.725 4.445 53.275 ;
      RECT 0.565 52.145 0.765 53.275 ;
      RECT 1.585 52.560 1.785 53.280 ;
      RECT 3.155 52.560 3.355 53.280 ;
      RECT 1.585 53.860 1.785 54.580 ;
      RECT 3.155 53.860 3.355 54.580 ;
      RECT 0.565 53.865 0.765 54.995 ;
      RECT 4.245 53.865 4.445 55.415 ;
      RECT 4.245 58.325 4.445 59.875 ;
      RECT 0.565 58.745 0.765 59.875 ;
      RECT 1.585 59.160 1.785 59.880 ;
      RECT 3.155 59.160 3.355 59.880 ;
    LAYER Metal3 ;
      RECT 2.505 1.900 5.010 2.100 ;
  END
END lbl_footless

END LIBRARY
