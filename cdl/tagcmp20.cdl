* tagcmp20: 20-bit tag comparator, footless domino (the study's winning style; issue 14).
* Hand-written schematic for LVS; never derived from the layout.
*
* Seed 001 (Daimary and Aneesh) line 76: "implemented using a 2-input XOR and a 20-bit OR gate";
* its Fig. 15 is the standard footless domino form; the text shows only the caption.
* Inputs: the incoming tag on dual-rail search lines ATi/AFi (domino: both low while CLK is low,
* one rises in evaluate; the search-line driver is shared by every comparator of a set and is
* not part of this cell), the stored tag as Bi/BNi (true and complement, static).
* XOR2 stage of bit i, in the dynamic form a footless line needs: two two-high NMOS stacks on
* the match line ML, MN_Ti/MN_TBi (ATi and BNi: tag 1, stored 0) and MN_Fi/MN_FBi (AFi and Bi:
* tag 0, stored 1); a mismatching bit pulls ML low. The search line sits next to ML (it arrives
* last), the stored bit next to VSS (its internal node is already low when the line rises).
* The 20 stage outputs are wired onto ML: the 20-input dynamic OR.
*   MP_PRE   precharge PMOS, gate CLK (footless: no evaluate NMOS under the stacks)
*   MP_K     keeper PMOS, gate MLB; strength set by its length
*   MP_INV1 / MN_INV1  ML -> MLB (rises on a mismatch; drives the keeper and INV2)
*   MP_INV2 / MN_INV2  MLB -> MATCH (high in precharge; falls on a mismatch)
* Sized for speed at the users' noise margin on drawn, extracted layout (python -m keeperbench.tagstudy
* sweep; build/study/tag_sweep_footless.json): the compare stacks set the speed and the noise
* margin together (noise on every search line at once pulls through all 20 stacks). First drawn at
* 0.60 um (483 ps last tag input -> MATCH at tt); 2.00 um gives 286 / 450 ps at tt / ss, UNA at ff
* 0.397 V against 0.396 V (0.3 x 1.32 V): 2.25 um fails it at ff. The precharge 1.00 um resets
* MATCH within 0.8 of the precharge half at ss (0.50 um: 1.7 ns at 1.5 um stacks). The keeper is
* a notch of the precharge's band at 0.30 um, long (0.50 um): a 0.50 um keeper band slowed the
* compare (20 ps at tt). INV1 is high-skew (1.50 / 0.30 um, it trips early as ML falls; 1.00 / 0.50:
* 34 ps slower at tt with 1.00 um stacks).
* The search line sits at the top of each stack: with the stored bit on top the line's internal node
* is precharged through it (no charge sharing on a match, 1.14 against 0.92 V lowest ML) but the
* compare was 6 % slower and dearer.
.SUBCKT tagcmp20 AT0 AT1 AT2 AT3 AT4 AT5 AT6 AT7 AT8 AT9 AT10 AT11 AT12 AT13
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
MN_T0 ML AT0 NT0 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_TB0 NT0 BN0 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_F0 ML AF0 NF0 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_FB0 NF0 B0 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_T1 ML AT1 NT1 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_TB1 NT1 BN1 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_F1 ML AF1 NF1 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_FB1 NF1 B1 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_T2 ML AT2 NT2 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_TB2 NT2 BN2 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_F2 ML AF2 NF2 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_FB2 NF2 B2 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_T3 ML AT3 NT3 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_TB3 NT3 BN3 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_F3 ML AF3 NF3 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_FB3 NF3 B3 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_T4 ML AT4 NT4 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_TB4 NT4 BN4 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_F4 ML AF4 NF4 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_FB4 NF4 B4 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_T5 ML AT5 NT5 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_TB5 NT5 BN5 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_F5 ML AF5 NF5 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_FB5 NF5 B5 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_T6 ML AT6 NT6 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_TB6 NT6 BN6 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_F6 ML AF6 NF6 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_FB6 NF6 B6 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_T7 ML AT7 NT7 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_TB7 NT7 BN7 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_F7 ML AF7 NF7 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_FB7 NF7 B7 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_T8 ML AT8 NT8 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_TB8 NT8 BN8 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_F8 ML AF8 NF8 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_FB8 NF8 B8 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_T9 ML AT9 NT9 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_TB9 NT9 BN9 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_F9 ML AF9 NF9 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_FB9 NF9 B9 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_T10 ML AT10 NT10 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_TB10 NT10 BN10 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_F10 ML AF10 NF10 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_FB10 NF10 B10 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_T11 ML AT11 NT11 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_TB11 NT11 BN11 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_F11 ML AF11 NF11 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_FB11 NF11 B11 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_T12 ML AT12 NT12 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_TB12 NT12 BN12 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_F12 ML AF12 NF12 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_FB12 NF12 B12 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_T13 ML AT13 NT13 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_TB13 NT13 BN13 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_F13 ML AF13 NF13 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_FB13 NF13 B13 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_T14 ML AT14 NT14 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_TB14 NT14 BN14 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_F14 ML AF14 NF14 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_FB14 NF14 B14 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_T15 ML AT15 NT15 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_TB15 NT15 BN15 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_F15 ML AF15 NF15 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_FB15 NF15 B15 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_T16 ML AT16 NT16 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_TB16 NT16 BN16 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_F16 ML AF16 NF16 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_FB16 NF16 B16 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_T17 ML AT17 NT17 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_TB17 NT17 BN17 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_F17 ML AF17 NF17 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_FB17 NF17 B17 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_T18 ML AT18 NT18 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_TB18 NT18 BN18 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_F18 ML AF18 NF18 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_FB18 NF18 B18 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_T19 ML AT19 NT19 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_TB19 NT19 BN19 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_F19 ML AF19 NF19 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MN_FB19 NF19 B19 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
MP_PRE ML CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP_K ML MLB VDD VDD sg13_lv_pmos w=0.30u l=0.50u ng=1 m=1
MP_INV1 MLB ML VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
MN_INV1 MLB ML VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP_INV2 MATCH MLB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN_INV2 MATCH MLB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
.ENDS tagcmp20
