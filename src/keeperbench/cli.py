"""keeperbench command line: list, build, drc, lvs, extract, measure."""
from __future__ import annotations

import argparse
import json
import sys

from keeperbench.cells import names
from keeperbench.corners import CORNERS
from keeperbench import spice
from keeperbench.errors import FlowError
from keeperbench.flow import CellFlow


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="keeperbench", description=__doc__)
    ap.add_argument("--rules", help="slice-template rule file (default rules/slice.toml)")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("list", help="every cell and variant")
    for cmd, hlp in (("build", "draw with Magic to build/CELL/CELL.gds"),
                     ("drc", "kit DRC (--no_density); non-zero exit on any error"),
                     ("lvs", "kit LVS against cdl/CELL.cdl; non-zero exit on mismatch"),
                     ("extract", "Magic extraction with coupling C to build/CELL/CELL.pex.spice")):
        p = sub.add_parser(cmd, help=hlp)
        p.add_argument("cells", nargs="+")
        if cmd == "extract":
            p.add_argument("--resistance", action="store_true")
    p = sub.add_parser("study", help="make the study's flow targets (mk/flow.mk) and write the report")
    p.add_argument("--only", nargs="+", help="only these units (local blocks, columns, static_ref)")
    p.add_argument("--jobs", type=int, help="parallel steps (default: KEEPERBENCH_JOBS or the cores)")
    sub.add_parser("report", help="rewrite reports/study.md from the study's JSON results")
    p = sub.add_parser("record", help="reports/figures.toml from the flow's targets (after make study)")
    p.add_argument("--write", action="store_true", help="rewrite the record (else print it as it would be)")
    p = sub.add_parser("step", help="make one flow target under build/ (the recipe of mk/flow.mk)")
    p.add_argument("targets", nargs="+")
    sub.add_parser("deps", help="print build/deps.mk: every flow target and its prerequisites")
    p = sub.add_parser("size", help="keeper sizing of a local block (UNA and hold), or the speed sweep "
                                    "of a column, on drawn and extracted layout; JSON out")
    p.add_argument("cell")
    p.add_argument("--first", action="store_true", help="stop at the first size that passes")
    p.add_argument("--no-una", action="store_true", help="column sweep: skip the UNA of each point")
    p = sub.add_parser("measure", help="run the cell's benches on the extracted netlist; JSON out")
    p.add_argument("cell")
    p.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    p.add_argument("--schematic", action="store_true", help="on the hand CDL instead (no parasitics)")
    p.add_argument("--only", nargs="+", help="run only these benches (e.g. read leak una hold)")
    _add_view_parsers(sub)   # views / pincheck / xor: see the block at the end
    a = ap.parse_args(argv)
    try:
        return _run(a)
    except FlowError as e:
        print(f"keeperbench: error: {e}", file=sys.stderr)
        return 2


def _run(a) -> int:
    if a.cmd in _VIEW_CMDS:
        return _run_views(a)
    if a.cmd == "list":
        for c in names():
            print(c)
        return 0
    if a.cmd == "study":
        from keeperbench import study
        rc = study.main(only=a.only, jobs=a.jobs)
        if rc == 0:
            from keeperbench import report
            print(report.write())
        return rc
    if a.cmd == "record":
        from keeperbench import record
        if a.write:
            print(f"wrote {record.write()}")
        else:
            for u in record.units():
                for cn in record.CORNERS:
                    print(u, cn, json.dumps(record.current(u, cn)))
        return 0
    if a.cmd == "step":
        from keeperbench import steps
        for t in a.targets:
            steps.main(t)
        return 0
    if a.cmd == "deps":
        from keeperbench import deps
        sys.stdout.write(deps.makefile())
        return 0
    if a.cmd == "report":
        from keeperbench import report
        print(report.write())
        return 0
    if a.cmd == "size":
        from keeperbench import sizing
        from keeperbench.cells import get
        mod = get(a.cell)
        if hasattr(mod, "SWEEP"):
            res = sizing.sweep(mod, a.rules, procs=spice.workers(), una=not a.no_una)
            print(json.dumps(res, indent=2, sort_keys=True))
            return 0 if res["best"] else 1
        if not hasattr(mod, "KEEPER_LADDER"):
            raise FlowError("has no keeper to size", cell=a.cell, step="size")
        res = sizing.size_keeper(mod, a.rules, full_table=not a.first)
        print(json.dumps(res, indent=2, sort_keys=True))
        return 0 if res["chosen"] else 1
    if a.cmd == "measure":
        f = CellFlow(a.cell, a.rules)
        res = f.measure(a.corner, netlist=f.cdl if a.schematic else None,
                        tag="_sch" if a.schematic else "", only=tuple(a.only) if a.only else None)
        print(json.dumps(res, indent=2, sort_keys=True))
        return 0
    bad = 0
    for name in a.cells:
        f = CellFlow(name, a.rules)
        if a.cmd == "build":
            g = f.build()
            print(f"{name}: built {g} ({f.layout().area} um2)")
        elif a.cmd == "drc":
            c = f.drc()
            print(f"{name}: DRC {sum(c.values())} errors" + (f" {c}" if c else ""))
            bad += bool(c)
        elif a.cmd == "lvs":
            ok = f.lvs()
            print(f"{name}: LVS {'match' if ok else 'MISMATCH'} (log {f.dir / 'lvs' / 'lvs.log'})")
            bad += not ok
        elif a.cmd == "extract":
            p = f.extract(a.resistance)
            print(f"{name}: extracted {p}")
    return 1 if bad else 0


# --- views, pincheck, xor (keeperbench.views / pincheck / kitxor) -------------------------------
_VIEW_CMDS = ("views", "pincheck", "xor")


def _add_view_parsers(sub) -> None:
    p = sub.add_parser("views", help="LEF + Verilog to build/CELL/ (--commit: also lef/ and verilog/)")
    p.add_argument("cells", nargs="+")
    p.add_argument("--commit", action="store_true")
    p = sub.add_parser("pincheck", help="LEF pin rects on same-net drawn GDS shapes; non-zero exit if not")
    p.add_argument("cells", nargs="+")
    p.add_argument("--lef", help="LEF to check (default lef/CELL.lef; one cell only)")
    p = sub.add_parser("xor", help="Activ/GatPoly/Metal1 XOR against every kit cell; non-zero exit on a copy")
    p.add_argument("cells", nargs="+")


def _run_views(a) -> int:
    from keeperbench import BUILD, kitxor, pincheck, views
    bad = 0
    if a.cmd == "views":
        for name in a.cells:
            out = views.regenerate(name, commit=a.commit)
            same = views.compare_committed(name)
            print(f"{name}: " + ", ".join(f"{k} {v}" for k, v in out.items())
                  + "; committed " + ", ".join(f"{k} {'equal' if s else 'DIFFERS'}" for k, s in same.items()))
    elif a.cmd == "pincheck":
        for name in a.cells:
            r = pincheck.check(name, lef=a.lef if a.lef and len(a.cells) == 1 else None)
            print(f"{name}: pincheck {'ok' if r.ok else 'FAILED'}")
            for msg in r.problems:
                print(f"  {msg}")
            bad += not r.ok
    elif a.cmd == "xor":
        for r in kitxor.check([(n, BUILD / n / f"{n}.gds") for n in a.cells]):
            near = r.closest[0] if r.closest else {}
            print(f"{r.cell}: kit XOR {'ok' if r.ok else 'EQUAL to ' + ', '.join(r.equal)} "
                  f"({r.kit_cells} kit cells; closest {near.get('kit_cell')} XOR {near.get('xor_um2')} um2)")
            bad += not r.ok
    return 1 if bad else 0
