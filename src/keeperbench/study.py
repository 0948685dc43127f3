"""make study: build, check, extract, size and measure every variant; then write the report.

Order per local bit-line variant: draw -> DRC (head slice and block) -> LVS -> extract ->
keeper sizing -> benches at tt and ss on the extracted netlist -> the same benches on the hand
CDL (schematic, no parasitics) -> views. Then the static reference, the columns, the report.
Results are JSON under build/; the report (reports/study.md) is generated from them only."""
from __future__ import annotations

import json
import time
from pathlib import Path

from keeperbench import BUILD, sizing, views
from keeperbench.cells import get, names
from keeperbench.errors import FlowError
from keeperbench.flow import CellFlow, progress, write_json

STUDY = BUILD / "study"
CORNERS = ("tt", "ss")


def variants() -> list[str]:
    """Local bit-line variants: modules with a keeper ladder and benches, footless first."""
    v = [n for n in names() if n.startswith("lbl_") and hasattr(get(n), "KEEPER_LADDER")
         and hasattr(get(n), "measure")]
    return sorted(v, key=lambda n: (n != "lbl_footless", n))


def check_cell(name: str) -> dict:
    f = CellFlow(name)
    f.build()
    res = {"drc": f.drc()}
    heads = [c for c in names() if c.startswith(name + "_") and getattr(get(c), "parent", None)]
    for h in heads:
        fh = CellFlow(h)
        fh.build()
        res[f"drc_{h}"] = fh.drc()
    if f.cdl:
        res["lvs"] = f.lvs()
    bad = [k for k, v in res.items() if (k.startswith("drc") and v) or (k == "lvs" and not v)]
    if bad:
        raise FlowError(f"fails {', '.join(bad)}: fix the cell before it is measured", cell=name,
                        step="study")
    f.extract()
    return res


def run_variant(name: str, size: bool = True) -> dict:
    t0 = time.time()
    out = {"checks": check_cell(name)}
    mod = get(name)
    if size:
        out["sizing"] = sizing.size_keeper(mod)
        chosen = out["sizing"]["chosen"]
        default_l = mod.Sizes().keeper_l
        if not chosen or abs(chosen["keeper_l_um"] - default_l) > 1e-9:
            progress(name, f"WARNING: sizing chose {chosen and chosen['keeper_l_um']}, the drawn default "
                           f"is {default_l}: update Sizes and the CDL")
            out["sizing_mismatch"] = True
    f = CellFlow(name)
    for cn in CORNERS:
        out[f"measure_{cn}"] = f.measure(cn)
        out[f"schematic_{cn}"] = f.measure(cn, netlist=f.cdl, tag="_sch")
    views.regenerate(name)
    out["seconds"] = round(time.time() - t0, 1)
    write_json(STUDY / f"{name}.json", out)
    return out


def columns() -> list[str]:
    return sorted((n for n in names() if n.startswith("column_")), key=lambda n: (n != "column_footless", n))


def run_column(name: str, una: bool = True) -> dict:
    """Draw, DRC (kit deck, --mp), LVS, extract; read, leakage (and UNA) at tt and ss."""
    from keeperbench import colbench as cb, drc as drc_
    from keeperbench.corners import corner
    t0 = time.time()
    f = CellFlow(name)
    f.build()
    progress(name, "DRC (kit run_drc.py --no_density)")
    d = drc_.run(f.gds, name, f.dir / "drc")        # no --mp: 39 KLayout processes cost more than they save
    ok_lvs = f.lvs()
    if d or not ok_lvs:
        raise FlowError(f"fails DRC ({drc_.summary(d)}) or LVS: fix before it is measured", cell=name, step="study")
    f.extract()
    lay = f.layout()
    mod = get(name)
    blk = cb.load(f.pex, name, getattr(mod, "BENCH_EXTRA", None))
    out = {"checks": {"drc": dict(d), "lvs": ok_lvs},
           "area_column_um2": lay.area,
           "area_core_um2": round(lay.height * (lay.width - 2 * mod.driver_width(f.rules)), 4)}
    from concurrent.futures import ThreadPoolExecutor

    def at(cn: str) -> dict:
        c = corner(cn)
        m = {"vdd": c.vdd}
        m.update(cb.run_read(blk, c, f.dir / f"sim_{cn}"))
        m.update(cb.run_leak(blk, c, f.dir / f"sim_{cn}"))
        if una:
            m.update(cb.una(blk, c, f.dir / f"sim_{cn}"))
        m.update(cb.energy_split(m, c, f.dir / f"sim_{cn}" / "shared", BUILD))
        m["area_block_um2"] = out["area_core_um2"]      # the report's FOM area: the core
        return m

    def una_ff() -> dict:                               # the users' margin holds at the fast corner too
        return cb.una(blk, corner("ff"), f.dir / "sim_ff")

    with ThreadPoolExecutor(3) as ex:                   # corners side by side (UNA is a bisection)
        fut = {cn: ex.submit(at, cn) for cn in CORNERS}
        fff = ex.submit(una_ff) if una else None
        for cn in CORNERS:
            m = out[f"measure_{cn}"] = fut[cn].result()
            write_json(f.dir / f"measure_{cn}.json", {"cell": name, "corner": cn, "netlist": f.pex.name, **m})
        if fff:
            out["una_ff"] = fff.result()
    sw = f.dir / "sweep.json"                           # `keeperbench size` of this column
    if hasattr(mod, "SWEEP") and not sw.exists():
        sizing.sweep(mod)
    if sw.exists():
        out["sweep"] = json.loads(sw.read_text())
    views.regenerate(name)
    out["seconds"] = round(time.time() - t0, 1)
    write_json(STUDY / f"{name}.json", out)
    return out


def run_static() -> dict:
    from keeperbench import static_ref
    static_ref.build()
    res = {cn: static_ref.measure(cn) for cn in CORNERS}
    write_json(STUDY / "static_ref.json", res)
    return res


def run_tagcmp() -> dict:
    """The tag comparators (issue 14): keeperbench.tagstudy writes build/study/tag_*.json."""
    from keeperbench import tagstudy
    return tagstudy.run_all()


def main(size: bool = True, only: list[str] | None = None) -> int:
    """Every unit in turn; the report is rewritten after each, so it always shows what ran."""
    from keeperbench import report
    STUDY.mkdir(parents=True, exist_ok=True)
    units = [(v, lambda v=v: run_variant(v, size=size)) for v in variants()]
    units += [("static_ref", run_static)]
    units += [(col, lambda col=col: run_column(col)) for col in columns()]
    units += [("tagcmp", run_tagcmp)]
    for name, fn in units:
        if only and name not in only:
            continue
        fn()
        report.write()
    return 0
