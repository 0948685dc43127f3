* okb_inv_8: row-cell inverter, Y = !A. Hand-written schematic for LVS; never derived from the layout.
* 8 finger(s) of NMOS 0.72/0.13 and PMOS 1.20/0.13 (W below is the total).
.SUBCKT okb_inv_8 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=5.76u l=0.13u ng=8 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=9.60u l=0.13u ng=8 m=1
.ENDS
