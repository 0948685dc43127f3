VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lbl_ckccd
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lbl_ckccd 0 0 ;
  SIZE 5.010 BY 58.500 ;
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
        RECT 1.995 55.200 2.195 58.500 ;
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
        RECT 0.000 10.920 5.010 11.120 ;
    END
  END RS0_1
  PIN RS0_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 39.880 5.010 40.080 ;
    END
  END RS0_10
  PIN RS0_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 43.920 5.010 44.120 ;
    END
  END RS0_11
  PIN RS0_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.480 5.010 46.680 ;
    END
  END RS0_12
  PIN RS0_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.520 5.010 50.720 ;
    END
  END RS0_13
  PIN RS0_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 53.080 5.010 53.280 ;
    END
  END RS0_14
  PIN RS0_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 57.120 5.010 57.320 ;
    END
  END RS0_15
  PIN RS0_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 13.480 5.010 13.680 ;
    END
  END RS0_2
  PIN RS0_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 17.520 5.010 17.720 ;
    END
  END RS0_3
  PIN RS0_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 20.080 5.010 20.280 ;
    END
  END RS0_4
  PIN RS0_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 24.120 5.010 24.320 ;
    END
  END RS0_5
  PIN RS0_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 26.680 5.010 26.880 ;
    END
  END RS0_6
  PIN RS0_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 30.720 5.010 30.920 ;
    END
  END RS0_7
  PIN RS0_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 33.280 5.010 33.480 ;
    END
  END RS0_8
  PIN RS0_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 37.320 5.010 37.520 ;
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
        RECT 0.000 10.500 5.010 10.700 ;
    END
  END RS1_1
  PIN RS1_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 40.300 5.010 40.500 ;
    END
  END RS1_10
  PIN RS1_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 43.500 5.010 43.700 ;
    END
  END RS1_11
  PIN RS1_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.900 5.010 47.100 ;
    END
  END RS1_12
  PIN RS1_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.100 5.010 50.300 ;
    END
  END RS1_13
  PIN RS1_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 53.500 5.010 53.700 ;
    END
  END RS1_14
  PIN RS1_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 56.700 5.010 56.900 ;
    END
  END RS1_15
  PIN RS1_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 13.900 5.010 14.100 ;
    END
  END RS1_2
  PIN RS1_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 17.100 5.010 17.300 ;
    END
  END RS1_3
  PIN RS1_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 20.500 5.010 20.700 ;
    END
  END RS1_4
  PIN RS1_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 23.700 5.010 23.900 ;
    END
  END RS1_5
  PIN RS1_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 27.100 5.010 27.300 ;
    END
  END RS1_6
  PIN RS1_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 30.300 5.010 30.500 ;
    END
  END RS1_7
  PIN RS1_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 33.700 5.010 33.900 ;
    END
  END RS1_8
  PIN RS1_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 36.900 5.010 37.100 ;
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
        RECT 0.000 11.340 5.010 11.540 ;
    END
  END WWL_1
  PIN WWL_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 39.460 5.010 39.660 ;
    END
  END WWL_10
  PIN WWL_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 44.340 5.010 44.540 ;
    END
  END WWL_11
  PIN WWL_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.060 5.010 46.260 ;
    END
  END WWL_12
  PIN WWL_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.940 5.010 51.140 ;
    END
  END WWL_13
  PIN WWL_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.660 5.010 52.860 ;
    END
  END WWL_14
  PIN WWL_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 57.540 5.010 57.740 ;
    END
  END WWL_15
  PIN WWL_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 13.060 5.010 13.260 ;
    END
  END WWL_2
  PIN WWL_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 17.940 5.010 18.140 ;
    END
  END WWL_3
  PIN WWL_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 19.660 5.010 19.860 ;
    END
  END WWL_4
  PIN WWL_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 24.540 5.010 24.740 ;
    END
  END WWL_5
  PIN WWL_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 26.260 5.010 26.460 ;
    END
  END WWL_6
  PIN WWL_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 31.140 5.010 31.340 ;
    END
  END WWL_7
  PIN WWL_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 32.860 5.010 33.060 ;
    END
  END WWL_8
  PIN WWL_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 37.740 5.010 37.940 ;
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
      RECT 0.995 5.850 1.155 6.890 ;
      RECT 2.525 5.850 2.685 6.890 ;
      RECT 3.855 5.850 4.015 6.890 ;
      RECT 0.520 6.035 0.810 6.245 ;
      RECT 1.540 6.035 1.970 6.245 ;
      RECT 3.110 6.035 3.540 6.245 ;
      RECT 4.200 6.035 4.490 6.245 ;
      RECT 0.295 6.060 0.810 6.220 ;
      RECT 4.200 6.060 4.715 6.220 ;
      RECT 0.125 6.430 0.385 6.890 ;
      RECT 0.945 6.430 1.205 6.890 ;
      RECT 1.455 6.430 1.715 6.890 ;
      RECT 1.505 6.430 1.665 8.660 ;
      RECT 1.965 6.430 2.225 6.890 ;
      RECT 2.015 6.430 2.175 7.280 ;
      RECT 2.475 6.430 2.735 6.890 ;
      RECT 3.295 6.430 3.555 6.890 ;
      RECT 3.345 6.430 3.505 8.180 ;
      RECT 3.805 6.430 4.065 6.890 ;
      RECT 4.625 6.430 4.885 6.890 ;
      RECT 0.105 6.510 0.405 6.810 ;
      RECT 4.605 6.510 4.905 6.810 ;
      RECT 1.950 6.555 2.240 6.765 ;
      RECT 2.015 7.120 2.905 7.280 ;
      RECT 0.945 7.650 1.205 7.810 ;
      RECT 0.995 7.650 1.155 10.350 ;
      RECT 1.455 7.650 1.715 7.810 ;
      RECT 3.295 7.650 3.555 7.810 ;
      RECT 3.805 7.650 4.065 7.810 ;
      RECT 3.855 7.650 4.015 10.350 ;
      RECT 3.155 8.020 3.505 8.180 ;
      RECT 1.455 8.500 1.715 8.660 ;
      RECT 0.000 8.850 5.010 9.150 ;
      RECT 1.455 9.340 1.715 9.500 ;
      RECT 1.505 9.340 1.665 11.570 ;
      RECT 3.155 9.820 3.505 9.980 ;
      RECT 3.345 9.820 3.505 11.570 ;
      RECT 0.945 10.190 1.205 10.350 ;
      RECT 1.455 10.190 1.715 10.350 ;
      RECT 3.295 10.190 3.555 10.350 ;
      RECT 3.805 10.190 4.065 10.350 ;
      RECT 2.015 10.720 2.905 10.880 ;
      RECT 2.015 10.720 2.175 11.570 ;
      RECT 0.125 11.110 0.385 11.570 ;
      RECT 0.945 11.110 1.205 11.570 ;
      RECT 0.995 11.110 1.155 13.490 ;
      RECT 1.455 11.110 1.715 11.570 ;
      RECT 1.965 11.110 2.225 11.570 ;
      RECT 2.475 11.110 2.735 11.570 ;
      RECT 2.525 11.110 2.685 13.490 ;
      RECT 3.295 11.110 3.555 11.570 ;
      RECT 3.805 11.110 4.065 11.570 ;
      RECT 3.855 11.110 4.015 13.490 ;
      RECT 4.625 11.110 4.885 11.570 ;
      RECT 0.105 11.190 0.405 11.490 ;
      RECT 4.605 11.190 4.905 11.490 ;
      RECT 1.950 11.235 2.240 11.445 ;
      RECT 0.520 11.755 0.810 11.965 ;
      RECT 1.540 11.755 1.970 11.965 ;
      RECT 3.110 11.755 3.540 11.965 ;
      RECT 4.200 11.755 4.490 11.965 ;
      RECT 0.295 11.780 0.810 11.940 ;
      RECT 4.200 11.780 4.715 11.940 ;
      RECT 0.000 12.150 5.010 12.450 ;
      RECT 0.520 12.635 0.810 12.845 ;
      RECT 1.540 12.635 1.970 12.845 ;
      RECT 3.110 12.635 3.540 12.845 ;
      RECT 4.200 12.635 4.490 12.845 ;
      RECT 0.295 12.660 0.810 12.820 ;
      RECT 4.200 12.660 4.715 12.820 ;
      RECT 0.125 13.030 0.385 13.490 ;
      RECT 0.945 13.030 1.205 13.490 ;
      RECT 1.455 13.030 1.715 13.490 ;
      RECT 1.505 13.030 1.665 15.260 ;
      RECT 1.965 13.030 2.225 13.490 ;
      RECT 2.015 13.030 2.175 13.880 ;
      RECT 2.475 13.030 2.735 13.490 ;
      RECT 3.295 13.030 3.555 13.490 ;
      RECT 3.345 13.030 3.505 14.780 ;
      RECT 3.805 13.030 4.065 13.490 ;
      RECT 4.625 13.030 4.885 13.490 ;
      RECT 0.105 13.110 0.405 13.410 ;
      RECT 4.605 13.110 4.905 13.410 ;
      RECT 1.950 13.155 2.240 13.365 ;
      RECT 2.015 13.720 2.905 13.880 ;
      RECT 0.945 14.250 1.205 14.410 ;
      RECT 0.995 14.250 1.155 16.950 ;
      RECT 1.455 14.250 1.715 14.410 ;
      RECT 3.295 14.250 3.555 14.410 ;
      RECT 3.805 14.250 4.065 14.410 ;
      RECT 3.855 14.250 4.015 16.950 ;
      RECT 3.155 14.620 3.505 14.780 ;
      RECT 1.455 15.100 1.715 15.260 ;
      RECT 0.000 15.450 5.010 15.750 ;
      RECT 1.455 15.940 1.715 16.100 ;
      RECT 1.505 15.940 1.665 18.170 ;
      RECT 3.155 16.420 3.505 16.580 ;
      RECT 3.345 16.420 3.505 18.170 ;
      RECT 0.945 16.790 1.205 16.950 ;
      RECT 1.455 16.790 1.715 16.950 ;
      RECT 3.295 16.790 3.555 16.950 ;
      RECT 3.805 16.790 4.065 16.950 ;
      RECT 2.015 17.320 2.905 17.480 ;
      RECT 2.015 17.320 2.175 18.170 ;
      RECT 0.125 17.710 0.385 18.170 ;
      RECT 0.945 17.710 1.205 18.170 ;
      RECT 0.995 17.710 1.155 20.090 ;
      RECT 1.455 17.710 1.715 18.170 ;
      RECT 1.965 17.710 2.225 18.170 ;
      RECT 2.475 17.710 2.735 18.170 ;
      RECT 2.525 17.710 2.685 20.090 ;
      RECT 3.295 17.710 3.555 18.170 ;
      RECT 3.805 17.710 4.065 18.170 ;
      RECT 3.855 17.710 4.015 20.090 ;
      RECT 4.625 17.710 4.885 18.170 ;
      RECT 0.105 17.790 0.405 18.090 ;
      RECT 4.605 17.790 4.905 18.090 ;
      RECT 1.950 17.835 2.240 18.045 ;
      RECT 0.520 18.355 0.810 18.565 ;
      RECT 1.540 18.355 1.970 18.565 ;
      RECT 3.110 18.355 3.540 18.565 ;
      RECT 4.200 18.355 4.490 18.565 ;
      RECT 0.295 18.380 0.810 18.540 ;
      RECT 4.200 18.380 4.715 18.540 ;
      RECT 0.000 18.750 5.010 19.050 ;
      RECT 0.520 19.235 0.810 19.445 ;
      RECT 1.540 19.235 1.970 19.445 ;
      RECT 3.110 19.235 3.540 19.445 ;
      RECT 4.200 19.235 4.490 19.445 ;
      RECT 0.295 19.260 0.810 19.420 ;
      RECT 4.200 19.260 4.715 19.420 ;
      RECT 0.125 19.630 0.385 20.090 ;
      RECT 0.945 19.630 1.205 20.090 ;
      RECT 1.455 19.630 1.715 20.090 ;
      RECT 1.505 19.630 1.665 21.860 ;
      RECT 1.965 19.630 2.225 20.090 ;
      RECT 2.015 19.630 2.175 20.480 ;
      RECT 2.475 19.630 2.735 20.090 ;
      RECT 3.295 19.630 3.555 20.090 ;
      RECT 3.345 19.630 3.505 21.380 ;
      RECT 3.805 19.630 4.065 20.090 ;
      RECT 4.625 19.630 4.885 20.090 ;
      RECT 0.105 19.710 0.405 20.010 ;
      RECT 4.605 19.710 4.905 20.010 ;
      RECT 1.950 19.755 2.240 19.965 ;
      RECT 2.015 20.320 2.905 20.480 ;
      RECT 0.945 20.850 1.205 21.010 ;
      RECT 0.995 20.850 1.155 23.550 ;
      RECT 1.455 20.850 1.715 21.010 ;
      RECT 3.295 20.850 3.555 21.010 ;
      RECT 3.805 20.850 4.065 21.010 ;
      RECT 3.855 20.850 4.015 23.550 ;
      RECT 3.155 21.220 3.505 21.380 ;
      RECT 1.455 21.700 1.715 21.860 ;
      RECT 0.000 22.050 5.010 22.350 ;
      RECT 1.455 22.540 1.715 22.700 ;
      RECT 1.505 22.540 1.665 24.770 ;
      RECT 3.155 23.020 3.505 23.180 ;
      RECT 3.345 23.020 3.505 24.770 ;
      RECT 0.945 23.390 1.205 23.550 ;
      RECT 1.455 23.390 1.715 23.550 ;
      RECT 3.295 23.390 3.555 23.550 ;
      RECT 3.805 23.390 4.065 23.550 ;
      RECT 2.015 23.920 2.905 24.080 ;
      RECT 2.015 23.920 2.175 24.770 ;
      RECT 0.125 24.310 0.385 24.770 ;
      RECT 0.945 24.310 1.205 24.770 ;
      RECT 0.995 24.310 1.155 26.690 ;
      RECT 1.455 24.310 1.715 24.770 ;
      RECT 1.965 24.310 2.225 24.770 ;
      RECT 2.475 24.310 2.735 24.770 ;
      RECT 2.525 24.310 2.685 26.690 ;
      RECT 3.295 24.310 3.555 24.770 ;
      RECT 3.805 24.310 4.065 24.770 ;
      RECT 3.855 24.310 4.015 26.690 ;
      RECT 4.625 24.310 4.885 24.770 ;
      RECT 0.105 24.390 0.405 24.690 ;
      RECT 4.605 24.390 4.905 24.690 ;
      RECT 1.950 24.435 2.240 24.645 ;
      RECT 0.520 24.955 0.810 25.165 ;
      RECT 1.540 24.955 1.970 25.165 ;
      RECT 3.110 24.955 3.540 25.165 ;
      RECT 4.200 24.955 4.490 25.165 ;
      RECT 0.295 24.980 0.810 25.140 ;
      RECT 4.200 24.980 4.715 25.140 ;
      RECT 0.000 25.350 5.010 25.650 ;
      RECT 0.520 25.835 0.810 26.045 ;
      RECT 1.540 25.835 1.970 26.045 ;
      RECT 3.110 25.835 3.540 26.045 ;
      RECT 4.200 25.835 4.490 26.045 ;
      RECT 0.295 25.860 0.810 26.020 ;
      RECT 4.200 25.860 4.715 26.020 ;
      RECT 0.125 26.230 0.385 26.690 ;
      RECT 0.945 26.230 1.205 26.690 ;
      RECT 1.455 26.230 1.715 26.690 ;
      RECT 1.505 26.230 1.665 28.460 ;
      RECT 1.965 26.230 2.225 26.690 ;
      RECT 2.015 26.230 2.175 27.080 ;
      RECT 2.475 26.230 2.735 26.690 ;
      RECT 3.295 26.230 3.555 26.690 ;
      RECT 3.345 26.230 3.505 27.980 ;
      RECT 3.805 26.230 4.065 26.690 ;
      RECT 4.625 26.230 4.885 26.690 ;
      RECT 0.105 26.310 0.405 26.610 ;
      RECT 4.605 26.310 4.905 26.610 ;
      RECT 1.950 26.355 2.240 26.565 ;
      RECT 2.015 26.920 2.905 27.080 ;
      RECT 0.945 27.450 1.205 27.610 ;
      RECT 0.995 27.450 1.155 30.150 ;
      RECT 1.455 27.450 1.715 27.610 ;
      RECT 3.295 27.450 3.555 27.610 ;
      RECT 3.805 27.450 4.065 27.610 ;
      RECT 3.855 27.450 4.015 30.150 ;
      RECT 3.155 27.820 3.505 27.980 ;
      RECT 1.455 28.300 1.715 28.460 ;
      RECT 0.000 28.650 5.010 28.950 ;
      RECT 1.455 29.140 1.715 29.300 ;
      RECT 1.505 29.140 1.665 31.370 ;
      RECT 3.155 29.620 3.505 29.780 ;
      RECT 3.345 29.620 3.505 31.370 ;
      RECT 0.945 29.990 1.205 30.150 ;
      RECT 1.455 29.990 1.715 30.150 ;
      RECT 3.295 29.990 3.555 30.150 ;
      RECT 3.805 29.990 4.065 30.150 ;
      RECT 2.015 30.520 2.905 30.680 ;
      RECT 2.015 30.520 2.175 31.370 ;
      RECT 0.125 30.910 0.385 31.370 ;
      RECT 0.945 30.910 1.205 31.370 ;
      RECT 0.995 30.910 1.155 33.290 ;
      RECT 1.455 30.910 1.715 31.370 ;
      RECT 1.965 30.910 2.225 31.370 ;
      RECT 2.475 30.910 2.735 31.370 ;
      RECT 2.525 30.910 2.685 33.290 ;
      RECT 3.295 30.910 3.555 31.370 ;
      RECT 3.805 30.910 4.065 31.370 ;
      RECT 3.855 30.910 4.015 33.290 ;
      RECT 4.625 30.910 4.885 31.370 ;
      RECT 0.105 30.990 0.405 31.290 ;
      RECT 4.605 30.990 4.905 31.290 ;
      RECT 1.950 31.035 2.240 31.245 ;
      RECT 0.520 31.555 0.810 31.765 ;
      RECT 1.540 31.555 1.970 31.765 ;
      RECT 3.110 31.555 3.540 31.765 ;
      RECT 4.200 31.555 4.490 31.765 ;
      RECT 0.295 31.580 0.810 31.740 ;
      RECT 4.200 31.580 4.715 31.740 ;
      RECT 0.000 31.950 5.010 32.250 ;
      RECT 0.520 32.435 0.810 32.645 ;
      RECT 1.540 32.435 1.970 32.645 ;
      RECT 3.110 32.435 3.540 32.645 ;
      RECT 4.200 32.435 4.490 32.645 ;
      RECT 0.295 32.460 0.810 32.620 ;
      RECT 4.200 32.460 4.715 32.620 ;
      RECT 0.125 32.830 0.385 33.290 ;
      RECT 0.945 32.830 1.205 33.290 ;
      RECT 1.455 32.830 1.715 33.290 ;
      RECT 1.505 32.830 1.665 35.060 ;
      RECT 1.965 32.830 2.225 33.290 ;
      RECT 2.015 32.830 2.175 33.680 ;
      RECT 2.475 32.830 2.735 33.290 ;
      RECT 3.295 32.830 3.555 33.290 ;
      RECT 3.345 32.830 3.505 34.580 ;
      RECT 3.805 32.830 4.065 33.290 ;
      RECT 4.625 32.830 4.885 33.290 ;
      RECT 0.105 32.910 0.405 33.210 ;
      RECT 4.605 32.910 4.905 33.210 ;
      RECT 1.950 32.955 2.240 33.165 ;
      RECT 2.015 33.520 2.905 33.680 ;
      RECT 0.945 34.050 1.205 34.210 ;
      RECT 0.995 34.050 1.155 36.750 ;
      RECT 1.455 34.050 1.715 34.210 ;
      RECT 3.295 34.050 3.555 34.210 ;
      RECT 3.805 34.050 4.065 34.210 ;
      RECT 3.855 34.050 4.015 36.750 ;
      RECT 3.155 34.420 3.505 34.580 ;
      RECT 1.455 34.900 1.715 35.060 ;
      RECT 0.000 35.250 5.010 35.550 ;
      RECT 1.455 35.740 1.715 35.900 ;
      RECT 1.505 35.740 1.665 37.970 ;
      RECT 3.155 36.220 3.505 36.380 ;
      RECT 3.345 36.220 3.505 37.970 ;
      RECT 0.945 36.590 1.205 36.750 ;
      RECT 1.455 36.590 1.715 36.750 ;
      RECT 3.295 36.590 3.555 36.750 ;
      RECT 3.805 36.590 4.065 36.750 ;
      RECT 2.015 37.120 2.905 37.280 ;
      RECT 2.015 37.120 2.175 37.970 ;
      RECT 0.125 37.510 0.385 37.970 ;
      RECT 0.945 37.510 1.205 37.970 ;
      RECT 0.995 37.510 1.155 39.890 ;
      RECT 1.455 37.510 1.715 37.970 ;
      RECT 1.965 37.510 2.225 37.970 ;
      RECT 2.475 37.510 2.735 37.970 ;
      RECT 2.525 37.510 2.685 39.890 ;
      RECT 3.295 37.510 3.555 37.970 ;
      RECT 3.805 37.510 4.065 37.970 ;
      RECT 3.855 37.510 4.015 39.890 ;
      RECT 4.625 37.510 4.885 37.970 ;
      RECT 0.105 37.590 0.405 37.890 ;
      RECT 4.605 37.590 4.905 37.890 ;
      RECT 1.950 37.635 2.240 37.845 ;
      RECT 0.520 38.155 0.810 38.365 ;
      RECT 1.540 38.155 1.970 38.365 ;
      RECT 3.110 38.155 3.540 38.365 ;
      RECT 4.200 38.155 4.490 38.365 ;
      RECT 0.295 38.180 0.810 38.340 ;
      RECT 4.200 38.180 4.715 38.340 ;
      RECT 0.000 38.550 5.010 38.850 ;
      RECT 0.520 39.035 0.810 39.245 ;
      RECT 1.540 39.035 1.970 39.245 ;
      RECT 3.110 39.035 3.540 39.245 ;
      RECT 4.200 39.035 4.490 39.245 ;
      RECT 0.295 39.060 0.810 39.220 ;
      RECT 4.200 39.060 4.715 39.220 ;
      RECT 0.125 39.430 0.385 39.890 ;
      RECT 0.945 39.430 1.205 39.890 ;
      RECT 1.455 39.430 1.715 39.890 ;
      RECT 1.505 39.430 1.665 41.660 ;
      RECT 1.965 39.430 2.225 39.890 ;
      RECT 2.015 39.430 2.175 40.280 ;
      RECT 2.475 39.430 2.735 39.890 ;
      RECT 3.295 39.430 3.555 39.890 ;
      RECT 3.345 39.430 3.505 41.180 ;
      RECT 3.805 39.430 4.065 39.890 ;
      RECT 4.625 39.430 4.885 39.890 ;
      RECT 0.105 39.510 0.405 39.810 ;
      RECT 4.605 39.510 4.905 39.810 ;
      RECT 1.950 39.555 2.240 39.765 ;
      RECT 2.015 40.120 2.905 40.280 ;
      RECT 0.945 40.650 1.205 40.810 ;
      RECT 0.995 40.650 1.155 43.350 ;
      RECT 1.455 40.650 1.715 40.810 ;
      RECT 3.295 40.650 3.555 40.810 ;
      RECT 3.805 40.650 4.065 40.810 ;
      RECT 3.855 40.650 4.015 43.350 ;
      RECT 3.155 41.020 3.505 41.180 ;
      RECT 1.455 41.500 1.715 41.660 ;
      RECT 0.000 41.850 5.010 42.150 ;
      RECT 1.455 42.340 1.715 42.500 ;
      RECT 1.505 42.340 1.665 44.570 ;
      RECT 3.155 42.820 3.505 42.980 ;
      RECT 3.345 42.820 3.505 44.570 ;
      RECT 0.945 43.190 1.205 43.350 ;
      RECT 1.455 43.190 1.715 43.350 ;
      RECT 3.295 43.190 3.555 43.350 ;
      RECT 3.805 43.190 4.065 43.350 ;
      RECT 2.015 43.720 2.905 43.880 ;
      RECT 2.015 43.720 2.175 44.570 ;
      RECT 0.125 44.110 0.385 44.570 ;
      RECT 0.945 44.110 1.205 44.570 ;
      RECT 0.995 44.110 1.155 46.490 ;
      RECT 1.455 44.110 1.715 44.570 ;
      RECT 1.965 44.110 2.225 44.570 ;
      RECT 2.475 44.110 2.735 44.570 ;
      RECT 2.525 44.110 2.685 46.490 ;
      RECT 3.295 44.110 3.555 44.570 ;
      RECT 3.805 44.110 4.065 44.570 ;
      RECT 3.855 44.110 4.015 46.490 ;
      RECT 4.625 44.110 4.885 44.570 ;
      RECT 0.105 44.190 0.405 44.490 ;
      RECT 4.605 44.190 4.905 44.490 ;
      RECT 1.950 44.235 2.240 44.445 ;
      RECT 0.520 44.755 0.810 44.965 ;
      RECT 1.540 44.755 1.970 44.965 ;
      RECT 3.110 44.755 3.540 44.965 ;
      RECT 4.200 44.755 4.490 44.965 ;
      RECT 0.295 44.780 0.810 44.940 ;
      RECT 4.200 44.780 4.715 44.940 ;
      RECT 0.000 45.150 5.010 45.450 ;
      RECT 0.520 45.635 0.810 45.845 ;
      RECT 1.540 45.635 1.970 45.845 ;
      RECT 3.110 45.635 3.540 45.845 ;
      RECT 4.200 45.635 4.490 45.845 ;
      RECT 0.295 45.660 0.810 45.820 ;
      RECT 4.200 45.660 4.715 45.820 ;
      RECT 0.125 46.030 0.385 46.490 ;
      RECT 0.945 46.030 1.205 46.490 ;
      RECT 1.455 46.030 1.715 46.490 ;
      RECT 1.505 46.030 1.665 48.260 ;
      RECT 1.965 46.030 2.225 46.490 ;
      RECT 2.015 46.030 2.175 46.880 ;
      RECT 2.475 46.030 2.735 46.490 ;
      RECT 3.295 46.030 3.555 46.490 ;
      RECT 3.345 46.030 3.505 47.780 ;
      RECT 3.805 46.030 4.065 46.490 ;
      RECT 4.625 46.030 4.885 46.490 ;
      RECT 0.105 46.110 0.405 46.410 ;
      RECT 4.605 46.110 4.905 46.410 ;
      RECT 1.950 46.155 2.240 46.365 ;
      RECT 2.015 46.720 2.905 46.880 ;
      RECT 0.945 47.250 1.205 47.410 ;
      RECT 0.995 47.250 1.155 49.950 ;
      RECT 1.455 47.250 1.715 47.410 ;
      RECT 3.295 47.250 3.555 47.410 ;
      RECT 3.805 47.250 4.065 47.410 ;
      RECT 3.855 47.250 4.015 49.950 ;
      RECT 3.155 47.620 3.505 47.780 ;
      RECT 1.455 48.100 1.715 48.260 ;
      RECT 0.000 48.450 5.010 48.750 ;
      RECT 1.455 48.940 1.715 49.100 ;
      RECT 1.505 48.940 1.665 51.170 ;
      RECT 3.155 49.420 3.505 49.580 ;
      RECT 3.345 49.420 3.505 51.170 ;
      RECT 0.945 49.790 1.205 49.950 ;
      RECT 1.455 49.790 1.715 49.950 ;
      RECT 3.295 49.790 3.555 49.950 ;
      RECT 3.805 49.790 4.065 49.950 ;
      RECT 2.015 50.320 2.905 50.480 ;
      RECT 2.015 50.320 2.175 51.170 ;
      RECT 0.125 50.710 0.385 51.170 ;
      RECT 0.945 50.710 1.205 51.170 ;
      RECT 0.995 50.710 1.155 53.090 ;
      RECT 1.455 50.710 1.715 51.170 ;
      RECT 1.965 50.710 2.225 51.170 ;
      RECT 2.475 50.710 2.735 51.170 ;
      RECT 2.525 50.710 2.685 53.090 ;
      RECT 3.295 50.710 3.555 51.170 ;
      RECT 3.805 50.710 4.065 51.170 ;
      RECT 3.855 50.710 4.015 53.090 ;
      RECT 4.625 50.710 4.885 51.170 ;
      RECT 0.105 50.790 0.405 51.090 ;
      RECT 4.605 50.790 4.905 51.090 ;
      RECT 1.950 50.835 2.240 51.045 ;
      RECT 0.520 51.355 0.810 51.565 ;
      RECT 1.540 51.355 1.970 51.565 ;
      RECT 3.110 51.355 3.540 51.565 ;
      RECT 4.200 51.355 4.490 51.565 ;
      RECT 0.295 51.380 0.810 51.540 ;
      RECT 4.200 51.380 4.715 51.540 ;
      RECT 0.000 51.750 5.010 52.050 ;
      RECT 0.520 52.235 0.810 52.445 ;
      RECT 1.540 52.235 1.970 52.445 ;
      RECT 3.110 52.235 3.540 52.445 ;
      RECT 4.200 52.235 4.490 52.445 ;
      RECT 0.295 52.260 0.810 52.420 ;
      RECT 4.200 52.260 4.715 52.420 ;
      RECT 0.125 52.630 0.385 53.090 ;
      RECT 0.945 52.630 1.205 53.090 ;
      RECT 1.455 52.630 1.715 53.090 ;
      RECT 1.505 52.630 1.665 54.860 ;
      RECT 1.965 52.630 2.225 53.090 ;
      RECT 2.015 52.630 2.175 53.480 ;
      RECT 2.475 52.630 2.735 53.090 ;
      RECT 3.295 52.630 3.555 53.090 ;
      RECT 3.345 52.630 3.505 54.380 ;
      RECT 3.805 52.630 4.065 53.090 ;
      RECT 4.625 52.630 4.885 53.090 ;
      RECT 0.105 52.710 0.405 53.010 ;
      RECT 4.605 52.710 4.905 53.010 ;
      RECT 1.950 52.755 2.240 52.965 ;
      RECT 2.015 53.320 2.905 53.480 ;
      RECT 0.945 53.850 1.205 54.010 ;
      RECT 0.995 53.850 1.155 56.550 ;
      RECT 1.455 53.850 1.715 54.010 ;
      RECT 3.295 53.850 3.555 54.010 ;
      RECT 3.805 53.850 4.065 54.010 ;
      RECT 3.855 53.850 4.015 56.550 ;
      RECT 3.155 54.220 3.505 54.380 ;
      RECT 1.455 54.700 1.715 54.860 ;
      RECT 0.000 55.050 5.010 55.350 ;
      RECT 1.455 55.540 1.715 55.700 ;
      RECT 1.505 55.540 1.665 57.770 ;
      RECT 3.155 56.020 3.505 56.180 ;
      RECT 3.345 56.020 3.505 57.770 ;
      RECT 0.945 56.390 1.205 56.550 ;
      RECT 1.455 56.390 1.715 56.550 ;
      RECT 3.295 56.390 3.555 56.550 ;
      RECT 3.805 56.390 4.065 56.550 ;
      RECT 2.015 56.920 2.905 57.080 ;
      RECT 2.015 56.920 2.175 57.770 ;
      RECT 0.125 57.310 0.385 57.770 ;
      RECT 0.945 57.310 1.205 57.770 ;
      RECT 0.995 57.310 1.155 58.650 ;
      RECT 1.455 57.310 1.715 57.770 ;
      RECT 1.965 57.310 2.225 57.770 ;
      RECT 2.475 57.310 2.735 57.770 ;
      RECT 2.525 57.310 2.685 58.650 ;
      RECT 3.295 57.310 3.555 57.770 ;
      RECT 3.805 57.310 4.065 57.770 ;
      RECT 3.855 57.310 4.015 58.650 ;
      RECT 4.625 57.310 4.885 57.770 ;
      RECT 0.105 57.390 0.405 57.690 ;
      RECT 4.605 57.390 4.905 57.690 ;
      RECT 1.950 57.435 2.240 57.645 ;
      RECT 0.520 57.955 0.810 58.165 ;
      RECT 1.540 57.955 1.970 58.165 ;
      RECT 3.110 57.955 3.540 58.165 ;
      RECT 4.200 57.955 4.490 58.165 ;
      RECT 0.295 57.980 0.810 58.140 ;
      RECT 4.200 57.980 4.715 58.140 ;
      RECT 0.000 58.350 5.010 58.650 ;
    LAYER Metal2 ;
      RECT 1.075 -0.145 1.275 58.500 ;
      RECT 1.500 -0.100 1.700 0.000 ;
      RECT 3.310 -0.100 3.510 0.000 ;
      RECT 3.730 0.000 3.930 58.645 ;
      RECT 1.500 0.200 1.700 3.410 ;
      RECT 3.310 0.200 3.510 3.410 ;
      RECT 0.665 0.485 0.865 0.775 ;
      RECT 4.145 0.485 4.345 0.775 ;
      RECT 0.155 0.530 0.865 0.730 ;
      RECT 0.155 0.530 0.355 58.500 ;
      RECT 4.145 0.530 4.855 0.730 ;
      RECT 4.655 0.530 4.855 58.500 ;
      RECT 0.565 1.515 0.765 2.240 ;
      RECT 4.245 1.515 4.445 2.240 ;
      RECT 2.015 1.610 2.215 5.215 ;
      RECT 2.795 1.610 2.995 5.215 ;
      RECT 1.995 5.700 2.195 55.200 ;
      RECT 1.585 5.990 1.785 6.710 ;
      RECT 3.155 5.990 3.355 6.710 ;
      RECT 0.565 5.995 0.765 7.125 ;
      RECT 4.245 5.995 4.445 7.545 ;
      RECT 4.245 10.455 4.445 12.005 ;
      RECT 0.565 10.875 0.765 12.005 ;
      RECT 1.585 11.290 1.785 12.010 ;
      RECT 3.155 11.290 3.355 12.010 ;
      RECT 1.585 12.590 1.785 13.310 ;
      RECT 3.155 12.590 3.355 13.310 ;
      RECT 0.565 12.595 0.765 13.725 ;
      RECT 4.245 12.595 4.445 14.145 ;
      RECT 4.245 17.055 4.445 18.605 ;
      RECT 0.565 17.475 0.765 18.605 ;
      RECT 1.585 17.890 1.785 18.610 ;
      RECT 3.155 17.890 3.355 18.610 ;
      RECT 1.585 19.190 1.785 19.910 ;
      RECT 3.155 19.190 3.355 19.910 ;
      RECT 0.565 19.195 0.765 20.325 ;
      RECT 4.245 19.195 4.445 20.745 ;
      RECT 4.245 23.655 4.445 25.205 ;
      RECT 0.565 24.075 0.765 25.205 ;
      RECT 1.585 24.490 1.785 25.210 ;
      RECT 3.155 24.490 3.355 25.210 ;
      RECT 1.585 25.790 1.785 26.510 ;
      RECT 3.155 25.790 3.355 26.510 ;
      RECT 0.565 25.795 0.765 26.925 ;
      RECT 4.245 25.795 4.445 27.345 ;
      RECT 4.245 30.255 4.445 31.805 ;
      RECT 0.565 30.675 0.765 31.805 ;
      RECT 1.585 31.090 1.785 31.810 ;
      RECT 3.155 31.090 3.355 31.810 ;
      RECT 1.585 32.390 1.785 33.110 ;
      RECT 3.155 32.390 3.355 33.110 ;
      RECT 0.565 32.395 0.765 33.525 ;
      RECT 4.245 32.395 4.445 33.945 ;
      RECT 4.245 36.855 4.445 38.405 ;
      RECT 0.565 37.275 0.765 38.405 ;
      RECT 1.585 37.690 1.785 38.410 ;
      RECT 3.155 37.690 3.355 38.410 ;
      RECT 1.585 38.990 1.785 39.710 ;
      RECT 3.155 38.990 3.355 39.710 ;
      RECT 0.565 38.995 0.765 40.125 ;
      RECT 4.245 38.995 4.445 40.545 ;
      RECT 4.245 43.455 4.445 45.005 ;
      RECT 0.565 43.875 0.765 45.005 ;
      RECT 1.585 44.290 1.785 45.010 ;
      RECT 3.155 44.290 3.355 45.010 ;
      RECT 1.585 45.590 1.785 46.310 ;
      RECT 3.155 45.590 3.355 46.310 ;
      RECT 0.565 45.595 0.765 46.725 ;
      RECT 4.245 45.595 4.445 47.145 ;
      RECT 4.245 50.055 4.445 51.605 ;
      RECT 0.565 50.475 0.765 51.605 ;
      RECT 1.585 50.890 1.785 51.610 ;
      RECT 3.155 50.890 3.355 51.610 ;
      RECT 1.585 52.190 1.785 52.910 ;
      RECT 3.155 52.190 3.355 52.910 ;
      RECT 0.565 52.195 0.765 53.325 ;
      RECT 4.245 52.195 4.445 53.745 ;
      RECT 4.245 56.655 4.445 58.205 ;
      RECT 0.565 57.075 0.765 58.205 ;
      RECT 1.585 57.490 1.785 58.210 ;
      RECT 3.155 57.490 3.355 58.210 ;
    LAYER Metal3 ;
      RECT 2.505 1.900 5.010 2.100 ;
  END
END lbl_ckccd

END LIBRARY
