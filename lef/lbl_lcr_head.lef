VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lbl_lcr_head
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lbl_lcr_head 0 0 ;
  SIZE 5.010 BY 5.055 ;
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
        RECT 0.000 4.905 5.010 5.205 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.150 0.335 3.585 ;
      RECT 1.505 0.150 1.665 1.010 ;
      RECT 3.345 0.150 3.505 1.010 ;
      RECT 4.675 0.150 4.835 3.585 ;
      RECT 0.125 0.550 0.385 1.010 ;
      RECT 0.635 0.550 0.895 1.010 ;
      RECT 1.455 0.550 1.715 1.010 ;
      RECT 3.295 0.550 3.555 1.010 ;
      RECT 4.115 0.550 4.375 1.010 ;
      RECT 4.625 0.550 4.885 1.010 ;
      RECT 0.620 0.570 0.910 0.885 ;
      RECT 4.100 0.570 4.390 0.885 ;
      RECT 0.515 1.220 0.675 1.480 ;
      RECT 4.335 1.220 4.495 1.480 ;
      RECT 1.865 1.245 2.155 1.455 ;
      RECT 2.855 1.245 3.145 1.455 ;
      RECT 0.515 1.270 2.155 1.430 ;
      RECT 2.855 1.270 4.495 1.430 ;
      RECT 2.360 1.725 2.650 1.935 ;
      RECT 0.685 1.750 1.065 1.910 ;
      RECT 0.685 1.750 0.845 4.505 ;
      RECT 1.285 1.750 3.725 1.910 ;
      RECT 3.945 1.750 4.325 1.910 ;
      RECT 4.165 1.750 4.325 4.505 ;
      RECT 0.125 2.120 0.385 3.585 ;
      RECT 0.635 2.120 0.895 3.585 ;
      RECT 4.115 2.120 4.375 3.585 ;
      RECT 4.625 2.120 4.885 3.585 ;
      RECT 1.470 2.130 1.730 3.585 ;
      RECT 1.980 2.130 2.240 3.585 ;
      RECT 2.770 2.130 3.030 3.585 ;
      RECT 3.280 2.130 3.540 3.585 ;
      RECT 0.110 3.770 0.400 4.085 ;
      RECT 4.610 3.770 4.900 4.085 ;
      RECT 0.110 3.795 0.505 3.955 ;
      RECT 4.505 3.795 4.900 3.955 ;
      RECT 1.455 4.250 1.745 4.460 ;
      RECT 3.265 4.250 3.555 4.460 ;
      RECT 0.685 4.275 1.745 4.435 ;
      RECT 3.265 4.275 4.325 4.435 ;
      RECT 0.125 4.345 0.385 4.505 ;
      RECT 0.175 4.345 0.335 4.905 ;
      RECT 0.635 4.345 0.895 4.505 ;
      RECT 4.115 4.345 4.375 4.505 ;
      RECT 4.625 4.345 4.885 4.505 ;
      RECT 4.675 4.345 4.835 4.905 ;
    LAYER Metal2 ;
      RECT 1.075 -0.145 1.275 5.055 ;
      RECT 1.500 -0.100 1.700 0.000 ;
      RECT 3.310 -0.100 3.510 0.000 ;
      RECT 3.730 0.000 3.930 5.200 ;
      RECT 1.500 0.200 1.700 4.500 ;
      RECT 3.310 0.200 3.510 4.500 ;
      RECT 0.665 0.635 0.865 1.690 ;
      RECT 4.145 0.635 4.345 1.690 ;
      RECT 1.910 1.205 2.110 2.145 ;
      RECT 2.900 1.205 3.100 2.145 ;
      RECT 0.155 1.490 0.865 1.690 ;
      RECT 0.155 1.490 0.355 5.155 ;
      RECT 4.145 1.490 4.855 1.690 ;
      RECT 4.655 1.490 4.855 5.155 ;
      RECT 2.405 1.685 2.605 2.985 ;
      RECT 2.010 3.195 2.210 3.915 ;
      RECT 2.800 3.195 3.000 3.915 ;
    LAYER Metal3 ;
      RECT 2.505 1.900 5.010 2.100 ;
      RECT 2.505 2.740 5.010 2.940 ;
      RECT 1.030 3.240 3.935 3.440 ;
  END
END lbl_lcr_head

END LIBRARY
