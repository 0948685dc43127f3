VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lbl_dyn1_part
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lbl_dyn1_part 0 0 ;
  SIZE 5.010 BY 57.950 ;
  SYMMETRY X Y ;
  PIN DIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.995 54.850 2.195 57.950 ;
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
        RECT 0.000 9.530 5.010 9.730 ;
    END
  END RS0_0
  PIN RS0_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 13.170 5.010 13.370 ;
    END
  END RS0_1
  PIN RS0_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 40.530 5.010 40.730 ;
    END
  END RS0_10
  PIN RS0_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 44.170 5.010 44.370 ;
    END
  END RS0_11
  PIN RS0_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.730 5.010 46.930 ;
    END
  END RS0_12
  PIN RS0_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.370 5.010 50.570 ;
    END
  END RS0_13
  PIN RS0_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.930 5.010 53.130 ;
    END
  END RS0_14
  PIN RS0_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 56.570 5.010 56.770 ;
    END
  END RS0_15
  PIN RS0_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 15.730 5.010 15.930 ;
    END
  END RS0_2
  PIN RS0_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 19.370 5.010 19.570 ;
    END
  END RS0_3
  PIN RS0_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 21.930 5.010 22.130 ;
    END
  END RS0_4
  PIN RS0_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 25.570 5.010 25.770 ;
    END
  END RS0_5
  PIN RS0_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 28.130 5.010 28.330 ;
    END
  END RS0_6
  PIN RS0_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 31.770 5.010 31.970 ;
    END
  END RS0_7
  PIN RS0_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.330 5.010 34.530 ;
    END
  END RS0_8
  PIN RS0_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 37.970 5.010 38.170 ;
    END
  END RS0_9
  PIN RS1_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 9.950 5.010 10.150 ;
    END
  END RS1_0
  PIN RS1_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 12.750 5.010 12.950 ;
    END
  END RS1_1
  PIN RS1_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 40.950 5.010 41.150 ;
    END
  END RS1_10
  PIN RS1_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 43.750 5.010 43.950 ;
    END
  END RS1_11
  PIN RS1_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 47.150 5.010 47.350 ;
    END
  END RS1_12
  PIN RS1_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 49.950 5.010 50.150 ;
    END
  END RS1_13
  PIN RS1_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 53.350 5.010 53.550 ;
    END
  END RS1_14
  PIN RS1_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 56.150 5.010 56.350 ;
    END
  END RS1_15
  PIN RS1_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 16.150 5.010 16.350 ;
    END
  END RS1_2
  PIN RS1_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 18.950 5.010 19.150 ;
    END
  END RS1_3
  PIN RS1_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 22.350 5.010 22.550 ;
    END
  END RS1_4
  PIN RS1_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 25.150 5.010 25.350 ;
    END
  END RS1_5
  PIN RS1_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 28.550 5.010 28.750 ;
    END
  END RS1_6
  PIN RS1_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 31.350 5.010 31.550 ;
    END
  END RS1_7
  PIN RS1_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.750 5.010 34.950 ;
    END
  END RS1_8
  PIN RS1_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 37.550 5.010 37.750 ;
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
        RECT 0.000 8.200 5.010 8.500 ;
    END
  END VSS
  PIN WWL_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 9.110 5.010 9.310 ;
    END
  END WWL_0
  PIN WWL_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 13.590 5.010 13.790 ;
    END
  END WWL_1
  PIN WWL_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 40.110 5.010 40.310 ;
    END
  END WWL_10
  PIN WWL_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 44.590 5.010 44.790 ;
    END
  END WWL_11
  PIN WWL_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.310 5.010 46.510 ;
    END
  END WWL_12
  PIN WWL_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.790 5.010 50.990 ;
    END
  END WWL_13
  PIN WWL_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.510 5.010 52.710 ;
    END
  END WWL_14
  PIN WWL_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 56.990 5.010 57.190 ;
    END
  END WWL_15
  PIN WWL_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 15.310 5.010 15.510 ;
    END
  END WWL_2
  PIN WWL_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 19.790 5.010 19.990 ;
    END
  END WWL_3
  PIN WWL_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 21.510 5.010 21.710 ;
    END
  END WWL_4
  PIN WWL_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 25.990 5.010 26.190 ;
    END
  END WWL_5
  PIN WWL_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 27.710 5.010 27.910 ;
    END
  END WWL_6
  PIN WWL_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 32.190 5.010 32.390 ;
    END
  END WWL_7
  PIN WWL_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 33.910 5.010 34.110 ;
    END
  END WWL_8
  PIN WWL_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 38.390 5.010 38.590 ;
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
      RECT 2.425 4.610 2.585 8.200 ;
      RECT 0.520 4.925 0.810 5.135 ;
      RECT 4.200 4.925 4.490 5.135 ;
      RECT 0.465 4.950 1.405 5.110 ;
      RECT 3.605 4.950 4.545 5.110 ;
      RECT 0.125 5.320 0.385 7.680 ;
      RECT 0.175 5.320 0.335 8.020 ;
      RECT 0.805 5.320 1.065 7.680 ;
      RECT 1.485 5.320 1.745 7.680 ;
      RECT 1.535 5.320 1.695 8.020 ;
      RECT 3.265 5.320 3.525 7.680 ;
      RECT 3.315 5.320 3.475 8.020 ;
      RECT 3.945 5.320 4.205 7.680 ;
      RECT 4.625 5.320 4.885 7.680 ;
      RECT 4.675 5.320 4.835 8.020 ;
      RECT 0.660 6.355 1.065 6.645 ;
      RECT 3.945 6.355 4.350 6.645 ;
      RECT 0.175 7.860 1.695 8.020 ;
      RECT 3.315 7.860 4.835 8.020 ;
      RECT 0.995 8.500 1.155 9.340 ;
      RECT 2.525 8.500 2.685 9.340 ;
      RECT 3.855 8.500 4.015 9.340 ;
      RECT 0.520 8.685 0.810 8.895 ;
      RECT 1.540 8.685 1.970 8.895 ;
      RECT 3.110 8.685 3.540 8.895 ;
      RECT 4.200 8.685 4.490 8.895 ;
      RECT 0.295 8.710 0.810 8.870 ;
      RECT 4.200 8.710 4.715 8.870 ;
      RECT 0.105 9.060 0.405 9.360 ;
      RECT 4.605 9.060 4.905 9.360 ;
      RECT 0.945 9.080 1.205 9.340 ;
      RECT 1.455 9.080 1.715 9.340 ;
      RECT 1.505 9.080 1.665 11.110 ;
      RECT 1.965 9.080 2.225 9.340 ;
      RECT 2.015 9.080 2.175 9.730 ;
      RECT 2.475 9.080 2.735 9.340 ;
      RECT 3.295 9.080 3.555 9.340 ;
      RECT 3.345 9.080 3.505 10.630 ;
      RECT 3.805 9.080 4.065 9.340 ;
      RECT 1.950 9.105 2.240 9.315 ;
      RECT 2.015 9.570 2.905 9.730 ;
      RECT 0.945 10.100 1.205 10.260 ;
      RECT 0.995 10.100 1.155 12.800 ;
      RECT 1.455 10.100 1.715 10.260 ;
      RECT 3.295 10.100 3.555 10.260 ;
      RECT 3.805 10.100 4.065 10.260 ;
      RECT 3.855 10.100 4.015 12.800 ;
      RECT 3.155 10.470 3.505 10.630 ;
      RECT 1.455 10.950 1.715 11.110 ;
      RECT 0.000 11.300 5.010 11.600 ;
      RECT 1.455 11.790 1.715 11.950 ;
      RECT 1.505 11.790 1.665 13.820 ;
      RECT 3.155 12.270 3.505 12.430 ;
      RECT 3.345 12.270 3.505 13.820 ;
      RECT 0.945 12.640 1.205 12.800 ;
      RECT 1.455 12.640 1.715 12.800 ;
      RECT 3.295 12.640 3.555 12.800 ;
      RECT 3.805 12.640 4.065 12.800 ;
      RECT 2.015 13.170 2.905 13.330 ;
      RECT 2.015 13.170 2.175 13.820 ;
      RECT 0.105 13.540 0.405 13.840 ;
      RECT 4.605 13.540 4.905 13.840 ;
      RECT 0.945 13.560 1.205 13.820 ;
      RECT 0.995 13.560 1.155 15.540 ;
      RECT 1.455 13.560 1.715 13.820 ;
      RECT 1.965 13.560 2.225 13.820 ;
      RECT 2.475 13.560 2.735 13.820 ;
      RECT 2.525 13.560 2.685 15.540 ;
      RECT 3.295 13.560 3.555 13.820 ;
      RECT 3.805 13.560 4.065 13.820 ;
      RECT 3.855 13.560 4.015 15.540 ;
      RECT 1.950 13.585 2.240 13.795 ;
      RECT 0.520 14.005 0.810 14.215 ;
      RECT 1.540 14.005 1.970 14.215 ;
      RECT 3.110 14.005 3.540 14.215 ;
      RECT 4.200 14.005 4.490 14.215 ;
      RECT 0.295 14.030 0.810 14.190 ;
      RECT 4.200 14.030 4.715 14.190 ;
      RECT 0.000 14.400 5.010 14.700 ;
      RECT 0.520 14.885 0.810 15.095 ;
      RECT 1.540 14.885 1.970 15.095 ;
      RECT 3.110 14.885 3.540 15.095 ;
      RECT 4.200 14.885 4.490 15.095 ;
      RECT 0.295 14.910 0.810 15.070 ;
      RECT 4.200 14.910 4.715 15.070 ;
      RECT 0.105 15.260 0.405 15.560 ;
      RECT 4.605 15.260 4.905 15.560 ;
      RECT 0.945 15.280 1.205 15.540 ;
      RECT 1.455 15.280 1.715 15.540 ;
      RECT 1.505 15.280 1.665 17.310 ;
      RECT 1.965 15.280 2.225 15.540 ;
      RECT 2.015 15.280 2.175 15.930 ;
      RECT 2.475 15.280 2.735 15.540 ;
      RECT 3.295 15.280 3.555 15.540 ;
      RECT 3.345 15.280 3.505 16.830 ;
      RECT 3.805 15.280 4.065 15.540 ;
      RECT 1.950 15.305 2.240 15.515 ;
      RECT 2.015 15.770 2.905 15.930 ;
      RECT 0.945 16.300 1.205 16.460 ;
      RECT 0.995 16.300 1.155 19.000 ;
      RECT 1.455 16.300 1.715 16.460 ;
      RECT 3.295 16.300 3.555 16.460 ;
      RECT 3.805 16.300 4.065 16.460 ;
      RECT 3.855 16.300 4.015 19.000 ;
      RECT 3.155 16.670 3.505 16.830 ;
      RECT 1.455 17.150 1.715 17.310 ;
      RECT 0.000 17.500 5.010 17.800 ;
      RECT 1.455 17.990 1.715 18.150 ;
      RECT 1.505 17.990 1.665 20.020 ;
      RECT 3.155 18.470 3.505 18.630 ;
      RECT 3.345 18.470 3.505 20.020 ;
      RECT 0.945 18.840 1.205 19.000 ;
      RECT 1.455 18.840 1.715 19.000 ;
      RECT 3.295 18.840 3.555 19.000 ;
      RECT 3.805 18.840 4.065 19.000 ;
      RECT 2.015 19.370 2.905 19.530 ;
      RECT 2.015 19.370 2.175 20.020 ;
      RECT 0.105 19.740 0.405 20.040 ;
      RECT 4.605 19.740 4.905 20.040 ;
      RECT 0.945 19.760 1.205 20.020 ;
      RECT 0.995 19.760 1.155 21.740 ;
      RECT 1.455 19.760 1.715 20.020 ;
      RECT 1.965 19.760 2.225 20.020 ;
      RECT 2.475 19.760 2.735 20.020 ;
      RECT 2.525 19.760 2.685 21.740 ;
      RECT 3.295 19.760 3.555 20.020 ;
      RECT 3.805 19.760 4.065 20.020 ;
      RECT 3.855 19.760 4.015 21.740 ;
      RECT 1.950 19.785 2.240 19.995 ;
      RECT 0.520 20.205 0.810 20.415 ;
      RECT 1.540 20.205 1.970 20.415 ;
      RECT 3.110 20.205 3.540 20.415 ;
      RECT 4.200 20.205 4.490 20.415 ;
      RECT 0.295 20.230 0.810 20.390 ;
      RECT 4.200 20.230 4.715 20.390 ;
      RECT 0.000 20.600 5.010 20.900 ;
      RECT 0.520 21.085 0.810 21.295 ;
      RECT 1.540 21.085 1.970 21.295 ;
      RECT 3.110 21.085 3.540 21.295 ;
      RECT 4.200 21.085 4.490 21.295 ;
      RECT 0.295 21.110 0.810 21.270 ;
      RECT 4.200 21.110 4.715 21.270 ;
      RECT 0.105 21.460 0.405 21.760 ;
      RECT 4.605 21.460 4.905 21.760 ;
      RECT 0.945 21.480 1.205 21.740 ;
      RECT 1.455 21.480 1.715 21.740 ;
      RECT 1.505 21.480 1.665 23.510 ;
      RECT 1.965 21.480 2.225 21.740 ;
      RECT 2.015 21.480 2.175 22.130 ;
      RECT 2.475 21.480 2.735 21.740 ;
      RECT 3.295 21.480 3.555 21.740 ;
      RECT 3.345 21.480 3.505 23.030 ;
      RECT 3.805 21.480 4.065 21.740 ;
      RECT 1.950 21.505 2.240 21.715 ;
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
      RECT 1.505 24.190 1.665 26.220 ;
      RECT 3.155 24.670 3.505 24.830 ;
      RECT 3.345 24.670 3.505 26.220 ;
      RECT 0.945 25.040 1.205 25.200 ;
      RECT 1.455 25.040 1.715 25.200 ;
      RECT 3.295 25.040 3.555 25.200 ;
      RECT 3.805 25.040 4.065 25.200 ;
      RECT 2.015 25.570 2.905 25.730 ;
      RECT 2.015 25.570 2.175 26.220 ;
      RECT 0.105 25.940 0.405 26.240 ;
      RECT 4.605 25.940 4.905 26.240 ;
      RECT 0.945 25.960 1.205 26.220 ;
      RECT 0.995 25.960 1.155 27.940 ;
      RECT 1.455 25.960 1.715 26.220 ;
      RECT 1.965 25.960 2.225 26.220 ;
      RECT 2.475 25.960 2.735 26.220 ;
      RECT 2.525 25.960 2.685 27.940 ;
      RECT 3.295 25.960 3.555 26.220 ;
      RECT 3.805 25.960 4.065 26.220 ;
      RECT 3.855 25.960 4.015 27.940 ;
      RECT 1.950 25.985 2.240 26.195 ;
      RECT 0.520 26.405 0.810 26.615 ;
      RECT 1.540 26.405 1.970 26.615 ;
      RECT 3.110 26.405 3.540 26.615 ;
      RECT 4.200 26.405 4.490 26.615 ;
      RECT 0.295 26.430 0.810 26.590 ;
      RECT 4.200 26.430 4.715 26.590 ;
      RECT 0.000 26.800 5.010 27.100 ;
      RECT 0.520 27.285 0.810 27.495 ;
      RECT 1.540 27.285 1.970 27.495 ;
      RECT 3.110 27.285 3.540 27.495 ;
      RECT 4.200 27.285 4.490 27.495 ;
      RECT 0.295 27.310 0.810 27.470 ;
      RECT 4.200 27.310 4.715 27.470 ;
      RECT 0.105 27.660 0.405 27.960 ;
      RECT 4.605 27.660 4.905 27.960 ;
      RECT 0.945 27.680 1.205 27.940 ;
      RECT 1.455 27.680 1.715 27.940 ;
      RECT 1.505 27.680 1.665 29.710 ;
      RECT 1.965 27.680 2.225 27.940 ;
      RECT 2.015 27.680 2.175 28.330 ;
      RECT 2.475 27.680 2.735 27.940 ;
      RECT 3.295 27.680 3.555 27.940 ;
      RECT 3.345 27.680 3.505 29.230 ;
      RECT 3.805 27.680 4.065 27.940 ;
      RECT 1.950 27.705 2.240 27.915 ;
      RECT 2.015 28.170 2.905 28.330 ;
      RECT 0.945 28.700 1.205 28.860 ;
      RECT 0.995 28.700 1.155 31.400 ;
      RECT 1.455 28.700 1.715 28.860 ;
      RECT 3.295 28.700 3.555 28.860 ;
      RECT 3.805 28.700 4.065 28.860 ;
      RECT 3.855 28.700 4.015 31.400 ;
      RECT 3.155 29.070 3.505 29.230 ;
      RECT 1.455 29.550 1.715 29.710 ;
      RECT 0.000 29.900 5.010 30.200 ;
      RECT 1.455 30.390 1.715 30.550 ;
      RECT 1.505 30.390 1.665 32.420 ;
      RECT 3.155 30.870 3.505 31.030 ;
      RECT 3.345 30.870 3.505 32.420 ;
      RECT 0.945 31.240 1.205 31.400 ;
      RECT 1.455 31.240 1.715 31.400 ;
      RECT 3.295 31.240 3.555 31.400 ;
      RECT 3.805 31.240 4.065 31.400 ;
      RECT 2.015 31.770 2.905 31.930 ;
      RECT 2.015 31.770 2.175 32.420 ;
      RECT 0.105 32.140 0.405 32.440 ;
      RECT 4.605 32.140 4.905 32.440 ;
      RECT 0.945 32.160 1.205 32.420 ;
      RECT 0.995 32.160 1.155 34.140 ;
      RECT 1.455 32.160 1.715 32.420 ;
      RECT 1.965 32.160 2.225 32.420 ;
      RECT 2.475 32.160 2.735 32.420 ;
      RECT 2.525 32.160 2.685 34.140 ;
      RECT 3.295 32.160 3.555 32.420 ;
      RECT 3.805 32.160 4.065 32.420 ;
      RECT 3.855 32.160 4.015 34.140 ;
      RECT 1.950 32.185 2.240 32.395 ;
      RECT 0.520 32.605 0.810 32.815 ;
      RECT 1.540 32.605 1.970 32.815 ;
      RECT 3.110 32.605 3.540 32.815 ;
      RECT 4.200 32.605 4.490 32.815 ;
      RECT 0.295 32.630 0.810 32.790 ;
      RECT 4.200 32.630 4.715 32.790 ;
      RECT 0.000 33.000 5.010 33.300 ;
      RECT 0.520 33.485 0.810 33.695 ;
      RECT 1.540 33.485 1.970 33.695 ;
      RECT 3.110 33.485 3.540 33.695 ;
      RECT 4.200 33.485 4.490 33.695 ;
      RECT 0.295 33.510 0.810 33.670 ;
      RECT 4.200 33.510 4.715 33.670 ;
      RECT 0.105 33.860 0.405 34.160 ;
      RECT 4.605 33.860 4.905 34.160 ;
      RECT 0.945 33.880 1.205 34.140 ;
      RECT 1.455 33.880 1.715 34.140 ;
      RECT 1.505 33.880 1.665 35.910 ;
      RECT 1.965 33.880 2.225 34.140 ;
      RECT 2.015 33.880 2.175 34.530 ;
      RECT 2.475 33.880 2.735 34.140 ;
      RECT 3.295 33.880 3.555 34.140 ;
      RECT 3.345 33.880 3.505 35.430 ;
      RECT 3.805 33.880 4.065 34.140 ;
      RECT 1.950 33.905 2.240 34.115 ;
      RECT 2.015 34.370 2.905 34.530 ;
      RECT 0.945 34.900 1.205 35.060 ;
      RECT 0.995 34.900 1.155 37.600 ;
      RECT 1.455 34.900 1.715 35.060 ;
      RECT 3.295 34.900 3.555 35.060 ;
      RECT 3.805 34.900 4.065 35.060 ;
      RECT 3.855 34.900 4.015 37.600 ;
      RECT 3.155 35.270 3.505 35.430 ;
      RECT 1.455 35.750 1.715 35.910 ;
      RECT 0.000 36.100 5.010 36.400 ;
      RECT 1.455 36.590 1.715 36.750 ;
      RECT 1.505 36.590 1.665 38.620 ;
      RECT 3.155 37.070 3.505 37.230 ;
      RECT 3.345 37.070 3.505 38.620 ;
      RECT 0.945 37.440 1.205 37.600 ;
      RECT 1.455 37.440 1.715 37.600 ;
      RECT 3.295 37.440 3.555 37.600 ;
      RECT 3.805 37.440 4.065 37.600 ;
      RECT 2.015 37.970 2.905 38.130 ;
      RECT 2.015 37.970 2.175 38.620 ;
      RECT 0.105 38.340 0.405 38.640 ;
      RECT 4.605 38.340 4.905 38.640 ;
      RECT 0.945 38.360 1.205 38.620 ;
      RECT 0.995 38.360 1.155 40.340 ;
      RECT 1.455 38.360 1.715 38.620 ;
      RECT 1.965 38.360 2.225 38.620 ;
      RECT 2.475 38.360 2.735 38.620 ;
      RECT 2.525 38.360 2.685 40.340 ;
      RECT 3.295 38.360 3.555 38.620 ;
      RECT 3.805 38.360 4.065 38.620 ;
      RECT 3.855 38.360 4.015 40.340 ;
      RECT 1.950 38.385 2.240 38.595 ;
      RECT 0.520 38.805 0.810 39.015 ;
      RECT 1.540 38.805 1.970 39.015 ;
      RECT 3.110 38.805 3.540 39.015 ;
      RECT 4.200 38.805 4.490 39.015 ;
      RECT 0.295 38.830 0.810 38.990 ;
      RECT 4.200 38.830 4.715 38.990 ;
      RECT 0.000 39.200 5.010 39.500 ;
      RECT 0.520 39.685 0.810 39.895 ;
      RECT 1.540 39.685 1.970 39.895 ;
      RECT 3.110 39.685 3.540 39.895 ;
      RECT 4.200 39.685 4.490 39.895 ;
      RECT 0.295 39.710 0.810 39.870 ;
      RECT 4.200 39.710 4.715 39.870 ;
      RECT 0.105 40.060 0.405 40.360 ;
      RECT 4.605 40.060 4.905 40.360 ;
      RECT 0.945 40.080 1.205 40.340 ;
      RECT 1.455 40.080 1.715 40.340 ;
      RECT 1.505 40.080 1.665 42.110 ;
      RECT 1.965 40.080 2.225 40.340 ;
      RECT 2.015 40.080 2.175 40.730 ;
      RECT 2.475 40.080 2.735 40.340 ;
      RECT 3.295 40.080 3.555 40.340 ;
      RECT 3.345 40.080 3.505 41.630 ;
      RECT 3.805 40.080 4.065 40.340 ;
      RECT 1.950 40.105 2.240 40.315 ;
      RECT 2.015 40.570 2.905 40.730 ;
      RECT 0.945 41.100 1.205 41.260 ;
      RECT 0.995 41.100 1.155 43.800 ;
      RECT 1.455 41.100 1.715 41.260 ;
      RECT 3.295 41.100 3.555 41.260 ;
      RECT 3.805 41.100 4.065 41.260 ;
      RECT 3.855 41.100 4.015 43.800 ;
      RECT 3.155 41.470 3.505 41.630 ;
      RECT 1.455 41.950 1.715 42.110 ;
      RECT 0.000 42.300 5.010 42.600 ;
      RECT 1.455 42.790 1.715 42.950 ;
      RECT 1.505 42.790 1.665 44.820 ;
      RECT 3.155 43.270 3.505 43.430 ;
      RECT 3.345 43.270 3.505 44.820 ;
      RECT 0.945 43.640 1.205 43.800 ;
      RECT 1.455 43.640 1.715 43.800 ;
      RECT 3.295 43.640 3.555 43.800 ;
      RECT 3.805 43.640 4.065 43.800 ;
      RECT 2.015 44.170 2.905 44.330 ;
      RECT 2.015 44.170 2.175 44.820 ;
      RECT 0.105 44.540 0.405 44.840 ;
      RECT 4.605 44.540 4.905 44.840 ;
      RECT 0.945 44.560 1.205 44.820 ;
      RECT 0.995 44.560 1.155 46.540 ;
      RECT 1.455 44.560 1.715 44.820 ;
      RECT 1.965 44.560 2.225 44.820 ;
      RECT 2.475 44.560 2.735 44.820 ;
      RECT 2.525 44.560 2.685 46.540 ;
      RECT 3.295 44.560 3.555 44.820 ;
      RECT 3.805 44.560 4.065 44.820 ;
      RECT 3.855 44.560 4.015 46.540 ;
      RECT 1.950 44.585 2.240 44.795 ;
      RECT 0.520 45.005 0.810 45.215 ;
      RECT 1.540 45.005 1.970 45.215 ;
      RECT 3.110 45.005 3.540 45.215 ;
      RECT 4.200 45.005 4.490 45.215 ;
      RECT 0.295 45.030 0.810 45.190 ;
      RECT 4.200 45.030 4.715 45.190 ;
      RECT 0.000 45.400 5.010 45.700 ;
      RECT 0.520 45.885 0.810 46.095 ;
      RECT 1.540 45.885 1.970 46.095 ;
      RECT 3.110 45.885 3.540 46.095 ;
      RECT 4.200 45.885 4.490 46.095 ;
      RECT 0.295 45.910 0.810 46.070 ;
      RECT 4.200 45.910 4.715 46.070 ;
      RECT 0.105 46.260 0.405 46.560 ;
      RECT 4.605 46.260 4.905 46.560 ;
      RECT 0.945 46.280 1.205 46.540 ;
      RECT 1.455 46.280 1.715 46.540 ;
      RECT 1.505 46.280 1.665 48.310 ;
      RECT 1.965 46.280 2.225 46.540 ;
      RECT 2.015 46.280 2.175 46.930 ;
      RECT 2.475 46.280 2.735 46.540 ;
      RECT 3.295 46.280 3.555 46.540 ;
      RECT 3.345 46.280 3.505 47.830 ;
      RECT 3.805 46.280 4.065 46.540 ;
      RECT 1.950 46.305 2.240 46.515 ;
      RECT 2.015 46.770 2.905 46.930 ;
      RECT 0.945 47.300 1.205 47.460 ;
      RECT 0.995 47.300 1.155 50.000 ;
      RECT 1.455 47.300 1.715 47.460 ;
      RECT 3.295 47.300 3.555 47.460 ;
      RECT 3.805 47.300 4.065 47.460 ;
      RECT 3.855 47.300 4.015 50.000 ;
      RECT 3.155 47.670 3.505 47.830 ;
      RECT 1.455 48.150 1.715 48.310 ;
      RECT 0.000 48.500 5.010 48.800 ;
      RECT 1.455 48.990 1.715 49.150 ;
      RECT 1.505 48.990 1.665 51.020 ;
      RECT 3.155 49.470 3.505 49.630 ;
      RECT 3.345 49.470 3.505 51.020 ;
      RECT 0.945 49.840 1.205 50.000 ;
      RECT 1.455 49.840 1.715 50.000 ;
      RECT 3.295 49.840 3.555 50.000 ;
      RECT 3.805 49.840 4.065 50.000 ;
      RECT 2.015 50.370 2.905 50.530 ;
      RECT 2.015 50.370 2.175 51.020 ;
      RECT 0.105 50.740 0.405 51.040 ;
      RECT 4.605 50.740 4.905 51.040 ;
      RECT 0.945 50.760 1.205 51.020 ;
      RECT 0.995 50.760 1.155 52.740 ;
      RECT 1.455 50.760 1.715 51.020 ;
      RECT 1.965 50.760 2.225 51.020 ;
      RECT 2.475 50.760 2.735 51.020 ;
      RECT 2.525 50.760 2.685 52.740 ;
      RECT 3.295 50.760 3.555 51.020 ;
      RECT 3.805 50.760 4.065 51.020 ;
      RECT 3.855 50.760 4.015 52.740 ;
      RECT 1.950 50.785 2.240 50.995 ;
      RECT 0.520 51.205 0.810 51.415 ;
      RECT 1.540 51.205 1.970 51.415 ;
      RECT 3.110 51.205 3.540 51.415 ;
      RECT 4.200 51.205 4.490 51.415 ;
      RECT 0.295 51.230 0.810 51.390 ;
      RECT 4.200 51.230 4.715 51.390 ;
      RECT 0.000 51.600 5.010 51.900 ;
      RECT 0.520 52.085 0.810 52.295 ;
      RECT 1.540 52.085 1.970 52.295 ;
      RECT 3.110 52.085 3.540 52.295 ;
      RECT 4.200 52.085 4.490 52.295 ;
      RECT 0.295 52.110 0.810 52.270 ;
      RECT 4.200 52.110 4.715 52.270 ;
      RECT 0.105 52.460 0.405 52.760 ;
      RECT 4.605 52.460 4.905 52.760 ;
      RECT 0.945 52.480 1.205 52.740 ;
      RECT 1.455 52.480 1.715 52.740 ;
      RECT 1.505 52.480 1.665 54.510 ;
      RECT 1.965 52.480 2.225 52.740 ;
      RECT 2.015 52.480 2.175 53.130 ;
      RECT 2.475 52.480 2.735 52.740 ;
      RECT 3.295 52.480 3.555 52.740 ;
      RECT 3.345 52.480 3.505 54.030 ;
      RECT 3.805 52.480 4.065 52.740 ;
      RECT 1.950 52.505 2.240 52.715 ;
      RECT 2.015 52.970 2.905 53.130 ;
      RECT 0.945 53.500 1.205 53.660 ;
      RECT 0.995 53.500 1.155 56.200 ;
      RECT 1.455 53.500 1.715 53.660 ;
      RECT 3.295 53.500 3.555 53.660 ;
      RECT 3.805 53.500 4.065 53.660 ;
      RECT 3.855 53.500 4.015 56.200 ;
      RECT 3.155 53.870 3.505 54.030 ;
      RECT 1.455 54.350 1.715 54.510 ;
      RECT 0.000 54.700 5.010 55.000 ;
      RECT 1.455 55.190 1.715 55.350 ;
      RECT 1.505 55.190 1.665 57.220 ;
      RECT 3.155 55.670 3.505 55.830 ;
      RECT 3.345 55.670 3.505 57.220 ;
      RECT 0.945 56.040 1.205 56.200 ;
      RECT 1.455 56.040 1.715 56.200 ;
      RECT 3.295 56.040 3.555 56.200 ;
      RECT 3.805 56.040 4.065 56.200 ;
      RECT 2.015 56.570 2.905 56.730 ;
      RECT 2.015 56.570 2.175 57.220 ;
      RECT 0.105 56.940 0.405 57.240 ;
      RECT 4.605 56.940 4.905 57.240 ;
      RECT 0.945 56.960 1.205 57.220 ;
      RECT 0.995 56.960 1.155 58.100 ;
      RECT 1.455 56.960 1.715 57.220 ;
      RECT 1.965 56.960 2.225 57.220 ;
      RECT 2.475 56.960 2.735 57.220 ;
      RECT 2.525 56.960 2.685 58.100 ;
      RECT 3.295 56.960 3.555 57.220 ;
      RECT 3.805 56.960 4.065 57.220 ;
      RECT 3.855 56.960 4.015 58.100 ;
      RECT 1.950 56.985 2.240 57.195 ;
      RECT 0.520 57.405 0.810 57.615 ;
      RECT 1.540 57.405 1.970 57.615 ;
      RECT 3.110 57.405 3.540 57.615 ;
      RECT 4.200 57.405 4.490 57.615 ;
      RECT 0.295 57.430 0.810 57.590 ;
      RECT 4.200 57.430 4.715 57.590 ;
      RECT 0.000 57.800 5.010 58.100 ;
    LAYER Metal2 ;
      RECT 1.075 -0.145 1.275 57.950 ;
      RECT 0.565 -0.100 0.765 0.000 ;
      RECT 4.245 -0.100 4.445 0.000 ;
      RECT 3.730 0.000 3.930 58.095 ;
      RECT 0.565 0.200 0.765 5.175 ;
      RECT 4.245 0.200 4.445 5.175 ;
      RECT 0.155 1.165 0.355 57.950 ;
      RECT 4.655 1.165 4.855 57.950 ;
      RECT 0.665 4.930 0.865 6.645 ;
      RECT 4.145 4.930 4.345 6.645 ;
      RECT 1.995 8.350 2.195 54.850 ;
      RECT 1.585 8.640 1.785 9.360 ;
      RECT 3.155 8.640 3.355 9.360 ;
      RECT 0.565 8.645 0.765 9.775 ;
      RECT 4.245 8.645 4.445 10.195 ;
      RECT 4.245 12.705 4.445 14.255 ;
      RECT 0.565 13.125 0.765 14.255 ;
      RECT 1.585 13.540 1.785 14.260 ;
      RECT 3.155 13.540 3.355 14.260 ;
      RECT 1.585 14.840 1.785 15.560 ;
      RECT 3.155 14.840 3.355 15.560 ;
      RECT 0.565 14.845 0.765 15.975 ;
      RECT 4.245 14.845 4.445 16.395 ;
      RECT 4.245 18.905 4.445 20.455 ;
      RECT 0.565 19.325 0.765 20.455 ;
      RECT 1.585 19.740 1.785 20.460 ;
      RECT 3.155 19.740 3.355 20.460 ;
      RECT 1.585 21.040 1.785 21.760 ;
      RECT 3.155 21.040 3.355 21.760 ;
      RECT 0.565 21.045 0.765 22.175 ;
      RECT 4.245 21.045 4.445 22.595 ;
      RECT 4.245 25.105 4.445 26.655 ;
      RECT 0.565 25.525 0.765 26.655 ;
      RECT 1.585 25.940 1.785 26.660 ;
      RECT 3.155 25.940 3.355 26.660 ;
      RECT 1.585 27.240 1.785 27.960 ;
      RECT 3.155 27.240 3.355 27.960 ;
      RECT 0.565 27.245 0.765 28.375 ;
      RECT 4.245 27.245 4.445 28.795 ;
      RECT 4.245 31.305 4.445 32.855 ;
      RECT 0.565 31.725 0.765 32.855 ;
      RECT 1.585 32.140 1.785 32.860 ;
      RECT 3.155 32.140 3.355 32.860 ;
      RECT 1.585 33.440 1.785 34.160 ;
      RECT 3.155 33.440 3.355 34.160 ;
      RECT 0.565 33.445 0.765 34.575 ;
      RECT 4.245 33.445 4.445 34.995 ;
      RECT 4.245 37.505 4.445 39.055 ;
      RECT 0.565 37.925 0.765 39.055 ;
      RECT 1.585 38.340 1.785 39.060 ;
      RECT 3.155 38.340 3.355 39.060 ;
      RECT 1.585 39.640 1.785 40.360 ;
      RECT 3.155 39.640 3.355 40.360 ;
      RECT 0.565 39.645 0.765 40.775 ;
      RECT 4.245 39.645 4.445 41.195 ;
      RECT 4.245 43.705 4.445 45.255 ;
      RECT 0.565 44.125 0.765 45.255 ;
      RECT 1.585 44.540 1.785 45.260 ;
      RECT 3.155 44.540 3.355 45.260 ;
      RECT 1.585 45.840 1.785 46.560 ;
      RECT 3.155 45.840 3.355 46.560 ;
      RECT 0.565 45.845 0.765 46.975 ;
      RECT 4.245 45.845 4.445 47.395 ;
      RECT 4.245 49.905 4.445 51.455 ;
      RECT 0.565 50.325 0.765 51.455 ;
      RECT 1.585 50.740 1.785 51.460 ;
      RECT 3.155 50.740 3.355 51.460 ;
      RECT 1.585 52.040 1.785 52.760 ;
      RECT 3.155 52.040 3.355 52.760 ;
      RECT 0.565 52.045 0.765 53.175 ;
      RECT 4.245 52.045 4.445 53.595 ;
      RECT 4.245 56.105 4.445 57.655 ;
      RECT 0.565 56.525 0.765 57.655 ;
      RECT 1.585 56.940 1.785 57.660 ;
      RECT 3.155 56.940 3.355 57.660 ;
  END
END lbl_dyn1_part

END LIBRARY
