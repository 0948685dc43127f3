VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lbl_partitioned_head
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lbl_partitioned_head 0 0 ;
  SIZE 5.010 BY 16.350 ;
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
    LAYER Metal2 ;
      RECT 1.075 -0.145 1.275 16.350 ;
      RECT 1.500 -0.100 1.700 0.000 ;
      RECT 3.310 -0.100 3.510 0.000 ;
      RECT 3.730 0.000 3.930 16.495 ;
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
      RECT 0.155 7.935 0.355 16.450 ;
      RECT 4.655 7.935 4.855 16.450 ;
      RECT 2.000 12.390 2.200 12.680 ;
      RECT 2.810 12.390 3.010 12.680 ;
      RECT 0.665 12.930 0.865 14.645 ;
      RECT 4.145 12.930 4.345 14.645 ;
    LAYER Metal3 ;
      RECT 2.505 1.900 5.010 2.100 ;
      RECT 2.505 2.740 5.010 2.940 ;
  END
END lbl_partitioned_head

END LIBRARY
