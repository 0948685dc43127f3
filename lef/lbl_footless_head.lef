VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lbl_footless_head
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lbl_footless_head 0 0 ;
  SIZE 5.010 BY 7.370 ;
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
        RECT 0.000 7.220 5.010 7.520 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.150 0.335 5.680 ;
      RECT 2.065 0.150 2.225 0.710 ;
      RECT 2.785 0.150 2.945 0.710 ;
      RECT 4.675 0.150 4.835 5.680 ;
      RECT 0.620 0.420 0.910 0.735 ;
      RECT 4.100 0.420 4.390 0.735 ;
      RECT 0.125 0.550 0.385 0.710 ;
      RECT 2.015 0.550 2.275 0.710 ;
      RECT 2.735 0.550 2.995 0.710 ;
      RECT 4.625 0.550 4.885 0.710 ;
      RECT 0.515 0.920 0.675 1.180 ;
      RECT 4.335 0.920 4.495 1.180 ;
      RECT 1.865 0.945 2.155 1.155 ;
      RECT 2.855 0.945 3.145 1.155 ;
      RECT 0.515 0.970 2.155 1.130 ;
      RECT 2.855 0.970 4.495 1.130 ;
      RECT 0.685 1.450 1.585 1.610 ;
      RECT 0.685 1.450 0.845 6.620 ;
      RECT 3.425 1.450 4.325 1.610 ;
      RECT 4.165 1.450 4.325 6.620 ;
      RECT 0.125 1.820 0.385 5.680 ;
      RECT 0.635 1.820 0.895 5.680 ;
      RECT 4.115 1.820 4.375 5.680 ;
      RECT 4.625 1.820 4.885 5.680 ;
      RECT 0.110 5.865 0.400 6.180 ;
      RECT 4.610 5.865 4.900 6.180 ;
      RECT 0.110 5.890 0.505 6.050 ;
      RECT 4.505 5.890 4.900 6.050 ;
      RECT 1.455 6.345 1.745 6.555 ;
      RECT 3.265 6.345 3.555 6.555 ;
      RECT 0.685 6.370 1.745 6.530 ;
      RECT 3.265 6.370 4.325 6.530 ;
      RECT 0.125 6.460 0.385 6.620 ;
      RECT 0.175 6.460 0.335 7.220 ;
      RECT 0.635 6.460 0.895 6.620 ;
      RECT 4.115 6.460 4.375 6.620 ;
      RECT 4.625 6.460 4.885 6.620 ;
      RECT 4.675 6.460 4.835 7.220 ;
    LAYER Metal2 ;
      RECT 1.075 -0.145 1.275 7.370 ;
      RECT 1.500 -0.100 1.700 0.000 ;
      RECT 3.310 -0.100 3.510 0.000 ;
      RECT 3.730 0.000 3.930 7.515 ;
      RECT 1.500 0.200 1.700 6.595 ;
      RECT 3.310 0.200 3.510 6.595 ;
      RECT 0.665 0.485 0.865 1.390 ;
      RECT 4.145 0.485 4.345 1.390 ;
      RECT 1.910 0.905 2.110 2.145 ;
      RECT 2.900 0.905 3.100 2.145 ;
      RECT 0.155 1.190 0.865 1.390 ;
      RECT 0.155 1.190 0.355 7.470 ;
      RECT 4.145 1.190 4.855 1.390 ;
      RECT 4.655 1.190 4.855 7.470 ;
    LAYER Metal3 ;
      RECT 2.505 1.900 5.010 2.100 ;
  END
END lbl_footless_head

END LIBRARY
