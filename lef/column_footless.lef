VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO column_footless
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN column_footless 0 0 ;
  SIZE 13.670 BY 270.260 ;
  SYMMETRY X Y ;
  PIN CLKIN
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 4.680 5.305 4.880 ;
    END
  END CLKIN
  PIN DIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.325 208.090 6.525 211.390 ;
    END
  END DIN
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.835 5.180 13.670 5.380 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.835 23.080 13.670 23.280 ;
    END
  END Q1
  PIN SEL0_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 32.390 2.095 32.590 ;
    END
  END SEL0_0
  PIN SEL0_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 38.110 2.095 38.310 ;
    END
  END SEL0_1
  PIN SEL0_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 65.390 2.095 65.590 ;
    END
  END SEL0_10
  PIN SEL0_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 71.110 2.095 71.310 ;
    END
  END SEL0_11
  PIN SEL0_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 71.990 2.095 72.190 ;
    END
  END SEL0_12
  PIN SEL0_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 77.710 2.095 77.910 ;
    END
  END SEL0_13
  PIN SEL0_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 78.590 2.095 78.790 ;
    END
  END SEL0_14
  PIN SEL0_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 84.310 2.095 84.510 ;
    END
  END SEL0_15
  PIN SEL0_16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 137.560 2.095 137.760 ;
    END
  END SEL0_16
  PIN SEL0_17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 131.840 2.095 132.040 ;
    END
  END SEL0_17
  PIN SEL0_18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 130.960 2.095 131.160 ;
    END
  END SEL0_18
  PIN SEL0_19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 125.240 2.095 125.440 ;
    END
  END SEL0_19
  PIN SEL0_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 38.990 2.095 39.190 ;
    END
  END SEL0_2
  PIN SEL0_20
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 124.360 2.095 124.560 ;
    END
  END SEL0_20
  PIN SEL0_21
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 118.640 2.095 118.840 ;
    END
  END SEL0_21
  PIN SEL0_22
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 117.760 2.095 117.960 ;
    END
  END SEL0_22
  PIN SEL0_23
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 112.040 2.095 112.240 ;
    END
  END SEL0_23
  PIN SEL0_24
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 111.160 2.095 111.360 ;
    END
  END SEL0_24
  PIN SEL0_25
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 105.440 2.095 105.640 ;
    END
  END SEL0_25
  PIN SEL0_26
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 104.560 2.095 104.760 ;
    END
  END SEL0_26
  PIN SEL0_27
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 98.840 2.095 99.040 ;
    END
  END SEL0_27
  PIN SEL0_28
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 97.960 2.095 98.160 ;
    END
  END SEL0_28
  PIN SEL0_29
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 92.240 2.095 92.440 ;
    END
  END SEL0_29
  PIN SEL0_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 44.710 2.095 44.910 ;
    END
  END SEL0_3
  PIN SEL0_30
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 91.360 2.095 91.560 ;
    END
  END SEL0_30
  PIN SEL0_31
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 85.640 2.095 85.840 ;
    END
  END SEL0_31
  PIN SEL0_32
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 155.180 2.095 155.380 ;
    END
  END SEL0_32
  PIN SEL0_33
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.900 2.095 161.100 ;
    END
  END SEL0_33
  PIN SEL0_34
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 161.780 2.095 161.980 ;
    END
  END SEL0_34
  PIN SEL0_35
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 167.500 2.095 167.700 ;
    END
  END SEL0_35
  PIN SEL0_36
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 168.380 2.095 168.580 ;
    END
  END SEL0_36
  PIN SEL0_37
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 174.100 2.095 174.300 ;
    END
  END SEL0_37
  PIN SEL0_38
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 174.980 2.095 175.180 ;
    END
  END SEL0_38
  PIN SEL0_39
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 180.700 2.095 180.900 ;
    END
  END SEL0_39
  PIN SEL0_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 45.590 2.095 45.790 ;
    END
  END SEL0_4
  PIN SEL0_40
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 181.580 2.095 181.780 ;
    END
  END SEL0_40
  PIN SEL0_41
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 187.300 2.095 187.500 ;
    END
  END SEL0_41
  PIN SEL0_42
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 188.180 2.095 188.380 ;
    END
  END SEL0_42
  PIN SEL0_43
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 193.900 2.095 194.100 ;
    END
  END SEL0_43
  PIN SEL0_44
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 194.780 2.095 194.980 ;
    END
  END SEL0_44
  PIN SEL0_45
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 200.500 2.095 200.700 ;
    END
  END SEL0_45
  PIN SEL0_46
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 201.380 2.095 201.580 ;
    END
  END SEL0_46
  PIN SEL0_47
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 207.100 2.095 207.300 ;
    END
  END SEL0_47
  PIN SEL0_48
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 260.350 2.095 260.550 ;
    END
  END SEL0_48
  PIN SEL0_49
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 254.630 2.095 254.830 ;
    END
  END SEL0_49
  PIN SEL0_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 51.310 2.095 51.510 ;
    END
  END SEL0_5
  PIN SEL0_50
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 253.750 2.095 253.950 ;
    END
  END SEL0_50
  PIN SEL0_51
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 248.030 2.095 248.230 ;
    END
  END SEL0_51
  PIN SEL0_52
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 247.150 2.095 247.350 ;
    END
  END SEL0_52
  PIN SEL0_53
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 241.430 2.095 241.630 ;
    END
  END SEL0_53
  PIN SEL0_54
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 240.550 2.095 240.750 ;
    END
  END SEL0_54
  PIN SEL0_55
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 234.830 2.095 235.030 ;
    END
  END SEL0_55
  PIN SEL0_56
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 233.950 2.095 234.150 ;
    END
  END SEL0_56
  PIN SEL0_57
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 228.230 2.095 228.430 ;
    END
  END SEL0_57
  PIN SEL0_58
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 227.350 2.095 227.550 ;
    END
  END SEL0_58
  PIN SEL0_59
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 221.630 2.095 221.830 ;
    END
  END SEL0_59
  PIN SEL0_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.190 2.095 52.390 ;
    END
  END SEL0_6
  PIN SEL0_60
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 220.750 2.095 220.950 ;
    END
  END SEL0_60
  PIN SEL0_61
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 215.030 2.095 215.230 ;
    END
  END SEL0_61
  PIN SEL0_62
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 214.150 2.095 214.350 ;
    END
  END SEL0_62
  PIN SEL0_63
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 208.430 2.095 208.630 ;
    END
  END SEL0_63
  PIN SEL0_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 57.910 2.095 58.110 ;
    END
  END SEL0_7
  PIN SEL0_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 58.790 2.095 58.990 ;
    END
  END SEL0_8
  PIN SEL0_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 64.510 2.095 64.710 ;
    END
  END SEL0_9
  PIN SEL1_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 32.390 13.670 32.590 ;
    END
  END SEL1_0
  PIN SEL1_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 38.110 13.670 38.310 ;
    END
  END SEL1_1
  PIN SEL1_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 65.390 13.670 65.590 ;
    END
  END SEL1_10
  PIN SEL1_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 71.110 13.670 71.310 ;
    END
  END SEL1_11
  PIN SEL1_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 71.990 13.670 72.190 ;
    END
  END SEL1_12
  PIN SEL1_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 77.710 13.670 77.910 ;
    END
  END SEL1_13
  PIN SEL1_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 78.590 13.670 78.790 ;
    END
  END SEL1_14
  PIN SEL1_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 84.310 13.670 84.510 ;
    END
  END SEL1_15
  PIN SEL1_16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 137.560 13.670 137.760 ;
    END
  END SEL1_16
  PIN SEL1_17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 131.840 13.670 132.040 ;
    END
  END SEL1_17
  PIN SEL1_18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 130.960 13.670 131.160 ;
    END
  END SEL1_18
  PIN SEL1_19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 125.240 13.670 125.440 ;
    END
  END SEL1_19
  PIN SEL1_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 38.990 13.670 39.190 ;
    END
  END SEL1_2
  PIN SEL1_20
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 124.360 13.670 124.560 ;
    END
  END SEL1_20
  PIN SEL1_21
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 118.640 13.670 118.840 ;
    END
  END SEL1_21
  PIN SEL1_22
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 117.760 13.670 117.960 ;
    END
  END SEL1_22
  PIN SEL1_23
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 112.040 13.670 112.240 ;
    END
  END SEL1_23
  PIN SEL1_24
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 111.160 13.670 111.360 ;
    END
  END SEL1_24
  PIN SEL1_25
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 105.440 13.670 105.640 ;
    END
  END SEL1_25
  PIN SEL1_26
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 104.560 13.670 104.760 ;
    END
  END SEL1_26
  PIN SEL1_27
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 98.840 13.670 99.040 ;
    END
  END SEL1_27
  PIN SEL1_28
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 97.960 13.670 98.160 ;
    END
  END SEL1_28
  PIN SEL1_29
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 92.240 13.670 92.440 ;
    END
  END SEL1_29
  PIN SEL1_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 44.710 13.670 44.910 ;
    END
  END SEL1_3
  PIN SEL1_30
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 91.360 13.670 91.560 ;
    END
  END SEL1_30
  PIN SEL1_31
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 85.640 13.670 85.840 ;
    END
  END SEL1_31
  PIN SEL1_32
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 155.180 13.670 155.380 ;
    END
  END SEL1_32
  PIN SEL1_33
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 160.900 13.670 161.100 ;
    END
  END SEL1_33
  PIN SEL1_34
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 161.780 13.670 161.980 ;
    END
  END SEL1_34
  PIN SEL1_35
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 167.500 13.670 167.700 ;
    END
  END SEL1_35
  PIN SEL1_36
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 168.380 13.670 168.580 ;
    END
  END SEL1_36
  PIN SEL1_37
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 174.100 13.670 174.300 ;
    END
  END SEL1_37
  PIN SEL1_38
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 174.980 13.670 175.180 ;
    END
  END SEL1_38
  PIN SEL1_39
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 180.700 13.670 180.900 ;
    END
  END SEL1_39
  PIN SEL1_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 45.590 13.670 45.790 ;
    END
  END SEL1_4
  PIN SEL1_40
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 181.580 13.670 181.780 ;
    END
  END SEL1_40
  PIN SEL1_41
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 187.300 13.670 187.500 ;
    END
  END SEL1_41
  PIN SEL1_42
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 188.180 13.670 188.380 ;
    END
  END SEL1_42
  PIN SEL1_43
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 193.900 13.670 194.100 ;
    END
  END SEL1_43
  PIN SEL1_44
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 194.780 13.670 194.980 ;
    END
  END SEL1_44
  PIN SEL1_45
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 200.500 13.670 200.700 ;
    END
  END SEL1_45
  PIN SEL1_46
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 201.380 13.670 201.580 ;
    END
  END SEL1_46
  PIN SEL1_47
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 207.100 13.670 207.300 ;
    END
  END SEL1_47
  PIN SEL1_48
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 260.350 13.670 260.550 ;
    END
  END SEL1_48
  PIN SEL1_49
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 254.630 13.670 254.830 ;
    END
  END SEL1_49
  PIN SEL1_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 51.310 13.670 51.510 ;
    END
  END SEL1_5
  PIN SEL1_50
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 253.750 13.670 253.950 ;
    END
  END SEL1_50
  PIN SEL1_51
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 248.030 13.670 248.230 ;
    END
  END SEL1_51
  PIN SEL1_52
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 247.150 13.670 247.350 ;
    END
  END SEL1_52
  PIN SEL1_53
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 241.430 13.670 241.630 ;
    END
  END SEL1_53
  PIN SEL1_54
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 240.550 13.670 240.750 ;
    END
  END SEL1_54
  PIN SEL1_55
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 234.830 13.670 235.030 ;
    END
  END SEL1_55
  PIN SEL1_56
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 233.950 13.670 234.150 ;
    END
  END SEL1_56
  PIN SEL1_57
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 228.230 13.670 228.430 ;
    END
  END SEL1_57
  PIN SEL1_58
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 227.350 13.670 227.550 ;
    END
  END SEL1_58
  PIN SEL1_59
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 221.630 13.670 221.830 ;
    END
  END SEL1_59
  PIN SEL1_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 52.190 13.670 52.390 ;
    END
  END SEL1_6
  PIN SEL1_60
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 220.750 13.670 220.950 ;
    END
  END SEL1_60
  PIN SEL1_61
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 215.030 13.670 215.230 ;
    END
  END SEL1_61
  PIN SEL1_62
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 214.150 13.670 214.350 ;
    END
  END SEL1_62
  PIN SEL1_63
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 208.430 13.670 208.630 ;
    END
  END SEL1_63
  PIN SEL1_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 57.910 13.670 58.110 ;
    END
  END SEL1_7
  PIN SEL1_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 58.790 13.670 58.990 ;
    END
  END SEL1_8
  PIN SEL1_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 64.510 13.670 64.710 ;
    END
  END SEL1_9
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.330 24.530 9.340 24.830 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.330 31.900 9.340 32.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 13.670 24.530 ;
      RECT 0.000 0.000 4.330 270.260 ;
      RECT 9.340 0.000 13.670 270.260 ;
      RECT 0.000 24.830 13.670 31.900 ;
      RECT 0.000 32.200 13.670 270.260 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 13.670 208.090 ;
      RECT 0.000 0.000 6.325 270.260 ;
      RECT 6.525 0.000 13.670 270.260 ;
      RECT 0.000 211.390 13.670 270.260 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 13.670 4.680 ;
      RECT 5.305 0.000 13.670 5.180 ;
      RECT 0.000 4.880 6.835 32.390 ;
      RECT 0.000 5.380 13.670 23.080 ;
      RECT 0.000 23.280 13.670 32.390 ;
      RECT 2.095 23.280 11.575 270.260 ;
      RECT 0.000 32.590 13.670 38.110 ;
      RECT 0.000 38.310 13.670 38.990 ;
      RECT 0.000 39.190 13.670 44.710 ;
      RECT 0.000 44.910 13.670 45.590 ;
      RECT 0.000 45.790 13.670 51.310 ;
      RECT 0.000 51.510 13.670 52.190 ;
      RECT 0.000 52.390 13.670 57.910 ;
      RECT 0.000 58.110 13.670 58.790 ;
      RECT 0.000 58.990 13.670 64.510 ;
      RECT 0.000 64.710 13.670 65.390 ;
      RECT 0.000 65.590 13.670 71.110 ;
      RECT 0.000 71.310 13.670 71.990 ;
      RECT 0.000 72.190 13.670 77.710 ;
      RECT 0.000 77.910 13.670 78.590 ;
      RECT 0.000 78.790 13.670 84.310 ;
      RECT 0.000 84.510 13.670 85.640 ;
      RECT 0.000 85.840 13.670 91.360 ;
      RECT 0.000 91.560 13.670 92.240 ;
      RECT 0.000 92.440 13.670 97.960 ;
      RECT 0.000 98.160 13.670 98.840 ;
      RECT 0.000 99.040 13.670 104.560 ;
      RECT 0.000 104.760 13.670 105.440 ;
      RECT 0.000 105.640 13.670 111.160 ;
      RECT 0.000 111.360 13.670 112.040 ;
      RECT 0.000 112.240 13.670 117.760 ;
      RECT 0.000 117.960 13.670 118.640 ;
      RECT 0.000 118.840 13.670 124.360 ;
      RECT 0.000 124.560 13.670 125.240 ;
      RECT 0.000 125.440 13.670 130.960 ;
      RECT 0.000 131.160 13.670 131.840 ;
      RECT 0.000 132.040 13.670 137.560 ;
      RECT 0.000 137.760 13.670 155.180 ;
      RECT 0.000 155.380 13.670 160.900 ;
      RECT 0.000 161.100 13.670 161.780 ;
      RECT 0.000 161.980 13.670 167.500 ;
      RECT 0.000 167.700 13.670 168.380 ;
      RECT 0.000 168.580 13.670 174.100 ;
      RECT 0.000 174.300 13.670 174.980 ;
      RECT 0.000 175.180 13.670 180.700 ;
      RECT 0.000 180.900 13.670 181.580 ;
      RECT 0.000 181.780 13.670 187.300 ;
      RECT 0.000 187.500 13.670 188.180 ;
      RECT 0.000 188.380 13.670 193.900 ;
      RECT 0.000 194.100 13.670 194.780 ;
      RECT 0.000 194.980 13.670 200.500 ;
      RECT 0.000 200.700 13.670 201.380 ;
      RECT 0.000 201.580 13.670 207.100 ;
      RECT 0.000 207.300 13.670 208.430 ;
      RECT 0.000 208.630 13.670 214.150 ;
      RECT 0.000 214.350 13.670 215.030 ;
      RECT 0.000 215.230 13.670 220.750 ;
      RECT 0.000 220.950 13.670 221.630 ;
      RECT 0.000 221.830 13.670 227.350 ;
      RECT 0.000 227.550 13.670 228.230 ;
      RECT 0.000 228.430 13.670 233.950 ;
      RECT 0.000 234.150 13.670 234.830 ;
      RECT 0.000 235.030 13.670 240.550 ;
      RECT 0.000 240.750 13.670 241.430 ;
      RECT 0.000 241.630 13.670 247.150 ;
      RECT 0.000 247.350 13.670 248.030 ;
      RECT 0.000 248.230 13.670 253.750 ;
      RECT 0.000 253.950 13.670 254.630 ;
      RECT 0.000 254.830 13.670 260.350 ;
      RECT 0.000 260.550 13.670 270.260 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 13.670 270.260 ;
  END
END column_footless

END LIBRARY
