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
`/opt/eda/bin/python3`, the Python that has the `klayout` module).

## Command line

```sh
keeperbench list                      # every cell and variant
keeperbench build CELL...             # build/CELL/CELL.tcl -> Magic -> build/CELL/CELL.gds
keeperbench drc CELL...               # kit DRC, --no_density; errors per rule; exit 1 on any
keeperbench lvs CELL...               # kit LVS against cdl/CELL.cdl; exit 1 on mismatch
keeperbench extract CELL...           # Magic, coupling C (--resistance adds R) -> CELL.pex.spice
keeperbench measure CELL --corner tt  # the cell's benches on the extracted netlist, JSON
keeperbench measure CELL --schematic  # the same benches on the hand CDL, for comparison
```

(`python -m keeperbench ...` inside the venv, or `PYTHONPATH=src python3 -m keeperbench ...`.)

```sh
keeperbench size CELL                 # keeper sizing of a local bit line on extracted layout, or
                                      # the speed sweep of a column (re-draw, re-extract, re-measure
                                      # every point; build/CELL/sweep.json)
keeperbench views CELL... [--commit]  # LEF and Verilog (delays from the tt measurement)
keeperbench pincheck CELL...          # LEF pins against the drawn GDS shapes
keeperbench xor CELL...               # KLayout XOR of Activ/GatPoly/Metal1 against every kit cell
keeperbench study [--only ...]        # the whole study; keeperbench report rewrites the report
python -m keeperbench.static_ref build|measure --corner tt    # the static reference column
python -m keeperbench.row_block build                         # row cells routed with kit cells
python -m keeperbench.characterise compare --corner tt        # characteriser against kit Liberty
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
| `okb_inv_2`, `okb_clkbuf_2`, `okb_clkbuf_4` | static row cells on the kit's CoreSite, with Liberty |
| `lbl_dyn1_part`, `dyn0_stage` | a diode-partitioned block keeping only its Dyn-1 part, and the shared Dyn-0 stage of a port |
| `column_<variant>` | 64 x 1 read column: 4 blocks, 2 merges, 128 drivers, the clock buffer |
| `column_partitioned_merged` | diode-partitioned column as seed 000 draws it: the 4 blocks' partition diodes on one Dyn-0 per port (no merge) |

Each cell has a hand-written CDL in `cdl/`, a generator module in `src/keeperbench/cells/`, a
committed LEF and Verilog model; the row cells also Liberty at tt and ss. The columns' LEF is a
BLOCK macro (OBS over the whole box on each drawn layer, Metal1 to Metal4, pins cut out) and
their Verilog model times CLKIN -> Q from the tt read of the extracted column.

## The study

`make study` sizes every keeper on extracted layout, measures every block and column at tt and
ss (read delay RS -> output in steady state, energy per read and per idle cycle counting every
source, leakage in both hold states at 25 C and 125 C, UNA average/peak/DC, area), the same
benches on the hand CDL, the static reference, and writes `reports/study.md` (generated, tables
first). Clock: 3 ns for the local blocks, 6 ns for the columns and the static reference (the
whole column read, from the clock buffer through the driver and merge, must fit the evaluate
half at ss). It takes a few hours on 8 cores; results are JSON under `build/study/`.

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
