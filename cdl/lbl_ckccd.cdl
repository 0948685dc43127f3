* lbl_ckccd: local block of the controlled-keeper current-comparison-domino read path (CKCCD;
* Peiravi and Asaei, Integration 45 (2012) 22-32; seed 001, Fig. 4), 16 words x 1 bit, both
* read ports. Hand-written schematic for LVS; never derived from the layout.
*
* The devices of cdl/lbl_ccd.cdl (see there), with one change: the reference MN_REFp, which the
* mirrored network current is compared with, is controlled by the network: its gate is LBLp,
* not VDD. Network off: LBLp at VDD, the reference at full strength holds DYNp low (and resets it
* in precharge). Network on: the diode pulls LBLp down and throttles the reference, so the
* mirror fights less and the steady current of a held select is the network's alone.
* Seed 001 shows only the caption of its Fig. 4: the circuit follows the name and principle.
*
* A failed design, fixed (issue 12). With the shared periphery as column_footless's sizing left it
* (0.60 um read stacks, the rs_driver's 0.50 precharge/keeper band, the merge's 1.6 um pull-downs,
* the redesigned okb_clkbuf_4) the 64 x 1 column_ckccd did not reset at ss: Q was 1.079 V at the
* end of precharge and 1.07 V through the idle cycle (tt passed). Stage probes on the extracted
* column at ss, 50 % points after CLKIN fell at 12.03 ns: CLK 12.56, RS 13.04 (the clock buffer
* and the footed driver take 1.0 ns), LBL rises 13.39, DYN falls 14.01, X rises 14.14, the global
* line falls 14.71, the merge node rises 14.96, Q falls 15.25: after precharge ended (15.0).
* Two stages of this head were slow: DYN's reset through the 0.30/1.40 reference, whose gate is
* LBL itself (it only conducts as LBL comes back, and its 1.40 um gate loads LBL), 0.62 ns; and
* the global line's fall through the 0.40 um MN_I2 (a ~70 fF Metal4 line), 0.57 ns.
* What-ifs on the extracted column (those devices rescaled in the netlist): the reference
* 0.30/0.50 alone left Q at 0.16 V at the end of precharge, MN_I2 1.0 um alone 0.55 V; both with
* a 0.60 um precharge reset Q by 14.34 ns.
* What changed: the reference is 0.30/0.13 (the shortest gate: the most reset current and the
* least load on LBL; while the network pulls LBL down it is throttled, so it costs the read
* little), band B 0.50 (precharge, diode and mirror fingers), and the head was redrawn with the
* output driver apart from the sense inverter (cdl/lbl_ccd.cdl): MP_I2 3.50 / MN_I2 0.40, MP_I1
* 0.45 / MN_I1 0.80, one finger each. Chosen by `keeperbench size column_ckccd` (drawn and
* extracted, build/column_ckccd/sweep.json): the fastest at ss of the points that read and reset
* at tt and ss inside the core-area budget; the ss reset is what stops MN_I2 at 0.40 (0.30: Q
* 0.55 V at the end of precharge), MP_I1 at 0.45 (0.30: 0.26 V), the reference at 0.13 (0.50:
* 0.27 V) and band B at 0.50 (0.30: 0.75 V); the area budget stops MP_I2 (4.0: 1392.7 um2 >
* 1385.4) and MN_I1 (the NMOS row's height). Column read RS -> Q: 796 ps tt and 1303 ps ss (no
* reset) before, 495 ps and 821 ps after (Q 0.036 V at the end of precharge at ss).
* Port 0 reads NOT Q (its stack hangs on QB), port 1 reads Q.
.INCLUDE bitcell.cdl
.SUBCKT lbl_ckccd CLK OUT0 OUT1 DIN RS0_0 RS0_1 RS0_2 RS0_3 RS0_4 RS0_5 RS0_6 RS0_7 RS0_8 RS0_9 RS0_10 RS0_11 RS0_12 RS0_13 RS0_14 RS0_15 
+ RS1_0 RS1_1 RS1_2 RS1_3 RS1_4 RS1_5 RS1_6 RS1_7 RS1_8 RS1_9 RS1_10 RS1_11 RS1_12 RS1_13 RS1_14 RS1_15 
+ WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13 WWL_14 WWL_15 VDD VSS
*.PININFO CLK:I OUT0:O OUT1:O DIN:I RS0_0:I RS0_1:I RS0_2:I RS0_3:I RS0_4:I RS0_5:I RS0_6:I RS0_7:I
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
MP_PRE0 LBL0 CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP_D0 LBL0 LBL0 VDD VDD sg13_lv_pmos w=0.50u l=0.34u ng=1 m=1
MP_MA0 DYN0 LBL0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP_MB0 DYN0 LBL0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MN_REF0 DYN0 LBL0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP_I10 X0 DYN0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN_I10 X0 DYN0 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP_I20 OUT0 X0 VDD VDD sg13_lv_pmos w=3.50u l=0.13u ng=1 m=1
MN_I20 OUT0 X0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP_PRE1 LBL1 CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP_D1 LBL1 LBL1 VDD VDD sg13_lv_pmos w=0.50u l=0.34u ng=1 m=1
MP_MA1 DYN1 LBL1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP_MB1 DYN1 LBL1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MN_REF1 DYN1 LBL1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP_I11 X1 DYN1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN_I11 X1 DYN1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP_I21 OUT1 X1 VDD VDD sg13_lv_pmos w=3.50u l=0.13u ng=1 m=1
MN_I21 OUT1 X1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
.ENDS lbl_ckccd
