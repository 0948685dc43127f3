"""The tag-comparator part of the study (issue 14): sizing sweeps, the cells' measurements, the
fan-in sweep of seed 001's Fig. 18, the static reference, and the report section.

    python -m keeperbench.tagstudy sweep [--style footless cdl]   sizing on drawn, extracted layout
    python -m keeperbench.tagstudy cells                          DRC/LVS/extract, benches tt/ss/ff, views
    python -m keeperbench.tagstudy fanin [--bits 8 16 20 32 40]   Fig. 18 on drawn layout, per style
    python -m keeperbench.tagstudy static                         the static reference (ORFS), tt and ss
    python -m keeperbench.tagstudy liberty [--commit]             clocked Liberty tt/ss/ff (keeperbench.taglib)
    python -m keeperbench.tagstudy all                            every step above, then the section
    python -m keeperbench.tagstudy table                          print the closing table

Results are JSON under build/study/ (tag_*.json); `section()` turns them into the report's
tag-comparator section (keeperbench.report calls it), `plots()` draws build/study/tag_*.png.
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from keeperbench import BUILD, ROOT, magic
from keeperbench import tagbench as tb
from keeperbench.cells import tagcmp as tc
from keeperbench.corners import corner
from keeperbench.errors import FlowError
from keeperbench.flow import progress, write_json

STUDY = BUILD / "study"
CELLS = {"footless": "tagcmp20", "cdl": "tagcmp20_cdl"}
WINNER = "footless"             # the study's winner on figure of merit (lbl/column tables)
CORNERS = ("tt", "ss")
FANIN = (8, 16, 20, 32, 40)

# Sizing grid per style (um); every other size is the style's default. The rule: the fastest
# compare at ss whose UNA (average definition) reaches 0.3 VDD at tt, ss and ff, whose MATCH is
# right in both compares at tt and ss, and whose precharge resets MATCH within RESET_FRACTION of
# the precharge half at ss.
SWEEP = {
    "footless": [{"w_pd": w, "wp_pre": p, "keeper_l": k}
                 for w in (1.0, 1.5, 1.75, 2.0, 2.25, 2.5) for p in (1.0, 1.5) for k in (0.5, 1.0)],
    "cdl": [{"w_pd": w, "wp_pre": p, "ref_l": r}
            for w in (1.0, 1.5, 1.75, 2.0, 2.25, 2.5) for p in (0.8, 1.5) for r in (1.0, 2.0)]
    # M5 as large as seed 001 would have it (B loaded like A): the race is no faster, a match dearer
    + [{"w_pd": 2.25, "wp_pre": 1.5, "ref_l": r, "w_cap": 3.0, "l_cap": 4.0} for r in (1.0, 2.0)],
}
RESET_FRACTION = 0.8


def _point_name(style: str, pt: dict) -> str:
    return f"{style}_" + "_".join(f"{k}{v:g}" for k, v in sorted(pt.items()))


def evaluate(style: str, s: tc.Sizes, out_dir: Path, bits: int = 20, una: bool = True,
             procs: int = 2) -> dict:
    """Draw and extract one point (a cell named tcx_<style>), run the compare at tt and ss and
    the UNA check at the target at tt, ss and ff."""
    name = f"tcx_{style}"
    c = tc.create(name, style, bits, s)
    g = magic.draw(c, out_dir)
    pex = magic.extract(g, name, out_dir / f"{name}.pex.spice")
    cm = tb.load(pex, name, style, bits)

    def go(job):
        cn, what = job
        cc = corner(cn)
        if what == "cmp":
            return tb.run_compare(cm, cc, out_dir / f"c_{cn}")
        return tb.una_excess_at(cm, cc, out_dir / f"u_{cn}", cc.una_target)
    jobs = [("tt", "cmp"), ("ss", "cmp")] + ([(cn, "una") for cn in ("tt", "ss", "ff")] if una else [])
    with ThreadPoolExecutor(procs) as ex:
        res = list(ex.map(go, jobs))
    out = {"area_um2": c.area, "size_um": [c.width, c.height], "compare_tt": res[0], "compare_ss": res[1]}
    if una:
        out["una_excess_at_target"] = dict(zip(("tt", "ss", "ff"), res[2:]))
    return out


def _ok(r: dict) -> tuple[bool, str]:
    for cn in CORNERS:
        m = r[f"compare_{cn}"]
        v = corner(cn).vdd
        if not (m["match_end_match_v"] > 0.9 * v and m["match_end_mismatch_v"] < 0.1 * v):
            return False, f"MATCH wrong at {cn}"
    if r["compare_ss"]["reset_clk_fall_to_match_rise_s"] > RESET_FRACTION * tb.TCLK / 2:
        return False, "precharge reset too slow at ss"
    bad = [cn for cn, e in r.get("una_excess_at_target", {}).items() if e >= 0]
    if bad:
        return False, f"UNA below 0.3 VDD at {', '.join(bad)}"
    return True, ""


def sweep(style: str) -> dict:
    base = tc.DEFAULTS[style]
    pts = []
    for pt in SWEEP[style]:
        s = dataclasses.replace(base, **pt)
        d = STUDY / "tag_sweep" / _point_name(style, pt)
        progress(CELLS[style], f"sweep point {pt}")
        r = evaluate(style, s, d)
        ok, why = _ok(r)
        pts.append({"point": pt, "ok": ok, "why": why, "area_um2": r["area_um2"],
                    "delay_tt_s": r["compare_tt"]["compare_delay_s"], "delay_ss_s": r["compare_ss"]["compare_delay_s"],
                    "reset_ss_s": r["compare_ss"]["reset_clk_fall_to_match_rise_s"],
                    "energy_mismatch_tt_j": r["compare_tt"]["energy_mismatch_j"],
                    "energy_match_tt_j": r["compare_tt"]["energy_match_j"],
                    "una_excess_at_target_v": r["una_excess_at_target"]})
    good = [p for p in pts if p["ok"]]
    best = min(good, key=lambda p: p["delay_ss_s"]) if good else None
    res = {"style": style, "rule": "fastest compare at ss with UNA >= 0.3 VDD at tt/ss/ff, MATCH right at "
                                   f"tt/ss, precharge reset within {RESET_FRACTION:g} of the half cycle at ss",
           "base": dataclasses.asdict(base), "points": pts, "best": best and best["point"]}
    write_json(STUDY / f"tag_sweep_{style}.json", res)
    return res


# ------------------------------------------------------------------ the cells

def run_cell(style: str) -> dict:
    """The committed cell: DRC, LVS, extract, benches at tt and ss, UNA at ff, views."""
    from keeperbench import drc, views
    from keeperbench.flow import CellFlow
    name = CELLS[style]
    f = CellFlow(name)
    f.build()
    d = f.drc()
    ok = f.lvs()
    if d or not ok:
        raise FlowError(f"fails DRC ({drc.summary(d)}) or LVS: fix before it is measured", cell=name, step="study")
    from keeperbench.cells import rowcell
    # canonical element order: the same numbers every run (the Verilog model's delays, the Liberty)
    net = rowcell.canonical(f.extract())
    out = {"checks": {"drc": d, "lvs": ok}, "style": style}
    with ThreadPoolExecutor(2) as ex:
        fut = {cn: ex.submit(f.measure, cn, net) for cn in CORNERS}
        for cn in CORNERS:
            out[f"measure_{cn}"] = fut[cn].result()
    cm = tb.load(net, name, style, tc.BITS)
    out["una_ff"] = tb.una(cm, corner("ff"), f.dir / "sim_ff")
    views.regenerate(name)
    write_json(STUDY / f"tag_{name}.json", out)
    return out


# ------------------------------------------------------------------ fan-in sweep (Fig. 18)

def fanin(bits=FANIN, styles=("footless", "cdl"), static: bool = True) -> dict:
    """Every style at each fan-in, drawn and extracted at the style's sized defaults: compare
    delay and energy (mean of match and mismatch) at tt and ss; the static reference through
    the same flow as static_tag at each fan-in."""
    res: dict = {"bits": list(bits), "styles": {}}
    for st in styles:
        rows = []
        for n in bits:
            d = STUDY / "tag_fanin" / f"{st}_{n}"
            progress(CELLS[st], f"fan-in {n}")
            try:
                r = evaluate(st, tc.DEFAULTS[st], d, bits=n, una=False)
            except FlowError as e:       # e.g. the 20-bit precharge cannot set a 40-bit line at ss
                rows.append({"bits": n, "fails": _why(str(e))})
                continue
            ok, why = _ok(r)
            rows.append({"bits": n, "area_um2": r["area_um2"], **({} if ok else {"fails": why}),
                         **{f"{k}_{cn}": r[f"compare_{cn}"][k] for cn in CORNERS
                            for k in ("compare_delay_s", "energy_mismatch_j", "energy_match_j")}})
        res["styles"][st] = rows
    if static:
        from keeperbench import static_tag
        rows = []
        for n in bits:
            progress("static_tag", f"fan-in {n}")
            if n == static_tag.BITS and (static_tag.out_dir(n) / "measure_ss.json").exists():
                b = json.loads((static_tag.out_dir(n) / "build.json").read_text())     # the study's own
                r = {cn: json.loads((static_tag.out_dir(n) / f"measure_{cn}.json").read_text()) for cn in CORNERS}
            else:
                b = static_tag.build(bits=n)
                r = {cn: static_tag.measure(cn, bits=n, una=False) for cn in CORNERS}
            rows.append({"bits": n, "area_um2": b["area"]["cell_area_um2"],
                         "drc_errors": b["drc_errors"], "lvs_match": b["lvs_match"],
                         **{f"{k}_{cn}": r[cn][k] for cn in CORNERS
                            for k in ("compare_delay_s", "energy_mismatch_j", "energy_match_j")}})
        res["styles"]["static"] = rows
    write_json(STUDY / "tag_fanin.json", res)
    return res


# ------------------------------------------------------------------ report section

def _load() -> dict:
    out = {}
    for p in sorted(STUDY.glob("tag_*.json")):
        out[p.stem] = json.loads(p.read_text())
    sp = STUDY / "static_tag.json"
    if sp.exists():
        out["static_tag"] = json.loads(sp.read_text())
    return out


def _f(v, scale=1.0, nd=3):
    import math
    if v is None or (isinstance(v, float) and not math.isfinite(v)):
        return "n/a"
    x = v * scale
    return f"{x:.{nd}g}" if abs(x) < 1e4 else f"{x:.0f}"


def _una(m: dict) -> str:
    """UNA (average definition); '>' where nothing flipped up to the search's top (0.95 VDD)."""
    return (">" if m.get("una_avg_immune_to_top") else "") + _f(m.get("una_avg_v"))


def rows(res: dict) -> dict:
    """{design: {corner: figures}} for the table: the two drawn cells and the static reference."""
    out = {}
    for st, name in CELLS.items():
        r = res.get(f"tag_{name}")
        if not r:
            continue
        d = {"checks": f"DRC {sum(r['checks']['drc'].values()) if r['checks']['drc'] else 0}, "
                       f"LVS {'match' if r['checks']['lvs'] else 'MISMATCH'}",
             "una_ff": r.get("una_ff", {}).get("una_avg_v"), "una_ff_m": r.get("una_ff", {})}
        for cn in CORNERS:
            d[cn] = r.get(f"measure_{cn}")
        out[name] = d
    s = res.get("static_tag")
    if s:
        d = {"checks": f"DRC {s['build']['drc_errors']}, LVS {'match' if s['build']['lvs_match'] else 'MISMATCH'}",
             "una_ff": s.get("una_ff", {}).get("una_avg_v"), "una_ff_m": s.get("una_ff", {})}
        for cn in CORNERS:
            d[cn] = s.get(cn)
        out["static_tag (Yosys + ORFS)"] = d
    return out


def table(res: dict | None = None) -> list[str]:
    res = res if res is not None else _load()
    rs = rows(res)
    if not rs:
        return []
    ref = rs.get(CELLS["footless"], {})
    L = ["| comparator | corner | DRC / LVS | area um2 | delay ps | E match fJ | E mismatch fJ "
         "| leak pre/match 25C nW | leak pre/match 125C nW | leak eval/mismatch 25C nW | leak eval/mismatch 125C nW "
         "| UNA V (tt/ss or this corner; ff) | FOM V/(uW ns2 mm2) | FOM/footless |",
         "|" + "---|" * 14]
    for name, d in rs.items():
        for cn in CORNERS:
            m = d.get(cn)
            if not m:
                continue
            clocked = "leak_pre_25_w" in m
            k1, k2 = ("pre", "eval") if clocked else ("match", "mismatch")
            fm = tb.fom(m) if m.get("una_avg_v") else None
            rf = ref.get(cn)
            L.append("| " + " | ".join([
                name, cn, d["checks"], _f(m["area_um2"]), _f(m["compare_delay_s"], 1e12),
                _f(m["energy_match_j"], 1e15), _f(m["energy_mismatch_j"], 1e15),
                _f(m[f"leak_{k1}_25_w"], 1e9), _f(m[f"leak_{k1}_125_w"], 1e9),
                _f(m[f"leak_{k2}_25_w"], 1e9), _f(m[f"leak_{k2}_125_w"], 1e9),
                f"{_una(m)}; ff {_una(d.get('una_ff_m') or {})}", _f(fm),
                (f"{fm / tb.fom(rf):.2f}" if fm and rf and rf.get("una_avg_v") else "n/a")]) + " |")
    return L


def _papers():
    import tomllib
    p = tomllib.loads((ROOT / "reports" / "papers.toml").read_text())
    return p


def section(res: dict | None = None) -> list[str]:
    """The report's tag-comparator section (reports/study.md), from build/study/tag_*.json."""
    res = res if res is not None else _load()
    if not any(k.startswith("tag_tagcmp") for k in res) and "static_tag" not in res:
        return []
    L = ["### 20-bit tag comparator (issue 14)", "",
         "Two drawn cells on extracted layout (Magic, coupling C) and the static reference (Yosys onto kit "
         "xor2/xnor2 with nand4/nor4/or4, placed and routed by OpenROAD-flow-scripts, OpenRCX parasitics). "
         "Delay: the last tag input (one mismatching bit, the slowest case) to MATCH, 50 % to 50 %, 5 fF. "
         "Energy per compare: every source, match and one-bit-mismatch cycles (clock "
         f"{tb.TCLK * 1e9:.0f} ns). Leakage: every tag input low; the dynamic cells in precharge / evaluate "
         "hold, the static one with MATCH high / low. UNA: noise on every tag input at once (average "
         "definition). FOM = UNA / (P t^2 A) with P the mean of the two compare energies over the clock "
         "period. The dynamic cells take the tag on dual-rail search lines (their shared drivers are not "
         "in the cell), the static one as plain bits.", ""]
    L += table(res) + [""]
    L += _winner_lines(res)
    L += _static_lines(res)
    L += _claim_lines(res)
    L += _sweep_lines(res)
    L += _fanin_lines(res)
    try:
        plots(res)
    except Exception as e:                       # a plot is no reason to lose the report
        L.append(f"(plot not drawn: {e})")
    return L + [""]


def run_all() -> dict:
    """The whole tag-comparator study (keeperbench.study runs it as one unit): the sizing sweeps,
    the cells, the static reference, the fan-in sweep and the clocked Liberty (build/taglib/;
    `python -m keeperbench.taglib --commit` replaces the committed files)."""
    from keeperbench import static_tag, taglib
    for st in ("footless", "cdl"):
        sweep(st)
    for st in CELLS:
        run_cell(st)
    static_tag.study()
    fanin()
    taglib.run()
    return _load()


def _winner_lines(res: dict) -> list[str]:
    rs = rows(res)
    out = []
    for cn in CORNERS:
        cand = {n: tb.fom(d[cn]) for n, d in rs.items() if d.get(cn) and d[cn].get("una_avg_v")}
        if cand:
            b = max(cand, key=cand.get)
            rest = ", ".join(f"{n} {v / cand[b]:.2f}" for n, v in sorted(cand.items(), key=lambda kv: -kv[1]) if n != b)
            out.append(f"- At {cn}, the highest UNA/(P t^2 A) is {b} ({cand[b]:.3g}); the others, relative: {rest}.")
    return out + ([""] if out else [])


def _static_lines(res: dict) -> list[str]:
    """What the static reference's figures mean beside the dynamic ones, from the runs."""
    s, f = res.get("static_tag"), res.get(f"tag_{CELLS['footless']}")
    if not (s and f and s.get("tt") and f.get("measure_tt")):
        return []
    a, b = s["tt"], f["measure_tt"]
    return [f"- The static comparator's MATCH moves when the last tag bit makes the only mismatch "
            f"({_f(a['compare_delay_fall_s'], 1e12)} ps at tt) and when it removes it "
            f"({_f(a['compare_delay_rise_s'], 1e12)} ps); its delay is the slower. Its energies are those of one "
            f"toggling tag bit ({_f(a['energy_mismatch_j'], 1e15)} fJ) and of none (a held matching tag: leakage "
            f"only), while a dynamic comparator pays its clock and every search line on each compare, match or not "
            f"(tagcmp20: {_f(b['energy_match_j'], 1e15)} fJ with no mismatch). A new tag that differs from the last "
            f"in many bits costs the static block more; these two cycles are the issue's.",
            f"- Among the dynamic styles footless domino has the higher figure of merit; the static reference, "
            f"with cell area {_f(a['area_um2'])} um2 (its routed core {_f(a.get('area_core_um2'))} um2), is "
            f"{_f(a['compare_delay_s'] / b['compare_delay_s'])} times as slow as tagcmp20 at tt.", ""]


def _claim_lines(res: dict) -> list[str]:
    p = _papers()
    rs = rows(res)
    a, b = rs.get(CELLS["footless"]), rs.get(CELLS["cdl"])
    q = p["daimary_tag"]
    out = ["Seed 001's claim beside ours (a comparison, not a pass mark): the CDL tag comparator has about "
           f"{q['cdl_tag_power_saving_pct']} % lower power than the standard footless one at the same noise "
           f"immunity (seed 001, line {q['line_claim']}; its section 3.1 table, line {q['line_table_cdl']}, lists "
           f"CDL at {q['CDL'][0]:g} uW and {q['CDL'][1]:g} ps against SFLD's {p['daimary_table']['SFLD'][0]:g} uW "
           f"and {p['daimary_table']['SFLD'][1]:g} ps: {100 * (q['CDL'][0] / p['daimary_table']['SFLD'][0] - 1):+.0f} % "
           f"power, {100 * (q['CDL'][1] / p['daimary_table']['SFLD'][1] - 1):+.0f} % delay)."]
    if a and b:
        for cn in CORNERS:
            if a.get(cn) and b.get(cn):
                em = lambda m: (m["energy_match_j"] + m["energy_mismatch_j"]) / 2   # noqa: E731
                out.append(f"- {cn}: CDL against footless, energy per compare {100 * (em(b[cn]) / em(a[cn]) - 1):+.0f} % "
                           f"(match {100 * (b[cn]['energy_match_j'] / a[cn]['energy_match_j'] - 1):+.0f} %, "
                           f"mismatch {100 * (b[cn]['energy_mismatch_j'] / a[cn]['energy_mismatch_j'] - 1):+.0f} %), "
                           f"delay {100 * (b[cn]['compare_delay_s'] / a[cn]['compare_delay_s'] - 1):+.0f} %, "
                           f"UNA {_f(b[cn].get('una_avg_v'))} against {_f(a[cn].get('una_avg_v'))} V.")
    return out + [""]


def _sweep_lines(res: dict) -> list[str]:
    out = []
    for st in ("footless", "cdl"):
        sw = res.get(f"tag_sweep_{st}")
        if not sw:
            continue
        out += [f"Sizing of {CELLS[st]} ({sw['rule']}; drawn and extracted):", "",
                "| point | area um2 | delay tt ps | delay ss ps | reset ss ps | E mismatch tt fJ | UNA excess at 0.3 VDD tt/ss/ff V | ok |",
                "|---|---|---|---|---|---|---|---|"]
        for x in sorted(sw["points"], key=lambda x: x["delay_ss_s"]):
            pt = ", ".join(f"{k}={v:g}" for k, v in x["point"].items())
            u = x["una_excess_at_target_v"]
            mark = "chosen" if x["point"] == sw.get("best") else ("yes" if x["ok"] else x["why"])
            out.append(f"| {pt} | {_f(x['area_um2'])} | {_f(x['delay_tt_s'], 1e12)} | {_f(x['delay_ss_s'], 1e12)} | "
                       f"{_f(x['reset_ss_s'], 1e12)} | {_f(x['energy_mismatch_tt_j'], 1e15)} | "
                       f"{_f(u['tt'])}/{_f(u['ss'])}/{_f(u['ff'])} | {mark} |")
        out.append("")
    return out


def _why(msg: str) -> str:
    """A failure in words for the report: the tool's message without log paths."""
    import re
    msg = re.sub(r"\s*\(log: [^)]*\)", "", msg)
    if "out of interval" in msg or "failed" in msg:
        return "no MATCH edge where the compare bench measures it (the line is not set or not discharged in its half cycle)"
    return re.sub(r"/\S+", "<path>", msg)[:160]


def _fanin_lines(res: dict) -> list[str]:
    fi = res.get("tag_fanin")
    if not fi:
        return []
    out = ["Fan-in sweep (seed 001 Fig. 18), drawn and extracted at the 20-bit sizes; static: Yosys + ORFS "
           "at each fan-in. Delay ps / energy per compare fJ (mean of match and mismatch):", "",
           "| style | " + " | ".join(f"{n} bits tt" for n in fi["bits"]) + " | "
           + " | ".join(f"{n} bits ss" for n in fi["bits"]) + " |",
           "|---|" + "---|" * (2 * len(fi["bits"]))]
    notes = []
    for st, rws in fi["styles"].items():
        cells = []
        for cn in CORNERS:
            for r in rws:
                if f"compare_delay_s_{cn}" not in r:
                    cells.append("fails")
                    continue
                e = (r[f"energy_match_j_{cn}"] + r[f"energy_mismatch_j_{cn}"]) / 2
                cells.append(f"{_f(r[f'compare_delay_s_{cn}'], 1e12)} / {_f(e, 1e15)}" + (" (!)" if r.get("fails") else ""))
        out.append(f"| {st} | " + " | ".join(cells) + " |")
        notes += [f"- {st}, {r['bits']} bits: {_why(r['fails'])}" for r in rws if r.get("fails")]
    return out + [""] + notes + (["  ((!): measured, but the point fails the sizing rule's checks.)"] if notes else []) \
        + ["", "Plot: build/study/tag_fanin.png.", ""]


def plots(res: dict | None = None) -> list[Path]:
    """build/study/tag_fanin.png: delay and power against fan-in per style (tt and ss)."""
    from keeperbench import plots as pl
    res = res if res is not None else _load()
    fi = res.get("tag_fanin")
    plt = pl._plt()
    if not fi or plt is None:
        return []
    fig, axes = plt.subplots(1, 2, figsize=(11, 4))
    for st, rws in fi["styles"].items():
        for cn, ls in (("tt", "o-"), ("ss", "s--")):
            rws_ok = [r for r in rws if f"compare_delay_s_{cn}" in r and not r.get("fails")]
            xs = [r["bits"] for r in rws_ok]
            axes[0].plot(xs, [r[f"compare_delay_s_{cn}"] * 1e12 for r in rws_ok], ls, label=f"{st} {cn}")
            axes[1].plot(xs, [(r[f"energy_match_j_{cn}"] + r[f"energy_mismatch_j_{cn}"]) / 2 / tb.TCLK * 1e6
                              for r in rws_ok], ls, label=f"{st} {cn}")
    axes[0].set_ylabel("last tag input -> MATCH (ps)")
    axes[1].set_ylabel(f"power per compare at {tb.TCLK * 1e9:.0f} ns (uW)")
    for ax in axes:
        ax.set_xlabel("inputs (bits compared)")
        ax.legend(fontsize=7)
    fig.suptitle("Tag comparator fan-in sweep (seed 001 Fig. 18), drawn and extracted at the 20-bit sizes;\n"
                 "points that fail the sizing rule's checks (the report lists them) left out", fontsize=9)
    fig.tight_layout()
    STUDY.mkdir(parents=True, exist_ok=True)
    path = STUDY / "tag_fanin.png"
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return [path]


# ------------------------------------------------------------------ CLI

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m keeperbench.tagstudy", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("sweep")
    p.add_argument("--style", nargs="+", default=["footless", "cdl"])
    sub.add_parser("cells")
    p = sub.add_parser("fanin")
    p.add_argument("--bits", nargs="+", type=int, default=list(FANIN))
    p.add_argument("--no-static", action="store_true")
    sub.add_parser("static")
    p = sub.add_parser("liberty")
    p.add_argument("--commit", action="store_true")
    sub.add_parser("all")
    sub.add_parser("table")
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        if a.cmd in ("sweep",):
            for st in a.style:
                r = sweep(st)
                print(json.dumps({"style": st, "best": r["best"]}, indent=1))
        if a.cmd in ("cells", "all"):
            for st in CELLS:
                run_cell(st)
        if a.cmd in ("static", "all"):
            from keeperbench import static_tag
            static_tag.study()
        if a.cmd in ("fanin", "all"):
            fanin(tuple(getattr(a, "bits", FANIN)), static=not getattr(a, "no_static", False))
            plots()
        if a.cmd in ("liberty", "all"):
            from keeperbench import taglib
            taglib.main(["--commit"] if getattr(a, "commit", False) else [])
        if a.cmd in ("table", "all", "cells", "static", "fanin"):
            print("\n".join(section()))
    except FlowError as e:
        print(str(e), file=sys.stderr)
        return 2
    print(f"done in {time.time() - t0:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
