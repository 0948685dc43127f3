* lbl_dyn1_part: local block of the diode-partitioned column with one shared Dyn-0 per port
* (column_partitioned_merged), 16 words x 1 bit, both read ports. Hand-written schematic for
* LVS; never derived from the layout.
*
* It is lbl_partitioned (cdl/lbl_partitioned.cdl, seed 000 Fig. 2) without the Dyn-0 stage: in
* the column the four blocks' partition diodes meet on ONE main dynamic node per port, DYNp,
* whose precharge, replica-biased keepers, assist/evaluate and output inverter are the column's
* dyn0_stage (cdl/dyn0_stage.cdl). Per read port p the block keeps its Dyn-1 part, with the sizes
* of lbl_partitioned (and the reasons recorded there):
*   Dyn-1 = LBLp: the 16 read stacks of the bit cells (RSp_i AND storage gate of word i).
*   MD       the partition diode, gate = drain = DYNp (a port: the shared Dyn-0), source LBLp.
*            2 x 1.50/0.30 (issue 12 sizing; was 2 x 2.50/0.30, lbl_partitioned's). Four diodes'
*            gates and drains load the shared Dyn-0, so a wider diode buys its own current with
*            load on the node it discharges. On the extracted column (netlist what-ifs, read of
*            word 63, port 1): 2 x 1.50/0.30 read in 777 ps tt / 1314 ps ss against 774 / 1307
*            at 2 x 2.50/0.30; 2 x 1.25/0.30 786 / 1332; shorter 2 x 1.50/0.13 837 / 1422 (the
*            halo: a short lv NMOS has the higher Vt, Dyn-0 stays higher above LBL); longer
*            2 x 1.50/0.40 790 / 1341 and 2 x 2.50/0.50 810 / 1374 (gate load). The narrower
*            diode lowers the head by 1.0 um, which the column's area budget needs.
*   MDL      diode-connected NMOS making VDDLp = VDD - Vtn (0.30/0.13, item 3 there).
*   MPN1/MNN1 the N1 inverter on VDDLp (input LBLp) and MK, the LBL keeper from VDDLp, gate N1_p.
*            Kept although N1 does not rise in a read (lbl_partitioned item 3: MK acts as a weak
*            always-on pull-up): in the shared-Dyn-0 column N1 no longer drives the assist (the
*            stage's M1 takes OUT, see dyn0_stage.cdl), so MK with its gate on VSS would do the
*            same; the inverter is the seed's and costs no delay. MK 0.30/0.50.
* Port 0 reads NOT Q (its stack hangs on QB), port 1 reads Q.
.INCLUDE bitcell.cdl
.SUBCKT lbl_dyn1_part DYN0 DYN1 DIN RS0_0 RS0_1 RS0_2 RS0_3 RS0_4 RS0_5 RS0_6 RS0_7 RS0_8 RS0_9 RS0_10 RS0_11 RS0_12 RS0_13 RS0_14 RS0_15
+ RS1_0 RS1_1 RS1_2 RS1_3 RS1_4 RS1_5 RS1_6 RS1_7 RS1_8 RS1_9 RS1_10 RS1_11 RS1_12 RS1_13 RS1_14 RS1_15
+ WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13 WWL_14 WWL_15 VDD VSS
*.PININFO DYN0:B DYN1:B DIN:I RS0_0:I RS0_1:I RS0_2:I RS0_3:I RS0_4:I RS0_5:I RS0_6:I RS0_7:I
*+ RS0_8:I RS0_9:I RS0_10:I RS0_11:I RS0_12:I RS0_13:I RS0_14:I RS0_15:I RS1_0:I RS1_1:I RS1_2:I
*+ RS1_3:I RS1_4:I RS1_5:I RS1_6:I RS1_7:I RS1_8:I RS1_9:I RS1_10:I RS1_11:I RS1_12:I RS1_13:I
*+ RS1_14:I RS1_15:I WWL_0:I WWL_1:I WWL_2:I WWL_3:I WWL_4:I WWL_5:I WWL_6:I WWL_7:I WWL_8:I WWL_9:I
*+ WWL_10:I WWL_11:I WWL_12:I WWL_13:I WWL_14:I WWL_15:I VDD:B VSS:B
XR0 LBL0 LBL1 DIN RS0_0 RS1_0 WWL_0 VDD VSS bitcell
XR1 LBL0 LBL1 DIN RS0_1 RS1_1 WWL_1 VDD VSS bitcell
XR2 LBL0 LBL1 DIN RS0_2 RS1_2 WWL_2 VDD VSS bitcell
XR3 LBL0 LBL1 DIN RS0_3 RS1_3 WWL_3 VDD VSS bitcell
XR4 LBL0 LBL1 DIN RS0_4 RS1_4 WWL_4 VDD VSS bitcell
XR5 LBL0 LBL1 DIN RS0_5 RS1_5 WWL_5 VDD VSS bitcell
XR6 LBL0 LBL1 DIN RS0_6 RS1_6 WWL_6 VDD VSS bitcell
XR7 LBL0 LBL1 DIN RS0_7 RS1_7 WWL_7 VDD VSS bitcell
XR8 LBL0 LBL1 DIN RS0_8 RS1_8 WWL_8 VDD VSS bitcell
XR9 LBL0 LBL1 DIN RS0_9 RS1_9 WWL_9 VDD VSS bitcell
XR10 LBL0 LBL1 DIN RS0_10 RS1_10 WWL_10 VDD VSS bitcell
XR11 LBL0 LBL1 DIN RS0_11 RS1_11 WWL_11 VDD VSS bitcell
XR12 LBL0 LBL1 DIN RS0_12 RS1_12 WWL_12 VDD VSS bitcell
XR13 LBL0 LBL1 DIN RS0_13 RS1_13 WWL_13 VDD VSS bitcell
XR14 LBL0 LBL1 DIN RS0_14 RS1_14 WWL_14 VDD VSS bitcell
XR15 LBL0 LBL1 DIN RS0_15 RS1_15 WWL_15 VDD VSS bitcell
* port 0: Dyn-1 = LBL0; DYN0 is the column's shared Dyn-0 of port 0
MD_P0 DYN0 DYN0 LBL0 VSS sg13_lv_nmos w=3.00u l=0.30u ng=2 m=1
MDL_P0 VDD VDD VDDL0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPN1_P0 N1_0 LBL0 VDDL0 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MNN1_P0 N1_0 LBL0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MK_P0 LBL0 N1_0 VDDL0 VDD sg13_lv_pmos w=0.30u l=0.50u ng=1 m=1
* port 1: Dyn-1 = LBL1; DYN1 is the column's shared Dyn-0 of port 1
MD_P1 DYN1 DYN1 LBL1 VSS sg13_lv_nmos w=3.00u l=0.30u ng=2 m=1
MDL_P1 VDD VDD VDDL1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPN1_P1 N1_1 LBL1 VDDL1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MNN1_P1 N1_1 LBL1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MK_P1 LBL1 N1_1 VDDL1 VDD sg13_lv_pmos w=0.30u l=0.50u ng=1 m=1
.ENDS lbl_dyn1_part
