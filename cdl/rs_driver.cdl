* rs_driver: footed domino read-select driver for one word (RS = CLK & SEL, domino-held).
* Hand-written schematic for LVS; never derived from the layout.
*
* Precharge (CLK low): MP_PRE pulls the dynamic node X high, the inverter holds RS low.
* Evaluate (CLK high): if SEL is high, the two-high stack discharges X and RS rises onto the
* word's read-select line (Metal3 across 32 bit cells); MP_K (gate RS) keeps X high otherwise.
*
* The stack is asymmetric on purpose: MN_C (gate CLK) is the FOOT, next to VSS, and MN_S (gate
* SEL) sits on top, next to X. SEL is set up in precharge and stable through evaluate; CLK is the
* timing edge. With the clock device at the bottom its gate never overlaps X: in the 31
* unselected words the clock edge only discharges MID under an off SEL device. With CLK on top
* (the planted fault) the clock's gate-drain overlap kicks X of every unselected word at every
* clock edge (extracted, tt: +68 mV instead of the precharge device's +32 mV) and X shares charge
* with MID; the read itself is about 1 % faster, because MID is already low when CLK rises.
*
* Keeper 0.30/0.30 um: with the minimum length it fights the single 0.40 um stack (schematic,
* tt: CLK->RS 398 ps at L = 0.13, 287 ps at 0.30); it still holds X in evaluate hold at ff 125 C.
* Output inverter: 4 x 0.90 um PMOS fingers (3.6 um) for the RS line, 2 x 0.50 um NMOS fingers
* (1.0 um) to reset it in precharge. Written per finger as drawn.
.SUBCKT rs_driver CLK SEL RS VDD VSS
*.PININFO CLK:I SEL:I RS:O VDD:B VSS:B
MP_PRE X CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP_K X RS VDD VDD sg13_lv_pmos w=0.50u l=0.30u ng=1 m=1
MN_S X SEL MID VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN_C MID CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP_INV0 RS X VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP_INV1 RS X VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP_INV2 RS X VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP_INV3 RS X VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN_INV0 RS X VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN_INV1 RS X VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS rs_driver
