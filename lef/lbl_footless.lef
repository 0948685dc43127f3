VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lbl_footless
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lbl_footless 0 0 ;
  SIZE 5.010 BY 61.470 ;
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
        RECT 1.995 58.170 2.195 61.470 ;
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
        RECT 0.000 9.850 5.010 10.050 ;
    END
  END RS0_0
  PIN RS0_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 13.890 5.010 14.090 ;
    END
  END RS0_1
  PIN RS0_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 42.850 5.010 43.050 ;
    END
  END RS0_10
  PIN RS0_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.890 5.010 47.090 ;
    END
  END RS0_11
  PIN RS0_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 49.450 5.010 49.650 ;
    END
  END RS0_12
  PIN RS0_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 53.490 5.010 53.690 ;
    END
  END RS0_13
  PIN RS0_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 56.050 5.010 56.250 ;
    END
  END RS0_14
  PIN RS0_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 60.090 5.010 60.290 ;
    END
  END RS0_15
  PIN RS0_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 16.450 5.010 16.650 ;
    END
  END RS0_2
  PIN RS0_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 20.490 5.010 20.690 ;
    END
  END RS0_3
  PIN RS0_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 23.050 5.010 23.250 ;
    END
  END RS0_4
  PIN RS0_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 27.090 5.010 27.290 ;
    END
  END RS0_5
  PIN RS0_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 29.650 5.010 29.850 ;
    END
  END RS0_6
  PIN RS0_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 33.690 5.010 33.890 ;
    END
  END RS0_7
  PIN RS0_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 36.250 5.010 36.450 ;
    END
  END RS0_8
  PIN RS0_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 40.290 5.010 40.490 ;
    END
  END RS0_9
  PIN RS1_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 10.270 5.010 10.470 ;
    END
  END RS1_0
  PIN RS1_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 13.470 5.010 13.670 ;
    END
  END RS1_1
  PIN RS1_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 43.270 5.010 43.470 ;
    END
  END RS1_10
  PIN RS1_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.470 5.010 46.670 ;
    END
  END RS1_11
  PIN RS1_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 49.870 5.010 50.070 ;
    END
  END RS1_12
  PIN RS1_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 53.070 5.010 53.270 ;
    END
  END RS1_13
  PIN RS1_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 56.470 5.010 56.670 ;
    END
  END RS1_14
  PIN RS1_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 59.670 5.010 59.870 ;
    END
  END RS1_15
  PIN RS1_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 16.870 5.010 17.070 ;
    END
  END RS1_2
  PIN RS1_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 20.070 5.010 20.270 ;
    END
  END RS1_3
  PIN RS1_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 23.470 5.010 23.670 ;
    END
  END RS1_4
  PIN RS1_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 26.670 5.010 26.870 ;
    END
  END RS1_5
  PIN RS1_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 30.070 5.010 30.270 ;
    END
  END RS1_6
  PIN RS1_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 33.270 5.010 33.470 ;
    END
  END RS1_7
  PIN RS1_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 36.670 5.010 36.870 ;
    END
  END RS1_8
  PIN RS1_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 39.870 5.010 40.070 ;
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
        RECT 0.000 8.520 5.010 8.820 ;
    END
  END VSS
  PIN WWL_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 9.430 5.010 9.630 ;
    END
  END WWL_0
  PIN WWL_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 14.310 5.010 14.510 ;
    END
  END WWL_1
  PIN WWL_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 42.430 5.010 42.630 ;
    END
  END WWL_10
  PIN WWL_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 47.310 5.010 47.510 ;
    END
  END WWL_11
  PIN WWL_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 49.030 5.010 49.230 ;
    END
  END WWL_12
  PIN WWL_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 53.910 5.010 54.110 ;
    END
  END WWL_13
  PIN WWL_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 55.630 5.010 55.830 ;
    END
  END WWL_14
  PIN WWL_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 60.510 5.010 60.710 ;
    END
  END WWL_15
  PIN WWL_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 16.030 5.010 16.230 ;
    END
  END WWL_2
  PIN WWL_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 20.910 5.010 21.110 ;
    END
  END WWL_3
  PIN WWL_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 22.630 5.010 22.830 ;
    END
  END WWL_4
  PIN WWL_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 27.510 5.010 27.710 ;
    END
  END WWL_5
  PIN WWL_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 29.230 5.010 29.430 ;
    END
  END WWL_6
  PIN WWL_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.110 5.010 34.310 ;
    END
  END WWL_7
  PIN WWL_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 35.830 5.010 36.030 ;
    END
  END WWL_8
  PIN WWL_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 40.710 5.010 40.910 ;
    END
  END WWL_9
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.150 0.335 6.980 ;
      RECT 2.065 0.150 2.225 0.710 ;
      RECT 2.785 0.150 2.945 0.710 ;
      RECT 4.675 0.150 4.835 6.980 ;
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
      RECT 0.685 1.750 0.845 7.920 ;
      RECT 3.425 1.750 4.325 1.910 ;
      RECT 4.165 1.750 4.325 7.920 ;
      RECT 0.125 2.120 0.385 6.980 ;
      RECT 0.635 2.120 0.895 6.980 ;
      RECT 4.115 2.120 4.375 6.980 ;
      RECT 4.625 2.120 4.885 6.980 ;
      RECT 0.110 7.165 0.400 7.480 ;
      RECT 4.610 7.165 4.900 7.480 ;
      RECT 0.110 7.190 0.505 7.350 ;
      RECT 4.505 7.190 4.900 7.350 ;
      RECT 1.455 7.645 1.745 7.855 ;
      RECT 3.265 7.645 3.555 7.855 ;
      RECT 0.685 7.670 1.745 7.830 ;
      RECT 3.265 7.670 4.325 7.830 ;
      RECT 0.125 7.760 0.385 7.920 ;
      RECT 0.175 7.760 0.335 8.520 ;
      RECT 0.635 7.760 0.895 7.920 ;
      RECT 4.115 7.760 4.375 7.920 ;
      RECT 4.625 7.760 4.885 7.920 ;
      RECT 4.675 7.760 4.835 8.520 ;
      RECT 0.995 8.820 1.155 9.860 ;
      RECT 2.525 8.820 2.685 9.860 ;
      RECT 3.855 8.820 4.015 9.860 ;
      RECT 0.520 9.005 0.810 9.215 ;
      RECT 1.540 9.005 1.970 9.215 ;
      RECT 3.110 9.005 3.540 9.215 ;
      RECT 4.200 9.005 4.490 9.215 ;
      RECT 0.295 9.030 0.810 9.190 ;
      RECT 4.200 9.030 4.715 9.190 ;
      RECT 0.125 9.400 0.385 9.860 ;
      RECT 0.945 9.400 1.205 9.860 ;
      RECT 1.455 9.400 1.715 9.860 ;
      RECT 1.505 9.400 1.665 11.630 ;
      RECT 1.965 9.400 2.225 9.860 ;
      RECT 2.015 9.400 2.175 10.250 ;
      RECT 2.475 9.400 2.735 9.860 ;
      RECT 3.295 9.400 3.555 9.860 ;
      RECT 3.345 9.400 3.505 11.150 ;
      RECT 3.805 9.400 4.065 9.860 ;
      RECT 4.625 9.400 4.885 9.860 ;
      RECT 0.105 9.480 0.405 9.780 ;
      RECT 4.605 9.480 4.905 9.780 ;
      RECT 1.950 9.525 2.240 9.735 ;
      RECT 2.015 10.090 2.905 10.250 ;
      RECT 0.945 10.620 1.205 10.780 ;
      RECT 0.995 10.620 1.155 13.320 ;
      RECT 1.455 10.620 1.715 10.780 ;
      RECT 3.295 10.620 3.555 10.780 ;
      RECT 3.805 10.620 4.065 10.780 ;
      RECT 3.855 10.620 4.015 13.320 ;
      RECT 3.155 10.990 3.505 11.150 ;
      RECT 1.455 11.470 1.715 11.630 ;
      RECT 0.000 11.820 5.010 12.120 ;
      RECT 1.455 12.310 1.715 12.470 ;
      RECT 1.505 12.310 1.665 14.540 ;
      RECT 3.155 12.790 3.505 12.950 ;
      RECT 3.345 12.790 3.505 14.540 ;
      RECT 0.945 13.160 1.205 13.320 ;
      RECT 1.455 13.160 1.715 13.320 ;
      RECT 3.295 13.160 3.555 13.320 ;
      RECT 3.805 13.160 4.065 13.320 ;
      RECT 2.015 13.690 2.905 13.850 ;
      RECT 2.015 13.690 2.175 14.540 ;
      RECT 0.125 14.080 0.385 14.540 ;
      RECT 0.945 14.080 1.205 14.540 ;
      RECT 0.995 14.080 1.155 16.460 ;
      RECT 1.455 14.080 1.715 14.540 ;
      RECT 1.965 14.080 2.225 14.540 ;
      RECT 2.475 14.080 2.735 14.540 ;
      RECT 2.525 14.080 2.685 16.460 ;
      RECT 3.295 14.080 3.555 14.540 ;
      RECT 3.805 14.080 4.065 14.540 ;
      RECT 3.855 14.080 4.015 16.460 ;
      RECT 4.625 14.080 4.885 14.540 ;
      RECT 0.105 14.160 0.405 14.460 ;
      RECT 4.605 14.160 4.905 14.460 ;
      RECT 1.950 14.205 2.240 14.415 ;
      RECT 0.520 14.725 0.810 14.935 ;
      RECT 1.540 14.725 1.970 14.935 ;
      RECT 3.110 14.725 3.540 14.935 ;
      RECT 4.200 14.725 4.490 14.935 ;
      RECT 0.295 14.750 0.810 14.910 ;
      RECT 4.200 14.750 4.715 14.910 ;
      RECT 0.000 15.120 5.010 15.420 ;
      RECT 0.520 15.605 0.810 15.815 ;
      RECT 1.540 15.605 1.970 15.815 ;
      RECT 3.110 15.605 3.540 15.815 ;
      RECT 4.200 15.605 4.490 15.815 ;
      RECT 0.295 15.630 0.810 15.790 ;
      RECT 4.200 15.630 4.715 15.790 ;
      RECT 0.125 16.000 0.385 16.460 ;
      RECT 0.945 16.000 1.205 16.460 ;
      RECT 1.455 16.000 1.715 16.460 ;
      RECT 1.505 16.000 1.665 18.230 ;
      RECT 1.965 16.000 2.225 16.460 ;
      RECT 2.015 16.000 2.175 16.850 ;
      RECT 2.475 16.000 2.735 16.460 ;
      RECT 3.295 16.000 3.555 16.460 ;
      RECT 3.345 16.000 3.505 17.750 ;
      RECT 3.805 16.000 4.065 16.460 ;
      RECT 4.625 16.000 4.885 16.460 ;
      RECT 0.105 16.080 0.405 16.380 ;
      RECT 4.605 16.080 4.905 16.380 ;
      RECT 1.950 16.125 2.240 16.335 ;
      RECT 2.015 16.690 2.905 16.850 ;
      RECT 0.945 17.220 1.205 17.380 ;
      RECT 0.995 17.220 1.155 19.920 ;
      RECT 1.455 17.220 1.715 17.380 ;
      RECT 3.295 17.220 3.555 17.380 ;
      RECT 3.805 17.220 4.065 17.380 ;
      RECT 3.855 17.220 4.015 19.920 ;
      RECT 3.155 17.590 3.505 17.750 ;
      RECT 1.455 18.070 1.715 18.230 ;
      RECT 0.000 18.420 5.010 18.720 ;
      RECT 1.455 18.910 1.715 19.070 ;
      RECT 1.505 18.910 1.665 21.140 ;
      RECT 3.155 19.390 3.505 19.550 ;
      RECT 3.345 19.390 3.505 21.140 ;
      RECT 0.945 19.760 1.205 19.920 ;
      RECT 1.455 19.760 1.715 19.920 ;
      RECT 3.295 19.760 3.555 19.920 ;
      RECT 3.805 19.760 4.065 19.920 ;
      RECT 2.015 20.290 2.905 20.450 ;
      RECT 2.015 20.290 2.175 21.140 ;
      RECT 0.125 20.680 0.385 21.140 ;
      RECT 0.945 20.680 1.205 21.140 ;
      RECT 0.995 20.680 1.155 23.060 ;
      RECT 1.455 20.680 1.715 21.140 ;
      RECT 1.965 20.680 2.225 21.140 ;
      RECT 2.475 20.680 2.735 21.140 ;
      RECT 2.525 20.680 2.685 23.060 ;
      RECT 3.295 20.680 3.555 21.140 ;
      RECT 3.805 20.680 4.065 21.140 ;
      RECT 3.855 20.680 4.015 23.060 ;
      RECT 4.625 20.680 4.885 21.140 ;
      RECT 0.105 20.760 0.405 21.060 ;
      RECT 4.605 20.760 4.905 21.060 ;
      RECT 1.950 20.805 2.240 21.015 ;
      RECT 0.520 21.325 0.810 21.535 ;
      RECT 1.540 21.325 1.970 21.535 ;
      RECT 3.110 21.325 3.540 21.535 ;
      RECT 4.200 21.325 4.490 21.535 ;
      RECT 0.295 21.350 0.810 21.510 ;
      RECT 4.200 21.350 4.715 21.510 ;
      RECT 0.000 21.720 5.010 22.020 ;
      RECT 0.520 22.205 0.810 22.415 ;
      RECT 1.540 22.205 1.970 22.415 ;
      RECT 3.110 22.205 3.540 22.415 ;
      RECT 4.200 22.205 4.490 22.415 ;
      RECT 0.295 22.230 0.810 22.390 ;
      RECT 4.200 22.230 4.715 22.390 ;
      RECT 0.125 22.600 0.385 23.060 ;
      RECT 0.945 22.600 1.205 23.060 ;
      RECT 1.455 22.600 1.715 23.060 ;
      RECT 1.505 22.600 1.665 24.830 ;
      RECT 1.965 22.600 2.225 23.060 ;
      RECT 2.015 22.600 2.175 23.450 ;
      RECT 2.475 22.600 2.735 23.060 ;
      RECT 3.295 22.600 3.555 23.060 ;
      RECT 3.345 22.600 3.505 24.350 ;
      RECT 3.805 22.600 4.065 23.060 ;
      RECT 4.625 22.600 4.885 23.060 ;
      RECT 0.105 22.680 0.405 22.980 ;
      RECT 4.605 22.680 4.905 22.980 ;
      RECT 1.950 22.725 2.240 22.935 ;
      RECT 2.015 23.290 2.905 23.450 ;
      RECT 0.945 23.820 1.205 23.980 ;
      RECT 0.995 23.820 1.155 26.520 ;
      RECT 1.455 23.820 1.715 23.980 ;
      RECT 3.295 23.820 3.555 23.980 ;
      RECT 3.805 23.820 4.065 23.980 ;
      RECT 3.855 23.820 4.015 26.520 ;
      RECT 3.155 24.190 3.505 24.350 ;
      RECT 1.455 24.670 1.715 24.830 ;
      RECT 0.000 25.020 5.010 25.320 ;
      RECT 1.455 25.510 1.715 25.670 ;
      RECT 1.505 25.510 1.665 27.740 ;
      RECT 3.155 25.990 3.505 26.150 ;
      RECT 3.345 25.990 3.505 27.740 ;
      RECT 0.945 26.360 1.205 26.520 ;
      RECT 1.455 26.360 1.715 26.520 ;
      RECT 3.295 26.360 3.555 26.520 ;
      RECT 3.805 26.360 4.065 26.520 ;
      RECT 2.015 26.890 2.905 27.050 ;
      RECT 2.015 26.890 2.175 27.740 ;
      RECT 0.125 27.280 0.385 27.740 ;
      RECT 0.945 27.280 1.205 27.740 ;
      RECT 0.995 27.280 1.155 29.660 ;
      RECT 1.455 27.280 1.715 27.740 ;
      RECT 1.965 27.280 2.225 27.740 ;
      RECT 2.475 27.280 2.735 27.740 ;
      RECT 2.525 27.280 2.685 29.660 ;
      RECT 3.295 27.280 3.555 27.740 ;
      RECT 3.805 27.280 4.065 27.740 ;
      RECT 3.855 27.280 4.015 29.660 ;
      RECT 4.625 27.280 4.885 27.740 ;
      RECT 0.105 27.360 0.405 27.660 ;
      RECT 4.605 27.360 4.905 27.660 ;
      RECT 1.950 27.405 2.240 27.615 ;
      RECT 0.520 27.925 0.810 28.135 ;
      RECT 1.540 27.925 1.970 28.135 ;
      RECT 3.110 27.925 3.540 28.135 ;
      RECT 4.200 27.925 4.490 28.135 ;
      RECT 0.295 27.950 0.810 28.110 ;
      RECT 4.200 27.950 4.715 28.110 ;
      RECT 0.000 28.320 5.010 28.620 ;
      RECT 0.520 28.805 0.810 29.015 ;
      RECT 1.540 28.805 1.970 29.015 ;
      RECT 3.110 28.805 3.540 29.015 ;
      RECT 4.200 28.805 4.490 29.015 ;
      RECT 0.295 28.830 0.810 28.990 ;
      RECT 4.200 28.830 4.715 28.990 ;
      RECT 0.125 29.200 0.385 29.660 ;
      RECT 0.945 29.200 1.205 29.660 ;
      RECT 1.455 29.200 1.715 29.660 ;
      RECT 1.505 29.200 1.665 31.430 ;
      RECT 1.965 29.200 2.225 29.660 ;
      RECT 2.015 29.200 2.175 30.050 ;
      RECT 2.475 29.200 2.735 29.660 ;
      RECT 3.295 29.200 3.555 29.660 ;
      RECT 3.345 29.200 3.505 30.950 ;
      RECT 3.805 29.200 4.065 29.660 ;
      RECT 4.625 29.200 4.885 29.660 ;
      RECT 0.105 29.280 0.405 29.580 ;
      RECT 4.605 29.280 4.905 29.580 ;
      RECT 1.950 29.325 2.240 29.535 ;
      RECT 2.015 29.890 2.905 30.050 ;
      RECT 0.945 30.420 1.205 30.580 ;
      RECT 0.995 30.420 1.155 33.120 ;
      RECT 1.455 30.420 1.715 30.580 ;
      RECT 3.295 30.420 3.555 30.580 ;
      RECT 3.805 30.420 4.065 30.580 ;
      RECT 3.855 30.420 4.015 33.120 ;
      RECT 3.155 30.790 3.505 30.950 ;
      RECT 1.455 31.270 1.715 31.430 ;
      RECT 0.000 31.620 5.010 31.920 ;
      RECT 1.455 32.110 1.715 32.270 ;
      RECT 1.505 32.110 1.665 34.340 ;
      RECT 3.155 32.590 3.505 32.750 ;
      RECT 3.345 32.590 3.505 34.340 ;
      RECT 0.945 32.960 1.205 33.120 ;
      RECT 1.455 32.960 1.715 33.120 ;
      RECT 3.295 32.960 3.555 33.120 ;
      RECT 3.805 32.960 4.065 33.120 ;
      RECT 2.015 33.490 2.905 33.650 ;
      RECT 2.015 33.490 2.175 34.340 ;
      RECT 0.125 33.880 0.385 34.340 ;
      RECT 0.945 33.880 1.205 34.340 ;
      RECT 0.995 33.880 1.155 36.260 ;
      RECT 1.455 33.880 1.715 34.340 ;
      RECT 1.965 33.880 2.225 34.340 ;
      RECT 2.475 33.880 2.735 34.340 ;
      RECT 2.525 33.880 2.685 36.260 ;
      RECT 3.295 33.880 3.555 34.340 ;
      RECT 3.805 33.880 4.065 34.340 ;
      RECT 3.855 33.880 4.015 36.260 ;
      RECT 4.625 33.880 4.885 34.340 ;
      RECT 0.105 33.960 0.405 34.260 ;
      RECT 4.605 33.960 4.905 34.260 ;
      RECT 1.950 34.005 2.240 34.215 ;
      RECT 0.520 34.525 0.810 34.735 ;
      RECT 1.540 34.525 1.970 34.735 ;
      RECT 3.110 34.525 3.540 34.735 ;
      RECT 4.200 34.525 4.490 34.735 ;
      RECT 0.295 34.550 0.810 34.710 ;
      RECT 4.200 34.550 4.715 34.710 ;
      RECT 0.000 34.920 5.010 35.220 ;
      RECT 0.520 35.405 0.810 35.615 ;
      RECT 1.540 35.405 1.970 35.615 ;
      RECT 3.110 35.405 3.540 35.615 ;
      RECT 4.200 35.405 4.490 35.615 ;
      RECT 0.295 35.430 0.810 35.590 ;
      RECT 4.200 35.430 4.715 35.590 ;
      RECT 0.125 35.800 0.385 36.260 ;
      RECT 0.945 35.800 1.205 36.260 ;
      RECT 1.455 35.800 1.715 36.260 ;
      RECT 1.505 35.800 1.665 38.030 ;
      RECT 1.965 35.800 2.225 36.260 ;
      RECT 2.015 35.800 2.175 36.650 ;
      RECT 2.475 35.800 2.735 36.260 ;
      RECT 3.295 35.800 3.555 36.260 ;
      RECT 3.345 35.800 3.505 37.550 ;
      RECT 3.805 35.800 4.065 36.260 ;
      RECT 4.625 35.800 4.885 36.260 ;
      RECT 0.105 35.880 0.405 36.180 ;
      RECT 4.605 35.880 4.905 36.180 ;
      RECT 1.950 35.925 2.240 36.135 ;
      RECT 2.015 36.490 2.905 36.650 ;
      RECT 0.945 37.020 1.205 37.180 ;
      RECT 0.995 37.020 1.155 39.720 ;
      RECT 1.455 37.020 1.715 37.180 ;
      RECT 3.295 37.020 3.555 37.180 ;
      RECT 3.805 37.020 4.065 37.180 ;
      RECT 3.855 37.020 4.015 39.720 ;
      RECT 3.155 37.390 3.505 37.550 ;
      RECT 1.455 37.870 1.715 38.030 ;
      RECT 0.000 38.220 5.010 38.520 ;
      RECT 1.455 38.710 1.715 38.870 ;
      RECT 1.505 38.710 1.665 40.940 ;
      RECT 3.155 39.190 3.505 39.350 ;
      RECT 3.345 39.190 3.505 40.940 ;
      RECT 0.945 39.560 1.205 39.720 ;
      RECT 1.455 39.560 1.715 39.720 ;
      RECT 3.295 39.560 3.555 39.720 ;
      RECT 3.805 39.560 4.065 39.720 ;
      RECT 2.015 40.090 2.905 40.250 ;
      RECT 2.015 40.090 2.175 40.940 ;
      RECT 0.125 40.480 0.385 40.940 ;
      RECT 0.945 40.480 1.205 40.940 ;
      RECT 0.995 40.480 1.155 42.860 ;
      RECT 1.455 40.480 1.715 40.940 ;
      RECT 1.965 40.480 2.225 40.940 ;
      RECT 2.475 40.480 2.735 40.940 ;
      RECT 2.525 40.480 2.685 42.860 ;
      RECT 3.295 40.480 3.555 40.940 ;
      RECT 3.805 40.480 4.065 40.940 ;
      RECT 3.855 40.480 4.015 42.860 ;
      RECT 4.625 40.480 4.885 40.940 ;
      RECT 0.105 40.560 0.405 40.860 ;
      RECT 4.605 40.560 4.905 40.860 ;
      RECT 1.950 40.605 2.240 40.815 ;
      RECT 0.520 41.125 0.810 41.335 ;
      RECT 1.540 41.125 1.970 41.335 ;
      RECT 3.110 41.125 3.540 41.335 ;
      RECT 4.200 41.125 4.490 41.335 ;
      RECT 0.295 41.150 0.810 41.310 ;
      RECT 4.200 41.150 4.715 41.310 ;
      RECT 0.000 41.520 5.010 41.820 ;
      RECT 0.520 42.005 0.810 42.215 ;
      RECT 1.540 42.005 1.970 42.215 ;
      RECT 3.110 42.005 3.540 42.215 ;
      RECT 4.200 42.005 4.490 42.215 ;
      RECT 0.295 42.030 0.810 42.190 ;
      RECT 4.200 42.030 4.715 42.190 ;
      RECT 0.125 42.400 0.385 42.860 ;
      RECT 0.945 42.400 1.205 42.860 ;
      RECT 1.455 42.400 1.715 42.860 ;
      RECT 1.505 42.400 1.665 44.630 ;
      RECT 1.965 42.400 2.225 42.860 ;
      RECT 2.015 42.400 2.175 43.250 ;
      RECT 2.475 42.400 2.735 42.860 ;
      RECT 3.295 42.400 3.555 42.860 ;
      RECT 3.345 42.400 3.505 44.150 ;
      RECT 3.805 42.400 4.065 42.860 ;
      RECT 4.625 42.400 4.885 42.860 ;
      RECT 0.105 42.480 0.405 42.780 ;
      RECT 4.605 42.480 4.905 42.780 ;
      RECT 1.950 42.525 2.240 42.735 ;
      RECT 2.015 43.090 2.905 43.250 ;
      RECT 0.945 43.620 1.205 43.780 ;
      RECT 0.995 43.620 1.155 46.320 ;
      RECT 1.455 43.620 1.715 43.780 ;
      RECT 3.295 43.620 3.555 43.780 ;
      RECT 3.805 43.620 4.065 43.780 ;
      RECT 3.855 43.620 4.015 46.320 ;
      RECT 3.155 43.990 3.505 44.150 ;
      RECT 1.455 44.470 1.715 44.630 ;
      RECT 0.000 44.820 5.010 45.120 ;
      RECT 1.455 45.310 1.715 45.470 ;
      RECT 1.505 45.310 1.665 47.540 ;
      RECT 3.155 45.790 3.505 45.950 ;
      RECT 3.345 45.790 3.505 47.540 ;
      RECT 0.945 46.160 1.205 46.320 ;
      RECT 1.455 46.160 1.715 46.320 ;
      RECT 3.295 46.160 3.555 46.320 ;
      RECT 3.805 46.160 4.065 46.320 ;
      RECT 2.015 46.690 2.905 46.850 ;
      RECT 2.015 46.690 2.175 47.540 ;
      RECT 0.125 47.080 0.385 47.540 ;
      RECT 0.945 47.080 1.205 47.540 ;
      RECT 0.995 47.080 1.155 49.460 ;
      RECT 1.455 47.080 1.715 47.540 ;
      RECT 1.965 47.080 2.225 47.540 ;
      RECT 2.475 47.080 2.735 47.540 ;
      RECT 2.525 47.080 2.685 49.460 ;
      RECT 3.295 47.080 3.555 47.540 ;
      RECT 3.805 47.080 4.065 47.540 ;
      RECT 3.855 47.080 4.015 49.460 ;
      RECT 4.625 47.080 4.885 47.540 ;
      RECT 0.105 47.160 0.405 47.460 ;
      RECT 4.605 47.160 4.905 47.460 ;
      RECT 1.950 47.205 2.240 47.415 ;
      RECT 0.520 47.725 0.810 47.935 ;
      RECT 1.540 47.725 1.970 47.935 ;
      RECT 3.110 47.725 3.540 47.935 ;
      RECT 4.200 47.725 4.490 47.935 ;
      RECT 0.295 47.750 0.810 47.910 ;
      RECT 4.200 47.750 4.715 47.910 ;
      RECT 0.000 48.120 5.010 48.420 ;
      RECT 0.520 48.605 0.810 48.815 ;
      RECT 1.540 48.605 1.970 48.815 ;
      RECT 3.110 48.605 3.540 48.815 ;
      RECT 4.200 48.605 4.490 48.815 ;
      RECT 0.295 48.630 0.810 48.790 ;
      RECT 4.200 48.630 4.715 48.790 ;
      RECT 0.125 49.000 0.385 49.460 ;
      RECT 0.945 49.000 1.205 49.460 ;
      RECT 1.455 49.000 1.715 49.460 ;
      RECT 1.505 49.000 1.665 51.230 ;
      RECT 1.965 49.000 2.225 49.460 ;
      RECT 2.015 49.000 2.175 49.850 ;
      RECT 2.475 49.000 2.735 49.460 ;
      RECT 3.295 49.000 3.555 49.460 ;
      RECT 3.345 49.000 3.505 50.750 ;
      RECT 3.805 49.000 4.065 49.460 ;
      RECT 4.625 49.000 4.885 49.460 ;
      RECT 0.105 49.080 0.405 49.380 ;
      RECT 4.605 49.080 4.905 49.380 ;
      RECT 1.950 49.125 2.240 49.335 ;
      RECT 2.015 49.690 2.905 49.850 ;
      RECT 0.945 50.220 1.205 50.380 ;
      RECT 0.995 50.220 1.155 52.920 ;
      RECT 1.455 50.220 1.715 50.380 ;
      RECT 3.295 50.220 3.555 50.380 ;
      RECT 3.805 50.220 4.065 50.380 ;
      RECT 3.855 50.220 4.015 52.920 ;
      RECT 3.155 50.590 3.505 50.750 ;
      RECT 1.455 51.070 1.715 51.230 ;
      RECT 0.000 51.420 5.010 51.720 ;
      RECT 1.455 51.910 1.715 52.070 ;
      RECT 1.505 51.910 1.665 54.140 ;
      RECT 3.155 52.390 3.505 52.550 ;
      RECT 3.345 52.390 3.505 54.140 ;
      RECT 0.945 52.760 1.205 52.920 ;
      RECT 1.455 52.760 1.715 52.920 ;
      RECT 3.295 52.760 3.555 52.920 ;
      RECT 3.805 52.760 4.065 52.920 ;
      RECT 2.015 53.290 2.905 53.450 ;
      RECT 2.015 53.290 2.175 54.140 ;
      RECT 0.125 53.680 0.385 54.140 ;
      RECT 0.945 53.680 1.205 54.140 ;
      RECT 0.995 53.680 1.155 56.060 ;
      RECT 1.455 53.680 1.715 54.140 ;
      RECT 1.965 53.680 2.225 54.140 ;
      RECT 2.475 53.680 2.735 54.140 ;
      RECT 2.525 53.680 2.685 56.060 ;
      RECT 3.295 53.680 3.555 54.140 ;
      RECT 3.805 53.680 4.065 54.140 ;
      RECT 3.855 53.680 4.015 56.060 ;
      RECT 4.625 53.680 4.885 54.140 ;
      RECT 0.105 53.760 0.405 54.060 ;
      RECT 4.605 53.760 4.905 54.060 ;
      RECT 1.950 53.805 2.240 54.015 ;
      RECT 0.520 54.325 0.810 54.535 ;
      RECT 1.540 54.325 1.970 54.535 ;
      RECT 3.110 54.325 3.540 54.535 ;
      RECT 4.200 54.325 4.490 54.535 ;
      RECT 0.295 54.350 0.810 54.510 ;
      RECT 4.200 54.350 4.715 54.510 ;
      RECT 0.000 54.720 5.010 55.020 ;
      RECT 0.520 55.205 0.810 55.415 ;
      RECT 1.540 55.205 1.970 55.415 ;
      RECT 3.110 55.205 3.540 55.415 ;
      RECT 4.200 55.205 4.490 55.415 ;
      RECT 0.295 55.230 0.810 55.390 ;
      RECT 4.200 55.230 4.715 55.390 ;
      RECT 0.125 55.600 0.385 56.060 ;
      RECT 0.945 55.600 1.205 56.060 ;
      RECT 1.455 55.600 1.715 56.060 ;
      RECT 1.505 55.600 1.665 57.830 ;
      RECT 1.965 55.600 2.225 56.060 ;
      RECT 2.015 55.600 2.175 56.450 ;
      RECT 2.475 55.600 2.735 56.060 ;
      RECT 3.295 55.600 3.555 56.060 ;
      RECT 3.345 55.600 3.505 57.350 ;
      RECT 3.805 55.600 4.065 56.060 ;
      RECT 4.625 55.600 4.885 56.060 ;
      RECT 0.105 55.680 0.405 55.980 ;
      RECT 4.605 55.680 4.905 55.980 ;
      RECT 1.950 55.725 2.240 55.935 ;
      RECT 2.015 56.290 2.905 56.450 ;
      RECT 0.945 56.820 1.205 56.980 ;
      RECT 0.995 56.820 1.155 59.520 ;
      RECT 1.455 56.820 1.715 56.980 ;
      RECT 3.295 56.820 3.555 56.980 ;
      RECT 3.805 56.820 4.065 56.980 ;
      RECT 3.855 56.820 4.015 59.520 ;
      RECT 3.155 57.190 3.505 57.350 ;
      RECT 1.455 57.670 1.715 57.830 ;
      RECT 0.000 58.020 5.010 58.320 ;
      RECT 1.455 58.510 1.715 58.670 ;
      RECT 1.505 58.510 1.665 60.740 ;
      RECT 3.155 58.990 3.505 59.150 ;
      RECT 3.345 58.990 3.505 60.740 ;
      RECT 0.945 59.360 1.205 59.520 ;
      RECT 1.455 59.360 1.715 59.520 ;
      RECT 3.295 59.360 3.555 59.520 ;
      RECT 3.805 59.360 4.065 59.520 ;
      RECT 2.015 59.890 2.905 60.050 ;
      RECT 2.015 59.890 2.175 60.740 ;
      RECT 0.125 60.280 0.385 60.740 ;
      RECT 0.945 60.280 1.205 60.740 ;
      RECT 0.995 60.280 1.155 61.620 ;
      RECT 1.455 60.280 1.715 60.740 ;
      RECT 1.965 60.280 2.225 60.740 ;
      RECT 2.475 60.280 2.735 60.740 ;
      RECT 2.525 60.280 2.685 61.620 ;
      RECT 3.295 60.280 3.555 60.740 ;
      RECT 3.805 60.280 4.065 60.740 ;
      RECT 3.855 60.280 4.015 61.620 ;
      RECT 4.625 60.280 4.885 60.740 ;
      RECT 0.105 60.360 0.405 60.660 ;
      RECT 4.605 60.360 4.905 60.660 ;
      RECT 1.950 60.405 2.240 60.615 ;
      RECT 0.520 60.925 0.810 61.135 ;
      RECT 1.540 60.925 1.970 61.135 ;
      RECT 3.110 60.925 3.540 61.135 ;
      RECT 4.200 60.925 4.490 61.135 ;
      RECT 0.295 60.950 0.810 61.110 ;
      RECT 4.200 60.950 4.715 61.110 ;
      RECT 0.000 61.320 5.010 61.620 ;
    LAYER Metal2 ;
      RECT 1.075 -0.145 1.275 61.470 ;
      RECT 1.500 -0.100 1.700 0.000 ;
      RECT 3.310 -0.100 3.510 0.000 ;
      RECT 3.730 0.000 3.930 61.615 ;
      RECT 1.500 0.200 1.700 7.895 ;
      RECT 3.310 0.200 3.510 7.895 ;
      RECT 0.665 0.485 0.865 1.690 ;
      RECT 4.145 0.485 4.345 1.690 ;
      RECT 1.910 1.205 2.110 2.145 ;
      RECT 2.900 1.205 3.100 2.145 ;
      RECT 0.155 1.490 0.865 1.690 ;
      RECT 0.155 1.490 0.355 61.470 ;
      RECT 4.145 1.490 4.855 1.690 ;
      RECT 4.655 1.490 4.855 61.470 ;
      RECT 1.995 8.670 2.195 58.170 ;
      RECT 1.585 8.960 1.785 9.680 ;
      RECT 3.155 8.960 3.355 9.680 ;
      RECT 0.565 8.965 0.765 10.095 ;
      RECT 4.245 8.965 4.445 10.515 ;
      RECT 4.245 13.425 4.445 14.975 ;
      RECT 0.565 13.845 0.765 14.975 ;
      RECT 1.585 14.260 1.785 14.980 ;
      RECT 3.155 14.260 3.355 14.980 ;
      RECT 1.585 15.560 1.785 16.280 ;
      RECT 3.155 15.560 3.355 16.280 ;
      RECT 0.565 15.565 0.765 16.695 ;
      RECT 4.245 15.565 4.445 17.115 ;
      RECT 4.245 20.025 4.445 21.575 ;
      RECT 0.565 20.445 0.765 21.575 ;
      RECT 1.585 20.860 1.785 21.580 ;
      RECT 3.155 20.860 3.355 21.580 ;
      RECT 1.585 22.160 1.785 22.880 ;
      RECT 3.155 22.160 3.355 22.880 ;
      RECT 0.565 22.165 0.765 23.295 ;
      RECT 4.245 22.165 4.445 23.715 ;
      RECT 4.245 26.625 4.445 28.175 ;
      RECT 0.565 27.045 0.765 28.175 ;
      RECT 1.585 27.460 1.785 28.180 ;
      RECT 3.155 27.460 3.355 28.180 ;
      RECT 1.585 28.760 1.785 29.480 ;
      RECT 3.155 28.760 3.355 29.480 ;
      RECT 0.565 28.765 0.765 29.895 ;
      RECT 4.245 28.765 4.445 30.315 ;
      RECT 4.245 33.225 4.445 34.775 ;
      RECT 0.565 33.645 0.765 34.775 ;
      RECT 1.585 34.060 1.785 34.780 ;
      RECT 3.155 34.060 3.355 34.780 ;
      RECT 1.585 35.360 1.785 36.080 ;
      RECT 3.155 35.360 3.355 36.080 ;
      RECT 0.565 35.365 0.765 36.495 ;
      RECT 4.245 35.365 4.445 36.915 ;
      RECT 4.245 39.825 4.445 41.375 ;
      RECT 0.565 40.245 0.765 41.375 ;
      RECT 1.585 40.660 1.785 41.380 ;
      RECT 3.155 40.660 3.355 41.380 ;
      RECT 1.585 41.960 1.785 42.680 ;
      RECT 3.155 41.960 3.355 42.680 ;
      RECT 0.565 41.965 0.765 43.095 ;
      RECT 4.245 41.965 4.445 43.515 ;
      RECT 4.245 46.425 4.445 47.975 ;
      RECT 0.565 46.845 0.765 47.975 ;
      RECT 1.585 47.260 1.785 47.980 ;
      RECT 3.155 47.260 3.355 47.980 ;
      RECT 1.585 48.560 1.785 49.280 ;
      RECT 3.155 48.560 3.355 49.280 ;
      RECT 0.565 48.565 0.765 49.695 ;
      RECT 4.245 48.565 4.445 50.115 ;
      RECT 4.245 53.025 4.445 54.575 ;
      RECT 0.565 53.445 0.765 54.575 ;
      RECT 1.585 53.860 1.785 54.580 ;
      RECT 3.155 53.860 3.355 54.580 ;
      RECT 1.585 55.160 1.785 55.880 ;
      RECT 3.155 55.160 3.355 55.880 ;
      RECT 0.565 55.165 0.765 56.295 ;
      RECT 4.245 55.165 4.445 56.715 ;
      RECT 4.245 59.625 4.445 61.175 ;
      RECT 0.565 60.045 0.765 61.175 ;
      RECT 1.585 60.460 1.785 61.180 ;
      RECT 3.155 60.460 3.355 61.180 ;
    LAYER Metal3 ;
      RECT 2.505 1.900 5.010 2.100 ;
  END
END lbl_footless

END LIBRARY
