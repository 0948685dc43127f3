VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO column_partitioned
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN column_partitioned 0 0 ;
  SIZE 13.670 BY 315.830 ;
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
        RECT 6.325 244.680 6.525 247.980 ;
    END
  END DIN
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.835 14.830 13.670 15.030 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.835 32.730 13.670 32.930 ;
    END
  END Q1
  PIN SEL0_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 51.020 2.095 51.220 ;
    END
  END SEL0_0
  PIN SEL0_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 56.740 2.095 56.940 ;
    END
  END SEL0_1
  PIN SEL0_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 84.020 2.095 84.220 ;
    END
  END SEL0_10
  PIN SEL0_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 89.740 2.095 89.940 ;
    END
  END SEL0_11
  PIN SEL0_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 90.620 2.095 90.820 ;
    END
  END SEL0_12
  PIN SEL0_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 96.340 2.095 96.540 ;
    END
  END SEL0_13
  PIN SEL0_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 97.220 2.095 97.420 ;
    END
  END SEL0_14
  PIN SEL0_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 102.940 2.095 103.140 ;
    END
  END SEL0_15
  PIN SEL0_16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 156.190 2.095 156.390 ;
    END
  END SEL0_16
  PIN SEL0_17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 150.470 2.095 150.670 ;
    END
  END SEL0_17
  PIN SEL0_18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 149.590 2.095 149.790 ;
    END
  END SEL0_18
  PIN SEL0_19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 143.870 2.095 144.070 ;
    END
  END SEL0_19
  PIN SEL0_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 57.620 2.095 57.820 ;
    END
  END SEL0_2
  PIN SEL0_20
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 142.990 2.095 143.190 ;
    END
  END SEL0_20
  PIN SEL0_21
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 137.270 2.095 137.470 ;
    END
  END SEL0_21
  PIN SEL0_22
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 136.390 2.095 136.590 ;
    END
  END SEL0_22
  PIN SEL0_23
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 130.670 2.095 130.870 ;
    END
  END SEL0_23
  PIN SEL0_24
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 129.790 2.095 129.990 ;
    END
  END SEL0_24
  PIN SEL0_25
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 124.070 2.095 124.270 ;
    END
  END SEL0_25
  PIN SEL0_26
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 123.190 2.095 123.390 ;
    END
  END SEL0_26
  PIN SEL0_27
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 117.470 2.095 117.670 ;
    END
  END SEL0_27
  PIN SEL0_28
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 116.590 2.095 116.790 ;
    END
  END SEL0_28
  PIN SEL0_29
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 110.870 2.095 111.070 ;
    END
  END SEL0_29
  PIN SEL0_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 63.340 2.095 63.540 ;
    END
  END SEL0_3
  PIN SEL0_30
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 109.990 2.095 110.190 ;
    END
  END SEL0_30
  PIN SEL0_31
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 104.270 2.095 104.470 ;
    END
  END SEL0_31
  PIN SEL0_32
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 191.770 2.095 191.970 ;
    END
  END SEL0_32
  PIN SEL0_33
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 197.490 2.095 197.690 ;
    END
  END SEL0_33
  PIN SEL0_34
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 198.370 2.095 198.570 ;
    END
  END SEL0_34
  PIN SEL0_35
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 204.090 2.095 204.290 ;
    END
  END SEL0_35
  PIN SEL0_36
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 204.970 2.095 205.170 ;
    END
  END SEL0_36
  PIN SEL0_37
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 210.690 2.095 210.890 ;
    END
  END SEL0_37
  PIN SEL0_38
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 211.570 2.095 211.770 ;
    END
  END SEL0_38
  PIN SEL0_39
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 217.290 2.095 217.490 ;
    END
  END SEL0_39
  PIN SEL0_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 64.220 2.095 64.420 ;
    END
  END SEL0_4
  PIN SEL0_40
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 218.170 2.095 218.370 ;
    END
  END SEL0_40
  PIN SEL0_41
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 223.890 2.095 224.090 ;
    END
  END SEL0_41
  PIN SEL0_42
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 224.770 2.095 224.970 ;
    END
  END SEL0_42
  PIN SEL0_43
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 230.490 2.095 230.690 ;
    END
  END SEL0_43
  PIN SEL0_44
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 231.370 2.095 231.570 ;
    END
  END SEL0_44
  PIN SEL0_45
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 237.090 2.095 237.290 ;
    END
  END SEL0_45
  PIN SEL0_46
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 237.970 2.095 238.170 ;
    END
  END SEL0_46
  PIN SEL0_47
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 243.690 2.095 243.890 ;
    END
  END SEL0_47
  PIN SEL0_48
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 296.940 2.095 297.140 ;
    END
  END SEL0_48
  PIN SEL0_49
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 291.220 2.095 291.420 ;
    END
  END SEL0_49
  PIN SEL0_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 69.940 2.095 70.140 ;
    END
  END SEL0_5
  PIN SEL0_50
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 290.340 2.095 290.540 ;
    END
  END SEL0_50
  PIN SEL0_51
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 284.620 2.095 284.820 ;
    END
  END SEL0_51
  PIN SEL0_52
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 283.740 2.095 283.940 ;
    END
  END SEL0_52
  PIN SEL0_53
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 278.020 2.095 278.220 ;
    END
  END SEL0_53
  PIN SEL0_54
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 277.140 2.095 277.340 ;
    END
  END SEL0_54
  PIN SEL0_55
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 271.420 2.095 271.620 ;
    END
  END SEL0_55
  PIN SEL0_56
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 270.540 2.095 270.740 ;
    END
  END SEL0_56
  PIN SEL0_57
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 264.820 2.095 265.020 ;
    END
  END SEL0_57
  PIN SEL0_58
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 263.940 2.095 264.140 ;
    END
  END SEL0_58
  PIN SEL0_59
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 258.220 2.095 258.420 ;
    END
  END SEL0_59
  PIN SEL0_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 70.820 2.095 71.020 ;
    END
  END SEL0_6
  PIN SEL0_60
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 257.340 2.095 257.540 ;
    END
  END SEL0_60
  PIN SEL0_61
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 251.620 2.095 251.820 ;
    END
  END SEL0_61
  PIN SEL0_62
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 250.740 2.095 250.940 ;
    END
  END SEL0_62
  PIN SEL0_63
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 245.020 2.095 245.220 ;
    END
  END SEL0_63
  PIN SEL0_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 76.540 2.095 76.740 ;
    END
  END SEL0_7
  PIN SEL0_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 77.420 2.095 77.620 ;
    END
  END SEL0_8
  PIN SEL0_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 83.140 2.095 83.340 ;
    END
  END SEL0_9
  PIN SEL1_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 51.020 13.670 51.220 ;
    END
  END SEL1_0
  PIN SEL1_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 56.740 13.670 56.940 ;
    END
  END SEL1_1
  PIN SEL1_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 84.020 13.670 84.220 ;
    END
  END SEL1_10
  PIN SEL1_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 89.740 13.670 89.940 ;
    END
  END SEL1_11
  PIN SEL1_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 90.620 13.670 90.820 ;
    END
  END SEL1_12
  PIN SEL1_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 96.340 13.670 96.540 ;
    END
  END SEL1_13
  PIN SEL1_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 97.220 13.670 97.420 ;
    END
  END SEL1_14
  PIN SEL1_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 102.940 13.670 103.140 ;
    END
  END SEL1_15
  PIN SEL1_16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 156.190 13.670 156.390 ;
    END
  END SEL1_16
  PIN SEL1_17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 150.470 13.670 150.670 ;
    END
  END SEL1_17
  PIN SEL1_18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 149.590 13.670 149.790 ;
    END
  END SEL1_18
  PIN SEL1_19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 143.870 13.670 144.070 ;
    END
  END SEL1_19
  PIN SEL1_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 57.620 13.670 57.820 ;
    END
  END SEL1_2
  PIN SEL1_20
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 142.990 13.670 143.190 ;
    END
  END SEL1_20
  PIN SEL1_21
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 137.270 13.670 137.470 ;
    END
  END SEL1_21
  PIN SEL1_22
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 136.390 13.670 136.590 ;
    END
  END SEL1_22
  PIN SEL1_23
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 130.670 13.670 130.870 ;
    END
  END SEL1_23
  PIN SEL1_24
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 129.790 13.670 129.990 ;
    END
  END SEL1_24
  PIN SEL1_25
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 124.070 13.670 124.270 ;
    END
  END SEL1_25
  PIN SEL1_26
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 123.190 13.670 123.390 ;
    END
  END SEL1_26
  PIN SEL1_27
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 117.470 13.670 117.670 ;
    END
  END SEL1_27
  PIN SEL1_28
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 116.590 13.670 116.790 ;
    END
  END SEL1_28
  PIN SEL1_29
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 110.870 13.670 111.070 ;
    END
  END SEL1_29
  PIN SEL1_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 63.340 13.670 63.540 ;
    END
  END SEL1_3
  PIN SEL1_30
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 109.990 13.670 110.190 ;
    END
  END SEL1_30
  PIN SEL1_31
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 104.270 13.670 104.470 ;
    END
  END SEL1_31
  PIN SEL1_32
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 191.770 13.670 191.970 ;
    END
  END SEL1_32
  PIN SEL1_33
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 197.490 13.670 197.690 ;
    END
  END SEL1_33
  PIN SEL1_34
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 198.370 13.670 198.570 ;
    END
  END SEL1_34
  PIN SEL1_35
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 204.090 13.670 204.290 ;
    END
  END SEL1_35
  PIN SEL1_36
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 204.970 13.670 205.170 ;
    END
  END SEL1_36
  PIN SEL1_37
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 210.690 13.670 210.890 ;
    END
  END SEL1_37
  PIN SEL1_38
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 211.570 13.670 211.770 ;
    END
  END SEL1_38
  PIN SEL1_39
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 217.290 13.670 217.490 ;
    END
  END SEL1_39
  PIN SEL1_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 64.220 13.670 64.420 ;
    END
  END SEL1_4
  PIN SEL1_40
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 218.170 13.670 218.370 ;
    END
  END SEL1_40
  PIN SEL1_41
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 223.890 13.670 224.090 ;
    END
  END SEL1_41
  PIN SEL1_42
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 224.770 13.670 224.970 ;
    END
  END SEL1_42
  PIN SEL1_43
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 230.490 13.670 230.690 ;
    END
  END SEL1_43
  PIN SEL1_44
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 231.370 13.670 231.570 ;
    END
  END SEL1_44
  PIN SEL1_45
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 237.090 13.670 237.290 ;
    END
  END SEL1_45
  PIN SEL1_46
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 237.970 13.670 238.170 ;
    END
  END SEL1_46
  PIN SEL1_47
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 243.690 13.670 243.890 ;
    END
  END SEL1_47
  PIN SEL1_48
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 296.940 13.670 297.140 ;
    END
  END SEL1_48
  PIN SEL1_49
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 291.220 13.670 291.420 ;
    END
  END SEL1_49
  PIN SEL1_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 69.940 13.670 70.140 ;
    END
  END SEL1_5
  PIN SEL1_50
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 290.340 13.670 290.540 ;
    END
  END SEL1_50
  PIN SEL1_51
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 284.620 13.670 284.820 ;
    END
  END SEL1_51
  PIN SEL1_52
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 283.740 13.670 283.940 ;
    END
  END SEL1_52
  PIN SEL1_53
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 278.020 13.670 278.220 ;
    END
  END SEL1_53
  PIN SEL1_54
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 277.140 13.670 277.340 ;
    END
  END SEL1_54
  PIN SEL1_55
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 271.420 13.670 271.620 ;
    END
  END SEL1_55
  PIN SEL1_56
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 270.540 13.670 270.740 ;
    END
  END SEL1_56
  PIN SEL1_57
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 264.820 13.670 265.020 ;
    END
  END SEL1_57
  PIN SEL1_58
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 263.940 13.670 264.140 ;
    END
  END SEL1_58
  PIN SEL1_59
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 258.220 13.670 258.420 ;
    END
  END SEL1_59
  PIN SEL1_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 70.820 13.670 71.020 ;
    END
  END SEL1_6
  PIN SEL1_60
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 257.340 13.670 257.540 ;
    END
  END SEL1_60
  PIN SEL1_61
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 251.620 13.670 251.820 ;
    END
  END SEL1_61
  PIN SEL1_62
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 250.740 13.670 250.940 ;
    END
  END SEL1_62
  PIN SEL1_63
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 245.020 13.670 245.220 ;
    END
  END SEL1_63
  PIN SEL1_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 76.540 13.670 76.740 ;
    END
  END SEL1_7
  PIN SEL1_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 77.420 13.670 77.620 ;
    END
  END SEL1_8
  PIN SEL1_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 83.140 13.670 83.340 ;
    END
  END SEL1_9
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.330 34.180 9.340 34.480 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.330 50.530 9.340 50.830 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 13.670 34.180 ;
      RECT 0.000 0.000 4.330 315.830 ;
      RECT 9.340 0.000 13.670 315.830 ;
      RECT 0.000 34.480 13.670 50.530 ;
      RECT 0.000 50.830 13.670 315.830 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 13.670 244.680 ;
      RECT 0.000 0.000 6.325 315.830 ;
      RECT 6.525 0.000 13.670 315.830 ;
      RECT 0.000 247.980 13.670 315.830 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 13.670 14.330 ;
      RECT 5.305 0.000 13.670 14.830 ;
      RECT 0.000 14.530 6.835 51.020 ;
      RECT 0.000 15.030 13.670 32.730 ;
      RECT 0.000 32.930 13.670 51.020 ;
      RECT 2.095 32.930 11.575 315.830 ;
      RECT 0.000 51.220 13.670 56.740 ;
      RECT 0.000 56.940 13.670 57.620 ;
      RECT 0.000 57.820 13.670 63.340 ;
      RECT 0.000 63.540 13.670 64.220 ;
      RECT 0.000 64.420 13.670 69.940 ;
      RECT 0.000 70.140 13.670 70.820 ;
      RECT 0.000 71.020 13.670 76.540 ;
      RECT 0.000 76.740 13.670 77.420 ;
      RECT 0.000 77.620 13.670 83.140 ;
      RECT 0.000 83.340 13.670 84.020 ;
      RECT 0.000 84.220 13.670 89.740 ;
      RECT 0.000 89.940 13.670 90.620 ;
      RECT 0.000 90.820 13.670 96.340 ;
      RECT 0.000 96.540 13.670 97.220 ;
      RECT 0.000 97.420 13.670 102.940 ;
      RECT 0.000 103.140 13.670 104.270 ;
      RECT 0.000 104.470 13.670 109.990 ;
      RECT 0.000 110.190 13.670 110.870 ;
      RECT 0.000 111.070 13.670 116.590 ;
      RECT 0.000 116.790 13.670 117.470 ;
      RECT 0.000 117.670 13.670 123.190 ;
      RECT 0.000 123.390 13.670 124.070 ;
      RECT 0.000 124.270 13.670 129.790 ;
      RECT 0.000 129.990 13.670 130.670 ;
      RECT 0.000 130.870 13.670 136.390 ;
      RECT 0.000 136.590 13.670 137.270 ;
      RECT 0.000 137.470 13.670 142.990 ;
      RECT 0.000 143.190 13.670 143.870 ;
      RECT 0.000 144.070 13.670 149.590 ;
      RECT 0.000 149.790 13.670 150.470 ;
      RECT 0.000 150.670 13.670 156.190 ;
      RECT 0.000 156.390 13.670 191.770 ;
      RECT 0.000 191.970 13.670 197.490 ;
      RECT 0.000 197.690 13.670 198.370 ;
      RECT 0.000 198.570 13.670 204.090 ;
      RECT 0.000 204.290 13.670 204.970 ;
      RECT 0.000 205.170 13.670 210.690 ;
      RECT 0.000 210.890 13.670 211.570 ;
      RECT 0.000 211.770 13.670 217.290 ;
      RECT 0.000 217.490 13.670 218.170 ;
      RECT 0.000 218.370 13.670 223.890 ;
      RECT 0.000 224.090 13.670 224.770 ;
      RECT 0.000 224.970 13.670 230.490 ;
      RECT 0.000 230.690 13.670 231.370 ;
      RECT 0.000 231.570 13.670 237.090 ;
      RECT 0.000 237.290 13.670 237.970 ;
      RECT 0.000 238.170 13.670 243.690 ;
      RECT 0.000 243.890 13.670 245.020 ;
      RECT 0.000 245.220 13.670 250.740 ;
      RECT 0.000 250.940 13.670 251.620 ;
      RECT 0.000 251.820 13.670 257.340 ;
      RECT 0.000 257.540 13.670 258.220 ;
      RECT 0.000 258.420 13.670 263.940 ;
      RECT 0.000 264.140 13.670 264.820 ;
      RECT 0.000 265.020 13.670 270.540 ;
      RECT 0.000 270.740 13.670 271.420 ;
      RECT 0.000 271.620 13.670 277.140 ;
      RECT 0.000 277.340 13.670 278.020 ;
      RECT 0.000 278.220 13.670 283.740 ;
      RECT 0.000 283.940 13.670 284.620 ;
      RECT 0.000 284.820 13.670 290.340 ;
      RECT 0.000 290.540 13.670 291.220 ;
      RECT 0.000 291.420 13.670 296.940 ;
      RECT 0.000 297.140 13.670 315.830 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 13.670 315.830 ;
  END
END column_partitioned

END LIBRARY
