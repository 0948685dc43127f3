* bitcell: register-file bit cell, 11 transistors, one write port, two single-ended read ports.
* Hand-written schematic for LVS; never derived from the layout.
*
* Storage: cross-coupled inverters on Q (left) and QB (right).
* Write (single Din, no complemented Din needed):
*   NW1 passes DIN onto Q while WWL is high; it writes a 0, and helps write a 1.
*   NW2 + NX: the extra pass transistor NX (gate DIN) and NW2 (gate WWL) pull QB low
*   when DIN = 1, so a 1 is written through an NMOS stack instead of a weak NMOS-passed high.
* Read: one port on each side, two series NMOS from the local bit line to VSS:
*   port 0 (left):  LBL0 - NR0S (gate RS0) - NR0D (gate QB) - VSS: discharges LBL0 when QB = 1
*   port 1 (right): LBL1 - NR1S (gate RS1) - NR1D (gate Q)  - VSS: discharges LBL1 when Q = 1
*   Each port hangs on the gate of its own side's inverter; the storage nodes see only gates.
* Sizes: all NMOS 0.60/0.13, PMOS 0.30/0.13 (weak pull-ups make the NMOS write easy). The NMOS band
* was 0.40 um; issue 12 widened it to 0.60 um because the two-high read stack sets RS -> LBL, the
* largest stage of the read (238 of 893 ps at tt in column_footless). The band is shared by every
* NMOS of the cell, so the storage pull-downs and write pass devices widen together (same ratios).
.SUBCKT bitcell LBL0 LBL1 DIN RS0 RS1 WWL VDD VSS
*.PININFO LBL0:B LBL1:B DIN:I RS0:I RS1:I WWL:I VDD:B VSS:B
MP1 Q QB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN1 Q QB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP2 QB Q VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN2 QB Q VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNW1 Q WWL DIN VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNW2 QB WWL X VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNX X DIN VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNR0S LBL0 RS0 Y0 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNR0D Y0 QB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNR1S LBL1 RS1 Y1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNR1D Y1 Q VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
.ENDS bitcell
