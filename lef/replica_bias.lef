VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO replica_bias
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN replica_bias 0 0 ;
  SIZE 5.010 BY 9.650 ;
  SYMMETRY X Y ;
  PIN BIAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.740 5.010 2.940 ;
    END
  END BIAS
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.900 5.010 2.100 ;
    END
  END CLK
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
        RECT 0.000 9.500 5.010 9.800 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.180 0.150 0.340 5.170 ;
      RECT 2.580 0.150 2.740 0.910 ;
      RECT 2.530 0.550 2.790 0.910 ;
      RECT 3.040 0.550 3.300 0.910 ;
      RECT 3.090 0.550 3.250 1.355 ;
      RECT 3.025 1.145 3.315 1.355 ;
      RECT 2.785 1.170 3.315 1.330 ;
      RECT 0.180 2.910 2.720 3.070 ;
      RECT 2.560 2.910 2.720 5.170 ;
      RECT 0.130 3.310 0.390 5.170 ;
      RECT 2.510 3.310 2.770 5.170 ;
      RECT 3.025 5.405 3.315 5.615 ;
      RECT 2.170 5.430 3.315 5.590 ;
      RECT 3.025 5.915 3.315 6.125 ;
      RECT 0.685 5.940 3.315 6.100 ;
      RECT 0.685 5.940 0.845 8.540 ;
      RECT 1.705 5.940 1.865 8.540 ;
      RECT 0.125 6.280 0.385 8.540 ;
      RECT 0.175 6.280 0.335 9.500 ;
      RECT 0.635 6.280 0.895 8.540 ;
      RECT 1.145 6.280 1.405 8.540 ;
      RECT 1.195 6.280 1.355 9.500 ;
      RECT 1.655 6.280 1.915 8.540 ;
      RECT 2.165 6.280 2.425 8.540 ;
      RECT 2.215 6.280 2.375 9.500 ;
    LAYER Metal2 ;
      RECT 1.075 -0.145 1.275 9.650 ;
      RECT 3.730 0.000 3.930 9.795 ;
      RECT 3.070 1.105 3.270 6.165 ;
  END
END replica_bias

END LIBRARY
