VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bitcell_rg
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bitcell_rg 0 0 ;
  SIZE 6.030 BY 3.300 ;
  SYMMETRY X Y ;
  PIN DIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.505 0.000 2.705 3.300 ;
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
        RECT 5.675 0.000 5.875 3.300 ;
    END
  END LBL1
  PIN RGND0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.975 0.000 1.175 3.300 ;
    END
  END RGND0
  PIN RGND1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.855 0.000 5.055 3.300 ;
    END
  END RGND1
  PIN RS0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.180 6.030 1.380 ;
    END
  END RS0
  PIN RS1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.600 6.030 1.800 ;
    END
  END RS1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.150 6.030 3.450 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 6.030 0.150 ;
    END
  END VSS
  PIN WWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.760 6.030 0.960 ;
    END
  END WWL
  OBS
    LAYER Metal1 ;
      RECT 1.505 0.150 1.665 1.190 ;
      RECT 3.035 0.150 3.195 1.190 ;
      RECT 4.365 0.150 4.525 1.190 ;
      RECT 0.520 0.335 0.810 0.545 ;
      RECT 2.050 0.335 2.480 0.545 ;
      RECT 3.620 0.335 4.050 0.545 ;
      RECT 5.220 0.335 5.510 0.545 ;
      RECT 0.295 0.360 0.810 0.520 ;
      RECT 5.220 0.360 5.735 0.520 ;
      RECT 0.125 0.730 0.385 1.190 ;
      RECT 0.945 0.730 1.205 1.190 ;
      RECT 1.455 0.730 1.715 1.190 ;
      RECT 1.965 0.730 2.225 1.190 ;
      RECT 2.015 0.730 2.175 2.960 ;
      RECT 2.475 0.730 2.735 1.190 ;
      RECT 2.525 0.730 2.685 1.580 ;
      RECT 2.985 0.730 3.245 1.190 ;
      RECT 3.805 0.730 4.065 1.190 ;
      RECT 3.855 0.730 4.015 2.480 ;
      RECT 4.315 0.730 4.575 1.190 ;
      RECT 4.825 0.730 5.085 1.190 ;
      RECT 5.645 0.730 5.905 1.190 ;
      RECT 0.105 0.810 0.405 1.110 ;
      RECT 0.925 0.810 1.225 1.110 ;
      RECT 4.805 0.810 5.105 1.110 ;
      RECT 5.625 0.810 5.925 1.110 ;
      RECT 2.460 0.855 2.750 1.065 ;
      RECT 2.525 1.420 3.415 1.580 ;
      RECT 1.455 1.950 1.715 2.110 ;
      RECT 1.505 1.950 1.665 3.150 ;
      RECT 1.965 1.950 2.225 2.110 ;
      RECT 3.805 1.950 4.065 2.110 ;
      RECT 4.315 1.950 4.575 2.110 ;
      RECT 4.365 1.950 4.525 3.150 ;
      RECT 3.665 2.320 4.015 2.480 ;
      RECT 1.965 2.800 2.225 2.960 ;
    LAYER Metal2 ;
      RECT 4.245 -0.145 4.445 3.300 ;
      RECT 1.585 0.000 1.785 3.445 ;
      RECT 2.095 0.290 2.295 1.010 ;
      RECT 3.665 0.290 3.865 1.010 ;
      RECT 0.565 0.295 0.765 1.425 ;
      RECT 5.265 0.295 5.465 1.845 ;
  END
END bitcell_rg

END LIBRARY
