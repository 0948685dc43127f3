VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tagcmp20
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN tagcmp20 0 0 ;
  SIZE 46.000 BY 5.995 ;
  SYMMETRY X Y ;
  PIN AF0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.940 2.865 2.140 5.995 ;
    END
  END AF0
  PIN AF1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.980 2.865 4.180 5.995 ;
    END
  END AF1
  PIN AF10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.340 2.865 22.540 5.995 ;
    END
  END AF10
  PIN AF11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.380 2.865 24.580 5.995 ;
    END
  END AF11
  PIN AF12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.420 2.865 26.620 5.995 ;
    END
  END AF12
  PIN AF13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.460 2.865 28.660 5.995 ;
    END
  END AF13
  PIN AF14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.500 2.865 30.700 5.995 ;
    END
  END AF14
  PIN AF15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.540 2.865 32.740 5.995 ;
    END
  END AF15
  PIN AF16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 34.580 2.865 34.780 5.995 ;
    END
  END AF16
  PIN AF17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 36.620 2.865 36.820 5.995 ;
    END
  END AF17
  PIN AF18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 38.660 2.865 38.860 5.995 ;
    END
  END AF18
  PIN AF19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 40.700 2.865 40.900 5.995 ;
    END
  END AF19
  PIN AF2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.020 2.865 6.220 5.995 ;
    END
  END AF2
  PIN AF3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.060 2.865 8.260 5.995 ;
    END
  END AF3
  PIN AF4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.100 2.865 10.300 5.995 ;
    END
  END AF4
  PIN AF5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.140 2.865 12.340 5.995 ;
    END
  END AF5
  PIN AF6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.180 2.865 14.380 5.995 ;
    END
  END AF6
  PIN AF7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.220 2.865 16.420 5.995 ;
    END
  END AF7
  PIN AF8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.260 2.865 18.460 5.995 ;
    END
  END AF8
  PIN AF9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.300 2.865 20.500 5.995 ;
    END
  END AF9
  PIN AT0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.410 2.865 0.610 5.995 ;
    END
  END AT0
  PIN AT1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.450 2.865 2.650 5.995 ;
    END
  END AT1
  PIN AT10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.810 2.865 21.010 5.995 ;
    END
  END AT10
  PIN AT11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.850 2.865 23.050 5.995 ;
    END
  END AT11
  PIN AT12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.890 2.865 25.090 5.995 ;
    END
  END AT12
  PIN AT13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.930 2.865 27.130 5.995 ;
    END
  END AT13
  PIN AT14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.970 2.865 29.170 5.995 ;
    END
  END AT14
  PIN AT15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 31.010 2.865 31.210 5.995 ;
    END
  END AT15
  PIN AT16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 33.050 2.865 33.250 5.995 ;
    END
  END AT16
  PIN AT17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 35.090 2.865 35.290 5.995 ;
    END
  END AT17
  PIN AT18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 37.130 2.865 37.330 5.995 ;
    END
  END AT18
  PIN AT19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 39.170 2.865 39.370 5.995 ;
    END
  END AT19
  PIN AT2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.490 2.865 4.690 5.995 ;
    END
  END AT2
  PIN AT3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.530 2.865 6.730 5.995 ;
    END
  END AT3
  PIN AT4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.570 2.865 8.770 5.995 ;
    END
  END AT4
  PIN AT5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.610 2.865 10.810 5.995 ;
    END
  END AT5
  PIN AT6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.650 2.865 12.850 5.995 ;
    END
  END AT6
  PIN AT7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.690 2.865 14.890 5.995 ;
    END
  END AT7
  PIN AT8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.730 2.865 16.930 5.995 ;
    END
  END AT8
  PIN AT9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.770 2.865 18.970 5.995 ;
    END
  END AT9
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.430 2.865 1.630 5.995 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.470 2.865 3.670 5.995 ;
    END
  END B1
  PIN B10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.830 2.865 22.030 5.995 ;
    END
  END B10
  PIN B11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.870 2.865 24.070 5.995 ;
    END
  END B11
  PIN B12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.910 2.865 26.110 5.995 ;
    END
  END B12
  PIN B13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.950 2.865 28.150 5.995 ;
    END
  END B13
  PIN B14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.990 2.865 30.190 5.995 ;
    END
  END B14
  PIN B15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.030 2.865 32.230 5.995 ;
    END
  END B15
  PIN B16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 34.070 2.865 34.270 5.995 ;
    END
  END B16
  PIN B17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 36.110 2.865 36.310 5.995 ;
    END
  END B17
  PIN B18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 38.150 2.865 38.350 5.995 ;
    END
  END B18
  PIN B19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 40.190 2.865 40.390 5.995 ;
    END
  END B19
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.510 2.865 5.710 5.995 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.550 2.865 7.750 5.995 ;
    END
  END B3
  PIN B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.590 2.865 9.790 5.995 ;
    END
  END B4
  PIN B5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.630 2.865 11.830 5.995 ;
    END
  END B5
  PIN B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.670 2.865 13.870 5.995 ;
    END
  END B6
  PIN B7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.710 2.865 15.910 5.995 ;
    END
  END B7
  PIN B8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.750 2.865 17.950 5.995 ;
    END
  END B8
  PIN B9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.790 2.865 19.990 5.995 ;
    END
  END B9
  PIN BN0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.920 2.865 1.120 5.995 ;
    END
  END BN0
  PIN BN1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.960 2.865 3.160 5.995 ;
    END
  END BN1
  PIN BN10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.320 2.865 21.520 5.995 ;
    END
  END BN10
  PIN BN11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.360 2.865 23.560 5.995 ;
    END
  END BN11
  PIN BN12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.400 2.865 25.600 5.995 ;
    END
  END BN12
  PIN BN13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.440 2.865 27.640 5.995 ;
    END
  END BN13
  PIN BN14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.480 2.865 29.680 5.995 ;
    END
  END BN14
  PIN BN15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 31.520 2.865 31.720 5.995 ;
    END
  END BN15
  PIN BN16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 33.560 2.865 33.760 5.995 ;
    END
  END BN16
  PIN BN17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 35.600 2.865 35.800 5.995 ;
    END
  END BN17
  PIN BN18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 37.640 2.865 37.840 5.995 ;
    END
  END BN18
  PIN BN19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 39.680 2.865 39.880 5.995 ;
    END
  END BN19
  PIN BN2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.000 2.865 5.200 5.995 ;
    END
  END BN2
  PIN BN3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.040 2.865 7.240 5.995 ;
    END
  END BN3
  PIN BN4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.080 2.865 9.280 5.995 ;
    END
  END BN4
  PIN BN5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.120 2.865 11.320 5.995 ;
    END
  END BN5
  PIN BN6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.160 2.865 13.360 5.995 ;
    END
  END BN6
  PIN BN7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.200 2.865 15.400 5.995 ;
    END
  END BN7
  PIN BN8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.240 2.865 17.440 5.995 ;
    END
  END BN8
  PIN BN9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.280 2.865 19.480 5.995 ;
    END
  END BN9
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 43.235 0.000 43.435 2.250 ;
    END
  END CLK
  PIN MATCH
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 45.645 0.000 45.845 2.250 ;
    END
  END MATCH
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 42.045 -0.150 46.000 0.150 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.845 46.000 6.145 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 42.745 0.150 42.905 1.910 ;
      RECT 43.255 0.150 43.415 0.710 ;
      RECT 44.645 0.150 44.805 0.710 ;
      RECT 45.155 0.150 45.315 1.410 ;
      RECT 42.185 0.550 42.445 3.250 ;
      RECT 42.695 0.550 42.955 1.910 ;
      RECT 43.205 0.550 43.465 0.710 ;
      RECT 43.715 0.550 43.975 1.410 ;
      RECT 44.595 0.550 44.855 0.710 ;
      RECT 45.105 0.550 45.365 1.410 ;
      RECT 45.615 0.550 45.875 3.950 ;
      RECT 42.670 2.095 42.980 2.405 ;
      RECT 43.180 2.095 43.490 2.405 ;
      RECT 44.570 2.595 44.880 2.905 ;
      RECT 45.080 2.595 45.390 2.905 ;
      RECT 42.185 2.670 45.390 2.830 ;
      RECT 0.355 2.710 0.665 3.020 ;
      RECT 0.865 2.710 1.175 3.020 ;
      RECT 1.375 2.710 1.685 3.020 ;
      RECT 1.885 2.710 2.195 3.020 ;
      RECT 2.395 2.710 2.705 3.020 ;
      RECT 2.905 2.710 3.215 3.020 ;
      RECT 3.415 2.710 3.725 3.020 ;
      RECT 3.925 2.710 4.235 3.020 ;
      RECT 4.435 2.710 4.745 3.020 ;
      RECT 4.945 2.710 5.255 3.020 ;
      RECT 5.455 2.710 5.765 3.020 ;
      RECT 5.965 2.710 6.275 3.020 ;
      RECT 6.475 2.710 6.785 3.020 ;
      RECT 6.985 2.710 7.295 3.020 ;
      RECT 7.495 2.710 7.805 3.020 ;
      RECT 8.005 2.710 8.315 3.020 ;
      RECT 8.515 2.710 8.825 3.020 ;
      RECT 9.025 2.710 9.335 3.020 ;
      RECT 9.535 2.710 9.845 3.020 ;
      RECT 10.045 2.710 10.355 3.020 ;
      RECT 10.555 2.710 10.865 3.020 ;
      RECT 11.065 2.710 11.375 3.020 ;
      RECT 11.575 2.710 11.885 3.020 ;
      RECT 12.085 2.710 12.395 3.020 ;
      RECT 12.595 2.710 12.905 3.020 ;
      RECT 13.105 2.710 13.415 3.020 ;
      RECT 13.615 2.710 13.925 3.020 ;
      RECT 14.125 2.710 14.435 3.020 ;
      RECT 14.635 2.710 14.945 3.020 ;
      RECT 15.145 2.710 15.455 3.020 ;
      RECT 15.655 2.710 15.965 3.020 ;
      RECT 16.165 2.710 16.475 3.020 ;
      RECT 16.675 2.710 16.985 3.020 ;
      RECT 17.185 2.710 17.495 3.020 ;
      RECT 17.695 2.710 18.005 3.020 ;
      RECT 18.205 2.710 18.515 3.020 ;
      RECT 18.715 2.710 19.025 3.020 ;
      RECT 19.225 2.710 19.535 3.020 ;
      RECT 19.735 2.710 20.045 3.020 ;
      RECT 20.245 2.710 20.555 3.020 ;
      RECT 20.755 2.710 21.065 3.020 ;
      RECT 21.265 2.710 21.575 3.020 ;
      RECT 21.775 2.710 22.085 3.020 ;
      RECT 22.285 2.710 22.595 3.020 ;
      RECT 22.795 2.710 23.105 3.020 ;
      RECT 23.305 2.710 23.615 3.020 ;
      RECT 23.815 2.710 24.125 3.020 ;
      RECT 24.325 2.710 24.635 3.020 ;
      RECT 24.835 2.710 25.145 3.020 ;
      RECT 25.345 2.710 25.655 3.020 ;
      RECT 25.855 2.710 26.165 3.020 ;
      RECT 26.365 2.710 26.675 3.020 ;
      RECT 26.875 2.710 27.185 3.020 ;
      RECT 27.385 2.710 27.695 3.020 ;
      RECT 27.895 2.710 28.205 3.020 ;
      RECT 28.405 2.710 28.715 3.020 ;
      RECT 28.915 2.710 29.225 3.020 ;
      RECT 29.425 2.710 29.735 3.020 ;
      RECT 29.935 2.710 30.245 3.020 ;
      RECT 30.445 2.710 30.755 3.020 ;
      RECT 30.955 2.710 31.265 3.020 ;
      RECT 31.465 2.710 31.775 3.020 ;
      RECT 31.975 2.710 32.285 3.020 ;
      RECT 32.485 2.710 32.795 3.020 ;
      RECT 32.995 2.710 33.305 3.020 ;
      RECT 33.505 2.710 33.815 3.020 ;
      RECT 34.015 2.710 34.325 3.020 ;
      RECT 34.525 2.710 34.835 3.020 ;
      RECT 35.035 2.710 35.345 3.020 ;
      RECT 35.545 2.710 35.855 3.020 ;
      RECT 36.055 2.710 36.365 3.020 ;
      RECT 36.565 2.710 36.875 3.020 ;
      RECT 37.075 2.710 37.385 3.020 ;
      RECT 37.585 2.710 37.895 3.020 ;
      RECT 38.095 2.710 38.405 3.020 ;
      RECT 38.605 2.710 38.915 3.020 ;
      RECT 39.115 2.710 39.425 3.020 ;
      RECT 39.625 2.710 39.935 3.020 ;
      RECT 40.135 2.710 40.445 3.020 ;
      RECT 40.645 2.710 40.955 3.020 ;
      RECT 42.695 3.090 42.955 3.250 ;
      RECT 42.745 3.090 42.905 5.845 ;
      RECT 45.105 3.090 45.365 3.950 ;
      RECT 45.155 3.090 45.315 5.845 ;
      RECT 41.460 3.160 41.670 3.450 ;
      RECT 0.125 3.205 41.695 3.405 ;
      RECT 0.125 3.205 0.385 5.445 ;
      RECT 2.165 3.205 2.425 5.445 ;
      RECT 4.205 3.205 4.465 5.445 ;
      RECT 6.245 3.205 6.505 5.445 ;
      RECT 8.285 3.205 8.545 5.445 ;
      RECT 10.325 3.205 10.585 5.445 ;
      RECT 12.365 3.205 12.625 5.445 ;
      RECT 14.405 3.205 14.665 5.445 ;
      RECT 16.445 3.205 16.705 5.445 ;
      RECT 18.485 3.205 18.745 5.445 ;
      RECT 20.525 3.205 20.785 5.445 ;
      RECT 22.565 3.205 22.825 5.445 ;
      RECT 24.605 3.205 24.865 5.445 ;
      RECT 26.645 3.205 26.905 5.445 ;
      RECT 28.685 3.205 28.945 5.445 ;
      RECT 30.725 3.205 30.985 5.445 ;
      RECT 32.765 3.205 33.025 5.445 ;
      RECT 34.805 3.205 35.065 5.445 ;
      RECT 36.845 3.205 37.105 5.445 ;
      RECT 38.885 3.205 39.145 5.445 ;
      RECT 40.925 3.205 41.185 5.445 ;
      RECT 1.145 3.585 1.405 5.845 ;
      RECT 3.185 3.585 3.445 5.845 ;
      RECT 5.225 3.585 5.485 5.845 ;
      RECT 7.265 3.585 7.525 5.845 ;
      RECT 9.305 3.585 9.565 5.845 ;
      RECT 11.345 3.585 11.605 5.845 ;
      RECT 13.385 3.585 13.645 5.845 ;
      RECT 15.425 3.585 15.685 5.845 ;
      RECT 17.465 3.585 17.725 5.845 ;
      RECT 19.505 3.585 19.765 5.845 ;
      RECT 21.545 3.585 21.805 5.845 ;
      RECT 23.585 3.585 23.845 5.845 ;
      RECT 25.625 3.585 25.885 5.845 ;
      RECT 27.665 3.585 27.925 5.845 ;
      RECT 29.705 3.585 29.965 5.845 ;
      RECT 31.745 3.585 32.005 5.845 ;
      RECT 33.785 3.585 34.045 5.845 ;
      RECT 35.825 3.585 36.085 5.845 ;
      RECT 37.865 3.585 38.125 5.845 ;
      RECT 39.905 3.585 40.165 5.845 ;
    LAYER Metal2 ;
      RECT 45.645 -0.100 45.845 0.000 ;
      RECT 43.745 0.835 43.945 3.405 ;
      RECT 42.725 2.105 42.925 3.405 ;
      RECT 43.235 2.250 43.435 2.395 ;
      RECT 45.645 2.250 45.845 2.395 ;
      RECT 0.410 2.720 0.610 2.865 ;
      RECT 0.920 2.720 1.120 2.865 ;
      RECT 1.430 2.720 1.630 2.865 ;
      RECT 1.940 2.720 2.140 2.865 ;
      RECT 2.450 2.720 2.650 2.865 ;
      RECT 2.960 2.720 3.160 2.865 ;
      RECT 3.470 2.720 3.670 2.865 ;
      RECT 3.980 2.720 4.180 2.865 ;
      RECT 4.490 2.720 4.690 2.865 ;
      RECT 5.000 2.720 5.200 2.865 ;
      RECT 5.510 2.720 5.710 2.865 ;
      RECT 6.020 2.720 6.220 2.865 ;
      RECT 6.530 2.720 6.730 2.865 ;
      RECT 7.040 2.720 7.240 2.865 ;
      RECT 7.550 2.720 7.750 2.865 ;
      RECT 8.060 2.720 8.260 2.865 ;
      RECT 8.570 2.720 8.770 2.865 ;
      RECT 9.080 2.720 9.280 2.865 ;
      RECT 9.590 2.720 9.790 2.865 ;
      RECT 10.100 2.720 10.300 2.865 ;
      RECT 10.610 2.720 10.810 2.865 ;
      RECT 11.120 2.720 11.320 2.865 ;
      RECT 11.630 2.720 11.830 2.865 ;
      RECT 12.140 2.720 12.340 2.865 ;
      RECT 12.650 2.720 12.850 2.865 ;
      RECT 13.160 2.720 13.360 2.865 ;
      RECT 13.670 2.720 13.870 2.865 ;
      RECT 14.180 2.720 14.380 2.865 ;
      RECT 14.690 2.720 14.890 2.865 ;
      RECT 15.200 2.720 15.400 2.865 ;
      RECT 15.710 2.720 15.910 2.865 ;
      RECT 16.220 2.720 16.420 2.865 ;
      RECT 16.730 2.720 16.930 2.865 ;
      RECT 17.240 2.720 17.440 2.865 ;
      RECT 17.750 2.720 17.950 2.865 ;
      RECT 18.260 2.720 18.460 2.865 ;
      RECT 18.770 2.720 18.970 2.865 ;
      RECT 19.280 2.720 19.480 2.865 ;
      RECT 19.790 2.720 19.990 2.865 ;
      RECT 20.300 2.720 20.500 2.865 ;
      RECT 20.810 2.720 21.010 2.865 ;
      RECT 21.320 2.720 21.520 2.865 ;
      RECT 21.830 2.720 22.030 2.865 ;
      RECT 22.340 2.720 22.540 2.865 ;
      RECT 22.850 2.720 23.050 2.865 ;
      RECT 23.360 2.720 23.560 2.865 ;
      RECT 23.870 2.720 24.070 2.865 ;
      RECT 24.380 2.720 24.580 2.865 ;
      RECT 24.890 2.720 25.090 2.865 ;
      RECT 25.400 2.720 25.600 2.865 ;
      RECT 25.910 2.720 26.110 2.865 ;
      RECT 26.420 2.720 26.620 2.865 ;
      RECT 26.930 2.720 27.130 2.865 ;
      RECT 27.440 2.720 27.640 2.865 ;
      RECT 27.950 2.720 28.150 2.865 ;
      RECT 28.460 2.720 28.660 2.865 ;
      RECT 28.970 2.720 29.170 2.865 ;
      RECT 29.480 2.720 29.680 2.865 ;
      RECT 29.990 2.720 30.190 2.865 ;
      RECT 30.500 2.720 30.700 2.865 ;
      RECT 31.010 2.720 31.210 2.865 ;
      RECT 31.520 2.720 31.720 2.865 ;
      RECT 32.030 2.720 32.230 2.865 ;
      RECT 32.540 2.720 32.740 2.865 ;
      RECT 33.050 2.720 33.250 2.865 ;
      RECT 33.560 2.720 33.760 2.865 ;
      RECT 34.070 2.720 34.270 2.865 ;
      RECT 34.580 2.720 34.780 2.865 ;
      RECT 35.090 2.720 35.290 2.865 ;
      RECT 35.600 2.720 35.800 2.865 ;
      RECT 36.110 2.720 36.310 2.865 ;
      RECT 36.620 2.720 36.820 2.865 ;
      RECT 37.130 2.720 37.330 2.865 ;
      RECT 37.640 2.720 37.840 2.865 ;
      RECT 38.150 2.720 38.350 2.865 ;
      RECT 38.660 2.720 38.860 2.865 ;
      RECT 39.170 2.720 39.370 2.865 ;
      RECT 39.680 2.720 39.880 2.865 ;
      RECT 40.190 2.720 40.390 2.865 ;
      RECT 40.700 2.720 40.900 2.865 ;
      RECT 41.465 3.160 41.665 3.450 ;
      RECT 41.465 3.205 43.945 3.405 ;
  END
END tagcmp20

END LIBRARY
