VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lbl_lcr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lbl_lcr 0 0 ;
  SIZE 5.010 BY 54.150 ;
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
        RECT 1.995 51.050 2.195 54.150 ;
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
        RECT 0.000 5.730 5.010 5.930 ;
    END
  END RS0_0
  PIN RS0_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 9.370 5.010 9.570 ;
    END
  END RS0_1
  PIN RS0_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 36.730 5.010 36.930 ;
    END
  END RS0_10
  PIN RS0_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 40.370 5.010 40.570 ;
    END
  END RS0_11
  PIN RS0_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 42.930 5.010 43.130 ;
    END
  END RS0_12
  PIN RS0_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.570 5.010 46.770 ;
    END
  END RS0_13
  PIN RS0_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 49.130 5.010 49.330 ;
    END
  END RS0_14
  PIN RS0_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.770 5.010 52.970 ;
    END
  END RS0_15
  PIN RS0_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 11.930 5.010 12.130 ;
    END
  END RS0_2
  PIN RS0_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 15.570 5.010 15.770 ;
    END
  END RS0_3
  PIN RS0_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 18.130 5.010 18.330 ;
    END
  END RS0_4
  PIN RS0_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 21.770 5.010 21.970 ;
    END
  END RS0_5
  PIN RS0_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 24.330 5.010 24.530 ;
    END
  END RS0_6
  PIN RS0_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 27.970 5.010 28.170 ;
    END
  END RS0_7
  PIN RS0_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 30.530 5.010 30.730 ;
    END
  END RS0_8
  PIN RS0_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.170 5.010 34.370 ;
    END
  END RS0_9
  PIN RS1_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.150 5.010 6.350 ;
    END
  END RS1_0
  PIN RS1_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 8.950 5.010 9.150 ;
    END
  END RS1_1
  PIN RS1_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 37.150 5.010 37.350 ;
    END
  END RS1_10
  PIN RS1_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 39.950 5.010 40.150 ;
    END
  END RS1_11
  PIN RS1_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 43.350 5.010 43.550 ;
    END
  END RS1_12
  PIN RS1_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.150 5.010 46.350 ;
    END
  END RS1_13
  PIN RS1_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 49.550 5.010 49.750 ;
    END
  END RS1_14
  PIN RS1_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.350 5.010 52.550 ;
    END
  END RS1_15
  PIN RS1_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 12.350 5.010 12.550 ;
    END
  END RS1_2
  PIN RS1_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 15.150 5.010 15.350 ;
    END
  END RS1_3
  PIN RS1_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 18.550 5.010 18.750 ;
    END
  END RS1_4
  PIN RS1_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 21.350 5.010 21.550 ;
    END
  END RS1_5
  PIN RS1_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 24.750 5.010 24.950 ;
    END
  END RS1_6
  PIN RS1_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 27.550 5.010 27.750 ;
    END
  END RS1_7
  PIN RS1_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 30.950 5.010 31.150 ;
    END
  END RS1_8
  PIN RS1_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 33.750 5.010 33.950 ;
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
        RECT 0.000 4.400 5.010 4.700 ;
    END
  END VSS
  PIN WWL_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.310 5.010 5.510 ;
    END
  END WWL_0
  PIN WWL_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 9.790 5.010 9.990 ;
    END
  END WWL_1
  PIN WWL_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 36.310 5.010 36.510 ;
    END
  END WWL_10
  PIN WWL_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 40.790 5.010 40.990 ;
    END
  END WWL_11
  PIN WWL_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 42.510 5.010 42.710 ;
    END
  END WWL_12
  PIN WWL_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.990 5.010 47.190 ;
    END
  END WWL_13
  PIN WWL_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 48.710 5.010 48.910 ;
    END
  END WWL_14
  PIN WWL_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 53.190 5.010 53.390 ;
    END
  END WWL_15
  PIN WWL_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 11.510 5.010 11.710 ;
    END
  END WWL_2
  PIN WWL_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 15.990 5.010 16.190 ;
    END
  END WWL_3
  PIN WWL_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 17.710 5.010 17.910 ;
    END
  END WWL_4
  PIN WWL_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 22.190 5.010 22.390 ;
    END
  END WWL_5
  PIN WWL_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 23.910 5.010 24.110 ;
    END
  END WWL_6
  PIN WWL_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 28.390 5.010 28.590 ;
    END
  END WWL_7
  PIN WWL_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 30.110 5.010 30.310 ;
    END
  END WWL_8
  PIN WWL_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.590 5.010 34.790 ;
    END
  END WWL_9
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.150 0.335 2.880 ;
      RECT 1.555 0.150 1.715 0.910 ;
      RECT 3.295 0.150 3.455 0.910 ;
      RECT 4.675 0.150 4.835 2.880 ;
      RECT 0.620 0.520 0.910 0.835 ;
      RECT 0.635 0.520 0.895 0.910 ;
      RECT 4.100 0.520 4.390 0.835 ;
      RECT 4.115 0.520 4.375 0.910 ;
      RECT 0.125 0.550 0.385 0.910 ;
      RECT 1.505 0.550 1.765 0.910 ;
      RECT 3.245 0.550 3.505 0.910 ;
      RECT 4.625 0.550 4.885 0.910 ;
      RECT 0.515 1.120 0.675 1.380 ;
      RECT 4.335 1.120 4.495 1.380 ;
      RECT 1.865 1.145 2.155 1.355 ;
      RECT 2.855 1.145 3.145 1.355 ;
      RECT 0.515 1.170 2.155 1.330 ;
      RECT 2.855 1.170 4.495 1.330 ;
      RECT 2.360 1.625 2.650 1.835 ;
      RECT 0.685 1.650 1.065 1.810 ;
      RECT 0.685 1.650 0.845 4.000 ;
      RECT 1.285 1.650 3.725 1.810 ;
      RECT 3.945 1.650 4.325 1.810 ;
      RECT 4.165 1.650 4.325 4.000 ;
      RECT 0.125 2.020 0.385 2.880 ;
      RECT 0.635 2.020 0.895 2.880 ;
      RECT 4.115 2.020 4.375 2.880 ;
      RECT 4.625 2.020 4.885 2.880 ;
      RECT 0.110 3.065 0.400 3.380 ;
      RECT 4.610 3.065 4.900 3.380 ;
      RECT 0.110 3.090 0.505 3.250 ;
      RECT 4.505 3.090 4.900 3.250 ;
      RECT 1.455 3.545 1.745 3.755 ;
      RECT 3.265 3.545 3.555 3.755 ;
      RECT 0.685 3.570 1.745 3.730 ;
      RECT 3.265 3.570 4.325 3.730 ;
      RECT 0.125 3.640 0.385 4.000 ;
      RECT 0.175 3.640 0.335 4.400 ;
      RECT 0.635 3.640 0.895 4.000 ;
      RECT 4.115 3.640 4.375 4.000 ;
      RECT 4.625 3.640 4.885 4.000 ;
      RECT 4.675 3.640 4.835 4.400 ;
      RECT 0.995 4.700 1.155 5.540 ;
      RECT 2.525 4.700 2.685 5.540 ;
      RECT 3.855 4.700 4.015 5.540 ;
      RECT 0.520 4.885 0.810 5.095 ;
      RECT 1.540 4.885 1.970 5.095 ;
      RECT 3.110 4.885 3.540 5.095 ;
      RECT 4.200 4.885 4.490 5.095 ;
      RECT 0.295 4.910 0.810 5.070 ;
      RECT 4.200 4.910 4.715 5.070 ;
      RECT 0.105 5.260 0.405 5.560 ;
      RECT 4.605 5.260 4.905 5.560 ;
      RECT 0.945 5.280 1.205 5.540 ;
      RECT 1.455 5.280 1.715 5.540 ;
      RECT 1.505 5.280 1.665 7.310 ;
      RECT 1.965 5.280 2.225 5.540 ;
      RECT 2.015 5.280 2.175 5.930 ;
      RECT 2.475 5.280 2.735 5.540 ;
      RECT 3.295 5.280 3.555 5.540 ;
      RECT 3.345 5.280 3.505 6.830 ;
      RECT 3.805 5.280 4.065 5.540 ;
      RECT 1.950 5.305 2.240 5.515 ;
      RECT 2.015 5.770 2.905 5.930 ;
      RECT 0.945 6.300 1.205 6.460 ;
      RECT 0.995 6.300 1.155 9.000 ;
      RECT 1.455 6.300 1.715 6.460 ;
      RECT 3.295 6.300 3.555 6.460 ;
      RECT 3.805 6.300 4.065 6.460 ;
      RECT 3.855 6.300 4.015 9.000 ;
      RECT 3.155 6.670 3.505 6.830 ;
      RECT 1.455 7.150 1.715 7.310 ;
      RECT 0.000 7.500 5.010 7.800 ;
      RECT 1.455 7.990 1.715 8.150 ;
      RECT 1.505 7.990 1.665 10.020 ;
      RECT 3.155 8.470 3.505 8.630 ;
      RECT 3.345 8.470 3.505 10.020 ;
      RECT 0.945 8.840 1.205 9.000 ;
      RECT 1.455 8.840 1.715 9.000 ;
      RECT 3.295 8.840 3.555 9.000 ;
      RECT 3.805 8.840 4.065 9.000 ;
      RECT 2.015 9.370 2.905 9.530 ;
      RECT 2.015 9.370 2.175 10.020 ;
      RECT 0.105 9.740 0.405 10.040 ;
      RECT 4.605 9.740 4.905 10.040 ;
      RECT 0.945 9.760 1.205 10.020 ;
      RECT 0.995 9.760 1.155 11.740 ;
      RECT 1.455 9.760 1.715 10.020 ;
      RECT 1.965 9.760 2.225 10.020 ;
      RECT 2.475 9.760 2.735 10.020 ;
      RECT 2.525 9.760 2.685 11.740 ;
      RECT 3.295 9.760 3.555 10.020 ;
      RECT 3.805 9.760 4.065 10.020 ;
      RECT 3.855 9.760 4.015 11.740 ;
      RECT 1.950 9.785 2.240 9.995 ;
      RECT 0.520 10.205 0.810 10.415 ;
      RECT 1.540 10.205 1.970 10.415 ;
      RECT 3.110 10.205 3.540 10.415 ;
      RECT 4.200 10.205 4.490 10.415 ;
      RECT 0.295 10.230 0.810 10.390 ;
      RECT 4.200 10.230 4.715 10.390 ;
      RECT 0.000 10.600 5.010 10.900 ;
      RECT 0.520 11.085 0.810 11.295 ;
      RECT 1.540 11.085 1.970 11.295 ;
      RECT 3.110 11.085 3.540 11.295 ;
      RECT 4.200 11.085 4.490 11.295 ;
      RECT 0.295 11.110 0.810 11.270 ;
      RECT 4.200 11.110 4.715 11.270 ;
      RECT 0.105 11.460 0.405 11.760 ;
      RECT 4.605 11.460 4.905 11.760 ;
      RECT 0.945 11.480 1.205 11.740 ;
      RECT 1.455 11.480 1.715 11.740 ;
      RECT 1.505 11.480 1.665 13.510 ;
      RECT 1.965 11.480 2.225 11.740 ;
      RECT 2.015 11.480 2.175 12.130 ;
      RECT 2.475 11.480 2.735 11.740 ;
      RECT 3.295 11.480 3.555 11.740 ;
      RECT 3.345 11.480 3.505 13.030 ;
      RECT 3.805 11.480 4.065 11.740 ;
      RECT 1.950 11.505 2.240 11.715 ;
      RECT 2.015 11.970 2.905 12.130 ;
      RECT 0.945 12.500 1.205 12.660 ;
      RECT 0.995 12.500 1.155 15.200 ;
      RECT 1.455 12.500 1.715 12.660 ;
      RECT 3.295 12.500 3.555 12.660 ;
      RECT 3.805 12.500 4.065 12.660 ;
      RECT 3.855 12.500 4.015 15.200 ;
      RECT 3.155 12.870 3.505 13.030 ;
      RECT 1.455 13.350 1.715 13.510 ;
      RECT 0.000 13.700 5.010 14.000 ;
      RECT 1.455 14.190 1.715 14.350 ;
      RECT 1.505 14.190 1.665 16.220 ;
      RECT 3.155 14.670 3.505 14.830 ;
      RECT 3.345 14.670 3.505 16.220 ;
      RECT 0.945 15.040 1.205 15.200 ;
      RECT 1.455 15.040 1.715 15.200 ;
      RECT 3.295 15.040 3.555 15.200 ;
      RECT 3.805 15.040 4.065 15.200 ;
      RECT 2.015 15.570 2.905 15.730 ;
      RECT 2.015 15.570 2.175 16.220 ;
      RECT 0.105 15.940 0.405 16.240 ;
      RECT 4.605 15.940 4.905 16.240 ;
      RECT 0.945 15.960 1.205 16.220 ;
      RECT 0.995 15.960 1.155 17.940 ;
      RECT 1.455 15.960 1.715 16.220 ;
      RECT 1.965 15.960 2.225 16.220 ;
      RECT 2.475 15.960 2.735 16.220 ;
      RECT 2.525 15.960 2.685 17.940 ;
      RECT 3.295 15.960 3.555 16.220 ;
      RECT 3.805 15.960 4.065 16.220 ;
      RECT 3.855 15.960 4.015 17.940 ;
      RECT 1.950 15.985 2.240 16.195 ;
      RECT 0.520 16.405 0.810 16.615 ;
      RECT 1.540 16.405 1.970 16.615 ;
      RECT 3.110 16.405 3.540 16.615 ;
      RECT 4.200 16.405 4.490 16.615 ;
      RECT 0.295 16.430 0.810 16.590 ;
      RECT 4.200 16.430 4.715 16.590 ;
      RECT 0.000 16.800 5.010 17.100 ;
      RECT 0.520 17.285 0.810 17.495 ;
      RECT 1.540 17.285 1.970 17.495 ;
      RECT 3.110 17.285 3.540 17.495 ;
      RECT 4.200 17.285 4.490 17.495 ;
      RECT 0.295 17.310 0.810 17.470 ;
      RECT 4.200 17.310 4.715 17.470 ;
      RECT 0.105 17.660 0.405 17.960 ;
      RECT 4.605 17.660 4.905 17.960 ;
      RECT 0.945 17.680 1.205 17.940 ;
      RECT 1.455 17.680 1.715 17.940 ;
      RECT 1.505 17.680 1.665 19.710 ;
      RECT 1.965 17.680 2.225 17.940 ;
      RECT 2.015 17.680 2.175 18.330 ;
      RECT 2.475 17.680 2.735 17.940 ;
      RECT 3.295 17.680 3.555 17.940 ;
      RECT 3.345 17.680 3.505 19.230 ;
      RECT 3.805 17.680 4.065 17.940 ;
      RECT 1.950 17.705 2.240 17.915 ;
      RECT 2.015 18.170 2.905 18.330 ;
      RECT 0.945 18.700 1.205 18.860 ;
      RECT 0.995 18.700 1.155 21.400 ;
      RECT 1.455 18.700 1.715 18.860 ;
      RECT 3.295 18.700 3.555 18.860 ;
      RECT 3.805 18.700 4.065 18.860 ;
      RECT 3.855 18.700 4.015 21.400 ;
      RECT 3.155 19.070 3.505 19.230 ;
      RECT 1.455 19.550 1.715 19.710 ;
      RECT 0.000 19.900 5.010 20.200 ;
      RECT 1.455 20.390 1.715 20.550 ;
      RECT 1.505 20.390 1.665 22.420 ;
      RECT 3.155 20.870 3.505 21.030 ;
      RECT 3.345 20.870 3.505 22.420 ;
      RECT 0.945 21.240 1.205 21.400 ;
      RECT 1.455 21.240 1.715 21.400 ;
      RECT 3.295 21.240 3.555 21.400 ;
      RECT 3.805 21.240 4.065 21.400 ;
      RECT 2.015 21.770 2.905 21.930 ;
      RECT 2.015 21.770 2.175 22.420 ;
      RECT 0.105 22.140 0.405 22.440 ;
      RECT 4.605 22.140 4.905 22.440 ;
      RECT 0.945 22.160 1.205 22.420 ;
      RECT 0.995 22.160 1.155 24.140 ;
      RECT 1.455 22.160 1.715 22.420 ;
      RECT 1.965 22.160 2.225 22.420 ;
      RECT 2.475 22.160 2.735 22.420 ;
      RECT 2.525 22.160 2.685 24.140 ;
      RECT 3.295 22.160 3.555 22.420 ;
      RECT 3.805 22.160 4.065 22.420 ;
      RECT 3.855 22.160 4.015 24.140 ;
      RECT 1.950 22.185 2.240 22.395 ;
      RECT 0.520 22.605 0.810 22.815 ;
      RECT 1.540 22.605 1.970 22.815 ;
      RECT 3.110 22.605 3.540 22.815 ;
      RECT 4.200 22.605 4.490 22.815 ;
      RECT 0.295 22.630 0.810 22.790 ;
      RECT 4.200 22.630 4.715 22.790 ;
      RECT 0.000 23.000 5.010 23.300 ;
      RECT 0.520 23.485 0.810 23.695 ;
      RECT 1.540 23.485 1.970 23.695 ;
      RECT 3.110 23.485 3.540 23.695 ;
      RECT 4.200 23.485 4.490 23.695 ;
      RECT 0.295 23.510 0.810 23.670 ;
      RECT 4.200 23.510 4.715 23.670 ;
      RECT 0.105 23.860 0.405 24.160 ;
      RECT 4.605 23.860 4.905 24.160 ;
      RECT 0.945 23.880 1.205 24.140 ;
      RECT 1.455 23.880 1.715 24.140 ;
      RECT 1.505 23.880 1.665 25.910 ;
      RECT 1.965 23.880 2.225 24.140 ;
      RECT 2.015 23.880 2.175 24.530 ;
      RECT 2.475 23.880 2.735 24.140 ;
      RECT 3.295 23.880 3.555 24.140 ;
      RECT 3.345 23.880 3.505 25.430 ;
      RECT 3.805 23.880 4.065 24.140 ;
      RECT 1.950 23.905 2.240 24.115 ;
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
      RECT 1.505 26.590 1.665 28.620 ;
      RECT 3.155 27.070 3.505 27.230 ;
      RECT 3.345 27.070 3.505 28.620 ;
      RECT 0.945 27.440 1.205 27.600 ;
      RECT 1.455 27.440 1.715 27.600 ;
      RECT 3.295 27.440 3.555 27.600 ;
      RECT 3.805 27.440 4.065 27.600 ;
      RECT 2.015 27.970 2.905 28.130 ;
      RECT 2.015 27.970 2.175 28.620 ;
      RECT 0.105 28.340 0.405 28.640 ;
      RECT 4.605 28.340 4.905 28.640 ;
      RECT 0.945 28.360 1.205 28.620 ;
      RECT 0.995 28.360 1.155 30.340 ;
      RECT 1.455 28.360 1.715 28.620 ;
      RECT 1.965 28.360 2.225 28.620 ;
      RECT 2.475 28.360 2.735 28.620 ;
      RECT 2.525 28.360 2.685 30.340 ;
      RECT 3.295 28.360 3.555 28.620 ;
      RECT 3.805 28.360 4.065 28.620 ;
      RECT 3.855 28.360 4.015 30.340 ;
      RECT 1.950 28.385 2.240 28.595 ;
      RECT 0.520 28.805 0.810 29.015 ;
      RECT 1.540 28.805 1.970 29.015 ;
      RECT 3.110 28.805 3.540 29.015 ;
      RECT 4.200 28.805 4.490 29.015 ;
      RECT 0.295 28.830 0.810 28.990 ;
      RECT 4.200 28.830 4.715 28.990 ;
      RECT 0.000 29.200 5.010 29.500 ;
      RECT 0.520 29.685 0.810 29.895 ;
      RECT 1.540 29.685 1.970 29.895 ;
      RECT 3.110 29.685 3.540 29.895 ;
      RECT 4.200 29.685 4.490 29.895 ;
      RECT 0.295 29.710 0.810 29.870 ;
      RECT 4.200 29.710 4.715 29.870 ;
      RECT 0.105 30.060 0.405 30.360 ;
      RECT 4.605 30.060 4.905 30.360 ;
      RECT 0.945 30.080 1.205 30.340 ;
      RECT 1.455 30.080 1.715 30.340 ;
      RECT 1.505 30.080 1.665 32.110 ;
      RECT 1.965 30.080 2.225 30.340 ;
      RECT 2.015 30.080 2.175 30.730 ;
      RECT 2.475 30.080 2.735 30.340 ;
      RECT 3.295 30.080 3.555 30.340 ;
      RECT 3.345 30.080 3.505 31.630 ;
      RECT 3.805 30.080 4.065 30.340 ;
      RECT 1.950 30.105 2.240 30.315 ;
      RECT 2.015 30.570 2.905 30.730 ;
      RECT 0.945 31.100 1.205 31.260 ;
      RECT 0.995 31.100 1.155 33.800 ;
      RECT 1.455 31.100 1.715 31.260 ;
      RECT 3.295 31.100 3.555 31.260 ;
      RECT 3.805 31.100 4.065 31.260 ;
      RECT 3.855 31.100 4.015 33.800 ;
      RECT 3.155 31.470 3.505 31.630 ;
      RECT 1.455 31.950 1.715 32.110 ;
      RECT 0.000 32.300 5.010 32.600 ;
      RECT 1.455 32.790 1.715 32.950 ;
      RECT 1.505 32.790 1.665 34.820 ;
      RECT 3.155 33.270 3.505 33.430 ;
      RECT 3.345 33.270 3.505 34.820 ;
      RECT 0.945 33.640 1.205 33.800 ;
      RECT 1.455 33.640 1.715 33.800 ;
      RECT 3.295 33.640 3.555 33.800 ;
      RECT 3.805 33.640 4.065 33.800 ;
      RECT 2.015 34.170 2.905 34.330 ;
      RECT 2.015 34.170 2.175 34.820 ;
      RECT 0.105 34.540 0.405 34.840 ;
      RECT 4.605 34.540 4.905 34.840 ;
      RECT 0.945 34.560 1.205 34.820 ;
      RECT 0.995 34.560 1.155 36.540 ;
      RECT 1.455 34.560 1.715 34.820 ;
      RECT 1.965 34.560 2.225 34.820 ;
      RECT 2.475 34.560 2.735 34.820 ;
      RECT 2.525 34.560 2.685 36.540 ;
      RECT 3.295 34.560 3.555 34.820 ;
      RECT 3.805 34.560 4.065 34.820 ;
      RECT 3.855 34.560 4.015 36.540 ;
      RECT 1.950 34.585 2.240 34.795 ;
      RECT 0.520 35.005 0.810 35.215 ;
      RECT 1.540 35.005 1.970 35.215 ;
      RECT 3.110 35.005 3.540 35.215 ;
      RECT 4.200 35.005 4.490 35.215 ;
      RECT 0.295 35.030 0.810 35.190 ;
      RECT 4.200 35.030 4.715 35.190 ;
      RECT 0.000 35.400 5.010 35.700 ;
      RECT 0.520 35.885 0.810 36.095 ;
      RECT 1.540 35.885 1.970 36.095 ;
      RECT 3.110 35.885 3.540 36.095 ;
      RECT 4.200 35.885 4.490 36.095 ;
      RECT 0.295 35.910 0.810 36.070 ;
      RECT 4.200 35.910 4.715 36.070 ;
      RECT 0.105 36.260 0.405 36.560 ;
      RECT 4.605 36.260 4.905 36.560 ;
      RECT 0.945 36.280 1.205 36.540 ;
      RECT 1.455 36.280 1.715 36.540 ;
      RECT 1.505 36.280 1.665 38.310 ;
      RECT 1.965 36.280 2.225 36.540 ;
      RECT 2.015 36.280 2.175 36.930 ;
      RECT 2.475 36.280 2.735 36.540 ;
      RECT 3.295 36.280 3.555 36.540 ;
      RECT 3.345 36.280 3.505 37.830 ;
      RECT 3.805 36.280 4.065 36.540 ;
      RECT 1.950 36.305 2.240 36.515 ;
      RECT 2.015 36.770 2.905 36.930 ;
      RECT 0.945 37.300 1.205 37.460 ;
      RECT 0.995 37.300 1.155 40.000 ;
      RECT 1.455 37.300 1.715 37.460 ;
      RECT 3.295 37.300 3.555 37.460 ;
      RECT 3.805 37.300 4.065 37.460 ;
      RECT 3.855 37.300 4.015 40.000 ;
      RECT 3.155 37.670 3.505 37.830 ;
      RECT 1.455 38.150 1.715 38.310 ;
      RECT 0.000 38.500 5.010 38.800 ;
      RECT 1.455 38.990 1.715 39.150 ;
      RECT 1.505 38.990 1.665 41.020 ;
      RECT 3.155 39.470 3.505 39.630 ;
      RECT 3.345 39.470 3.505 41.020 ;
      RECT 0.945 39.840 1.205 40.000 ;
      RECT 1.455 39.840 1.715 40.000 ;
      RECT 3.295 39.840 3.555 40.000 ;
      RECT 3.805 39.840 4.065 40.000 ;
      RECT 2.015 40.370 2.905 40.530 ;
      RECT 2.015 40.370 2.175 41.020 ;
      RECT 0.105 40.740 0.405 41.040 ;
      RECT 4.605 40.740 4.905 41.040 ;
      RECT 0.945 40.760 1.205 41.020 ;
      RECT 0.995 40.760 1.155 42.740 ;
      RECT 1.455 40.760 1.715 41.020 ;
      RECT 1.965 40.760 2.225 41.020 ;
      RECT 2.475 40.760 2.735 41.020 ;
      RECT 2.525 40.760 2.685 42.740 ;
      RECT 3.295 40.760 3.555 41.020 ;
      RECT 3.805 40.760 4.065 41.020 ;
      RECT 3.855 40.760 4.015 42.740 ;
      RECT 1.950 40.785 2.240 40.995 ;
      RECT 0.520 41.205 0.810 41.415 ;
      RECT 1.540 41.205 1.970 41.415 ;
      RECT 3.110 41.205 3.540 41.415 ;
      RECT 4.200 41.205 4.490 41.415 ;
      RECT 0.295 41.230 0.810 41.390 ;
      RECT 4.200 41.230 4.715 41.390 ;
      RECT 0.000 41.600 5.010 41.900 ;
      RECT 0.520 42.085 0.810 42.295 ;
      RECT 1.540 42.085 1.970 42.295 ;
      RECT 3.110 42.085 3.540 42.295 ;
      RECT 4.200 42.085 4.490 42.295 ;
      RECT 0.295 42.110 0.810 42.270 ;
      RECT 4.200 42.110 4.715 42.270 ;
      RECT 0.105 42.460 0.405 42.760 ;
      RECT 4.605 42.460 4.905 42.760 ;
      RECT 0.945 42.480 1.205 42.740 ;
      RECT 1.455 42.480 1.715 42.740 ;
      RECT 1.505 42.480 1.665 44.510 ;
      RECT 1.965 42.480 2.225 42.740 ;
      RECT 2.015 42.480 2.175 43.130 ;
      RECT 2.475 42.480 2.735 42.740 ;
      RECT 3.295 42.480 3.555 42.740 ;
      RECT 3.345 42.480 3.505 44.030 ;
      RECT 3.805 42.480 4.065 42.740 ;
      RECT 1.950 42.505 2.240 42.715 ;
      RECT 2.015 42.970 2.905 43.130 ;
      RECT 0.945 43.500 1.205 43.660 ;
      RECT 0.995 43.500 1.155 46.200 ;
      RECT 1.455 43.500 1.715 43.660 ;
      RECT 3.295 43.500 3.555 43.660 ;
      RECT 3.805 43.500 4.065 43.660 ;
      RECT 3.855 43.500 4.015 46.200 ;
      RECT 3.155 43.870 3.505 44.030 ;
      RECT 1.455 44.350 1.715 44.510 ;
      RECT 0.000 44.700 5.010 45.000 ;
      RECT 1.455 45.190 1.715 45.350 ;
      RECT 1.505 45.190 1.665 47.220 ;
      RECT 3.155 45.670 3.505 45.830 ;
      RECT 3.345 45.670 3.505 47.220 ;
      RECT 0.945 46.040 1.205 46.200 ;
      RECT 1.455 46.040 1.715 46.200 ;
      RECT 3.295 46.040 3.555 46.200 ;
      RECT 3.805 46.040 4.065 46.200 ;
      RECT 2.015 46.570 2.905 46.730 ;
      RECT 2.015 46.570 2.175 47.220 ;
      RECT 0.105 46.940 0.405 47.240 ;
      RECT 4.605 46.940 4.905 47.240 ;
      RECT 0.945 46.960 1.205 47.220 ;
      RECT 0.995 46.960 1.155 48.940 ;
      RECT 1.455 46.960 1.715 47.220 ;
      RECT 1.965 46.960 2.225 47.220 ;
      RECT 2.475 46.960 2.735 47.220 ;
      RECT 2.525 46.960 2.685 48.940 ;
      RECT 3.295 46.960 3.555 47.220 ;
      RECT 3.805 46.960 4.065 47.220 ;
      RECT 3.855 46.960 4.015 48.940 ;
      RECT 1.950 46.985 2.240 47.195 ;
      RECT 0.520 47.405 0.810 47.615 ;
      RECT 1.540 47.405 1.970 47.615 ;
      RECT 3.110 47.405 3.540 47.615 ;
      RECT 4.200 47.405 4.490 47.615 ;
      RECT 0.295 47.430 0.810 47.590 ;
      RECT 4.200 47.430 4.715 47.590 ;
      RECT 0.000 47.800 5.010 48.100 ;
      RECT 0.520 48.285 0.810 48.495 ;
      RECT 1.540 48.285 1.970 48.495 ;
      RECT 3.110 48.285 3.540 48.495 ;
      RECT 4.200 48.285 4.490 48.495 ;
      RECT 0.295 48.310 0.810 48.470 ;
      RECT 4.200 48.310 4.715 48.470 ;
      RECT 0.105 48.660 0.405 48.960 ;
      RECT 4.605 48.660 4.905 48.960 ;
      RECT 0.945 48.680 1.205 48.940 ;
      RECT 1.455 48.680 1.715 48.940 ;
      RECT 1.505 48.680 1.665 50.710 ;
      RECT 1.965 48.680 2.225 48.940 ;
      RECT 2.015 48.680 2.175 49.330 ;
      RECT 2.475 48.680 2.735 48.940 ;
      RECT 3.295 48.680 3.555 48.940 ;
      RECT 3.345 48.680 3.505 50.230 ;
      RECT 3.805 48.680 4.065 48.940 ;
      RECT 1.950 48.705 2.240 48.915 ;
      RECT 2.015 49.170 2.905 49.330 ;
      RECT 0.945 49.700 1.205 49.860 ;
      RECT 0.995 49.700 1.155 52.400 ;
      RECT 1.455 49.700 1.715 49.860 ;
      RECT 3.295 49.700 3.555 49.860 ;
      RECT 3.805 49.700 4.065 49.860 ;
      RECT 3.855 49.700 4.015 52.400 ;
      RECT 3.155 50.070 3.505 50.230 ;
      RECT 1.455 50.550 1.715 50.710 ;
      RECT 0.000 50.900 5.010 51.200 ;
      RECT 1.455 51.390 1.715 51.550 ;
      RECT 1.505 51.390 1.665 53.420 ;
      RECT 3.155 51.870 3.505 52.030 ;
      RECT 3.345 51.870 3.505 53.420 ;
      RECT 0.945 52.240 1.205 52.400 ;
      RECT 1.455 52.240 1.715 52.400 ;
      RECT 3.295 52.240 3.555 52.400 ;
      RECT 3.805 52.240 4.065 52.400 ;
      RECT 2.015 52.770 2.905 52.930 ;
      RECT 2.015 52.770 2.175 53.420 ;
      RECT 0.105 53.140 0.405 53.440 ;
      RECT 4.605 53.140 4.905 53.440 ;
      RECT 0.945 53.160 1.205 53.420 ;
      RECT 0.995 53.160 1.155 54.300 ;
      RECT 1.455 53.160 1.715 53.420 ;
      RECT 1.965 53.160 2.225 53.420 ;
      RECT 2.475 53.160 2.735 53.420 ;
      RECT 2.525 53.160 2.685 54.300 ;
      RECT 3.295 53.160 3.555 53.420 ;
      RECT 3.805 53.160 4.065 53.420 ;
      RECT 3.855 53.160 4.015 54.300 ;
      RECT 1.950 53.185 2.240 53.395 ;
      RECT 0.520 53.605 0.810 53.815 ;
      RECT 1.540 53.605 1.970 53.815 ;
      RECT 3.110 53.605 3.540 53.815 ;
      RECT 4.200 53.605 4.490 53.815 ;
      RECT 0.295 53.630 0.810 53.790 ;
      RECT 4.200 53.630 4.715 53.790 ;
      RECT 0.000 54.000 5.010 54.300 ;
    LAYER Metal2 ;
      RECT 1.075 -0.145 1.275 54.150 ;
      RECT 1.500 -0.100 1.700 0.000 ;
      RECT 3.310 -0.100 3.510 0.000 ;
      RECT 3.730 0.000 3.930 54.295 ;
      RECT 1.500 0.200 1.700 3.795 ;
      RECT 3.310 0.200 3.510 3.795 ;
      RECT 0.665 0.585 0.865 1.590 ;
      RECT 4.145 0.585 4.345 1.590 ;
      RECT 1.910 1.105 2.110 2.145 ;
      RECT 2.900 1.105 3.100 2.145 ;
      RECT 0.155 1.390 0.865 1.590 ;
      RECT 0.155 1.390 0.355 54.150 ;
      RECT 4.145 1.390 4.855 1.590 ;
      RECT 4.655 1.390 4.855 54.150 ;
      RECT 2.405 1.585 2.605 2.985 ;
      RECT 1.995 4.550 2.195 51.050 ;
      RECT 1.585 4.840 1.785 5.560 ;
      RECT 3.155 4.840 3.355 5.560 ;
      RECT 0.565 4.845 0.765 5.975 ;
      RECT 4.245 4.845 4.445 6.395 ;
      RECT 4.245 8.905 4.445 10.455 ;
      RECT 0.565 9.325 0.765 10.455 ;
      RECT 1.585 9.740 1.785 10.460 ;
      RECT 3.155 9.740 3.355 10.460 ;
      RECT 1.585 11.040 1.785 11.760 ;
      RECT 3.155 11.040 3.355 11.760 ;
      RECT 0.565 11.045 0.765 12.175 ;
      RECT 4.245 11.045 4.445 12.595 ;
      RECT 4.245 15.105 4.445 16.655 ;
      RECT 0.565 15.525 0.765 16.655 ;
      RECT 1.585 15.940 1.785 16.660 ;
      RECT 3.155 15.940 3.355 16.660 ;
      RECT 1.585 17.240 1.785 17.960 ;
      RECT 3.155 17.240 3.355 17.960 ;
      RECT 0.565 17.245 0.765 18.375 ;
      RECT 4.245 17.245 4.445 18.795 ;
      RECT 4.245 21.305 4.445 22.855 ;
      RECT 0.565 21.725 0.765 22.855 ;
      RECT 1.585 22.140 1.785 22.860 ;
      RECT 3.155 22.140 3.355 22.860 ;
      RECT 1.585 23.440 1.785 24.160 ;
      RECT 3.155 23.440 3.355 24.160 ;
      RECT 0.565 23.445 0.765 24.575 ;
      RECT 4.245 23.445 4.445 24.995 ;
      RECT 4.245 27.505 4.445 29.055 ;
      RECT 0.565 27.925 0.765 29.055 ;
      RECT 1.585 28.340 1.785 29.060 ;
      RECT 3.155 28.340 3.355 29.060 ;
      RECT 1.585 29.640 1.785 30.360 ;
      RECT 3.155 29.640 3.355 30.360 ;
      RECT 0.565 29.645 0.765 30.775 ;
      RECT 4.245 29.645 4.445 31.195 ;
      RECT 4.245 33.705 4.445 35.255 ;
      RECT 0.565 34.125 0.765 35.255 ;
      RECT 1.585 34.540 1.785 35.260 ;
      RECT 3.155 34.540 3.355 35.260 ;
      RECT 1.585 35.840 1.785 36.560 ;
      RECT 3.155 35.840 3.355 36.560 ;
      RECT 0.565 35.845 0.765 36.975 ;
      RECT 4.245 35.845 4.445 37.395 ;
      RECT 4.245 39.905 4.445 41.455 ;
      RECT 0.565 40.325 0.765 41.455 ;
      RECT 1.585 40.740 1.785 41.460 ;
      RECT 3.155 40.740 3.355 41.460 ;
      RECT 1.585 42.040 1.785 42.760 ;
      RECT 3.155 42.040 3.355 42.760 ;
      RECT 0.565 42.045 0.765 43.175 ;
      RECT 4.245 42.045 4.445 43.595 ;
      RECT 4.245 46.105 4.445 47.655 ;
      RECT 0.565 46.525 0.765 47.655 ;
      RECT 1.585 46.940 1.785 47.660 ;
      RECT 3.155 46.940 3.355 47.660 ;
      RECT 1.585 48.240 1.785 48.960 ;
      RECT 3.155 48.240 3.355 48.960 ;
      RECT 0.565 48.245 0.765 49.375 ;
      RECT 4.245 48.245 4.445 49.795 ;
      RECT 4.245 52.305 4.445 53.855 ;
      RECT 0.565 52.725 0.765 53.855 ;
      RECT 1.585 53.140 1.785 53.860 ;
      RECT 3.155 53.140 3.355 53.860 ;
    LAYER Metal3 ;
      RECT 2.505 1.900 5.010 2.100 ;
      RECT 2.505 2.740 5.010 2.940 ;
  END
END lbl_lcr

END LIBRARY
