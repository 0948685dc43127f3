VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tagcmp20_cdl
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN tagcmp20_cdl 0 0 ;
  SIZE 48.880 BY 6.745 ;
  SYMMETRY X Y ;
  PIN AF0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.940 3.365 2.140 6.745 ;
    END
  END AF0
  PIN AF1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.980 3.365 4.180 6.745 ;
    END
  END AF1
  PIN AF10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.340 3.365 22.540 6.745 ;
    END
  END AF10
  PIN AF11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.380 3.365 24.580 6.745 ;
    END
  END AF11
  PIN AF12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.420 3.365 26.620 6.745 ;
    END
  END AF12
  PIN AF13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.460 3.365 28.660 6.745 ;
    END
  END AF13
  PIN AF14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.500 3.365 30.700 6.745 ;
    END
  END AF14
  PIN AF15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.540 3.365 32.740 6.745 ;
    END
  END AF15
  PIN AF16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 34.580 3.365 34.780 6.745 ;
    END
  END AF16
  PIN AF17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 36.620 3.365 36.820 6.745 ;
    END
  END AF17
  PIN AF18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 38.660 3.365 38.860 6.745 ;
    END
  END AF18
  PIN AF19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 40.700 3.365 40.900 6.745 ;
    END
  END AF19
  PIN AF2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.020 3.365 6.220 6.745 ;
    END
  END AF2
  PIN AF3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.060 3.365 8.260 6.745 ;
    END
  END AF3
  PIN AF4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.100 3.365 10.300 6.745 ;
    END
  END AF4
  PIN AF5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.140 3.365 12.340 6.745 ;
    END
  END AF5
  PIN AF6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.180 3.365 14.380 6.745 ;
    END
  END AF6
  PIN AF7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.220 3.365 16.420 6.745 ;
    END
  END AF7
  PIN AF8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.260 3.365 18.460 6.745 ;
    END
  END AF8
  PIN AF9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.300 3.365 20.500 6.745 ;
    END
  END AF9
  PIN AT0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.410 3.365 0.610 6.745 ;
    END
  END AT0
  PIN AT1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.450 3.365 2.650 6.745 ;
    END
  END AT1
  PIN AT10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.810 3.365 21.010 6.745 ;
    END
  END AT10
  PIN AT11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.850 3.365 23.050 6.745 ;
    END
  END AT11
  PIN AT12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.890 3.365 25.090 6.745 ;
    END
  END AT12
  PIN AT13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.930 3.365 27.130 6.745 ;
    END
  END AT13
  PIN AT14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.970 3.365 29.170 6.745 ;
    END
  END AT14
  PIN AT15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 31.010 3.365 31.210 6.745 ;
    END
  END AT15
  PIN AT16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 33.050 3.365 33.250 6.745 ;
    END
  END AT16
  PIN AT17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 35.090 3.365 35.290 6.745 ;
    END
  END AT17
  PIN AT18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 37.130 3.365 37.330 6.745 ;
    END
  END AT18
  PIN AT19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 39.170 3.365 39.370 6.745 ;
    END
  END AT19
  PIN AT2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.490 3.365 4.690 6.745 ;
    END
  END AT2
  PIN AT3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.530 3.365 6.730 6.745 ;
    END
  END AT3
  PIN AT4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.570 3.365 8.770 6.745 ;
    END
  END AT4
  PIN AT5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.610 3.365 10.810 6.745 ;
    END
  END AT5
  PIN AT6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.650 3.365 12.850 6.745 ;
    END
  END AT6
  PIN AT7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.690 3.365 14.890 6.745 ;
    END
  END AT7
  PIN AT8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.730 3.365 16.930 6.745 ;
    END
  END AT8
  PIN AT9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.770 3.365 18.970 6.745 ;
    END
  END AT9
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.430 3.365 1.630 6.745 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.470 3.365 3.670 6.745 ;
    END
  END B1
  PIN B10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.830 3.365 22.030 6.745 ;
    END
  END B10
  PIN B11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.870 3.365 24.070 6.745 ;
    END
  END B11
  PIN B12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.910 3.365 26.110 6.745 ;
    END
  END B12
  PIN B13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.950 3.365 28.150 6.745 ;
    END
  END B13
  PIN B14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.990 3.365 30.190 6.745 ;
    END
  END B14
  PIN B15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.030 3.365 32.230 6.745 ;
    END
  END B15
  PIN B16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 34.070 3.365 34.270 6.745 ;
    END
  END B16
  PIN B17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 36.110 3.365 36.310 6.745 ;
    END
  END B17
  PIN B18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 38.150 3.365 38.350 6.745 ;
    END
  END B18
  PIN B19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 40.190 3.365 40.390 6.745 ;
    END
  END B19
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.510 3.365 5.710 6.745 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.550 3.365 7.750 6.745 ;
    END
  END B3
  PIN B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.590 3.365 9.790 6.745 ;
    END
  END B4
  PIN B5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.630 3.365 11.830 6.745 ;
    END
  END B5
  PIN B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.670 3.365 13.870 6.745 ;
    END
  END B6
  PIN B7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.710 3.365 15.910 6.745 ;
    END
  END B7
  PIN B8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.750 3.365 17.950 6.745 ;
    END
  END B8
  PIN B9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.790 3.365 19.990 6.745 ;
    END
  END B9
  PIN BN0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.920 3.365 1.120 6.745 ;
    END
  END BN0
  PIN BN1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.960 3.365 3.160 6.745 ;
    END
  END BN1
  PIN BN10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.320 3.365 21.520 6.745 ;
    END
  END BN10
  PIN BN11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.360 3.365 23.560 6.745 ;
    END
  END BN11
  PIN BN12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.400 3.365 25.600 6.745 ;
    END
  END BN12
  PIN BN13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.440 3.365 27.640 6.745 ;
    END
  END BN13
  PIN BN14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.480 3.365 29.680 6.745 ;
    END
  END BN14
  PIN BN15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 31.520 3.365 31.720 6.745 ;
    END
  END BN15
  PIN BN16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 33.560 3.365 33.760 6.745 ;
    END
  END BN16
  PIN BN17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 35.600 3.365 35.800 6.745 ;
    END
  END BN17
  PIN BN18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 37.640 3.365 37.840 6.745 ;
    END
  END BN18
  PIN BN19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 39.680 3.365 39.880 6.745 ;
    END
  END BN19
  PIN BN2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.000 3.365 5.200 6.745 ;
    END
  END BN2
  PIN BN3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.040 3.365 7.240 6.745 ;
    END
  END BN3
  PIN BN4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.080 3.365 9.280 6.745 ;
    END
  END BN4
  PIN BN5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.120 3.365 11.320 6.745 ;
    END
  END BN5
  PIN BN6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.160 3.365 13.360 6.745 ;
    END
  END BN6
  PIN BN7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.200 3.365 15.400 6.745 ;
    END
  END BN7
  PIN BN8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.240 3.365 17.440 6.745 ;
    END
  END BN8
  PIN BN9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.280 3.365 19.480 6.745 ;
    END
  END BN9
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 44.085 0.000 44.285 2.250 ;
    END
  END CLK
  PIN MATCH
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 48.525 0.000 48.725 2.250 ;
    END
  END MATCH
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 42.045 -0.150 48.880 0.150 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.595 48.880 6.895 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 42.745 0.150 42.905 1.910 ;
      RECT 44.105 0.150 44.265 1.910 ;
      RECT 45.125 0.150 45.285 1.910 ;
      RECT 45.635 0.150 45.795 1.910 ;
      RECT 46.655 0.150 46.815 1.910 ;
      RECT 48.035 0.150 48.195 1.410 ;
      RECT 42.185 0.550 42.445 3.750 ;
      RECT 42.695 0.550 42.955 1.910 ;
      RECT 44.055 0.550 44.315 1.910 ;
      RECT 44.565 0.550 44.825 1.910 ;
      RECT 45.075 0.550 45.335 1.910 ;
      RECT 45.585 0.550 45.845 1.910 ;
      RECT 46.095 0.550 46.355 1.910 ;
      RECT 46.605 0.550 46.865 1.910 ;
      RECT 47.985 0.550 48.245 1.410 ;
      RECT 48.495 0.550 48.755 4.450 ;
      RECT 42.670 2.095 42.980 2.405 ;
      RECT 44.030 2.095 44.340 2.405 ;
      RECT 45.560 2.095 45.870 2.405 ;
      RECT 46.580 2.095 46.890 2.405 ;
      RECT 44.590 2.105 44.800 2.395 ;
      RECT 44.590 2.170 45.870 2.330 ;
      RECT 45.050 2.595 45.360 2.905 ;
      RECT 46.580 2.595 46.890 2.905 ;
      RECT 47.960 2.595 48.270 2.905 ;
      RECT 46.120 2.605 46.330 2.895 ;
      RECT 45.050 2.670 46.330 2.830 ;
      RECT 45.560 3.095 45.870 3.405 ;
      RECT 46.120 3.105 46.330 3.395 ;
      RECT 45.560 3.170 46.330 3.330 ;
      RECT 0.355 3.210 0.665 3.520 ;
      RECT 0.865 3.210 1.175 3.520 ;
      RECT 1.375 3.210 1.685 3.520 ;
      RECT 1.885 3.210 2.195 3.520 ;
      RECT 2.395 3.210 2.705 3.520 ;
      RECT 2.905 3.210 3.215 3.520 ;
      RECT 3.415 3.210 3.725 3.520 ;
      RECT 3.925 3.210 4.235 3.520 ;
      RECT 4.435 3.210 4.745 3.520 ;
      RECT 4.945 3.210 5.255 3.520 ;
      RECT 5.455 3.210 5.765 3.520 ;
      RECT 5.965 3.210 6.275 3.520 ;
      RECT 6.475 3.210 6.785 3.520 ;
      RECT 6.985 3.210 7.295 3.520 ;
      RECT 7.495 3.210 7.805 3.520 ;
      RECT 8.005 3.210 8.315 3.520 ;
      RECT 8.515 3.210 8.825 3.520 ;
      RECT 9.025 3.210 9.335 3.520 ;
      RECT 9.535 3.210 9.845 3.520 ;
      RECT 10.045 3.210 10.355 3.520 ;
      RECT 10.555 3.210 10.865 3.520 ;
      RECT 11.065 3.210 11.375 3.520 ;
      RECT 11.575 3.210 11.885 3.520 ;
      RECT 12.085 3.210 12.395 3.520 ;
      RECT 12.595 3.210 12.905 3.520 ;
      RECT 13.105 3.210 13.415 3.520 ;
      RECT 13.615 3.210 13.925 3.520 ;
      RECT 14.125 3.210 14.435 3.520 ;
      RECT 14.635 3.210 14.945 3.520 ;
      RECT 15.145 3.210 15.455 3.520 ;
      RECT 15.655 3.210 15.965 3.520 ;
      RECT 16.165 3.210 16.475 3.520 ;
      RECT 16.675 3.210 16.985 3.520 ;
      RECT 17.185 3.210 17.495 3.520 ;
      RECT 17.695 3.210 18.005 3.520 ;
      RECT 18.205 3.210 18.515 3.520 ;
      RECT 18.715 3.210 19.025 3.520 ;
      RECT 19.225 3.210 19.535 3.520 ;
      RECT 19.735 3.210 20.045 3.520 ;
      RECT 20.245 3.210 20.555 3.520 ;
      RECT 20.755 3.210 21.065 3.520 ;
      RECT 21.265 3.210 21.575 3.520 ;
      RECT 21.775 3.210 22.085 3.520 ;
      RECT 22.285 3.210 22.595 3.520 ;
      RECT 22.795 3.210 23.105 3.520 ;
      RECT 23.305 3.210 23.615 3.520 ;
      RECT 23.815 3.210 24.125 3.520 ;
      RECT 24.325 3.210 24.635 3.520 ;
      RECT 24.835 3.210 25.145 3.520 ;
      RECT 25.345 3.210 25.655 3.520 ;
      RECT 25.855 3.210 26.165 3.520 ;
      RECT 26.365 3.210 26.675 3.520 ;
      RECT 26.875 3.210 27.185 3.520 ;
      RECT 27.385 3.210 27.695 3.520 ;
      RECT 27.895 3.210 28.205 3.520 ;
      RECT 28.405 3.210 28.715 3.520 ;
      RECT 28.915 3.210 29.225 3.520 ;
      RECT 29.425 3.210 29.735 3.520 ;
      RECT 29.935 3.210 30.245 3.520 ;
      RECT 30.445 3.210 30.755 3.520 ;
      RECT 30.955 3.210 31.265 3.520 ;
      RECT 31.465 3.210 31.775 3.520 ;
      RECT 31.975 3.210 32.285 3.520 ;
      RECT 32.485 3.210 32.795 3.520 ;
      RECT 32.995 3.210 33.305 3.520 ;
      RECT 33.505 3.210 33.815 3.520 ;
      RECT 34.015 3.210 34.325 3.520 ;
      RECT 34.525 3.210 34.835 3.520 ;
      RECT 35.035 3.210 35.345 3.520 ;
      RECT 35.545 3.210 35.855 3.520 ;
      RECT 36.055 3.210 36.365 3.520 ;
      RECT 36.565 3.210 36.875 3.520 ;
      RECT 37.075 3.210 37.385 3.520 ;
      RECT 37.585 3.210 37.895 3.520 ;
      RECT 38.095 3.210 38.405 3.520 ;
      RECT 38.605 3.210 38.915 3.520 ;
      RECT 39.115 3.210 39.425 3.520 ;
      RECT 39.625 3.210 39.935 3.520 ;
      RECT 40.135 3.210 40.445 3.520 ;
      RECT 40.645 3.210 40.955 3.520 ;
      RECT 42.695 3.590 42.955 3.750 ;
      RECT 42.745 3.590 42.905 6.595 ;
      RECT 43.205 3.590 43.465 4.450 ;
      RECT 43.255 3.590 43.415 6.595 ;
      RECT 45.585 3.590 45.845 4.450 ;
      RECT 45.635 3.590 45.795 6.595 ;
      RECT 46.095 3.590 46.355 3.950 ;
      RECT 47.475 3.590 47.735 3.950 ;
      RECT 47.525 3.590 47.685 6.595 ;
      RECT 47.985 3.590 48.245 4.450 ;
      RECT 48.035 3.590 48.195 6.595 ;
      RECT 41.460 3.660 41.670 3.950 ;
      RECT 0.125 3.705 41.695 3.905 ;
      RECT 0.125 3.705 0.385 6.195 ;
      RECT 2.165 3.705 2.425 6.195 ;
      RECT 4.205 3.705 4.465 6.195 ;
      RECT 6.245 3.705 6.505 6.195 ;
      RECT 8.285 3.705 8.545 6.195 ;
      RECT 10.325 3.705 10.585 6.195 ;
      RECT 12.365 3.705 12.625 6.195 ;
      RECT 14.405 3.705 14.665 6.195 ;
      RECT 16.445 3.705 16.705 6.195 ;
      RECT 18.485 3.705 18.745 6.195 ;
      RECT 20.525 3.705 20.785 6.195 ;
      RECT 22.565 3.705 22.825 6.195 ;
      RECT 24.605 3.705 24.865 6.195 ;
      RECT 26.645 3.705 26.905 6.195 ;
      RECT 28.685 3.705 28.945 6.195 ;
      RECT 30.725 3.705 30.985 6.195 ;
      RECT 32.765 3.705 33.025 6.195 ;
      RECT 34.805 3.705 35.065 6.195 ;
      RECT 36.845 3.705 37.105 6.195 ;
      RECT 38.885 3.705 39.145 6.195 ;
      RECT 40.925 3.705 41.185 6.195 ;
      RECT 1.145 4.085 1.405 6.595 ;
      RECT 3.185 4.085 3.445 6.595 ;
      RECT 5.225 4.085 5.485 6.595 ;
      RECT 7.265 4.085 7.525 6.595 ;
      RECT 9.305 4.085 9.565 6.595 ;
      RECT 11.345 4.085 11.605 6.595 ;
      RECT 13.385 4.085 13.645 6.595 ;
      RECT 15.425 4.085 15.685 6.595 ;
      RECT 17.465 4.085 17.725 6.595 ;
      RECT 19.505 4.085 19.765 6.595 ;
      RECT 21.545 4.085 21.805 6.595 ;
      RECT 23.585 4.085 23.845 6.595 ;
      RECT 25.625 4.085 25.885 6.595 ;
      RECT 27.665 4.085 27.925 6.595 ;
      RECT 29.705 4.085 29.965 6.595 ;
      RECT 31.745 4.085 32.005 6.595 ;
      RECT 33.785 4.085 34.045 6.595 ;
      RECT 35.825 4.085 36.085 6.595 ;
      RECT 37.865 4.085 38.125 6.595 ;
      RECT 39.905 4.085 40.165 6.595 ;
    LAYER Metal2 ;
      RECT 46.635 -0.100 46.835 2.895 ;
      RECT 48.525 -0.100 48.725 0.000 ;
      RECT 44.595 1.085 44.795 3.905 ;
      RECT 46.125 1.085 46.325 3.915 ;
      RECT 42.725 2.105 42.925 3.905 ;
      RECT 48.015 2.170 48.215 2.895 ;
      RECT 44.085 2.250 44.285 2.395 ;
      RECT 48.525 2.250 48.725 2.395 ;
      RECT 42.215 2.670 42.415 3.395 ;
      RECT 0.410 3.220 0.610 3.365 ;
      RECT 0.920 3.220 1.120 3.365 ;
      RECT 1.430 3.220 1.630 3.365 ;
      RECT 1.940 3.220 2.140 3.365 ;
      RECT 2.450 3.220 2.650 3.365 ;
      RECT 2.960 3.220 3.160 3.365 ;
      RECT 3.470 3.220 3.670 3.365 ;
      RECT 3.980 3.220 4.180 3.365 ;
      RECT 4.490 3.220 4.690 3.365 ;
      RECT 5.000 3.220 5.200 3.365 ;
      RECT 5.510 3.220 5.710 3.365 ;
      RECT 6.020 3.220 6.220 3.365 ;
      RECT 6.530 3.220 6.730 3.365 ;
      RECT 7.040 3.220 7.240 3.365 ;
      RECT 7.550 3.220 7.750 3.365 ;
      RECT 8.060 3.220 8.260 3.365 ;
      RECT 8.570 3.220 8.770 3.365 ;
      RECT 9.080 3.220 9.280 3.365 ;
      RECT 9.590 3.220 9.790 3.365 ;
      RECT 10.100 3.220 10.300 3.365 ;
      RECT 10.610 3.220 10.810 3.365 ;
      RECT 11.120 3.220 11.320 3.365 ;
      RECT 11.630 3.220 11.830 3.365 ;
      RECT 12.140 3.220 12.340 3.365 ;
      RECT 12.650 3.220 12.850 3.365 ;
      RECT 13.160 3.220 13.360 3.365 ;
      RECT 13.670 3.220 13.870 3.365 ;
      RECT 14.180 3.220 14.380 3.365 ;
      RECT 14.690 3.220 14.890 3.365 ;
      RECT 15.200 3.220 15.400 3.365 ;
      RECT 15.710 3.220 15.910 3.365 ;
      RECT 16.220 3.220 16.420 3.365 ;
      RECT 16.730 3.220 16.930 3.365 ;
      RECT 17.240 3.220 17.440 3.365 ;
      RECT 17.750 3.220 17.950 3.365 ;
      RECT 18.260 3.220 18.460 3.365 ;
      RECT 18.770 3.220 18.970 3.365 ;
      RECT 19.280 3.220 19.480 3.365 ;
      RECT 19.790 3.220 19.990 3.365 ;
      RECT 20.300 3.220 20.500 3.365 ;
      RECT 20.810 3.220 21.010 3.365 ;
      RECT 21.320 3.220 21.520 3.365 ;
      RECT 21.830 3.220 22.030 3.365 ;
      RECT 22.340 3.220 22.540 3.365 ;
      RECT 22.850 3.220 23.050 3.365 ;
      RECT 23.360 3.220 23.560 3.365 ;
      RECT 23.870 3.220 24.070 3.365 ;
      RECT 24.380 3.220 24.580 3.365 ;
      RECT 24.890 3.220 25.090 3.365 ;
      RECT 25.400 3.220 25.600 3.365 ;
      RECT 25.910 3.220 26.110 3.365 ;
      RECT 26.420 3.220 26.620 3.365 ;
      RECT 26.930 3.220 27.130 3.365 ;
      RECT 27.440 3.220 27.640 3.365 ;
      RECT 27.950 3.220 28.150 3.365 ;
      RECT 28.460 3.220 28.660 3.365 ;
      RECT 28.970 3.220 29.170 3.365 ;
      RECT 29.480 3.220 29.680 3.365 ;
      RECT 29.990 3.220 30.190 3.365 ;
      RECT 30.500 3.220 30.700 3.365 ;
      RECT 31.010 3.220 31.210 3.365 ;
      RECT 31.520 3.220 31.720 3.365 ;
      RECT 32.030 3.220 32.230 3.365 ;
      RECT 32.540 3.220 32.740 3.365 ;
      RECT 33.050 3.220 33.250 3.365 ;
      RECT 33.560 3.220 33.760 3.365 ;
      RECT 34.070 3.220 34.270 3.365 ;
      RECT 34.580 3.220 34.780 3.365 ;
      RECT 35.090 3.220 35.290 3.365 ;
      RECT 35.600 3.220 35.800 3.365 ;
      RECT 36.110 3.220 36.310 3.365 ;
      RECT 36.620 3.220 36.820 3.365 ;
      RECT 37.130 3.220 37.330 3.365 ;
      RECT 37.640 3.220 37.840 3.365 ;
      RECT 38.150 3.220 38.350 3.365 ;
      RECT 38.660 3.220 38.860 3.365 ;
      RECT 39.170 3.220 39.370 3.365 ;
      RECT 39.680 3.220 39.880 3.365 ;
      RECT 40.190 3.220 40.390 3.365 ;
      RECT 40.700 3.220 40.900 3.365 ;
      RECT 41.465 3.660 41.665 3.950 ;
      RECT 41.465 3.705 44.795 3.905 ;
    LAYER Metal3 ;
      RECT 44.040 1.130 46.880 1.330 ;
      RECT 47.970 2.650 48.260 2.850 ;
      RECT 48.015 2.650 48.215 3.350 ;
      RECT 42.170 3.150 48.215 3.350 ;
  END
END tagcmp20_cdl

END LIBRARY
