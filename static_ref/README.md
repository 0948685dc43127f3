# Static reference read column (issues 6 and 12)

The same 64-word x 1-bit column as the domino columns, built the usual digital way so the study
has a static baseline, with what the domino column has (`column.v`):

- **storage**: one level-sensitive latch per word, inferred from the RTL and mapped onto the
  kit's `sg13g2_dlhq_1` (`map_cells.v`), written through the shared data input `din` while the
  word's write enable `wwl[i]` is high (the domino column's DIN / WWL_i);
- **read-select drivers**: the decoded select `sel[i]` of each word enters a word-line driver,
  an instantiated `sg13g2_buf_4` (`drv_<i>`): its 4.48 / 2.96 um output stage is the kit size
  nearest the domino `rs_driver`'s 3.6 / 1.0 um output inverter; its output is the row's read
  select `rs[i]`;
- **read logic**: `q = OR_i (rs[i] AND d[i])`, the users' reference.

`synth.tcl` synthesises it with Yosys and maps the read logic with ABC onto a genlib
(`cells.genlib`) that holds only `sg13g2_nand4_1`, `sg13g2_nor4_1` and `sg13g2_or4_1`; because
ABC refuses a library without 2-input gates, an inverter and a buffer, the genlib also lists
those cells with inputs tied together as 2- and 3-input pseudo gates (and a 4x-cost
inverter/buffer that is never chosen), and `map_cells.v` turns them back into the real 4-input
cells with duplicated pins. The read logic is 85 cells in four levels and no inverter or buffer:
64 x nand4(d,d,rs,rs) = NAND2, 16 x nand4 (OR of four products), 4 x nor4, 1 x nand4 (q); with
the 64 latches and 64 drivers the block holds 213 cells.

`equiv.tcl` proves the mapped and the routed netlists equal to the RTL twice, with cell
functions and latches from the kit Liberty: yosys equiv_* passes (the stored bits d[i] matched
by name, proven by induction), and SAT induction on a miter with the stored bits exposed.
`config.mk` places and routes the mapped netlist with OpenROAD-flow-scripts
(`SYNTH_NETLIST_FILES`, platform ihp-sg13g2, core 101.28 x 105.84 um for the PDN); every other
logic cell is dont_use (`dont_use.tcl`) except `sg13g2_buf_1`, which OpenROAD's repairers
demand to exist (RSZ-0022) - the build checks none was inserted; the latches and drivers are
dont_touch (their supply pins tied first: global_connect leaves dont_touch instances alone).
`constraint.sdc` is a 6 ns virtual clock, 5 fF on q, 30 ps (20-80 %) input slew.

Run `python -m keeperbench.static_ref build` then `... measure --corner tt|ss`
(src/keeperbench/static_ref.py); everything lands in build/static_ref/: KLayout DRC
(kit deck, --no_density) and LVS (deep, against `write_cdl -include_fillers` with the kit CDL
included in place) of the merged GDS, OpenRCX parasitics (SPEF) rebuilt as a SPICE subcircuit
over the kit's cell netlists, OpenSTA on the same SPEF, and ngspice benches
(benches/static_ref_*.spice): read delay from `sel[i]` (the select at the row, the driver's
input) and from `rs[i]` (the driver's output) to q with 5 fF, energy per read, leakage with
every word holding 0 and holding 1 at 25 and 125 C, and a write check (1 then 0 written through
din/wwl and read back). Storage is set by initial conditions on the latches, as the domino
column's bench sets its bit cells.
