VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lbl_footless
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lbl_footless 0 0 ;
  SIZE 5.010 BY 60.470 ;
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
        RECT 1.995 57.170 2.195 60.470 ;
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
        RECT 0.000 8.850 5.010 9.050 ;
    END
  END RS0_0
  PIN RS0_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 12.890 5.010 13.090 ;
    END
  END RS0_1
  PIN RS0_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 41.850 5.010 42.050 ;
    END
  END RS0_10
  PIN RS0_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 45.890 5.010 46.090 ;
    END
  END RS0_11
  PIN RS0_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 48.450 5.010 48.650 ;
    END
  END RS0_12
  PIN RS0_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.490 5.010 52.690 ;
    END
  END RS0_13
  PIN RS0_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 55.050 5.010 55.250 ;
    END
  END RS0_14
  PIN RS0_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 59.090 5.010 59.290 ;
    END
  END RS0_15
  PIN RS0_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 15.450 5.010 15.650 ;
    END
  END RS0_2
  PIN RS0_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 19.490 5.010 19.690 ;
    END
  END RS0_3
  PIN RS0_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 22.050 5.010 22.250 ;
    END
  END RS0_4
  PIN RS0_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 26.090 5.010 26.290 ;
    END
  END RS0_5
  PIN RS0_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 28.650 5.010 28.850 ;
    END
  END RS0_6
  PIN RS0_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 32.690 5.010 32.890 ;
    END
  END RS0_7
  PIN RS0_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 35.250 5.010 35.450 ;
    END
  END RS0_8
  PIN RS0_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 39.290 5.010 39.490 ;
    END
  END RS0_9
  PIN RS1_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 9.270 5.010 9.470 ;
    END
  END RS1_0
  PIN RS1_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 12.470 5.010 12.670 ;
    END
  END RS1_1
  PIN RS1_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 42.270 5.010 42.470 ;
    END
  END RS1_10
  PIN RS1_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 45.470 5.010 45.670 ;
    END
  END RS1_11
  PIN RS1_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 48.870 5.010 49.070 ;
    END
  END RS1_12
  PIN RS1_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.070 5.010 52.270 ;
    END
  END RS1_13
  PIN RS1_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 55.470 5.010 55.670 ;
    END
  END RS1_14
  PIN RS1_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 58.670 5.010 58.870 ;
    END
  END RS1_15
  PIN RS1_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 15.870 5.010 16.070 ;
    END
  END RS1_2
  PIN RS1_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 19.070 5.010 19.270 ;
    END
  END RS1_3
  PIN RS1_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 22.470 5.010 22.670 ;
    END
  END RS1_4
  PIN RS1_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 25.670 5.010 25.870 ;
    END
  END RS1_5
  PIN RS1_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 29.070 5.010 29.270 ;
    END
  END RS1_6
  PIN RS1_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 32.270 5.010 32.470 ;
    END
  END RS1_7
  PIN RS1_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 35.670 5.010 35.870 ;
    END
  END RS1_8
  PIN RS1_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 38.870 5.010 39.070 ;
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
        RECT 0.000 7.520 5.010 7.820 ;
    END
  END VSS
  PIN WWL_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 8.430 5.010 8.630 ;
    END
  END WWL_0
  PIN WWL_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 13.310 5.010 13.510 ;
    END
  END WWL_1
  PIN WWL_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 41.430 5.010 41.630 ;
    END
  END WWL_10
  PIN WWL_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.310 5.010 46.510 ;
    END
  END WWL_11
  PIN WWL_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 48.030 5.010 48.230 ;
    END
  END WWL_12
  PIN WWL_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.910 5.010 53.110 ;
    END
  END WWL_13
  PIN WWL_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 54.630 5.010 54.830 ;
    END
  END WWL_14
  PIN WWL_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 59.510 5.010 59.710 ;
    END
  END WWL_15
  PIN WWL_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 15.030 5.010 15.230 ;
    END
  END WWL_2
  PIN WWL_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 19.910 5.010 20.110 ;
    END
  END WWL_3
  PIN WWL_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 21.630 5.010 21.830 ;
    END
  END WWL_4
  PIN WWL_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 26.510 5.010 26.710 ;
    END
  END WWL_5
  PIN WWL_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 28.230 5.010 28.430 ;
    END
  END WWL_6
  PIN WWL_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 33.110 5.010 33.310 ;
    END
  END WWL_7
  PIN WWL_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.830 5.010 35.030 ;
    END
  END WWL_8
  PIN WWL_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 39.710 5.010 39.910 ;
    END
  END WWL_9
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.150 0.335 5.980 ;
      RECT 2.065 0.150 2.225 0.710 ;
      RECT 2.785 0.150 2.945 0.710 ;
      RECT 4.675 0.150 4.835 5.980 ;
      RECT 0.620 0.420 0.910 0.735 ;
      RECT 4.100 0.420 4.390 0.735 ;
      RECT 0.125 0.550 0.385 0.710 ;
      RECT 2.015 0.550 2.275 0.710 ;
      RECT 2.735 0.550 2.995 0.710 ;
      RECT 4.625 0.550 4.885 0.710 ;
      RECT 0.515 1.220 0.675 1.480 ;
      RECT 4.335 1.220 4.495 1.480 ;
      RECT 1.865 1.245 2.155 1.455 ;
      RECT 2.855 1.245 3.145 1.455 ;
      RECT 0.515 1.270 2.155 1.430 ;
      RECT 2.855 1.270 4.495 1.430 ;
      RECT 0.685 1.750 1.585 1.910 ;
      RECT 0.685 1.750 0.845 6.920 ;
      RECT 3.425 1.750 4.325 1.910 ;
      RECT 4.165 1.750 4.325 6.920 ;
      RECT 0.125 2.120 0.385 5.980 ;
      RECT 0.635 2.120 0.895 5.980 ;
      RECT 4.115 2.120 4.375 5.980 ;
      RECT 4.625 2.120 4.885 5.980 ;
      RECT 0.110 6.165 0.400 6.480 ;
      RECT 4.610 6.165 4.900 6.480 ;
      RECT 0.110 6.190 0.505 6.350 ;
      RECT 4.505 6.190 4.900 6.350 ;
      RECT 1.455 6.645 1.745 6.855 ;
      RECT 3.265 6.645 3.555 6.855 ;
      RECT 0.685 6.670 1.745 6.830 ;
      RECT 3.265 6.670 4.325 6.830 ;
      RECT 0.125 6.760 0.385 6.920 ;
      RECT 0.175 6.760 0.335 7.520 ;
      RECT 0.635 6.760 0.895 6.920 ;
      RECT 4.115 6.760 4.375 6.920 ;
      RECT 4.625 6.760 4.885 6.920 ;
      RECT 4.675 6.760 4.835 7.520 ;
      RECT 0.995 7.820 1.155 8.860 ;
      RECT 2.525 7.820 2.685 8.860 ;
      RECT 3.855 7.820 4.015 8.860 ;
      RECT 0.520 8.005 0.810 8.215 ;
      RECT 1.540 8.005 1.970 8.215 ;
      RECT 3.110 8.005 3.540 8.215 ;
      RECT 4.200 8.005 4.490 8.215 ;
      RECT 0.295 8.030 0.810 8.190 ;
      RECT 4.200 8.030 4.715 8.190 ;
      RECT 0.125 8.400 0.385 8.860 ;
      RECT 0.945 8.400 1.205 8.860 ;
      RECT 1.455 8.400 1.715 8.860 ;
      RECT 1.505 8.400 1.665 10.630 ;
      RECT 1.965 8.400 2.225 8.860 ;
      RECT 2.015 8.400 2.175 9.250 ;
      RECT 2.475 8.400 2.735 8.860 ;
      RECT 3.295 8.400 3.555 8.860 ;
      RECT 3.345 8.400 3.505 10.150 ;
      RECT 3.805 8.400 4.065 8.860 ;
      RECT 4.625 8.400 4.885 8.860 ;
      RECT 0.105 8.480 0.405 8.780 ;
      RECT 4.605 8.480 4.905 8.780 ;
      RECT 1.950 8.525 2.240 8.735 ;
      RECT 2.015 9.090 2.905 9.250 ;
      RECT 0.945 9.620 1.205 9.780 ;
      RECT 0.995 9.620 1.155 12.320 ;
      RECT 1.455 9.620 1.715 9.780 ;
      RECT 3.295 9.620 3.555 9.780 ;
      RECT 3.805 9.620 4.065 9.780 ;
      RECT 3.855 9.620 4.015 12.320 ;
      RECT 3.155 9.990 3.505 10.150 ;
      RECT 1.455 10.470 1.715 10.630 ;
      RECT 0.000 10.820 5.010 11.120 ;
      RECT 1.455 11.310 1.715 11.470 ;
      RECT 1.505 11.310 1.665 13.540 ;
      RECT 3.155 11.790 3.505 11.950 ;
      RECT 3.345 11.790 3.505 13.540 ;
      RECT 0.945 12.160 1.205 12.320 ;
      RECT 1.455 12.160 1.715 12.320 ;
      RECT 3.295 12.160 3.555 12.320 ;
      RECT 3.805 12.160 4.065 12.320 ;
      RECT 2.015 12.690 2.905 12.850 ;
      RECT 2.015 12.690 2.175 13.540 ;
      RECT 0.125 13.080 0.385 13.540 ;
      RECT 0.945 13.080 1.205 13.540 ;
      RECT 0.995 13.080 1.155 15.460 ;
      RECT 1.455 13.080 1.715 13.540 ;
      RECT 1.965 13.080 2.225 13.540 ;
      RECT 2.475 13.080 2.735 13.540 ;
      RECT 2.525 13.080 2.685 15.460 ;
      RECT 3.295 13.080 3.555 13.540 ;
      RECT 3.805 13.080 4.065 13.540 ;
      RECT 3.855 13.080 4.015 15.460 ;
      RECT 4.625 13.080 4.885 13.540 ;
      RECT 0.105 13.160 0.405 13.460 ;
      RECT 4.605 13.160 4.905 13.460 ;
      RECT 1.950 13.205 2.240 13.415 ;
      RECT 0.520 13.725 0.810 13.935 ;
      RECT 1.540 13.725 1.970 13.935 ;
      RECT 3.110 13.725 3.540 13.935 ;
      RECT 4.200 13.725 4.490 13.935 ;
      RECT 0.295 13.750 0.810 13.910 ;
      RECT 4.200 13.750 4.715 13.910 ;
      RECT 0.000 14.120 5.010 14.420 ;
      RECT 0.520 14.605 0.810 14.815 ;
      RECT 1.540 14.605 1.970 14.815 ;
      RECT 3.110 14.605 3.540 14.815 ;
      RECT 4.200 14.605 4.490 14.815 ;
      RECT 0.295 14.630 0.810 14.790 ;
      RECT 4.200 14.630 4.715 14.790 ;
      RECT 0.125 15.000 0.385 15.460 ;
      RECT 0.945 15.000 1.205 15.460 ;
      RECT 1.455 15.000 1.715 15.460 ;
      RECT 1.505 15.000 1.665 17.230 ;
      RECT 1.965 15.000 2.225 15.460 ;
      RECT 2.015 15.000 2.175 15.850 ;
      RECT 2.475 15.000 2.735 15.460 ;
      RECT 3.295 15.000 3.555 15.460 ;
      RECT 3.345 15.000 3.505 16.750 ;
      RECT 3.805 15.000 4.065 15.460 ;
      RECT 4.625 15.000 4.885 15.460 ;
      RECT 0.105 15.080 0.405 15.380 ;
      RECT 4.605 15.080 4.905 15.380 ;
      RECT 1.950 15.125 2.240 15.335 ;
      RECT 2.015 15.690 2.905 15.850 ;
      RECT 0.945 16.220 1.205 16.380 ;
      RECT 0.995 16.220 1.155 18.920 ;
      RECT 1.455 16.220 1.715 16.380 ;
      RECT 3.295 16.220 3.555 16.380 ;
      RECT 3.805 16.220 4.065 16.380 ;
      RECT 3.855 16.220 4.015 18.920 ;
      RECT 3.155 16.590 3.505 16.750 ;
      RECT 1.455 17.070 1.715 17.230 ;
      RECT 0.000 17.420 5.010 17.720 ;
      RECT 1.455 17.910 1.715 18.070 ;
      RECT 1.505 17.910 1.665 20.140 ;
      RECT 3.155 18.390 3.505 18.550 ;
      RECT 3.345 18.390 3.505 20.140 ;
      RECT 0.945 18.760 1.205 18.920 ;
      RECT 1.455 18.760 1.715 18.920 ;
      RECT 3.295 18.760 3.555 18.920 ;
      RECT 3.805 18.760 4.065 18.920 ;
      RECT 2.015 19.290 2.905 19.450 ;
      RECT 2.015 19.290 2.175 20.140 ;
      RECT 0.125 19.680 0.385 20.140 ;
      RECT 0.945 19.680 1.205 20.140 ;
      RECT 0.995 19.680 1.155 22.060 ;
      RECT 1.455 19.680 1.715 20.140 ;
      RECT 1.965 19.680 2.225 20.140 ;
      RECT 2.475 19.680 2.735 20.140 ;
      RECT 2.525 19.680 2.685 22.060 ;
      RECT 3.295 19.680 3.555 20.140 ;
      RECT 3.805 19.680 4.065 20.140 ;
      RECT 3.855 19.680 4.015 22.060 ;
      RECT 4.625 19.680 4.885 20.140 ;
      RECT 0.105 19.760 0.405 20.060 ;
      RECT 4.605 19.760 4.905 20.060 ;
      RECT 1.950 19.805 2.240 20.015 ;
      RECT 0.520 20.325 0.810 20.535 ;
      RECT 1.540 20.325 1.970 20.535 ;
      RECT 3.110 20.325 3.540 20.535 ;
      RECT 4.200 20.325 4.490 20.535 ;
      RECT 0.295 20.350 0.810 20.510 ;
      RECT 4.200 20.350 4.715 20.510 ;
      RECT 0.000 20.720 5.010 21.020 ;
      RECT 0.520 21.205 0.810 21.415 ;
      RECT 1.540 21.205 1.970 21.415 ;
      RECT 3.110 21.205 3.540 21.415 ;
      RECT 4.200 21.205 4.490 21.415 ;
      RECT 0.295 21.230 0.810 21.390 ;
      RECT 4.200 21.230 4.715 21.390 ;
      RECT 0.125 21.600 0.385 22.060 ;
      RECT 0.945 21.600 1.205 22.060 ;
      RECT 1.455 21.600 1.715 22.060 ;
      RECT 1.505 21.600 1.665 23.830 ;
      RECT 1.965 21.600 2.225 22.060 ;
      RECT 2.015 21.600 2.175 22.450 ;
      RECT 2.475 21.600 2.735 22.060 ;
      RECT 3.295 21.600 3.555 22.060 ;
      RECT 3.345 21.600 3.505 23.350 ;
      RECT 3.805 21.600 4.065 22.060 ;
      RECT 4.625 21.600 4.885 22.060 ;
      RECT 0.105 21.680 0.405 21.980 ;
      RECT 4.605 21.680 4.905 21.980 ;
      RECT 1.950 21.725 2.240 21.935 ;
      RECT 2.015 22.290 2.905 22.450 ;
      RECT 0.945 22.820 1.205 22.980 ;
      RECT 0.995 22.820 1.155 25.520 ;
      RECT 1.455 22.820 1.715 22.980 ;
      RECT 3.295 22.820 3.555 22.980 ;
      RECT 3.805 22.820 4.065 22.980 ;
      RECT 3.855 22.820 4.015 25.520 ;
      RECT 3.155 23.190 3.505 23.350 ;
      RECT 1.455 23.670 1.715 23.830 ;
      RECT 0.000 24.020 5.010 24.320 ;
      RECT 1.455 24.510 1.715 24.670 ;
      RECT 1.505 24.510 1.665 26.740 ;
      RECT 3.155 24.990 3.505 25.150 ;
      RECT 3.345 24.990 3.505 26.740 ;
      RECT 0.945 25.360 1.205 25.520 ;
      RECT 1.455 25.360 1.715 25.520 ;
      RECT 3.295 25.360 3.555 25.520 ;
      RECT 3.805 25.360 4.065 25.520 ;
      RECT 2.015 25.890 2.905 26.050 ;
      RECT 2.015 25.890 2.175 26.740 ;
      RECT 0.125 26.280 0.385 26.740 ;
      RECT 0.945 26.280 1.205 26.740 ;
      RECT 0.995 26.280 1.155 28.660 ;
      RECT 1.455 26.280 1.715 26.740 ;
      RECT 1.965 26.280 2.225 26.740 ;
      RECT 2.475 26.280 2.735 26.740 ;
      RECT 2.525 26.280 2.685 28.660 ;
      RECT 3.295 26.280 3.555 26.740 ;
      RECT 3.805 26.280 4.065 26.740 ;
      RECT 3.855 26.280 4.015 28.660 ;
      RECT 4.625 26.280 4.885 26.740 ;
      RECT 0.105 26.360 0.405 26.660 ;
      RECT 4.605 26.360 4.905 26.660 ;
      RECT 1.950 26.405 2.240 26.615 ;
      RECT 0.520 26.925 0.810 27.135 ;
      RECT 1.540 26.925 1.970 27.135 ;
      RECT 3.110 26.925 3.540 27.135 ;
      RECT 4.200 26.925 4.490 27.135 ;
      RECT 0.295 26.950 0.810 27.110 ;
      RECT 4.200 26.950 4.715 27.110 ;
      RECT 0.000 27.320 5.010 27.620 ;
      RECT 0.520 27.805 0.810 28.015 ;
      RECT 1.540 27.805 1.970 28.015 ;
      RECT 3.110 27.805 3.540 28.015 ;
      RECT 4.200 27.805 4.490 28.015 ;
      RECT 0.295 27.830 0.810 27.990 ;
      RECT 4.200 27.830 4.715 27.990 ;
      RECT 0.125 28.200 0.385 28.660 ;
      RECT 0.945 28.200 1.205 28.660 ;
      RECT 1.455 28.200 1.715 28.660 ;
      RECT 1.505 28.200 1.665 30.430 ;
      RECT 1.965 28.200 2.225 28.660 ;
      RECT 2.015 28.200 2.175 29.050 ;
      RECT 2.475 28.200 2.735 28.660 ;
      RECT 3.295 28.200 3.555 28.660 ;
      RECT 3.345 28.200 3.505 29.950 ;
      RECT 3.805 28.200 4.065 28.660 ;
      RECT 4.625 28.200 4.885 28.660 ;
      RECT 0.105 28.280 0.405 28.580 ;
      RECT 4.605 28.280 4.905 28.580 ;
      RECT 1.950 28.325 2.240 28.535 ;
      RECT 2.015 28.890 2.905 29.050 ;
      RECT 0.945 29.420 1.205 29.580 ;
      RECT 0.995 29.420 1.155 32.120 ;
      RECT 1.455 29.420 1.715 29.580 ;
      RECT 3.295 29.420 3.555 29.580 ;
      RECT 3.805 29.420 4.065 29.580 ;
      RECT 3.855 29.420 4.015 32.120 ;
      RECT 3.155 29.790 3.505 29.950 ;
      RECT 1.455 30.270 1.715 30.430 ;
      RECT 0.000 30.620 5.010 30.920 ;
      RECT 1.455 31.110 1.715 31.270 ;
      RECT 1.505 31.110 1.665 33.340 ;
      RECT 3.155 31.590 3.505 31.750 ;
      RECT 3.345 31.590 3.505 33.340 ;
      RECT 0.945 31.960 1.205 32.120 ;
      RECT 1.455 31.960 1.715 32.120 ;
      RECT 3.295 31.960 3.555 32.120 ;
      RECT 3.805 31.960 4.065 32.120 ;
      RECT 2.015 32.490 2.905 32.650 ;
      RECT 2.015 32.490 2.175 33.340 ;
      RECT 0.125 32.880 0.385 33.340 ;
      RECT 0.945 32.880 1.205 33.340 ;
      RECT 0.995 32.880 1.155 35.260 ;
      RECT 1.455 32.880 1.715 33.340 ;
      RECT 1.965 32.880 2.225 33.340 ;
      RECT 2.475 32.880 2.735 33.340 ;
      RECT 2.525 32.880 2.685 35.260 ;
      RECT 3.295 32.880 3.555 33.340 ;
      RECT 3.805 32.880 4.065 33.340 ;
      RECT 3.855 32.880 4.015 35.260 ;
      RECT 4.625 32.880 4.885 33.340 ;
      RECT 0.105 32.960 0.405 33.260 ;
      RECT 4.605 32.960 4.905 33.260 ;
      RECT 1.950 33.005 2.240 33.215 ;
      RECT 0.520 33.525 0.810 33.735 ;
      RECT 1.540 33.525 1.970 33.735 ;
      RECT 3.110 33.525 3.540 33.735 ;
      RECT 4.200 33.525 4.490 33.735 ;
      RECT 0.295 33.550 0.810 33.710 ;
      RECT 4.200 33.550 4.715 33.710 ;
      RECT 0.000 33.920 5.010 34.220 ;
      RECT 0.520 34.405 0.810 34.615 ;
      RECT 1.540 34.405 1.970 34.615 ;
      RECT 3.110 34.405 3.540 34.615 ;
      RECT 4.200 34.405 4.490 34.615 ;
      RECT 0.295 34.430 0.810 34.590 ;
      RECT 4.200 34.430 4.715 34.590 ;
      RECT 0.125 34.800 0.385 35.260 ;
      RECT 0.945 34.800 1.205 35.260 ;
      RECT 1.455 34.800 1.715 35.260 ;
      RECT 1.505 34.800 1.665 37.030 ;
      RECT 1.965 34.800 2.225 35.260 ;
      RECT 2.015 34.800 2.175 35.650 ;
      RECT 2.475 34.800 2.735 35.260 ;
      RECT 3.295 34.800 3.555 35.260 ;
      RECT 3.345 34.800 3.505 36.550 ;
      RECT 3.805 34.800 4.065 35.260 ;
      RECT 4.625 34.800 4.885 35.260 ;
      RECT 0.105 34.880 0.405 35.180 ;
      RECT 4.605 34.880 4.905 35.180 ;
      RECT 1.950 34.925 2.240 35.135 ;
      RECT 2.015 35.490 2.905 35.650 ;
      RECT 0.945 36.020 1.205 36.180 ;
      RECT 0.995 36.020 1.155 38.720 ;
      RECT 1.455 36.020 1.715 36.180 ;
      RECT 3.295 36.020 3.555 36.180 ;
      RECT 3.805 36.020 4.065 36.180 ;
      RECT 3.855 36.020 4.015 38.720 ;
      RECT 3.155 36.390 3.505 36.550 ;
      RECT 1.455 36.870 1.715 37.030 ;
      RECT 0.000 37.220 5.010 37.520 ;
      RECT 1.455 37.710 1.715 37.870 ;
      RECT 1.505 37.710 1.665 39.940 ;
      RECT 3.155 38.190 3.505 38.350 ;
      RECT 3.345 38.190 3.505 39.940 ;
      RECT 0.945 38.560 1.205 38.720 ;
      RECT 1.455 38.560 1.715 38.720 ;
      RECT 3.295 38.560 3.555 38.720 ;
      RECT 3.805 38.560 4.065 38.720 ;
      RECT 2.015 39.090 2.905 39.250 ;
      RECT 2.015 39.090 2.175 39.940 ;
      RECT 0.125 39.480 0.385 39.940 ;
      RECT 0.945 39.480 1.205 39.940 ;
      RECT 0.995 39.480 1.155 41.860 ;
      RECT 1.455 39.480 1.715 39.940 ;
      RECT 1.965 39.480 2.225 39.940 ;
      RECT 2.475 39.480 2.735 39.940 ;
      RECT 2.525 39.480 2.685 41.860 ;
      RECT 3.295 39.480 3.555 39.940 ;
      RECT 3.805 39.480 4.065 39.940 ;
      RECT 3.855 39.480 4.015 41.860 ;
      RECT 4.625 39.480 4.885 39.940 ;
      RECT 0.105 39.560 0.405 39.860 ;
      RECT 4.605 39.560 4.905 39.860 ;
      RECT 1.950 39.605 2.240 39.815 ;
      RECT 0.520 40.125 0.810 40.335 ;
      RECT 1.540 40.125 1.970 40.335 ;
      RECT 3.110 40.125 3.540 40.335 ;
      RECT 4.200 40.125 4.490 40.335 ;
      RECT 0.295 40.150 0.810 40.310 ;
      RECT 4.200 40.150 4.715 40.310 ;
      RECT 0.000 40.520 5.010 40.820 ;
      RECT 0.520 41.005 0.810 41.215 ;
      RECT 1.540 41.005 1.970 41.215 ;
      RECT 3.110 41.005 3.540 41.215 ;
      RECT 4.200 41.005 4.490 41.215 ;
      RECT 0.295 41.030 0.810 41.190 ;
      RECT 4.200 41.030 4.715 41.190 ;
      RECT 0.125 41.400 0.385 41.860 ;
      RECT 0.945 41.400 1.205 41.860 ;
      RECT 1.455 41.400 1.715 41.860 ;
      RECT 1.505 41.400 1.665 43.630 ;
      RECT 1.965 41.400 2.225 41.860 ;
      RECT 2.015 41.400 2.175 42.250 ;
      RECT 2.475 41.400 2.735 41.860 ;
      RECT 3.295 41.400 3.555 41.860 ;
      RECT 3.345 41.400 3.505 43.150 ;
      RECT 3.805 41.400 4.065 41.860 ;
      RECT 4.625 41.400 4.885 41.860 ;
      RECT 0.105 41.480 0.405 41.780 ;
      RECT 4.605 41.480 4.905 41.780 ;
      RECT 1.950 41.525 2.240 41.735 ;
      RECT 2.015 42.090 2.905 42.250 ;
      RECT 0.945 42.620 1.205 42.780 ;
      RECT 0.995 42.620 1.155 45.320 ;
      RECT 1.455 42.620 1.715 42.780 ;
      RECT 3.295 42.620 3.555 42.780 ;
      RECT 3.805 42.620 4.065 42.780 ;
      RECT 3.855 42.620 4.015 45.320 ;
      RECT 3.155 42.990 3.505 43.150 ;
      RECT 1.455 43.470 1.715 43.630 ;
      RECT 0.000 43.820 5.010 44.120 ;
      RECT 1.455 44.310 1.715 44.470 ;
      RECT 1.505 44.310 1.665 46.540 ;
      RECT 3.155 44.790 3.505 44.950 ;
      RECT 3.345 44.790 3.505 46.540 ;
      RECT 0.945 45.160 1.205 45.320 ;
      RECT 1.455 45.160 1.715 45.320 ;
      RECT 3.295 45.160 3.555 45.320 ;
      RECT 3.805 45.160 4.065 45.320 ;
      RECT 2.015 45.690 2.905 45.850 ;
      RECT 2.015 45.690 2.175 46.540 ;
      RECT 0.125 46.080 0.385 46.540 ;
      RECT 0.945 46.080 1.205 46.540 ;
      RECT 0.995 46.080 1.155 48.460 ;
      RECT 1.455 46.080 1.715 46.540 ;
      RECT 1.965 46.080 2.225 46.540 ;
      RECT 2.475 46.080 2.735 46.540 ;
      RECT 2.525 46.080 2.685 48.460 ;
      RECT 3.295 46.080 3.555 46.540 ;
      RECT 3.805 46.080 4.065 46.540 ;
      RECT 3.855 46.080 4.015 48.460 ;
      RECT 4.625 46.080 4.885 46.540 ;
      RECT 0.105 46.160 0.405 46.460 ;
      RECT 4.605 46.160 4.905 46.460 ;
      RECT 1.950 46.205 2.240 46.415 ;
      RECT 0.520 46.725 0.810 46.935 ;
      RECT 1.540 46.725 1.970 46.935 ;
      RECT 3.110 46.725 3.540 46.935 ;
      RECT 4.200 46.725 4.490 46.935 ;
      RECT 0.295 46.750 0.810 46.910 ;
      RECT 4.200 46.750 4.715 46.910 ;
      RECT 0.000 47.120 5.010 47.420 ;
      RECT 0.520 47.605 0.810 47.815 ;
      RECT 1.540 47.605 1.970 47.815 ;
      RECT 3.110 47.605 3.540 47.815 ;
      RECT 4.200 47.605 4.490 47.815 ;
      RECT 0.295 47.630 0.810 47.790 ;
      RECT 4.200 47.630 4.715 47.790 ;
      RECT 0.125 48.000 0.385 48.460 ;
      RECT 0.945 48.000 1.205 48.460 ;
      RECT 1.455 48.000 1.715 48.460 ;
      RECT 1.505 48.000 1.665 50.230 ;
      RECT 1.965 48.000 2.225 48.460 ;
      RECT 2.015 48.000 2.175 48.850 ;
      RECT 2.475 48.000 2.735 48.460 ;
      RECT 3.295 48.000 3.555 48.460 ;
      RECT 3.345 48.000 3.505 49.750 ;
      RECT 3.805 48.000 4.065 48.460 ;
      RECT 4.625 48.000 4.885 48.460 ;
      RECT 0.105 48.080 0.405 48.380 ;
      RECT 4.605 48.080 4.905 48.380 ;
      RECT 1.950 48.125 2.240 48.335 ;
      RECT 2.015 48.690 2.905 48.850 ;
      RECT 0.945 49.220 1.205 49.380 ;
      RECT 0.995 49.220 1.155 51.920 ;
      RECT 1.455 49.220 1.715 49.380 ;
      RECT 3.295 49.220 3.555 49.380 ;
      RECT 3.805 49.220 4.065 49.380 ;
      RECT 3.855 49.220 4.015 51.920 ;
      RECT 3.155 49.590 3.505 49.750 ;
      RECT 1.455 50.070 1.715 50.230 ;
      RECT 0.000 50.420 5.010 50.720 ;
      RECT 1.455 50.910 1.715 51.070 ;
      RECT 1.505 50.910 1.665 53.140 ;
      RECT 3.155 51.390 3.505 51.550 ;
      RECT 3.345 51.390 3.505 53.140 ;
      RECT 0.945 51.760 1.205 51.920 ;
      RECT 1.455 51.760 1.715 51.920 ;
      RECT 3.295 51.760 3.555 51.920 ;
      RECT 3.805 51.760 4.065 51.920 ;
      RECT 2.015 52.290 2.905 52.450 ;
      RECT 2.015 52.290 2.175 53.140 ;
      RECT 0.125 52.680 0.385 53.140 ;
      RECT 0.945 52.680 1.205 53.140 ;
      RECT 0.995 52.680 1.155 55.060 ;
      RECT 1.455 52.680 1.715 53.140 ;
      RECT 1.965 52.680 2.225 53.140 ;
      RECT 2.475 52.680 2.735 53.140 ;
      RECT 2.525 52.680 2.685 55.060 ;
      RECT 3.295 52.680 3.555 53.140 ;
      RECT 3.805 52.680 4.065 53.140 ;
      RECT 3.855 52.680 4.015 55.060 ;
      RECT 4.625 52.680 4.885 53.140 ;
      RECT 0.105 52.760 0.405 53.060 ;
      RECT 4.605 52.760 4.905 53.060 ;
      RECT 1.950 52.805 2.240 53.015 ;
      RECT 0.520 53.325 0.810 53.535 ;
      RECT 1.540 53.325 1.970 53.535 ;
      RECT 3.110 53.325 3.540 53.535 ;
      RECT 4.200 53.325 4.490 53.535 ;
      RECT 0.295 53.350 0.810 53.510 ;
      RECT 4.200 53.350 4.715 53.510 ;
      RECT 0.000 53.720 5.010 54.020 ;
      RECT 0.520 54.205 0.810 54.415 ;
      RECT 1.540 54.205 1.970 54.415 ;
      RECT 3.110 54.205 3.540 54.415 ;
      RECT 4.200 54.205 4.490 54.415 ;
      RECT 0.295 54.230 0.810 54.390 ;
      RECT 4.200 54.230 4.715 54.390 ;
      RECT 0.125 54.600 0.385 55.060 ;
      RECT 0.945 54.600 1.205 55.060 ;
      RECT 1.455 54.600 1.715 55.060 ;
      RECT 1.505 54.600 1.665 56.830 ;
      RECT 1.965 54.600 2.225 55.060 ;
      RECT 2.015 54.600 2.175 55.450 ;
      RECT 2.475 54.600 2.735 55.060 ;
      RECT 3.295 54.600 3.555 55.060 ;
      RECT 3.345 54.600 3.505 56.350 ;
      RECT 3.805 54.600 4.065 55.060 ;
      RECT 4.625 54.600 4.885 55.060 ;
      RECT 0.105 54.680 0.405 54.980 ;
      RECT 4.605 54.680 4.905 54.980 ;
      RECT 1.950 54.725 2.240 54.935 ;
      RECT 2.015 55.290 2.905 55.450 ;
      RECT 0.945 55.820 1.205 55.980 ;
      RECT 0.995 55.820 1.155 58.520 ;
      RECT 1.455 55.820 1.715 55.980 ;
      RECT 3.295 55.820 3.555 55.980 ;
      RECT 3.805 55.820 4.065 55.980 ;
      RECT 3.855 55.820 4.015 58.520 ;
      RECT 3.155 56.190 3.505 56.350 ;
      RECT 1.455 56.670 1.715 56.830 ;
      RECT 0.000 57.020 5.010 57.320 ;
      RECT 1.455 57.510 1.715 57.670 ;
      RECT 1.505 57.510 1.665 59.740 ;
      RECT 3.155 57.990 3.505 58.150 ;
      RECT 3.345 57.990 3.505 59.740 ;
      RECT 0.945 58.360 1.205 58.520 ;
      RECT 1.455 58.360 1.715 58.520 ;
      RECT 3.295 58.360 3.555 58.520 ;
      RECT 3.805 58.360 4.065 58.520 ;
      RECT 2.015 58.890 2.905 59.050 ;
      RECT 2.015 58.890 2.175 59.740 ;
      RECT 0.125 59.280 0.385 59.740 ;
      RECT 0.945 59.280 1.205 59.740 ;
      RECT 0.995 59.280 1.155 60.620 ;
      RECT 1.455 59.280 1.715 59.740 ;
      RECT 1.965 59.280 2.225 59.740 ;
      RECT 2.475 59.280 2.735 59.740 ;
      RECT 2.525 59.280 2.685 60.620 ;
      RECT 3.295 59.280 3.555 59.740 ;
      RECT 3.805 59.280 4.065 59.740 ;
      RECT 3.855 59.280 4.015 60.620 ;
      RECT 4.625 59.280 4.885 59.740 ;
      RECT 0.105 59.360 0.405 59.660 ;
      RECT 4.605 59.360 4.905 59.660 ;
      RECT 1.950 59.405 2.240 59.615 ;
      RECT 0.520 59.925 0.810 60.135 ;
      RECT 1.540 59.925 1.970 60.135 ;
      RECT 3.110 59.925 3.540 60.135 ;
      RECT 4.200 59.925 4.490 60.135 ;
      RECT 0.295 59.950 0.810 60.110 ;
      RECT 4.200 59.950 4.715 60.110 ;
      RECT 0.000 60.320 5.010 60.620 ;
    LAYER Metal2 ;
      RECT 1.075 -0.145 1.275 60.470 ;
      RECT 1.500 -0.100 1.700 0.000 ;
      RECT 3.310 -0.100 3.510 0.000 ;
      RECT 3.730 0.000 3.930 60.615 ;
      RECT 1.500 0.200 1.700 6.895 ;
      RECT 3.310 0.200 3.510 6.895 ;
      RECT 0.665 0.485 0.865 1.690 ;
      RECT 4.145 0.485 4.345 1.690 ;
      RECT 1.910 1.205 2.110 2.145 ;
      RECT 2.900 1.205 3.100 2.145 ;
      RECT 0.155 1.490 0.865 1.690 ;
      RECT 0.155 1.490 0.355 60.470 ;
      RECT 4.145 1.490 4.855 1.690 ;
      RECT 4.655 1.490 4.855 60.470 ;
      RECT 1.995 7.670 2.195 57.170 ;
      RECT 1.585 7.960 1.785 8.680 ;
      RECT 3.155 7.960 3.355 8.680 ;
      RECT 0.565 7.965 0.765 9.095 ;
      RECT 4.245 7.965 4.445 9.515 ;
      RECT 4.245 12.425 4.445 13.975 ;
      RECT 0.565 12.845 0.765 13.975 ;
      RECT 1.585 13.260 1.785 13.980 ;
      RECT 3.155 13.260 3.355 13.980 ;
      RECT 1.585 14.560 1.785 15.280 ;
      RECT 3.155 14.560 3.355 15.280 ;
      RECT 0.565 14.565 0.765 15.695 ;
      RECT 4.245 14.565 4.445 16.115 ;
      RECT 4.245 19.025 4.445 20.575 ;
      RECT 0.565 19.445 0.765 20.575 ;
      RECT 1.585 19.860 1.785 20.580 ;
      RECT 3.155 19.860 3.355 20.580 ;
      RECT 1.585 21.160 1.785 21.880 ;
      RECT 3.155 21.160 3.355 21.880 ;
      RECT 0.565 21.165 0.765 22.295 ;
      RECT 4.245 21.165 4.445 22.715 ;
      RECT 4.245 25.625 4.445 27.175 ;
      RECT 0.565 26.045 0.765 27.175 ;
      RECT 1.585 26.460 1.785 27.180 ;
      RECT 3.155 26.460 3.355 27.180 ;
      RECT 1.585 27.760 1.785 28.480 ;
      RECT 3.155 27.760 3.355 28.480 ;
      RECT 0.565 27.765 0.765 28.895 ;
      RECT 4.245 27.765 4.445 29.315 ;
      RECT 4.245 32.225 4.445 33.775 ;
      RECT 0.565 32.645 0.765 33.775 ;
      RECT 1.585 33.060 1.785 33.780 ;
      RECT 3.155 33.060 3.355 33.780 ;
      RECT 1.585 34.360 1.785 35.080 ;
      RECT 3.155 34.360 3.355 35.080 ;
      RECT 0.565 34.365 0.765 35.495 ;
      RECT 4.245 34.365 4.445 35.915 ;
      RECT 4.245 38.825 4.445 40.375 ;
      RECT 0.565 39.245 0.765 40.375 ;
      RECT 1.585 39.660 1.785 40.380 ;
      RECT 3.155 39.660 3.355 40.380 ;
      RECT 1.585 40.960 1.785 41.680 ;
      RECT 3.155 40.960 3.355 41.680 ;
      RECT 0.565 40.965 0.765 42.095 ;
      RECT 4.245 40.965 4.445 42.515 ;
      RECT 4.245 45.425 4.445 46.975 ;
      RECT 0.565 45.845 0.765 46.975 ;
      RECT 1.585 46.260 1.785 46.980 ;
      RECT 3.155 46.260 3.355 46.980 ;
      RECT 1.585 47.560 1.785 48.280 ;
      RECT 3.155 47.560 3.355 48.280 ;
      RECT 0.565 47.565 0.765 48.695 ;
      RECT 4.245 47.565 4.445 49.115 ;
      RECT 4.245 52.025 4.445 53.575 ;
      RECT 0.565 52.445 0.765 53.575 ;
      RECT 1.585 52.860 1.785 53.580 ;
      RECT 3.155 52.860 3.355 53.580 ;
      RECT 1.585 54.160 1.785 54.880 ;
      RECT 3.155 54.160 3.355 54.880 ;
      RECT 0.565 54.165 0.765 55.295 ;
      RECT 4.245 54.165 4.445 55.715 ;
      RECT 4.245 58.625 4.445 60.175 ;
      RECT 0.565 59.045 0.765 60.175 ;
      RECT 1.585 59.460 1.785 60.180 ;
      RECT 3.155 59.460 3.355 60.180 ;
    LAYER Metal3 ;
      RECT 2.505 1.900 5.010 2.100 ;
  END
END lbl_footless

END LIBRARY
