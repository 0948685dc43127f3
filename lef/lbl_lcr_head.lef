VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lbl_lcr_head
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lbl_lcr_head 0 0 ;
  SIZE 5.010 BY 4.550 ;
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
        RECT 0.000 4.400 5.010 4.700 ;
    END
  END VSS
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
    LAYER Metal2 ;
      RECT 1.075 -0.145 1.275 4.550 ;
      RECT 1.500 -0.100 1.700 0.000 ;
      RECT 3.310 -0.100 3.510 0.000 ;
      RECT 3.730 0.000 3.930 4.695 ;
      RECT 1.500 0.200 1.700 3.795 ;
      RECT 3.310 0.200 3.510 3.795 ;
      RECT 0.665 0.585 0.865 1.590 ;
      RECT 4.145 0.585 4.345 1.590 ;
      RECT 1.910 1.105 2.110 2.145 ;
      RECT 2.900 1.105 3.100 2.145 ;
      RECT 0.155 1.390 0.865 1.590 ;
      RECT 0.155 1.390 0.355 4.650 ;
      RECT 4.145 1.390 4.855 1.590 ;
      RECT 4.655 1.390 4.855 4.650 ;
      RECT 2.405 1.585 2.605 2.985 ;
    LAYER Metal3 ;
      RECT 2.505 1.900 5.010 2.100 ;
      RECT 2.505 2.740 5.010 2.940 ;
  END
END lbl_lcr_head

END LIBRARY
