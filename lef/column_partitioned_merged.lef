VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO column_partitioned_merged
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN column_partitioned_merged 0 0 ;
  SIZE 13.670 BY 276.050 ;
  SYMMETRY X Y ;
  PIN CLKIN
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 14.330 5.305 14.530 ;
    END
  END CLKIN
  PIN DIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.325 213.900 6.525 217.200 ;
    END
  END DIN
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.230 14.830 13.670 15.030 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.440 28.950 13.670 29.150 ;
    END
  END Q1
  PIN SEL0_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 38.240 2.095 38.440 ;
    END
  END SEL0_0
  PIN SEL0_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 43.960 2.095 44.160 ;
    END
  END SEL0_1
  PIN SEL0_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 71.240 2.095 71.440 ;
    END
  END SEL0_10
  PIN SEL0_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 76.960 2.095 77.160 ;
    END
  END SEL0_11
  PIN SEL0_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 77.840 2.095 78.040 ;
    END
  END SEL0_12
  PIN SEL0_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 83.560 2.095 83.760 ;
    END
  END SEL0_13
  PIN SEL0_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 84.440 2.095 84.640 ;
    END
  END SEL0_14
  PIN SEL0_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 90.160 2.095 90.360 ;
    END
  END SEL0_15
  PIN SEL0_16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 143.410 2.095 143.610 ;
    END
  END SEL0_16
  PIN SEL0_17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 137.690 2.095 137.890 ;
    END
  END SEL0_17
  PIN SEL0_18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 136.810 2.095 137.010 ;
    END
  END SEL0_18
  PIN SEL0_19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 131.090 2.095 131.290 ;
    END
  END SEL0_19
  PIN SEL0_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 44.840 2.095 45.040 ;
    END
  END SEL0_2
  PIN SEL0_20
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 130.210 2.095 130.410 ;
    END
  END SEL0_20
  PIN SEL0_21
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 124.490 2.095 124.690 ;
    END
  END SEL0_21
  PIN SEL0_22
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 123.610 2.095 123.810 ;
    END
  END SEL0_22
  PIN SEL0_23
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 117.890 2.095 118.090 ;
    END
  END SEL0_23
  PIN SEL0_24
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 117.010 2.095 117.210 ;
    END
  END SEL0_24
  PIN SEL0_25
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 111.290 2.095 111.490 ;
    END
  END SEL0_25
  PIN SEL0_26
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 110.410 2.095 110.610 ;
    END
  END SEL0_26
  PIN SEL0_27
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 104.690 2.095 104.890 ;
    END
  END SEL0_27
  PIN SEL0_28
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 103.810 2.095 104.010 ;
    END
  END SEL0_28
  PIN SEL0_29
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 98.090 2.095 98.290 ;
    END
  END SEL0_29
  PIN SEL0_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.560 2.095 50.760 ;
    END
  END SEL0_3
  PIN SEL0_30
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 97.210 2.095 97.410 ;
    END
  END SEL0_30
  PIN SEL0_31
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 91.490 2.095 91.690 ;
    END
  END SEL0_31
  PIN SEL0_32
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.990 2.095 161.190 ;
    END
  END SEL0_32
  PIN SEL0_33
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 166.710 2.095 166.910 ;
    END
  END SEL0_33
  PIN SEL0_34
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 167.590 2.095 167.790 ;
    END
  END SEL0_34
  PIN SEL0_35
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 173.310 2.095 173.510 ;
    END
  END SEL0_35
  PIN SEL0_36
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 174.190 2.095 174.390 ;
    END
  END SEL0_36
  PIN SEL0_37
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 179.910 2.095 180.110 ;
    END
  END SEL0_37
  PIN SEL0_38
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 180.790 2.095 180.990 ;
    END
  END SEL0_38
  PIN SEL0_39
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 186.510 2.095 186.710 ;
    END
  END SEL0_39
  PIN SEL0_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 51.440 2.095 51.640 ;
    END
  END SEL0_4
  PIN SEL0_40
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 187.390 2.095 187.590 ;
    END
  END SEL0_40
  PIN SEL0_41
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 193.110 2.095 193.310 ;
    END
  END SEL0_41
  PIN SEL0_42
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 193.990 2.095 194.190 ;
    END
  END SEL0_42
  PIN SEL0_43
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 199.710 2.095 199.910 ;
    END
  END SEL0_43
  PIN SEL0_44
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 200.590 2.095 200.790 ;
    END
  END SEL0_44
  PIN SEL0_45
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 206.310 2.095 206.510 ;
    END
  END SEL0_45
  PIN SEL0_46
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 207.190 2.095 207.390 ;
    END
  END SEL0_46
  PIN SEL0_47
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 212.910 2.095 213.110 ;
    END
  END SEL0_47
  PIN SEL0_48
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 266.160 2.095 266.360 ;
    END
  END SEL0_48
  PIN SEL0_49
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 260.440 2.095 260.640 ;
    END
  END SEL0_49
  PIN SEL0_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 57.160 2.095 57.360 ;
    END
  END SEL0_5
  PIN SEL0_50
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 259.560 2.095 259.760 ;
    END
  END SEL0_50
  PIN SEL0_51
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 253.840 2.095 254.040 ;
    END
  END SEL0_51
  PIN SEL0_52
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 252.960 2.095 253.160 ;
    END
  END SEL0_52
  PIN SEL0_53
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 247.240 2.095 247.440 ;
    END
  END SEL0_53
  PIN SEL0_54
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 246.360 2.095 246.560 ;
    END
  END SEL0_54
  PIN SEL0_55
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 240.640 2.095 240.840 ;
    END
  END SEL0_55
  PIN SEL0_56
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 239.760 2.095 239.960 ;
    END
  END SEL0_56
  PIN SEL0_57
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 234.040 2.095 234.240 ;
    END
  END SEL0_57
  PIN SEL0_58
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 233.160 2.095 233.360 ;
    END
  END SEL0_58
  PIN SEL0_59
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 227.440 2.095 227.640 ;
    END
  END SEL0_59
  PIN SEL0_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 58.040 2.095 58.240 ;
    END
  END SEL0_6
  PIN SEL0_60
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 226.560 2.095 226.760 ;
    END
  END SEL0_60
  PIN SEL0_61
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 220.840 2.095 221.040 ;
    END
  END SEL0_61
  PIN SEL0_62
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 219.960 2.095 220.160 ;
    END
  END SEL0_62
  PIN SEL0_63
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 214.240 2.095 214.440 ;
    END
  END SEL0_63
  PIN SEL0_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 63.760 2.095 63.960 ;
    END
  END SEL0_7
  PIN SEL0_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 64.640 2.095 64.840 ;
    END
  END SEL0_8
  PIN SEL0_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 70.360 2.095 70.560 ;
    END
  END SEL0_9
  PIN SEL1_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 38.240 13.670 38.440 ;
    END
  END SEL1_0
  PIN SEL1_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 43.960 13.670 44.160 ;
    END
  END SEL1_1
  PIN SEL1_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 71.240 13.670 71.440 ;
    END
  END SEL1_10
  PIN SEL1_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 76.960 13.670 77.160 ;
    END
  END SEL1_11
  PIN SEL1_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 77.840 13.670 78.040 ;
    END
  END SEL1_12
  PIN SEL1_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 83.560 13.670 83.760 ;
    END
  END SEL1_13
  PIN SEL1_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 84.440 13.670 84.640 ;
    END
  END SEL1_14
  PIN SEL1_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 90.160 13.670 90.360 ;
    END
  END SEL1_15
  PIN SEL1_16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 143.410 13.670 143.610 ;
    END
  END SEL1_16
  PIN SEL1_17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 137.690 13.670 137.890 ;
    END
  END SEL1_17
  PIN SEL1_18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 136.810 13.670 137.010 ;
    END
  END SEL1_18
  PIN SEL1_19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 131.090 13.670 131.290 ;
    END
  END SEL1_19
  PIN SEL1_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 44.840 13.670 45.040 ;
    END
  END SEL1_2
  PIN SEL1_20
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 130.210 13.670 130.410 ;
    END
  END SEL1_20
  PIN SEL1_21
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 124.490 13.670 124.690 ;
    END
  END SEL1_21
  PIN SEL1_22
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 123.610 13.670 123.810 ;
    END
  END SEL1_22
  PIN SEL1_23
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 117.890 13.670 118.090 ;
    END
  END SEL1_23
  PIN SEL1_24
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 117.010 13.670 117.210 ;
    END
  END SEL1_24
  PIN SEL1_25
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 111.290 13.670 111.490 ;
    END
  END SEL1_25
  PIN SEL1_26
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 110.410 13.670 110.610 ;
    END
  END SEL1_26
  PIN SEL1_27
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 104.690 13.670 104.890 ;
    END
  END SEL1_27
  PIN SEL1_28
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 103.810 13.670 104.010 ;
    END
  END SEL1_28
  PIN SEL1_29
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 98.090 13.670 98.290 ;
    END
  END SEL1_29
  PIN SEL1_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 50.560 13.670 50.760 ;
    END
  END SEL1_3
  PIN SEL1_30
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 97.210 13.670 97.410 ;
    END
  END SEL1_30
  PIN SEL1_31
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 91.490 13.670 91.690 ;
    END
  END SEL1_31
  PIN SEL1_32
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 160.990 13.670 161.190 ;
    END
  END SEL1_32
  PIN SEL1_33
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 166.710 13.670 166.910 ;
    END
  END SEL1_33
  PIN SEL1_34
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 167.590 13.670 167.790 ;
    END
  END SEL1_34
  PIN SEL1_35
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 173.310 13.670 173.510 ;
    END
  END SEL1_35
  PIN SEL1_36
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 174.190 13.670 174.390 ;
    END
  END SEL1_36
  PIN SEL1_37
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 179.910 13.670 180.110 ;
    END
  END SEL1_37
  PIN SEL1_38
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 180.790 13.670 180.990 ;
    END
  END SEL1_38
  PIN SEL1_39
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 186.510 13.670 186.710 ;
    END
  END SEL1_39
  PIN SEL1_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 51.440 13.670 51.640 ;
    END
  END SEL1_4
  PIN SEL1_40
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 187.390 13.670 187.590 ;
    END
  END SEL1_40
  PIN SEL1_41
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 193.110 13.670 193.310 ;
    END
  END SEL1_41
  PIN SEL1_42
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 193.990 13.670 194.190 ;
    END
  END SEL1_42
  PIN SEL1_43
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 199.710 13.670 199.910 ;
    END
  END SEL1_43
  PIN SEL1_44
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 200.590 13.670 200.790 ;
    END
  END SEL1_44
  PIN SEL1_45
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 206.310 13.670 206.510 ;
    END
  END SEL1_45
  PIN SEL1_46
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 207.190 13.670 207.390 ;
    END
  END SEL1_46
  PIN SEL1_47
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 212.910 13.670 213.110 ;
    END
  END SEL1_47
  PIN SEL1_48
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 266.160 13.670 266.360 ;
    END
  END SEL1_48
  PIN SEL1_49
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 260.440 13.670 260.640 ;
    END
  END SEL1_49
  PIN SEL1_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 57.160 13.670 57.360 ;
    END
  END SEL1_5
  PIN SEL1_50
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 259.560 13.670 259.760 ;
    END
  END SEL1_50
  PIN SEL1_51
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 253.840 13.670 254.040 ;
    END
  END SEL1_51
  PIN SEL1_52
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 252.960 13.670 253.160 ;
    END
  END SEL1_52
  PIN SEL1_53
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 247.240 13.670 247.440 ;
    END
  END SEL1_53
  PIN SEL1_54
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 246.360 13.670 246.560 ;
    END
  END SEL1_54
  PIN SEL1_55
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 240.640 13.670 240.840 ;
    END
  END SEL1_55
  PIN SEL1_56
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 239.760 13.670 239.960 ;
    END
  END SEL1_56
  PIN SEL1_57
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 234.040 13.670 234.240 ;
    END
  END SEL1_57
  PIN SEL1_58
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 233.160 13.670 233.360 ;
    END
  END SEL1_58
  PIN SEL1_59
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 227.440 13.670 227.640 ;
    END
  END SEL1_59
  PIN SEL1_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 58.040 13.670 58.240 ;
    END
  END SEL1_6
  PIN SEL1_60
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 226.560 13.670 226.760 ;
    END
  END SEL1_60
  PIN SEL1_61
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 220.840 13.670 221.040 ;
    END
  END SEL1_61
  PIN SEL1_62
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 219.960 13.670 220.160 ;
    END
  END SEL1_62
  PIN SEL1_63
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 214.240 13.670 214.440 ;
    END
  END SEL1_63
  PIN SEL1_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 63.760 13.670 63.960 ;
    END
  END SEL1_7
  PIN SEL1_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 64.640 13.670 64.840 ;
    END
  END SEL1_8
  PIN SEL1_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 70.360 13.670 70.560 ;
    END
  END SEL1_9
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.330 30.400 9.340 30.700 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.330 37.750 9.340 38.050 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 13.670 30.400 ;
      RECT 0.000 0.000 4.330 276.050 ;
      RECT 9.340 0.000 13.670 276.050 ;
      RECT 0.000 30.700 13.670 37.750 ;
      RECT 0.000 38.050 13.670 276.050 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 13.670 213.900 ;
      RECT 0.000 0.000 6.325 276.050 ;
      RECT 6.525 0.000 13.670 276.050 ;
      RECT 0.000 217.200 13.670 276.050 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 13.670 14.330 ;
      RECT 5.305 0.000 13.670 14.830 ;
      RECT 0.000 14.530 7.230 28.950 ;
      RECT 0.000 14.530 6.440 38.240 ;
      RECT 0.000 15.030 13.670 28.950 ;
      RECT 0.000 29.150 13.670 38.240 ;
      RECT 2.095 29.150 11.575 276.050 ;
      RECT 0.000 38.440 13.670 43.960 ;
      RECT 0.000 44.160 13.670 44.840 ;
      RECT 0.000 45.040 13.670 50.560 ;
      RECT 0.000 50.760 13.670 51.440 ;
      RECT 0.000 51.640 13.670 57.160 ;
      RECT 0.000 57.360 13.670 58.040 ;
      RECT 0.000 58.240 13.670 63.760 ;
      RECT 0.000 63.960 13.670 64.640 ;
      RECT 0.000 64.840 13.670 70.360 ;
      RECT 0.000 70.560 13.670 71.240 ;
      RECT 0.000 71.440 13.670 76.960 ;
      RECT 0.000 77.160 13.670 77.840 ;
      RECT 0.000 78.040 13.670 83.560 ;
      RECT 0.000 83.760 13.670 84.440 ;
      RECT 0.000 84.640 13.670 90.160 ;
      RECT 0.000 90.360 13.670 91.490 ;
      RECT 0.000 91.690 13.670 97.210 ;
      RECT 0.000 97.410 13.670 98.090 ;
      RECT 0.000 98.290 13.670 103.810 ;
      RECT 0.000 104.010 13.670 104.690 ;
      RECT 0.000 104.890 13.670 110.410 ;
      RECT 0.000 110.610 13.670 111.290 ;
      RECT 0.000 111.490 13.670 117.010 ;
      RECT 0.000 117.210 13.670 117.890 ;
      RECT 0.000 118.090 13.670 123.610 ;
      RECT 0.000 123.810 13.670 124.490 ;
      RECT 0.000 124.690 13.670 130.210 ;
      RECT 0.000 130.410 13.670 131.090 ;
      RECT 0.000 131.290 13.670 136.810 ;
      RECT 0.000 137.010 13.670 137.690 ;
      RECT 0.000 137.890 13.670 143.410 ;
      RECT 0.000 143.610 13.670 160.990 ;
      RECT 0.000 161.190 13.670 166.710 ;
      RECT 0.000 166.910 13.670 167.590 ;
      RECT 0.000 167.790 13.670 173.310 ;
      RECT 0.000 173.510 13.670 174.190 ;
      RECT 0.000 174.390 13.670 179.910 ;
      RECT 0.000 180.110 13.670 180.790 ;
      RECT 0.000 180.990 13.670 186.510 ;
      RECT 0.000 186.710 13.670 187.390 ;
      RECT 0.000 187.590 13.670 193.110 ;
      RECT 0.000 193.310 13.670 193.990 ;
      RECT 0.000 194.190 13.670 199.710 ;
      RECT 0.000 199.910 13.670 200.590 ;
      RECT 0.000 200.790 13.670 206.310 ;
      RECT 0.000 206.510 13.670 207.190 ;
      RECT 0.000 207.390 13.670 212.910 ;
      RECT 0.000 213.110 13.670 214.240 ;
      RECT 0.000 214.440 13.670 219.960 ;
      RECT 0.000 220.160 13.670 220.840 ;
      RECT 0.000 221.040 13.670 226.560 ;
      RECT 0.000 226.760 13.670 227.440 ;
      RECT 0.000 227.640 13.670 233.160 ;
      RECT 0.000 233.360 13.670 234.040 ;
      RECT 0.000 234.240 13.670 239.760 ;
      RECT 0.000 239.960 13.670 240.640 ;
      RECT 0.000 240.840 13.670 246.360 ;
      RECT 0.000 246.560 13.670 247.240 ;
      RECT 0.000 247.440 13.670 252.960 ;
      RECT 0.000 253.160 13.670 253.840 ;
      RECT 0.000 254.040 13.670 259.560 ;
      RECT 0.000 259.760 13.670 260.440 ;
      RECT 0.000 260.640 13.670 266.160 ;
      RECT 0.000 266.360 13.670 276.050 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 13.670 276.050 ;
  END
END column_partitioned_merged

END LIBRARY
