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


def fom_per_bit(m: dict, bits: int = 32) -> float | None:
    """The figure of merit with the energy per read per bit of a `bits`-bit word (the column's
    own energy plus its share of the word's drivers and clock buffer)."""
    e = m.get(f"energy_read_per_bit_{bits}b_j")
    return fom({**m, "energy_read_j": e}) if e else None


def energy_table(res: dict) -> list[str]:
    """Energy per read split into the column's own part and the word's shared part (issue 12)."""
    cols = [(n, r) for n, r in sorted(res.items()) if n.startswith("column_") and isinstance(r, dict)]
    rows = []
    for cn in CORNERS:
        have = [(n, r[f"measure_{cn}"]) for n, r in cols if "energy_read_own_j" in r.get(f"measure_{cn}", {})]
        if not have:
            continue
        ref = res.get("column_footless", {}).get(f"measure_{cn}")
        rows += [f"### Energy per read, own and shared, {cn}", "",
                 "Shared across a word: the 128 read-select drivers (the selected one charging an RS line of "
                 "the word's bit cells, the others clocked with their select low) and the clock buffer's own "
                 "energy, from the extracted rs_driver and okb_clkbuf_4 benches; own = the column's total "
                 "minus what it shares at one bit. Per bit of an N-bit word = own + shared(N) / N.", "",
                 "| column | total fJ | own fJ | shared (1 bit) fJ | per bit, 8-bit word fJ | per bit, 32-bit word fJ "
                 "| FOM (total) | FOM (per bit, 32-bit) | FOM/ref (total) | FOM/ref (32-bit) |",
                 "|---|---|---|---|---|---|---|---|---|---|"]
        for n, m in have:
            f32 = fom_per_bit(m)
            rows.append("| " + " | ".join([n, _f(m["energy_read_j"], 1e15), _f(m["energy_read_own_j"], 1e15),
                                           _f(m["energy_read_shared_1bit_j"], 1e15),
                                           _f(m.get("energy_read_per_bit_8b_j"), 1e15),
                                           _f(m.get("energy_read_per_bit_32b_j"), 1e15),
                                           _f(fom(m)), _f(f32),
                                           _norm(fom(m), ref and fom(ref)),
                                           _norm(f32, ref and fom_per_bit(ref))]) + " |")
        rows.append("")
    return rows


def _stage_name(k: str) -> str:
    """rs1_63_lbl1_b3 -> RS1_63 -> LBL1_B3 (the nets the stage runs between)."""
    parts = k.split("_")
    nets, cur = [], []
    for p in parts:
        if cur and not p[0].isdigit() and not (p[0] == "b" and p[1:].isdigit()):
            nets.append("_".join(cur))
            cur = []
        cur.append(p)
    nets.append("_".join(cur))
    return " -> ".join(n.upper() for n in nets)


def stage_table(res: dict) -> list[str]:
    """The read stage by stage (word 63, port 1), from the probes of the column read."""
    rows = []
    for cn in CORNERS:
        have = [(n, r[f"measure_{cn}"]) for n, r in sorted(res.items())
                if n.startswith("column_") and isinstance(r, dict) and r.get(f"measure_{cn}", {}).get("stages_s")]
        if not have:
            continue
        rows += [f"### Read stage by stage, {cn} (ps, 50 % to 50 %, word 63 through port 1)", "",
                 "| column | stages |", "|---|---|"]
        for n, m in have:
            order = ("rs1", "lbl1", "lout1", "mx1", "dyn1", "q1")          # along the read path
            keys = sorted(m["stages_s"], key=lambda k: next((i for i, p in enumerate(order) if k.startswith(p)), 99))
            st = ", ".join(f"{_stage_name(k)} {m['stages_s'][k] * 1e12:.0f}" for k in keys)
            rows.append(f"| {n} | {st}; RS -> Q {m['read_delay_s'] * 1e12:.0f} |")
        rows.append("")
    return rows


def sweep_table(res: dict) -> list[str]:
    """Every point `keeperbench size COLUMN` tried, drawn and extracted; the chosen one marked."""
    rows = []
    for n, r in sorted(res.items()):
        sw = r.get("sweep") if isinstance(r, dict) else None
        if not sw:
            continue
        rows += [f"### Speed sweep of {n} (drawn and extracted; {sw.get('rule', '')})", "",
                 "| point | core um2 | RS->Q tt ps | RS->Q ss ps | energy tt fJ | noise excess at 0.3 VDD, tt mV "
                 "(< 0: UNA above it) | chosen |",
                 "|---|---|---|---|---|---|---|"]
        for x in sorted(sw["points"], key=lambda x: x["read_delay_ss_s"]):
            pt = ", ".join(f"{k}={v}" for k, v in x["point"].items())
            rows.append("| " + " | ".join([pt, _f(x["area_core_um2"]), _f(x["read_delay_tt_s"], 1e12),
                                           _f(x["read_delay_ss_s"], 1e12), _f(x["energy_read_tt_j"], 1e15),
                                           _f(x.get("una_tt_excess_v"), 1e3), "yes" if x["point"] == sw.get("best") else ""])
                        + " |")
        rows.append("")
        best = [x for x in sw["points"] if x["point"] == sw.get("best")]
        una = r.get("measure_tt", {}).get("una_avg_v")
        if best and una is not None:
            b, ref = best[0], sw.get("ref_area_core_um2")
            faster = [x for x in sw["points"] if x["read_delay_ss_s"] < b["read_delay_ss_s"]]
            why = []
            for x in faster:
                pt = ", ".join(f"{k}={v}" for k, v in x["point"].items() if v != b["point"].get(k))
                if ref and x["area_core_um2"] > 1.15 * ref:
                    why.append(f"{pt}: core {x['area_core_um2']:.0f} um2, over the 15 % budget "
                               f"({1.15 * ref:.0f} um2)")
                elif x.get("una_tt_excess_v", -1) >= 0:
                    why.append(f"{pt}: UNA below the target (noise excess {x['una_tt_excess_v'] * 1e3:.0f} mV at it)")
                else:
                    why.append(f"{pt}: does not read, or reset Q in precharge, at both corners")
            binds = una < 1.2 * b["una_tt_target_v"]
            rows += [f"- Chosen point (the drawn column): UNA {una:.3f} V at tt against the target "
                     f"{b['una_tt_target_v']:.3f} V: the noise target "
                     + ("binds." if binds else "does not bind; speed is limited by the other constraints.")
                     + (" Faster points were ruled out: " + "; ".join(why) + "." if why else
                        " No point tried was faster at ss."), ""]
    return rows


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
    for name, key in (("lbl_lcr", "LCR"), ("lbl_ckccd", "CKCCD"), ("lbl_ccd", "CCD")):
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
        pb = {n: fom_per_bit(r[f"measure_{cn}"]) for n, r in res.items()
              if n.startswith("column_") and isinstance(r, dict) and r.get(f"measure_{cn}")}
        pb = {n: v for n, v in pb.items() if v}
        if pb:
            b2 = max(pb, key=pb.get)
            rest = sorted(((v, n) for n, v in pb.items() if n != b2), reverse=True)
            out.append(f"  With the energy per bit of a 32-bit word (the drivers and clock buffer shared), the "
                       f"highest is {b2} ({pb[b2]:.3g})" + (f", then {rest[0][1]} at {rest[0][0] / pb[b2]:.2f} of it"
                                                             if rest else "") + ".")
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
    lines += energy_table(res) + stage_table(res) + sweep_table(res)
    lines += static_table(res) + sizing_table(res) + schematic_table(res) + papers_section(res) + winner(res)
    from keeperbench import tagstudy
    lines += tagstudy.section()             # the tag comparators (issue 14), from build/study/tag_*.json
    from keeperbench import plots
    plots.write(res, STUDY)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp")
    tmp.write_text("\n".join(lines) + "\n")
    tmp.replace(path)
    return path
