VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO column_lcr
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN column_lcr 0 0 ;
  SIZE 13.670 BY 276.350 ;
  SYMMETRY X Y ;
  PIN CLKIN
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 20.030 5.305 20.230 ;
    END
  END CLKIN
  PIN DIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.325 216.495 6.525 219.795 ;
    END
  END DIN
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.835 20.530 13.670 20.730 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.835 38.430 13.670 38.630 ;
    END
  END Q1
  PIN SEL0_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 45.425 2.095 45.625 ;
    END
  END SEL0_0
  PIN SEL0_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 51.145 2.095 51.345 ;
    END
  END SEL0_1
  PIN SEL0_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 78.425 2.095 78.625 ;
    END
  END SEL0_10
  PIN SEL0_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 84.145 2.095 84.345 ;
    END
  END SEL0_11
  PIN SEL0_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 85.025 2.095 85.225 ;
    END
  END SEL0_12
  PIN SEL0_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 90.745 2.095 90.945 ;
    END
  END SEL0_13
  PIN SEL0_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 91.625 2.095 91.825 ;
    END
  END SEL0_14
  PIN SEL0_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 97.345 2.095 97.545 ;
    END
  END SEL0_15
  PIN SEL0_16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 150.595 2.095 150.795 ;
    END
  END SEL0_16
  PIN SEL0_17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 144.875 2.095 145.075 ;
    END
  END SEL0_17
  PIN SEL0_18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 143.995 2.095 144.195 ;
    END
  END SEL0_18
  PIN SEL0_19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 138.275 2.095 138.475 ;
    END
  END SEL0_19
  PIN SEL0_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.025 2.095 52.225 ;
    END
  END SEL0_2
  PIN SEL0_20
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 137.395 2.095 137.595 ;
    END
  END SEL0_20
  PIN SEL0_21
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 131.675 2.095 131.875 ;
    END
  END SEL0_21
  PIN SEL0_22
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 130.795 2.095 130.995 ;
    END
  END SEL0_22
  PIN SEL0_23
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 125.075 2.095 125.275 ;
    END
  END SEL0_23
  PIN SEL0_24
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 124.195 2.095 124.395 ;
    END
  END SEL0_24
  PIN SEL0_25
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 118.475 2.095 118.675 ;
    END
  END SEL0_25
  PIN SEL0_26
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 117.595 2.095 117.795 ;
    END
  END SEL0_26
  PIN SEL0_27
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 111.875 2.095 112.075 ;
    END
  END SEL0_27
  PIN SEL0_28
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 110.995 2.095 111.195 ;
    END
  END SEL0_28
  PIN SEL0_29
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 105.275 2.095 105.475 ;
    END
  END SEL0_29
  PIN SEL0_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 57.745 2.095 57.945 ;
    END
  END SEL0_3
  PIN SEL0_30
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 104.395 2.095 104.595 ;
    END
  END SEL0_30
  PIN SEL0_31
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 98.675 2.095 98.875 ;
    END
  END SEL0_31
  PIN SEL0_32
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 163.585 2.095 163.785 ;
    END
  END SEL0_32
  PIN SEL0_33
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 169.305 2.095 169.505 ;
    END
  END SEL0_33
  PIN SEL0_34
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 170.185 2.095 170.385 ;
    END
  END SEL0_34
  PIN SEL0_35
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 175.905 2.095 176.105 ;
    END
  END SEL0_35
  PIN SEL0_36
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 176.785 2.095 176.985 ;
    END
  END SEL0_36
  PIN SEL0_37
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 182.505 2.095 182.705 ;
    END
  END SEL0_37
  PIN SEL0_38
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 183.385 2.095 183.585 ;
    END
  END SEL0_38
  PIN SEL0_39
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 189.105 2.095 189.305 ;
    END
  END SEL0_39
  PIN SEL0_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 58.625 2.095 58.825 ;
    END
  END SEL0_4
  PIN SEL0_40
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 189.985 2.095 190.185 ;
    END
  END SEL0_40
  PIN SEL0_41
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 195.705 2.095 195.905 ;
    END
  END SEL0_41
  PIN SEL0_42
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 196.585 2.095 196.785 ;
    END
  END SEL0_42
  PIN SEL0_43
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 202.305 2.095 202.505 ;
    END
  END SEL0_43
  PIN SEL0_44
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 203.185 2.095 203.385 ;
    END
  END SEL0_44
  PIN SEL0_45
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 208.905 2.095 209.105 ;
    END
  END SEL0_45
  PIN SEL0_46
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 209.785 2.095 209.985 ;
    END
  END SEL0_46
  PIN SEL0_47
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 215.505 2.095 215.705 ;
    END
  END SEL0_47
  PIN SEL0_48
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 268.755 2.095 268.955 ;
    END
  END SEL0_48
  PIN SEL0_49
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 263.035 2.095 263.235 ;
    END
  END SEL0_49
  PIN SEL0_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 64.345 2.095 64.545 ;
    END
  END SEL0_5
  PIN SEL0_50
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 262.155 2.095 262.355 ;
    END
  END SEL0_50
  PIN SEL0_51
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 256.435 2.095 256.635 ;
    END
  END SEL0_51
  PIN SEL0_52
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 255.555 2.095 255.755 ;
    END
  END SEL0_52
  PIN SEL0_53
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 249.835 2.095 250.035 ;
    END
  END SEL0_53
  PIN SEL0_54
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 248.955 2.095 249.155 ;
    END
  END SEL0_54
  PIN SEL0_55
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 243.235 2.095 243.435 ;
    END
  END SEL0_55
  PIN SEL0_56
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 242.355 2.095 242.555 ;
    END
  END SEL0_56
  PIN SEL0_57
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 236.635 2.095 236.835 ;
    END
  END SEL0_57
  PIN SEL0_58
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 235.755 2.095 235.955 ;
    END
  END SEL0_58
  PIN SEL0_59
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 230.035 2.095 230.235 ;
    END
  END SEL0_59
  PIN SEL0_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 65.225 2.095 65.425 ;
    END
  END SEL0_6
  PIN SEL0_60
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 229.155 2.095 229.355 ;
    END
  END SEL0_60
  PIN SEL0_61
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 223.435 2.095 223.635 ;
    END
  END SEL0_61
  PIN SEL0_62
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 222.555 2.095 222.755 ;
    END
  END SEL0_62
  PIN SEL0_63
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 216.835 2.095 217.035 ;
    END
  END SEL0_63
  PIN SEL0_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 70.945 2.095 71.145 ;
    END
  END SEL0_7
  PIN SEL0_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 71.825 2.095 72.025 ;
    END
  END SEL0_8
  PIN SEL0_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 77.545 2.095 77.745 ;
    END
  END SEL0_9
  PIN SEL1_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 45.425 13.670 45.625 ;
    END
  END SEL1_0
  PIN SEL1_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 51.145 13.670 51.345 ;
    END
  END SEL1_1
  PIN SEL1_10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 78.425 13.670 78.625 ;
    END
  END SEL1_10
  PIN SEL1_11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 84.145 13.670 84.345 ;
    END
  END SEL1_11
  PIN SEL1_12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 85.025 13.670 85.225 ;
    END
  END SEL1_12
  PIN SEL1_13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 90.745 13.670 90.945 ;
    END
  END SEL1_13
  PIN SEL1_14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 91.625 13.670 91.825 ;
    END
  END SEL1_14
  PIN SEL1_15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 97.345 13.670 97.545 ;
    END
  END SEL1_15
  PIN SEL1_16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 150.595 13.670 150.795 ;
    END
  END SEL1_16
  PIN SEL1_17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 144.875 13.670 145.075 ;
    END
  END SEL1_17
  PIN SEL1_18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 143.995 13.670 144.195 ;
    END
  END SEL1_18
  PIN SEL1_19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 138.275 13.670 138.475 ;
    END
  END SEL1_19
  PIN SEL1_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 52.025 13.670 52.225 ;
    END
  END SEL1_2
  PIN SEL1_20
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 137.395 13.670 137.595 ;
    END
  END SEL1_20
  PIN SEL1_21
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 131.675 13.670 131.875 ;
    END
  END SEL1_21
  PIN SEL1_22
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 130.795 13.670 130.995 ;
    END
  END SEL1_22
  PIN SEL1_23
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 125.075 13.670 125.275 ;
    END
  END SEL1_23
  PIN SEL1_24
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 124.195 13.670 124.395 ;
    END
  END SEL1_24
  PIN SEL1_25
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 118.475 13.670 118.675 ;
    END
  END SEL1_25
  PIN SEL1_26
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 117.595 13.670 117.795 ;
    END
  END SEL1_26
  PIN SEL1_27
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 111.875 13.670 112.075 ;
    END
  END SEL1_27
  PIN SEL1_28
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 110.995 13.670 111.195 ;
    END
  END SEL1_28
  PIN SEL1_29
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 105.275 13.670 105.475 ;
    END
  END SEL1_29
  PIN SEL1_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 57.745 13.670 57.945 ;
    END
  END SEL1_3
  PIN SEL1_30
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 104.395 13.670 104.595 ;
    END
  END SEL1_30
  PIN SEL1_31
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 98.675 13.670 98.875 ;
    END
  END SEL1_31
  PIN SEL1_32
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 163.585 13.670 163.785 ;
    END
  END SEL1_32
  PIN SEL1_33
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 169.305 13.670 169.505 ;
    END
  END SEL1_33
  PIN SEL1_34
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 170.185 13.670 170.385 ;
    END
  END SEL1_34
  PIN SEL1_35
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 175.905 13.670 176.105 ;
    END
  END SEL1_35
  PIN SEL1_36
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 176.785 13.670 176.985 ;
    END
  END SEL1_36
  PIN SEL1_37
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 182.505 13.670 182.705 ;
    END
  END SEL1_37
  PIN SEL1_38
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 183.385 13.670 183.585 ;
    END
  END SEL1_38
  PIN SEL1_39
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 189.105 13.670 189.305 ;
    END
  END SEL1_39
  PIN SEL1_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 58.625 13.670 58.825 ;
    END
  END SEL1_4
  PIN SEL1_40
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 189.985 13.670 190.185 ;
    END
  END SEL1_40
  PIN SEL1_41
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 195.705 13.670 195.905 ;
    END
  END SEL1_41
  PIN SEL1_42
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 196.585 13.670 196.785 ;
    END
  END SEL1_42
  PIN SEL1_43
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 202.305 13.670 202.505 ;
    END
  END SEL1_43
  PIN SEL1_44
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 203.185 13.670 203.385 ;
    END
  END SEL1_44
  PIN SEL1_45
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 208.905 13.670 209.105 ;
    END
  END SEL1_45
  PIN SEL1_46
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 209.785 13.670 209.985 ;
    END
  END SEL1_46
  PIN SEL1_47
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 215.505 13.670 215.705 ;
    END
  END SEL1_47
  PIN SEL1_48
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 268.755 13.670 268.955 ;
    END
  END SEL1_48
  PIN SEL1_49
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 263.035 13.670 263.235 ;
    END
  END SEL1_49
  PIN SEL1_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 64.345 13.670 64.545 ;
    END
  END SEL1_5
  PIN SEL1_50
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 262.155 13.670 262.355 ;
    END
  END SEL1_50
  PIN SEL1_51
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 256.435 13.670 256.635 ;
    END
  END SEL1_51
  PIN SEL1_52
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 255.555 13.670 255.755 ;
    END
  END SEL1_52
  PIN SEL1_53
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 249.835 13.670 250.035 ;
    END
  END SEL1_53
  PIN SEL1_54
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 248.955 13.670 249.155 ;
    END
  END SEL1_54
  PIN SEL1_55
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 243.235 13.670 243.435 ;
    END
  END SEL1_55
  PIN SEL1_56
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 242.355 13.670 242.555 ;
    END
  END SEL1_56
  PIN SEL1_57
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 236.635 13.670 236.835 ;
    END
  END SEL1_57
  PIN SEL1_58
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 235.755 13.670 235.955 ;
    END
  END SEL1_58
  PIN SEL1_59
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 230.035 13.670 230.235 ;
    END
  END SEL1_59
  PIN SEL1_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 65.225 13.670 65.425 ;
    END
  END SEL1_6
  PIN SEL1_60
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 229.155 13.670 229.355 ;
    END
  END SEL1_60
  PIN SEL1_61
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 223.435 13.670 223.635 ;
    END
  END SEL1_61
  PIN SEL1_62
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 222.555 13.670 222.755 ;
    END
  END SEL1_62
  PIN SEL1_63
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 216.835 13.670 217.035 ;
    END
  END SEL1_63
  PIN SEL1_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 70.945 13.670 71.145 ;
    END
  END SEL1_7
  PIN SEL1_8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 71.825 13.670 72.025 ;
    END
  END SEL1_8
  PIN SEL1_9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.575 77.545 13.670 77.745 ;
    END
  END SEL1_9
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.330 39.880 9.340 40.180 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.330 44.935 9.340 45.235 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 13.670 39.880 ;
      RECT 0.000 0.000 4.330 276.350 ;
      RECT 9.340 0.000 13.670 276.350 ;
      RECT 0.000 40.180 13.670 44.935 ;
      RECT 0.000 45.235 13.670 276.350 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 13.670 216.495 ;
      RECT 0.000 0.000 6.325 276.350 ;
      RECT 6.525 0.000 13.670 276.350 ;
      RECT 0.000 219.795 13.670 276.350 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 13.670 20.030 ;
      RECT 5.305 0.000 13.670 20.530 ;
      RECT 0.000 20.230 6.835 45.425 ;
      RECT 0.000 20.730 13.670 38.430 ;
      RECT 0.000 38.630 13.670 45.425 ;
      RECT 2.095 38.630 11.575 276.350 ;
      RECT 0.000 45.625 13.670 51.145 ;
      RECT 0.000 51.345 13.670 52.025 ;
      RECT 0.000 52.225 13.670 57.745 ;
      RECT 0.000 57.945 13.670 58.625 ;
      RECT 0.000 58.825 13.670 64.345 ;
      RECT 0.000 64.545 13.670 65.225 ;
      RECT 0.000 65.425 13.670 70.945 ;
      RECT 0.000 71.145 13.670 71.825 ;
      RECT 0.000 72.025 13.670 77.545 ;
      RECT 0.000 77.745 13.670 78.425 ;
      RECT 0.000 78.625 13.670 84.145 ;
      RECT 0.000 84.345 13.670 85.025 ;
      RECT 0.000 85.225 13.670 90.745 ;
      RECT 0.000 90.945 13.670 91.625 ;
      RECT 0.000 91.825 13.670 97.345 ;
      RECT 0.000 97.545 13.670 98.675 ;
      RECT 0.000 98.875 13.670 104.395 ;
      RECT 0.000 104.595 13.670 105.275 ;
      RECT 0.000 105.475 13.670 110.995 ;
      RECT 0.000 111.195 13.670 111.875 ;
      RECT 0.000 112.075 13.670 117.595 ;
      RECT 0.000 117.795 13.670 118.475 ;
      RECT 0.000 118.675 13.670 124.195 ;
      RECT 0.000 124.395 13.670 125.075 ;
      RECT 0.000 125.275 13.670 130.795 ;
      RECT 0.000 130.995 13.670 131.675 ;
      RECT 0.000 131.875 13.670 137.395 ;
      RECT 0.000 137.595 13.670 138.275 ;
      RECT 0.000 138.475 13.670 143.995 ;
      RECT 0.000 144.195 13.670 144.875 ;
      RECT 0.000 145.075 13.670 150.595 ;
      RECT 0.000 150.795 13.670 163.585 ;
      RECT 0.000 163.785 13.670 169.305 ;
      RECT 0.000 169.505 13.670 170.185 ;
      RECT 0.000 170.385 13.670 175.905 ;
      RECT 0.000 176.105 13.670 176.785 ;
      RECT 0.000 176.985 13.670 182.505 ;
      RECT 0.000 182.705 13.670 183.385 ;
      RECT 0.000 183.585 13.670 189.105 ;
      RECT 0.000 189.305 13.670 189.985 ;
      RECT 0.000 190.185 13.670 195.705 ;
      RECT 0.000 195.905 13.670 196.585 ;
      RECT 0.000 196.785 13.670 202.305 ;
      RECT 0.000 202.505 13.670 203.185 ;
      RECT 0.000 203.385 13.670 208.905 ;
      RECT 0.000 209.105 13.670 209.785 ;
      RECT 0.000 209.985 13.670 215.505 ;
      RECT 0.000 215.705 13.670 216.835 ;
      RECT 0.000 217.035 13.670 222.555 ;
      RECT 0.000 222.755 13.670 223.435 ;
      RECT 0.000 223.635 13.670 229.155 ;
      RECT 0.000 229.355 13.670 230.035 ;
      RECT 0.000 230.235 13.670 235.755 ;
      RECT 0.000 235.955 13.670 236.635 ;
      RECT 0.000 236.835 13.670 242.355 ;
      RECT 0.000 242.555 13.670 243.235 ;
      RECT 0.000 243.435 13.670 248.955 ;
      RECT 0.000 249.155 13.670 249.835 ;
      RECT 0.000 250.035 13.670 255.555 ;
      RECT 0.000 255.755 13.670 256.435 ;
      RECT 0.000 256.635 13.670 262.155 ;
      RECT 0.000 262.355 13.670 263.035 ;
      RECT 0.000 263.235 13.670 268.755 ;
      RECT 0.000 268.955 13.670 276.350 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 13.670 276.350 ;
  END
END column_lcr

END LIBRARY
