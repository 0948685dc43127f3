VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lbl_footer
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lbl_footer 0 0 ;
  SIZE 6.030 BY 60.970 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.900 3.015 2.100 ;
    END
  END CLK
  PIN DIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.505 57.670 2.705 60.970 ;
    END
  END DIN
  PIN OUT0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.205 0.000 2.405 0.200 ;
    END
  END OUT0
  PIN OUT1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.625 0.000 3.825 0.200 ;
    END
  END OUT1
  PIN RS0_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 9.350 6.030 9.550 ;
    END
  END RS0_0
  PIN RS0_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 13.390 6.030 13.590 ;
    END
  END RS0_1
  PIN RS0_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 42.350 6.030 42.550 ;
    END
  END RS0_10
  PIN RS0_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.390 6.030 46.590 ;
    END
  END RS0_11
  PIN RS0_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 48.950 6.030 49.150 ;
    END
  END RS0_12
  PIN RS0_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.990 6.030 53.190 ;
    END
  END RS0_13
  PIN RS0_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 55.550 6.030 55.750 ;
    END
  END RS0_14
  PIN RS0_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 59.590 6.030 59.790 ;
    END
  END RS0_15
  PIN RS0_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 15.950 6.030 16.150 ;
    END
  END RS0_2
  PIN RS0_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 19.990 6.030 20.190 ;
    END
  END RS0_3
  PIN RS0_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 22.550 6.030 22.750 ;
    END
  END RS0_4
  PIN RS0_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 26.590 6.030 26.790 ;
    END
  END RS0_5
  PIN RS0_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 29.150 6.030 29.350 ;
    END
  END RS0_6
  PIN RS0_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 33.190 6.030 33.390 ;
    END
  END RS0_7
  PIN RS0_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 35.750 6.030 35.950 ;
    END
  END RS0_8
  PIN RS0_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 39.790 6.030 39.990 ;
    END
  END RS0_9
  PIN RS1_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 9.770 6.030 9.970 ;
    END
  END RS1_0
  PIN RS1_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 12.970 6.030 13.170 ;
    END
  END RS1_1
  PIN RS1_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 42.770 6.030 42.970 ;
    END
  END RS1_10
  PIN RS1_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 45.970 6.030 46.170 ;
    END
  END RS1_11
  PIN RS1_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 49.370 6.030 49.570 ;
    END
  END RS1_12
  PIN RS1_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.570 6.030 52.770 ;
    END
  END RS1_13
  PIN RS1_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 55.970 6.030 56.170 ;
    END
  END RS1_14
  PIN RS1_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 59.170 6.030 59.370 ;
    END
  END RS1_15
  PIN RS1_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 16.370 6.030 16.570 ;
    END
  END RS1_2
  PIN RS1_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 19.570 6.030 19.770 ;
    END
  END RS1_3
  PIN RS1_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 22.970 6.030 23.170 ;
    END
  END RS1_4
  PIN RS1_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 26.170 6.030 26.370 ;
    END
  END RS1_5
  PIN RS1_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 29.570 6.030 29.770 ;
    END
  END RS1_6
  PIN RS1_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 32.770 6.030 32.970 ;
    END
  END RS1_7
  PIN RS1_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 36.170 6.030 36.370 ;
    END
  END RS1_8
  PIN RS1_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 39.370 6.030 39.570 ;
    END
  END RS1_9
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 6.030 0.150 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 8.020 6.030 8.320 ;
    END
  END VSS
  PIN WWL_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 8.930 6.030 9.130 ;
    END
  END WWL_0
  PIN WWL_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 13.810 6.030 14.010 ;
    END
  END WWL_1
  PIN WWL_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 41.930 6.030 42.130 ;
    END
  END WWL_10
  PIN WWL_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.810 6.030 47.010 ;
    END
  END WWL_11
  PIN WWL_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 48.530 6.030 48.730 ;
    END
  END WWL_12
  PIN WWL_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 53.410 6.030 53.610 ;
    END
  END WWL_13
  PIN WWL_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 55.130 6.030 55.330 ;
    END
  END WWL_14
  PIN WWL_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 60.010 6.030 60.210 ;
    END
  END WWL_15
  PIN WWL_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 15.530 6.030 15.730 ;
    END
  END WWL_2
  PIN WWL_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 20.410 6.030 20.610 ;
    END
  END WWL_3
  PIN WWL_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 22.130 6.030 22.330 ;
    END
  END WWL_4
  PIN WWL_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 27.010 6.030 27.210 ;
    END
  END WWL_5
  PIN WWL_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 28.730 6.030 28.930 ;
    END
  END WWL_6
  PIN WWL_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 33.610 6.030 33.810 ;
    END
  END WWL_7
  PIN WWL_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 35.330 6.030 35.530 ;
    END
  END WWL_8
  PIN WWL_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 40.210 6.030 40.410 ;
    END
  END WWL_9
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.150 0.335 5.980 ;
      RECT 2.665 0.150 2.825 1.010 ;
      RECT 3.205 0.150 3.365 1.010 ;
      RECT 5.695 0.150 5.855 5.980 ;
      RECT 0.125 0.550 0.385 1.010 ;
      RECT 0.635 0.550 0.895 1.010 ;
      RECT 2.615 0.550 2.875 1.010 ;
      RECT 3.155 0.550 3.415 1.010 ;
      RECT 5.135 0.550 5.395 1.010 ;
      RECT 5.645 0.550 5.905 1.010 ;
      RECT 0.620 0.570 0.910 0.885 ;
      RECT 5.120 0.570 5.410 0.885 ;
      RECT 0.515 1.220 0.675 1.480 ;
      RECT 5.355 1.220 5.515 1.480 ;
      RECT 2.570 1.245 2.860 1.455 ;
      RECT 3.170 1.245 3.460 1.455 ;
      RECT 0.515 1.270 2.860 1.430 ;
      RECT 3.170 1.270 5.515 1.430 ;
      RECT 2.160 1.725 2.450 1.935 ;
      RECT 3.580 1.725 3.870 1.935 ;
      RECT 0.685 1.750 2.450 1.910 ;
      RECT 0.685 1.750 0.845 6.920 ;
      RECT 3.580 1.750 5.345 1.910 ;
      RECT 5.185 1.750 5.345 6.920 ;
      RECT 0.125 2.120 0.385 5.980 ;
      RECT 0.635 2.120 0.895 5.980 ;
      RECT 5.135 2.120 5.395 5.980 ;
      RECT 5.645 2.120 5.905 5.980 ;
      RECT 2.570 5.945 2.860 6.155 ;
      RECT 3.170 5.945 3.460 6.155 ;
      RECT 2.120 5.970 2.860 6.130 ;
      RECT 3.170 5.970 3.910 6.130 ;
      RECT 0.110 6.165 0.400 6.480 ;
      RECT 5.630 6.165 5.920 6.480 ;
      RECT 0.110 6.190 0.505 6.350 ;
      RECT 5.525 6.190 5.920 6.350 ;
      RECT 1.025 6.365 1.565 6.575 ;
      RECT 1.405 6.365 1.565 7.620 ;
      RECT 4.465 6.365 5.005 6.575 ;
      RECT 4.465 6.365 4.625 7.620 ;
      RECT 1.025 6.390 2.585 6.550 ;
      RECT 2.425 6.390 2.585 7.620 ;
      RECT 3.445 6.390 5.005 6.550 ;
      RECT 3.445 6.390 3.605 7.620 ;
      RECT 0.125 6.760 0.385 6.920 ;
      RECT 0.175 6.760 0.335 8.020 ;
      RECT 0.635 6.760 0.895 6.920 ;
      RECT 1.355 6.760 1.615 7.620 ;
      RECT 1.865 6.760 2.125 7.620 ;
      RECT 1.915 6.760 2.075 8.020 ;
      RECT 2.375 6.760 2.635 7.620 ;
      RECT 2.885 6.760 3.145 7.620 ;
      RECT 2.935 6.760 3.095 8.020 ;
      RECT 3.395 6.760 3.655 7.620 ;
      RECT 3.905 6.760 4.165 7.620 ;
      RECT 3.955 6.760 4.115 8.020 ;
      RECT 4.415 6.760 4.675 7.620 ;
      RECT 5.135 6.760 5.395 6.920 ;
      RECT 5.645 6.760 5.905 6.920 ;
      RECT 5.695 6.760 5.855 8.020 ;
      RECT 1.505 8.320 1.665 9.360 ;
      RECT 3.035 8.320 3.195 9.360 ;
      RECT 4.365 8.320 4.525 9.360 ;
      RECT 0.520 8.505 0.810 8.715 ;
      RECT 2.050 8.505 2.480 8.715 ;
      RECT 3.620 8.505 4.050 8.715 ;
      RECT 5.220 8.505 5.510 8.715 ;
      RECT 0.295 8.530 0.810 8.690 ;
      RECT 5.220 8.530 5.735 8.690 ;
      RECT 0.125 8.900 0.385 9.360 ;
      RECT 0.945 8.900 1.205 9.360 ;
      RECT 1.455 8.900 1.715 9.360 ;
      RECT 1.965 8.900 2.225 9.360 ;
      RECT 2.015 8.900 2.175 11.130 ;
      RECT 2.475 8.900 2.735 9.360 ;
      RECT 2.525 8.900 2.685 9.750 ;
      RECT 2.985 8.900 3.245 9.360 ;
      RECT 3.805 8.900 4.065 9.360 ;
      RECT 3.855 8.900 4.015 10.650 ;
      RECT 4.315 8.900 4.575 9.360 ;
      RECT 4.825 8.900 5.085 9.360 ;
      RECT 5.645 8.900 5.905 9.360 ;
      RECT 0.105 8.980 0.405 9.280 ;
      RECT 0.925 8.980 1.225 9.280 ;
      RECT 4.805 8.980 5.105 9.280 ;
      RECT 5.625 8.980 5.925 9.280 ;
      RECT 2.460 9.025 2.750 9.235 ;
      RECT 2.525 9.590 3.415 9.750 ;
      RECT 1.455 10.120 1.715 10.280 ;
      RECT 1.505 10.120 1.665 12.820 ;
      RECT 1.965 10.120 2.225 10.280 ;
      RECT 3.805 10.120 4.065 10.280 ;
      RECT 4.315 10.120 4.575 10.280 ;
      RECT 4.365 10.120 4.525 12.820 ;
      RECT 3.665 10.490 4.015 10.650 ;
      RECT 1.965 10.970 2.225 11.130 ;
      RECT 0.000 11.320 6.030 11.620 ;
      RECT 1.965 11.810 2.225 11.970 ;
      RECT 2.015 11.810 2.175 14.040 ;
      RECT 3.665 12.290 4.015 12.450 ;
      RECT 3.855 12.290 4.015 14.040 ;
      RECT 1.455 12.660 1.715 12.820 ;
      RECT 1.965 12.660 2.225 12.820 ;
      RECT 3.805 12.660 4.065 12.820 ;
      RECT 4.315 12.660 4.575 12.820 ;
      RECT 2.525 13.190 3.415 13.350 ;
      RECT 2.525 13.190 2.685 14.040 ;
      RECT 0.125 13.580 0.385 14.040 ;
      RECT 0.945 13.580 1.205 14.040 ;
      RECT 1.455 13.580 1.715 14.040 ;
      RECT 1.505 13.580 1.665 15.960 ;
      RECT 1.965 13.580 2.225 14.040 ;
      RECT 2.475 13.580 2.735 14.040 ;
      RECT 2.985 13.580 3.245 14.040 ;
      RECT 3.035 13.580 3.195 15.960 ;
      RECT 3.805 13.580 4.065 14.040 ;
      RECT 4.315 13.580 4.575 14.040 ;
      RECT 4.365 13.580 4.525 15.960 ;
      RECT 4.825 13.580 5.085 14.040 ;
      RECT 5.645 13.580 5.905 14.040 ;
      RECT 0.105 13.660 0.405 13.960 ;
      RECT 0.925 13.660 1.225 13.960 ;
      RECT 4.805 13.660 5.105 13.960 ;
      RECT 5.625 13.660 5.925 13.960 ;
      RECT 2.460 13.705 2.750 13.915 ;
      RECT 0.520 14.225 0.810 14.435 ;
      RECT 2.050 14.225 2.480 14.435 ;
      RECT 3.620 14.225 4.050 14.435 ;
      RECT 5.220 14.225 5.510 14.435 ;
      RECT 0.295 14.250 0.810 14.410 ;
      RECT 5.220 14.250 5.735 14.410 ;
      RECT 0.000 14.620 6.030 14.920 ;
      RECT 0.520 15.105 0.810 15.315 ;
      RECT 2.050 15.105 2.480 15.315 ;
      RECT 3.620 15.105 4.050 15.315 ;
      RECT 5.220 15.105 5.510 15.315 ;
      RECT 0.295 15.130 0.810 15.290 ;
      RECT 5.220 15.130 5.735 15.290 ;
      RECT 0.125 15.500 0.385 15.960 ;
      RECT 0.945 15.500 1.205 15.960 ;
      RECT 1.455 15.500 1.715 15.960 ;
      RECT 1.965 15.500 2.225 15.960 ;
      RECT 2.015 15.500 2.175 17.730 ;
      RECT 2.475 15.500 2.735 15.960 ;
      RECT 2.525 15.500 2.685 16.350 ;
      RECT 2.985 15.500 3.245 15.960 ;
      RECT 3.805 15.500 4.065 15.960 ;
      RECT 3.855 15.500 4.015 17.250 ;
      RECT 4.315 15.500 4.575 15.960 ;
      RECT 4.825 15.500 5.085 15.960 ;
      RECT 5.645 15.500 5.905 15.960 ;
      RECT 0.105 15.580 0.405 15.880 ;
      RECT 0.925 15.580 1.225 15.880 ;
      RECT 4.805 15.580 5.105 15.880 ;
      RECT 5.625 15.580 5.925 15.880 ;
      RECT 2.460 15.625 2.750 15.835 ;
      RECT 2.525 16.190 3.415 16.350 ;
      RECT 1.455 16.720 1.715 16.880 ;
      RECT 1.505 16.720 1.665 19.420 ;
      RECT 1.965 16.720 2.225 16.880 ;
      RECT 3.805 16.720 4.065 16.880 ;
      RECT 4.315 16.720 4.575 16.880 ;
      RECT 4.365 16.720 4.525 19.420 ;
      RECT 3.665 17.090 4.015 17.250 ;
      RECT 1.965 17.570 2.225 17.730 ;
      RECT 0.000 17.920 6.030 18.220 ;
      RECT 1.965 18.410 2.225 18.570 ;
      RECT 2.015 18.410 2.175 20.640 ;
      RECT 3.665 18.890 4.015 19.050 ;
      RECT 3.855 18.890 4.015 20.640 ;
      RECT 1.455 19.260 1.715 19.420 ;
      RECT 1.965 19.260 2.225 19.420 ;
      RECT 3.805 19.260 4.065 19.420 ;
      RECT 4.315 19.260 4.575 19.420 ;
      RECT 2.525 19.790 3.415 19.950 ;
      RECT 2.525 19.790 2.685 20.640 ;
      RECT 0.125 20.180 0.385 20.640 ;
      RECT 0.945 20.180 1.205 20.640 ;
      RECT 1.455 20.180 1.715 20.640 ;
      RECT 1.505 20.180 1.665 22.560 ;
      RECT 1.965 20.180 2.225 20.640 ;
      RECT 2.475 20.180 2.735 20.640 ;
      RECT 2.985 20.180 3.245 20.640 ;
      RECT 3.035 20.180 3.195 22.560 ;
      RECT 3.805 20.180 4.065 20.640 ;
      RECT 4.315 20.180 4.575 20.640 ;
      RECT 4.365 20.180 4.525 22.560 ;
      RECT 4.825 20.180 5.085 20.640 ;
      RECT 5.645 20.180 5.905 20.640 ;
      RECT 0.105 20.260 0.405 20.560 ;
      RECT 0.925 20.260 1.225 20.560 ;
      RECT 4.805 20.260 5.105 20.560 ;
      RECT 5.625 20.260 5.925 20.560 ;
      RECT 2.460 20.305 2.750 20.515 ;
      RECT 0.520 20.825 0.810 21.035 ;
      RECT 2.050 20.825 2.480 21.035 ;
      RECT 3.620 20.825 4.050 21.035 ;
      RECT 5.220 20.825 5.510 21.035 ;
      RECT 0.295 20.850 0.810 21.010 ;
      RECT 5.220 20.850 5.735 21.010 ;
      RECT 0.000 21.220 6.030 21.520 ;
      RECT 0.520 21.705 0.810 21.915 ;
      RECT 2.050 21.705 2.480 21.915 ;
      RECT 3.620 21.705 4.050 21.915 ;
      RECT 5.220 21.705 5.510 21.915 ;
      RECT 0.295 21.730 0.810 21.890 ;
      RECT 5.220 21.730 5.735 21.890 ;
      RECT 0.125 22.100 0.385 22.560 ;
      RECT 0.945 22.100 1.205 22.560 ;
      RECT 1.455 22.100 1.715 22.560 ;
      RECT 1.965 22.100 2.225 22.560 ;
      RECT 2.015 22.100 2.175 24.330 ;
      RECT 2.475 22.100 2.735 22.560 ;
      RECT 2.525 22.100 2.685 22.950 ;
      RECT 2.985 22.100 3.245 22.560 ;
      RECT 3.805 22.100 4.065 22.560 ;
      RECT 3.855 22.100 4.015 23.850 ;
      RECT 4.315 22.100 4.575 22.560 ;
      RECT 4.825 22.100 5.085 22.560 ;
      RECT 5.645 22.100 5.905 22.560 ;
      RECT 0.105 22.180 0.405 22.480 ;
      RECT 0.925 22.180 1.225 22.480 ;
      RECT 4.805 22.180 5.105 22.480 ;
      RECT 5.625 22.180 5.925 22.480 ;
      RECT 2.460 22.225 2.750 22.435 ;
      RECT 2.525 22.790 3.415 22.950 ;
      RECT 1.455 23.320 1.715 23.480 ;
      RECT 1.505 23.320 1.665 26.020 ;
      RECT 1.965 23.320 2.225 23.480 ;
      RECT 3.805 23.320 4.065 23.480 ;
      RECT 4.315 23.320 4.575 23.480 ;
      RECT 4.365 23.320 4.525 26.020 ;
      RECT 3.665 23.690 4.015 23.850 ;
      RECT 1.965 24.170 2.225 24.330 ;
      RECT 0.000 24.520 6.030 24.820 ;
      RECT 1.965 25.010 2.225 25.170 ;
      RECT 2.015 25.010 2.175 27.240 ;
      RECT 3.665 25.490 4.015 25.650 ;
      RECT 3.855 25.490 4.015 27.240 ;
      RECT 1.455 25.860 1.715 26.020 ;
      RECT 1.965 25.860 2.225 26.020 ;
      RECT 3.805 25.860 4.065 26.020 ;
      RECT 4.315 25.860 4.575 26.020 ;
      RECT 2.525 26.390 3.415 26.550 ;
      RECT 2.525 26.390 2.685 27.240 ;
      RECT 0.125 26.780 0.385 27.240 ;
      RECT 0.945 26.780 1.205 27.240 ;
      RECT 1.455 26.780 1.715 27.240 ;
      RECT 1.505 26.780 1.665 29.160 ;
      RECT 1.965 26.780 2.225 27.240 ;
      RECT 2.475 26.780 2.735 27.240 ;
      RECT 2.985 26.780 3.245 27.240 ;
      RECT 3.035 26.780 3.195 29.160 ;
      RECT 3.805 26.780 4.065 27.240 ;
      RECT 4.315 26.780 4.575 27.240 ;
      RECT 4.365 26.780 4.525 29.160 ;
      RECT 4.825 26.780 5.085 27.240 ;
      RECT 5.645 26.780 5.905 27.240 ;
      RECT 0.105 26.860 0.405 27.160 ;
      RECT 0.925 26.860 1.225 27.160 ;
      RECT 4.805 26.860 5.105 27.160 ;
      RECT 5.625 26.860 5.925 27.160 ;
      RECT 2.460 26.905 2.750 27.115 ;
      RECT 0.520 27.425 0.810 27.635 ;
      RECT 2.050 27.425 2.480 27.635 ;
      RECT 3.620 27.425 4.050 27.635 ;
      RECT 5.220 27.425 5.510 27.635 ;
      RECT 0.295 27.450 0.810 27.610 ;
      RECT 5.220 27.450 5.735 27.610 ;
      RECT 0.000 27.820 6.030 28.120 ;
      RECT 0.520 28.305 0.810 28.515 ;
      RECT 2.050 28.305 2.480 28.515 ;
      RECT 3.620 28.305 4.050 28.515 ;
      RECT 5.220 28.305 5.510 28.515 ;
      RECT 0.295 28.330 0.810 28.490 ;
      RECT 5.220 28.330 5.735 28.490 ;
      RECT 0.125 28.700 0.385 29.160 ;
      RECT 0.945 28.700 1.205 29.160 ;
      RECT 1.455 28.700 1.715 29.160 ;
      RECT 1.965 28.700 2.225 29.160 ;
      RECT 2.015 28.700 2.175 30.930 ;
      RECT 2.475 28.700 2.735 29.160 ;
      RECT 2.525 28.700 2.685 29.550 ;
      RECT 2.985 28.700 3.245 29.160 ;
      RECT 3.805 28.700 4.065 29.160 ;
      RECT 3.855 28.700 4.015 30.450 ;
      RECT 4.315 28.700 4.575 29.160 ;
      RECT 4.825 28.700 5.085 29.160 ;
      RECT 5.645 28.700 5.905 29.160 ;
      RECT 0.105 28.780 0.405 29.080 ;
      RECT 0.925 28.780 1.225 29.080 ;
      RECT 4.805 28.780 5.105 29.080 ;
      RECT 5.625 28.780 5.925 29.080 ;
      RECT 2.460 28.825 2.750 29.035 ;
      RECT 2.525 29.390 3.415 29.550 ;
      RECT 1.455 29.920 1.715 30.080 ;
      RECT 1.505 29.920 1.665 32.620 ;
      RECT 1.965 29.920 2.225 30.080 ;
      RECT 3.805 29.920 4.065 30.080 ;
      RECT 4.315 29.920 4.575 30.080 ;
      RECT 4.365 29.920 4.525 32.620 ;
      RECT 3.665 30.290 4.015 30.450 ;
      RECT 1.965 30.770 2.225 30.930 ;
      RECT 0.000 31.120 6.030 31.420 ;
      RECT 1.965 31.610 2.225 31.770 ;
      RECT 2.015 31.610 2.175 33.840 ;
      RECT 3.665 32.090 4.015 32.250 ;
      RECT 3.855 32.090 4.015 33.840 ;
      RECT 1.455 32.460 1.715 32.620 ;
      RECT 1.965 32.460 2.225 32.620 ;
      RECT 3.805 32.460 4.065 32.620 ;
      RECT 4.315 32.460 4.575 32.620 ;
      RECT 2.525 32.990 3.415 33.150 ;
      RECT 2.525 32.990 2.685 33.840 ;
      RECT 0.125 33.380 0.385 33.840 ;
      RECT 0.945 33.380 1.205 33.840 ;
      RECT 1.455 33.380 1.715 33.840 ;
      RECT 1.505 33.380 1.665 35.760 ;
      RECT 1.965 33.380 2.225 33.840 ;
      RECT 2.475 33.380 2.735 33.840 ;
      RECT 2.985 33.380 3.245 33.840 ;
      RECT 3.035 33.380 3.195 35.760 ;
      RECT 3.805 33.380 4.065 33.840 ;
      RECT 4.315 33.380 4.575 33.840 ;
      RECT 4.365 33.380 4.525 35.760 ;
      RECT 4.825 33.380 5.085 33.840 ;
      RECT 5.645 33.380 5.905 33.840 ;
      RECT 0.105 33.460 0.405 33.760 ;
      RECT 0.925 33.460 1.225 33.760 ;
      RECT 4.805 33.460 5.105 33.760 ;
      RECT 5.625 33.460 5.925 33.760 ;
      RECT 2.460 33.505 2.750 33.715 ;
      RECT 0.520 34.025 0.810 34.235 ;
      RECT 2.050 34.025 2.480 34.235 ;
      RECT 3.620 34.025 4.050 34.235 ;
      RECT 5.220 34.025 5.510 34.235 ;
      RECT 0.295 34.050 0.810 34.210 ;
      RECT 5.220 34.050 5.735 34.210 ;
      RECT 0.000 34.420 6.030 34.720 ;
      RECT 0.520 34.905 0.810 35.115 ;
      RECT 2.050 34.905 2.480 35.115 ;
      RECT 3.620 34.905 4.050 35.115 ;
      RECT 5.220 34.905 5.510 35.115 ;
      RECT 0.295 34.930 0.810 35.090 ;
      RECT 5.220 34.930 5.735 35.090 ;
      RECT 0.125 35.300 0.385 35.760 ;
      RECT 0.945 35.300 1.205 35.760 ;
      RECT 1.455 35.300 1.715 35.760 ;
      RECT 1.965 35.300 2.225 35.760 ;
      RECT 2.015 35.300 2.175 37.530 ;
      RECT 2.475 35.300 2.735 35.760 ;
      RECT 2.525 35.300 2.685 36.150 ;
      RECT 2.985 35.300 3.245 35.760 ;
      RECT 3.805 35.300 4.065 35.760 ;
      RECT 3.855 35.300 4.015 37.050 ;
      RECT 4.315 35.300 4.575 35.760 ;
      RECT 4.825 35.300 5.085 35.760 ;
      RECT 5.645 35.300 5.905 35.760 ;
      RECT 0.105 35.380 0.405 35.680 ;
      RECT 0.925 35.380 1.225 35.680 ;
      RECT 4.805 35.380 5.105 35.680 ;
      RECT 5.625 35.380 5.925 35.680 ;
      RECT 2.460 35.425 2.750 35.635 ;
      RECT 2.525 35.990 3.415 36.150 ;
      RECT 1.455 36.520 1.715 36.680 ;
      RECT 1.505 36.520 1.665 39.220 ;
      RECT 1.965 36.520 2.225 36.680 ;
      RECT 3.805 36.520 4.065 36.680 ;
      RECT 4.315 36.520 4.575 36.680 ;
      RECT 4.365 36.520 4.525 39.220 ;
      RECT 3.665 36.890 4.015 37.050 ;
      RECT 1.965 37.370 2.225 37.530 ;
      RECT 0.000 37.720 6.030 38.020 ;
      RECT 1.965 38.210 2.225 38.370 ;
      RECT 2.015 38.210 2.175 40.440 ;
      RECT 3.665 38.690 4.015 38.850 ;
      RECT 3.855 38.690 4.015 40.440 ;
      RECT 1.455 39.060 1.715 39.220 ;
      RECT 1.965 39.060 2.225 39.220 ;
      RECT 3.805 39.060 4.065 39.220 ;
      RECT 4.315 39.060 4.575 39.220 ;
      RECT 2.525 39.590 3.415 39.750 ;
      RECT 2.525 39.590 2.685 40.440 ;
      RECT 0.125 39.980 0.385 40.440 ;
      RECT 0.945 39.980 1.205 40.440 ;
      RECT 1.455 39.980 1.715 40.440 ;
      RECT 1.505 39.980 1.665 42.360 ;
      RECT 1.965 39.980 2.225 40.440 ;
      RECT 2.475 39.980 2.735 40.440 ;
      RECT 2.985 39.980 3.245 40.440 ;
      RECT 3.035 39.980 3.195 42.360 ;
      RECT 3.805 39.980 4.065 40.440 ;
      RECT 4.315 39.980 4.575 40.440 ;
      RECT 4.365 39.980 4.525 42.360 ;
      RECT 4.825 39.980 5.085 40.440 ;
      RECT 5.645 39.980 5.905 40.440 ;
      RECT 0.105 40.060 0.405 40.360 ;
      RECT 0.925 40.060 1.225 40.360 ;
      RECT 4.805 40.060 5.105 40.360 ;
      RECT 5.625 40.060 5.925 40.360 ;
      RECT 2.460 40.105 2.750 40.315 ;
      RECT 0.520 40.625 0.810 40.835 ;
      RECT 2.050 40.625 2.480 40.835 ;
      RECT 3.620 40.625 4.050 40.835 ;
      RECT 5.220 40.625 5.510 40.835 ;
      RECT 0.295 40.650 0.810 40.810 ;
      RECT 5.220 40.650 5.735 40.810 ;
      RECT 0.000 41.020 6.030 41.320 ;
      RECT 0.520 41.505 0.810 41.715 ;
      RECT 2.050 41.505 2.480 41.715 ;
      RECT 3.620 41.505 4.050 41.715 ;
      RECT 5.220 41.505 5.510 41.715 ;
      RECT 0.295 41.530 0.810 41.690 ;
      RECT 5.220 41.530 5.735 41.690 ;
      RECT 0.125 41.900 0.385 42.360 ;
      RECT 0.945 41.900 1.205 42.360 ;
      RECT 1.455 41.900 1.715 42.360 ;
      RECT 1.965 41.900 2.225 42.360 ;
      RECT 2.015 41.900 2.175 44.130 ;
      RECT 2.475 41.900 2.735 42.360 ;
      RECT 2.525 41.900 2.685 42.750 ;
      RECT 2.985 41.900 3.245 42.360 ;
      RECT 3.805 41.900 4.065 42.360 ;
      RECT 3.855 41.900 4.015 43.650 ;
      RECT 4.315 41.900 4.575 42.360 ;
      RECT 4.825 41.900 5.085 42.360 ;
      RECT 5.645 41.900 5.905 42.360 ;
      RECT 0.105 41.980 0.405 42.280 ;
      RECT 0.925 41.980 1.225 42.280 ;
      RECT 4.805 41.980 5.105 42.280 ;
      RECT 5.625 41.980 5.925 42.280 ;
      RECT 2.460 42.025 2.750 42.235 ;
      RECT 2.525 42.590 3.415 42.750 ;
      RECT 1.455 43.120 1.715 43.280 ;
      RECT 1.505 43.120 1.665 45.820 ;
      RECT 1.965 43.120 2.225 43.280 ;
      RECT 3.805 43.120 4.065 43.280 ;
      RECT 4.315 43.120 4.575 43.280 ;
      RECT 4.365 43.120 4.525 45.820 ;
      RECT 3.665 43.490 4.015 43.650 ;
      RECT 1.965 43.970 2.225 44.130 ;
      RECT 0.000 44.320 6.030 44.620 ;
      RECT 1.965 44.810 2.225 44.970 ;
      RECT 2.015 44.810 2.175 47.040 ;
      RECT 3.665 45.290 4.015 45.450 ;
      RECT 3.855 45.290 4.015 47.040 ;
      RECT 1.455 45.660 1.715 45.820 ;
      RECT 1.965 45.660 2.225 45.820 ;
      RECT 3.805 45.660 4.065 45.820 ;
      RECT 4.315 45.660 4.575 45.820 ;
      RECT 2.525 46.190 3.415 46.350 ;
      RECT 2.525 46.190 2.685 47.040 ;
      RECT 0.125 46.580 0.385 47.040 ;
      RECT 0.945 46.580 1.205 47.040 ;
      RECT 1.455 46.580 1.715 47.040 ;
      RECT 1.505 46.580 1.665 48.960 ;
      RECT 1.965 46.580 2.225 47.040 ;
      RECT 2.475 46.580 2.735 47.040 ;
      RECT 2.985 46.580 3.245 47.040 ;
      RECT 3.035 46.580 3.195 48.960 ;
      RECT 3.805 46.580 4.065 47.040 ;
      RECT 4.315 46.580 4.575 47.040 ;
      RECT 4.365 46.580 4.525 48.960 ;
      RECT 4.825 46.580 5.085 47.040 ;
      RECT 5.645 46.580 5.905 47.040 ;
      RECT 0.105 46.660 0.405 46.960 ;
      RECT 0.925 46.660 1.225 46.960 ;
      RECT 4.805 46.660 5.105 46.960 ;
      RECT 5.625 46.660 5.925 46.960 ;
      RECT 2.460 46.705 2.750 46.915 ;
      RECT 0.520 47.225 0.810 47.435 ;
      RECT 2.050 47.225 2.480 47.435 ;
      RECT 3.620 47.225 4.050 47.435 ;
      RECT 5.220 47.225 5.510 47.435 ;
      RECT 0.295 47.250 0.810 47.410 ;
      RECT 5.220 47.250 5.735 47.410 ;
      RECT 0.000 47.620 6.030 47.920 ;
      RECT 0.520 48.105 0.810 48.315 ;
      RECT 2.050 48.105 2.480 48.315 ;
      RECT 3.620 48.105 4.050 48.315 ;
      RECT 5.220 48.105 5.510 48.315 ;
      RECT 0.295 48.130 0.810 48.290 ;
      RECT 5.220 48.130 5.735 48.290 ;
      RECT 0.125 48.500 0.385 48.960 ;
      RECT 0.945 48.500 1.205 48.960 ;
      RECT 1.455 48.500 1.715 48.960 ;
      RECT 1.965 48.500 2.225 48.960 ;
      RECT 2.015 48.500 2.175 50.730 ;
      RECT 2.475 48.500 2.735 48.960 ;
      RECT 2.525 48.500 2.685 49.350 ;
      RECT 2.985 48.500 3.245 48.960 ;
      RECT 3.805 48.500 4.065 48.960 ;
      RECT 3.855 48.500 4.015 50.250 ;
      RECT 4.315 48.500 4.575 48.960 ;
      RECT 4.825 48.500 5.085 48.960 ;
      RECT 5.645 48.500 5.905 48.960 ;
      RECT 0.105 48.580 0.405 48.880 ;
      RECT 0.925 48.580 1.225 48.880 ;
      RECT 4.805 48.580 5.105 48.880 ;
      RECT 5.625 48.580 5.925 48.880 ;
      RECT 2.460 48.625 2.750 48.835 ;
      RECT 2.525 49.190 3.415 49.350 ;
      RECT 1.455 49.720 1.715 49.880 ;
      RECT 1.505 49.720 1.665 52.420 ;
      RECT 1.965 49.720 2.225 49.880 ;
      RECT 3.805 49.720 4.065 49.880 ;
      RECT 4.315 49.720 4.575 49.880 ;
      RECT 4.365 49.720 4.525 52.420 ;
      RECT 3.665 50.090 4.015 50.250 ;
      RECT 1.965 50.570 2.225 50.730 ;
      RECT 0.000 50.920 6.030 51.220 ;
      RECT 1.965 51.410 2.225 51.570 ;
      RECT 2.015 51.410 2.175 53.640 ;
      RECT 3.665 51.890 4.015 52.050 ;
      RECT 3.855 51.890 4.015 53.640 ;
      RECT 1.455 52.260 1.715 52.420 ;
      RECT 1.965 52.260 2.225 52.420 ;
      RECT 3.805 52.260 4.065 52.420 ;
      RECT 4.315 52.260 4.575 52.420 ;
      RECT 2.525 52.790 3.415 52.950 ;
      RECT 2.525 52.790 2.685 53.640 ;
      RECT 0.125 53.180 0.385 53.640 ;
      RECT 0.945 53.180 1.205 53.640 ;
      RECT 1.455 53.180 1.715 53.640 ;
      RECT 1.505 53.180 1.665 55.560 ;
      RECT 1.965 53.180 2.225 53.640 ;
      RECT 2.475 53.180 2.735 53.640 ;
      RECT 2.985 53.180 3.245 53.640 ;
      RECT 3.035 53.180 3.195 55.560 ;
      RECT 3.805 53.180 4.065 53.640 ;
      RECT 4.315 53.180 4.575 53.640 ;
      RECT 4.365 53.180 4.525 55.560 ;
      RECT 4.825 53.180 5.085 53.640 ;
      RECT 5.645 53.180 5.905 53.640 ;
      RECT 0.105 53.260 0.405 53.560 ;
      RECT 0.925 53.260 1.225 53.560 ;
      RECT 4.805 53.260 5.105 53.560 ;
      RECT 5.625 53.260 5.925 53.560 ;
      RECT 2.460 53.305 2.750 53.515 ;
      RECT 0.520 53.825 0.810 54.035 ;
      RECT 2.050 53.825 2.480 54.035 ;
      RECT 3.620 53.825 4.050 54.035 ;
      RECT 5.220 53.825 5.510 54.035 ;
      RECT 0.295 53.850 0.810 54.010 ;
      RECT 5.220 53.850 5.735 54.010 ;
      RECT 0.000 54.220 6.030 54.520 ;
      RECT 0.520 54.705 0.810 54.915 ;
      RECT 2.050 54.705 2.480 54.915 ;
      RECT 3.620 54.705 4.050 54.915 ;
      RECT 5.220 54.705 5.510 54.915 ;
      RECT 0.295 54.730 0.810 54.890 ;
      RECT 5.220 54.730 5.735 54.890 ;
      RECT 0.125 55.100 0.385 55.560 ;
      RECT 0.945 55.100 1.205 55.560 ;
      RECT 1.455 55.100 1.715 55.560 ;
      RECT 1.965 55.100 2.225 55.560 ;
      RECT 2.015 55.100 2.175 57.330 ;
      RECT 2.475 55.100 2.735 55.560 ;
      RECT 2.525 55.100 2.685 55.950 ;
      RECT 2.985 55.100 3.245 55.560 ;
      RECT 3.805 55.100 4.065 55.560 ;
      RECT 3.855 55.100 4.015 56.850 ;
      RECT 4.315 55.100 4.575 55.560 ;
      RECT 4.825 55.100 5.085 55.560 ;
      RECT 5.645 55.100 5.905 55.560 ;
      RECT 0.105 55.180 0.405 55.480 ;
      RECT 0.925 55.180 1.225 55.480 ;
      RECT 4.805 55.180 5.105 55.480 ;
      RECT 5.625 55.180 5.925 55.480 ;
      RECT 2.460 55.225 2.750 55.435 ;
      RECT 2.525 55.790 3.415 55.950 ;
      RECT 1.455 56.320 1.715 56.480 ;
      RECT 1.505 56.320 1.665 59.020 ;
      RECT 1.965 56.320 2.225 56.480 ;
      RECT 3.805 56.320 4.065 56.480 ;
      RECT 4.315 56.320 4.575 56.480 ;
      RECT 4.365 56.320 4.525 59.020 ;
      RECT 3.665 56.690 4.015 56.850 ;
      RECT 1.965 57.170 2.225 57.330 ;
      RECT 0.000 57.520 6.030 57.820 ;
      RECT 1.965 58.010 2.225 58.170 ;
      RECT 2.015 58.010 2.175 60.240 ;
      RECT 3.665 58.490 4.015 58.650 ;
      RECT 3.855 58.490 4.015 60.240 ;
      RECT 1.455 58.860 1.715 59.020 ;
      RECT 1.965 58.860 2.225 59.020 ;
      RECT 3.805 58.860 4.065 59.020 ;
      RECT 4.315 58.860 4.575 59.020 ;
      RECT 2.525 59.390 3.415 59.550 ;
      RECT 2.525 59.390 2.685 60.240 ;
      RECT 0.125 59.780 0.385 60.240 ;
      RECT 0.945 59.780 1.205 60.240 ;
      RECT 1.455 59.780 1.715 60.240 ;
      RECT 1.505 59.780 1.665 61.120 ;
      RECT 1.965 59.780 2.225 60.240 ;
      RECT 2.475 59.780 2.735 60.240 ;
      RECT 2.985 59.780 3.245 60.240 ;
      RECT 3.035 59.780 3.195 61.120 ;
      RECT 3.805 59.780 4.065 60.240 ;
      RECT 4.315 59.780 4.575 60.240 ;
      RECT 4.365 59.780 4.525 61.120 ;
      RECT 4.825 59.780 5.085 60.240 ;
      RECT 5.645 59.780 5.905 60.240 ;
      RECT 0.105 59.860 0.405 60.160 ;
      RECT 0.925 59.860 1.225 60.160 ;
      RECT 4.805 59.860 5.105 60.160 ;
      RECT 5.625 59.860 5.925 60.160 ;
      RECT 2.460 59.905 2.750 60.115 ;
      RECT 0.520 60.425 0.810 60.635 ;
      RECT 2.050 60.425 2.480 60.635 ;
      RECT 3.620 60.425 4.050 60.635 ;
      RECT 5.220 60.425 5.510 60.635 ;
      RECT 0.295 60.450 0.810 60.610 ;
      RECT 5.220 60.450 5.735 60.610 ;
      RECT 0.000 60.820 6.030 61.120 ;
    LAYER Metal2 ;
      RECT 1.585 -0.145 1.785 60.970 ;
      RECT 2.205 -0.100 2.405 0.000 ;
      RECT 3.625 -0.100 3.825 0.000 ;
      RECT 4.245 0.000 4.445 61.115 ;
      RECT 2.205 0.200 2.405 1.975 ;
      RECT 3.625 0.200 3.825 1.975 ;
      RECT 0.665 0.635 0.865 1.690 ;
      RECT 5.165 0.635 5.365 1.690 ;
      RECT 2.615 1.205 2.815 6.195 ;
      RECT 3.215 1.205 3.415 6.195 ;
      RECT 0.155 1.490 0.865 1.690 ;
      RECT 0.155 1.490 0.355 60.970 ;
      RECT 5.165 1.490 5.875 1.690 ;
      RECT 5.675 1.490 5.875 60.970 ;
      RECT 1.070 6.325 1.270 6.615 ;
      RECT 4.760 6.325 4.960 6.615 ;
      RECT 0.975 6.370 1.175 60.970 ;
      RECT 4.855 6.370 5.055 60.970 ;
      RECT 2.505 8.170 2.705 57.670 ;
      RECT 2.095 8.460 2.295 9.180 ;
      RECT 3.665 8.460 3.865 9.180 ;
      RECT 0.565 8.465 0.765 9.595 ;
      RECT 5.265 8.465 5.465 10.015 ;
      RECT 5.265 12.925 5.465 14.475 ;
      RECT 0.565 13.345 0.765 14.475 ;
      RECT 2.095 13.760 2.295 14.480 ;
      RECT 3.665 13.760 3.865 14.480 ;
      RECT 2.095 15.060 2.295 15.780 ;
      RECT 3.665 15.060 3.865 15.780 ;
      RECT 0.565 15.065 0.765 16.195 ;
      RECT 5.265 15.065 5.465 16.615 ;
      RECT 5.265 19.525 5.465 21.075 ;
      RECT 0.565 19.945 0.765 21.075 ;
      RECT 2.095 20.360 2.295 21.080 ;
      RECT 3.665 20.360 3.865 21.080 ;
      RECT 2.095 21.660 2.295 22.380 ;
      RECT 3.665 21.660 3.865 22.380 ;
      RECT 0.565 21.665 0.765 22.795 ;
      RECT 5.265 21.665 5.465 23.215 ;
      RECT 5.265 26.125 5.465 27.675 ;
      RECT 0.565 26.545 0.765 27.675 ;
      RECT 2.095 26.960 2.295 27.680 ;
      RECT 3.665 26.960 3.865 27.680 ;
      RECT 2.095 28.260 2.295 28.980 ;
      RECT 3.665 28.260 3.865 28.980 ;
      RECT 0.565 28.265 0.765 29.395 ;
      RECT 5.265 28.265 5.465 29.815 ;
      RECT 5.265 32.725 5.465 34.275 ;
      RECT 0.565 33.145 0.765 34.275 ;
      RECT 2.095 33.560 2.295 34.280 ;
      RECT 3.665 33.560 3.865 34.280 ;
      RECT 2.095 34.860 2.295 35.580 ;
      RECT 3.665 34.860 3.865 35.580 ;
      RECT 0.565 34.865 0.765 35.995 ;
      RECT 5.265 34.865 5.465 36.415 ;
      RECT 5.265 39.325 5.465 40.875 ;
      RECT 0.565 39.745 0.765 40.875 ;
      RECT 2.095 40.160 2.295 40.880 ;
      RECT 3.665 40.160 3.865 40.880 ;
      RECT 2.095 41.460 2.295 42.180 ;
      RECT 3.665 41.460 3.865 42.180 ;
      RECT 0.565 41.465 0.765 42.595 ;
      RECT 5.265 41.465 5.465 43.015 ;
      RECT 5.265 45.925 5.465 47.475 ;
      RECT 0.565 46.345 0.765 47.475 ;
      RECT 2.095 46.760 2.295 47.480 ;
      RECT 3.665 46.760 3.865 47.480 ;
      RECT 2.095 48.060 2.295 48.780 ;
      RECT 3.665 48.060 3.865 48.780 ;
      RECT 0.565 48.065 0.765 49.195 ;
      RECT 5.265 48.065 5.465 49.615 ;
      RECT 5.265 52.525 5.465 54.075 ;
      RECT 0.565 52.945 0.765 54.075 ;
      RECT 2.095 53.360 2.295 54.080 ;
      RECT 3.665 53.360 3.865 54.080 ;
      RECT 2.095 54.660 2.295 55.380 ;
      RECT 3.665 54.660 3.865 55.380 ;
      RECT 0.565 54.665 0.765 55.795 ;
      RECT 5.265 54.665 5.465 56.215 ;
      RECT 5.265 59.125 5.465 60.675 ;
      RECT 0.565 59.545 0.765 60.675 ;
      RECT 2.095 59.960 2.295 60.680 ;
      RECT 3.665 59.960 3.865 60.680 ;
    LAYER Metal3 ;
      RECT 3.015 1.900 6.030 2.100 ;
  END
END lbl_footer

END LIBRARY
