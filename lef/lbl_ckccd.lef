VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lbl_ckccd
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lbl_ckccd 0 0 ;
  SIZE 5.010 BY 55.300 ;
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
        RECT 1.995 52.200 2.195 55.300 ;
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
        RECT 0.000 6.880 5.010 7.080 ;
    END
  END RS0_0
  PIN RS0_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 10.520 5.010 10.720 ;
    END
  END RS0_1
  PIN RS0_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 37.880 5.010 38.080 ;
    END
  END RS0_10
  PIN RS0_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 41.520 5.010 41.720 ;
    END
  END RS0_11
  PIN RS0_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 44.080 5.010 44.280 ;
    END
  END RS0_12
  PIN RS0_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 47.720 5.010 47.920 ;
    END
  END RS0_13
  PIN RS0_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.280 5.010 50.480 ;
    END
  END RS0_14
  PIN RS0_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 53.920 5.010 54.120 ;
    END
  END RS0_15
  PIN RS0_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 13.080 5.010 13.280 ;
    END
  END RS0_2
  PIN RS0_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 16.720 5.010 16.920 ;
    END
  END RS0_3
  PIN RS0_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 19.280 5.010 19.480 ;
    END
  END RS0_4
  PIN RS0_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 22.920 5.010 23.120 ;
    END
  END RS0_5
  PIN RS0_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 25.480 5.010 25.680 ;
    END
  END RS0_6
  PIN RS0_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 29.120 5.010 29.320 ;
    END
  END RS0_7
  PIN RS0_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 31.680 5.010 31.880 ;
    END
  END RS0_8
  PIN RS0_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 35.320 5.010 35.520 ;
    END
  END RS0_9
  PIN RS1_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.300 5.010 7.500 ;
    END
  END RS1_0
  PIN RS1_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 10.100 5.010 10.300 ;
    END
  END RS1_1
  PIN RS1_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 38.300 5.010 38.500 ;
    END
  END RS1_10
  PIN RS1_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 41.100 5.010 41.300 ;
    END
  END RS1_11
  PIN RS1_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 44.500 5.010 44.700 ;
    END
  END RS1_12
  PIN RS1_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 47.300 5.010 47.500 ;
    END
  END RS1_13
  PIN RS1_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.700 5.010 50.900 ;
    END
  END RS1_14
  PIN RS1_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 53.500 5.010 53.700 ;
    END
  END RS1_15
  PIN RS1_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 13.500 5.010 13.700 ;
    END
  END RS1_2
  PIN RS1_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 16.300 5.010 16.500 ;
    END
  END RS1_3
  PIN RS1_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 19.700 5.010 19.900 ;
    END
  END RS1_4
  PIN RS1_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 22.500 5.010 22.700 ;
    END
  END RS1_5
  PIN RS1_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 25.900 5.010 26.100 ;
    END
  END RS1_6
  PIN RS1_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 28.700 5.010 28.900 ;
    END
  END RS1_7
  PIN RS1_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 32.100 5.010 32.300 ;
    END
  END RS1_8
  PIN RS1_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.900 5.010 35.100 ;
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
        RECT 0.000 5.550 5.010 5.850 ;
    END
  END VSS
  PIN WWL_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.460 5.010 6.660 ;
    END
  END WWL_0
  PIN WWL_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 10.940 5.010 11.140 ;
    END
  END WWL_1
  PIN WWL_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 37.460 5.010 37.660 ;
    END
  END WWL_10
  PIN WWL_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 41.940 5.010 42.140 ;
    END
  END WWL_11
  PIN WWL_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 43.660 5.010 43.860 ;
    END
  END WWL_12
  PIN WWL_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 48.140 5.010 48.340 ;
    END
  END WWL_13
  PIN WWL_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 49.860 5.010 50.060 ;
    END
  END WWL_14
  PIN WWL_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 54.340 5.010 54.540 ;
    END
  END WWL_15
  PIN WWL_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 12.660 5.010 12.860 ;
    END
  END WWL_2
  PIN WWL_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 17.140 5.010 17.340 ;
    END
  END WWL_3
  PIN WWL_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 18.860 5.010 19.060 ;
    END
  END WWL_4
  PIN WWL_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 23.340 5.010 23.540 ;
    END
  END WWL_5
  PIN WWL_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 25.060 5.010 25.260 ;
    END
  END WWL_6
  PIN WWL_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 29.540 5.010 29.740 ;
    END
  END WWL_7
  PIN WWL_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 31.260 5.010 31.460 ;
    END
  END WWL_8
  PIN WWL_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 35.740 5.010 35.940 ;
    END
  END WWL_9
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.150 0.335 0.710 ;
      RECT 1.405 0.150 1.565 2.940 ;
      RECT 2.425 0.150 2.585 2.940 ;
      RECT 3.445 0.150 3.605 2.940 ;
      RECT 4.675 0.150 4.835 0.710 ;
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
      RECT 0.175 1.830 0.335 2.380 ;
      RECT 4.675 1.830 4.835 2.380 ;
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
      RECT 0.150 2.090 0.360 2.380 ;
      RECT 4.650 2.090 4.860 2.380 ;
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
      RECT 0.995 5.850 1.155 6.690 ;
      RECT 2.525 5.850 2.685 6.690 ;
      RECT 3.855 5.850 4.015 6.690 ;
      RECT 0.520 6.035 0.810 6.245 ;
      RECT 1.540 6.035 1.970 6.245 ;
      RECT 3.110 6.035 3.540 6.245 ;
      RECT 4.200 6.035 4.490 6.245 ;
      RECT 0.295 6.060 0.810 6.220 ;
      RECT 4.200 6.060 4.715 6.220 ;
      RECT 0.105 6.410 0.405 6.710 ;
      RECT 4.605 6.410 4.905 6.710 ;
      RECT 0.945 6.430 1.205 6.690 ;
      RECT 1.455 6.430 1.715 6.690 ;
      RECT 1.505 6.430 1.665 8.460 ;
      RECT 1.965 6.430 2.225 6.690 ;
      RECT 2.015 6.430 2.175 7.080 ;
      RECT 2.475 6.430 2.735 6.690 ;
      RECT 3.295 6.430 3.555 6.690 ;
      RECT 3.345 6.430 3.505 7.980 ;
      RECT 3.805 6.430 4.065 6.690 ;
      RECT 1.950 6.455 2.240 6.665 ;
      RECT 2.015 6.920 2.905 7.080 ;
      RECT 0.945 7.450 1.205 7.610 ;
      RECT 0.995 7.450 1.155 10.150 ;
      RECT 1.455 7.450 1.715 7.610 ;
      RECT 3.295 7.450 3.555 7.610 ;
      RECT 3.805 7.450 4.065 7.610 ;
      RECT 3.855 7.450 4.015 10.150 ;
      RECT 3.155 7.820 3.505 7.980 ;
      RECT 1.455 8.300 1.715 8.460 ;
      RECT 0.000 8.650 5.010 8.950 ;
      RECT 1.455 9.140 1.715 9.300 ;
      RECT 1.505 9.140 1.665 11.170 ;
      RECT 3.155 9.620 3.505 9.780 ;
      RECT 3.345 9.620 3.505 11.170 ;
      RECT 0.945 9.990 1.205 10.150 ;
      RECT 1.455 9.990 1.715 10.150 ;
      RECT 3.295 9.990 3.555 10.150 ;
      RECT 3.805 9.990 4.065 10.150 ;
      RECT 2.015 10.520 2.905 10.680 ;
      RECT 2.015 10.520 2.175 11.170 ;
      RECT 0.105 10.890 0.405 11.190 ;
      RECT 4.605 10.890 4.905 11.190 ;
      RECT 0.945 10.910 1.205 11.170 ;
      RECT 0.995 10.910 1.155 12.890 ;
      RECT 1.455 10.910 1.715 11.170 ;
      RECT 1.965 10.910 2.225 11.170 ;
      RECT 2.475 10.910 2.735 11.170 ;
      RECT 2.525 10.910 2.685 12.890 ;
      RECT 3.295 10.910 3.555 11.170 ;
      RECT 3.805 10.910 4.065 11.170 ;
      RECT 3.855 10.910 4.015 12.890 ;
      RECT 1.950 10.935 2.240 11.145 ;
      RECT 0.520 11.355 0.810 11.565 ;
      RECT 1.540 11.355 1.970 11.565 ;
      RECT 3.110 11.355 3.540 11.565 ;
      RECT 4.200 11.355 4.490 11.565 ;
      RECT 0.295 11.380 0.810 11.540 ;
      RECT 4.200 11.380 4.715 11.540 ;
      RECT 0.000 11.750 5.010 12.050 ;
      RECT 0.520 12.235 0.810 12.445 ;
      RECT 1.540 12.235 1.970 12.445 ;
      RECT 3.110 12.235 3.540 12.445 ;
      RECT 4.200 12.235 4.490 12.445 ;
      RECT 0.295 12.260 0.810 12.420 ;
      RECT 4.200 12.260 4.715 12.420 ;
      RECT 0.105 12.610 0.405 12.910 ;
      RECT 4.605 12.610 4.905 12.910 ;
      RECT 0.945 12.630 1.205 12.890 ;
      RECT 1.455 12.630 1.715 12.890 ;
      RECT 1.505 12.630 1.665 14.660 ;
      RECT 1.965 12.630 2.225 12.890 ;
      RECT 2.015 12.630 2.175 13.280 ;
      RECT 2.475 12.630 2.735 12.890 ;
      RECT 3.295 12.630 3.555 12.890 ;
      RECT 3.345 12.630 3.505 14.180 ;
      RECT 3.805 12.630 4.065 12.890 ;
      RECT 1.950 12.655 2.240 12.865 ;
      RECT 2.015 13.120 2.905 13.280 ;
      RECT 0.945 13.650 1.205 13.810 ;
      RECT 0.995 13.650 1.155 16.350 ;
      RECT 1.455 13.650 1.715 13.810 ;
      RECT 3.295 13.650 3.555 13.810 ;
      RECT 3.805 13.650 4.065 13.810 ;
      RECT 3.855 13.650 4.015 16.350 ;
      RECT 3.155 14.020 3.505 14.180 ;
      RECT 1.455 14.500 1.715 14.660 ;
      RECT 0.000 14.850 5.010 15.150 ;
      RECT 1.455 15.340 1.715 15.500 ;
      RECT 1.505 15.340 1.665 17.370 ;
      RECT 3.155 15.820 3.505 15.980 ;
      RECT 3.345 15.820 3.505 17.370 ;
      RECT 0.945 16.190 1.205 16.350 ;
      RECT 1.455 16.190 1.715 16.350 ;
      RECT 3.295 16.190 3.555 16.350 ;
      RECT 3.805 16.190 4.065 16.350 ;
      RECT 2.015 16.720 2.905 16.880 ;
      RECT 2.015 16.720 2.175 17.370 ;
      RECT 0.105 17.090 0.405 17.390 ;
      RECT 4.605 17.090 4.905 17.390 ;
      RECT 0.945 17.110 1.205 17.370 ;
      RECT 0.995 17.110 1.155 19.090 ;
      RECT 1.455 17.110 1.715 17.370 ;
      RECT 1.965 17.110 2.225 17.370 ;
      RECT 2.475 17.110 2.735 17.370 ;
      RECT 2.525 17.110 2.685 19.090 ;
      RECT 3.295 17.110 3.555 17.370 ;
      RECT 3.805 17.110 4.065 17.370 ;
      RECT 3.855 17.110 4.015 19.090 ;
      RECT 1.950 17.135 2.240 17.345 ;
      RECT 0.520 17.555 0.810 17.765 ;
      RECT 1.540 17.555 1.970 17.765 ;
      RECT 3.110 17.555 3.540 17.765 ;
      RECT 4.200 17.555 4.490 17.765 ;
      RECT 0.295 17.580 0.810 17.740 ;
      RECT 4.200 17.580 4.715 17.740 ;
      RECT 0.000 17.950 5.010 18.250 ;
      RECT 0.520 18.435 0.810 18.645 ;
      RECT 1.540 18.435 1.970 18.645 ;
      RECT 3.110 18.435 3.540 18.645 ;
      RECT 4.200 18.435 4.490 18.645 ;
      RECT 0.295 18.460 0.810 18.620 ;
      RECT 4.200 18.460 4.715 18.620 ;
      RECT 0.105 18.810 0.405 19.110 ;
      RECT 4.605 18.810 4.905 19.110 ;
      RECT 0.945 18.830 1.205 19.090 ;
      RECT 1.455 18.830 1.715 19.090 ;
      RECT 1.505 18.830 1.665 20.860 ;
      RECT 1.965 18.830 2.225 19.090 ;
      RECT 2.015 18.830 2.175 19.480 ;
      RECT 2.475 18.830 2.735 19.090 ;
      RECT 3.295 18.830 3.555 19.090 ;
      RECT 3.345 18.830 3.505 20.380 ;
      RECT 3.805 18.830 4.065 19.090 ;
      RECT 1.950 18.855 2.240 19.065 ;
      RECT 2.015 19.320 2.905 19.480 ;
      RECT 0.945 19.850 1.205 20.010 ;
      RECT 0.995 19.850 1.155 22.550 ;
      RECT 1.455 19.850 1.715 20.010 ;
      RECT 3.295 19.850 3.555 20.010 ;
      RECT 3.805 19.850 4.065 20.010 ;
      RECT 3.855 19.850 4.015 22.550 ;
      RECT 3.155 20.220 3.505 20.380 ;
      RECT 1.455 20.700 1.715 20.860 ;
      RECT 0.000 21.050 5.010 21.350 ;
      RECT 1.455 21.540 1.715 21.700 ;
      RECT 1.505 21.540 1.665 23.570 ;
      RECT 3.155 22.020 3.505 22.180 ;
      RECT 3.345 22.020 3.505 23.570 ;
      RECT 0.945 22.390 1.205 22.550 ;
      RECT 1.455 22.390 1.715 22.550 ;
      RECT 3.295 22.390 3.555 22.550 ;
      RECT 3.805 22.390 4.065 22.550 ;
      RECT 2.015 22.920 2.905 23.080 ;
      RECT 2.015 22.920 2.175 23.570 ;
      RECT 0.105 23.290 0.405 23.590 ;
      RECT 4.605 23.290 4.905 23.590 ;
      RECT 0.945 23.310 1.205 23.570 ;
      RECT 0.995 23.310 1.155 25.290 ;
      RECT 1.455 23.310 1.715 23.570 ;
      RECT 1.965 23.310 2.225 23.570 ;
      RECT 2.475 23.310 2.735 23.570 ;
      RECT 2.525 23.310 2.685 25.290 ;
      RECT 3.295 23.310 3.555 23.570 ;
      RECT 3.805 23.310 4.065 23.570 ;
      RECT 3.855 23.310 4.015 25.290 ;
      RECT 1.950 23.335 2.240 23.545 ;
      RECT 0.520 23.755 0.810 23.965 ;
      RECT 1.540 23.755 1.970 23.965 ;
      RECT 3.110 23.755 3.540 23.965 ;
      RECT 4.200 23.755 4.490 23.965 ;
      RECT 0.295 23.780 0.810 23.940 ;
      RECT 4.200 23.780 4.715 23.940 ;
      RECT 0.000 24.150 5.010 24.450 ;
      RECT 0.520 24.635 0.810 24.845 ;
      RECT 1.540 24.635 1.970 24.845 ;
      RECT 3.110 24.635 3.540 24.845 ;
      RECT 4.200 24.635 4.490 24.845 ;
      RECT 0.295 24.660 0.810 24.820 ;
      RECT 4.200 24.660 4.715 24.820 ;
      RECT 0.105 25.010 0.405 25.310 ;
      RECT 4.605 25.010 4.905 25.310 ;
      RECT 0.945 25.030 1.205 25.290 ;
      RECT 1.455 25.030 1.715 25.290 ;
      RECT 1.505 25.030 1.665 27.060 ;
      RECT 1.965 25.030 2.225 25.290 ;
      RECT 2.015 25.030 2.175 25.680 ;
      RECT 2.475 25.030 2.735 25.290 ;
      RECT 3.295 25.030 3.555 25.290 ;
      RECT 3.345 25.030 3.505 26.580 ;
      RECT 3.805 25.030 4.065 25.290 ;
      RECT 1.950 25.055 2.240 25.265 ;
      RECT 2.015 25.520 2.905 25.680 ;
      RECT 0.945 26.050 1.205 26.210 ;
      RECT 0.995 26.050 1.155 28.750 ;
      RECT 1.455 26.050 1.715 26.210 ;
      RECT 3.295 26.050 3.555 26.210 ;
      RECT 3.805 26.050 4.065 26.210 ;
      RECT 3.855 26.050 4.015 28.750 ;
      RECT 3.155 26.420 3.505 26.580 ;
      RECT 1.455 26.900 1.715 27.060 ;
      RECT 0.000 27.250 5.010 27.550 ;
      RECT 1.455 27.740 1.715 27.900 ;
      RECT 1.505 27.740 1.665 29.770 ;
      RECT 3.155 28.220 3.505 28.380 ;
      RECT 3.345 28.220 3.505 29.770 ;
      RECT 0.945 28.590 1.205 28.750 ;
      RECT 1.455 28.590 1.715 28.750 ;
      RECT 3.295 28.590 3.555 28.750 ;
      RECT 3.805 28.590 4.065 28.750 ;
      RECT 2.015 29.120 2.905 29.280 ;
      RECT 2.015 29.120 2.175 29.770 ;
      RECT 0.105 29.490 0.405 29.790 ;
      RECT 4.605 29.490 4.905 29.790 ;
      RECT 0.945 29.510 1.205 29.770 ;
      RECT 0.995 29.510 1.155 31.490 ;
      RECT 1.455 29.510 1.715 29.770 ;
      RECT 1.965 29.510 2.225 29.770 ;
      RECT 2.475 29.510 2.735 29.770 ;
      RECT 2.525 29.510 2.685 31.490 ;
      RECT 3.295 29.510 3.555 29.770 ;
      RECT 3.805 29.510 4.065 29.770 ;
      RECT 3.855 29.510 4.015 31.490 ;
      RECT 1.950 29.535 2.240 29.745 ;
      RECT 0.520 29.955 0.810 30.165 ;
      RECT 1.540 29.955 1.970 30.165 ;
      RECT 3.110 29.955 3.540 30.165 ;
      RECT 4.200 29.955 4.490 30.165 ;
      RECT 0.295 29.980 0.810 30.140 ;
      RECT 4.200 29.980 4.715 30.140 ;
      RECT 0.000 30.350 5.010 30.650 ;
      RECT 0.520 30.835 0.810 31.045 ;
      RECT 1.540 30.835 1.970 31.045 ;
      RECT 3.110 30.835 3.540 31.045 ;
      RECT 4.200 30.835 4.490 31.045 ;
      RECT 0.295 30.860 0.810 31.020 ;
      RECT 4.200 30.860 4.715 31.020 ;
      RECT 0.105 31.210 0.405 31.510 ;
      RECT 4.605 31.210 4.905 31.510 ;
      RECT 0.945 31.230 1.205 31.490 ;
      RECT 1.455 31.230 1.715 31.490 ;
      RECT 1.505 31.230 1.665 33.260 ;
      RECT 1.965 31.230 2.225 31.490 ;
      RECT 2.015 31.230 2.175 31.880 ;
      RECT 2.475 31.230 2.735 31.490 ;
      RECT 3.295 31.230 3.555 31.490 ;
      RECT 3.345 31.230 3.505 32.780 ;
      RECT 3.805 31.230 4.065 31.490 ;
      RECT 1.950 31.255 2.240 31.465 ;
      RECT 2.015 31.720 2.905 31.880 ;
      RECT 0.945 32.250 1.205 32.410 ;
      RECT 0.995 32.250 1.155 34.950 ;
      RECT 1.455 32.250 1.715 32.410 ;
      RECT 3.295 32.250 3.555 32.410 ;
      RECT 3.805 32.250 4.065 32.410 ;
      RECT 3.855 32.250 4.015 34.950 ;
      RECT 3.155 32.620 3.505 32.780 ;
      RECT 1.455 33.100 1.715 33.260 ;
      RECT 0.000 33.450 5.010 33.750 ;
      RECT 1.455 33.940 1.715 34.100 ;
      RECT 1.505 33.940 1.665 35.970 ;
      RECT 3.155 34.420 3.505 34.580 ;
      RECT 3.345 34.420 3.505 35.970 ;
      RECT 0.945 34.790 1.205 34.950 ;
      RECT 1.455 34.790 1.715 34.950 ;
      RECT 3.295 34.790 3.555 34.950 ;
      RECT 3.805 34.790 4.065 34.950 ;
      RECT 2.015 35.320 2.905 35.480 ;
      RECT 2.015 35.320 2.175 35.970 ;
      RECT 0.105 35.690 0.405 35.990 ;
      RECT 4.605 35.690 4.905 35.990 ;
      RECT 0.945 35.710 1.205 35.970 ;
      RECT 0.995 35.710 1.155 37.690 ;
      RECT 1.455 35.710 1.715 35.970 ;
      RECT 1.965 35.710 2.225 35.970 ;
      RECT 2.475 35.710 2.735 35.970 ;
      RECT 2.525 35.710 2.685 37.690 ;
      RECT 3.295 35.710 3.555 35.970 ;
      RECT 3.805 35.710 4.065 35.970 ;
      RECT 3.855 35.710 4.015 37.690 ;
      RECT 1.950 35.735 2.240 35.945 ;
      RECT 0.520 36.155 0.810 36.365 ;
      RECT 1.540 36.155 1.970 36.365 ;
      RECT 3.110 36.155 3.540 36.365 ;
      RECT 4.200 36.155 4.490 36.365 ;
      RECT 0.295 36.180 0.810 36.340 ;
      RECT 4.200 36.180 4.715 36.340 ;
      RECT 0.000 36.550 5.010 36.850 ;
      RECT 0.520 37.035 0.810 37.245 ;
      RECT 1.540 37.035 1.970 37.245 ;
      RECT 3.110 37.035 3.540 37.245 ;
      RECT 4.200 37.035 4.490 37.245 ;
      RECT 0.295 37.060 0.810 37.220 ;
      RECT 4.200 37.060 4.715 37.220 ;
      RECT 0.105 37.410 0.405 37.710 ;
      RECT 4.605 37.410 4.905 37.710 ;
      RECT 0.945 37.430 1.205 37.690 ;
      RECT 1.455 37.430 1.715 37.690 ;
      RECT 1.505 37.430 1.665 39.460 ;
      RECT 1.965 37.430 2.225 37.690 ;
      RECT 2.015 37.430 2.175 38.080 ;
      RECT 2.475 37.430 2.735 37.690 ;
      RECT 3.295 37.430 3.555 37.690 ;
      RECT 3.345 37.430 3.505 38.980 ;
      RECT 3.805 37.430 4.065 37.690 ;
      RECT 1.950 37.455 2.240 37.665 ;
      RECT 2.015 37.920 2.905 38.080 ;
      RECT 0.945 38.450 1.205 38.610 ;
      RECT 0.995 38.450 1.155 41.150 ;
      RECT 1.455 38.450 1.715 38.610 ;
      RECT 3.295 38.450 3.555 38.610 ;
      RECT 3.805 38.450 4.065 38.610 ;
      RECT 3.855 38.450 4.015 41.150 ;
      RECT 3.155 38.820 3.505 38.980 ;
      RECT 1.455 39.300 1.715 39.460 ;
      RECT 0.000 39.650 5.010 39.950 ;
      RECT 1.455 40.140 1.715 40.300 ;
      RECT 1.505 40.140 1.665 42.170 ;
      RECT 3.155 40.620 3.505 40.780 ;
      RECT 3.345 40.620 3.505 42.170 ;
      RECT 0.945 40.990 1.205 41.150 ;
      RECT 1.455 40.990 1.715 41.150 ;
      RECT 3.295 40.990 3.555 41.150 ;
      RECT 3.805 40.990 4.065 41.150 ;
      RECT 2.015 41.520 2.905 41.680 ;
      RECT 2.015 41.520 2.175 42.170 ;
      RECT 0.105 41.890 0.405 42.190 ;
      RECT 4.605 41.890 4.905 42.190 ;
      RECT 0.945 41.910 1.205 42.170 ;
      RECT 0.995 41.910 1.155 43.890 ;
      RECT 1.455 41.910 1.715 42.170 ;
      RECT 1.965 41.910 2.225 42.170 ;
      RECT 2.475 41.910 2.735 42.170 ;
      RECT 2.525 41.910 2.685 43.890 ;
      RECT 3.295 41.910 3.555 42.170 ;
      RECT 3.805 41.910 4.065 42.170 ;
      RECT 3.855 41.910 4.015 43.890 ;
      RECT 1.950 41.935 2.240 42.145 ;
      RECT 0.520 42.355 0.810 42.565 ;
      RECT 1.540 42.355 1.970 42.565 ;
      RECT 3.110 42.355 3.540 42.565 ;
      RECT 4.200 42.355 4.490 42.565 ;
      RECT 0.295 42.380 0.810 42.540 ;
      RECT 4.200 42.380 4.715 42.540 ;
      RECT 0.000 42.750 5.010 43.050 ;
      RECT 0.520 43.235 0.810 43.445 ;
      RECT 1.540 43.235 1.970 43.445 ;
      RECT 3.110 43.235 3.540 43.445 ;
      RECT 4.200 43.235 4.490 43.445 ;
      RECT 0.295 43.260 0.810 43.420 ;
      RECT 4.200 43.260 4.715 43.420 ;
      RECT 0.105 43.610 0.405 43.910 ;
      RECT 4.605 43.610 4.905 43.910 ;
      RECT 0.945 43.630 1.205 43.890 ;
      RECT 1.455 43.630 1.715 43.890 ;
      RECT 1.505 43.630 1.665 45.660 ;
      RECT 1.965 43.630 2.225 43.890 ;
      RECT 2.015 43.630 2.175 44.280 ;
      RECT 2.475 43.630 2.735 43.890 ;
      RECT 3.295 43.630 3.555 43.890 ;
      RECT 3.345 43.630 3.505 45.180 ;
      RECT 3.805 43.630 4.065 43.890 ;
      RECT 1.950 43.655 2.240 43.865 ;
      RECT 2.015 44.120 2.905 44.280 ;
      RECT 0.945 44.650 1.205 44.810 ;
      RECT 0.995 44.650 1.155 47.350 ;
      RECT 1.455 44.650 1.715 44.810 ;
      RECT 3.295 44.650 3.555 44.810 ;
      RECT 3.805 44.650 4.065 44.810 ;
      RECT 3.855 44.650 4.015 47.350 ;
      RECT 3.155 45.020 3.505 45.180 ;
      RECT 1.455 45.500 1.715 45.660 ;
      RECT 0.000 45.850 5.010 46.150 ;
      RECT 1.455 46.340 1.715 46.500 ;
      RECT 1.505 46.340 1.665 48.370 ;
      RECT 3.155 46.820 3.505 46.980 ;
      RECT 3.345 46.820 3.505 48.370 ;
      RECT 0.945 47.190 1.205 47.350 ;
      RECT 1.455 47.190 1.715 47.350 ;
      RECT 3.295 47.190 3.555 47.350 ;
      RECT 3.805 47.190 4.065 47.350 ;
      RECT 2.015 47.720 2.905 47.880 ;
      RECT 2.015 47.720 2.175 48.370 ;
      RECT 0.105 48.090 0.405 48.390 ;
      RECT 4.605 48.090 4.905 48.390 ;
      RECT 0.945 48.110 1.205 48.370 ;
      RECT 0.995 48.110 1.155 50.090 ;
      RECT 1.455 48.110 1.715 48.370 ;
      RECT 1.965 48.110 2.225 48.370 ;
      RECT 2.475 48.110 2.735 48.370 ;
      RECT 2.525 48.110 2.685 50.090 ;
      RECT 3.295 48.110 3.555 48.370 ;
      RECT 3.805 48.110 4.065 48.370 ;
      RECT 3.855 48.110 4.015 50.090 ;
      RECT 1.950 48.135 2.240 48.345 ;
      RECT 0.520 48.555 0.810 48.765 ;
      RECT 1.540 48.555 1.970 48.765 ;
      RECT 3.110 48.555 3.540 48.765 ;
      RECT 4.200 48.555 4.490 48.765 ;
      RECT 0.295 48.580 0.810 48.740 ;
      RECT 4.200 48.580 4.715 48.740 ;
      RECT 0.000 48.950 5.010 49.250 ;
      RECT 0.520 49.435 0.810 49.645 ;
      RECT 1.540 49.435 1.970 49.645 ;
      RECT 3.110 49.435 3.540 49.645 ;
      RECT 4.200 49.435 4.490 49.645 ;
      RECT 0.295 49.460 0.810 49.620 ;
      RECT 4.200 49.460 4.715 49.620 ;
      RECT 0.105 49.810 0.405 50.110 ;
      RECT 4.605 49.810 4.905 50.110 ;
      RECT 0.945 49.830 1.205 50.090 ;
      RECT 1.455 49.830 1.715 50.090 ;
      RECT 1.505 49.830 1.665 51.860 ;
      RECT 1.965 49.830 2.225 50.090 ;
      RECT 2.015 49.830 2.175 50.480 ;
      RECT 2.475 49.830 2.735 50.090 ;
      RECT 3.295 49.830 3.555 50.090 ;
      RECT 3.345 49.830 3.505 51.380 ;
      RECT 3.805 49.830 4.065 50.090 ;
      RECT 1.950 49.855 2.240 50.065 ;
      RECT 2.015 50.320 2.905 50.480 ;
      RECT 0.945 50.850 1.205 51.010 ;
      RECT 0.995 50.850 1.155 53.550 ;
      RECT 1.455 50.850 1.715 51.010 ;
      RECT 3.295 50.850 3.555 51.010 ;
      RECT 3.805 50.850 4.065 51.010 ;
      RECT 3.855 50.850 4.015 53.550 ;
      RECT 3.155 51.220 3.505 51.380 ;
      RECT 1.455 51.700 1.715 51.860 ;
      RECT 0.000 52.050 5.010 52.350 ;
      RECT 1.455 52.540 1.715 52.700 ;
      RECT 1.505 52.540 1.665 54.570 ;
      RECT 3.155 53.020 3.505 53.180 ;
      RECT 3.345 53.020 3.505 54.570 ;
      RECT 0.945 53.390 1.205 53.550 ;
      RECT 1.455 53.390 1.715 53.550 ;
      RECT 3.295 53.390 3.555 53.550 ;
      RECT 3.805 53.390 4.065 53.550 ;
      RECT 2.015 53.920 2.905 54.080 ;
      RECT 2.015 53.920 2.175 54.570 ;
      RECT 0.105 54.290 0.405 54.590 ;
      RECT 4.605 54.290 4.905 54.590 ;
      RECT 0.945 54.310 1.205 54.570 ;
      RECT 0.995 54.310 1.155 55.450 ;
      RECT 1.455 54.310 1.715 54.570 ;
      RECT 1.965 54.310 2.225 54.570 ;
      RECT 2.475 54.310 2.735 54.570 ;
      RECT 2.525 54.310 2.685 55.450 ;
      RECT 3.295 54.310 3.555 54.570 ;
      RECT 3.805 54.310 4.065 54.570 ;
      RECT 3.855 54.310 4.015 55.450 ;
      RECT 1.950 54.335 2.240 54.545 ;
      RECT 0.520 54.755 0.810 54.965 ;
      RECT 1.540 54.755 1.970 54.965 ;
      RECT 3.110 54.755 3.540 54.965 ;
      RECT 4.200 54.755 4.490 54.965 ;
      RECT 0.295 54.780 0.810 54.940 ;
      RECT 4.200 54.780 4.715 54.940 ;
      RECT 0.000 55.150 5.010 55.450 ;
    LAYER Metal2 ;
      RECT 1.075 -0.145 1.275 55.300 ;
      RECT 1.500 -0.100 1.700 0.000 ;
      RECT 3.310 -0.100 3.510 0.000 ;
      RECT 3.730 0.000 3.930 55.445 ;
      RECT 1.500 0.200 1.700 3.410 ;
      RECT 3.310 0.200 3.510 3.410 ;
      RECT 0.665 0.485 0.865 0.775 ;
      RECT 4.145 0.485 4.345 0.775 ;
      RECT 0.155 0.530 0.865 0.730 ;
      RECT 0.155 0.530 0.355 55.300 ;
      RECT 4.145 0.530 4.855 0.730 ;
      RECT 4.655 0.530 4.855 55.300 ;
      RECT 0.565 1.515 0.765 2.240 ;
      RECT 4.245 1.515 4.445 2.240 ;
      RECT 2.015 1.610 2.215 5.215 ;
      RECT 2.795 1.610 2.995 5.215 ;
      RECT 1.995 5.700 2.195 52.200 ;
      RECT 1.585 5.990 1.785 6.710 ;
      RECT 3.155 5.990 3.355 6.710 ;
      RECT 0.565 5.995 0.765 7.125 ;
      RECT 4.245 5.995 4.445 7.545 ;
      RECT 4.245 10.055 4.445 11.605 ;
      RECT 0.565 10.475 0.765 11.605 ;
      RECT 1.585 10.890 1.785 11.610 ;
      RECT 3.155 10.890 3.355 11.610 ;
      RECT 1.585 12.190 1.785 12.910 ;
      RECT 3.155 12.190 3.355 12.910 ;
      RECT 0.565 12.195 0.765 13.325 ;
      RECT 4.245 12.195 4.445 13.745 ;
      RECT 4.245 16.255 4.445 17.805 ;
      RECT 0.565 16.675 0.765 17.805 ;
      RECT 1.585 17.090 1.785 17.810 ;
      RECT 3.155 17.090 3.355 17.810 ;
      RECT 1.585 18.390 1.785 19.110 ;
      RECT 3.155 18.390 3.355 19.110 ;
      RECT 0.565 18.395 0.765 19.525 ;
      RECT 4.245 18.395 4.445 19.945 ;
      RECT 4.245 22.455 4.445 24.005 ;
      RECT 0.565 22.875 0.765 24.005 ;
      RECT 1.585 23.290 1.785 24.010 ;
      RECT 3.155 23.290 3.355 24.010 ;
      RECT 1.585 24.590 1.785 25.310 ;
      RECT 3.155 24.590 3.355 25.310 ;
      RECT 0.565 24.595 0.765 25.725 ;
      RECT 4.245 24.595 4.445 26.145 ;
      RECT 4.245 28.655 4.445 30.205 ;
      RECT 0.565 29.075 0.765 30.205 ;
      RECT 1.585 29.490 1.785 30.210 ;
      RECT 3.155 29.490 3.355 30.210 ;
      RECT 1.585 30.790 1.785 31.510 ;
      RECT 3.155 30.790 3.355 31.510 ;
      RECT 0.565 30.795 0.765 31.925 ;
      RECT 4.245 30.795 4.445 32.345 ;
      RECT 4.245 34.855 4.445 36.405 ;
      RECT 0.565 35.275 0.765 36.405 ;
      RECT 1.585 35.690 1.785 36.410 ;
      RECT 3.155 35.690 3.355 36.410 ;
      RECT 1.585 36.990 1.785 37.710 ;
      RECT 3.155 36.990 3.355 37.710 ;
      RECT 0.565 36.995 0.765 38.125 ;
      RECT 4.245 36.995 4.445 38.545 ;
      RECT 4.245 41.055 4.445 42.605 ;
      RECT 0.565 41.475 0.765 42.605 ;
      RECT 1.585 41.890 1.785 42.610 ;
      RECT 3.155 41.890 3.355 42.610 ;
      RECT 1.585 43.190 1.785 43.910 ;
      RECT 3.155 43.190 3.355 43.910 ;
      RECT 0.565 43.195 0.765 44.325 ;
      RECT 4.245 43.195 4.445 44.745 ;
      RECT 4.245 47.255 4.445 48.805 ;
      RECT 0.565 47.675 0.765 48.805 ;
      RECT 1.585 48.090 1.785 48.810 ;
      RECT 3.155 48.090 3.355 48.810 ;
      RECT 1.585 49.390 1.785 50.110 ;
      RECT 3.155 49.390 3.355 50.110 ;
      RECT 0.565 49.395 0.765 50.525 ;
      RECT 4.245 49.395 4.445 50.945 ;
      RECT 4.245 53.455 4.445 55.005 ;
      RECT 0.565 53.875 0.765 55.005 ;
      RECT 1.585 54.290 1.785 55.010 ;
      RECT 3.155 54.290 3.355 55.010 ;
    LAYER Metal3 ;
      RECT 2.505 1.900 5.010 2.100 ;
  END
END lbl_ckccd

END LIBRARY
