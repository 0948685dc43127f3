VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lbl_dyn1_part
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lbl_dyn1_part 0 0 ;
  SIZE 5.010 BY 60.150 ;
  SYMMETRY X Y ;
  PIN DIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.995 56.850 2.195 60.150 ;
    END
  END DIN
  PIN DYN0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.565 0.000 0.765 0.200 ;
    END
  END DYN0
  PIN DYN1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.245 0.000 4.445 0.200 ;
    END
  END DYN1
  PIN RS0_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 8.530 5.010 8.730 ;
    END
  END RS0_0
  PIN RS0_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 12.570 5.010 12.770 ;
    END
  END RS0_1
  PIN RS0_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 41.530 5.010 41.730 ;
    END
  END RS0_10
  PIN RS0_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 45.570 5.010 45.770 ;
    END
  END RS0_11
  PIN RS0_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 48.130 5.010 48.330 ;
    END
  END RS0_12
  PIN RS0_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.170 5.010 52.370 ;
    END
  END RS0_13
  PIN RS0_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 54.730 5.010 54.930 ;
    END
  END RS0_14
  PIN RS0_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 58.770 5.010 58.970 ;
    END
  END RS0_15
  PIN RS0_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 15.130 5.010 15.330 ;
    END
  END RS0_2
  PIN RS0_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 19.170 5.010 19.370 ;
    END
  END RS0_3
  PIN RS0_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 21.730 5.010 21.930 ;
    END
  END RS0_4
  PIN RS0_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 25.770 5.010 25.970 ;
    END
  END RS0_5
  PIN RS0_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 28.330 5.010 28.530 ;
    END
  END RS0_6
  PIN RS0_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 32.370 5.010 32.570 ;
    END
  END RS0_7
  PIN RS0_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.930 5.010 35.130 ;
    END
  END RS0_8
  PIN RS0_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 38.970 5.010 39.170 ;
    END
  END RS0_9
  PIN RS1_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 8.950 5.010 9.150 ;
    END
  END RS1_0
  PIN RS1_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 12.150 5.010 12.350 ;
    END
  END RS1_1
  PIN RS1_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 41.950 5.010 42.150 ;
    END
  END RS1_10
  PIN RS1_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 45.150 5.010 45.350 ;
    END
  END RS1_11
  PIN RS1_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 48.550 5.010 48.750 ;
    END
  END RS1_12
  PIN RS1_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 51.750 5.010 51.950 ;
    END
  END RS1_13
  PIN RS1_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 55.150 5.010 55.350 ;
    END
  END RS1_14
  PIN RS1_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 58.350 5.010 58.550 ;
    END
  END RS1_15
  PIN RS1_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 15.550 5.010 15.750 ;
    END
  END RS1_2
  PIN RS1_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 18.750 5.010 18.950 ;
    END
  END RS1_3
  PIN RS1_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 22.150 5.010 22.350 ;
    END
  END RS1_4
  PIN RS1_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 25.350 5.010 25.550 ;
    END
  END RS1_5
  PIN RS1_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 28.750 5.010 28.950 ;
    END
  END RS1_6
  PIN RS1_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 31.950 5.010 32.150 ;
    END
  END RS1_7
  PIN RS1_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 35.350 5.010 35.550 ;
    END
  END RS1_8
  PIN RS1_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 38.550 5.010 38.750 ;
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
        RECT 0.000 7.200 5.010 7.500 ;
    END
  END VSS
  PIN WWL_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 8.110 5.010 8.310 ;
    END
  END WWL_0
  PIN WWL_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 12.990 5.010 13.190 ;
    END
  END WWL_1
  PIN WWL_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 41.110 5.010 41.310 ;
    END
  END WWL_10
  PIN WWL_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 45.990 5.010 46.190 ;
    END
  END WWL_11
  PIN WWL_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 47.710 5.010 47.910 ;
    END
  END WWL_12
  PIN WWL_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.590 5.010 52.790 ;
    END
  END WWL_13
  PIN WWL_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 54.310 5.010 54.510 ;
    END
  END WWL_14
  PIN WWL_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 59.190 5.010 59.390 ;
    END
  END WWL_15
  PIN WWL_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 14.710 5.010 14.910 ;
    END
  END WWL_2
  PIN WWL_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 19.590 5.010 19.790 ;
    END
  END WWL_3
  PIN WWL_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 21.310 5.010 21.510 ;
    END
  END WWL_4
  PIN WWL_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 26.190 5.010 26.390 ;
    END
  END WWL_5
  PIN WWL_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 27.910 5.010 28.110 ;
    END
  END WWL_6
  PIN WWL_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 32.790 5.010 32.990 ;
    END
  END WWL_7
  PIN WWL_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.510 5.010 34.710 ;
    END
  END WWL_8
  PIN WWL_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 39.390 5.010 39.590 ;
    END
  END WWL_9
  OBS
    LAYER Metal1 ;
      RECT 2.425 0.150 2.585 3.960 ;
      RECT 0.175 0.330 1.550 0.490 ;
      RECT 0.175 0.330 0.335 1.455 ;
      RECT 3.460 0.330 4.835 0.490 ;
      RECT 4.675 0.330 4.835 1.455 ;
      RECT 0.515 0.760 0.675 1.020 ;
      RECT 4.335 0.760 4.495 1.020 ;
      RECT 0.515 0.810 1.755 0.970 ;
      RECT 1.595 0.810 1.755 3.620 ;
      RECT 3.255 0.810 4.495 0.970 ;
      RECT 3.255 0.810 3.415 3.620 ;
      RECT 0.150 1.165 0.360 1.455 ;
      RECT 4.650 1.165 4.860 1.455 ;
      RECT 0.125 1.230 0.385 1.390 ;
      RECT 1.005 1.230 1.295 1.390 ;
      RECT 1.035 1.230 1.295 2.090 ;
      RECT 1.085 1.230 1.245 2.800 ;
      RECT 1.545 1.230 1.805 2.090 ;
      RECT 3.205 1.230 3.465 2.090 ;
      RECT 3.715 1.230 4.005 1.390 ;
      RECT 3.715 1.230 3.975 2.090 ;
      RECT 3.765 1.230 3.925 2.800 ;
      RECT 4.625 1.230 4.885 1.390 ;
      RECT 2.020 2.540 2.180 3.960 ;
      RECT 2.830 2.540 2.990 3.960 ;
      RECT 1.255 3.020 1.415 3.280 ;
      RECT 3.595 3.020 3.755 3.280 ;
      RECT 0.110 3.045 0.400 3.255 ;
      RECT 4.610 3.045 4.900 3.255 ;
      RECT 0.110 3.070 1.415 3.230 ;
      RECT 2.375 3.070 2.635 3.230 ;
      RECT 3.595 3.070 4.900 3.230 ;
      RECT 0.685 3.460 1.755 3.620 ;
      RECT 0.685 3.460 0.845 3.960 ;
      RECT 3.255 3.460 4.325 3.620 ;
      RECT 4.165 3.460 4.325 3.960 ;
      RECT 0.635 3.800 0.895 3.960 ;
      RECT 1.145 3.800 1.405 3.960 ;
      RECT 1.195 3.800 1.355 4.770 ;
      RECT 1.865 3.800 2.180 3.960 ;
      RECT 2.375 3.800 2.635 3.960 ;
      RECT 2.830 3.800 3.145 3.960 ;
      RECT 3.605 3.800 3.865 3.960 ;
      RECT 3.655 3.800 3.815 4.770 ;
      RECT 4.115 3.800 4.375 3.960 ;
      RECT 1.195 4.610 3.815 4.770 ;
      RECT 2.425 4.610 2.585 7.200 ;
      RECT 0.520 4.925 0.810 5.135 ;
      RECT 4.200 4.925 4.490 5.135 ;
      RECT 0.465 4.950 1.405 5.110 ;
      RECT 3.605 4.950 4.545 5.110 ;
      RECT 0.125 5.320 0.385 6.680 ;
      RECT 0.175 5.320 0.335 7.020 ;
      RECT 0.805 5.320 1.065 6.680 ;
      RECT 1.485 5.320 1.745 6.680 ;
      RECT 1.535 5.320 1.695 7.020 ;
      RECT 3.265 5.320 3.525 6.680 ;
      RECT 3.315 5.320 3.475 7.020 ;
      RECT 3.945 5.320 4.205 6.680 ;
      RECT 4.625 5.320 4.885 6.680 ;
      RECT 4.675 5.320 4.835 7.020 ;
      RECT 0.660 5.855 1.065 6.145 ;
      RECT 3.945 5.855 4.350 6.145 ;
      RECT 0.175 6.860 1.695 7.020 ;
      RECT 3.315 6.860 4.835 7.020 ;
      RECT 0.995 7.500 1.155 8.540 ;
      RECT 2.525 7.500 2.685 8.540 ;
      RECT 3.855 7.500 4.015 8.540 ;
      RECT 0.520 7.685 0.810 7.895 ;
      RECT 1.540 7.685 1.970 7.895 ;
      RECT 3.110 7.685 3.540 7.895 ;
      RECT 4.200 7.685 4.490 7.895 ;
      RECT 0.295 7.710 0.810 7.870 ;
      RECT 4.200 7.710 4.715 7.870 ;
      RECT 0.125 8.080 0.385 8.540 ;
      RECT 0.945 8.080 1.205 8.540 ;
      RECT 1.455 8.080 1.715 8.540 ;
      RECT 1.505 8.080 1.665 10.310 ;
      RECT 1.965 8.080 2.225 8.540 ;
      RECT 2.015 8.080 2.175 8.930 ;
      RECT 2.475 8.080 2.735 8.540 ;
      RECT 3.295 8.080 3.555 8.540 ;
      RECT 3.345 8.080 3.505 9.830 ;
      RECT 3.805 8.080 4.065 8.540 ;
      RECT 4.625 8.080 4.885 8.540 ;
      RECT 0.105 8.160 0.405 8.460 ;
      RECT 4.605 8.160 4.905 8.460 ;
      RECT 1.950 8.205 2.240 8.415 ;
      RECT 2.015 8.770 2.905 8.930 ;
      RECT 0.945 9.300 1.205 9.460 ;
      RECT 0.995 9.300 1.155 12.000 ;
      RECT 1.455 9.300 1.715 9.460 ;
      RECT 3.295 9.300 3.555 9.460 ;
      RECT 3.805 9.300 4.065 9.460 ;
      RECT 3.855 9.300 4.015 12.000 ;
      RECT 3.155 9.670 3.505 9.830 ;
      RECT 1.455 10.150 1.715 10.310 ;
      RECT 0.000 10.500 5.010 10.800 ;
      RECT 1.455 10.990 1.715 11.150 ;
      RECT 1.505 10.990 1.665 13.220 ;
      RECT 3.155 11.470 3.505 11.630 ;
      RECT 3.345 11.470 3.505 13.220 ;
      RECT 0.945 11.840 1.205 12.000 ;
      RECT 1.455 11.840 1.715 12.000 ;
      RECT 3.295 11.840 3.555 12.000 ;
      RECT 3.805 11.840 4.065 12.000 ;
      RECT 2.015 12.370 2.905 12.530 ;
      RECT 2.015 12.370 2.175 13.220 ;
      RECT 0.125 12.760 0.385 13.220 ;
      RECT 0.945 12.760 1.205 13.220 ;
      RECT 0.995 12.760 1.155 15.140 ;
      RECT 1.455 12.760 1.715 13.220 ;
      RECT 1.965 12.760 2.225 13.220 ;
      RECT 2.475 12.760 2.735 13.220 ;
      RECT 2.525 12.760 2.685 15.140 ;
      RECT 3.295 12.760 3.555 13.220 ;
      RECT 3.805 12.760 4.065 13.220 ;
      RECT 3.855 12.760 4.015 15.140 ;
      RECT 4.625 12.760 4.885 13.220 ;
      RECT 0.105 12.840 0.405 13.140 ;
      RECT 4.605 12.840 4.905 13.140 ;
      RECT 1.950 12.885 2.240 13.095 ;
      RECT 0.520 13.405 0.810 13.615 ;
      RECT 1.540 13.405 1.970 13.615 ;
      RECT 3.110 13.405 3.540 13.615 ;
      RECT 4.200 13.405 4.490 13.615 ;
      RECT 0.295 13.430 0.810 13.590 ;
      RECT 4.200 13.430 4.715 13.590 ;
      RECT 0.000 13.800 5.010 14.100 ;
      RECT 0.520 14.285 0.810 14.495 ;
      RECT 1.540 14.285 1.970 14.495 ;
      RECT 3.110 14.285 3.540 14.495 ;
      RECT 4.200 14.285 4.490 14.495 ;
      RECT 0.295 14.310 0.810 14.470 ;
      RECT 4.200 14.310 4.715 14.470 ;
      RECT 0.125 14.680 0.385 15.140 ;
      RECT 0.945 14.680 1.205 15.140 ;
      RECT 1.455 14.680 1.715 15.140 ;
      RECT 1.505 14.680 1.665 16.910 ;
      RECT 1.965 14.680 2.225 15.140 ;
      RECT 2.015 14.680 2.175 15.530 ;
      RECT 2.475 14.680 2.735 15.140 ;
      RECT 3.295 14.680 3.555 15.140 ;
      RECT 3.345 14.680 3.505 16.430 ;
      RECT 3.805 14.680 4.065 15.140 ;
      RECT 4.625 14.680 4.885 15.140 ;
      RECT 0.105 14.760 0.405 15.060 ;
      RECT 4.605 14.760 4.905 15.060 ;
      RECT 1.950 14.805 2.240 15.015 ;
      RECT 2.015 15.370 2.905 15.530 ;
      RECT 0.945 15.900 1.205 16.060 ;
      RECT 0.995 15.900 1.155 18.600 ;
      RECT 1.455 15.900 1.715 16.060 ;
      RECT 3.295 15.900 3.555 16.060 ;
      RECT 3.805 15.900 4.065 16.060 ;
      RECT 3.855 15.900 4.015 18.600 ;
      RECT 3.155 16.270 3.505 16.430 ;
      RECT 1.455 16.750 1.715 16.910 ;
      RECT 0.000 17.100 5.010 17.400 ;
      RECT 1.455 17.590 1.715 17.750 ;
      RECT 1.505 17.590 1.665 19.820 ;
      RECT 3.155 18.070 3.505 18.230 ;
      RECT 3.345 18.070 3.505 19.820 ;
      RECT 0.945 18.440 1.205 18.600 ;
      RECT 1.455 18.440 1.715 18.600 ;
      RECT 3.295 18.440 3.555 18.600 ;
      RECT 3.805 18.440 4.065 18.600 ;
      RECT 2.015 18.970 2.905 19.130 ;
      RECT 2.015 18.970 2.175 19.820 ;
      RECT 0.125 19.360 0.385 19.820 ;
      RECT 0.945 19.360 1.205 19.820 ;
      RECT 0.995 19.360 1.155 21.740 ;
      RECT 1.455 19.360 1.715 19.820 ;
      RECT 1.965 19.360 2.225 19.820 ;
      RECT 2.475 19.360 2.735 19.820 ;
      RECT 2.525 19.360 2.685 21.740 ;
      RECT 3.295 19.360 3.555 19.820 ;
      RECT 3.805 19.360 4.065 19.820 ;
      RECT 3.855 19.360 4.015 21.740 ;
      RECT 4.625 19.360 4.885 19.820 ;
      RECT 0.105 19.440 0.405 19.740 ;
      RECT 4.605 19.440 4.905 19.740 ;
      RECT 1.950 19.485 2.240 19.695 ;
      RECT 0.520 20.005 0.810 20.215 ;
      RECT 1.540 20.005 1.970 20.215 ;
      RECT 3.110 20.005 3.540 20.215 ;
      RECT 4.200 20.005 4.490 20.215 ;
      RECT 0.295 20.030 0.810 20.190 ;
      RECT 4.200 20.030 4.715 20.190 ;
      RECT 0.000 20.400 5.010 20.700 ;
      RECT 0.520 20.885 0.810 21.095 ;
      RECT 1.540 20.885 1.970 21.095 ;
      RECT 3.110 20.885 3.540 21.095 ;
      RECT 4.200 20.885 4.490 21.095 ;
      RECT 0.295 20.910 0.810 21.070 ;
      RECT 4.200 20.910 4.715 21.070 ;
      RECT 0.125 21.280 0.385 21.740 ;
      RECT 0.945 21.280 1.205 21.740 ;
      RECT 1.455 21.280 1.715 21.740 ;
      RECT 1.505 21.280 1.665 23.510 ;
      RECT 1.965 21.280 2.225 21.740 ;
      RECT 2.015 21.280 2.175 22.130 ;
      RECT 2.475 21.280 2.735 21.740 ;
      RECT 3.295 21.280 3.555 21.740 ;
      RECT 3.345 21.280 3.505 23.030 ;
      RECT 3.805 21.280 4.065 21.740 ;
      RECT 4.625 21.280 4.885 21.740 ;
      RECT 0.105 21.360 0.405 21.660 ;
      RECT 4.605 21.360 4.905 21.660 ;
      RECT 1.950 21.405 2.240 21.615 ;
      RECT 2.015 21.970 2.905 22.130 ;
      RECT 0.945 22.500 1.205 22.660 ;
      RECT 0.995 22.500 1.155 25.200 ;
      RECT 1.455 22.500 1.715 22.660 ;
      RECT 3.295 22.500 3.555 22.660 ;
      RECT 3.805 22.500 4.065 22.660 ;
      RECT 3.855 22.500 4.015 25.200 ;
      RECT 3.155 22.870 3.505 23.030 ;
      RECT 1.455 23.350 1.715 23.510 ;
      RECT 0.000 23.700 5.010 24.000 ;
      RECT 1.455 24.190 1.715 24.350 ;
      RECT 1.505 24.190 1.665 26.420 ;
      RECT 3.155 24.670 3.505 24.830 ;
      RECT 3.345 24.670 3.505 26.420 ;
      RECT 0.945 25.040 1.205 25.200 ;
      RECT 1.455 25.040 1.715 25.200 ;
      RECT 3.295 25.040 3.555 25.200 ;
      RECT 3.805 25.040 4.065 25.200 ;
      RECT 2.015 25.570 2.905 25.730 ;
      RECT 2.015 25.570 2.175 26.420 ;
      RECT 0.125 25.960 0.385 26.420 ;
      RECT 0.945 25.960 1.205 26.420 ;
      RECT 0.995 25.960 1.155 28.340 ;
      RECT 1.455 25.960 1.715 26.420 ;
      RECT 1.965 25.960 2.225 26.420 ;
      RECT 2.475 25.960 2.735 26.420 ;
      RECT 2.525 25.960 2.685 28.340 ;
      RECT 3.295 25.960 3.555 26.420 ;
      RECT 3.805 25.960 4.065 26.420 ;
      RECT 3.855 25.960 4.015 28.340 ;
      RECT 4.625 25.960 4.885 26.420 ;
      RECT 0.105 26.040 0.405 26.340 ;
      RECT 4.605 26.040 4.905 26.340 ;
      RECT 1.950 26.085 2.240 26.295 ;
      RECT 0.520 26.605 0.810 26.815 ;
      RECT 1.540 26.605 1.970 26.815 ;
      RECT 3.110 26.605 3.540 26.815 ;
      RECT 4.200 26.605 4.490 26.815 ;
      RECT 0.295 26.630 0.810 26.790 ;
      RECT 4.200 26.630 4.715 26.790 ;
      RECT 0.000 27.000 5.010 27.300 ;
      RECT 0.520 27.485 0.810 27.695 ;
      RECT 1.540 27.485 1.970 27.695 ;
      RECT 3.110 27.485 3.540 27.695 ;
      RECT 4.200 27.485 4.490 27.695 ;
      RECT 0.295 27.510 0.810 27.670 ;
      RECT 4.200 27.510 4.715 27.670 ;
      RECT 0.125 27.880 0.385 28.340 ;
      RECT 0.945 27.880 1.205 28.340 ;
      RECT 1.455 27.880 1.715 28.340 ;
      RECT 1.505 27.880 1.665 30.110 ;
      RECT 1.965 27.880 2.225 28.340 ;
      RECT 2.015 27.880 2.175 28.730 ;
      RECT 2.475 27.880 2.735 28.340 ;
      RECT 3.295 27.880 3.555 28.340 ;
      RECT 3.345 27.880 3.505 29.630 ;
      RECT 3.805 27.880 4.065 28.340 ;
      RECT 4.625 27.880 4.885 28.340 ;
      RECT 0.105 27.960 0.405 28.260 ;
      RECT 4.605 27.960 4.905 28.260 ;
      RECT 1.950 28.005 2.240 28.215 ;
      RECT 2.015 28.570 2.905 28.730 ;
      RECT 0.945 29.100 1.205 29.260 ;
      RECT 0.995 29.100 1.155 31.800 ;
      RECT 1.455 29.100 1.715 29.260 ;
      RECT 3.295 29.100 3.555 29.260 ;
      RECT 3.805 29.100 4.065 29.260 ;
      RECT 3.855 29.100 4.015 31.800 ;
      RECT 3.155 29.470 3.505 29.630 ;
      RECT 1.455 29.950 1.715 30.110 ;
      RECT 0.000 30.300 5.010 30.600 ;
      RECT 1.455 30.790 1.715 30.950 ;
      RECT 1.505 30.790 1.665 33.020 ;
      RECT 3.155 31.270 3.505 31.430 ;
      RECT 3.345 31.270 3.505 33.020 ;
      RECT 0.945 31.640 1.205 31.800 ;
      RECT 1.455 31.640 1.715 31.800 ;
      RECT 3.295 31.640 3.555 31.800 ;
      RECT 3.805 31.640 4.065 31.800 ;
      RECT 2.015 32.170 2.905 32.330 ;
      RECT 2.015 32.170 2.175 33.020 ;
      RECT 0.125 32.560 0.385 33.020 ;
      RECT 0.945 32.560 1.205 33.020 ;
      RECT 0.995 32.560 1.155 34.940 ;
      RECT 1.455 32.560 1.715 33.020 ;
      RECT 1.965 32.560 2.225 33.020 ;
      RECT 2.475 32.560 2.735 33.020 ;
      RECT 2.525 32.560 2.685 34.940 ;
      RECT 3.295 32.560 3.555 33.020 ;
      RECT 3.805 32.560 4.065 33.020 ;
      RECT 3.855 32.560 4.015 34.940 ;
      RECT 4.625 32.560 4.885 33.020 ;
      RECT 0.105 32.640 0.405 32.940 ;
      RECT 4.605 32.640 4.905 32.940 ;
      RECT 1.950 32.685 2.240 32.895 ;
      RECT 0.520 33.205 0.810 33.415 ;
      RECT 1.540 33.205 1.970 33.415 ;
      RECT 3.110 33.205 3.540 33.415 ;
      RECT 4.200 33.205 4.490 33.415 ;
      RECT 0.295 33.230 0.810 33.390 ;
      RECT 4.200 33.230 4.715 33.390 ;
      RECT 0.000 33.600 5.010 33.900 ;
      RECT 0.520 34.085 0.810 34.295 ;
      RECT 1.540 34.085 1.970 34.295 ;
      RECT 3.110 34.085 3.540 34.295 ;
      RECT 4.200 34.085 4.490 34.295 ;
      RECT 0.295 34.110 0.810 34.270 ;
      RECT 4.200 34.110 4.715 34.270 ;
      RECT 0.125 34.480 0.385 34.940 ;
      RECT 0.945 34.480 1.205 34.940 ;
      RECT 1.455 34.480 1.715 34.940 ;
      RECT 1.505 34.480 1.665 36.710 ;
      RECT 1.965 34.480 2.225 34.940 ;
      RECT 2.015 34.480 2.175 35.330 ;
      RECT 2.475 34.480 2.735 34.940 ;
      RECT 3.295 34.480 3.555 34.940 ;
      RECT 3.345 34.480 3.505 36.230 ;
      RECT 3.805 34.480 4.065 34.940 ;
      RECT 4.625 34.480 4.885 34.940 ;
      RECT 0.105 34.560 0.405 34.860 ;
      RECT 4.605 34.560 4.905 34.860 ;
      RECT 1.950 34.605 2.240 34.815 ;
      RECT 2.015 35.170 2.905 35.330 ;
      RECT 0.945 35.700 1.205 35.860 ;
      RECT 0.995 35.700 1.155 38.400 ;
      RECT 1.455 35.700 1.715 35.860 ;
      RECT 3.295 35.700 3.555 35.860 ;
      RECT 3.805 35.700 4.065 35.860 ;
      RECT 3.855 35.700 4.015 38.400 ;
      RECT 3.155 36.070 3.505 36.230 ;
      RECT 1.455 36.550 1.715 36.710 ;
      RECT 0.000 36.900 5.010 37.200 ;
      RECT 1.455 37.390 1.715 37.550 ;
      RECT 1.505 37.390 1.665 39.620 ;
      RECT 3.155 37.870 3.505 38.030 ;
      RECT 3.345 37.870 3.505 39.620 ;
      RECT 0.945 38.240 1.205 38.400 ;
      RECT 1.455 38.240 1.715 38.400 ;
      RECT 3.295 38.240 3.555 38.400 ;
      RECT 3.805 38.240 4.065 38.400 ;
      RECT 2.015 38.770 2.905 38.930 ;
      RECT 2.015 38.770 2.175 39.620 ;
      RECT 0.125 39.160 0.385 39.620 ;
      RECT 0.945 39.160 1.205 39.620 ;
      RECT 0.995 39.160 1.155 41.540 ;
      RECT 1.455 39.160 1.715 39.620 ;
      RECT 1.965 39.160 2.225 39.620 ;
      RECT 2.475 39.160 2.735 39.620 ;
      RECT 2.525 39.160 2.685 41.540 ;
      RECT 3.295 39.160 3.555 39.620 ;
      RECT 3.805 39.160 4.065 39.620 ;
      RECT 3.855 39.160 4.015 41.540 ;
      RECT 4.625 39.160 4.885 39.620 ;
      RECT 0.105 39.240 0.405 39.540 ;
      RECT 4.605 39.240 4.905 39.540 ;
      RECT 1.950 39.285 2.240 39.495 ;
      RECT 0.520 39.805 0.810 40.015 ;
      RECT 1.540 39.805 1.970 40.015 ;
      RECT 3.110 39.805 3.540 40.015 ;
      RECT 4.200 39.805 4.490 40.015 ;
      RECT 0.295 39.830 0.810 39.990 ;
      RECT 4.200 39.830 4.715 39.990 ;
      RECT 0.000 40.200 5.010 40.500 ;
      RECT 0.520 40.685 0.810 40.895 ;
      RECT 1.540 40.685 1.970 40.895 ;
      RECT 3.110 40.685 3.540 40.895 ;
      RECT 4.200 40.685 4.490 40.895 ;
      RECT 0.295 40.710 0.810 40.870 ;
      RECT 4.200 40.710 4.715 40.870 ;
      RECT 0.125 41.080 0.385 41.540 ;
      RECT 0.945 41.080 1.205 41.540 ;
      RECT 1.455 41.080 1.715 41.540 ;
      RECT 1.505 41.080 1.665 43.310 ;
      RECT 1.965 41.080 2.225 41.540 ;
      RECT 2.015 41.080 2.175 41.930 ;
      RECT 2.475 41.080 2.735 41.540 ;
      RECT 3.295 41.080 3.555 41.540 ;
      RECT 3.345 41.080 3.505 42.830 ;
      RECT 3.805 41.080 4.065 41.540 ;
      RECT 4.625 41.080 4.885 41.540 ;
      RECT 0.105 41.160 0.405 41.460 ;
      RECT 4.605 41.160 4.905 41.460 ;
      RECT 1.950 41.205 2.240 41.415 ;
      RECT 2.015 41.770 2.905 41.930 ;
      RECT 0.945 42.300 1.205 42.460 ;
      RECT 0.995 42.300 1.155 45.000 ;
      RECT 1.455 42.300 1.715 42.460 ;
      RECT 3.295 42.300 3.555 42.460 ;
      RECT 3.805 42.300 4.065 42.460 ;
      RECT 3.855 42.300 4.015 45.000 ;
      RECT 3.155 42.670 3.505 42.830 ;
      RECT 1.455 43.150 1.715 43.310 ;
      RECT 0.000 43.500 5.010 43.800 ;
      RECT 1.455 43.990 1.715 44.150 ;
      RECT 1.505 43.990 1.665 46.220 ;
      RECT 3.155 44.470 3.505 44.630 ;
      RECT 3.345 44.470 3.505 46.220 ;
      RECT 0.945 44.840 1.205 45.000 ;
      RECT 1.455 44.840 1.715 45.000 ;
      RECT 3.295 44.840 3.555 45.000 ;
      RECT 3.805 44.840 4.065 45.000 ;
      RECT 2.015 45.370 2.905 45.530 ;
      RECT 2.015 45.370 2.175 46.220 ;
      RECT 0.125 45.760 0.385 46.220 ;
      RECT 0.945 45.760 1.205 46.220 ;
      RECT 0.995 45.760 1.155 48.140 ;
      RECT 1.455 45.760 1.715 46.220 ;
      RECT 1.965 45.760 2.225 46.220 ;
      RECT 2.475 45.760 2.735 46.220 ;
      RECT 2.525 45.760 2.685 48.140 ;
      RECT 3.295 45.760 3.555 46.220 ;
      RECT 3.805 45.760 4.065 46.220 ;
      RECT 3.855 45.760 4.015 48.140 ;
      RECT 4.625 45.760 4.885 46.220 ;
      RECT 0.105 45.840 0.405 46.140 ;
      RECT 4.605 45.840 4.905 46.140 ;
      RECT 1.950 45.885 2.240 46.095 ;
      RECT 0.520 46.405 0.810 46.615 ;
      RECT 1.540 46.405 1.970 46.615 ;
      RECT 3.110 46.405 3.540 46.615 ;
      RECT 4.200 46.405 4.490 46.615 ;
      RECT 0.295 46.430 0.810 46.590 ;
      RECT 4.200 46.430 4.715 46.590 ;
      RECT 0.000 46.800 5.010 47.100 ;
      RECT 0.520 47.285 0.810 47.495 ;
      RECT 1.540 47.285 1.970 47.495 ;
      RECT 3.110 47.285 3.540 47.495 ;
      RECT 4.200 47.285 4.490 47.495 ;
      RECT 0.295 47.310 0.810 47.470 ;
      RECT 4.200 47.310 4.715 47.470 ;
      RECT 0.125 47.680 0.385 48.140 ;
      RECT 0.945 47.680 1.205 48.140 ;
      RECT 1.455 47.680 1.715 48.140 ;
      RECT 1.505 47.680 1.665 49.910 ;
      RECT 1.965 47.680 2.225 48.140 ;
      RECT 2.015 47.680 2.175 48.530 ;
      RECT 2.475 47.680 2.735 48.140 ;
      RECT 3.295 47.680 3.555 48.140 ;
      RECT 3.345 47.680 3.505 49.430 ;
      RECT 3.805 47.680 4.065 48.140 ;
      RECT 4.625 47.680 4.885 48.140 ;
      RECT 0.105 47.760 0.405 48.060 ;
      RECT 4.605 47.760 4.905 48.060 ;
      RECT 1.950 47.805 2.240 48.015 ;
      RECT 2.015 48.370 2.905 48.530 ;
      RECT 0.945 48.900 1.205 49.060 ;
      RECT 0.995 48.900 1.155 51.600 ;
      RECT 1.455 48.900 1.715 49.060 ;
      RECT 3.295 48.900 3.555 49.060 ;
      RECT 3.805 48.900 4.065 49.060 ;
      RECT 3.855 48.900 4.015 51.600 ;
      RECT 3.155 49.270 3.505 49.430 ;
      RECT 1.455 49.750 1.715 49.910 ;
      RECT 0.000 50.100 5.010 50.400 ;
      RECT 1.455 50.590 1.715 50.750 ;
      RECT 1.505 50.590 1.665 52.820 ;
      RECT 3.155 51.070 3.505 51.230 ;
      RECT 3.345 51.070 3.505 52.820 ;
      RECT 0.945 51.440 1.205 51.600 ;
      RECT 1.455 51.440 1.715 51.600 ;
      RECT 3.295 51.440 3.555 51.600 ;
      RECT 3.805 51.440 4.065 51.600 ;
      RECT 2.015 51.970 2.905 52.130 ;
      RECT 2.015 51.970 2.175 52.820 ;
      RECT 0.125 52.360 0.385 52.820 ;
      RECT 0.945 52.360 1.205 52.820 ;
      RECT 0.995 52.360 1.155 54.740 ;
      RECT 1.455 52.360 1.715 52.820 ;
      RECT 1.965 52.360 2.225 52.820 ;
      RECT 2.475 52.360 2.735 52.820 ;
      RECT 2.525 52.360 2.685 54.740 ;
      RECT 3.295 52.360 3.555 52.820 ;
      RECT 3.805 52.360 4.065 52.820 ;
      RECT 3.855 52.360 4.015 54.740 ;
      RECT 4.625 52.360 4.885 52.820 ;
      RECT 0.105 52.440 0.405 52.740 ;
      RECT 4.605 52.440 4.905 52.740 ;
      RECT 1.950 52.485 2.240 52.695 ;
      RECT 0.520 53.005 0.810 53.215 ;
      RECT 1.540 53.005 1.970 53.215 ;
      RECT 3.110 53.005 3.540 53.215 ;
      RECT 4.200 53.005 4.490 53.215 ;
      RECT 0.295 53.030 0.810 53.190 ;
      RECT 4.200 53.030 4.715 53.190 ;
      RECT 0.000 53.400 5.010 53.700 ;
      RECT 0.520 53.885 0.810 54.095 ;
      RECT 1.540 53.885 1.970 54.095 ;
      RECT 3.110 53.885 3.540 54.095 ;
      RECT 4.200 53.885 4.490 54.095 ;
      RECT 0.295 53.910 0.810 54.070 ;
      RECT 4.200 53.910 4.715 54.070 ;
      RECT 0.125 54.280 0.385 54.740 ;
      RECT 0.945 54.280 1.205 54.740 ;
      RECT 1.455 54.280 1.715 54.740 ;
      RECT 1.505 54.280 1.665 56.510 ;
      RECT 1.965 54.280 2.225 54.740 ;
      RECT 2.015 54.280 2.175 55.130 ;
      RECT 2.475 54.280 2.735 54.740 ;
      RECT 3.295 54.280 3.555 54.740 ;
      RECT 3.345 54.280 3.505 56.030 ;
      RECT 3.805 54.280 4.065 54.740 ;
      RECT 4.625 54.280 4.885 54.740 ;
      RECT 0.105 54.360 0.405 54.660 ;
      RECT 4.605 54.360 4.905 54.660 ;
      RECT 1.950 54.405 2.240 54.615 ;
      RECT 2.015 54.970 2.905 55.130 ;
      RECT 0.945 55.500 1.205 55.660 ;
      RECT 0.995 55.500 1.155 58.200 ;
      RECT 1.455 55.500 1.715 55.660 ;
      RECT 3.295 55.500 3.555 55.660 ;
      RECT 3.805 55.500 4.065 55.660 ;
      RECT 3.855 55.500 4.015 58.200 ;
      RECT 3.155 55.870 3.505 56.030 ;
      RECT 1.455 56.350 1.715 56.510 ;
      RECT 0.000 56.700 5.010 57.000 ;
      RECT 1.455 57.190 1.715 57.350 ;
      RECT 1.505 57.190 1.665 59.420 ;
      RECT 3.155 57.670 3.505 57.830 ;
      RECT 3.345 57.670 3.505 59.420 ;
      RECT 0.945 58.040 1.205 58.200 ;
      RECT 1.455 58.040 1.715 58.200 ;
      RECT 3.295 58.040 3.555 58.200 ;
      RECT 3.805 58.040 4.065 58.200 ;
      RECT 2.015 58.570 2.905 58.730 ;
      RECT 2.015 58.570 2.175 59.420 ;
      RECT 0.125 58.960 0.385 59.420 ;
      RECT 0.945 58.960 1.205 59.420 ;
      RECT 0.995 58.960 1.155 60.300 ;
      RECT 1.455 58.960 1.715 59.420 ;
      RECT 1.965 58.960 2.225 59.420 ;
      RECT 2.475 58.960 2.735 59.420 ;
      RECT 2.525 58.960 2.685 60.300 ;
      RECT 3.295 58.960 3.555 59.420 ;
      RECT 3.805 58.960 4.065 59.420 ;
      RECT 3.855 58.960 4.015 60.300 ;
      RECT 4.625 58.960 4.885 59.420 ;
      RECT 0.105 59.040 0.405 59.340 ;
      RECT 4.605 59.040 4.905 59.340 ;
      RECT 1.950 59.085 2.240 59.295 ;
      RECT 0.520 59.605 0.810 59.815 ;
      RECT 1.540 59.605 1.970 59.815 ;
      RECT 3.110 59.605 3.540 59.815 ;
      RECT 4.200 59.605 4.490 59.815 ;
      RECT 0.295 59.630 0.810 59.790 ;
      RECT 4.200 59.630 4.715 59.790 ;
      RECT 0.000 60.000 5.010 60.300 ;
    LAYER Metal2 ;
      RECT 1.075 -0.145 1.275 60.150 ;
      RECT 0.565 -0.100 0.765 0.000 ;
      RECT 4.245 -0.100 4.445 0.000 ;
      RECT 3.730 0.000 3.930 60.295 ;
      RECT 0.565 0.200 0.765 5.175 ;
      RECT 4.245 0.200 4.445 5.175 ;
      RECT 0.155 1.165 0.355 60.150 ;
      RECT 4.655 1.165 4.855 60.150 ;
      RECT 0.665 4.930 0.865 6.145 ;
      RECT 4.145 4.930 4.345 6.145 ;
      RECT 1.995 7.350 2.195 56.850 ;
      RECT 1.585 7.640 1.785 8.360 ;
      RECT 3.155 7.640 3.355 8.360 ;
      RECT 0.565 7.645 0.765 8.775 ;
      RECT 4.245 7.645 4.445 9.195 ;
      RECT 4.245 12.105 4.445 13.655 ;
      RECT 0.565 12.525 0.765 13.655 ;
      RECT 1.585 12.940 1.785 13.660 ;
      RECT 3.155 12.940 3.355 13.660 ;
      RECT 1.585 14.240 1.785 14.960 ;
      RECT 3.155 14.240 3.355 14.960 ;
      RECT 0.565 14.245 0.765 15.375 ;
      RECT 4.245 14.245 4.445 15.795 ;
      RECT 4.245 18.705 4.445 20.255 ;
      RECT 0.565 19.125 0.765 20.255 ;
      RECT 1.585 19.540 1.785 20.260 ;
      RECT 3.155 19.540 3.355 20.260 ;
      RECT 1.585 20.840 1.785 21.560 ;
      RECT 3.155 20.840 3.355 21.560 ;
      RECT 0.565 20.845 0.765 21.975 ;
      RECT 4.245 20.845 4.445 22.395 ;
      RECT 4.245 25.305 4.445 26.855 ;
      RECT 0.565 25.725 0.765 26.855 ;
      RECT 1.585 26.140 1.785 26.860 ;
      RECT 3.155 26.140 3.355 26.860 ;
      RECT 1.585 27.440 1.785 28.160 ;
      RECT 3.155 27.440 3.355 28.160 ;
      RECT 0.565 27.445 0.765 28.575 ;
      RECT 4.245 27.445 4.445 28.995 ;
      RECT 4.245 31.905 4.445 33.455 ;
      RECT 0.565 32.325 0.765 33.455 ;
      RECT 1.585 32.740 1.785 33.460 ;
      RECT 3.155 32.740 3.355 33.460 ;
      RECT 1.585 34.040 1.785 34.760 ;
      RECT 3.155 34.040 3.355 34.760 ;
      RECT 0.565 34.045 0.765 35.175 ;
      RECT 4.245 34.045 4.445 35.595 ;
      RECT 4.245 38.505 4.445 40.055 ;
      RECT 0.565 38.925 0.765 40.055 ;
      RECT 1.585 39.340 1.785 40.060 ;
      RECT 3.155 39.340 3.355 40.060 ;
      RECT 1.585 40.640 1.785 41.360 ;
      RECT 3.155 40.640 3.355 41.360 ;
      RECT 0.565 40.645 0.765 41.775 ;
      RECT 4.245 40.645 4.445 42.195 ;
      RECT 4.245 45.105 4.445 46.655 ;
      RECT 0.565 45.525 0.765 46.655 ;
      RECT 1.585 45.940 1.785 46.660 ;
      RECT 3.155 45.940 3.355 46.660 ;
      RECT 1.585 47.240 1.785 47.960 ;
      RECT 3.155 47.240 3.355 47.960 ;
      RECT 0.565 47.245 0.765 48.375 ;
      RECT 4.245 47.245 4.445 48.795 ;
      RECT 4.245 51.705 4.445 53.255 ;
      RECT 0.565 52.125 0.765 53.255 ;
      RECT 1.585 52.540 1.785 53.260 ;
      RECT 3.155 52.540 3.355 53.260 ;
      RECT 1.585 53.840 1.785 54.560 ;
      RECT 3.155 53.840 3.355 54.560 ;
      RECT 0.565 53.845 0.765 54.975 ;
      RECT 4.245 53.845 4.445 55.395 ;
      RECT 4.245 58.305 4.445 59.855 ;
      RECT 0.565 58.725 0.765 59.855 ;
      RECT 1.585 59.140 1.785 59.860 ;
      RECT 3.155 59.140 3.355 59.860 ;
  END
END lbl_dyn1_part

END LIBRARY
