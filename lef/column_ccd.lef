VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO column_ccd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN column_ccd 0 0 ;
  SIZE 13.670 BY 275.980 ;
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
        RECT 6.325 212.380 6.525 215.680 ;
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
        RECT 0.000 33.820 2.095 34.020 ;
    END
  END SEL0_0
  PIN SEL0_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 39.540 2.095 39.740 ;
    END
  END SEL0_1
  PIN SEL0_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.820 2.095 67.020 ;
    END
  END SEL0_10
  PIN SEL0_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 72.540 2.095 72.740 ;
    END
  END SEL0_11
  PIN SEL0_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 73.420 2.095 73.620 ;
    END
  END SEL0_12
  PIN SEL0_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 79.140 2.095 79.340 ;
    END
  END SEL0_13
  PIN SEL0_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 80.020 2.095 80.220 ;
    END
  END SEL0_14
  PIN SEL0_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 85.740 2.095 85.940 ;
    END
  END SEL0_15
  PIN SEL0_16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 138.990 2.095 139.190 ;
    END
  END SEL0_16
  PIN SEL0_17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 133.270 2.095 133.470 ;
    END
  END SEL0_17
  PIN SEL0_18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 132.390 2.095 132.590 ;
    END
  END SEL0_18
  PIN SEL0_19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 126.670 2.095 126.870 ;
    END
  END SEL0_19
  PIN SEL0_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 40.420 2.095 40.620 ;
    END
  END SEL0_2
  PIN SEL0_20
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 125.790 2.095 125.990 ;
    END
  END SEL0_20
  PIN SEL0_21
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 120.070 2.095 120.270 ;
    END
  END SEL0_21
  PIN SEL0_22
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 119.190 2.095 119.390 ;
    END
  END SEL0_22
  PIN SEL0_23
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 113.470 2.095 113.670 ;
    END
  END SEL0_23
  PIN SEL0_24
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 112.590 2.095 112.790 ;
    END
  END SEL0_24
  PIN SEL0_25
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 106.870 2.095 107.070 ;
    END
  END SEL0_25
  PIN SEL0_26
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 105.990 2.095 106.190 ;
    END
  END SEL0_26
  PIN SEL0_27
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 100.270 2.095 100.470 ;
    END
  END SEL0_27
  PIN SEL0_28
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 99.390 2.095 99.590 ;
    END
  END SEL0_28
  PIN SEL0_29
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 93.670 2.095 93.870 ;
    END
  END SEL0_29
  PIN SEL0_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.140 2.095 46.340 ;
    END
  END SEL0_3
  PIN SEL0_30
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 92.790 2.095 92.990 ;
    END
  END SEL0_30
  PIN SEL0_31
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 87.070 2.095 87.270 ;
    END
  END SEL0_31
  PIN SEL0_32
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 159.470 2.095 159.670 ;
    END
  END SEL0_32
  PIN SEL0_33
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 165.190 2.095 165.390 ;
    END
  END SEL0_33
  PIN SEL0_34
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 166.070 2.095 166.270 ;
    END
  END SEL0_34
  PIN SEL0_35
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 171.790 2.095 171.990 ;
    END
  END SEL0_35
  PIN SEL0_36
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 172.670 2.095 172.870 ;
    END
  END SEL0_36
  PIN SEL0_37
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 178.390 2.095 178.590 ;
    END
  END SEL0_37
  PIN SEL0_38
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 179.270 2.095 179.470 ;
    END
  END SEL0_38
  PIN SEL0_39
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 184.990 2.095 185.190 ;
    END
  END SEL0_39
  PIN SEL0_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 47.020 2.095 47.220 ;
    END
  END SEL0_4
  PIN SEL0_40
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 185.870 2.095 186.070 ;
    END
  END SEL0_40
  PIN SEL0_41
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 191.590 2.095 191.790 ;
    END
  END SEL0_41
  PIN SEL0_42
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 192.470 2.095 192.670 ;
    END
  END SEL0_42
  PIN SEL0_43
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 198.190 2.095 198.390 ;
    END
  END SEL0_43
  PIN SEL0_44
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 199.070 2.095 199.270 ;
    END
  END SEL0_44
  PIN SEL0_45
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 204.790 2.095 204.990 ;
    END
  END SEL0_45
  PIN SEL0_46
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 205.670 2.095 205.870 ;
    END
  END SEL0_46
  PIN SEL0_47
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 211.390 2.095 211.590 ;
    END
  END SEL0_47
  PIN SEL0_48
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 264.640 2.095 264.840 ;
    END
  END SEL0_48
  PIN SEL0_49
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 258.920 2.095 259.120 ;
    END
  END SEL0_49
  PIN SEL0_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.740 2.095 52.940 ;
    END
  END SEL0_5
  PIN SEL0_50
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 258.040 2.095 258.240 ;
    END
  END SEL0_50
  PIN SEL0_51
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 252.320 2.095 252.520 ;
    END
  END SEL0_51
  PIN SEL0_52
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 251.440 2.095 251.640 ;
    END
  END SEL0_52
  PIN SEL0_53
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 245.720 2.095 245.920 ;
    END
  END SEL0_53
  PIN SEL0_54
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 244.840 2.095 245.040 ;
    END
  END SEL0_54
  PIN SEL0_55
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 239.120 2.095 239.320 ;
    END
  END SEL0_55
  PIN SEL0_56
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 238.240 2.095 238.440 ;
    END
  END SEL0_56
  PIN SEL0_57
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 232.520 2.095 232.720 ;
    END
  END SEL0_57
  PIN SEL0_58
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 231.640 2.095 231.840 ;
    END
  END SEL0_58
  PIN SEL0_59
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 225.920 2.095 226.120 ;
    END
  END SEL0_59
  PIN SEL0_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 53.620 2.095 53.820 ;
    END
  END SEL0_6
  PIN SEL0_60
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 225.040 2.095 225.240 ;
    END
  END SEL0_60
  PIN SEL0_61
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 219.320 2.095 219.520 ;
    END
  END SEL0_61
  PIN SEL0_62
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 218.440 2.095 218.640 ;
    END
  END SEL0_62
  PIN SEL0_63
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 212.720 2.095 212.920 ;
    END
  END SEL0_63
  PIN SEL0_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 59.340 2.095 59.540 ;
    END
  END SEL0_7
  PIN SEL0_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 60.220 2.095 60.420 ;
    END
  END SEL0_8
  PIN SEL0_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 65.940 2.095 66.140 ;
    END
  END SEL0_9
  PIN SEL1_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 33.820 13.670 34.020 ;
    END
  END SEL1_0
  PIN SEL1_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 39.540 13.670 39.740 ;
    END
  END SEL1_1
  PIN SEL1_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 66.820 13.670 67.020 ;
    END
  END SEL1_10
  PIN SEL1_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 72.540 13.670 72.740 ;
    END
  END SEL1_11
  PIN SEL1_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 73.420 13.670 73.620 ;
    END
  END SEL1_12
  PIN SEL1_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 79.140 13.670 79.340 ;
    END
  END SEL1_13
  PIN SEL1_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 80.020 13.670 80.220 ;
    END
  END SEL1_14
  PIN SEL1_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 85.740 13.670 85.940 ;
    END
  END SEL1_15
  PIN SEL1_16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 138.990 13.670 139.190 ;
    END
  END SEL1_16
  PIN SEL1_17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 133.270 13.670 133.470 ;
    END
  END SEL1_17
  PIN SEL1_18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 132.390 13.670 132.590 ;
    END
  END SEL1_18
  PIN SEL1_19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 126.670 13.670 126.870 ;
    END
  END SEL1_19
  PIN SEL1_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 40.420 13.670 40.620 ;
    END
  END SEL1_2
  PIN SEL1_20
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 125.790 13.670 125.990 ;
    END
  END SEL1_20
  PIN SEL1_21
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 120.070 13.670 120.270 ;
    END
  END SEL1_21
  PIN SEL1_22
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 119.190 13.670 119.390 ;
    END
  END SEL1_22
  PIN SEL1_23
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 113.470 13.670 113.670 ;
    END
  END SEL1_23
  PIN SEL1_24
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 112.590 13.670 112.790 ;
    END
  END SEL1_24
  PIN SEL1_25
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 106.870 13.670 107.070 ;
    END
  END SEL1_25
  PIN SEL1_26
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 105.990 13.670 106.190 ;
    END
  END SEL1_26
  PIN SEL1_27
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 100.270 13.670 100.470 ;
    END
  END SEL1_27
  PIN SEL1_28
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 99.390 13.670 99.590 ;
    END
  END SEL1_28
  PIN SEL1_29
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 93.670 13.670 93.870 ;
    END
  END SEL1_29
  PIN SEL1_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 46.140 13.670 46.340 ;
    END
  END SEL1_3
  PIN SEL1_30
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 92.790 13.670 92.990 ;
    END
  END SEL1_30
  PIN SEL1_31
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 87.070 13.670 87.270 ;
    END
  END SEL1_31
  PIN SEL1_32
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 159.470 13.670 159.670 ;
    END
  END SEL1_32
  PIN SEL1_33
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 165.190 13.670 165.390 ;
    END
  END SEL1_33
  PIN SEL1_34
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 166.070 13.670 166.270 ;
    END
  END SEL1_34
  PIN SEL1_35
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 171.790 13.670 171.990 ;
    END
  END SEL1_35
  PIN SEL1_36
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 172.670 13.670 172.870 ;
    END
  END SEL1_36
  PIN SEL1_37
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 178.390 13.670 178.590 ;
    END
  END SEL1_37
  PIN SEL1_38
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 179.270 13.670 179.470 ;
    END
  END SEL1_38
  PIN SEL1_39
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 184.990 13.670 185.190 ;
    END
  END SEL1_39
  PIN SEL1_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 47.020 13.670 47.220 ;
    END
  END SEL1_4
  PIN SEL1_40
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 185.870 13.670 186.070 ;
    END
  END SEL1_40
  PIN SEL1_41
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 191.590 13.670 191.790 ;
    END
  END SEL1_41
  PIN SEL1_42
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 192.470 13.670 192.670 ;
    END
  END SEL1_42
  PIN SEL1_43
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 198.190 13.670 198.390 ;
    END
  END SEL1_43
  PIN SEL1_44
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 199.070 13.670 199.270 ;
    END
  END SEL1_44
  PIN SEL1_45
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 204.790 13.670 204.990 ;
    END
  END SEL1_45
  PIN SEL1_46
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 205.670 13.670 205.870 ;
    END
  END SEL1_46
  PIN SEL1_47
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 211.390 13.670 211.590 ;
    END
  END SEL1_47
  PIN SEL1_48
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 264.640 13.670 264.840 ;
    END
  END SEL1_48
  PIN SEL1_49
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 258.920 13.670 259.120 ;
    END
  END SEL1_49
  PIN SEL1_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 52.740 13.670 52.940 ;
    END
  END SEL1_5
  PIN SEL1_50
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 258.040 13.670 258.240 ;
    END
  END SEL1_50
  PIN SEL1_51
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 252.320 13.670 252.520 ;
    END
  END SEL1_51
  PIN SEL1_52
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 251.440 13.670 251.640 ;
    END
  END SEL1_52
  PIN SEL1_53
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 245.720 13.670 245.920 ;
    END
  END SEL1_53
  PIN SEL1_54
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 244.840 13.670 245.040 ;
    END
  END SEL1_54
  PIN SEL1_55
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 239.120 13.670 239.320 ;
    END
  END SEL1_55
  PIN SEL1_56
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 238.240 13.670 238.440 ;
    END
  END SEL1_56
  PIN SEL1_57
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 232.520 13.670 232.720 ;
    END
  END SEL1_57
  PIN SEL1_58
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 231.640 13.670 231.840 ;
    END
  END SEL1_58
  PIN SEL1_59
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 225.920 13.670 226.120 ;
    END
  END SEL1_59
  PIN SEL1_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 53.620 13.670 53.820 ;
    END
  END SEL1_6
  PIN SEL1_60
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 225.040 13.670 225.240 ;
    END
  END SEL1_60
  PIN SEL1_61
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 219.320 13.670 219.520 ;
    END
  END SEL1_61
  PIN SEL1_62
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 218.440 13.670 218.640 ;
    END
  END SEL1_62
  PIN SEL1_63
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 212.720 13.670 212.920 ;
    END
  END SEL1_63
  PIN SEL1_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 59.340 13.670 59.540 ;
    END
  END SEL1_7
  PIN SEL1_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 60.220 13.670 60.420 ;
    END
  END SEL1_8
  PIN SEL1_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 65.940 13.670 66.140 ;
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
        RECT 4.330 33.330 9.340 33.630 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 13.670 24.530 ;
      RECT 0.000 0.000 4.330 275.980 ;
      RECT 9.340 0.000 13.670 275.980 ;
      RECT 0.000 24.830 13.670 33.330 ;
      RECT 0.000 33.630 13.670 275.980 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 13.670 212.380 ;
      RECT 0.000 0.000 6.325 275.980 ;
      RECT 6.525 0.000 13.670 275.980 ;
      RECT 0.000 215.680 13.670 275.980 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 13.670 4.680 ;
      RECT 5.305 0.000 13.670 5.180 ;
      RECT 0.000 4.880 6.835 33.820 ;
      RECT 0.000 5.380 13.670 23.080 ;
      RECT 0.000 23.280 13.670 33.820 ;
      RECT 2.095 23.280 11.575 275.980 ;
      RECT 0.000 34.020 13.670 39.540 ;
      RECT 0.000 39.740 13.670 40.420 ;
      RECT 0.000 40.620 13.670 46.140 ;
      RECT 0.000 46.340 13.670 47.020 ;
      RECT 0.000 47.220 13.670 52.740 ;
      RECT 0.000 52.940 13.670 53.620 ;
      RECT 0.000 53.820 13.670 59.340 ;
      RECT 0.000 59.540 13.670 60.220 ;
      RECT 0.000 60.420 13.670 65.940 ;
      RECT 0.000 66.140 13.670 66.820 ;
      RECT 0.000 67.020 13.670 72.540 ;
      RECT 0.000 72.740 13.670 73.420 ;
      RECT 0.000 73.620 13.670 79.140 ;
      RECT 0.000 79.340 13.670 80.020 ;
      RECT 0.000 80.220 13.670 85.740 ;
      RECT 0.000 85.940 13.670 87.070 ;
      RECT 0.000 87.270 13.670 92.790 ;
      RECT 0.000 92.990 13.670 93.670 ;
      RECT 0.000 93.870 13.670 99.390 ;
      RECT 0.000 99.590 13.670 100.270 ;
      RECT 0.000 100.470 13.670 105.990 ;
      RECT 0.000 106.190 13.670 106.870 ;
      RECT 0.000 107.070 13.670 112.590 ;
      RECT 0.000 112.790 13.670 113.470 ;
      RECT 0.000 113.670 13.670 119.190 ;
      RECT 0.000 119.390 13.670 120.070 ;
      RECT 0.000 120.270 13.670 125.790 ;
      RECT 0.000 125.990 13.670 126.670 ;
      RECT 0.000 126.870 13.670 132.390 ;
      RECT 0.000 132.590 13.670 133.270 ;
      RECT 0.000 133.470 13.670 138.990 ;
      RECT 0.000 139.190 13.670 159.470 ;
      RECT 0.000 159.670 13.670 165.190 ;
      RECT 0.000 165.390 13.670 166.070 ;
      RECT 0.000 166.270 13.670 171.790 ;
      RECT 0.000 171.990 13.670 172.670 ;
      RECT 0.000 172.870 13.670 178.390 ;
      RECT 0.000 178.590 13.670 179.270 ;
      RECT 0.000 179.470 13.670 184.990 ;
      RECT 0.000 185.190 13.670 185.870 ;
      RECT 0.000 186.070 13.670 191.590 ;
      RECT 0.000 191.790 13.670 192.470 ;
      RECT 0.000 192.670 13.670 198.190 ;
      RECT 0.000 198.390 13.670 199.070 ;
      RECT 0.000 199.270 13.670 204.790 ;
      RECT 0.000 204.990 13.670 205.670 ;
      RECT 0.000 205.870 13.670 211.390 ;
      RECT 0.000 211.590 13.670 212.720 ;
      RECT 0.000 212.920 13.670 218.440 ;
      RECT 0.000 218.640 13.670 219.320 ;
      RECT 0.000 219.520 13.670 225.040 ;
      RECT 0.000 225.240 13.670 225.920 ;
      RECT 0.000 226.120 13.670 231.640 ;
      RECT 0.000 231.840 13.670 232.520 ;
      RECT 0.000 232.720 13.670 238.240 ;
      RECT 0.000 238.440 13.670 239.120 ;
      RECT 0.000 239.320 13.670 244.840 ;
      RECT 0.000 245.040 13.670 245.720 ;
      RECT 0.000 245.920 13.670 251.440 ;
      RECT 0.000 251.640 13.670 252.320 ;
      RECT 0.000 252.520 13.670 258.040 ;
      RECT 0.000 258.240 13.670 258.920 ;
      RECT 0.000 259.120 13.670 264.640 ;
      RECT 0.000 264.840 13.670 275.980 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 13.670 275.980 ;
  END
END column_ccd

END LIBRARY
