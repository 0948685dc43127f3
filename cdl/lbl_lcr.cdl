* lbl_lcr: local block of the footless-domino read path with a leakage-current-replica (LCR)
* keeper, 16 words x 1 bit, both read ports. Hand-written schematic for LVS; never derived from
* the layout.
*
* Seed 001 names LCR only in its table (line 92: power and delay); it draws no LCR schematic.
* The circuit is Lih, Tzartzanis and Walker, "A leakage current replica keeper for dynamic
* circuits", IEEE JSSC 42 (2007) 48-55: the conventional keeper plus one extra PMOS per gate
* whose gate is the bias of a current mirror shared by many gates, fed by a replica of the
* pull-down network's leakage.
*
* Per read port p (0, 1): the 16 read ports of the bit cells form a 16-way AND-OR pull-down
* network on LBLp (RSp_i AND storage gate of word i). The head slice holds, per port:
*   MP_PREp   precharge PMOS, gate CLK (footless: no evaluate NMOS under the network)
*   MP_KFp    feedback keeper PMOS, gate OUTp: the keeper lets go once the output rises
*   MP_KBp    in series with it (shared diffusion KPp), gate BIAS from the column's one
*             replica_bias mirror (MRN: one port's 16 read stacks leaking, 6.4/0.13; MRP 0.50/0.13
*             diode-connected). At MP_KB = 0.50/0.13 the keeper sources a 1:1 copy of the
*             network's worst-case leakage (every word storing 1); a longer MP_KB a smaller copy.
*   MP_INVp / MN_INVp  output inverter, high-skew (the output rises on a read)
* Port 0 reads NOT Q (its stack hangs on QB), port 1 reads Q.
*
* Sizes, and why (`keeperbench size lbl_lcr` on the extracted block biased by the extracted
* replica_bias; it walks MP_KB's length, weakest first):
*   - The keeper band is 0.50 um wide (the footless head's is 0.30) so that MP_KB has the
*     mirror's reference width: a first draft with a 0.30 um band made a 0.6:1 copy at best.
*   - A keeper that mirrors less than the leakage does not hold, but one evaluate phase never
*     shows it (nA against tens of fF): held as a DC state at ff 125 C (evaluate, selects low,
*     every word storing 1) LBL sits at 0.117 V with MP_KB 0.50/0.50, 0.123 V at 0.35, 0.855 V
*     at 0.25 (below 0.8 VDD = 1.056 V), 1.083 V at 0.18 and 1.246 V at 0.13. Hence the DC hold
*     of this variant's benches (lbl_lcr.bench_block: Block.extra hold_dc). The ladder chose
*     0.50/0.18, the weakest that holds; its margin at ff 125 C is thin (1.083 against 1.056 V),
*     and 0.13 (1:1) reads exactly as fast (320.9 ps tt, 541.3 ps ss, same energy to 0.01 fJ).
*   - UNA does not depend on the keeper (0.741 V tt, 0.606 V ff 125 C at every rung): the noise
*     pulse leaves the read stacks below threshold and a leakage-sized keeper adds no margin.
*     The 0.3 VDD target does not bind.
*   - Precharge 0.50/0.13 (the band's width); output inverter as the footless head's.
.INCLUDE bitcell.cdl
.SUBCKT lbl_lcr CLK BIAS OUT0 OUT1 DIN RS0_0 RS0_1 RS0_2 RS0_3 RS0_4 RS0_5 RS0_6 RS0_7 RS0_8 RS0_9 RS0_10 RS0_11 RS0_12 RS0_13 RS0_14 RS0_15
+ RS1_0 RS1_1 RS1_2 RS1_3 RS1_4 RS1_5 RS1_6 RS1_7 RS1_8 RS1_9 RS1_10 RS1_11 RS1_12 RS1_13 RS1_14 RS1_15
+ WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13 WWL_14 WWL_15 VDD VSS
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
* port 0
MP_PRE0 LBL0 CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP_KF0 LBL0 OUT0 KP0 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP_KB0 KP0 BIAS VDD VDD sg13_lv_pmos w=0.50u l=0.18u ng=1 m=1
MP_INV0 OUT0 LBL0 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN_INV0 OUT0 LBL0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* port 1
MP_PRE1 LBL1 CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP_KF1 LBL1 OUT1 KP1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP_KB1 KP1 BIAS VDD VDD sg13_lv_pmos w=0.50u l=0.18u ng=1 m=1
MP_INV1 OUT1 LBL1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN_INV1 OUT1 LBL1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS lbl_lcr
