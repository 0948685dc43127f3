"""reports/study.md from the study's JSON results (build/study/), nothing typed in.

Tables first; then the papers' claims beside our numbers; then a paragraph naming the winner at
each corner by the figure of merit UNA / (P t^2 A), P = energy per read / clock period.
Plots and layout pictures go to build/study/ and are linked from build/study/index.md."""
from __future__ import annotations

import json
import math
import tomllib
from pathlib import Path

from keeperbench import ROOT
from keeperbench.lblbench import TCLK
from keeperbench.study import CORNERS, STUDY

REPORT = ROOT / "reports" / "study.md"
PAPERS = ROOT / "reports" / "papers.toml"
REF = "lbl_footless"


def _load() -> dict[str, dict]:
    out = {}
    for p in sorted(STUDY.glob("*.json")):
        out[p.stem] = json.loads(p.read_text())
    return out


def fom(m: dict) -> float:
    """UNA / (P t^2 A) in V / (uW ns^2 mm^2); P = energy per read / clock period."""
    p = m["energy_read_j"] / m.get("tclk_s", TCLK) * 1e6
    t = m["read_delay_s"] * 1e9
    a = m["area_block_um2"] * 1e-6
    return m["una_avg_v"] / (p * t * t * a)


def _una(m: dict, kind: str) -> str:
    """UNA; '>' where no flip happened up to the search's upper bracket (0.95 VDD)."""
    v = m.get(f"una_{kind}_v")
    return (">" if m.get(f"una_{kind}_immune_to_top") else "") + _f(v)


def _f(v, scale=1.0, nd=3):
    if v is None or (isinstance(v, float) and not math.isfinite(v)):
        return "n/a"
    x = v * scale
    return f"{x:.{nd}g}" if abs(x) < 1e4 else f"{x:.0f}"


def _norm(v, ref):
    try:
        return f"{v / ref:.2f}"
    except (TypeError, ZeroDivisionError):
        return "n/a"


def block_table(res: dict, cn: str, prefix: str = "lbl_", ref_name: str = REF,
                title: str = "Local blocks (16 words)") -> list[str]:
    rows = [f"### {title}, {cn}: {_corner_text(cn, prefix)}", "",
            "| variant | read delay ps | energy/read fJ | idle fJ | leak pre 25C nW | leak pre 125C nW "
            "| leak eval 25C nW | leak eval 125C nW | area um2 | UNA avg V | UNA peak V | UNA DC V | FOM V/(uW ns2 mm2) | "
            "delay/ref | energy/ref | leak(eval,125C)/ref | area/ref | UNA/ref | FOM/ref |",
            "|" + "---|" * 20]
    ref = res.get(ref_name, {}).get(f"measure_{cn}")
    for name, r in res.items():
        m = r.get(f"measure_{cn}") if isinstance(r, dict) else None
        if not m or not name.startswith(prefix):
            continue
        fm = fom(m)
        rows.append("| " + " | ".join([
            name, _f(m["read_delay_s"], 1e12), _f(m["energy_read_j"], 1e15), _f(m["energy_idle_j"], 1e15),
            _f(m["leak_pre_25_w"], 1e9), _f(m["leak_pre_125_w"], 1e9), _f(m["leak_eval_25_w"], 1e9),
            _f(m["leak_eval_125_w"], 1e9), _f(m["area_block_um2"]), _una(m, "avg"),
            _una(m, "peak"), _una(m, "dc"), _f(fm),
            _norm(m["read_delay_s"], ref and ref["read_delay_s"]),
            _norm(m["energy_read_j"], ref and ref["energy_read_j"]),
            _norm(m["leak_eval_125_w"], ref and ref["leak_eval_125_w"]),
            _norm(m["area_block_um2"], ref and ref["area_block_um2"]),
            _norm(m["una_avg_v"], ref and ref["una_avg_v"]),
            _norm(fm, ref and fom(ref))]) + " |")
    if len(rows) == 4:
        return []
    return rows + [""]


def _corner_text(cn: str, prefix: str = "lbl_") -> str:
    from keeperbench.colbench import TCLK as TCOL
    from keeperbench.corners import corner
    c = corner(cn)
    t = TCOL if prefix == "column_" else TCLK
    return f"{c.lib}, {c.vdd} V, {c.temp:.0f} C; clock {t * 1e9:.1f} ns, 5 fF load"


def schematic_table(res: dict) -> list[str]:
    rows = ["### Schematic (hand CDL, no parasitics) against extracted layout", "",
            "| variant | corner | delay sch ps | delay ext ps | ext/sch | energy sch fJ | energy ext fJ | ext/sch |",
            "|---|---|---|---|---|---|---|---|"]
    for name, r in res.items():
        for cn in CORNERS:
            s, e = r.get(f"schematic_{cn}"), r.get(f"measure_{cn}")
            if not (s and e):
                continue
            rows.append("| " + " | ".join([name, cn, _f(s["read_delay_s"], 1e12), _f(e["read_delay_s"], 1e12),
                                           _norm(e["read_delay_s"], s["read_delay_s"]),
                                           _f(s["energy_read_j"], 1e15), _f(e["energy_read_j"], 1e15),
                                           _norm(e["energy_read_j"], s["energy_read_j"])]) + " |")
    return rows + [""]


def sizing_table(res: dict) -> list[str]:
    rows = ["### Keeper sizing (extracted layout, UNA average definition)", "",
            "| variant | mu_p/mu_n | chosen Wk/Lk um | K | UNA tt V | UNA ff V | target binds |",
            "|---|---|---|---|---|---|---|"]
    for name, r in res.items():
        s = r.get("sizing") if isinstance(r, dict) else None
        if not s or not s.get("chosen"):
            continue
        c = s["chosen"]
        rows.append("| " + " | ".join([name, _f(s["mu_p_over_mu_n"]), f"{c['keeper_w_um']}/{c['keeper_l_um']}",
                                       _f(c["K"]), _f(c["una_tt_v"]), _f(c["una_ff_v"]),
                                       "yes" if s["una_target_binds"] else "no"]) + " |")
    return rows + [""]


def static_table(res: dict) -> list[str]:
    s = res.get("static_ref")
    if not s:
        return []
    rows = ["### Static reference, 64 x 1 column (Yosys + OpenROAD, kit nand4/nor4), beside footless domino", "",
            "The static column has what the domino column has: 64 kit latches (sg13g2_dlhq_1, written "
            "through din / wwl) and one sg13g2_buf_4 select driver per word, placed and routed with its "
            "read logic; it has no clock. Its read delay runs from the select at the row (the driver's "
            "input sel) and, like the domino column's RS -> Q, from the driver's output; the domino "
            "column's from its driver's output RS (its driver is clocked: CLKIN -> Q includes the clock "
            "buffer and the driver). The domino column's energy includes its clock buffer and the "
            "precharge of its 128 read-select drivers every cycle. Leakage: static with every word "
            "holding 0 / 1; domino in evaluate / precharge hold, data 0.", "",
            "| corner | design | read delay ps (from) | energy/read fJ | leak 25C nW | leak 125C nW "
            "| leak other hold 25C nW | leak other hold 125C nW |",
            "|---|---|---|---|---|---|---|---|"]
    for cn in CORNERS:
        m = s.get(cn)
        if not m:
            continue
        sel_q = m.get("delay_sel_to_q_rise_s", m.get("delay_rs_to_q_rise_s"))
        rows.append("| " + " | ".join([cn, "static", _f(sel_q, 1e12) + " (sel, driver input); "
                                       + _f(m.get("delay_drvout_to_q_rise_s"), 1e12) + " (rs, driver output)",
                                       _f(m.get("energy_per_read_driver_J"), 1e15),
                                       _f(m.get("leakage_25C_W"), 1e9), _f(m.get("leakage_125C_W"), 1e9),
                                       _f(m.get("leakage_hold1_25C_W"), 1e9),
                                       _f(m.get("leakage_hold1_125C_W"), 1e9)]) + " |")
        col = res.get("column_footless", {}).get(f"measure_{cn}")
        if col:
            rows.append("| " + " | ".join([cn, "column_footless", _f(col["read_delay_s"], 1e12)
                                           + " (RS, driver output); " + _f(col.get("clk_to_q_s"), 1e12)
                                           + " (CLKIN)",
                                           _f(col["energy_read_j"], 1e15), _f(col["leak_eval_25_w"], 1e9),
                                           _f(col["leak_eval_125_w"], 1e9), _f(col.get("leak_pre_25_w"), 1e9),
                                           _f(col.get("leak_pre_125_w"), 1e9)]) + " |")
    return rows + [""] + static_area_table(res)


def static_area_table(res: dict) -> list[str]:
    """Areas of the static reference (routed core, cells) beside column_footless (with and
    without its 64 bit cells; the bit cell's box is the slice pitch x height of rules/slice.toml)."""
    from keeperbench.rules import load
    s = next((m for m in (res.get("static_ref") or {}).values() if isinstance(m, dict) and m.get("area")), None)
    if not s:
        return []
    a = s["area"]
    r = load()
    bit = 64 * r.pitch_x * r.height
    rows = ["| area um2 | total | without storage (latches / bit cells) |", "|---|---|---|",
            f"| static, routed block core ({a['core_um'][0]:g} x {a['core_um'][1]:g} um, set by the kit PDN) "
            f"| {_f(a['core_area_um2'])} | n/a |",
            f"| static, cells (64 latches {_f(a['cell_area_split_um2']['storage'])}, 64 drivers "
            f"{_f(a['cell_area_split_um2']['drivers'])}, read logic {_f(a['cell_area_split_um2']['read_logic'])}) "
            f"| {_f(a['cell_area_um2'])} | {_f(a['cell_area_without_storage_um2'])} |"]
    col = res.get("column_footless", {})
    if col.get("area_column_um2"):
        rows.append(f"| column_footless, drawn box (2 read ports, 128 drivers) | {_f(col['area_column_um2'])} "
                    f"| {_f(col['area_column_um2'] - bit)} |")
    if col.get("area_core_um2"):
        rows.append(f"| column_footless, core without the drivers | {_f(col['area_core_um2'])} "
                    f"| {_f(col['area_core_um2'] - bit)} |")
    return rows + ["", f"Bit cells: 64 x {r.pitch_x:g} x {r.height:g} um = {_f(bit)} um2.", ""]


def papers_section(res: dict) -> list[str]:
    p = tomllib.loads(PAPERS.read_text())
    rows = ["### The papers' claims beside our numbers (comparisons, not pass marks)", ""]
    ref = res.get(REF, {})
    part = res.get("lbl_partitioned", {})
    for cn in CORNERS:
        a, b = ref.get(f"measure_{cn}"), part.get(f"measure_{cn}")
        if a and b:
            dg = 100 * (b["read_delay_s"] / a["read_delay_s"] - 1)
            pg = 100 * (b["energy_read_j"] / a["energy_read_j"] - 1)
            rows.append(f"- Diode-partitioned against footless (local blocks) at {cn}: read delay {dg:+.0f} %, "
                        f"energy per read {pg:+.0f} % (Asyaei's register file: delay "
                        f"-{p['asyaei_rf']['delay_gain_pct']} %, power -{p['asyaei_rf']['power_gain_pct']} %).")
            if "vtn_diode_v" in b:
                v = b["vdd"]
                ratio = ((v - b["vtn_diode_v"]) / v) ** 2
                rows.append(f"  ((VDD-Vtn)/VDD)^2 = {ratio:.2f} with Vtn = {b['vtn_diode_v']:.3f} V measured on "
                            f"the extracted diode at its operating point; measured switching-energy ratio "
                            f"{b.get('switching_energy_ratio', float('nan')):.2f}.")
    for name, what in (("column_partitioned_merged", "one shared Dyn-0 per port, as seed 000"),
                       ("column_partitioned", "partitioned blocks into the global merge")):
        for cn in CORNERS:
            a = res.get("column_footless", {}).get(f"measure_{cn}")
            b = res.get(name, {}).get(f"measure_{cn}")
            if a and b:
                rows.append(f"- {name} ({what}) against column_footless at {cn}: read delay "
                            f"{100 * (b['read_delay_s'] / a['read_delay_s'] - 1):+.0f} %, energy per read "
                            f"{100 * (b['energy_read_j'] / a['energy_read_j'] - 1):+.0f} % (Asyaei's register "
                            f"file: delay -{p['asyaei_rf']['delay_gain_pct']} %, power "
                            f"-{p['asyaei_rf']['power_gain_pct']} %).")
    d = p["daimary_table"]
    for name, key in (("lbl_ckccd", "CKCCD"), ("lbl_ccd", "CCD")):
        r = res.get(name, {}).get("measure_tt")
        a = ref.get("measure_tt")
        if r and a:
            rows.append(f"- {key} against footless at tt: energy per read x{r['energy_read_j'] / a['energy_read_j']:.2f}, "
                        f"delay x{r['read_delay_s'] / a['read_delay_s']:.2f} (Daimary and Aneesh: power "
                        f"x{d[key][0] / d['SFLD'][0]:.2f}, delay x{d[key][1] / d['SFLD'][1]:.2f}; their register "
                        f"file with CKCCD claims {p['daimary_claims']['ckccd_rf_power_saving_pct']} % lower power).")
    return rows + [""]


def winner(res: dict) -> list[str]:
    out = ["### Which read path", ""]
    lad = [r["sizing"]["ladder"][0] for n, r in res.items() if isinstance(r, dict) and r.get("sizing")]
    if lad and all(x["meets_una"] for x in lad):
        out.append(f"- The 0.3 VDD noise target does not bind for any variant: with the weakest keeper that "
                   f"fits, the lowest UNA (average definition) is {min(x['una_tt_v'] for x in lad):.2f} V at tt "
                   f"and {min(x['una_ff_v'] for x in lad):.2f} V at ff 125 C, against {lad[0]['una_tt_target_v']:.3f} V "
                   f"and {lad[0]['una_ff_target_v']:.3f} V. The "
                   f"rivals' means of buying noise margin cheaply therefore buy nothing here, and their extra "
                   f"devices and capacitance are paid for in delay, energy or area.")
    level = "column_" if any(n.startswith("column_") for n in res) else "lbl_"
    ref_name = "column_footless" if level == "column_" else REF
    for cn in CORNERS:
        cand = {n: fom(r[f"measure_{cn}"]) for n, r in res.items()
                if n.startswith(level) and isinstance(r, dict) and r.get(f"measure_{cn}")}
        if not cand:
            continue
        best = max(cand, key=cand.get)
        m = res[best][f"measure_{cn}"]
        ref = res.get(ref_name, {}).get(f"measure_{cn}")
        why = ""
        if ref and best != ref_name:
            why = (f": delay x{m['read_delay_s'] / ref['read_delay_s']:.2f}, energy x"
                   f"{m['energy_read_j'] / ref['energy_read_j']:.2f}, area x{m['area_block_um2'] / ref['area_block_um2']:.2f}, "
                   f"UNA x{m['una_avg_v'] / ref['una_avg_v']:.2f} against footless domino")
        elif best == ref_name:
            others = sorted(((v, n) for n, v in cand.items() if n != ref_name), reverse=True)
            why = (f": no rival beats it on extracted layout" + (f"; the nearest is {others[0][1]} at "
                   f"{others[0][0] / cand[ref_name]:.2f} of its figure of merit" if others else ""))
        out.append(f"- At {cn}, the highest UNA/(P t^2 A) is {best} ({cand[best]:.3g}){why}.")
    return out + [""]


def write(path: Path = REPORT) -> Path:
    res = _load()
    lines = ["# Study: register-file read paths on drawn and extracted SG13G2 layout", "",
             "Generated by `make study` (keeperbench.report) from build/study/*.json; every number "
             "comes from a run. Plots and layout pictures: build/study/index.md.", ""]
    for cn in CORNERS:
        lines += block_table(res, cn, "column_", "column_footless",
                             "64 x 1 read columns (area: the core without the 128 read-select drivers)")
    for cn in CORNERS:
        lines += block_table(res, cn)
    lines += static_table(res) + sizing_table(res) + schematic_table(res) + papers_section(res) + winner(res)
    from keeperbench import plots
    plots.write(res, STUDY)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp")
    tmp.write_text("\n".join(lines) + "\n")
    tmp.replace(path)
    return path
