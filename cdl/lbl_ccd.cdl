* lbl_ccd: local block of the current-comparison-domino read path (CCD; Peiravi and Asyaei,
* IEEE TVLSI 21(5), 2013; seed 001, Fig. 5), 16 words x 1 bit, both read ports.
* Hand-written schematic for LVS; never derived from the layout.
*
* Per read port p (0, 1): the 16 read ports of the bit cells form the 16-way AND-OR pull-down
* network on LBLp (RSp_i AND storage gate of word i); their sources are the cells' own VSS, so the
* network's current is taken from its top. The head slice holds, per port:
*   MP_PREp   precharge PMOS, gate CLK: LBLp at VDD in precharge, so the mirror is off and the
*             reference resets DYNp; off in evaluate
*   MP_Dp     diode-connected PMOS (gate = drain = LBLp): carries the network's current
*   MP_MAp, MP_MBp  mirror PMOS (gate LBLp), two fingers: copy the network current onto DYNp
*   MN_REFp   reference NMOS, gate at VDD: the fixed current the mirrored read current is
*             compared with (the CCD's keeper). Its length is the robustness knob
*             (keeperbench size lbl_ccd). DYNp carries only the mirror's and the reference's
*             drains and the first inverter's gates: the 16 bit-line drains stay on LBLp.
*   MP_I1p / MN_I1p  the sense inverter (one finger each), DYNp -> Xp
*   MP_I2p / MN_I2p  the output driver, Xp -> OUTp: OUTp rises on a read, as in every variant;
*             in the column it drives the ~70 fF Metal4 global line and a merge gate.
* While a select is high the stack, the diode and the mirror-reference pair draw a steady
* current; lblbench.run_static reports it and the energy per read counts it.
* Sizing on the schematic first (cdl benches, tt, earlier inverter sizes): a reference at the
* length that fits beside the inverters in the standard head (0.15/0.34, 45 uA) cost 158 fJ and
* 228 ps per read; 0.30/0.34 (the narrowest contacted chain) 211 fJ and 287 ps; 1:1 mirrors
* with that reference never fire.
* A reference row of its own (head_ccd.height) lets it be 0.30/1.40: 117 fJ and 257 ps, the
* unity noise gain unchanged (0.66-0.68 V at tt), so the head is taller instead.
* PMOS lengths set little ratio here: the mirror ratio comes from widths (two fingers on one).
* On the extracted block (tt) the read takes 480 ps: LBLp still falls nearly to ground (the 0.30
* diode cannot carry the stack's current near VDD - |Vtp|) and the mirror fires late. What-ifs
* on the extracted netlist: mirror fingers of 0.60 each, 408 ps (band B has one width, and a
* wider band B pushes band A past the NWell edge); a stronger diode is slower and draws more
* (with those fingers, a 0.60/0.13 diode: 440 ps and 182 fJ against 408 ps and 157 fJ), as it
* takes the read current from the mirror;
* the inverters' sizes move the delay by under 3 %.
* Changed after the 64 x 1 column (column_ccd/column_ckccd): with MP_I2 at 0.60 um (band A at
* 0.60) OUTp, which drives the column's Metal4 global line and a merge gate, rose so slowly that
* the controlled-keeper column's read at ss was unfinished at the end of evaluate (Q 0.84 V <
* 0.9 VDD; LBL -> OUT 0.88 ns, OUT -> Q 0.64 ns against footless's 0.59 and 0.49 ns). Band A is
* now 1.00 um (MP_I2 and each MP_I1 finger): the ss column read ends at full swing (RS -> Q
* 1.63 ns). The wider band needs its own NWell edge and a taller head ([head_ccd] nwell_y,
* height in rules/slice.toml).
* Sized for speed in the column (issue 12, `keeperbench size column_ccd`, drawn and extracted,
* build/column_ccd/sweep.json), with the shared periphery as column_footless's sizing left it.
* Before (output inverter 1.00 / 0.40 um, I1 two fingers of 1.00 / 0.40, band B 0.30): column read
* RS -> Q 786 ps at tt and 1283 ps at ss, and at ss Q reset only 0.31 ns before precharge
* ended (stage probes at ss after CLKIN fell at 12.03 ns: LBL rises 13.35, DYN falls 13.47, X
* 13.59, the global line falls 14.16 through the 0.40 um MN_I2, Q 14.69), and the output
* inverter's 1.0 um PMOS made LBL -> global line the slowest stage. The head was redrawn: band A
* and NMOS row 1 are each two diffusions, the output driver (MP_I2/MN_I2, one finger each,
* independently sized) and the sense inverter (MP_I1/MN_I1, one finger each), so that the driver
* of the global line can be wide while DYN only carries a small sense inverter (a wide MP_I1 slows
* DYN: 1.00 against 0.45 um, 892 against 874 ps at ss in the sweep round before, with MN_I2 0.60).
* Chosen: the fastest at ss of the points that read and reset at tt and ss within the core-area
* budget: band B 0.50, MP_I2 3.50 / MN_I2 0.50, MP_I1 0.45 / MN_I1 0.80, reference 0.30/1.40: RS
* -> Q 526 ps at tt and 866 ps at ss (Q 0.04 V at the end of precharge at ss). What stops each
* knob: the reference is the longest that fits the half-slice (the weakest: 1.00 is slower) at the
* narrowest contacted width; the ss reset stops MN_I2 (0.40: Q 0.32 V at the end of precharge) and
* MP_I1 (0.30: 0.11 V); the area budget stops MP_I2 (4.00: 1392.7 um2 > 1385.4), band B (0.60:
* 1393.6 um2) and MN_I1 (0.60 is slower, wider raises the NMOS row). The head's height (8.80) and
* NWell edge (6.02) are the least these sizes need.
* Port 0 reads NOT Q (its stack hangs on QB), port 1 reads Q.
.INCLUDE bitcell.cdl
.SUBCKT lbl_ccd CLK OUT0 OUT1 DIN RS0_0 RS0_1 RS0_2 RS0_3 RS0_4 RS0_5 RS0_6 RS0_7 RS0_8 RS0_9 RS0_10 RS0_11 RS0_12 RS0_13 RS0_14 RS0_15 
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
MN_REF0 DYN0 VDD VSS VSS sg13_lv_nmos w=0.30u l=1.40u ng=1 m=1
MP_I10 X0 DYN0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN_I10 X0 DYN0 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP_I20 OUT0 X0 VDD VDD sg13_lv_pmos w=3.50u l=0.13u ng=1 m=1
MN_I20 OUT0 X0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_PRE1 LBL1 CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP_D1 LBL1 LBL1 VDD VDD sg13_lv_pmos w=0.50u l=0.34u ng=1 m=1
MP_MA1 DYN1 LBL1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP_MB1 DYN1 LBL1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MN_REF1 DYN1 VDD VSS VSS sg13_lv_nmos w=0.30u l=1.40u ng=1 m=1
MP_I11 X1 DYN1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN_I11 X1 DYN1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP_I21 OUT1 X1 VDD VDD sg13_lv_pmos w=3.50u l=0.13u ng=1 m=1
MN_I21 OUT1 X1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS lbl_ccd
