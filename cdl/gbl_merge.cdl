* gbl_merge: global bit-line merge, an 8-input dynamic OR (footless domino), one read port.
* Hand-written schematic for LVS; never derived from the layout.
*
* Inputs IN0..IN7 are local-block outputs (low in precharge, rising on a read): they are
* monotonic in evaluate, so the pull-down network needs no clocked foot.
*   MP_PRE   precharge PMOS, gate CLK: X high while CLK is low
*   MN_PDi   one pull-down per input, X to VSS, 1.60 um (drawn sharing source/drain contacts)
*   MP_K     keeper PMOS, gate OUT, minimum size (the same strength as the local block's keeper)
*   MP_INV / MN_INV  output inverter, high-skew (OUT rises on a read): OUT = IN0 | ... | IN7
* Issue 12 re-sized the pull-downs from 0.60 to 1.60 um and the output PMOS from 1.00 to 2.50 um:
* in column_footless the merge stage (global line -> merge node -> Q) took 294 of 893 ps at tt.
* Fan-in 4 (no tied-off inputs on X) was tried on the extracted column: 6 ps faster, not taken
* (both ports' Metal4 tracks would then need a mirrored merge; see reports/study.md).
* A 64-word column (4 local blocks of 16) uses IN0..IN3 and ties IN4..IN7 to VSS.
.SUBCKT gbl_merge IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 CLK OUT VDD VSS
*.PININFO IN0:I IN1:I IN2:I IN3:I IN4:I IN5:I IN6:I IN7:I CLK:I OUT:O VDD:B VSS:B
MP_PRE X CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP_K X OUT VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN_PD0 X IN0 VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=1 m=1
MN_PD1 X IN1 VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=1 m=1
MN_PD2 X IN2 VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=1 m=1
MN_PD3 X IN3 VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=1 m=1
MN_PD4 X IN4 VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=1 m=1
MN_PD5 X IN5 VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=1 m=1
MN_PD6 X IN6 VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=1 m=1
MN_PD7 X IN7 VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=1 m=1
MP_INV OUT X VDD VDD sg13_lv_pmos w=2.50u l=0.13u ng=1 m=1
MN_INV OUT X VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS gbl_merge
