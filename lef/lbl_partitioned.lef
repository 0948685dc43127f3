VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lbl_partitioned
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lbl_partitioned 0 0 ;
  SIZE 5.010 BY 69.150 ;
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
        RECT 1.995 65.850 2.195 69.150 ;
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
        RECT 0.000 17.530 5.010 17.730 ;
    END
  END RS0_0
  PIN RS0_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 21.570 5.010 21.770 ;
    END
  END RS0_1
  PIN RS0_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.530 5.010 50.730 ;
    END
  END RS0_10
  PIN RS0_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 54.570 5.010 54.770 ;
    END
  END RS0_11
  PIN RS0_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 57.130 5.010 57.330 ;
    END
  END RS0_12
  PIN RS0_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 61.170 5.010 61.370 ;
    END
  END RS0_13
  PIN RS0_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 63.730 5.010 63.930 ;
    END
  END RS0_14
  PIN RS0_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 67.770 5.010 67.970 ;
    END
  END RS0_15
  PIN RS0_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 24.130 5.010 24.330 ;
    END
  END RS0_2
  PIN RS0_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 28.170 5.010 28.370 ;
    END
  END RS0_3
  PIN RS0_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 30.730 5.010 30.930 ;
    END
  END RS0_4
  PIN RS0_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.770 5.010 34.970 ;
    END
  END RS0_5
  PIN RS0_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 37.330 5.010 37.530 ;
    END
  END RS0_6
  PIN RS0_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 41.370 5.010 41.570 ;
    END
  END RS0_7
  PIN RS0_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 43.930 5.010 44.130 ;
    END
  END RS0_8
  PIN RS0_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 47.970 5.010 48.170 ;
    END
  END RS0_9
  PIN RS1_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 17.950 5.010 18.150 ;
    END
  END RS1_0
  PIN RS1_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 21.150 5.010 21.350 ;
    END
  END RS1_1
  PIN RS1_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.950 5.010 51.150 ;
    END
  END RS1_10
  PIN RS1_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 54.150 5.010 54.350 ;
    END
  END RS1_11
  PIN RS1_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 57.550 5.010 57.750 ;
    END
  END RS1_12
  PIN RS1_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 60.750 5.010 60.950 ;
    END
  END RS1_13
  PIN RS1_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 64.150 5.010 64.350 ;
    END
  END RS1_14
  PIN RS1_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 67.350 5.010 67.550 ;
    END
  END RS1_15
  PIN RS1_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 24.550 5.010 24.750 ;
    END
  END RS1_2
  PIN RS1_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 27.750 5.010 27.950 ;
    END
  END RS1_3
  PIN RS1_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 31.150 5.010 31.350 ;
    END
  END RS1_4
  PIN RS1_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.350 5.010 34.550 ;
    END
  END RS1_5
  PIN RS1_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 37.750 5.010 37.950 ;
    END
  END RS1_6
  PIN RS1_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 40.950 5.010 41.150 ;
    END
  END RS1_7
  PIN RS1_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 44.350 5.010 44.550 ;
    END
  END RS1_8
  PIN RS1_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 47.550 5.010 47.750 ;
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
        RECT 0.000 16.200 5.010 16.500 ;
    END
  END VSS
  PIN WWL_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 17.110 5.010 17.310 ;
    END
  END WWL_0
  PIN WWL_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 21.990 5.010 22.190 ;
    END
  END WWL_1
  PIN WWL_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.110 5.010 50.310 ;
    END
  END WWL_10
  PIN WWL_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 54.990 5.010 55.190 ;
    END
  END WWL_11
  PIN WWL_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 56.710 5.010 56.910 ;
    END
  END WWL_12
  PIN WWL_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 61.590 5.010 61.790 ;
    END
  END WWL_13
  PIN WWL_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 63.310 5.010 63.510 ;
    END
  END WWL_14
  PIN WWL_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 68.190 5.010 68.390 ;
    END
  END WWL_15
  PIN WWL_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 23.710 5.010 23.910 ;
    END
  END WWL_2
  PIN WWL_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 28.590 5.010 28.790 ;
    END
  END WWL_3
  PIN WWL_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 30.310 5.010 30.510 ;
    END
  END WWL_4
  PIN WWL_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 35.190 5.010 35.390 ;
    END
  END WWL_5
  PIN WWL_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 36.910 5.010 37.110 ;
    END
  END WWL_6
  PIN WWL_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 41.790 5.010 41.990 ;
    END
  END WWL_7
  PIN WWL_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 43.510 5.010 43.710 ;
    END
  END WWL_8
  PIN WWL_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 48.390 5.010 48.590 ;
    END
  END WWL_9
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.150 0.335 0.910 ;
      RECT 1.705 0.150 1.865 0.910 ;
      RECT 2.425 0.150 2.585 10.730 ;
      RECT 3.145 0.150 3.305 0.910 ;
      RECT 4.675 0.150 4.835 0.910 ;
      RECT 0.125 0.550 0.385 0.910 ;
      RECT 0.635 0.550 0.895 0.910 ;
      RECT 1.145 0.550 1.405 0.910 ;
      RECT 1.195 0.550 1.355 1.810 ;
      RECT 1.655 0.550 1.915 0.910 ;
      RECT 3.095 0.550 3.355 0.910 ;
      RECT 3.605 0.550 3.865 0.910 ;
      RECT 3.655 0.550 3.815 1.810 ;
      RECT 4.115 0.550 4.375 0.910 ;
      RECT 4.625 0.550 4.885 0.910 ;
      RECT 1.585 1.105 1.900 1.395 ;
      RECT 3.110 1.105 3.425 1.395 ;
      RECT 0.110 1.145 0.400 1.355 ;
      RECT 4.610 1.145 4.900 1.355 ;
      RECT 0.110 1.170 0.640 1.330 ;
      RECT 4.370 1.170 4.900 1.330 ;
      RECT 0.520 1.625 0.810 1.835 ;
      RECT 4.200 1.625 4.490 1.835 ;
      RECT 0.520 1.650 1.355 1.810 ;
      RECT 3.655 1.650 4.490 1.810 ;
      RECT 1.995 2.015 2.205 2.305 ;
      RECT 2.805 2.015 3.015 2.305 ;
      RECT 0.890 2.130 2.205 2.290 ;
      RECT 1.915 2.130 2.075 6.360 ;
      RECT 2.805 2.130 4.120 2.290 ;
      RECT 2.935 2.130 3.095 6.360 ;
      RECT 1.865 2.500 2.125 6.360 ;
      RECT 2.375 2.500 2.635 6.360 ;
      RECT 2.885 2.500 3.145 6.360 ;
      RECT 0.520 6.595 0.810 6.805 ;
      RECT 4.200 6.595 4.490 6.805 ;
      RECT 0.520 6.620 2.105 6.780 ;
      RECT 2.905 6.620 4.490 6.780 ;
      RECT 0.175 7.100 1.550 7.260 ;
      RECT 0.175 7.100 0.335 8.225 ;
      RECT 3.460 7.100 4.835 7.260 ;
      RECT 4.675 7.100 4.835 8.225 ;
      RECT 0.515 7.530 0.675 7.790 ;
      RECT 4.335 7.530 4.495 7.790 ;
      RECT 0.515 7.580 1.755 7.740 ;
      RECT 1.595 7.580 1.755 10.390 ;
      RECT 3.255 7.580 4.495 7.740 ;
      RECT 3.255 7.580 3.415 10.390 ;
      RECT 0.150 7.935 0.360 8.225 ;
      RECT 4.650 7.935 4.860 8.225 ;
      RECT 0.125 8.000 0.385 8.160 ;
      RECT 1.005 8.000 1.295 8.160 ;
      RECT 1.035 8.000 1.295 8.860 ;
      RECT 1.085 8.000 1.245 9.570 ;
      RECT 1.545 8.000 1.805 8.860 ;
      RECT 3.205 8.000 3.465 8.860 ;
      RECT 3.715 8.000 4.005 8.160 ;
      RECT 3.715 8.000 3.975 8.860 ;
      RECT 3.765 8.000 3.925 9.570 ;
      RECT 4.625 8.000 4.885 8.160 ;
      RECT 2.020 9.310 2.180 10.730 ;
      RECT 2.830 9.310 2.990 10.730 ;
      RECT 1.255 9.790 1.415 10.050 ;
      RECT 3.595 9.790 3.755 10.050 ;
      RECT 0.110 9.815 0.400 10.025 ;
      RECT 4.610 9.815 4.900 10.025 ;
      RECT 0.110 9.840 1.415 10.000 ;
      RECT 2.375 9.840 2.635 10.000 ;
      RECT 3.595 9.840 4.900 10.000 ;
      RECT 0.685 10.230 1.755 10.390 ;
      RECT 0.685 10.230 0.845 11.150 ;
      RECT 3.255 10.230 4.325 10.390 ;
      RECT 4.165 10.230 4.325 11.150 ;
      RECT 0.635 10.570 0.895 10.730 ;
      RECT 1.145 10.570 1.405 10.730 ;
      RECT 1.195 10.570 1.355 11.750 ;
      RECT 1.865 10.570 2.180 10.730 ;
      RECT 2.375 10.570 2.635 10.730 ;
      RECT 2.830 10.570 3.145 10.730 ;
      RECT 3.605 10.570 3.865 10.730 ;
      RECT 3.655 10.570 3.815 11.750 ;
      RECT 4.115 10.570 4.375 10.730 ;
      RECT 0.380 10.990 0.845 11.150 ;
      RECT 4.165 10.990 4.630 11.150 ;
      RECT 0.995 11.380 4.015 11.540 ;
      RECT 0.995 11.380 1.205 12.210 ;
      RECT 2.425 11.380 2.585 16.200 ;
      RECT 3.805 11.380 4.015 12.210 ;
      RECT 0.125 11.750 0.385 12.210 ;
      RECT 0.175 11.750 0.335 13.110 ;
      RECT 0.945 11.750 1.205 12.210 ;
      RECT 1.865 11.750 2.125 12.210 ;
      RECT 2.375 11.750 2.635 12.210 ;
      RECT 2.885 11.750 3.145 12.210 ;
      RECT 3.805 11.750 4.065 12.210 ;
      RECT 4.625 11.750 4.885 12.210 ;
      RECT 4.675 11.750 4.835 13.110 ;
      RECT 2.020 11.900 2.180 12.680 ;
      RECT 2.830 11.900 2.990 12.680 ;
      RECT 1.995 12.390 2.205 12.680 ;
      RECT 2.805 12.390 3.015 12.680 ;
      RECT 1.585 12.405 1.795 12.695 ;
      RECT 3.215 12.405 3.425 12.695 ;
      RECT 0.775 12.470 1.795 12.630 ;
      RECT 3.215 12.470 4.235 12.630 ;
      RECT 0.520 12.925 0.810 13.135 ;
      RECT 4.200 12.925 4.490 13.135 ;
      RECT 0.175 12.950 2.105 13.110 ;
      RECT 2.905 12.950 4.835 13.110 ;
      RECT 0.125 13.320 0.385 15.680 ;
      RECT 0.175 13.320 0.335 16.020 ;
      RECT 0.805 13.320 1.065 15.680 ;
      RECT 1.485 13.320 1.745 15.680 ;
      RECT 1.535 13.320 1.695 16.020 ;
      RECT 3.265 13.320 3.525 15.680 ;
      RECT 3.315 13.320 3.475 16.020 ;
      RECT 3.945 13.320 4.205 15.680 ;
      RECT 4.625 13.320 4.885 15.680 ;
      RECT 4.675 13.320 4.835 16.020 ;
      RECT 0.660 14.355 1.065 14.645 ;
      RECT 3.945 14.355 4.350 14.645 ;
      RECT 0.175 15.860 1.695 16.020 ;
      RECT 3.315 15.860 4.835 16.020 ;
      RECT 0.995 16.500 1.155 17.540 ;
      RECT 2.525 16.500 2.685 17.540 ;
      RECT 3.855 16.500 4.015 17.540 ;
      RECT 0.520 16.685 0.810 16.895 ;
      RECT 1.540 16.685 1.970 16.895 ;
      RECT 3.110 16.685 3.540 16.895 ;
      RECT 4.200 16.685 4.490 16.895 ;
      RECT 0.295 16.710 0.810 16.870 ;
      RECT 4.200 16.710 4.715 16.870 ;
      RECT 0.125 17.080 0.385 17.540 ;
      RECT 0.945 17.080 1.205 17.540 ;
      RECT 1.455 17.080 1.715 17.540 ;
      RECT 1.505 17.080 1.665 19.310 ;
      RECT 1.965 17.080 2.225 17.540 ;
      RECT 2.015 17.080 2.175 17.930 ;
      RECT 2.475 17.080 2.735 17.540 ;
      RECT 3.295 17.080 3.555 17.540 ;
      RECT 3.345 17.080 3.505 18.830 ;
      RECT 3.805 17.080 4.065 17.540 ;
      RECT 4.625 17.080 4.885 17.540 ;
      RECT 0.105 17.160 0.405 17.460 ;
      RECT 4.605 17.160 4.905 17.460 ;
      RECT 1.950 17.205 2.240 17.415 ;
      RECT 2.015 17.770 2.905 17.930 ;
      RECT 0.945 18.300 1.205 18.460 ;
      RECT 0.995 18.300 1.155 21.000 ;
      RECT 1.455 18.300 1.715 18.460 ;
      RECT 3.295 18.300 3.555 18.460 ;
      RECT 3.805 18.300 4.065 18.460 ;
      RECT 3.855 18.300 4.015 21.000 ;
      RECT 3.155 18.670 3.505 18.830 ;
      RECT 1.455 19.150 1.715 19.310 ;
      RECT 0.000 19.500 5.010 19.800 ;
      RECT 1.455 19.990 1.715 20.150 ;
      RECT 1.505 19.990 1.665 22.220 ;
      RECT 3.155 20.470 3.505 20.630 ;
      RECT 3.345 20.470 3.505 22.220 ;
      RECT 0.945 20.840 1.205 21.000 ;
      RECT 1.455 20.840 1.715 21.000 ;
      RECT 3.295 20.840 3.555 21.000 ;
      RECT 3.805 20.840 4.065 21.000 ;
      RECT 2.015 21.370 2.905 21.530 ;
      RECT 2.015 21.370 2.175 22.220 ;
      RECT 0.125 21.760 0.385 22.220 ;
      RECT 0.945 21.760 1.205 22.220 ;
      RECT 0.995 21.760 1.155 24.140 ;
      RECT 1.455 21.760 1.715 22.220 ;
      RECT 1.965 21.760 2.225 22.220 ;
      RECT 2.475 21.760 2.735 22.220 ;
      RECT 2.525 21.760 2.685 24.140 ;
      RECT 3.295 21.760 3.555 22.220 ;
      RECT 3.805 21.760 4.065 22.220 ;
      RECT 3.855 21.760 4.015 24.140 ;
      RECT 4.625 21.760 4.885 22.220 ;
      RECT 0.105 21.840 0.405 22.140 ;
      RECT 4.605 21.840 4.905 22.140 ;
      RECT 1.950 21.885 2.240 22.095 ;
      RECT 0.520 22.405 0.810 22.615 ;
      RECT 1.540 22.405 1.970 22.615 ;
      RECT 3.110 22.405 3.540 22.615 ;
      RECT 4.200 22.405 4.490 22.615 ;
      RECT 0.295 22.430 0.810 22.590 ;
      RECT 4.200 22.430 4.715 22.590 ;
      RECT 0.000 22.800 5.010 23.100 ;
      RECT 0.520 23.285 0.810 23.495 ;
      RECT 1.540 23.285 1.970 23.495 ;
      RECT 3.110 23.285 3.540 23.495 ;
      RECT 4.200 23.285 4.490 23.495 ;
      RECT 0.295 23.310 0.810 23.470 ;
      RECT 4.200 23.310 4.715 23.470 ;
      RECT 0.125 23.680 0.385 24.140 ;
      RECT 0.945 23.680 1.205 24.140 ;
      RECT 1.455 23.680 1.715 24.140 ;
      RECT 1.505 23.680 1.665 25.910 ;
      RECT 1.965 23.680 2.225 24.140 ;
      RECT 2.015 23.680 2.175 24.530 ;
      RECT 2.475 23.680 2.735 24.140 ;
      RECT 3.295 23.680 3.555 24.140 ;
      RECT 3.345 23.680 3.505 25.430 ;
      RECT 3.805 23.680 4.065 24.140 ;
      RECT 4.625 23.680 4.885 24.140 ;
      RECT 0.105 23.760 0.405 24.060 ;
      RECT 4.605 23.760 4.905 24.060 ;
      RECT 1.950 23.805 2.240 24.015 ;
      RECT 2.015 24.370 2.905 24.530 ;
      RECT 0.945 24.900 1.205 25.060 ;
      RECT 0.995 24.900 1.155 27.600 ;
      RECT 1.455 24.900 1.715 25.060 ;
      RECT 3.295 24.900 3.555 25.060 ;
      RECT 3.805 24.900 4.065 25.060 ;
      RECT 3.855 24.900 4.015 27.600 ;
      RECT 3.155 25.270 3.505 25.430 ;
      RECT 1.455 25.750 1.715 25.910 ;
      RECT 0.000 26.100 5.010 26.400 ;
      RECT 1.455 26.590 1.715 26.750 ;
      RECT 1.505 26.590 1.665 28.820 ;
      RECT 3.155 27.070 3.505 27.230 ;
      RECT 3.345 27.070 3.505 28.820 ;
      RECT 0.945 27.440 1.205 27.600 ;
      RECT 1.455 27.440 1.715 27.600 ;
      RECT 3.295 27.440 3.555 27.600 ;
      RECT 3.805 27.440 4.065 27.600 ;
      RECT 2.015 27.970 2.905 28.130 ;
      RECT 2.015 27.970 2.175 28.820 ;
      RECT 0.125 28.360 0.385 28.820 ;
      RECT 0.945 28.360 1.205 28.820 ;
      RECT 0.995 28.360 1.155 30.740 ;
      RECT 1.455 28.360 1.715 28.820 ;
      RECT 1.965 28.360 2.225 28.820 ;
      RECT 2.475 28.360 2.735 28.820 ;
      RECT 2.525 28.360 2.685 30.740 ;
      RECT 3.295 28.360 3.555 28.820 ;
      RECT 3.805 28.360 4.065 28.820 ;
      RECT 3.855 28.360 4.015 30.740 ;
      RECT 4.625 28.360 4.885 28.820 ;
      RECT 0.105 28.440 0.405 28.740 ;
      RECT 4.605 28.440 4.905 28.740 ;
      RECT 1.950 28.485 2.240 28.695 ;
      RECT 0.520 29.005 0.810 29.215 ;
      RECT 1.540 29.005 1.970 29.215 ;
      RECT 3.110 29.005 3.540 29.215 ;
      RECT 4.200 29.005 4.490 29.215 ;
      RECT 0.295 29.030 0.810 29.190 ;
      RECT 4.200 29.030 4.715 29.190 ;
      RECT 0.000 29.400 5.010 29.700 ;
      RECT 0.520 29.885 0.810 30.095 ;
      RECT 1.540 29.885 1.970 30.095 ;
      RECT 3.110 29.885 3.540 30.095 ;
      RECT 4.200 29.885 4.490 30.095 ;
      RECT 0.295 29.910 0.810 30.070 ;
      RECT 4.200 29.910 4.715 30.070 ;
      RECT 0.125 30.280 0.385 30.740 ;
      RECT 0.945 30.280 1.205 30.740 ;
      RECT 1.455 30.280 1.715 30.740 ;
      RECT 1.505 30.280 1.665 32.510 ;
      RECT 1.965 30.280 2.225 30.740 ;
      RECT 2.015 30.280 2.175 31.130 ;
      RECT 2.475 30.280 2.735 30.740 ;
      RECT 3.295 30.280 3.555 30.740 ;
      RECT 3.345 30.280 3.505 32.030 ;
      RECT 3.805 30.280 4.065 30.740 ;
      RECT 4.625 30.280 4.885 30.740 ;
      RECT 0.105 30.360 0.405 30.660 ;
      RECT 4.605 30.360 4.905 30.660 ;
      RECT 1.950 30.405 2.240 30.615 ;
      RECT 2.015 30.970 2.905 31.130 ;
      RECT 0.945 31.500 1.205 31.660 ;
      RECT 0.995 31.500 1.155 34.200 ;
      RECT 1.455 31.500 1.715 31.660 ;
      RECT 3.295 31.500 3.555 31.660 ;
      RECT 3.805 31.500 4.065 31.660 ;
      RECT 3.855 31.500 4.015 34.200 ;
      RECT 3.155 31.870 3.505 32.030 ;
      RECT 1.455 32.350 1.715 32.510 ;
      RECT 0.000 32.700 5.010 33.000 ;
      RECT 1.455 33.190 1.715 33.350 ;
      RECT 1.505 33.190 1.665 35.420 ;
      RECT 3.155 33.670 3.505 33.830 ;
      RECT 3.345 33.670 3.505 35.420 ;
      RECT 0.945 34.040 1.205 34.200 ;
      RECT 1.455 34.040 1.715 34.200 ;
      RECT 3.295 34.040 3.555 34.200 ;
      RECT 3.805 34.040 4.065 34.200 ;
      RECT 2.015 34.570 2.905 34.730 ;
      RECT 2.015 34.570 2.175 35.420 ;
      RECT 0.125 34.960 0.385 35.420 ;
      RECT 0.945 34.960 1.205 35.420 ;
      RECT 0.995 34.960 1.155 37.340 ;
      RECT 1.455 34.960 1.715 35.420 ;
      RECT 1.965 34.960 2.225 35.420 ;
      RECT 2.475 34.960 2.735 35.420 ;
      RECT 2.525 34.960 2.685 37.340 ;
      RECT 3.295 34.960 3.555 35.420 ;
      RECT 3.805 34.960 4.065 35.420 ;
      RECT 3.855 34.960 4.015 37.340 ;
      RECT 4.625 34.960 4.885 35.420 ;
      RECT 0.105 35.040 0.405 35.340 ;
      RECT 4.605 35.040 4.905 35.340 ;
      RECT 1.950 35.085 2.240 35.295 ;
      RECT 0.520 35.605 0.810 35.815 ;
      RECT 1.540 35.605 1.970 35.815 ;
      RECT 3.110 35.605 3.540 35.815 ;
      RECT 4.200 35.605 4.490 35.815 ;
      RECT 0.295 35.630 0.810 35.790 ;
      RECT 4.200 35.630 4.715 35.790 ;
      RECT 0.000 36.000 5.010 36.300 ;
      RECT 0.520 36.485 0.810 36.695 ;
      RECT 1.540 36.485 1.970 36.695 ;
      RECT 3.110 36.485 3.540 36.695 ;
      RECT 4.200 36.485 4.490 36.695 ;
      RECT 0.295 36.510 0.810 36.670 ;
      RECT 4.200 36.510 4.715 36.670 ;
      RECT 0.125 36.880 0.385 37.340 ;
      RECT 0.945 36.880 1.205 37.340 ;
      RECT 1.455 36.880 1.715 37.340 ;
      RECT 1.505 36.880 1.665 39.110 ;
      RECT 1.965 36.880 2.225 37.340 ;
      RECT 2.015 36.880 2.175 37.730 ;
      RECT 2.475 36.880 2.735 37.340 ;
      RECT 3.295 36.880 3.555 37.340 ;
      RECT 3.345 36.880 3.505 38.630 ;
      RECT 3.805 36.880 4.065 37.340 ;
      RECT 4.625 36.880 4.885 37.340 ;
      RECT 0.105 36.960 0.405 37.260 ;
      RECT 4.605 36.960 4.905 37.260 ;
      RECT 1.950 37.005 2.240 37.215 ;
      RECT 2.015 37.570 2.905 37.730 ;
      RECT 0.945 38.100 1.205 38.260 ;
      RECT 0.995 38.100 1.155 40.800 ;
      RECT 1.455 38.100 1.715 38.260 ;
      RECT 3.295 38.100 3.555 38.260 ;
      RECT 3.805 38.100 4.065 38.260 ;
      RECT 3.855 38.100 4.015 40.800 ;
      RECT 3.155 38.470 3.505 38.630 ;
      RECT 1.455 38.950 1.715 39.110 ;
      RECT 0.000 39.300 5.010 39.600 ;
      RECT 1.455 39.790 1.715 39.950 ;
      RECT 1.505 39.790 1.665 42.020 ;
      RECT 3.155 40.270 3.505 40.430 ;
      RECT 3.345 40.270 3.505 42.020 ;
      RECT 0.945 40.640 1.205 40.800 ;
      RECT 1.455 40.640 1.715 40.800 ;
      RECT 3.295 40.640 3.555 40.800 ;
      RECT 3.805 40.640 4.065 40.800 ;
      RECT 2.015 41.170 2.905 41.330 ;
      RECT 2.015 41.170 2.175 42.020 ;
      RECT 0.125 41.560 0.385 42.020 ;
      RECT 0.945 41.560 1.205 42.020 ;
      RECT 0.995 41.560 1.155 43.940 ;
      RECT 1.455 41.560 1.715 42.020 ;
      RECT 1.965 41.560 2.225 42.020 ;
      RECT 2.475 41.560 2.735 42.020 ;
      RECT 2.525 41.560 2.685 43.940 ;
      RECT 3.295 41.560 3.555 42.020 ;
      RECT 3.805 41.560 4.065 42.020 ;
      RECT 3.855 41.560 4.015 43.940 ;
      RECT 4.625 41.560 4.885 42.020 ;
      RECT 0.105 41.640 0.405 41.940 ;
      RECT 4.605 41.640 4.905 41.940 ;
      RECT 1.950 41.685 2.240 41.895 ;
      RECT 0.520 42.205 0.810 42.415 ;
      RECT 1.540 42.205 1.970 42.415 ;
      RECT 3.110 42.205 3.540 42.415 ;
      RECT 4.200 42.205 4.490 42.415 ;
      RECT 0.295 42.230 0.810 42.390 ;
      RECT 4.200 42.230 4.715 42.390 ;
      RECT 0.000 42.600 5.010 42.900 ;
      RECT 0.520 43.085 0.810 43.295 ;
      RECT 1.540 43.085 1.970 43.295 ;
      RECT 3.110 43.085 3.540 43.295 ;
      RECT 4.200 43.085 4.490 43.295 ;
      RECT 0.295 43.110 0.810 43.270 ;
      RECT 4.200 43.110 4.715 43.270 ;
      RECT 0.125 43.480 0.385 43.940 ;
      RECT 0.945 43.480 1.205 43.940 ;
      RECT 1.455 43.480 1.715 43.940 ;
      RECT 1.505 43.480 1.665 45.710 ;
      RECT 1.965 43.480 2.225 43.940 ;
      RECT 2.015 43.480 2.175 44.330 ;
      RECT 2.475 43.480 2.735 43.940 ;
      RECT 3.295 43.480 3.555 43.940 ;
      RECT 3.345 43.480 3.505 45.230 ;
      RECT 3.805 43.480 4.065 43.940 ;
      RECT 4.625 43.480 4.885 43.940 ;
      RECT 0.105 43.560 0.405 43.860 ;
      RECT 4.605 43.560 4.905 43.860 ;
      RECT 1.950 43.605 2.240 43.815 ;
      RECT 2.015 44.170 2.905 44.330 ;
      RECT 0.945 44.700 1.205 44.860 ;
      RECT 0.995 44.700 1.155 47.400 ;
      RECT 1.455 44.700 1.715 44.860 ;
      RECT 3.295 44.700 3.555 44.860 ;
      RECT 3.805 44.700 4.065 44.860 ;
      RECT 3.855 44.700 4.015 47.400 ;
      RECT 3.155 45.070 3.505 45.230 ;
      RECT 1.455 45.550 1.715 45.710 ;
      RECT 0.000 45.900 5.010 46.200 ;
      RECT 1.455 46.390 1.715 46.550 ;
      RECT 1.505 46.390 1.665 48.620 ;
      RECT 3.155 46.870 3.505 47.030 ;
      RECT 3.345 46.870 3.505 48.620 ;
      RECT 0.945 47.240 1.205 47.400 ;
      RECT 1.455 47.240 1.715 47.400 ;
      RECT 3.295 47.240 3.555 47.400 ;
      RECT 3.805 47.240 4.065 47.400 ;
      RECT 2.015 47.770 2.905 47.930 ;
      RECT 2.015 47.770 2.175 48.620 ;
      RECT 0.125 48.160 0.385 48.620 ;
      RECT 0.945 48.160 1.205 48.620 ;
      RECT 0.995 48.160 1.155 50.540 ;
      RECT 1.455 48.160 1.715 48.620 ;
      RECT 1.965 48.160 2.225 48.620 ;
      RECT 2.475 48.160 2.735 48.620 ;
      RECT 2.525 48.160 2.685 50.540 ;
      RECT 3.295 48.160 3.555 48.620 ;
      RECT 3.805 48.160 4.065 48.620 ;
      RECT 3.855 48.160 4.015 50.540 ;
      RECT 4.625 48.160 4.885 48.620 ;
      RECT 0.105 48.240 0.405 48.540 ;
      RECT 4.605 48.240 4.905 48.540 ;
      RECT 1.950 48.285 2.240 48.495 ;
      RECT 0.520 48.805 0.810 49.015 ;
      RECT 1.540 48.805 1.970 49.015 ;
      RECT 3.110 48.805 3.540 49.015 ;
      RECT 4.200 48.805 4.490 49.015 ;
      RECT 0.295 48.830 0.810 48.990 ;
      RECT 4.200 48.830 4.715 48.990 ;
      RECT 0.000 49.200 5.010 49.500 ;
      RECT 0.520 49.685 0.810 49.895 ;
      RECT 1.540 49.685 1.970 49.895 ;
      RECT 3.110 49.685 3.540 49.895 ;
      RECT 4.200 49.685 4.490 49.895 ;
      RECT 0.295 49.710 0.810 49.870 ;
      RECT 4.200 49.710 4.715 49.870 ;
      RECT 0.125 50.080 0.385 50.540 ;
      RECT 0.945 50.080 1.205 50.540 ;
      RECT 1.455 50.080 1.715 50.540 ;
      RECT 1.505 50.080 1.665 52.310 ;
      RECT 1.965 50.080 2.225 50.540 ;
      RECT 2.015 50.080 2.175 50.930 ;
      RECT 2.475 50.080 2.735 50.540 ;
      RECT 3.295 50.080 3.555 50.540 ;
      RECT 3.345 50.080 3.505 51.830 ;
      RECT 3.805 50.080 4.065 50.540 ;
      RECT 4.625 50.080 4.885 50.540 ;
      RECT 0.105 50.160 0.405 50.460 ;
      RECT 4.605 50.160 4.905 50.460 ;
      RECT 1.950 50.205 2.240 50.415 ;
      RECT 2.015 50.770 2.905 50.930 ;
      RECT 0.945 51.300 1.205 51.460 ;
      RECT 0.995 51.300 1.155 54.000 ;
      RECT 1.455 51.300 1.715 51.460 ;
      RECT 3.295 51.300 3.555 51.460 ;
      RECT 3.805 51.300 4.065 51.460 ;
      RECT 3.855 51.300 4.015 54.000 ;
      RECT 3.155 51.670 3.505 51.830 ;
      RECT 1.455 52.150 1.715 52.310 ;
      RECT 0.000 52.500 5.010 52.800 ;
      RECT 1.455 52.990 1.715 53.150 ;
      RECT 1.505 52.990 1.665 55.220 ;
      RECT 3.155 53.470 3.505 53.630 ;
      RECT 3.345 53.470 3.505 55.220 ;
      RECT 0.945 53.840 1.205 54.000 ;
      RECT 1.455 53.840 1.715 54.000 ;
      RECT 3.295 53.840 3.555 54.000 ;
      RECT 3.805 53.840 4.065 54.000 ;
      RECT 2.015 54.370 2.905 54.530 ;
      RECT 2.015 54.370 2.175 55.220 ;
      RECT 0.125 54.760 0.385 55.220 ;
      RECT 0.945 54.760 1.205 55.220 ;
      RECT 0.995 54.760 1.155 57.140 ;
      RECT 1.455 54.760 1.715 55.220 ;
      RECT 1.965 54.760 2.225 55.220 ;
      RECT 2.475 54.760 2.735 55.220 ;
      RECT 2.525 54.760 2.685 57.140 ;
      RECT 3.295 54.760 3.555 55.220 ;
      RECT 3.805 54.760 4.065 55.220 ;
      RECT 3.855 54.760 4.015 57.140 ;
      RECT 4.625 54.760 4.885 55.220 ;
      RECT 0.105 54.840 0.405 55.140 ;
      RECT 4.605 54.840 4.905 55.140 ;
      RECT 1.950 54.885 2.240 55.095 ;
      RECT 0.520 55.405 0.810 55.615 ;
      RECT 1.540 55.405 1.970 55.615 ;
      RECT 3.110 55.405 3.540 55.615 ;
      RECT 4.200 55.405 4.490 55.615 ;
      RECT 0.295 55.430 0.810 55.590 ;
      RECT 4.200 55.430 4.715 55.590 ;
      RECT 0.000 55.800 5.010 56.100 ;
      RECT 0.520 56.285 0.810 56.495 ;
      RECT 1.540 56.285 1.970 56.495 ;
      RECT 3.110 56.285 3.540 56.495 ;
      RECT 4.200 56.285 4.490 56.495 ;
      RECT 0.295 56.310 0.810 56.470 ;
      RECT 4.200 56.310 4.715 56.470 ;
      RECT 0.125 56.680 0.385 57.140 ;
      RECT 0.945 56.680 1.205 57.140 ;
      RECT 1.455 56.680 1.715 57.140 ;
      RECT 1.505 56.680 1.665 58.910 ;
      RECT 1.965 56.680 2.225 57.140 ;
      RECT 2.015 56.680 2.175 57.530 ;
      RECT 2.475 56.680 2.735 57.140 ;
      RECT 3.295 56.680 3.555 57.140 ;
      RECT 3.345 56.680 3.505 58.430 ;
      RECT 3.805 56.680 4.065 57.140 ;
      RECT 4.625 56.680 4.885 57.140 ;
      RECT 0.105 56.760 0.405 57.060 ;
      RECT 4.605 56.760 4.905 57.060 ;
      RECT 1.950 56.805 2.240 57.015 ;
      RECT 2.015 57.370 2.905 57.530 ;
      RECT 0.945 57.900 1.205 58.060 ;
      RECT 0.995 57.900 1.155 60.600 ;
      RECT 1.455 57.900 1.715 58.060 ;
      RECT 3.295 57.900 3.555 58.060 ;
      RECT 3.805 57.900 4.065 58.060 ;
      RECT 3.855 57.900 4.015 60.600 ;
      RECT 3.155 58.270 3.505 58.430 ;
      RECT 1.455 58.750 1.715 58.910 ;
      RECT 0.000 59.100 5.010 59.400 ;
      RECT 1.455 59.590 1.715 59.750 ;
      RECT 1.505 59.590 1.665 61.820 ;
      RECT 3.155 60.070 3.505 60.230 ;
      RECT 3.345 60.070 3.505 61.820 ;
      RECT 0.945 60.440 1.205 60.600 ;
      RECT 1.455 60.440 1.715 60.600 ;
      RECT 3.295 60.440 3.555 60.600 ;
      RECT 3.805 60.440 4.065 60.600 ;
      RECT 2.015 60.970 2.905 61.130 ;
      RECT 2.015 60.970 2.175 61.820 ;
      RECT 0.125 61.360 0.385 61.820 ;
      RECT 0.945 61.360 1.205 61.820 ;
      RECT 0.995 61.360 1.155 63.740 ;
      RECT 1.455 61.360 1.715 61.820 ;
      RECT 1.965 61.360 2.225 61.820 ;
      RECT 2.475 61.360 2.735 61.820 ;
      RECT 2.525 61.360 2.685 63.740 ;
      RECT 3.295 61.360 3.555 61.820 ;
      RECT 3.805 61.360 4.065 61.820 ;
      RECT 3.855 61.360 4.015 63.740 ;
      RECT 4.625 61.360 4.885 61.820 ;
      RECT 0.105 61.440 0.405 61.740 ;
      RECT 4.605 61.440 4.905 61.740 ;
      RECT 1.950 61.485 2.240 61.695 ;
      RECT 0.520 62.005 0.810 62.215 ;
      RECT 1.540 62.005 1.970 62.215 ;
      RECT 3.110 62.005 3.540 62.215 ;
      RECT 4.200 62.005 4.490 62.215 ;
      RECT 0.295 62.030 0.810 62.190 ;
      RECT 4.200 62.030 4.715 62.190 ;
      RECT 0.000 62.400 5.010 62.700 ;
      RECT 0.520 62.885 0.810 63.095 ;
      RECT 1.540 62.885 1.970 63.095 ;
      RECT 3.110 62.885 3.540 63.095 ;
      RECT 4.200 62.885 4.490 63.095 ;
      RECT 0.295 62.910 0.810 63.070 ;
      RECT 4.200 62.910 4.715 63.070 ;
      RECT 0.125 63.280 0.385 63.740 ;
      RECT 0.945 63.280 1.205 63.740 ;
      RECT 1.455 63.280 1.715 63.740 ;
      RECT 1.505 63.280 1.665 65.510 ;
      RECT 1.965 63.280 2.225 63.740 ;
      RECT 2.015 63.280 2.175 64.130 ;
      RECT 2.475 63.280 2.735 63.740 ;
      RECT 3.295 63.280 3.555 63.740 ;
      RECT 3.345 63.280 3.505 65.030 ;
      RECT 3.805 63.280 4.065 63.740 ;
      RECT 4.625 63.280 4.885 63.740 ;
      RECT 0.105 63.360 0.405 63.660 ;
      RECT 4.605 63.360 4.905 63.660 ;
      RECT 1.950 63.405 2.240 63.615 ;
      RECT 2.015 63.970 2.905 64.130 ;
      RECT 0.945 64.500 1.205 64.660 ;
      RECT 0.995 64.500 1.155 67.200 ;
      RECT 1.455 64.500 1.715 64.660 ;
      RECT 3.295 64.500 3.555 64.660 ;
      RECT 3.805 64.500 4.065 64.660 ;
      RECT 3.855 64.500 4.015 67.200 ;
      RECT 3.155 64.870 3.505 65.030 ;
      RECT 1.455 65.350 1.715 65.510 ;
      RECT 0.000 65.700 5.010 66.000 ;
      RECT 1.455 66.190 1.715 66.350 ;
      RECT 1.505 66.190 1.665 68.420 ;
      RECT 3.155 66.670 3.505 66.830 ;
      RECT 3.345 66.670 3.505 68.420 ;
      RECT 0.945 67.040 1.205 67.200 ;
      RECT 1.455 67.040 1.715 67.200 ;
      RECT 3.295 67.040 3.555 67.200 ;
      RECT 3.805 67.040 4.065 67.200 ;
      RECT 2.015 67.570 2.905 67.730 ;
      RECT 2.015 67.570 2.175 68.420 ;
      RECT 0.125 67.960 0.385 68.420 ;
      RECT 0.945 67.960 1.205 68.420 ;
      RECT 0.995 67.960 1.155 69.300 ;
      RECT 1.455 67.960 1.715 68.420 ;
      RECT 1.965 67.960 2.225 68.420 ;
      RECT 2.475 67.960 2.735 68.420 ;
      RECT 2.525 67.960 2.685 69.300 ;
      RECT 3.295 67.960 3.555 68.420 ;
      RECT 3.805 67.960 4.065 68.420 ;
      RECT 3.855 67.960 4.015 69.300 ;
      RECT 4.625 67.960 4.885 68.420 ;
      RECT 0.105 68.040 0.405 68.340 ;
      RECT 4.605 68.040 4.905 68.340 ;
      RECT 1.950 68.085 2.240 68.295 ;
      RECT 0.520 68.605 0.810 68.815 ;
      RECT 1.540 68.605 1.970 68.815 ;
      RECT 3.110 68.605 3.540 68.815 ;
      RECT 4.200 68.605 4.490 68.815 ;
      RECT 0.295 68.630 0.810 68.790 ;
      RECT 4.200 68.630 4.715 68.790 ;
      RECT 0.000 69.000 5.010 69.300 ;
    LAYER Metal2 ;
      RECT 1.075 -0.145 1.275 69.150 ;
      RECT 1.500 -0.100 1.700 0.000 ;
      RECT 3.310 -0.100 3.510 0.000 ;
      RECT 3.730 0.000 3.930 69.295 ;
      RECT 1.500 0.200 1.700 0.830 ;
      RECT 3.310 0.200 3.510 0.830 ;
      RECT 1.500 0.630 2.400 0.830 ;
      RECT 2.200 0.630 2.400 12.635 ;
      RECT 2.610 0.630 3.510 0.830 ;
      RECT 2.610 0.630 2.810 12.635 ;
      RECT 0.155 1.105 0.355 2.985 ;
      RECT 1.590 1.105 1.790 12.695 ;
      RECT 3.220 1.105 3.420 12.695 ;
      RECT 4.655 1.105 4.855 2.985 ;
      RECT 0.565 1.585 0.765 13.175 ;
      RECT 4.245 1.585 4.445 13.175 ;
      RECT 2.000 2.015 2.400 2.305 ;
      RECT 2.610 2.015 3.010 2.305 ;
      RECT 0.155 7.935 0.355 69.150 ;
      RECT 4.655 7.935 4.855 69.150 ;
      RECT 2.000 12.390 2.200 12.680 ;
      RECT 2.810 12.390 3.010 12.680 ;
      RECT 0.665 12.930 0.865 14.645 ;
      RECT 4.145 12.930 4.345 14.645 ;
      RECT 1.995 16.350 2.195 65.850 ;
      RECT 1.585 16.640 1.785 17.360 ;
      RECT 3.155 16.640 3.355 17.360 ;
      RECT 0.565 16.645 0.765 17.775 ;
      RECT 4.245 16.645 4.445 18.195 ;
      RECT 4.245 21.105 4.445 22.655 ;
      RECT 0.565 21.525 0.765 22.655 ;
      RECT 1.585 21.940 1.785 22.660 ;
      RECT 3.155 21.940 3.355 22.660 ;
      RECT 1.585 23.240 1.785 23.960 ;
      RECT 3.155 23.240 3.355 23.960 ;
      RECT 0.565 23.245 0.765 24.375 ;
      RECT 4.245 23.245 4.445 24.795 ;
      RECT 4.245 27.705 4.445 29.255 ;
      RECT 0.565 28.125 0.765 29.255 ;
      RECT 1.585 28.540 1.785 29.260 ;
      RECT 3.155 28.540 3.355 29.260 ;
      RECT 1.585 29.840 1.785 30.560 ;
      RECT 3.155 29.840 3.355 30.560 ;
      RECT 0.565 29.845 0.765 30.975 ;
      RECT 4.245 29.845 4.445 31.395 ;
      RECT 4.245 34.305 4.445 35.855 ;
      RECT 0.565 34.725 0.765 35.855 ;
      RECT 1.585 35.140 1.785 35.860 ;
      RECT 3.155 35.140 3.355 35.860 ;
      RECT 1.585 36.440 1.785 37.160 ;
      RECT 3.155 36.440 3.355 37.160 ;
      RECT 0.565 36.445 0.765 37.575 ;
      RECT 4.245 36.445 4.445 37.995 ;
      RECT 4.245 40.905 4.445 42.455 ;
      RECT 0.565 41.325 0.765 42.455 ;
      RECT 1.585 41.740 1.785 42.460 ;
      RECT 3.155 41.740 3.355 42.460 ;
      RECT 1.585 43.040 1.785 43.760 ;
      RECT 3.155 43.040 3.355 43.760 ;
      RECT 0.565 43.045 0.765 44.175 ;
      RECT 4.245 43.045 4.445 44.595 ;
      RECT 4.245 47.505 4.445 49.055 ;
      RECT 0.565 47.925 0.765 49.055 ;
      RECT 1.585 48.340 1.785 49.060 ;
      RECT 3.155 48.340 3.355 49.060 ;
      RECT 1.585 49.640 1.785 50.360 ;
      RECT 3.155 49.640 3.355 50.360 ;
      RECT 0.565 49.645 0.765 50.775 ;
      RECT 4.245 49.645 4.445 51.195 ;
      RECT 4.245 54.105 4.445 55.655 ;
      RECT 0.565 54.525 0.765 55.655 ;
      RECT 1.585 54.940 1.785 55.660 ;
      RECT 3.155 54.940 3.355 55.660 ;
      RECT 1.585 56.240 1.785 56.960 ;
      RECT 3.155 56.240 3.355 56.960 ;
      RECT 0.565 56.245 0.765 57.375 ;
      RECT 4.245 56.245 4.445 57.795 ;
      RECT 4.245 60.705 4.445 62.255 ;
      RECT 0.565 61.125 0.765 62.255 ;
      RECT 1.585 61.540 1.785 62.260 ;
      RECT 3.155 61.540 3.355 62.260 ;
      RECT 1.585 62.840 1.785 63.560 ;
      RECT 3.155 62.840 3.355 63.560 ;
      RECT 0.565 62.845 0.765 63.975 ;
      RECT 4.245 62.845 4.445 64.395 ;
      RECT 4.245 67.305 4.445 68.855 ;
      RECT 0.565 67.725 0.765 68.855 ;
      RECT 1.585 68.140 1.785 68.860 ;
      RECT 3.155 68.140 3.355 68.860 ;
    LAYER Metal3 ;
      RECT 2.505 1.900 5.010 2.100 ;
      RECT 2.505 2.740 5.010 2.940 ;
  END
END lbl_partitioned

END LIBRARY
