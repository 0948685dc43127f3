* okb_clkbuf_8: precharge clock buffer x8, X = A. Hand-written schematic for LVS; never derived
* from the layout. Stage 1: 2 finger(s) (NMOS 0.72/0.13, PMOS 1.20/0.13 each); stage 2: 8 fingers.
.SUBCKT okb_clkbuf_8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w=1.44u l=0.13u ng=2 m=1
MP0 n1 A VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=2 m=1
MN1 X n1 VSS VSS sg13_lv_nmos w=5.76u l=0.13u ng=8 m=1
MP1 X n1 VDD VDD sg13_lv_pmos w=9.60u l=0.13u ng=8 m=1
.ENDS
