* tagcmp20_cdl: 20-bit tag comparator, single-rail comparison-based domino (CDL; seed 001
* Fig. 16, after Peiravi and Asyaei's dual-rail CDL, its Fig. 6). Hand-written schematic for LVS;
* never derived from the layout.
*
* Seed 001 shows only the captions of its Figs. 6 and 16; the circuit follows their names and
* its text (lines 78-83): M5 "is used as a MOS capacitor to equalize load capacitance on the
* nodes A and B". Our reading: a dual-rail CDL gate races its two precharged rails A and B and
* a cross-coupled PMOS pair lets the first to fall hold the other high; the single-rail form
* keeps the function's rail A (the match line with the 20 compare stacks) and replaces the
* complement network on B by a reference NMOS that always discharges B, more slowly than one
* compare stack discharges A. A mismatch: A falls first and MP_KB holds B high; a match: B
* falls and MP_KA, now fully on, holds A (a keeper that is off while A is still deciding and
* strong once B has fallen). M5 loads B like the stacks' drains load A.
* Inputs, compare stacks and output polarity are tagcmp20's (cdl/tagcmp20.cdl), on node A.
*   MP_PA / MP_PB  precharge of A and B, gate CLK
*   MP_KA / MP_KB  cross-coupled pair: KA (gate B) pulls A up, KB (gate A) pulls B up
*   MN_REF   reference, gate CLK (on in evaluate only), drain B; its length sets the race margin
*   MN_M5    MOS capacitor on B (gate B, source and drain VSS)
*   MP_INV1 / MN_INV1  A -> AB;  MP_INV2 / MN_INV2  AB -> MATCH (falls on a mismatch)
* Sized as tagcmp20 (python -m keeperbench.tagstudy sweep; build/study/tag_sweep_cdl.json): the
* fastest compare at ss with UNA >= 0.3 VDD at tt/ss/ff. The keeper on A is off until B has
* fallen, so the stacks can be wider than the footless line's: 2.25 um passes at ff, 2.50 um
* fails. Precharge and cross-coupled pair share one 1.50 um band (0.80 um: the reset at ss takes
* more than 0.8 of the precharge half). REF 0.50/1.00 um (a 2.00 um reference: UNA fails at ff
* from 2.00 um stacks on). M5 1.00/2.00 um: loading B more like A (3.00/4.00 um) made the compare
* no faster (436 against 432 ps at ss), a match 26 % dearer, and UNA fail at ff: B falls later, so
* the keeper on A comes on later (sweep points with w_cap 3.0).
.SUBCKT tagcmp20_cdl AT0 AT1 AT2 AT3 AT4 AT5 AT6 AT7 AT8 AT9 AT10 AT11 AT12 AT13
+ AT14 AT15 AT16 AT17 AT18 AT19 AF0 AF1 AF2 AF3 AF4 AF5 AF6 AF7 AF8 AF9
+ AF10 AF11 AF12 AF13 AF14 AF15 AF16 AF17 AF18 AF19 B0 B1 B2 B3 B4 B5
+ B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16 B17 B18 B19 BN0 BN1
+ BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13 BN14 BN15 BN16 BN17
+ BN18 BN19 CLK MATCH VDD VSS
*.PININFO AT0:I AT1:I AT2:I AT3:I AT4:I AT5:I AT6:I AT7:I AT8:I AT9:I AT10:I AT11:I AT12:I AT13:I
*+ AT14:I AT15:I AT16:I AT17:I AT18:I AT19:I AF0:I AF1:I AF2:I AF3:I AF4:I AF5:I AF6:I AF7:I AF8:I
*+ AF9:I AF10:I AF11:I AF12:I AF13:I AF14:I AF15:I AF16:I AF17:I AF18:I AF19:I B0:I B1:I B2:I B3:I
*+ B4:I B5:I B6:I B7:I B8:I B9:I B10:I B11:I B12:I B13:I B14:I B15:I B16:I B17:I B18:I B19:I BN0:I
*+ BN1:I BN2:I BN3:I BN4:I BN5:I BN6:I BN7:I BN8:I BN9:I BN10:I BN11:I BN12:I BN13:I BN14:I BN15:I
*+ BN16:I BN17:I BN18:I BN19:I CLK:I MATCH:O VDD:B VSS:B
MN_T0 A AT0 NT0 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_TB0 NT0 BN0 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_F0 A AF0 NF0 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_FB0 NF0 B0 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_T1 A AT1 NT1 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_TB1 NT1 BN1 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_F1 A AF1 NF1 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_FB1 NF1 B1 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_T2 A AT2 NT2 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_TB2 NT2 BN2 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_F2 A AF2 NF2 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_FB2 NF2 B2 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_T3 A AT3 NT3 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_TB3 NT3 BN3 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_F3 A AF3 NF3 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_FB3 NF3 B3 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_T4 A AT4 NT4 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_TB4 NT4 BN4 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_F4 A AF4 NF4 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_FB4 NF4 B4 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_T5 A AT5 NT5 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_TB5 NT5 BN5 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_F5 A AF5 NF5 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_FB5 NF5 B5 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_T6 A AT6 NT6 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_TB6 NT6 BN6 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_F6 A AF6 NF6 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_FB6 NF6 B6 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_T7 A AT7 NT7 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_TB7 NT7 BN7 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_F7 A AF7 NF7 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_FB7 NF7 B7 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_T8 A AT8 NT8 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_TB8 NT8 BN8 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_F8 A AF8 NF8 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_FB8 NF8 B8 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_T9 A AT9 NT9 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_TB9 NT9 BN9 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_F9 A AF9 NF9 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_FB9 NF9 B9 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_T10 A AT10 NT10 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_TB10 NT10 BN10 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_F10 A AF10 NF10 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_FB10 NF10 B10 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_T11 A AT11 NT11 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_TB11 NT11 BN11 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_F11 A AF11 NF11 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_FB11 NF11 B11 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_T12 A AT12 NT12 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_TB12 NT12 BN12 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_F12 A AF12 NF12 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_FB12 NF12 B12 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_T13 A AT13 NT13 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_TB13 NT13 BN13 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_F13 A AF13 NF13 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_FB13 NF13 B13 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_T14 A AT14 NT14 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_TB14 NT14 BN14 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_F14 A AF14 NF14 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_FB14 NF14 B14 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_T15 A AT15 NT15 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_TB15 NT15 BN15 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_F15 A AF15 NF15 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_FB15 NF15 B15 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_T16 A AT16 NT16 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_TB16 NT16 BN16 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_F16 A AF16 NF16 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_FB16 NF16 B16 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_T17 A AT17 NT17 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_TB17 NT17 BN17 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_F17 A AF17 NF17 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_FB17 NF17 B17 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_T18 A AT18 NT18 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_TB18 NT18 BN18 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_F18 A AF18 NF18 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_FB18 NF18 B18 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_T19 A AT19 NT19 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_TB19 NT19 BN19 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_F19 A AF19 NF19 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MN_FB19 NF19 B19 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
MP_PA A CLK VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
MP_KA A B VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
MP_KB B A VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
MP_PB B CLK VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
MN_REF B CLK VSS VSS sg13_lv_nmos w=0.50u l=1.00u ng=1 m=1
MN_M5 VSS B VSS VSS sg13_lv_nmos w=1.00u l=2.00u ng=1 m=1
MP_INV1 AB A VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
MN_INV1 AB A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP_INV2 MATCH AB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN_INV2 MATCH AB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
.ENDS tagcmp20_cdl
