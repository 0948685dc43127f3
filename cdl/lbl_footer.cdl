* lbl_footer: local block of domino with a diode-connected footer (Daimary/Aneesh, seed 001,
* Fig. 3), 16 words x 1 bit, both read ports. Hand-written schematic for LVS; never derived from
* the layout.
*
* The footer sits under the 16-way network: the bit cells are bitcell_rg, whose read stacks end
* on a read ground RGNDp per port (Metal2 through the column) instead of the storage VSS. Per port
* p the head holds lbl_footless's devices (precharge, keeper, high-skew inverter; sizes below) and
*   MN_Dp  diode-connected NMOS, RGNDp -> VSS, gate on RGNDp (1.00/0.13). In standby the
*          network's leakage lifts RGNDp until the diode carries it: the off read devices then
*          see a negative Vgs, more body effect and less Vds (stacking).
*   MN_Ep  evaluate switch beside the diode, RGNDp -> VSS, gate CLK (2.00/0.13, two fingers).
*          The read current flows through it.
* Speed sizing (issue 12; `keeperbench size column_footer`, build/column_footer/sweep.json), on
* the extracted column_footer, word 63, port 1, RS -> Q (stages RS->LBL / LBL->global line /
* ->merge node / ->Q):
*   first design (0.40 um bit-cell band, inverter 1.00/0.50, footer 0.50, precharge 0.30,
*   keeper 0.30/1.00): tt 954 ps (272/385/208/89), ss 1595 ps (461/637/350/147); core 1450 um2.
*   chosen: inverter P 4.00 / N 0.30 (it drives the ~70 fF Metal4 global line; N at the narrowest
*   contacted Activ so that it trips early), footer fingers 1.00 (switch 2.00: RS -> LBL 263 ->
*   234 ps at tt), precharge 0.60 and keeper 0.60/1.60: tt 541 ps (234/185/81/41), ss 880 ps
*   (375/302/135/68); energy/read 1048 fJ tt, 828 fJ ss; core 1649 um2; column UNA > 0.95 VDD
*   at tt and ss (no flip at the bench's top). Why the precharge band is 0.60: at 0.30 (and
*   0.45) Q was still high at the end of precharge at ss: the column clock falls in ~0.8 ns
*   (the footer switches add to its load), RS falls late, and LBL and then the global line
*   (0.30 um NMOS on ~70 fF) do not return in time. The keeper shares the band's width; 1.60 is
*   the longest that fits, 1.25x the first design's 0.30/1.00.
*   Local block (lblbench, extracted): read 315 ps tt, 524 ps ss; UNA avg 0.85 V tt, >= 1.03 V ss,
*   0.69 V ff (targets 0.36/0.32/0.40 V: the target does not bind); holds at tt/ss/ff 125 C.
*   Area: the 15 % budget over column_footless's first core (1386 um2) is out of reach for this
*   circuit at any size: the read-ground bit cell is 6.03 um wide (four cut NMOS chains), so the
*   64 rows alone take 1274 um2.
* The figures below (cost and gain, plain diode, precharge hold) are from the first design.
* Why the switch (first design, recorded): the plain diode footer (the paper's figure: three
* diode fingers, 1.50/0.13, no switch; drawn, LVS-clean, extracted) does not read at all. Read
* cycles of word 15 on the extracted block: at tt LBL1 falls only to 0.92 V in the first cycle
* and 1.03 V in steady state, RGND1 rises to 0.49 V (about Vtn) and is still 0.39 V when the next
* evaluate starts; OUT1 never rises. At ss: LBL1 0.98 V, RGND1 0.43 V, 0.37 V left. The diode
* conducts only near Vtn, so the read current collapses as the foot charges; the keeper then
* holds LBL high (on the schematic, even with the keeper removed, LBL stalls at 0.58 V at tt and
* 0.78 V at ss: no read at ss). With MN_E the foot is at 0.05-0.06 V when CLK rises and 0.08 V at
* most during a read (extracted, tt), LBL1 falls to ground, and the read completes at tt and ss.
* Cost and gain (extracted, against lbl_footless drawn and extracted by the same flow, lblbench):
*   read delay +12 % (tt 397 vs 356 ps, ss 672 vs 600 ps); energy per read +10 % (tt), idle
*   cycle +19 % (CLK drives 2 um more gate); standby leakage in precharge hold (CLK low, switch
*   off) -19 % at 25 C and -22 % at 125 C (tt), -17 % / -19 % (ss); in evaluate hold the switch
*   is on, there is no stacking, and the CLK gate leakage of MN_E makes it +5 % at 25 C.
*   Area +20 % (the read-ground bit cell and head are 6.03 um wide against 5.01 um).
* In precharge hold the diode holds RGND0 at 0.12 V and RGND1 at 0.04 V (tt, 25 C; port 0's lower
* devices are on with Q = 0). On the schematic a clocked foot alone (no diode) lets RGND0 float to
* 0.38 V and leaks 8 % less at 25 C (4 % at 125 C) than with the diode: the diode clamps the
* foot; it adds no leakage saving of its own in this topology.
* Keeper (first design): `keeperbench size lbl_footer` kept the weakest rung, 0.30/1.00 (K = 0.05):
* UNA avg 0.99 V at tt, 0.80 V at ff 125 C; the 0.36 V target did not bind.
* Port 0 reads NOT Q (its stack hangs on QB), port 1 reads Q.
.INCLUDE bitcell_rg.cdl
.SUBCKT lbl_footer CLK OUT0 OUT1 DIN RS0_0 RS0_1 RS0_2 RS0_3 RS0_4 RS0_5 RS0_6 RS0_7 RS0_8 RS0_9 RS0_10 RS0_11 RS0_12 RS0_13 RS0_14 RS0_15 
+ RS1_0 RS1_1 RS1_2 RS1_3 RS1_4 RS1_5 RS1_6 RS1_7 RS1_8 RS1_9 RS1_10 RS1_11 RS1_12 RS1_13 RS1_14 RS1_15 
+ WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13 WWL_14 WWL_15 VDD VSS
*.PININFO CLK:I OUT0:O OUT1:O DIN:I RS0_0:I RS0_1:I RS0_2:I RS0_3:I RS0_4:I RS0_5:I RS0_6:I RS0_7:I
*+ RS0_8:I RS0_9:I RS0_10:I RS0_11:I RS0_12:I RS0_13:I RS0_14:I RS0_15:I RS1_0:I RS1_1:I RS1_2:I
*+ RS1_3:I RS1_4:I RS1_5:I RS1_6:I RS1_7:I RS1_8:I RS1_9:I RS1_10:I RS1_11:I RS1_12:I RS1_13:I
*+ RS1_14:I RS1_15:I WWL_0:I WWL_1:I WWL_2:I WWL_3:I WWL_4:I WWL_5:I WWL_6:I WWL_7:I WWL_8:I WWL_9:I
*+ WWL_10:I WWL_11:I WWL_12:I WWL_13:I WWL_14:I WWL_15:I VDD:B VSS:B
XR0 LBL0 LBL1 DIN RS0_0 RS1_0 WWL_0 RGND0 RGND1 VDD VSS bitcell_rg
XR1 LBL0 LBL1 DIN RS0_1 RS1_1 WWL_1 RGND0 RGND1 VDD VSS bitcell_rg
XR2 LBL0 LBL1 DIN RS0_2 RS1_2 WWL_2 RGND0 RGND1 VDD VSS bitcell_rg
XR3 LBL0 LBL1 DIN RS0_3 RS1_3 WWL_3 RGND0 RGND1 VDD VSS bitcell_rg
XR4 LBL0 LBL1 DIN RS0_4 RS1_4 WWL_4 RGND0 RGND1 VDD VSS bitcell_rg
XR5 LBL0 LBL1 DIN RS0_5 RS1_5 WWL_5 RGND0 RGND1 VDD VSS bitcell_rg
XR6 LBL0 LBL1 DIN RS0_6 RS1_6 WWL_6 RGND0 RGND1 VDD VSS bitcell_rg
XR7 LBL0 LBL1 DIN RS0_7 RS1_7 WWL_7 RGND0 RGND1 VDD VSS bitcell_rg
XR8 LBL0 LBL1 DIN RS0_8 RS1_8 WWL_8 RGND0 RGND1 VDD VSS bitcell_rg
XR9 LBL0 LBL1 DIN RS0_9 RS1_9 WWL_9 RGND0 RGND1 VDD VSS bitcell_rg
XR10 LBL0 LBL1 DIN RS0_10 RS1_10 WWL_10 RGND0 RGND1 VDD VSS bitcell_rg
XR11 LBL0 LBL1 DIN RS0_11 RS1_11 WWL_11 RGND0 RGND1 VDD VSS bitcell_rg
XR12 LBL0 LBL1 DIN RS0_12 RS1_12 WWL_12 RGND0 RGND1 VDD VSS bitcell_rg
XR13 LBL0 LBL1 DIN RS0_13 RS1_13 WWL_13 RGND0 RGND1 VDD VSS bitcell_rg
XR14 LBL0 LBL1 DIN RS0_14 RS1_14 WWL_14 RGND0 RGND1 VDD VSS bitcell_rg
XR15 LBL0 LBL1 DIN RS0_15 RS1_15 WWL_15 RGND0 RGND1 VDD VSS bitcell_rg
MP_PRE0 LBL0 CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP_K0 LBL0 OUT0 VDD VDD sg13_lv_pmos w=0.60u l=1.60u ng=1 m=1
MP_INV0 OUT0 LBL0 VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=1 m=1
MN_INV0 OUT0 LBL0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP_PRE1 LBL1 CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP_K1 LBL1 OUT1 VDD VDD sg13_lv_pmos w=0.60u l=1.60u ng=1 m=1
MP_INV1 OUT1 LBL1 VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=1 m=1
MN_INV1 OUT1 LBL1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN_D0 RGND0 RGND0 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
MN_E0 RGND0 CLK VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2 m=1
MN_D1 RGND1 RGND1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
MN_E1 RGND1 CLK VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2 m=1
.ENDS lbl_footer
