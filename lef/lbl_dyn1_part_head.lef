VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lbl_dyn1_part_head
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lbl_dyn1_part_head 0 0 ;
  SIZE 5.010 BY 7.350 ;
  SYMMETRY X Y ;
  PIN DYN0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.565 0.000 0.765 0.200 ;
    END
  END DYN0
  PIN DYN1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.245 0.000 4.445 0.200 ;
    END
  END DYN1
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
        RECT 0.000 7.200 5.010 7.500 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.425 0.150 2.585 3.960 ;
      RECT 0.175 0.330 1.550 0.490 ;
      RECT 0.175 0.330 0.335 1.455 ;
      RECT 3.460 0.330 4.835 0.490 ;
      RECT 4.675 0.330 4.835 1.455 ;
      RECT 0.515 0.760 0.675 1.020 ;
      RECT 4.335 0.760 4.495 1.020 ;
      RECT 0.515 0.810 1.755 0.970 ;
      RECT 1.595 0.810 1.755 3.620 ;
      RECT 3.255 0.810 4.495 0.970 ;
      RECT 3.255 0.810 3.415 3.620 ;
      RECT 0.150 1.165 0.360 1.455 ;
      RECT 4.650 1.165 4.860 1.455 ;
      RECT 0.125 1.230 0.385 1.390 ;
      RECT 1.005 1.230 1.295 1.390 ;
      RECT 1.035 1.230 1.295 2.090 ;
      RECT 1.085 1.230 1.245 2.800 ;
      RECT 1.545 1.230 1.805 2.090 ;
      RECT 3.205 1.230 3.465 2.090 ;
      RECT 3.715 1.230 4.005 1.390 ;
      RECT 3.715 1.230 3.975 2.090 ;
      RECT 3.765 1.230 3.925 2.800 ;
      RECT 4.625 1.230 4.885 1.390 ;
      RECT 2.020 2.540 2.180 3.960 ;
      RECT 2.830 2.540 2.990 3.960 ;
      RECT 1.255 3.020 1.415 3.280 ;
      RECT 3.595 3.020 3.755 3.280 ;
      RECT 0.110 3.045 0.400 3.255 ;
      RECT 4.610 3.045 4.900 3.255 ;
      RECT 0.110 3.070 1.415 3.230 ;
      RECT 2.375 3.070 2.635 3.230 ;
      RECT 3.595 3.070 4.900 3.230 ;
      RECT 0.685 3.460 1.755 3.620 ;
      RECT 0.685 3.460 0.845 3.960 ;
      RECT 3.255 3.460 4.325 3.620 ;
      RECT 4.165 3.460 4.325 3.960 ;
      RECT 0.635 3.800 0.895 3.960 ;
      RECT 1.145 3.800 1.405 3.960 ;
      RECT 1.195 3.800 1.355 4.770 ;
      RECT 1.865 3.800 2.180 3.960 ;
      RECT 2.375 3.800 2.635 3.960 ;
      RECT 2.830 3.800 3.145 3.960 ;
      RECT 3.605 3.800 3.865 3.960 ;
      RECT 3.655 3.800 3.815 4.770 ;
      RECT 4.115 3.800 4.375 3.960 ;
      RECT 1.195 4.610 3.815 4.770 ;
      RECT 2.425 4.610 2.585 7.200 ;
      RECT 0.520 4.925 0.810 5.135 ;
      RECT 4.200 4.925 4.490 5.135 ;
      RECT 0.465 4.950 1.405 5.110 ;
      RECT 3.605 4.950 4.545 5.110 ;
      RECT 0.125 5.320 0.385 6.680 ;
      RECT 0.175 5.320 0.335 7.020 ;
      RECT 0.805 5.320 1.065 6.680 ;
      RECT 1.485 5.320 1.745 6.680 ;
      RECT 1.535 5.320 1.695 7.020 ;
      RECT 3.265 5.320 3.525 6.680 ;
      RECT 3.315 5.320 3.475 7.020 ;
      RECT 3.945 5.320 4.205 6.680 ;
      RECT 4.625 5.320 4.885 6.680 ;
      RECT 4.675 5.320 4.835 7.020 ;
      RECT 0.660 5.855 1.065 6.145 ;
      RECT 3.945 5.855 4.350 6.145 ;
      RECT 0.175 6.860 1.695 7.020 ;
      RECT 3.315 6.860 4.835 7.020 ;
    LAYER Metal2 ;
      RECT 1.075 -0.145 1.275 7.350 ;
      RECT 0.565 -0.100 0.765 0.000 ;
      RECT 4.245 -0.100 4.445 0.000 ;
      RECT 3.730 0.000 3.930 7.495 ;
      RECT 0.565 0.200 0.765 5.175 ;
      RECT 4.245 0.200 4.445 5.175 ;
      RECT 0.155 1.165 0.355 7.450 ;
      RECT 4.655 1.165 4.855 7.450 ;
      RECT 0.665 4.930 0.865 6.145 ;
      RECT 4.145 4.930 4.345 6.145 ;
  END
END lbl_dyn1_part_head

END LIBRARY
