* bitcell_rg: the 11T register-file bit cell with a separate read ground per port.
* Hand-written schematic for LVS; never derived from the layout.
*
* Same devices and sizes as bitcell.cdl (storage, single-Din write through NW1, NW2 + NX), but
* the source of each read port's lower device goes to its own read-ground line instead of VSS:
*   port 0 (left):  LBL0 - NR0S (gate RS0) - NR0D (gate QB) - RGND0
*   port 1 (right): LBL1 - NR1S (gate RS1) - NR1D (gate Q)  - RGND1
* RGND0/RGND1 run on Metal2 through the column to the head, where a footer (lbl_footer: a
* diode-connected NMOS beside a clocked evaluate switch) joins them to VSS. The read devices'
* bulk stays on VSS (substrate). The storage inverters and the write devices keep VSS.
.SUBCKT bitcell_rg LBL0 LBL1 DIN RS0 RS1 WWL RGND0 RGND1 VDD VSS
*.PININFO LBL0:B LBL1:B DIN:I RS0:I RS1:I WWL:I RGND0:B RGND1:B VDD:B VSS:B
MP1 Q QB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN1 Q QB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP2 QB Q VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN2 QB Q VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNW1 Q WWL DIN VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNW2 QB WWL X VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNX X DIN VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNR0S LBL0 RS0 Y0 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNR0D Y0 QB RGND0 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNR1S LBL1 RS1 Y1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNR1D Y1 Q RGND1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
.ENDS bitcell_rg
