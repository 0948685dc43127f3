* lbl_partitioned: local block of the diode-partitioned domino read path (Asyaei, seed 000,
* Fig. 2), 16 words x 1 bit, both read ports. Hand-written schematic for LVS; never derived
* from the layout.
*
* Per read port p (suffix _Pp on the seed's device names):
*   Dyn-1 = LBLp: the 16 read stacks of the bit cells (RSp_i AND storage gate of word i).
*   Dyn-0 = DYNp: the main dynamic node, driving the output inverter.
*   MPRE     precharge PMOS of Dyn-0, gate CLK.
*   MP1/MP2  the main keepers in series: MP1's gate is BIAS from the shared leakage-replica mirror
*            (cell replica_bias: MRP/MRN), so it sources a replica of the network's leakage;
*            MP2's gate is OUTp, so the keeper lets go once the output rises.
*   MD       the partition diode, gate = drain = DYNp, source LBLp: LBLp precharges through it
*            from DYNp to VDD - Vtn, and a read pulls DYNp down through it.
*   M1       the assist, gate N1_p, in series with MEVAL (gate CLK): DYNp cannot fall below
*            LBLp + Vtn through MD; M1 finishes the discharge once N1 rises. MEVAL keeps M1 from
*            fighting MPRE at the start of precharge.
*   MDL      the diode-connected NMOS that makes VDDLp = VDD - Vtn. It supplies the N1 inverter
*            (MPN1/MNN1, input LBLp) and the LBL keeper MK (gate N1_p).
*   MPINV/MNINV  output inverter, high-skew (OUT rises on a read).
* Port 0 reads NOT Q (its stack hangs on QB), port 1 reads Q.
*
* Sizes, and why (every number from benches on the EXTRACTED block biased by the EXTRACTED
* replica_bias, tt and ss, 3 ns clock; the study's JSON has them):
*   1. The PMOS on VDDL (MPN1, MK) sit in the VDD NWell: a VDDL well would need NW.b1 = 1.8 um
*      from the VDD well, and port 0's and port 1's VDDL wells would touch at the slice centre.
*      First draft (schematic): MPN1 0.30/0.13, MK 0.30/0.13 failed: N1 never rose (MD's
*      coupling even pulled it below ground), MK fought the read, VDDL fell to 0.53 V.
*      Fix: MPN1 1.00/0.13, MK weak (0.30/0.50; MK's length is the sizing ladder).
*   2. Extracted layout with the seed's sizing idea (MD 1.0/0.13, MPINV/MNINV 1.0/0.3): a read
*      took 730 ps at tt and did not complete at ss. Through MD alone DYN only falls to
*      LBL + Vtn (about 0.6 V), where the output inverter sat at its threshold, and the assist
*      came late: the N1 inverter runs on VDDL (0.63-0.78 V in read cycling) with its PMOS body
*      on VDD (|Vtp| about 0.55 V there), so MPN1 turns on only when LBL is almost at ground;
*      at ss it does not turn on at all (N1 stays below 0.1 V through the read). The seed's
*      chain (Dyn-1 low -> N1 up -> M1 on) needs VDD - Vtn - |Vtp| of headroom that SG13G2's
*      lv devices at 1.2 V do not leave. Fix, topology kept: the read completes through MD
*      and a high-skew output inverter alone, at every corner:
*      - MPINV 3.00/0.13 against MNINV 0.30/0.13 (high-skew: OUT rises while DYN is still at
*        LBL + Vtn). MNINV stays minimum length: a longer lv NMOS is STRONGER at Vgs near Vt
*        (the halo lowers the Vt of long devices; 0.30/0.30 and 0.30/0.50 were slower).
*      - MD 2 x 2.50/0.30 (from 1.00/0.13): wider, and longer for a lower Vt (same halo
*        effect), so DYN follows LBL lower and faster.
*   3. KIT-NOTES' cycle-time hazard: LBL precharges through MD to a level that creeps up when
*      idle (MK ties it to VDDL, which creeps up as MDL's current falls to leakage). The first
*      read after idle cycles at ss reached only 0.82 V at the strobe (MD 3.0/0.2, MPINV 2.0,
*      MDL 1.0). With MDL 0.30/0.13 (VDDL and LBL creep less) and MD as above it reaches 1.02 V.
*      The price: VDDL sags to 0.56 V (tt) / 0.48 V (ss) in read cycling and N1 stays below
*      0.1 V through a read at both corners, so the assist M1 never conducts in this design:
*      it and the N1 inverter are the seed's topology, kept, but inert here (MK, gate N1, is a
*      weak always-on pull-up from VDDL). With MDL 1.00/0.13 N1 reaches 0.62 V at tt, after OUT
*      has risen (no delay gain), and the ss first read drops to 1.00 V: not worth it.
*   4. Issue 12 (speed at the users' noise margin; bit cell NMOS band 0.60 um, merge pull-downs
*      1.6 um): in column_partitioned at ss the global line was no longer reset in precharge
*      (Q1 0.13 V at the end of precharge, > 0.1 VDD): MNINV 0.30 um, the only device that pulls
*      the ~70 fF Metal4 global line down, was too weak. Netlist what-ifs on the extracted
*      column (word 63, port 1, tt / ss): as drawn 837 / 1364 ps (precharge failing at ss);
*      MNINV 0.60: 878 / 1459 ps, precharge resets; MPINV 6.0 + MNINV 0.60: 757 / 1264;
*      MPINV 4.0: 778 / 1271 (precharge failing); MD 2 x 1.50: 872 ps tt (slower: the block's
*      own Dyn-0 is small, the diode's drive counts more than its load). Chosen: MNINV 0.60
*      (B5 band already 0.60 high for M1/MEVAL: no area), MPINV 4.00 (as the footless head's
*      global-line driver; +1.0 um of head height, head_partitioned.height 16.35). The column
*      cannot meet issue 12's area budget (1.15 x 1204.7 um2) with a full Dyn-0 stage in every
*      head: its core is 1582 um2 (see column_partitioned_merged for the paper's arrangement).
*   The main keepers MP1/MP2 carry a leakage-sized current (MP1 mirrors MRP 1:1); they hold
*   DYN through an evaluate phase at ss and 125 C (KIT-NOTES' hazard) because M1's gate (N1)
*   stays low while LBL is high, so M1/MEVAL in series leak far less than MRN's 9.6 um.
.INCLUDE bitcell.cdl
.SUBCKT lbl_partitioned CLK BIAS OUT0 OUT1 DIN RS0_0 RS0_1 RS0_2 RS0_3 RS0_4 RS0_5 RS0_6 RS0_7 RS0_8 RS0_9 RS0_10 RS0_11 RS0_12 RS0_13 RS0_14 RS0_15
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
* port 0: Dyn-0 = DYN0, Dyn-1 = LBL0
MPRE_P0 DYN0 CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP1_P0 KP0 BIAS VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP2_P0 DYN0 OUT0 KP0 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MD_P0 DYN0 DYN0 LBL0 VSS sg13_lv_nmos w=5.00u l=0.30u ng=2 m=1
M1_P0 DYN0 N1_0 E0 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MEVAL_P0 E0 CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MPINV_P0 OUT0 DYN0 VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=1 m=1
MNINV_P0 OUT0 DYN0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MDL_P0 VDD VDD VDDL0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPN1_P0 N1_0 LBL0 VDDL0 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MNN1_P0 N1_0 LBL0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MK_P0 LBL0 N1_0 VDDL0 VDD sg13_lv_pmos w=0.30u l=0.50u ng=1 m=1
* port 1: Dyn-0 = DYN1, Dyn-1 = LBL1
MPRE_P1 DYN1 CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP1_P1 KP1 BIAS VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP2_P1 DYN1 OUT1 KP1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MD_P1 DYN1 DYN1 LBL1 VSS sg13_lv_nmos w=5.00u l=0.30u ng=2 m=1
M1_P1 DYN1 N1_1 E1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MEVAL_P1 E1 CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MPINV_P1 OUT1 DYN1 VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=1 m=1
MNINV_P1 OUT1 DYN1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MDL_P1 VDD VDD VDDL1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPN1_P1 N1_1 LBL1 VDDL1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MNN1_P1 N1_1 LBL1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MK_P1 LBL1 N1_1 VDDL1 VDD sg13_lv_pmos w=0.30u l=0.50u ng=1 m=1
.ENDS lbl_partitioned
