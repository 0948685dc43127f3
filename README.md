# oxide-keeper-bench

Register-file read paths for IHP SG13G2 (130 nm, 1.2 V, `sg13_lv_nmos` / `sg13_lv_pmos`),
compared on **drawn and extracted layout**, not on schematics. The package `keeperbench` writes
Magic Tcl for every cell, runs Magic in batch to draw and extract it, checks it with the kit's
KLayout DRC and LVS, drives ngspice on the extracted netlists and writes the views and the study.

## Two commands on a fresh machine

```sh
make study    # build, check, extract and simulate every cell; write views and reports/study.md
make test     # the whole check suite (what CI runs, via .ci/run)
```

Both create `.venv/` and install what the project imports (pytest, pytest-xdist, matplotlib)
from PyPI. The tools are used where they lie: magic, netgen, klayout, ngspice, yosys, openroad,
sta, OpenROAD-flow-scripts (`$FLOW_HOME`) and the kit under `$PDK_ROOT/ihp-sg13g2` (default
`/opt/pdk`). The kit's `run_drc.py`/`run_lvs.py` run under `$PYTHON_EXE` (default
`/opt/eda/bin/python3`, the Python that has the `klayout` module). Both use every core
(`make study JOBS=4` to use fewer).

Figures the project aims at and does not yet meet are listed in one file, `reports/unmet.toml`
(what, target, measured, the test that measures it). Every test run prints the list before
pytest's summary line; a listed figure's test is reported xfail and fails the run once the figure
is met (remove the row then); any other skip or xfail fails the run.

## What a landing must pass (beyond DRC, LVS and the reads)

- **Recorded figures** (`reports/figures.toml`, `keeperbench.record`): every figure the study reports
  per local block and column at tt and ss (read delay, energy per read and per idle cycle, leakage in
  both holds at 25 and 125 C, UNA, area) is recorded; the suite re-measures each (flow targets
  `build/CELL/figures_CN.json`) and compares it within the tolerance of its kind, set at numerical
  noise (delay and energy 0.2 %, leakage 0.5 %, UNA 4 mV against the search's 2 mV resolution, area
  1e-3 um2). UNA is re-measured without a search: the noise bench at the record less and plus
  4 mV must attenuate and amplify. `keeperbench record --write` rewrites the record after `make
  study`; a design change rewrites it in the same commit.
- **Views checked for meaning**: every committed LEF's pins are its hand CDL's ports, with the
  direction the CDL's `*.PININFO` line gives (written by hand, by function), USE POWER/GROUND on the
  nets the CDL ties the PMOS/NMOS bulks to and USE CLOCK on the clock pins (tests/test_23). Every
  table of the row cells' Liberty is re-simulated at its grid's corners and middle (delay,
  transition, internal power of every arc and edge), each pin's capacitance against its range and
  every leakage state (`rowcell.check_lib`, flow target `build/liberty/check_CN.json`), beside the
  byte compare with the regenerated file.
- **Vectors over every word and port**: the local blocks are read with checkerboard vectors
  (`vectors.checkerboard_vectors`): every word through both ports with both values while its
  neighbours hold the opposite, every word written; any two selects swapped read a wrong word.
- **Damaged copies** of each kind are caught: a spacing cut, a contact removed, a keeper or diode
  tie cut, two inputs swapped, a LEF pin moved, a LEF pin's USE or DIRECTION changed, a Liberty
  delay halved, a leakage doubled, a power table halved, an index off the template, a capacitance
  range moved, two word selects swapped.
- **A release gate**: `make release` writes build/release/oxide-keeper-bench-VERSION.tar.gz (the
  views: cdl/, lef/, liberty/, verilog/, and reports/) and refuses, with one line naming the rows,
  while `reports/unmet.toml` lists a figure not yet met.

## The flow as make rules

Every step of every cell is a file under `build/` made by `mk/flow.mk`: `build/CELL/CELL.tcl`
(the generator's Magic Tcl, rewritten only when its text changes), `CELL.gds` (Magic),
`drc.json` and `lvs.json` (the kit's decks), `CELL.pex.spice` (Magic extraction), one JSON per
bench and corner (`read_tt.json`, `unacheck_ff.json`, `leak_ss.json`, `study_tt.json`, ...), the
keeper ladder's and the speed sweep's points, `views.json` (LEF and Verilog regenerated and
compared), the row cells' Liberty (`build/liberty/okb_cells_CN.lib`) and the study's records
(`build/study/UNIT.json`). Their prerequisites (the generator and every module it imports, the
rule file, the CDL and what it includes, the bench templates, the cells whose netlists a bench
reads) are generated into `build/deps.mk` by `keeperbench deps`; `keeperbench.steps` documents
every target. So `make -j N` runs each step once, reuses what is current, and runs independent
steps side by side; each step prints `[done/total] target (seconds)`.

```sh
make checks                                  # every target the tests assert on (make test runs it first)
make -f mk/flow.mk build/lbl_footless/read_ss.json   # one step and what it needs (KB= names the Python)
make bench                                   # the flow's cost as ratios (see keeperbench.bench)
```

`make test` first makes every check target (`make -k checks`), then runs pytest: the tests read
those targets (tests/conftest.py `cell_target`, which calls make for a missing or stale one) and
run the damaged copies, which stay tests of their own.

## Command line

After `make install` (which `make study` and `make test` run) the command is
`.venv/bin/keeperbench`; `source .venv/bin/activate` puts it on the PATH, as the lines below
assume. `KEEPERBENCH_JOBS` caps the parallel ngspice processes of one command (default: the
cores the process may use, so `taskset` works).

```sh
keeperbench list                      # every cell and variant
keeperbench build CELL...             # build/CELL/CELL.tcl -> Magic -> build/CELL/CELL.gds
keeperbench drc CELL...               # kit DRC, --no_density; errors per rule; exit 1 on any
keeperbench lvs CELL...               # kit LVS against cdl/CELL.cdl; exit 1 on mismatch
keeperbench extract CELL...           # Magic, coupling C (--resistance adds R) -> CELL.pex.spice
keeperbench measure CELL --corner tt  # the cell's benches on the extracted netlist, JSON
keeperbench measure CELL --schematic  # the same benches on the hand CDL, for comparison
```

```sh
keeperbench size CELL                 # keeper sizing of a local bit line on extracted layout, or
                                      # the speed sweep of a column (re-draw, re-extract, re-measure
                                      # every point; build/CELL/sweep.json)
keeperbench views CELL... [--commit]  # LEF and Verilog (delays from the tt read)
keeperbench pincheck CELL...          # LEF pins against the drawn GDS shapes
keeperbench xor CELL...               # KLayout XOR of Activ/GatPoly/Metal1 against every kit cell
keeperbench study [--only UNIT...] [--jobs N]   # make's study targets, then the report
keeperbench report                    # rewrite reports/study.md from build/study/*.json
keeperbench step TARGET...            # make one flow target (mk/flow.mk's recipe); deps prints build/deps.mk
python -m keeperbench.static_ref build|measure --corner tt    # the static reference column
python -m keeperbench.row_block build                         # every row cell routed with kit cells, DRC, LVS, STA tt/ss
python -m keeperbench.characterise compare --corner tt        # characteriser against kit Liberty (tt, ss, ff)
python -m keeperbench.characterise report                     # reports/characteriser_vs_kit.md
python -m keeperbench.cells.rowcell lib --corner tt ss ff     # row-cell Liberty (--commit writes liberty/)
python -m keeperbench.cells.rowcell report                    # reports/rowcells_vs_kit.md
python -m keeperbench.tagstudy all                            # tag comparators: sizing, cells, static, fan-in, Liberty
python -m keeperbench.static_tag build|measure --corner tt    # the static reference tag comparator (Yosys + ORFS)
python -m keeperbench.taglib [--commit]                       # tag comparators' clocked Liberty, tt/ss/ff
```

## The cells

| cell | what it is |
|---|---|
| `bitcell` | 11T register-file bit cell: single-Din write (extra pass device), a read port on each side |
| `bitcell_rg` | the same with a read ground per port (for the diode footer), wider pitch |
| `lbl_footless` | 16-word local bit line, standard footless domino (head slice `lbl_footless_head`) |
| `lbl_footer` | domino with a diode footer plus an evaluate switch (the plain diode never reads) |
| `lbl_partitioned`, `replica_bias` | diode-partitioned domino (Asyaei) and its shared leakage-replica mirror |
| `lbl_ccd`, `lbl_ckccd` | current-comparison domino and its controlled-keeper version |
| `lbl_lcr` | footless domino with a leakage-current-replica keeper (Lih et al.; seed 001's LCR row), biased by the shared `replica_bias` mirror |
| `gbl_merge` | N-input dynamic OR merging the local blocks (fan-in a parameter, 8 drawn) |
| `rs_driver` | footed domino read-select driver, pitch-matched to a bit-cell row |
| `okb_inv_1/2/4/8`, `okb_clkbuf_1/2/4/8`, `okb_nand2_1`, `okb_nand3_1`, `okb_nor2_1` | static row cells on the kit's CoreSite, with Liberty at tt, ss and ff |
| `lbl_dyn1_part`, `dyn0_stage` | a diode-partitioned block keeping only its Dyn-1 part, and the shared Dyn-0 stage of a port |
| `column_<variant>` | 64 x 1 read column: 4 blocks, 2 merges, 128 drivers, the clock buffer |
| `column_partitioned_merged` | diode-partitioned column as seed 000 draws it: the 4 blocks' partition diodes on one Dyn-0 per port (no merge) |
| `tagcmp20`, `tagcmp20_cdl` | 20-bit tag comparator (issue 14): 20 XOR2 stages as two-high compare stacks on one dynamic match line, footless domino (the winning style) and single-rail comparison-based domino (seed 001 Fig. 16); style and fan-in are parameters of `cells/tagcmp.py`; the static reference is `static_tag/` (Yosys + ORFS onto kit xor2/xnor2/nand4/nor4/or4) |

Each cell has a hand-written CDL in `cdl/`, a generator module in `src/keeperbench/cells/`, a
committed LEF and Verilog model; the row cells also Liberty at tt, ss and ff (the kit's typ, slow
and fast conditions) and antenna areas in their LEF. The columns' LEF is a
BLOCK macro (OBS over the whole box on each drawn layer, Metal1 to Metal4, pins cut out) and
their Verilog model times CLKIN -> Q from the tt read of the extracted column.

## The study

`make study` sizes every keeper on extracted layout, measures every block and column at tt and
ss (read delay RS -> output in steady state, energy per read and per idle cycle counting every
source, leakage in both hold states at 25 C and 125 C, UNA average/peak/DC, area), the same
benches on the hand CDL, the speed sweep of every column, the static reference, and writes
`reports/study.md` (generated, tables first). Clock: 3 ns for the local blocks, 6 ns for the
columns and the static reference (the whole column read, from the clock buffer through the
driver and merge, must fit the evaluate half at ss). Every unit is a set of make targets
(`build/study/UNIT.json` collects them), so the keeper ladder's steps, the sweep's points and the
corners run side by side on all cores, and a second `make study` with nothing changed only
rewrites the report. UNA is found by bisection of the noise amplitude (2 mV); a column's noise
bench starts from the precharged state and stops at the end of its averaging window (against the
second evaluate phase run to its end: the same excess within 0.3 mV at 0.3, 0.6 and 0.8 VDD at tt
and ff on column_footless, 3.4 mV at 0.6 VDD at tt where the output is switching, half the CPU).
A sweep point checks the noise margin with one run at 0.3 VDD (the choice needs only that), the
chosen column's UNA is the study's search.

### Sized for speed at the users' noise margin

Every read path is sized for speed with UNA >= 0.3 VDD (tt, ss, ff) as the constraint, on drawn and
extracted layout: the column module's `SWEEP` lists the knobs (bit-cell read stack, head driver of
the global line and its skew, merge), `keeperbench size column_footless` draws, extracts and reads
each point (delay at tt and ss, energy, core area, UNA at tt) and picks the fastest at ss within
15 % of the first-drawn core area; the generators' defaults and the hand CDL are that point. The
column read also reports its stages (RS -> local bit line -> global line -> merge node -> Q), and
its energy per read split into the column's own part and the part a word shares (the read-select
drivers and the clock buffer), with the per-bit energy of an 8-bit and a 32-bit word.

## Layout of the repository

- `rules/slice.toml`: the one rule file of the slice template (pitch, rails, tracks, wells,
  taps). Process rules are the kit's own, read from its DRC rule table (`keeperbench.tech`).
- `src/keeperbench/cells/`: one module per cell, named after it (`create_layout`, `measure`).
- `src/keeperbench/`: the flow steps, one module each: `layout`/`devices` (geometry and small
  drawing procedures), `magic` (draw, extract), `drc`, `lvs`, `spice` (ngspice runner),
  `characterise`, `views`, `flow` (the order a cell passes through), `cli`.
- `cdl/`: hand-written schematics (never derived from layout). `benches/`: SPICE bench templates.
- `lef/`, `verilog/`, `liberty/`, `reports/`: committed views and short reports, regenerated
  and compared by the tests. Everything else is built in `build/` and never committed.

Corners: tt = mos_tt, 1.2 V, 25 C; ss = mos_ss, 1.08 V, 125 C; ff = mos_ff, 1.32 V (noise).
Liberty corners are the kit's files: tt and ss as above, ff = mos_ff, 1.32 V, -40 C (the kit's fast
file, for hold), each read from the kit Liberty's nom_voltage and nom_temperature.

## Liberty of the row cells and accuracy against the kit

`keeperbench.characterise` writes NLDM Liberty from ngspice: the kit's slew grid, the kit's x1
load grid scaled by the cell's drive (every point but the first times the drive, as the kit's
x2/x4/x8 cells have it), the kit's thresholds, units and conditions (operating_conditions,
default_max_transition, input max_transition, output min/max_capacitance), one cell_footprint
per function shared by our drives of it (`okb_inv`, `okb_clkbuf`, ...; never a kit footprint).
Our own row cells are characterised on their Magic-extracted netlists. The NAND/NOR gates
(`rowcell.draw_gate`) put both stacks on one contacted pitch so every gate is one straight poly
line; input pads sit on the gate lines beside the series stack, the output bar beside the parallel
stack. The routed block (`row_block/row_block.v`) uses every row cell beside kit cells and is timed
with OpenSTA at tt and ss on the flow's SPEF.

How the kit's method was found from its numbers (characterise on the kit's own spice netlists,
compare table by table; our tables are interpolated at the kit's indices, no point dropped):

- Input waveform: a kit-inverter-shaped edge (tabulated from a chain of sg13g2_inv_1 with
  fanout-of-4 loads, scaled to each slew), not a linear ramp (KIT-NOTES: a ramp is 2-7 % fast).
- Input capacitance: the charge the input source gives from the start of its edge to the input's
  50 % point, over 0.5 VDD, at every table point; the pin's value is the mean over the table and
  its range the min and max. Of the windows tried on sg13g2_inv_1 (whole edge, 20-80 %, 10-90 %,
  0-45/50/55/60 %, 0 to the output's 2/10/20/50 % point), only 0-50 % of the input puts the kit's
  minimum, mean and maximum at one common ratio to ours (0.963-0.969 for inv_1, 0.92-0.94 for
  buf_1): the whole edge is a state function (the same at every point, 28 % high), the 20-80 %
  window gives a range twice as wide as the kit's.
- Fingers: the installed PSP (OSDI) gives a two-finger device (ng=2) 11 % less gate capacitance
  than two one-finger devices of the same width (AC at 0.6 V: 2.39 against 2.68 fF for an NMOS
  w=1.48u), drive unchanged; the kit's input capacitance scales with width (inv_2/inv_1 = 1.98,
  ours with ng=2: 1.82). The characteriser therefore runs the kit netlists with each ng=N device
  as N parallel one-finger devices (`split_fingers`), as a layout extraction has them.
- Internal power: energy per output edge as the mean of what VDD delivers and what VSS takes
  over the whole settled window (leakage of the states before and after subtracted), less
  0.5 C_L VDD^2. VDD-only, VSS-only, either with the input source's energy added or subtracted,
  and windows cut at the output's 99-99.95 % point were all further from the kit.
- Leakage: every source's power (input sources included) per input state.

The accuracy table (every point of every table of sg13g2_inv_1/2/4 and buf_1/2/4, at tt, ss and
ff) is generated into `reports/characteriser_vs_kit.md` by `python -m keeperbench.characterise
report`; the cell-by-cell comparison of our row cells with the kit's in `reports/rowcells_vs_kit.md`.

What is left, and why (the 3 % mean / 10 % worst target is met for delay and transition only):
- The ff cell_rise worst (-14 % inv_2, -19 % inv_4) is one kit point: at the slowest slew and the
  smallest load the kit's table repeats the value of the slew before it (0.0387, 0.0387 ns).
- Input capacitance: ours is low by a near-constant 0.11-0.17 fF per pin (so 1-2 % on x4 cells,
  4-7 % on x1 cells), at the minimum, mean and maximum alike; most likely a pin wiring
  capacitance in the netlists the kit characterised that its spice netlists lack. Magic's
  extraction of the kit layout adds 0.36 fF to inv_1's pin (and makes light-load delays 12-16 %
  slow against the kit), so the kit did not use that either.
- Leakage: 1 % at 125 C but 5 % low at 25 C and 3 % at -40 C, in every cell alike: a model
  difference with temperature (at 26 C the A=1 state of inv_1 matches to 0.1 %, A=0 does not).
- Internal power: the kit's tables are not smooth (sg13g2_inv_1 rise_power at 0.3294 ns:
  1.81, 1.73, 1.69, 1.89, 1.60, 1.41 fJ along the load axis) and fall with load where the energy
  left after subtracting 0.5 C_L VDD^2 is under 1 % of it; no smooth method meets 10 % worst there.
  Buffers agree within 2.5-4.7 % mean, inverters 6-14 %.
- Two-input kit cells (nand2_1, nor2_1) are not in the accuracy set: their internal power differs
  by tens of % (the kit's power arcs of multi-input cells follow conventions not yet matched).
The CI test (tests/test_50_characterise.py: inv_1 and buf_4, every point, tt/ss/ff) asserts the
target on delay and transition and bounds that catch a broken measure on the rest.
