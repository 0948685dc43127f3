VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lbl_ccd_head
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lbl_ccd_head 0 0 ;
  SIZE 5.010 BY 8.800 ;
  SYMMETRY X Y ;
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
        RECT 0.000 8.650 5.010 8.950 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.150 0.335 2.290 ;
      RECT 1.405 0.150 1.565 5.640 ;
      RECT 2.425 0.150 2.585 2.590 ;
      RECT 3.445 0.150 3.605 5.640 ;
      RECT 4.675 0.150 4.835 2.290 ;
      RECT 0.125 0.550 0.385 0.910 ;
      RECT 0.635 0.550 0.895 0.910 ;
      RECT 0.660 0.550 0.870 1.200 ;
      RECT 1.355 0.550 1.615 0.910 ;
      RECT 1.865 0.550 2.125 0.910 ;
      RECT 1.915 0.550 2.075 2.035 ;
      RECT 2.375 0.550 2.635 0.910 ;
      RECT 2.885 0.550 3.145 0.910 ;
      RECT 2.935 0.550 3.095 2.035 ;
      RECT 3.395 0.550 3.655 0.910 ;
      RECT 4.115 0.550 4.375 0.910 ;
      RECT 4.140 0.550 4.350 1.200 ;
      RECT 4.625 0.550 4.885 0.910 ;
      RECT 0.685 1.120 1.035 1.280 ;
      RECT 3.975 1.120 4.325 1.280 ;
      RECT 0.585 1.550 0.745 2.060 ;
      RECT 4.265 1.550 4.425 2.060 ;
      RECT 2.010 1.810 2.220 2.100 ;
      RECT 2.790 1.810 3.000 2.100 ;
      RECT 0.520 1.850 0.810 2.060 ;
      RECT 4.200 1.850 4.490 2.060 ;
      RECT 1.865 1.875 2.220 2.035 ;
      RECT 2.790 1.875 3.145 2.035 ;
      RECT 0.845 2.280 1.105 5.640 ;
      RECT 0.895 2.280 1.055 7.090 ;
      RECT 1.355 2.280 1.615 5.640 ;
      RECT 1.865 2.280 2.125 2.590 ;
      RECT 1.915 2.280 2.075 7.390 ;
      RECT 2.375 2.280 2.635 2.590 ;
      RECT 2.885 2.280 3.145 2.590 ;
      RECT 2.935 2.280 3.095 7.390 ;
      RECT 3.395 2.280 3.655 5.640 ;
      RECT 3.905 2.280 4.165 5.640 ;
      RECT 3.955 2.280 4.115 7.090 ;
      RECT 1.495 5.820 1.705 6.110 ;
      RECT 3.305 5.820 3.515 6.110 ;
      RECT 0.895 5.885 1.705 6.045 ;
      RECT 3.305 5.885 4.115 6.045 ;
      RECT 1.235 6.290 1.395 6.550 ;
      RECT 3.615 6.290 3.775 6.550 ;
      RECT 1.235 6.340 2.075 6.500 ;
      RECT 2.935 6.340 3.775 6.500 ;
      RECT 0.845 6.730 1.105 7.090 ;
      RECT 1.355 6.730 1.615 7.090 ;
      RECT 1.405 6.730 1.565 8.650 ;
      RECT 1.865 6.730 2.125 7.390 ;
      RECT 2.375 6.730 2.635 7.390 ;
      RECT 2.425 6.730 2.585 8.650 ;
      RECT 2.885 6.730 3.145 7.390 ;
      RECT 3.395 6.730 3.655 7.090 ;
      RECT 3.445 6.730 3.605 8.650 ;
      RECT 3.905 6.730 4.165 7.090 ;
      RECT 2.010 8.025 2.220 8.455 ;
      RECT 2.790 8.025 3.000 8.455 ;
      RECT 0.205 8.090 0.465 8.250 ;
      RECT 0.255 8.090 0.415 8.650 ;
      RECT 1.985 8.090 2.245 8.250 ;
      RECT 2.765 8.090 3.025 8.250 ;
      RECT 4.545 8.090 4.805 8.250 ;
      RECT 4.595 8.090 4.755 8.650 ;
    LAYER Metal2 ;
      RECT 1.075 -0.145 1.275 8.800 ;
      RECT 1.500 -0.100 1.700 0.000 ;
      RECT 3.310 -0.100 3.510 0.000 ;
      RECT 3.730 0.000 3.930 8.945 ;
      RECT 1.500 0.200 1.700 6.110 ;
      RECT 3.310 0.200 3.510 6.110 ;
      RECT 0.665 0.585 0.865 0.875 ;
      RECT 4.145 0.585 4.345 0.875 ;
      RECT 0.155 0.630 0.865 0.830 ;
      RECT 0.155 0.630 0.355 8.900 ;
      RECT 4.145 0.630 4.855 0.830 ;
      RECT 4.655 0.630 4.855 8.900 ;
      RECT 0.565 1.615 0.765 2.340 ;
      RECT 4.245 1.615 4.445 2.340 ;
      RECT 2.015 1.810 2.215 8.315 ;
      RECT 2.795 1.810 2.995 8.315 ;
    LAYER Metal3 ;
      RECT 2.505 1.900 5.010 2.100 ;
  END
END lbl_ccd_head

END LIBRARY
