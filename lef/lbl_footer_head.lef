VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lbl_footer_head
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lbl_footer_head 0 0 ;
  SIZE 6.030 BY 8.170 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.900 3.015 2.100 ;
    END
  END CLK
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
    LAYER Metal2 ;
      RECT 1.585 -0.145 1.785 8.170 ;
      RECT 2.205 -0.100 2.405 0.000 ;
      RECT 3.625 -0.100 3.825 0.000 ;
      RECT 4.245 0.000 4.445 8.315 ;
      RECT 2.205 0.200 2.405 1.975 ;
      RECT 3.625 0.200 3.825 1.975 ;
      RECT 0.665 0.635 0.865 1.690 ;
      RECT 5.165 0.635 5.365 1.690 ;
      RECT 2.615 1.205 2.815 6.195 ;
      RECT 3.215 1.205 3.415 6.195 ;
      RECT 0.155 1.490 0.865 1.690 ;
      RECT 0.155 1.490 0.355 8.270 ;
      RECT 5.165 1.490 5.875 1.690 ;
      RECT 5.675 1.490 5.875 8.270 ;
      RECT 1.070 6.325 1.270 6.615 ;
      RECT 4.760 6.325 4.960 6.615 ;
      RECT 0.975 6.370 1.175 8.270 ;
      RECT 4.855 6.370 5.055 8.270 ;
    LAYER Metal3 ;
      RECT 3.015 1.900 6.030 2.100 ;
  END
END lbl_footer_head

END LIBRARY
