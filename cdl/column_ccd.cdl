* column_ccd: 64 x 1 read-port column, current-comparison domino, both read ports.
* Hand-written schematic for LVS (written out with a short loop from the design intent below,
* never from the layout):
*   4 local blocks XB0..XB3 (lbl_ccd: 16 words each, a head per port); word w = 16k + i.
*   Port p of block k drives global bit line GBLp_k into the merge of port p (gbl_merge, 8-input
*   dynamic OR): port 0 uses IN0..IN3, port 1 uses IN7..IN4 (block 0 on IN7); the unused inputs are tied to VSS.
*   One footed read-select driver per word and port (rs_driver): RSp_w = CLK & SELp_w.
*   The clock buffer okb_clkbuf_4 makes CLK from CLKIN for every head, merge and driver.
* Issue 12: the block's head is sized for speed in this column (see cdl/lbl_ccd.cdl).
.INCLUDE lbl_ccd.cdl
.INCLUDE gbl_merge.cdl
.INCLUDE rs_driver.cdl
.INCLUDE okb_clkbuf_4.cdl
.SUBCKT column_ccd CLKIN Q0 Q1 DIN VDD VSS
+ SEL0_0 SEL0_1 SEL0_2 SEL0_3 SEL0_4 SEL0_5 SEL0_6 SEL0_7 SEL0_8 SEL0_9 SEL0_10 SEL0_11 SEL0_12 SEL0_13 SEL0_14 SEL0_15 SEL0_16 SEL0_17 SEL0_18 SEL0_19 SEL0_20 SEL0_21 SEL0_22 SEL0_23 SEL0_24 SEL0_25 SEL0_26 SEL0_27 SEL0_28 SEL0_29 SEL0_30 SEL0_31 SEL0_32 SEL0_33 SEL0_34 SEL0_35 SEL0_36 SEL0_37 SEL0_38 SEL0_39 SEL0_40 SEL0_41 SEL0_42 SEL0_43 SEL0_44 SEL0_45 SEL0_46 SEL0_47 SEL0_48 SEL0_49 SEL0_50 SEL0_51 SEL0_52 SEL0_53 SEL0_54 SEL0_55 SEL0_56 SEL0_57 SEL0_58 SEL0_59 SEL0_60 SEL0_61 SEL0_62 SEL0_63
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7 SEL1_8 SEL1_9 SEL1_10 SEL1_11 SEL1_12 SEL1_13 SEL1_14 SEL1_15 SEL1_16 SEL1_17 SEL1_18 SEL1_19 SEL1_20 SEL1_21 SEL1_22 SEL1_23 SEL1_24 SEL1_25 SEL1_26 SEL1_27 SEL1_28 SEL1_29 SEL1_30 SEL1_31 SEL1_32 SEL1_33 SEL1_34 SEL1_35 SEL1_36 SEL1_37 SEL1_38 SEL1_39 SEL1_40 SEL1_41 SEL1_42 SEL1_43 SEL1_44 SEL1_45 SEL1_46 SEL1_47 SEL1_48 SEL1_49 SEL1_50 SEL1_51 SEL1_52 SEL1_53 SEL1_54 SEL1_55 SEL1_56 SEL1_57 SEL1_58 SEL1_59 SEL1_60 SEL1_61 SEL1_62 SEL1_63
*.PININFO CLKIN:I Q0:O Q1:O DIN:I VDD:B VSS:B SEL0_0:I SEL0_1:I SEL0_2:I SEL0_3:I SEL0_4:I SEL0_5:I
*+ SEL0_6:I SEL0_7:I SEL0_8:I SEL0_9:I SEL0_10:I SEL0_11:I SEL0_12:I SEL0_13:I SEL0_14:I SEL0_15:I
*+ SEL0_16:I SEL0_17:I SEL0_18:I SEL0_19:I SEL0_20:I SEL0_21:I SEL0_22:I SEL0_23:I SEL0_24:I
*+ SEL0_25:I SEL0_26:I SEL0_27:I SEL0_28:I SEL0_29:I SEL0_30:I SEL0_31:I SEL0_32:I SEL0_33:I
*+ SEL0_34:I SEL0_35:I SEL0_36:I SEL0_37:I SEL0_38:I SEL0_39:I SEL0_40:I SEL0_41:I SEL0_42:I
*+ SEL0_43:I SEL0_44:I SEL0_45:I SEL0_46:I SEL0_47:I SEL0_48:I SEL0_49:I SEL0_50:I SEL0_51:I
*+ SEL0_52:I SEL0_53:I SEL0_54:I SEL0_55:I SEL0_56:I SEL0_57:I SEL0_58:I SEL0_59:I SEL0_60:I
*+ SEL0_61:I SEL0_62:I SEL0_63:I SEL1_0:I SEL1_1:I SEL1_2:I SEL1_3:I SEL1_4:I SEL1_5:I SEL1_6:I
*+ SEL1_7:I SEL1_8:I SEL1_9:I SEL1_10:I SEL1_11:I SEL1_12:I SEL1_13:I SEL1_14:I SEL1_15:I SEL1_16:I
*+ SEL1_17:I SEL1_18:I SEL1_19:I SEL1_20:I SEL1_21:I SEL1_22:I SEL1_23:I SEL1_24:I SEL1_25:I
*+ SEL1_26:I SEL1_27:I SEL1_28:I SEL1_29:I SEL1_30:I SEL1_31:I SEL1_32:I SEL1_33:I SEL1_34:I
*+ SEL1_35:I SEL1_36:I SEL1_37:I SEL1_38:I SEL1_39:I SEL1_40:I SEL1_41:I SEL1_42:I SEL1_43:I
*+ SEL1_44:I SEL1_45:I SEL1_46:I SEL1_47:I SEL1_48:I SEL1_49:I SEL1_50:I SEL1_51:I SEL1_52:I
*+ SEL1_53:I SEL1_54:I SEL1_55:I SEL1_56:I SEL1_57:I SEL1_58:I SEL1_59:I SEL1_60:I SEL1_61:I
*+ SEL1_62:I SEL1_63:I
XB0 CLK GBL0_0 GBL1_0 DIN RS0_0 RS0_1 RS0_2 RS0_3 RS0_4 RS0_5 RS0_6 RS0_7 RS0_8 RS0_9 RS0_10 RS0_11 RS0_12 RS0_13 RS0_14 RS0_15
+ RS1_0 RS1_1 RS1_2 RS1_3 RS1_4 RS1_5 RS1_6 RS1_7 RS1_8 RS1_9 RS1_10 RS1_11 RS1_12 RS1_13 RS1_14 RS1_15
+ WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13 WWL_14 WWL_15 VDD VSS lbl_ccd
XB1 CLK GBL0_1 GBL1_1 DIN RS0_16 RS0_17 RS0_18 RS0_19 RS0_20 RS0_21 RS0_22 RS0_23 RS0_24 RS0_25 RS0_26 RS0_27 RS0_28 RS0_29 RS0_30 RS0_31
+ RS1_16 RS1_17 RS1_18 RS1_19 RS1_20 RS1_21 RS1_22 RS1_23 RS1_24 RS1_25 RS1_26 RS1_27 RS1_28 RS1_29 RS1_30 RS1_31
+ WWL_16 WWL_17 WWL_18 WWL_19 WWL_20 WWL_21 WWL_22 WWL_23 WWL_24 WWL_25 WWL_26 WWL_27 WWL_28 WWL_29 WWL_30 WWL_31 VDD VSS lbl_ccd
XB2 CLK GBL0_2 GBL1_2 DIN RS0_32 RS0_33 RS0_34 RS0_35 RS0_36 RS0_37 RS0_38 RS0_39 RS0_40 RS0_41 RS0_42 RS0_43 RS0_44 RS0_45 RS0_46 RS0_47
+ RS1_32 RS1_33 RS1_34 RS1_35 RS1_36 RS1_37 RS1_38 RS1_39 RS1_40 RS1_41 RS1_42 RS1_43 RS1_44 RS1_45 RS1_46 RS1_47
+ WWL_32 WWL_33 WWL_34 WWL_35 WWL_36 WWL_37 WWL_38 WWL_39 WWL_40 WWL_41 WWL_42 WWL_43 WWL_44 WWL_45 WWL_46 WWL_47 VDD VSS lbl_ccd
XB3 CLK GBL0_3 GBL1_3 DIN RS0_48 RS0_49 RS0_50 RS0_51 RS0_52 RS0_53 RS0_54 RS0_55 RS0_56 RS0_57 RS0_58 RS0_59 RS0_60 RS0_61 RS0_62 RS0_63
+ RS1_48 RS1_49 RS1_50 RS1_51 RS1_52 RS1_53 RS1_54 RS1_55 RS1_56 RS1_57 RS1_58 RS1_59 RS1_60 RS1_61 RS1_62 RS1_63
+ WWL_48 WWL_49 WWL_50 WWL_51 WWL_52 WWL_53 WWL_54 WWL_55 WWL_56 WWL_57 WWL_58 WWL_59 WWL_60 WWL_61 WWL_62 WWL_63 VDD VSS lbl_ccd
XM0 GBL0_0 GBL0_1 GBL0_2 GBL0_3 VSS VSS VSS VSS CLK Q0 VDD VSS gbl_merge
XM1 VSS VSS VSS VSS GBL1_0 GBL1_1 GBL1_2 GBL1_3 CLK Q1 VDD VSS gbl_merge
XD0_0 CLK SEL0_0 RS0_0 VDD VSS rs_driver
XD0_1 CLK SEL0_1 RS0_1 VDD VSS rs_driver
XD0_2 CLK SEL0_2 RS0_2 VDD VSS rs_driver
XD0_3 CLK SEL0_3 RS0_3 VDD VSS rs_driver
XD0_4 CLK SEL0_4 RS0_4 VDD VSS rs_driver
XD0_5 CLK SEL0_5 RS0_5 VDD VSS rs_driver
XD0_6 CLK SEL0_6 RS0_6 VDD VSS rs_driver
XD0_7 CLK SEL0_7 RS0_7 VDD VSS rs_driver
XD0_8 CLK SEL0_8 RS0_8 VDD VSS rs_driver
XD0_9 CLK SEL0_9 RS0_9 VDD VSS rs_driver
XD0_10 CLK SEL0_10 RS0_10 VDD VSS rs_driver
XD0_11 CLK SEL0_11 RS0_11 VDD VSS rs_driver
XD0_12 CLK SEL0_12 RS0_12 VDD VSS rs_driver
XD0_13 CLK SEL0_13 RS0_13 VDD VSS rs_driver
XD0_14 CLK SEL0_14 RS0_14 VDD VSS rs_driver
XD0_15 CLK SEL0_15 RS0_15 VDD VSS rs_driver
XD0_16 CLK SEL0_16 RS0_16 VDD VSS rs_driver
XD0_17 CLK SEL0_17 RS0_17 VDD VSS rs_driver
XD0_18 CLK SEL0_18 RS0_18 VDD VSS rs_driver
XD0_19 CLK SEL0_19 RS0_19 VDD VSS rs_driver
XD0_20 CLK SEL0_20 RS0_20 VDD VSS rs_driver
XD0_21 CLK SEL0_21 RS0_21 VDD VSS rs_driver
XD0_22 CLK SEL0_22 RS0_22 VDD VSS rs_driver
XD0_23 CLK SEL0_23 RS0_23 VDD VSS rs_driver
XD0_24 CLK SEL0_24 RS0_24 VDD VSS rs_driver
XD0_25 CLK SEL0_25 RS0_25 VDD VSS rs_driver
XD0_26 CLK SEL0_26 RS0_26 VDD VSS rs_driver
XD0_27 CLK SEL0_27 RS0_27 VDD VSS rs_driver
XD0_28 CLK SEL0_28 RS0_28 VDD VSS rs_driver
XD0_29 CLK SEL0_29 RS0_29 VDD VSS rs_driver
XD0_30 CLK SEL0_30 RS0_30 VDD VSS rs_driver
XD0_31 CLK SEL0_31 RS0_31 VDD VSS rs_driver
XD0_32 CLK SEL0_32 RS0_32 VDD VSS rs_driver
XD0_33 CLK SEL0_33 RS0_33 VDD VSS rs_driver
XD0_34 CLK SEL0_34 RS0_34 VDD VSS rs_driver
XD0_35 CLK SEL0_35 RS0_35 VDD VSS rs_driver
XD0_36 CLK SEL0_36 RS0_36 VDD VSS rs_driver
XD0_37 CLK SEL0_37 RS0_37 VDD VSS rs_driver
XD0_38 CLK SEL0_38 RS0_38 VDD VSS rs_driver
XD0_39 CLK SEL0_39 RS0_39 VDD VSS rs_driver
XD0_40 CLK SEL0_40 RS0_40 VDD VSS rs_driver
XD0_41 CLK SEL0_41 RS0_41 VDD VSS rs_driver
XD0_42 CLK SEL0_42 RS0_42 VDD VSS rs_driver
XD0_43 CLK SEL0_43 RS0_43 VDD VSS rs_driver
XD0_44 CLK SEL0_44 RS0_44 VDD VSS rs_driver
XD0_45 CLK SEL0_45 RS0_45 VDD VSS rs_driver
XD0_46 CLK SEL0_46 RS0_46 VDD VSS rs_driver
XD0_47 CLK SEL0_47 RS0_47 VDD VSS rs_driver
XD0_48 CLK SEL0_48 RS0_48 VDD VSS rs_driver
XD0_49 CLK SEL0_49 RS0_49 VDD VSS rs_driver
XD0_50 CLK SEL0_50 RS0_50 VDD VSS rs_driver
XD0_51 CLK SEL0_51 RS0_51 VDD VSS rs_driver
XD0_52 CLK SEL0_52 RS0_52 VDD VSS rs_driver
XD0_53 CLK SEL0_53 RS0_53 VDD VSS rs_driver
XD0_54 CLK SEL0_54 RS0_54 VDD VSS rs_driver
XD0_55 CLK SEL0_55 RS0_55 VDD VSS rs_driver
XD0_56 CLK SEL0_56 RS0_56 VDD VSS rs_driver
XD0_57 CLK SEL0_57 RS0_57 VDD VSS rs_driver
XD0_58 CLK SEL0_58 RS0_58 VDD VSS rs_driver
XD0_59 CLK SEL0_59 RS0_59 VDD VSS rs_driver
XD0_60 CLK SEL0_60 RS0_60 VDD VSS rs_driver
XD0_61 CLK SEL0_61 RS0_61 VDD VSS rs_driver
XD0_62 CLK SEL0_62 RS0_62 VDD VSS rs_driver
XD0_63 CLK SEL0_63 RS0_63 VDD VSS rs_driver
XD1_0 CLK SEL1_0 RS1_0 VDD VSS rs_driver
XD1_1 CLK SEL1_1 RS1_1 VDD VSS rs_driver
XD1_2 CLK SEL1_2 RS1_2 VDD VSS rs_driver
XD1_3 CLK SEL1_3 RS1_3 VDD VSS rs_driver
XD1_4 CLK SEL1_4 RS1_4 VDD VSS rs_driver
XD1_5 CLK SEL1_5 RS1_5 VDD VSS rs_driver
XD1_6 CLK SEL1_6 RS1_6 VDD VSS rs_driver
XD1_7 CLK SEL1_7 RS1_7 VDD VSS rs_driver
XD1_8 CLK SEL1_8 RS1_8 VDD VSS rs_driver
XD1_9 CLK SEL1_9 RS1_9 VDD VSS rs_driver
XD1_10 CLK SEL1_10 RS1_10 VDD VSS rs_driver
XD1_11 CLK SEL1_11 RS1_11 VDD VSS rs_driver
XD1_12 CLK SEL1_12 RS1_12 VDD VSS rs_driver
XD1_13 CLK SEL1_13 RS1_13 VDD VSS rs_driver
XD1_14 CLK SEL1_14 RS1_14 VDD VSS rs_driver
XD1_15 CLK SEL1_15 RS1_15 VDD VSS rs_driver
XD1_16 CLK SEL1_16 RS1_16 VDD VSS rs_driver
XD1_17 CLK SEL1_17 RS1_17 VDD VSS rs_driver
XD1_18 CLK SEL1_18 RS1_18 VDD VSS rs_driver
XD1_19 CLK SEL1_19 RS1_19 VDD VSS rs_driver
XD1_20 CLK SEL1_20 RS1_20 VDD VSS rs_driver
XD1_21 CLK SEL1_21 RS1_21 VDD VSS rs_driver
XD1_22 CLK SEL1_22 RS1_22 VDD VSS rs_driver
XD1_23 CLK SEL1_23 RS1_23 VDD VSS rs_driver
XD1_24 CLK SEL1_24 RS1_24 VDD VSS rs_driver
XD1_25 CLK SEL1_25 RS1_25 VDD VSS rs_driver
XD1_26 CLK SEL1_26 RS1_26 VDD VSS rs_driver
XD1_27 CLK SEL1_27 RS1_27 VDD VSS rs_driver
XD1_28 CLK SEL1_28 RS1_28 VDD VSS rs_driver
XD1_29 CLK SEL1_29 RS1_29 VDD VSS rs_driver
XD1_30 CLK SEL1_30 RS1_30 VDD VSS rs_driver
XD1_31 CLK SEL1_31 RS1_31 VDD VSS rs_driver
XD1_32 CLK SEL1_32 RS1_32 VDD VSS rs_driver
XD1_33 CLK SEL1_33 RS1_33 VDD VSS rs_driver
XD1_34 CLK SEL1_34 RS1_34 VDD VSS rs_driver
XD1_35 CLK SEL1_35 RS1_35 VDD VSS rs_driver
XD1_36 CLK SEL1_36 RS1_36 VDD VSS rs_driver
XD1_37 CLK SEL1_37 RS1_37 VDD VSS rs_driver
XD1_38 CLK SEL1_38 RS1_38 VDD VSS rs_driver
XD1_39 CLK SEL1_39 RS1_39 VDD VSS rs_driver
XD1_40 CLK SEL1_40 RS1_40 VDD VSS rs_driver
XD1_41 CLK SEL1_41 RS1_41 VDD VSS rs_driver
XD1_42 CLK SEL1_42 RS1_42 VDD VSS rs_driver
XD1_43 CLK SEL1_43 RS1_43 VDD VSS rs_driver
XD1_44 CLK SEL1_44 RS1_44 VDD VSS rs_driver
XD1_45 CLK SEL1_45 RS1_45 VDD VSS rs_driver
XD1_46 CLK SEL1_46 RS1_46 VDD VSS rs_driver
XD1_47 CLK SEL1_47 RS1_47 VDD VSS rs_driver
XD1_48 CLK SEL1_48 RS1_48 VDD VSS rs_driver
XD1_49 CLK SEL1_49 RS1_49 VDD VSS rs_driver
XD1_50 CLK SEL1_50 RS1_50 VDD VSS rs_driver
XD1_51 CLK SEL1_51 RS1_51 VDD VSS rs_driver
XD1_52 CLK SEL1_52 RS1_52 VDD VSS rs_driver
XD1_53 CLK SEL1_53 RS1_53 VDD VSS rs_driver
XD1_54 CLK SEL1_54 RS1_54 VDD VSS rs_driver
XD1_55 CLK SEL1_55 RS1_55 VDD VSS rs_driver
XD1_56 CLK SEL1_56 RS1_56 VDD VSS rs_driver
XD1_57 CLK SEL1_57 RS1_57 VDD VSS rs_driver
XD1_58 CLK SEL1_58 RS1_58 VDD VSS rs_driver
XD1_59 CLK SEL1_59 RS1_59 VDD VSS rs_driver
XD1_60 CLK SEL1_60 RS1_60 VDD VSS rs_driver
XD1_61 CLK SEL1_61 RS1_61 VDD VSS rs_driver
XD1_62 CLK SEL1_62 RS1_62 VDD VSS rs_driver
XD1_63 CLK SEL1_63 RS1_63 VDD VSS rs_driver
XCB CLKIN CLK VDD VSS okb_clkbuf_4
.ENDS column_ccd
