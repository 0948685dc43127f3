* gbl_merge4: global bit-line merge, a 4-input dynamic OR (footless domino), one read port.
* Hand-written schematic for LVS; never derived from the layout.
*
* Inputs IN0..IN3 are local-block outputs (low in precharge, rising on a read): they are
* monotonic in evaluate, so the pull-down network needs no clocked foot.
*   MP_PRE   precharge PMOS, gate CLK: X high while CLK is low
*   MN_PDi   one pull-down per input, X to VSS, 1.60 um (drawn sharing source/drain contacts)
*   MP_K     keeper PMOS, gate OUT, minimum size (the same strength as the local block's keeper)
*   MP_INV / MN_INV  output inverter, high-skew (OUT rises on a read): OUT = IN0 | ... | IN3
* The 4-input instance: what a 64-word column strictly needs (compare with gbl_merge).
.SUBCKT gbl_merge4 IN0 IN1 IN2 IN3 CLK OUT VDD VSS
*.PININFO IN0:I IN1:I IN2:I IN3:I CLK:I OUT:O VDD:B VSS:B
MP_PRE X CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP_K X OUT VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN_PD0 X IN0 VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=1 m=1
MN_PD1 X IN1 VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=1 m=1
MN_PD2 X IN2 VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=1 m=1
MN_PD3 X IN3 VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=1 m=1
MP_INV OUT X VDD VDD sg13_lv_pmos w=2.50u l=0.13u ng=1 m=1
MN_INV OUT X VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS gbl_merge4
