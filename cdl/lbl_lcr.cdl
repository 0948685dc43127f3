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
*             replica_bias mirror (MRN 6.4/0.13: one port's 16 read stacks leaking as they were
*             drawn first, 0.40 um each; MRP 0.50/0.13 diode-connected). MP_KB = W/0.13 sources
*             W/0.50 times the replica's current; a longer MP_KB a smaller copy.
*   MP_INVp / MN_INVp  output inverter, high-skew (the output rises on a read); it drives the
*             column's global line. MP_INV is drawn as two devices of 1.605 and 1.595 um side by
*             side (ng=2 here: the deck sums parallel devices' W).
* Port 0 reads NOT Q (its stack hangs on QB), port 1 reads Q.
*
* Sizes, and why. Issue 12 (speed at the users' noise margin, as the lead sized footless) on the
* extracted column_lcr (word 63, port 1) and this block biased by the extracted replica_bias:
*   - First drawn (main 662077d): precharge/keeper band 0.50 um, MP_KB 0.50/0.18, output
*     inverter P 1.00 / N 0.50 um, head 4.55 um. Column RS -> Q 670 ps tt / 1106 ps ss (stages tt
*     RS->LBL 172, LBL->global line 314, global line->merge node 134, merge->Q 50 ps; ss 286, 508,
*     224, 87; energy per read 1010 fJ tt). And it no longer held: since the bit cell's read
*     stack is 0.60 um (issue 12) the network leaks about 1.5 times what the replica (still
*     16 x 0.40 um) copies, and the DC hold at ff 125 C (evaluate, selects low, every word
*     storing 1) left LBL at 0.060 V (OUT 1.32 V).
*   - Keeper: MP_KB (and the band: precharge, MP_KF) 0.60/0.13, a 1.2:1 copy of the replica. DC
*     hold at ff 125 C, LBL: 1.068 V at 0.50/0.13, 1.163 V at 0.60/0.13, 1.231 V at 0.75/0.13,
*     0.822 V at 0.60/0.18, 0.976 V at 0.75/0.18 (0.8 VDD = 1.056 V; W scaled on the extracted
*     block). 0.60/0.13 as drawn: 1.168 V (ss 125 C: 1.004 V). A leakage-sized keeper does not
*     fight the read, so its size sets the hold, not the delay (sweep: keeper_w 0.75 reads 5 ps
*     tt, 9 ps ss slower, its drain on LBL); 0.75 would mirror the 0.60 um stacks 1:1 but costs
*     0.15 um of head height the area budget has no room for. The 0.60 um precharge resets LBL,
*     the global line and Q inside the precharge half at ss (Q 2 mV at the end of precharge,
*     3 mV idle).
*   - Output inverter P 3.20 (1.605 + 1.595) / N 0.30 um: the wide PMOS drives the ~70 fF Metal4
*     global line, the narrow NMOS (the narrowest contacted diffusion) moves the trip point up so
*     the inverter fires early as LBL falls. The PMOS is limited by the column's area budget (core
*     <= 1.15 x 1204.7 um2; the replica mirror's row spends 77 um2 of it): as one finger (the
*     footless head's way) 4.0 um would have needed a 7.45 um head, over budget even at 3.2 um;
*     drawn as two devices side by side the head is 5.055 um and the core 1384.5 um2 (+14.9 %).
*     `keeperbench size column_lcr` (RS -> Q tt / ss, core): P 2.4 486 / 802 ps, 2.8 470 / 778,
*     3.2 460 / 761 (1384.5 um2), 3.6 452 / 748 (1388.5 um2, over); N 0.50 474 / 790 (over).
*   - Result: column RS -> Q 460 ps tt / 761 ps ss (stages tt 187, 155, 78, 41 ps; ss 307, 258,
*     128, 68 ps), energy per read 1035 fJ tt / 820 fJ ss; block read 235 ps tt / 391 ps ss.
*     UNA of the block (average, noise on all inputs): 0.694 V tt, 0.726 V ss, 0.553 V ff (targets
*     0.360, 0.324, 0.396 V); the column's 0.710 V at tt. The 0.3 VDD target does not bind:
*     every speed knob of the head is at a limit (PMOS: the area budget; NMOS: its narrowest).
.INCLUDE bitcell.cdl
.SUBCKT lbl_lcr CLK BIAS OUT0 OUT1 DIN RS0_0 RS0_1 RS0_2 RS0_3 RS0_4 RS0_5 RS0_6 RS0_7 RS0_8 RS0_9 RS0_10 RS0_11 RS0_12 RS0_13 RS0_14 RS0_15
+ RS1_0 RS1_1 RS1_2 RS1_3 RS1_4 RS1_5 RS1_6 RS1_7 RS1_8 RS1_9 RS1_10 RS1_11 RS1_12 RS1_13 RS1_14 RS1_15
+ WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13 WWL_14 WWL_15 VDD VSS
*.PININFO CLK:I BIAS:I OUT0:O OUT1:O DIN:I RS0_0:I RS0_1:I RS0_2:I RS0_3:I RS0_4:I RS0_5:I RS0_6:I
*+ RS0_7:I RS0_8:I RS0_9:I RS0_10:I RS0_11:I RS0_12:I RS0_13:I RS0_14:I RS0_15:I RS1_0:I RS1_1:I
*+ RS1_2:I RS1_3:I RS1_4:I RS1_5:I RS1_6:I RS1_7:I RS1_8:I RS1_9:I RS1_10:I RS1_11:I RS1_12:I
*+ RS1_13:I RS1_14:I RS1_15:I WWL_0:I WWL_1:I WWL_2:I WWL_3:I WWL_4:I WWL_5:I WWL_6:I WWL_7:I
*+ WWL_8:I WWL_9:I WWL_10:I WWL_11:I WWL_12:I WWL_13:I WWL_14:I WWL_15:I VDD:B VSS:B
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
MP_PRE0 LBL0 CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP_KF0 LBL0 OUT0 KP0 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP_KB0 KP0 BIAS VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP_INV0 OUT0 LBL0 VDD VDD sg13_lv_pmos w=3.20u l=0.13u ng=2 m=1
MN_INV0 OUT0 LBL0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* port 1
MP_PRE1 LBL1 CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP_KF1 LBL1 OUT1 KP1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP_KB1 KP1 BIAS VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP_INV1 OUT1 LBL1 VDD VDD sg13_lv_pmos w=3.20u l=0.13u ng=2 m=1
MN_INV1 OUT1 LBL1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ENDS lbl_lcr
