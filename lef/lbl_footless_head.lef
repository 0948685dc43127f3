VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lbl_footless_head
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lbl_footless_head 0 0 ;
  SIZE 5.010 BY 8.670 ;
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
        RECT 0.000 8.520 5.010 8.820 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.150 0.335 6.980 ;
      RECT 2.065 0.150 2.225 0.710 ;
      RECT 2.785 0.150 2.945 0.710 ;
      RECT 4.675 0.150 4.835 6.980 ;
      RECT 0.620 0.420 0.910 0.735 ;
      RECT 4.100 0.420 4.390 0.735 ;
      RECT 0.125 0.550 0.385 0.710 ;
      RECT 2.015 0.550 2.275 0.710 ;
      RECT 2.735 0.550 2.995 0.710 ;
      RECT 4.625 0.550 4.885 0.710 ;
      RECT 0.515 1.220 0.675 1.480 ;
      RECT 4.335 1.220 4.495 1.480 ;
      RECT 1.865 1.245 2.155 1.455 ;
      RECT 2.855 1.245 3.145 1.455 ;
      RECT 0.515 1.270 2.155 1.430 ;
      RECT 2.855 1.270 4.495 1.430 ;
      RECT 0.685 1.750 1.585 1.910 ;
      RECT 0.685 1.750 0.845 7.920 ;
      RECT 3.425 1.750 4.325 1.910 ;
      RECT 4.165 1.750 4.325 7.920 ;
      RECT 0.125 2.120 0.385 6.980 ;
      RECT 0.635 2.120 0.895 6.980 ;
      RECT 4.115 2.120 4.375 6.980 ;
      RECT 4.625 2.120 4.885 6.980 ;
      RECT 0.110 7.165 0.400 7.480 ;
      RECT 4.610 7.165 4.900 7.480 ;
      RECT 0.110 7.190 0.505 7.350 ;
      RECT 4.505 7.190 4.900 7.350 ;
      RECT 1.455 7.645 1.745 7.855 ;
      RECT 3.265 7.645 3.555 7.855 ;
      RECT 0.685 7.670 1.745 7.830 ;
      RECT 3.265 7.670 4.325 7.830 ;
      RECT 0.125 7.760 0.385 7.920 ;
      RECT 0.175 7.760 0.335 8.520 ;
      RECT 0.635 7.760 0.895 7.920 ;
      RECT 4.115 7.760 4.375 7.920 ;
      RECT 4.625 7.760 4.885 7.920 ;
      RECT 4.675 7.760 4.835 8.520 ;
    LAYER Metal2 ;
      RECT 1.075 -0.145 1.275 8.670 ;
      RECT 1.500 -0.100 1.700 0.000 ;
      RECT 3.310 -0.100 3.510 0.000 ;
      RECT 3.730 0.000 3.930 8.815 ;
      RECT 1.500 0.200 1.700 7.895 ;
      RECT 3.310 0.200 3.510 7.895 ;
      RECT 0.665 0.485 0.865 1.690 ;
      RECT 4.145 0.485 4.345 1.690 ;
      RECT 1.910 1.205 2.110 2.145 ;
      RECT 2.900 1.205 3.100 2.145 ;
      RECT 0.155 1.490 0.865 1.690 ;
      RECT 0.155 1.490 0.355 8.770 ;
      RECT 4.145 1.490 4.855 1.690 ;
      RECT 4.655 1.490 4.855 8.770 ;
    LAYER Metal3 ;
      RECT 2.505 1.900 5.010 2.100 ;
  END
END lbl_footless_head

END LIBRARY
