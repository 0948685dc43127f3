VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bitcell
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bitcell 0 0 ;
  SIZE 5.010 BY 3.300 ;
  SYMMETRY X Y ;
  PIN DIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.995 0.000 2.195 3.300 ;
    END
  END DIN
  PIN LBL0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.155 0.000 0.355 3.300 ;
    END
  END LBL0
  PIN LBL1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.655 0.000 4.855 3.300 ;
    END
  END LBL1
  PIN RS0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.180 5.010 1.380 ;
    END
  END RS0
  PIN RS1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.600 5.010 1.800 ;
    END
  END RS1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.150 5.010 3.450 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 5.010 0.150 ;
    END
  END VSS
  PIN WWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.760 5.010 0.960 ;
    END
  END WWL
  OBS
    LAYER Metal1 ;
      RECT 0.995 0.150 1.155 1.190 ;
      RECT 2.525 0.150 2.685 1.190 ;
      RECT 3.855 0.150 4.015 1.190 ;
      RECT 0.520 0.335 0.810 0.545 ;
      RECT 1.540 0.335 1.970 0.545 ;
      RECT 3.110 0.335 3.540 0.545 ;
      RECT 4.200 0.335 4.490 0.545 ;
      RECT 0.295 0.360 0.810 0.520 ;
      RECT 4.200 0.360 4.715 0.520 ;
      RECT 0.125 0.730 0.385 1.190 ;
      RECT 0.945 0.730 1.205 1.190 ;
      RECT 1.455 0.730 1.715 1.190 ;
      RECT 1.505 0.730 1.665 2.960 ;
      RECT 1.965 0.730 2.225 1.190 ;
      RECT 2.015 0.730 2.175 1.580 ;
      RECT 2.475 0.730 2.735 1.190 ;
      RECT 3.295 0.730 3.555 1.190 ;
      RECT 3.345 0.730 3.505 2.480 ;
      RECT 3.805 0.730 4.065 1.190 ;
      RECT 4.625 0.730 4.885 1.190 ;
      RECT 0.105 0.810 0.405 1.110 ;
      RECT 4.605 0.810 4.905 1.110 ;
      RECT 1.950 0.855 2.240 1.065 ;
      RECT 2.015 1.420 2.905 1.580 ;
      RECT 0.945 1.950 1.205 2.110 ;
      RECT 0.995 1.950 1.155 3.150 ;
      RECT 1.455 1.950 1.715 2.110 ;
      RECT 3.295 1.950 3.555 2.110 ;
      RECT 3.805 1.950 4.065 2.110 ;
      RECT 3.855 1.950 4.015 3.150 ;
      RECT 3.155 2.320 3.505 2.480 ;
      RECT 1.455 2.800 1.715 2.960 ;
    LAYER Metal2 ;
      RECT 3.730 -0.145 3.930 3.300 ;
      RECT 1.075 0.000 1.275 3.445 ;
      RECT 1.585 0.290 1.785 1.010 ;
      RECT 3.155 0.290 3.355 1.010 ;
      RECT 0.565 0.295 0.765 1.425 ;
      RECT 4.245 0.295 4.445 1.845 ;
  END
END bitcell

END LIBRARY
