* dyn0_stage: the shared main dynamic node (Dyn-0) stage of one read port of the diode-partitioned
* column with one Dyn-0 per port (column_partitioned_merged). Hand-written schematic for LVS;
* never derived from the layout.
*
* DYN is Dyn-0: the partition diodes MD of the column's four lbl_dyn1_part blocks (gate = drain =
* DYN) meet here on Metal4. The stage is seed 000's Dyn-0 part (lbl_partitioned's MPRE, MP1/MP2,
* M1/MEVAL, MPINV/MNINV), once per port for 64 words instead of once per block of 16:
*   MPRE     precharge PMOS, gate CLK.
*   MP1/MP2  the main keepers in series: MP1's gate is BIAS from the column's leakage-replica
*            mirror (replica_bias: MRP 0.50 um against one port's 16-stack network; MP1 0.50 um), MP2's gate
*            is OUT, so the keeper lets go once the output rises.
*   M1       the assist, in series with MEVAL (gate CLK), which keeps it from fighting MPRE at
*            the start of precharge.
*   MPINV/MNINV  output inverter, high-skew (OUT rises on a read); OUT is the column's Q.
*
* Sizes, and why (benches on the EXTRACTED column_partitioned_merged, 6 ns clock, read of word 63):
*   1. M1's gate is OUT, not a block's N1 as in lbl_partitioned: the N1 inverters run on VDDL
*      and do not rise in a read at SG13G2's 1.2 V (cdl/lbl_partitioned.cdl, items 2 and 3), and
*      with four partitions there would be four N1s for one Dyn-0. With OUT on its gate the assist
*      completes Dyn-0's fall once the output has begun to rise (positive feedback), and it is
*      off through precharge and through an evaluate phase without a read (OUT low), so the
*      leakage-sized keepers hold Dyn-0 (KIT-NOTES' hazard).
*   2. Dyn-0 carries the gate and drain of all four partition diodes (4 x 5.0/0.30 um), and it
*      falls only as far as LBL + Vtn: the read rides on the output inverter's trip point.
*      First draft MPINV 3.0 um (2 x 1.5, as lbl_partitioned): at ss the read of word 63 left Q1
*      at 0.93 V at the end of evaluate (below 0.9 VDD = 0.97 V): a failed read. Tried on the
*      extracted netlist: M1/MEVAL 0.6 -> 1.5 um did not help (Q1 0.90 V: more load on OUT);
*      MD 2.5 -> 1.5 um per finger made it worse (0.88 V: Dyn-0 follows LBL less low); MPINV
*      2 x 2.5 um raised the trip point and finished the read (Q1 1.06 V at ss); 2 x 3.5 um
*      gained only 30 ps more. Chosen: MPINV 5.0 um (2 x 2.5), MNINV minimum (0.30/0.13).
*   3. Issue 12 (speed at the users' noise margin; `keeperbench size column_partitioned_merged`,
*      build/column_partitioned_merged/sweep.json): MPRE, MP1 and MP2 2.00 -> 0.50 um. Their
*      drains sit on Dyn-0 and MP2's gate on OUT; on the extracted column (netlist what-ifs,
*      read of word 63, port 1, with the diode at 2 x 1.50/0.30) the read went 777 -> 735 ps at
*      tt and 1314 -> 1237 ps at ss at 1.00 um, and -> 708 / 1149 ps at 0.50 um. MP1 is now the
*      size of replica_bias's MRP (1:1, as in lbl_partitioned); the keepers still hold Dyn-0
*      through an evaluate phase at ff and 125 C with every word storing 1 (the column's test).
*      Tried and not taken: MPINV 2 x 3.5 um (-10 ps tt, -27 ps ss, but +1.0 um of stage height
*      each, over the column's 15 % area budget); M1/MEVAL 0.60 -> 1.50 um (+16 ps tt, +27 ps ss:
*      more load on OUT and Dyn-0).
.SUBCKT dyn0_stage DYN CLK BIAS OUT VDD VSS
*.PININFO DYN:B CLK:I BIAS:I OUT:O VDD:B VSS:B
MPRE DYN CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP1 KP BIAS VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP2 DYN OUT KP VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
M1 DYN OUT E VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MEVAL E CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MPINV OUT DYN VDD VDD sg13_lv_pmos w=5.00u l=0.13u ng=2 m=1
MNINV OUT DYN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ENDS dyn0_stage
