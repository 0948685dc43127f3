"""Clocked Liberty of the dynamic tag comparators (issue 14) from our ngspice runs on their
extracted netlists, at tt, ss and ff (the kit's Liberty conditions: keeperbench.characterise
.lib_corner; units, thresholds and header from the kit's file of the corner).

Per cell (tagcmp20, tagcmp20_cdl):
- CLK -> MATCH, timing_type falling_edge: cell_rise and rise_transition (the precharge sets
  MATCH again after a mismatch), tables over the CLK transition and the MATCH load;
- ATi/AFi -> MATCH, combinational, negative_unate: cell_fall and fall_transition (a search line
  of the one mismatching bit, the slowest compare) over the search line's transition and the load;
- ATi/AFi constraints against CLK's falling edge (the end of the compare window), scalar, at the
  nominal edges (TR) and 5 fF: setup_falling (rise_constraint): the latest a search line may rise
  before CLK falls and still have MATCH below 10 % VDD when CLK crosses 50 %; hold_falling
  (fall_constraint): how early before CLK falls it may fall again (negative: before the edge)
  after rising at its nominal time, with the same criterion. Both by bisection to RES.
- pin capacitance of CLK, a search line and a stored bit: the charge its source delivers over
  one edge, over VDD; cell_leakage_power: the mean of the precharge and evaluate holds at the
  corner's temperature.
Input edges are linear ramps whose 20-80 % time is the table's transition (the tag benches'
convention), not the characteriser's kit-inverter shape. Tables are 3 x 3 (TABLE_SLEWS x
TABLE_LOADS of the kit's grid): the cell is a macro, not a row cell; there is no power table.

    python -m keeperbench.taglib [--corner tt ss ff] [--commit]   build/taglib/*.lib (and liberty/)
"""
from __future__ import annotations

import argparse
import json
import shutil
import sys
import time
from pathlib import Path

from keeperbench import BUILD, ROOT, liberty, spice
from keeperbench import characterise as ch
from keeperbench import tagbench as tb
from keeperbench.errors import FlowError

CELLS = (("tagcmp20", "footless"), ("tagcmp20_cdl", "cdl"))
CORNERS = ("tt", "ss", "ff")
TABLE_SLEWS = (0, 1, 2)        # indices into the kit's slew grid (ns): 0.0186, 0.0966, 0.174
TABLE_LOADS = (0, 1, 3)        # indices into the kit's x1 load grid (pF): 0.001, 0.0234, 0.0648 (0.108 pF:
                               # MATCH is not set again within the precharge half at ss)
RES = 5e-12
OUT = BUILD / "taglib"
TEMPLATE = "tag_delay_3x3"


def lib_name(cn: str) -> str:
    return f"okb_tagcmp_{cn}"


def committed(cn: str) -> Path:
    return ROOT / "liberty" / f"{lib_name(cn)}.lib"


def _ramp(slew: float) -> float:
    """0-100 % time of a linear edge whose 20-80 % time is slew."""
    return slew / 0.6


def _sources(cm: tb.Comparator, v: float, clk_edge: float, rail_edge: float, rail_rise: float | None = None,
             rail_fall: float | None = None) -> tuple[str, list[str]]:
    """Two cycles of one-bit mismatch (bit LAST's AT line against stored 0) with the given edges;
    bit 0's stored value switches from 1 to 0 in the first precharge (its pin capacitance).
    rail_rise / rail_fall: bit LAST's line in cycle 1 rises / falls at these times (s) instead."""
    T = tb.TCLK
    clk = [(0.0, 0.0)]
    for k in range(2):
        t0 = k * T + T / 2
        clk += [(t0, 0.0), (t0 + clk_edge, v), ((k + 1) * T, v), ((k + 1) * T + clk_edge, 0.0)]
    lines = [f"Vclk clk 0 {tb._pwl(clk)}"]
    names = ["vclk"]
    for i in range(cm.bits):
        if i == 0:
            ts = tb.TB_SET
            b = [(0.0, v), (ts, v), (ts + tb.TR, 0.0)]
            bn = [(0.0, 0.0), (ts, 0.0), (ts + tb.TR, v)]
        else:
            b, bn = [(0.0, 0.0)], [(0.0, v)]
        lines += [f"Vb{i} b{i} 0 {tb._pwl(b)}", f"Vbn{i} bn{i} 0 {tb._pwl(bn)}"]
        rails = {"at": [(0.0, 0.0)], "af": [(0.0, 0.0)]}
        r = "at" if i == cm.last else "af"
        for k in range(2):
            a = k * T + T / 2 + tb.TRS + (tb.TLAST if i == cm.last else 0.0)
            f = (k + 1) * T - tb.TRS - rail_edge
            if k == 1 and i == cm.last:
                a = rail_rise if rail_rise is not None else a
                f = rail_fall if rail_fall is not None else f
            rails[r] += [(a, 0.0), (a + rail_edge, v), (f, v), (f + rail_edge, 0.0)]
        lines += [f"Vat{i} at{i} 0 {tb._pwl(rails['at'])}", f"Vaf{i} af{i} 0 {tb._pwl(rails['af'])}"]
        names += [f"vb{i}", f"vbn{i}", f"vat{i}", f"vaf{i}"]
    return "\n".join(lines), names


def _deck(cm, v, load, src, meas) -> str:
    return spice.bench("tag_cycle", include="", netlist=cm.text, inst=cm.inst(), sources=src, ic="",
                       meas=meas, tstop=f"{2 * tb.TCLK:.6g}", tstep="2p", cload=f"{load:.6g}")


def _point_job(cm, c, run_dir, slew_ns, load_pf, caps: bool = False) -> spice.Job:
    v, T = c.vdd, tb.TCLK
    e = _ramp(slew_ns * 1e-9)
    src, _ = _sources(cm, v, e, e)
    last = f"at{cm.last}"
    h, lo, hi = v / 2, 0.2 * v, 0.8 * v
    m = [f".meas tran d_rail trig v({last}) val={h:.6g} rise=2 targ v(match) val={h:.6g} fall=2",
         f".meas tran t_fall trig v(match) val={hi:.6g} fall=2 targ v(match) val={lo:.6g} fall=2",
         f".meas tran d_clk trig v(clk) val={h:.6g} fall=1 targ v(match) val={h:.6g} rise=1",
         f".meas tran t_rise trig v(match) val={lo:.6g} rise=1 targ v(match) val={hi:.6g} rise=1"]
    if caps:
        t1 = T / 2
        m += [f".meas tran q_clk integ par('-i(vclk)') from={t1:.6g} to={t1 + e + 20e-12:.6g}",
              f".meas tran q_rail integ par('-i(v{last})') from={T + t1 + tb.TRS + tb.TLAST:.6g} "
              f"to={T + t1 + tb.TRS + tb.TLAST + e + 20e-12:.6g}",
              f".meas tran q_b integ par('-i(vbn0)') from={tb.TB_SET:.6g} to={tb.TB_SET + tb.TR + 20e-12:.6g}"]
    name = f"pt_s{slew_ns:g}_l{load_pf:g}"
    return spice.Job(name, _deck(cm, v, load_pf * 1e-12, src, "\n".join(m)), c, run_dir / name, cell=cm.name,
                     expect=("d_rail", "t_fall", "d_clk", "t_rise"))


def _caught(cm, c, run_dir, name, rail_rise=None, rail_fall=None) -> bool:
    """One compare with bit LAST's line moved: is MATCH below 10 % VDD when CLK falls (50 %)?"""
    v, T = c.vdd, tb.TCLK
    src, _ = _sources(cm, v, tb.TR, tb.TR, rail_rise, rail_fall)
    t_clk = 2 * T + tb.TR / 2
    meas = f".meas tran m_end find v(match) at={t_clk - 1e-12:.6g}"
    body = spice.bench("tag_cycle", include="", netlist=cm.text, inst=cm.inst(), sources=src, ic="",
                       meas=meas, tstop=f"{t_clk:.6g}", tstep="5p", cload=f"{tb.CLOAD:.4g}")
    r = spice.run(spice.Job(name, body, c, run_dir / name, cell=cm.name, expect=("m_end",)))
    return r["m_end"] < 0.1 * v


def constraints(cm, c, run_dir) -> dict:
    """setup_falling and hold_falling of a search line (s), by bisection."""
    T = tb.TCLK
    t_clk = 2 * T + tb.TR / 2                      # CLK 50 % falling, end of cycle 1
    nominal = T + T / 2 + tb.TRS + tb.TLAST        # bit LAST's nominal rise in cycle 1
    # setup: the latest rise (rail falls with CLK) that is still caught
    lo, hi = nominal, t_clk - tb.TR
    if not _caught(cm, c, run_dir, "setup_lo", rail_rise=lo, rail_fall=t_clk):
        raise FlowError("a search line at its nominal time is not caught", cell=cm.name, step="liberty")
    while hi - lo > RES:
        mid = (lo + hi) / 2
        if _caught(cm, c, run_dir, f"setup_{mid * 1e12:.0f}", rail_rise=mid, rail_fall=t_clk):
            lo = mid
        else:
            hi = mid
    setup = t_clk - (lo + tb.TR / 2)
    # hold: the earliest fall after a nominal rise that is still caught
    lo, hi = nominal + tb.TR, t_clk
    if _caught(cm, c, run_dir, "hold_lo", rail_fall=lo):
        hold_fall = lo
    else:
        while hi - lo > RES:
            mid = (lo + hi) / 2
            if _caught(cm, c, run_dir, f"hold_{mid * 1e12:.0f}", rail_fall=mid):
                hi = mid
            else:
                lo = mid
        hold_fall = hi
    hold = (hold_fall + tb.TR / 2) - t_clk
    return {"setup_falling_s": setup, "hold_falling_s": hold}


def characterise(name: str, style: str, cn: str, pex: Path, run_dir: Path) -> dict:
    c = ch.lib_corner(cn)
    ctx = ch.lib_context(cn)
    cm = tb.load(pex, name, style, tb_bits(name))
    slews = [ctx.slews[i] for i in TABLE_SLEWS]
    loads = [ctx.loads[j] for j in TABLE_LOADS]
    jobs = [_point_job(cm, c, run_dir, s, l, caps=(i == 0 and j == 0))
            for i, s in enumerate(slews) for j, l in enumerate(loads)]
    res = spice.run_many(jobs)
    tab = {k: [[0.0] * len(loads) for _ in slews] for k in ("d_rail", "t_fall", "d_clk", "t_rise")}
    for n, r in enumerate(res):
        i, j = divmod(n, len(loads))
        for k in tab:
            tab[k][i][j] = r[k] * 1e9
    caps = {"CLK": res[0]["q_clk"] / c.vdd * 1e12, "rail": res[0]["q_rail"] / c.vdd * 1e12,
            "stored": res[0]["q_b"] / c.vdd * 1e12}
    cons = constraints(cm, c, run_dir / "constraints")
    leak = _leak(cm, c, run_dir / "leak")
    return {"slews": slews, "loads": loads, "tables": tab, "caps_pf": caps, **cons, "leak_pw": leak}


def tb_bits(name: str) -> int:
    from keeperbench.cells import get
    return get(name).BITS


def _leak(cm, c, run_dir) -> float:
    """Mean of the precharge and evaluate hold leakage (pW) at the Liberty corner's temperature."""
    r = tb.run_leak(cm, c, run_dir, temps=(c.temp,))
    t = f"{c.temp:.0f}"
    return (r[f"leak_pre_{t}_w"] + r[f"leak_eval_{t}_w"]) / 2 * 1e12


# ------------------------------------------------------------------ writer

def _vec(vals) -> str:
    return '"' + ", ".join(liberty.num(v) for v in vals) + '"'


def _table(w, kind, slews, loads, rows, ind):
    w(f"{ind}{kind} ({TEMPLATE}) {{")
    w(f"{ind}  index_1 ({_vec(slews)});")
    w(f"{ind}  index_2 ({_vec(loads)});")
    w(f"{ind}  values ( \\")
    for n, r in enumerate(rows):
        w(f"{ind}    {_vec(r)}{', ' if n < len(rows) - 1 else ' '}\\")
    w(f"{ind}  );")
    w(f"{ind}}}")


def _round(x: float) -> float:
    return float(liberty.num(x))


def write(cn: str, data: dict, path: Path) -> Path:
    """data = {cell: characterise() result}; deterministic text (sorted, fixed digits)."""
    from keeperbench.cells import get
    c = ch.lib_corner(cn)
    ctx = ch.lib_context(cn)
    name = lib_name(cn)
    o: list[str] = []
    w = o.append
    w(f"/* {name}: tag comparators (keeperbench issue 14), characterised with ngspice on Magic-extracted")
    w("   netlists by keeperbench.taglib; see its docstring for every arc's definition. */")
    w(f"library ({name}) {{")
    for k, v in ctx.header:
        w(f"  {k} : {v};")
    w(f"  nom_process : 1;")
    w(f"  nom_temperature : {liberty.num(c.temp)};")
    w(f"  nom_voltage : {liberty.num(c.vdd)};")
    w("  capacitive_load_unit (1, pf);")
    w(f"  operating_conditions ({name}) {{")
    w("    process : 1;")
    w(f"    temperature : {liberty.num(c.temp)};")
    w(f"    voltage : {liberty.num(c.vdd)};")
    w("  }")
    w(f"  default_operating_conditions : {name};")
    any_d = next(iter(data.values()))
    w(f"  lu_table_template ({TEMPLATE}) {{")
    w("    variable_1 : input_net_transition;")
    w("    variable_2 : total_output_net_capacitance;")
    w(f"    index_1 ({_vec(any_d['slews'])});")
    w(f"    index_2 ({_vec(any_d['loads'])});")
    w("  }")
    for cell in sorted(data):
        d = data[cell]
        bits = get(cell).BITS
        rails = [f"AT{i}" for i in range(bits)] + [f"AF{i}" for i in range(bits)]
        stored = [f"B{i}" for i in range(bits)] + [f"BN{i}" for i in range(bits)]
        w(f"  cell ({cell}) {{")
        w(f"    area : {liberty.num(get(cell).create_layout(None).area)};")
        w("    dont_touch : true;")
        w("    dont_use : true;")
        w(f"    cell_leakage_power : {liberty.num(d['leak_pw'])};")
        w("    pin (CLK) {")
        w('      direction : "input";')
        w("      clock : true;")
        w(f"      capacitance : {liberty.num(d['caps_pf']['CLK'])};")
        w("    }")
        for p in sorted(rails + stored):
            w(f"    pin ({p}) {{")
            w('      direction : "input";')
            w(f"      capacitance : {liberty.num(d['caps_pf']['rail' if p in rails else 'stored'])};")
            if p in rails:
                for tt, kind, key in (("setup_falling", "rise_constraint", "setup_falling_s"),
                                      ("hold_falling", "fall_constraint", "hold_falling_s")):
                    w("      timing () {")
                    w('        related_pin : "CLK";')
                    w(f"        timing_type : {tt};")
                    w(f"        {kind} (scalar) {{")
                    w(f'          values ("{liberty.num(d[key] * 1e9)}");')
                    w("        }")
                    w("      }")
            w("    }")
        t = d["tables"]
        w("    pin (MATCH) {")
        w('      direction : "output";')
        w(f"      max_capacitance : {liberty.num(d['loads'][-1])};")
        w("      timing () {")
        w('        related_pin : "CLK";')
        w("        timing_type : falling_edge;")
        _table(w, "cell_rise", d["slews"], d["loads"], t["d_clk"], "        ")
        _table(w, "rise_transition", d["slews"], d["loads"], t["t_rise"], "        ")
        w("      }")
        w("      timing () {")
        w(f'        related_pin : "{" ".join(rails)}";')
        w("        timing_sense : negative_unate;")
        w("        timing_type : combinational;")
        _table(w, "cell_fall", d["slews"], d["loads"], t["d_rail"], "        ")
        _table(w, "fall_transition", d["slews"], d["loads"], t["t_fall"], "        ")
        w("      }")
        w("    }")
        w("  }")
    w("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(o) + "\n")
    return path


def extracted(names=tuple(n for n, _ in CELLS), build: Path | None = None) -> dict:
    """Draw and extract each cell (canonical element order, so the Liberty is the same bytes
    every run: keeperbench.cells.rowcell.canonical)."""
    from keeperbench.cells import rowcell
    from keeperbench.flow import CellFlow
    out = {}
    for n in names:
        f = CellFlow(n, build=build)
        f.build()
        out[n] = rowcell.canonical(f.extract())
    return out


def run(corners=CORNERS, commit: bool = False, build: Path | None = None) -> dict:
    pex = extracted(build=build)
    made = {}
    for cn in corners:
        data = {}
        for name, style in CELLS:
            data[name] = characterise(name, style, cn, pex[name], (build or BUILD) / "taglib" / cn / name)
        (OUT / f"{lib_name(cn)}.json").parent.mkdir(parents=True, exist_ok=True)
        (OUT / f"{lib_name(cn)}.json").write_text(json.dumps(data, indent=1) + "\n")
        p = write(cn, data, OUT / f"{lib_name(cn)}.lib")
        if commit:
            committed(cn).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(p, committed(cn))
        made[cn] = p
    return made


def check_arc(cn: str, name: str, style: str, pex: Path, run_dir: Path, points=((0, 1), (1, 2))) -> float:
    """Re-simulate the search line -> MATCH cell_fall table at a few points: worst |lib/sim - 1|."""
    c = ch.lib_corner(cn)
    L = liberty.read(str(committed(cn)))
    cell = L.one("cell", name)
    t = [g for g in cell.one("pin", "MATCH").sub("timing") if g.attrs.get("timing_type") == "combinational"][0]
    i1, i2, rows = liberty.table(t.one("cell_fall"))
    cm = tb.load(pex, name, style, tb_bits(name))
    jobs = [_point_job(cm, c, run_dir, i1[i], i2[j]) for i, j in points]
    res = spice.run_many(jobs)
    return max(abs(rows[i][j] / (r["d_rail"] * 1e9) - 1) for (i, j), r in zip(points, res))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m keeperbench.taglib")
    ap.add_argument("--corner", nargs="+", default=list(CORNERS))
    ap.add_argument("--commit", action="store_true")
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        made = run(a.corner, a.commit)
    except FlowError as e:
        print(str(e), file=sys.stderr)
        return 2
    for cn, p in made.items():
        same = committed(cn).exists() and committed(cn).read_bytes() == p.read_bytes()
        print(f"{cn}: wrote {p}; committed copy {'equal' if same else 'DIFFERS'}")
    print(f"done in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
