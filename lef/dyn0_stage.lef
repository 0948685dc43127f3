VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dyn0_stage
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dyn0_stage 0 0 ;
  SIZE 5.010 BY 5.560 ;
  SYMMETRY X Y ;
  PIN BIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.150 5.010 3.350 ;
    END
  END BIAS
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 4.110 5.010 4.310 ;
    END
  END CLK
  PIN DYN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.270 0.900 1.470 1.100 ;
    END
  END DYN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.800 0.000 3.000 0.200 ;
    END
  END OUT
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
        RECT 0.000 5.410 5.010 5.710 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.270 0.150 0.430 0.910 ;
      RECT 1.800 0.150 1.960 0.910 ;
      RECT 2.310 0.150 2.470 2.910 ;
      RECT 3.330 0.150 3.490 2.910 ;
      RECT 0.220 0.550 0.480 0.910 ;
      RECT 0.730 0.550 0.990 0.910 ;
      RECT 1.240 0.550 1.500 0.910 ;
      RECT 1.750 0.550 2.010 0.910 ;
      RECT 2.260 0.550 2.520 2.910 ;
      RECT 2.770 0.550 3.030 2.910 ;
      RECT 2.820 0.550 2.980 4.710 ;
      RECT 3.280 0.550 3.540 2.910 ;
      RECT 0.320 3.145 0.750 3.355 ;
      RECT 1.225 3.145 1.515 3.355 ;
      RECT 1.225 3.170 2.590 3.330 ;
      RECT 0.985 3.650 2.980 3.810 ;
      RECT 0.460 4.105 0.750 4.315 ;
      RECT 0.460 4.130 1.755 4.290 ;
      RECT 0.220 4.550 0.480 5.010 ;
      RECT 0.270 4.550 0.430 5.410 ;
      RECT 0.730 4.550 0.990 5.010 ;
      RECT 1.240 4.550 1.500 5.010 ;
      RECT 2.770 4.550 3.030 4.710 ;
      RECT 3.280 4.550 3.540 4.710 ;
      RECT 3.330 4.550 3.490 5.410 ;
    LAYER Metal2 ;
      RECT 2.800 -0.100 3.000 0.000 ;
      RECT 2.800 0.200 3.000 0.840 ;
      RECT 1.270 0.585 1.470 0.900 ;
      RECT 1.270 1.100 1.470 4.925 ;
      RECT 0.505 2.890 0.705 3.610 ;
      RECT 0.505 3.850 0.705 4.570 ;
  END
END dyn0_stage

END LIBRARY
