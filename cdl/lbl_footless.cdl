* lbl_footless: local block of the footless-domino read path, 16 words x 1 bit, both read ports.
* Hand-written schematic for LVS; never derived from the layout.
*
* Per read port p (0, 1): the 16 read ports of the bit cells form a 16-way AND-OR pull-down
* network on LBLp (RSp_i AND storage gate of word i). The head slice holds, per port:
*   MP_PREp   precharge PMOS, gate CLK (footless: no evaluate NMOS under the network); 0.60 um,
*             drawn as a notch of the 0.30 um keeper band: at 0.30 um LBL precharged so slowly at ss
*             (half swing 1.5 ns after the clock fell) that the sized head (N 0.30 um) had not reset
*             the global line by the end of the precharge half, and Q stayed high.
*   MP_Kp     keeper PMOS, gate OUTp, drain on LBLp. Its strength is set by its length Lk.
*             Sizing (keeperbench size lbl_footless, extracted layout): even the weakest keeper
*             that fits the half-slice (0.30/1.00, K = 0.05 with mu_p/mu_n = 0.26 measured)
*             gives UNA 0.75 V at tt, so the 0.36 V target does not bind; 0.30/1.00 holds the
*             node through an evaluate phase at ss and ff, 125 C. A first draft at 0.30/0.13
*             (K = 0.5) fought the read stack: 526 ps read delay against 356 ps at 1.00.
*   MP_INVp / MN_INVp  output inverter, high-skew (the output rises on a read). It drives the
*             column's global line (~70 fF of Metal4, half of it coupling to the next track).
*             Issue 12 (speed at the users' margin) re-sized it from P 1.00 / N 0.50 um, which
*             left LBL -> OUT at 361 ps of the column's 893 ps read (tt), to P 5.00 / N 0.30 um
*             (head_footless: a taller head): the wide PMOS drives the line, the narrow NMOS
*             moves the trip point up so the inverter fires early as LBL falls (N 0.50: 47 ps
*             slower at ss). UNA, which was 0.75 V, pays for it; see reports/study.md.
* Port 0 reads NOT Q (its stack hangs on QB), port 1 reads Q.
.INCLUDE bitcell.cdl
.SUBCKT lbl_footless CLK OUT0 OUT1 DIN RS0_0 RS0_1 RS0_2 RS0_3 RS0_4 RS0_5 RS0_6 RS0_7 RS0_8 RS0_9 RS0_10 RS0_11 RS0_12 RS0_13 RS0_14 RS0_15 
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
MP_PRE0 LBL0 CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP_K0 LBL0 OUT0 VDD VDD sg13_lv_pmos w=0.30u l=1.00u ng=1 m=1
MP_INV0 OUT0 LBL0 VDD VDD sg13_lv_pmos w=5.00u l=0.13u ng=1 m=1
MN_INV0 OUT0 LBL0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP_PRE1 LBL1 CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP_K1 LBL1 OUT1 VDD VDD sg13_lv_pmos w=0.30u l=1.00u ng=1 m=1
MP_INV1 OUT1 LBL1 VDD VDD sg13_lv_pmos w=5.00u l=0.13u ng=1 m=1
MN_INV1 OUT1 LBL1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ENDS lbl_footless
