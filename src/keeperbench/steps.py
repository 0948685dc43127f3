"""One flow step = one file under build/, made by make (mk/flow.mk): `keeperbench step TARGET`.

make owns the order, the parallelism and what is current; each step here only makes its one
target from its prerequisites and replaces it atomically (a failed step leaves the old file, or
none). The targets of a cell C, and what each is:

    build/C/C.tcl          Magic Tcl from the generator (rewritten only when its text changes, so
                           an edit that leaves the layout alone stops here; C.tcl.stamp: it ran)
    build/C/C.gds          Magic draws it
    build/C/drc.json       the kit's DRC (--no_density): {"counts": {rule: n}, "errors": n}
    build/C/lvs.json       the kit's LVS against cdl/: {"match": bool, "detail": ...}
    build/C/C.pex.spice    Magic extraction with coupling capacitance
    build/C/read_CN.json   local block: read + evaluate hold at 125 C; column: the column read
    build/C/hold_ff.json   local block: evaluate hold at ff, 125 C
    build/C/unacheck_CN.json   output minus input noise at 0.3 VDD (negative: the margin holds)
    build/C/leak_CN.json   leakage in both holds, 25 and 125 C
    build/C/measure_CN.json    the cell's own benches (cells that are neither block nor column)
    build/C/study_CN.json  the study's whole measurement of the cell at the corner
    build/C/sch_CN.json    the same benches on the hand CDL (local blocks)
    build/C/unaff.json     a column's UNA search at ff
    build/C/sizing/lkL.json, build/C/sizing.json   keeper ladder steps and the choice
    build/C/sweep/TAG.json, build/C/sweep.json     a column's speed-sweep points and the choice
    build/C/views.json     LEF and Verilog regenerated into build/C/, compared with the committed
    build/study/C.json     the cell's record in the study (collected, nothing simulated)

CN is a corner (tt, ss, ff). Which targets a cell has follows its kind (kind()); targets() lists
them for build/deps.mk."""
from __future__ import annotations

import json
import os
import sys
import time
from pathlib import Path

from keeperbench import BUILD, ROOT
from keeperbench.cells import get, names
from keeperbench.corners import corner
from keeperbench.errors import FlowError
from keeperbench.flow import CellFlow, write_json

STUDY_CORNERS = ("tt", "ss")
CHECK_CORNERS = ("tt", "ss", "ff")


# --- what a cell is, and which targets it has ------------------------------------------------
def kind(name: str) -> str:
    mod = get(name)
    if name.startswith("column_") and hasattr(mod, "driver_width"):
        return "column"
    if hasattr(mod, "KEEPER_LADDER") and hasattr(mod, "measure"):
        return "block"
    if hasattr(mod, "measure"):
        return "measured"
    return "layout"


def has_views(name: str) -> bool:
    return (ROOT / "lef" / f"{name}.lef").exists()


def check_targets(name: str) -> list[str]:
    """What the test suite asserts on."""
    k, cdl = kind(name), getattr(get(name), "CDL", None)
    t = [f"{name}.gds", "drc.json"] + (["lvs.json"] if cdl else [])
    if k in ("block", "column"):
        t += [f"{name}.pex.spice", "read_tt.json", "read_ss.json", "leak_tt.json", "leak_ss.json"]
        t += [f"unacheck_{cn}.json" for cn in CHECK_CORNERS] + [f"figures_{cn}.json" for cn in STUDY_CORNERS]
    if k == "block":
        t += ["hold_ff.json"]
    if k == "measured":
        t += [f"{name}.pex.spice", "measure_tt.json", "measure_ss.json"]
    if has_views(name):
        t.append("views.json")
    return [f"build/{name}/{x}" for x in t]


def study_targets(name: str) -> list[str]:
    """What the study reports (build/study/C.json collects these)."""
    k, mod = kind(name), get(name)
    t: list[str] = ["drc.json"] + (["lvs.json"] if getattr(mod, "CDL", None) else [])
    if k == "block":
        t += [f"study_{cn}.json" for cn in STUDY_CORNERS] + [f"sch_{cn}.json" for cn in STUDY_CORNERS]
        t += ["sizing.json"]
    elif k == "column":
        t += [f"study_{cn}.json" for cn in STUDY_CORNERS] + ["unaff.json"]
        if hasattr(mod, "SWEEP"):
            t.append("sweep.json")
    out = [f"build/{name}/{x}" for x in t]
    out += [f"build/{h}/drc.json" for h in heads(name)]
    return out


def heads(name: str) -> list[str]:
    """A block's companion cells that the study checks with it (its head slice)."""
    return [c for c in names() if c.startswith(name + "_") and getattr(get(c), "parent", None)]


def study_units() -> list[str]:
    """Every local block, the static reference, every column (footless first in each), and the tag
    comparators."""
    blocks = sorted((n for n in names() if kind(n) == "block"), key=lambda n: (n != "lbl_footless", n))
    cols = sorted((n for n in names() if kind(n) == "column"), key=lambda n: (n != "column_footless", n))
    return blocks + ["static_ref"] + cols + ["tagcmp"]


def ladder(name: str) -> list[str]:
    return [f"build/{name}/sizing/lk{lk:.3f}.json" for lk in get(name).KEEPER_LADDER]


def sweep_points(name: str) -> list[str]:
    from keeperbench import sizing
    return [f"build/{name}/sweep/{sizing._tag(p)}.json" for p in sizing.sweep_points(get(name))]


def bench_cells(name: str) -> list[str]:
    """Other cells whose extracted netlists a cell's benches read, transitively (make builds them
    first): a module's BENCH_CELLS; a column's energy split reads the driver and the clock buffer."""
    todo = list(getattr(get(name), "BENCH_CELLS", ()))
    if kind(name) == "column":
        todo += ["rs_driver", "okb_clkbuf_4"]
    out: list[str] = []
    while todo:
        n = todo.pop(0)
        if n not in out and n != name:
            out.append(n)
            todo += list(getattr(get(n), "BENCH_CELLS", ()))
    return out


# --- the steps ---------------------------------------------------------------------------------
def _write_if_changed(path: Path, text: str) -> None:
    if path.exists() and path.read_text() == text:
        return
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def _bench(f: CellFlow, netlist: Path | None = None):
    from keeperbench import colbench as cb
    net = netlist or f.pex
    if kind(f.name) == "column":
        return cb.load(net, f.name, getattr(f.mod, "BENCH_EXTRA", None))
    return f.mod.bench_block(net)


def _need(p: Path) -> Path:
    if not p.exists():
        raise FlowError(f"{p.relative_to(ROOT)} not found: make it first (`make -f mk/flow.mk {p.relative_to(ROOT)}`)",
                        step="step")
    return p


def _tcl(f: CellFlow) -> None:
    _write_if_changed(f.dir / f"{f.name}.tcl", f.layout().tcl())


def _gds(f: CellFlow) -> None:
    from keeperbench import magic
    magic.draw_tcl(_need(f.dir / f"{f.name}.tcl").read_text(), f.name, f.dir)


def drc_group() -> list[str]:
    """The cells whose DRC runs in one group (keeperbench.drc.run_group): every cell but the
    columns, which are large enough to be checked alone."""
    return [n for n in names() if kind(n) != "column"]


def _drc_group(p: Path) -> None:
    """One kit DRC run over every small cell; each cell's build/C/drc.json from its own site."""
    from keeperbench import drc
    cells = drc_group()
    res = drc.run_group([(n, _need(BUILD / n / f"{n}.gds")) for n in cells], p.parent)
    for n in cells:
        c = res.get(n, {})
        write_json(BUILD / n / "drc.json", {"counts": dict(c), "errors": sum(c.values()), "run": "group"})
    write_json(p, {"cells": cells, "unattributed": dict(res.get("?", {}))})


def _drc(f: CellFlow) -> dict:
    from keeperbench import drc
    c = drc.run(_need(f.gds), f.name, f.dir / "drc")
    return {"counts": dict(c), "errors": sum(c.values())}


def _lvs(f: CellFlow) -> dict:
    from keeperbench import lvs
    if f.cdl is None:
        raise FlowError("has no schematic; it is checked by DRC only", cell=f.name, step="lvs")
    r = lvs.run(_need(f.gds), f.cdl, f.name, f.dir / "lvs")
    return {"match": r.match, "detail": r.detail}


def _pex(f: CellFlow) -> None:
    from keeperbench import magic
    magic.extract(_need(f.gds), f.name, f.pex)


def _head(f: CellFlow, cn: str, net: Path | None = None) -> dict:
    """What every measurement record starts with (the views name the netlist they timed)."""
    return {"cell": f.name, "corner": cn, "netlist": (net or f.pex).name, "vdd": corner(cn).vdd}


def _read(f: CellFlow, cn: str) -> dict:
    c = corner(cn)
    if kind(f.name) == "column":
        from keeperbench import colbench as cb
        return {**_head(f, cn), **cb.run_read(_bench(f), c, f.dir / f"sim_read_{cn}")}
    return {**_head(f, cn), **f.mod.measure(f, _need(f.pex), c, f.dir / f"sim_read_{cn}", only=("read", "hold"))}


def _hold(f: CellFlow, cn: str) -> dict:
    from keeperbench import lblbench as lb
    c = corner(cn)
    return lb.run_hold(_bench(f), c, f.dir / f"sim_hold_{cn}", temp=125.0)


def _unacheck(f: CellFlow, cn: str) -> dict:
    c = corner(cn)
    if kind(f.name) == "column":
        from keeperbench import colbench as cb
        ex = cb.una_excess_at(_bench(f), c, f.dir / f"sim_unacheck_{cn}", c.una_target)
    else:
        from keeperbench import lblbench as lb
        ex = lb.una_excess_at(_bench(f), c, f.dir / f"sim_unacheck_{cn}", c.una_target)
    return {"amplitude_v": c.una_target, "excess_v": ex, "vdd": c.vdd}


def _leak(f: CellFlow, cn: str) -> dict:
    c = corner(cn)
    if kind(f.name) == "column":
        from keeperbench import colbench as cb
        return cb.run_leak(_bench(f), c, f.dir / f"sim_leak_{cn}")
    from keeperbench import lblbench as lb
    return lb.run_leak(_bench(f), c, f.dir / f"sim_leak_{cn}")


def _figures(f: CellFlow, cn: str) -> dict:
    """The recorded figures re-measured (reports/figures.toml, keeperbench.record): read and
    leakage from their targets, UNA by the noise bench at the record less and plus its tolerance."""
    from keeperbench import record
    c = corner(cn)
    rec = record.recorded(f.name, cn)
    if kind(f.name) == "column":
        from keeperbench import colbench as bm
    else:
        from keeperbench import lblbench as bm
    b, run = _bench(f), f.dir / f"sim_figures_{cn}"
    lo = bm.una_excess_at(b, c, run, rec["una_avg_v"] - record.UNA_TOL_V)
    hi = (0.0 if rec.get("una_immune_to_top") else
          bm.una_excess_at(b, c, run, rec["una_avg_v"] + record.UNA_TOL_V))
    read = json.loads(_need(f.dir / f"read_{cn}.json").read_text())
    leak = json.loads(_need(f.dir / f"leak_{cn}.json").read_text())
    return record.compare(f.name, cn, read, leak, lo, hi)


def _measure(f: CellFlow, cn: str) -> dict:
    c = corner(cn)
    return {**_head(f, cn), **f.mod.measure(f, _need(f.pex), c, f.dir / f"sim_measure_{cn}")}


def _study(f: CellFlow, cn: str) -> dict:
    """The study's measurement at a corner: a block's every bench (its own measure()); a column's
    read, leakage, UNA search and energy split, its area the core without the drivers."""
    c = corner(cn)
    if kind(f.name) == "block":
        return {**_head(f, cn), **f.mod.measure(f, _need(f.pex), c, f.dir / f"sim_study_{cn}")}
    from keeperbench import colbench as cb
    blk, run = _bench(f), f.dir / f"sim_study_{cn}"
    m = _head(f, cn)
    m.update(cb.run_read(blk, c, run))
    m.update(cb.run_leak(blk, c, run))
    m.update(cb.una(blk, c, run))
    m.update(cb.energy_split(m, c, run / "shared", BUILD))
    m["area_block_um2"] = core_area(f)          # the report's FOM area: the core
    return m


def core_area(f: CellFlow) -> float:
    lay = f.layout()
    return round(lay.height * (lay.width - 2 * f.mod.driver_width(f.rules)), 4)


def _sch(f: CellFlow, cn: str) -> dict:
    c = corner(cn)
    return {**_head(f, cn, f.cdl), **f.mod.measure(f, f.cdl, c, f.dir / f"sim_sch_{cn}")}


def _unaff(f: CellFlow) -> dict:
    from keeperbench import colbench as cb
    return cb.una(_bench(f), corner("ff"), f.dir / "sim_unaff")


def _ladder_step(f: CellFlow, lk: float) -> dict:
    from keeperbench import sizing
    return sizing.ladder_row(f.mod, lk)


def _sizing(f: CellFlow) -> dict:
    from keeperbench import sizing
    rows = [json.loads(_need(ROOT / p).read_text()) for p in ladder(f.name)]
    return sizing.ladder_result(f.mod, rows)


def _sweep_point(f: CellFlow, tag: str) -> dict:
    from keeperbench import sizing
    pts = {sizing._tag(p): p for p in sizing.sweep_points(f.mod)}
    if tag not in pts:
        raise FlowError(f"no sweep point {tag}", cell=f.name, step="sweep")
    return sizing.sweep_one(f.mod, f.rules, pts[tag], f.dir / "sweep" / tag)


def _sweep(f: CellFlow) -> dict:
    from keeperbench import sizing
    res = [json.loads(_need(ROOT / p).read_text()) for p in sweep_points(f.name)]
    return sizing.choose(f.mod, res)


def _views(f: CellFlow) -> dict:
    from keeperbench import views
    return views.compare_committed(f.name)


def _collect(name: str) -> dict:
    """build/study/C.json: the cell's study record, from its targets (nothing simulated)."""
    d = BUILD / name

    def j(p: str) -> dict:
        return json.loads(_need(d / p).read_text())
    k = kind(name)
    checks = {"drc": j("drc.json")["counts"]}
    if (d / "lvs.json").exists():
        checks["lvs"] = j("lvs.json")["match"]
    for h in heads(name):
        checks[f"drc_{h}"] = json.loads(_need(BUILD / h / "drc.json").read_text())["counts"]
    bad = [x for x, v in checks.items() if (x.startswith("drc") and v) or (x == "lvs" and not v)]
    if bad:
        raise FlowError(f"fails {', '.join(bad)}: fix the cell before it is reported", cell=name, step="study")
    out: dict = {"checks": checks}
    for cn in STUDY_CORNERS:
        out[f"measure_{cn}"] = j(f"study_{cn}.json")
    if k == "block":
        for cn in STUDY_CORNERS:
            out[f"schematic_{cn}"] = j(f"sch_{cn}.json")
        out["sizing"] = j("sizing.json")
        chosen, default_l = out["sizing"]["chosen"], get(name).Sizes().keeper_l
        if not chosen or abs(chosen["keeper_l_um"] - default_l) > 1e-9:
            out["sizing_mismatch"] = True
    else:
        f = CellFlow(name)
        out["area_column_um2"] = f.layout().area
        out["area_core_um2"] = core_area(f)
        out["una_ff"] = j("unaff.json")
        if (d / "sweep.json").exists():
            out["sweep"] = j("sweep.json")
    return out


def liberty_targets() -> list[str]:
    """The row cells' Liberty at each corner, characterised on their extracted netlists."""
    from keeperbench.cells import rowcell as rc
    return [f"build/liberty/{rc.lib_name(cn)}.lib" for cn in rc.CORNERS]


def liberty_checks() -> list[str]:
    """The committed Liberty of each corner against re-simulated points (rowcell.check_lib)."""
    from keeperbench.cells import rowcell as rc
    return [f"build/liberty/check_{cn}.json" for cn in rc.CORNERS]


def _liberty_check(p: Path) -> dict:
    """build/liberty/check_CN.json: the committed Liberty of a corner against re-simulated points."""
    from keeperbench.cells import rowcell as rc
    cn = p.stem.removeprefix("check_")
    pex = {n: _need(BUILD / n / f"{n}.pex.spice") for n in rc.ROW_CELLS}
    fresh = rc.resimulate(pex, cn, p.parent / f"resim_{cn}")
    return {"lib": str(rc.committed_lib(cn).relative_to(ROOT)), "fresh": [str(f.relative_to(ROOT)) for f in fresh],
            "problems": rc.check_lib(rc.committed_lib(cn), fresh)}


def _liberty(p: Path) -> None:
    from keeperbench.cells import rowcell as rc
    cn = next((c for c in rc.CORNERS if p.name == f"{rc.lib_name(c)}.lib"), None)
    if cn is None:
        raise FlowError(f"{p.name}: not a row-cell Liberty (one of {', '.join(liberty_targets())})", step="step")
    pex = {n: _need(BUILD / n / f"{n}.pex.spice") for n in rc.ROW_CELLS}
    tmp = p.with_name(f".{p.name}.{os.getpid()}.tmp")
    rc.write_liberty(cn, tmp, pex, run_dir=p.parent / f"char_{cn}")
    os.replace(tmp, p)


def _collect_static() -> dict:
    d = BUILD / "static_ref"
    return {cn: json.loads(_need(d / f"study_{cn}.json").read_text()) for cn in STUDY_CORNERS}


_CORNER_STEPS = {"figures": _figures, "read": _read, "hold": _hold, "unacheck": _unacheck, "leak": _leak, "measure": _measure,
                 "study": _study, "sch": _sch}
_CELL_STEPS = {"drc": _drc, "lvs": _lvs, "views": _views, "unaff": _unaff, "sizing": _sizing, "sweep": _sweep}


def run(target: str) -> Path:
    """Make one target (a path under build/, relative to the repository)."""
    p = (ROOT / target).resolve()
    try:
        rel = p.relative_to(BUILD)
    except ValueError:
        raise FlowError(f"{target}: flow targets lie under build/", step="step") from None
    parts = rel.parts
    if parts[0] == "study" and len(parts) == 2:
        if p.stem == "tagcmp":                  # the tag comparators' own study (issue 14)
            from keeperbench import tagstudy
            write_json(p, {"units": sorted(tagstudy.run_all())})
        else:
            write_json(p, _collect_static() if p.stem == "static_ref" else _collect(p.stem))
        return p
    if parts[0] == "drc_group" and p.name == "group.json":
        _drc_group(p)
        return p
    if parts[0] == "liberty" and len(parts) == 2:
        if p.name.startswith("check_"):
            write_json(p, _liberty_check(p))
        else:
            _liberty(p)
        return p
    if parts[0] == "row_block" and p.name == "build.json":
        from keeperbench import row_block
        row_block.build()                       # writes build/row_block/build.json last
        return p
    if parts[0] == "static_ref" and len(parts) == 2:
        from keeperbench import static_ref
        if p.name == "build.json":
            static_ref.build()                  # writes build/static_ref/build.json last
        elif p.name.startswith("study_"):
            write_json(p, static_ref.measure(p.stem.removeprefix("study_")))
        else:
            raise FlowError(f"{target}: not a flow target", step="step")
        return p
    f = CellFlow(parts[0])
    stem = p.name.removesuffix(".json")
    if len(parts) == 3 and parts[1] == "sizing":
        write_json(p, _ladder_step(f, float(stem.removeprefix("lk"))))
    elif len(parts) == 3 and parts[1] == "sweep":
        write_json(p, _sweep_point(f, stem))
    elif len(parts) != 2:
        raise FlowError(f"{target}: not a flow target", step="step")
    elif p.name == f"{f.name}.tcl.stamp":
        _tcl(f)
        p.touch()
    elif p.name == f"{f.name}.gds":
        _gds(f)
    elif p.name == f"{f.name}.pex.spice":
        _pex(f)
    elif stem in _CELL_STEPS:
        write_json(p, _CELL_STEPS[stem](f))
    elif "_" in stem and stem.rsplit("_", 1)[0] in _CORNER_STEPS:
        step, cn = stem.rsplit("_", 1)
        write_json(p, _CORNER_STEPS[step](f, cn))
    else:
        raise FlowError(f"{target}: not a flow target", cell=f.name, step="step")
    return p


def progress(target: str, seconds: float) -> None:
    """One line per step: steps done of those this make run started with, and the time."""
    done_file, total = os.environ.get("KB_PROGRESS"), os.environ.get("KB_TOTAL")
    n = ""
    if done_file and total:
        with open(done_file, "a") as fh:
            fh.write(target + "\n")
        n = f"[{sum(1 for _ in open(done_file))}/{total}] "
    print(f"{n}{target} ({seconds:.0f} s)", file=sys.stderr, flush=True)


def _cpu() -> float:
    import resource
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


STEP_LOG = BUILD / ".steps.log"      # one JSON line per step made: target, wall and CPU seconds


def main(target: str) -> int:
    t0, c0 = time.time(), _cpu()
    run(target)
    wall, cpu = time.time() - t0, _cpu() - c0
    STEP_LOG.parent.mkdir(parents=True, exist_ok=True)
    with open(STEP_LOG, "a") as fh:
        fh.write(json.dumps({"target": target, "wall_s": round(wall, 2), "cpu_s": round(cpu, 2),
                             "end": round(time.time(), 1)}) + "\n")
    progress(target, wall)
    return 0
