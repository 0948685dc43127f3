* okb_nor2_1: two-input NOR, Y = !(A|B). Hand-written schematic for LVS; never derived from the
* layout. NMOS 0.72/0.13 in parallel, PMOS 1.12/0.13 in series (A next to Y).
.SUBCKT okb_nor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MN1 Y B VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MP0 Y A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
