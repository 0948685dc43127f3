"""Routed block of the row cells (issue 5): our row cells beside kit cells, placed and routed by
OpenROAD-flow-scripts on the kit's rows, signed off with the kit's KLayout DRC and LVS.

build()   draws our row cells from source (GDS into build/row_block/cells/), runs ORFS on the
          structural netlist row_block/row_block.v (row_block/config.mk: committed LEF and
          Liberty of our cells, ADDITIONAL_* variables), checks that every instance survived as
          written, writes the LVS netlist with `write_cdl -include_fillers` (kit CDL and our
          hand CDL as masters), runs the kit's DRC (--no_density, --mp) and LVS (deep) on
          the merged GDS, and times the routed block with OpenSTA at tt and ss (kit and our
          Liberty of each corner). Writes build/row_block/build.json.

Everything is written under build/row_block/. Run as `python -m keeperbench.row_block build`.
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from keeperbench import BUILD, ROOT, kit, magic, spice
from keeperbench import drc as kdrc
from keeperbench.cells import get
from keeperbench.cells.rowcell import ROW_CELLS
from keeperbench.errors import FlowError
from keeperbench.flow import progress
from keeperbench.static_ref import PHYSICAL, _flow_home, _run

CELL = "okb_row_block"            # top module / top cell
NICK = "row_block"                # ORFS DESIGN_NICKNAME
SRC = ROOT / "row_block"
OUT = BUILD / "row_block"


def _results() -> Path:
    return OUT / "orfs" / "results" / "ihp-sg13g2" / NICK / "base"


def expected_instances() -> dict[str, str]:
    """{instance: master} of the structural netlist row_block.v."""
    text = (SRC / "row_block.v").read_text()
    return dict((i, m) for m, i in re.findall(r"^\s*((?:okb|sg13g2)_\w+)\s+(\w+)\s*\(", text, re.M))


def draw_cells() -> Path:
    """Our row cells drawn from source with Magic into build/row_block/cells/NAME.gds."""
    d = OUT / "cells"
    d.mkdir(parents=True, exist_ok=True)
    for n in ROW_CELLS:
        magic.draw(get(n).create_layout(), d / n)
        shutil.copyfile(d / n / f"{n}.gds", d / f"{n}.gds")
    return d


def place_and_route(gds_dir: Path, clean: bool = True) -> Path:
    flow = _flow_home()
    work = OUT / "orfs"
    if clean and work.exists():
        shutil.rmtree(work)
    env = kit.env()
    env["NUM_CORES"] = str(spice.workers())
    cmd = ["make", "-f", str(flow / "Makefile"), f"DESIGN_CONFIG={SRC / 'config.mk'}",
           f"WORK_HOME={work}", f"RB_GDS_DIR={gds_dir}", "finish"]
    _run(cmd, "place-and-route", OUT / "orfs.log", OUT, env, timeout=3600)
    res = _results()
    for f in ("6_final.gds", "6_final.odb", "6_final.v"):
        if not (res / f).exists():
            raise FlowError(f"ORFS finished without {f}", cell=CELL, step="place-and-route",
                            log=str(OUT / "orfs.log"))
    return res


_ODB_TCL = r"""
read_db {odb}
write_cdl -include_fillers -masters {{{masters}}} {out_cdl}
set block [ord::get_db_block]
set dbu [expr double([[ord::get_db_tech] getDbUnitsPerMicron])]
foreach inst [$block getInsts] {{
  set m [$inst getMaster]
  puts "RBCELL [$inst getName] [$m getName] [expr {{[$m getWidth]/$dbu}}] [expr {{[$m getHeight]/$dbu}}]"
}}
set bb [$block getBBox]
puts "RBBBOX [expr {{[$bb getDX]/$dbu}}] [expr {{[$bb getDY]/$dbu}}]"
set core [$block getCoreArea]
puts "RBCORE [expr {{[$core dx]/$dbu}}] [expr {{[$core dy]/$dbu}}]"
"""


def _our_cdl() -> list[Path]:
    return [ROOT / "cdl" / get(n).CDL for n in ROW_CELLS]


def cdl_and_area(res: Path) -> dict:
    """write_cdl (fillers included; kit CDL and our hand CDL as masters), instances, areas."""
    d = OUT / "signoff"
    d.mkdir(parents=True, exist_ok=True)
    tcl = d / "cdl_area.tcl"
    masters = " ".join(str(p) for p in [kit.stdcell("cdl"), *_our_cdl()])
    tcl.write_text(_ODB_TCL.format(odb=res / "6_final.odb", masters=masters, out_cdl=d / f"{CELL}.cdl"))
    text = _run([kit.tool("openroad"), "-no_init", "-no_splash", "-exit", str(tcl)], "write_cdl",
                d / "cdl_area.log", d)
    insts: dict[str, str] = {}
    logic = phys = ours = 0.0
    fill: dict[str, int] = {}
    for inst, m, w, h in re.findall(r"^RBCELL (\S+) (\S+) (\S+) (\S+)", text, re.M):
        a = float(w) * float(h)
        if PHYSICAL.match(m):
            phys += a
            fill[m] = fill.get(m, 0) + 1
        else:
            logic += a
            insts[inst] = m
            if m in ROW_CELLS:
                ours += a
    bw, bh = map(float, re.search(r"^RBBBOX (\S+) (\S+)", text, re.M).groups())
    cw, ch = map(float, re.search(r"^RBCORE (\S+) (\S+)", text, re.M).groups())
    inc = "".join(f'.INCLUDE "{p}"\n' for p in [kit.stdcell("cdl"), *_our_cdl()])
    (d / "lvs_schematic.cdl").write_text(
        f"* {CELL} LVS schematic: kit sg13g2_stdcell CDL (read in place), our hand CDL of the row\n"
        f"* cells, and the top from OpenROAD write_cdl -include_fillers\n" + inc + (d / f"{CELL}.cdl").read_text())
    return {"instances": dict(sorted(insts.items())), "physical_cells": dict(sorted(fill.items())),
            "cell_area_um2": round(logic, 4), "row_cell_area_um2": round(ours, 4),
            "filler_decap_area_um2": round(phys, 4),
            "block_bbox_um": [bw, bh], "block_area_um2": round(bw * bh, 4),
            "core_um": [cw, ch], "core_area_um2": round(cw * ch, 4)}


def drc(gds: Path, mp: int = 2) -> dict:
    """Kit KLayout DRC (--no_density, --mp); violations per rule (empty when clean)."""
    return dict(kdrc.run(gds, CELL, OUT / "signoff" / "drc", mp=mp))


def lvs(gds: Path) -> bool:
    """Kit KLayout LVS (deep) of the merged GDS against the write_cdl netlist. Judged from
    KLayout's own comparison log, not the wrapper's summary (as static_ref does)."""
    d = OUT / "signoff" / "lvs"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    sch = OUT / "signoff" / "lvs_schematic.cdl"
    try:
        _run([kit.klayout_python(), str(kit.lvs_script()), f"--layout={gds}", f"--netlist={sch}",
              f"--topcell={CELL}", "--run_mode=deep", f"--run_dir={d}"], "lvs", OUT / "signoff" / "lvs.log", d)
    except FlowError:
        pass
    text = "".join(f.read_text(errors="replace") for f in d.glob("*.log"))
    return "Congratulations! Netlists match." in text and "Netlists don't match" not in text


_STA_TCL = r"""
read_liberty {kit_lib}
read_liberty {our_lib}
read_db {odb}
read_sdc {sdc}
{parasitics}
report_checks -path_delay max -digits 4
report_worst_slack -max -digits 4
"""

TIMING_CORNERS = ("tt", "ss")


def timing(res: Path, corner: str) -> dict:
    """OpenSTA (in OpenROAD) on the routed block at a corner: the kit's and our Liberty of that
    corner, the block's SDC, parasitics from the flow's SPEF when it wrote one, else estimated
    from the global route. Returns the worst path's arrival and the worst slack (ns)."""
    from keeperbench import characterise as ch
    from keeperbench.cells.rowcell import committed_lib
    d = OUT / "signoff" / f"sta_{corner}"
    d.mkdir(parents=True, exist_ok=True)
    spef = res / "6_final.spef"
    par = f"read_spef {spef}" if spef.exists() else "estimate_parasitics -global_routing"
    tcl = d / "sta.tcl"
    tcl.write_text(_STA_TCL.format(kit_lib=ch._kit_lib(corner), our_lib=committed_lib(corner),
                                   odb=res / "6_final.odb", sdc=SRC / "constraint.sdc", parasitics=par))
    text = _run([kit.tool("openroad"), "-no_init", "-no_splash", "-exit", str(tcl)], f"sta_{corner}",
                d / "sta.log", d)
    arr = re.search(r"^\s*(\S+)\s+data arrival time", text, re.M)
    slack = re.search(r"^worst slack(?: max)? (\S+)", text, re.M)
    if not arr or not slack:
        raise FlowError(f"OpenSTA reported no path at {corner}", cell=CELL, step="sta", log=str(d / "sta.log"))
    return {"arrival_ns": float(arr.group(1)), "worst_slack_ns": float(slack.group(1)),
            "parasitics": "spef" if spef.exists() else "estimated"}


def build(clean: bool = True, mp: int | None = None) -> dict:
    OUT.mkdir(parents=True, exist_ok=True)
    t: dict[str, float] = {}
    t0 = time.time()
    summary: dict = {"cell": CELL}
    progress(CELL, "draw our row cells (Magic)")
    gds_dir = draw_cells()
    t["draw_s"] = time.time() - t0
    progress(CELL, "synthesis, place and route (OpenROAD-flow-scripts; about 2-5 minutes)")
    t1 = time.time()
    res = place_and_route(gds_dir, clean)
    t["orfs_s"] = time.time() - t1
    want = expected_instances()
    routed = _cell_counts_all(res / "6_final.v")
    summary["routed_cells"] = routed
    if any(routed.get(m, 0) < list(want.values()).count(m) for m in set(want.values())):
        raise FlowError(f"routed netlist lost instances: wanted {sorted(want.items())}, has {routed}",
                        cell=CELL, step="place-and-route", log=str(OUT / "orfs.log"))
    summary["area"] = cdl_and_area(res)
    got = summary["area"]["instances"]
    summary["instances_as_written"] = all(got.get(i) == m for i, m in want.items())
    summary["row_cells_used"] = sorted({m for m in got.values() if m in ROW_CELLS})
    t2 = time.time()
    gds = res / "6_final.gds"
    progress(CELL, f"routed in {t['orfs_s']:.0f} s; DRC and LVS of the merged GDS (kit decks)")
    workers = max(1, spice.workers())
    mp = mp or max(2, workers)
    with ThreadPoolExecutor(2) as pool:
        f_drc = pool.submit(drc, gds, mp)
        f_lvs = pool.submit(lvs, gds)
        summary["drc"] = f_drc.result()
        summary["drc_errors"] = sum(summary["drc"].values())
        summary["lvs_match"] = f_lvs.result()
    t["drc_lvs_s"] = time.time() - t2
    progress(CELL, f"DRC {summary['drc_errors']} errors, LVS {'match' if summary['lvs_match'] else 'MISMATCH'}; "
                   "OpenSTA at tt and ss")
    summary["timing"] = {cn: timing(res, cn) for cn in TIMING_CORNERS}
    t["total_s"] = time.time() - t0
    summary["runtime_s"] = {k: round(v, 1) for k, v in t.items()}
    summary["files"] = {"gds": str(gds), "netlist": str(res / "6_final.v"),
                        "lvs_schematic": str(OUT / "signoff" / "lvs_schematic.cdl")}
    (OUT / "build.json").write_text(json.dumps(summary, indent=2) + "\n")
    return summary


def _cell_counts_all(netlist: Path) -> dict:
    counts: dict[str, int] = {}
    for m in re.finditer(r"^\s*((?:sg13g2|okb)_\w+)\s+\S+\s*\(", netlist.read_text(), re.M):
        counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return dict(sorted(counts.items()))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m keeperbench.row_block", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    bp = sub.add_parser("build", help="draw our cells, ORFS, DRC, LVS")
    bp.add_argument("--keep", action="store_true", help="reuse an existing ORFS run (make decides)")
    a = ap.parse_args(argv)
    try:
        r = build(clean=not a.keep)
        print(json.dumps({k: r[k] for k in ("routed_cells", "row_cells_used", "instances_as_written",
                                             "drc_errors", "drc", "lvs_match", "timing", "area",
                                             "runtime_s")}, indent=2))
        return 0 if r["drc_errors"] == 0 and r["lvs_match"] and r["instances_as_written"] else 1
    except FlowError as e:
        print(str(e), file=sys.stderr)
        return 2


if __name__ == "__main__":
    raise SystemExit(main())
