* replica_bias: the leakage-replica current mirror of the diode-partitioned domino (Asyaei,
* seed 000, Fig. 2: M_RN, M_RP). Hand-written schematic for LVS; never derived from the layout.
*
* MRN  NMOS with its gate on VSS: the leakage of one port's 16-way network (16 read stacks whose
*      storage gate is on leak through one off 0.60/0.13 device each: 9.6 um), drawn as 4
*      fingers of 2.4 um. It follows the bit cell's NMOS band: 6.4 um (4 x 1.6) while the band
*      was 0.40 um; issue 12 widened the band to 0.60 um (cdl/bitcell.cdl), and the replica is
*      meant to leak what the 16 off read stacks leak.
* MRP  diode-connected PMOS (gate = drain = BIAS) carrying that current; it has the size of the
*      heads' keeper MP1 (0.50/0.13), so each MP1 on BIAS sources a 1:1 copy of the leakage.
* MCB  a PMOS gate capacitor from BIAS to VDD (2.0/2.0 um, about 30 fF): BIAS is a node of
*      leakage impedance; on the extracted block without it every CLK edge kicked BIAS by about
*      85 mV through the crossings of its Metal2 with the CLK track, and it crept back over ns.
* BIAS leaves on the Metal3 bias track (head.bias_y); CLK only passes through the slice (a
* feed-through so that the mirror can sit in a row of heads), so it has no device here.
.SUBCKT replica_bias BIAS CLK VDD VSS
*.PININFO BIAS:O CLK:I VDD:B VSS:B
MRP BIAS BIAS VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MRN BIAS VSS VSS VSS sg13_lv_nmos w=9.60u l=0.13u ng=4 m=1
MCB VDD BIAS VDD VDD sg13_lv_pmos w=2.00u l=2.00u ng=1 m=1
.ENDS replica_bias
