"""Keeper sizing on extracted layout, and the keeper ratio K.

K = (mu_p Wk / Lk) / (mu_n Wpdn / Lpdn). mu_p/mu_n is measured from the kit's models (peak
low-field transconductance of W = L = 1 um devices, benches/mobility.spice), not assumed.
Wpdn/Lpdn is one read port: the two-high stack taken as a single device of the stack's width
and twice its length.

The loop walks the variant's keeper ladder in its order of preference (the fastest first: for a
keeper, the weakest; for CKCCD's LBL-gated reference, the shortest) and stops at the first
size whose UNA (average definition, noise on all inputs at once) reaches 0.3 VDD at tt and at
the fast-hot noise corner and that holds the dynamic node against worst-case leakage for a
full evaluate phase at ss and ff, 125 C. If the weakest keeper already reaches the UNA target,
the target does not bind and the choice is set by the hold check alone; the report says so."""
from __future__ import annotations

import json
from dataclasses import replace
from functools import lru_cache
from pathlib import Path

from keeperbench import BUILD, lblbench as lb, magic, rules, spice
from keeperbench.corners import corner
from keeperbench.flow import progress, write_json


@lru_cache(maxsize=None)
def mobility_ratio(corner_name: str = "tt") -> dict:
    c = corner(corner_name)
    run_dir = BUILD / "sizing" / f"mobility_{c.name}"
    r = spice.run(spice.Job("mobility", spice.bench("mobility", vdd=c.vdd), c, run_dir,
                            cell="mobility", expect=("gm_n", "gm_p")))
    return {"gm_n_s": r["gm_n"], "gm_p_s": r["gm_p"], "mu_p_over_mu_n": r["gm_p"] / r["gm_n"]}


def k_ratio(wk: float, lk: float, wpdn: float, lpdn: float, mu_ratio: float) -> float:
    return mu_ratio * (wk / lk) / (wpdn / lpdn)


def holds(h: dict, v: float) -> bool:
    """The node held: the output stays below 10 % VDD and the main dynamic node above 80 % VDD
    (the main node is LBL, or the variant's own, e.g. the diode-partitioned Dyn-0)."""
    node = h.get("hold_dyn_min_v", h["hold_lbl_min_v"])
    return h["hold_out_max_v"] < 0.1 * v and node > 0.8 * v


def evaluate_size(mod, r, sizes, out: Path) -> dict:
    lay = mod.create_layout(r, sizes)
    g = magic.draw(lay, out)
    net = magic.extract(g, lay.name, out / f"{lay.name}.pex.spice")
    blk = mod.bench_block(net)
    res = {}
    for cn in ("tt", "ff"):
        u = lb.una(blk, corner(cn), out / f"sim_{cn}", kinds=("avg",))
        res[f"una_{cn}_v"] = u["una_avg_v"]
        res[f"una_{cn}_target_v"] = u["una_target_v"]
    for cn in ("ss", "ff"):
        h = lb.run_hold(blk, corner(cn), out / f"sim_{cn}", temp=125.0)
        res[f"hold_{cn}"] = h
        res[f"holds_{cn}"] = holds(h, corner(cn).vdd)
    res["meets_una"] = all(res[f"una_{cn}_v"] >= res[f"una_{cn}_target_v"] for cn in ("tt", "ff"))
    res["holds"] = res["holds_ss"] and res["holds_ff"]
    return res


def ladder_row(mod, lk: float, rule_file=None) -> dict:
    """One step of the keeper ladder: the block drawn with keeper length lk, extracted, its UNA at
    tt and ff and its hold at ss and ff, 125 C."""
    r = rules.load(rule_file)
    mu = mobility_ratio("tt")["mu_p_over_mu_n"]
    s = replace(mod.Sizes(), keeper_l=lk)
    out = BUILD / mod.NAME / "sizing" / f"lk{lk:.3f}"
    progress(mod.NAME, f"keeper L = {lk} um")
    return {"keeper_w_um": mod.keeper_w(s), "keeper_l_um": lk,
            "K": (mod.keeper_k(s, lk, mu) if hasattr(mod, "keeper_k")      # variant's own K
                  else k_ratio(mod.keeper_w(s), lk, *mod.PDN_WL, mu)),
            **evaluate_size(mod, r, s, out)}


def ladder_result(mod, table: list[dict]) -> dict:
    """The choice over the ladder's rows (weakest first): the first that reaches the UNA target and
    holds; build/NAME/sizing.json."""
    mu = mobility_ratio("tt")["mu_p_over_mu_n"]
    chosen = next((row for row in table if row["meets_una"] and row["holds"]), None)
    weakest = table[0]
    res = {"cell": mod.NAME, "mu_p_over_mu_n": mu, "pdn_w_over_l": list(mod.PDN_WL),
           "ladder": table, "chosen": chosen,
           "una_target_binds": not weakest["meets_una"],
           "note": ("the weakest keeper already reaches 0.3 VDD: the UNA target does not bind; the "
                    "keeper is the weakest that holds the node through an evaluate phase at ss/ff 125 C")
           if weakest["meets_una"] else "the UNA target binds: first keeper reaching 0.3 VDD"}
    return res


def size_keeper(mod, rule_file=None, full_table: bool = True) -> dict:
    """Run the ladder (all of it when full_table, for the UNA-against-keeper table)."""
    table = []
    for lk in mod.KEEPER_LADDER:
        row = ladder_row(mod, lk, rule_file)
        table.append(row)
        if not full_table and row["meets_una"] and row["holds"]:
            break
    res = ladder_result(mod, table)
    write_json(BUILD / mod.NAME / "sizing.json", res)
    return res


# --- speed sweep of a column on drawn and extracted layout (issue 12) ----------------------------
def sweep_points(mod) -> list[dict]:
    """The base point (the generators' defaults) and, one knob at a time, every other value of
    each knob with the rest at the base: the exploration around the chosen point."""
    base = dict(mod.SWEEP_BASE)
    pts = [dict(base)]
    for k, vals in mod.SWEEP.items():
        for v in vals:
            if v != base[k]:
                pts.append({**base, k: v})
    return pts


def _tag(p: dict) -> str:
    def f(v):
        return "x".join(f"{x:g}" for x in v) if isinstance(v, (tuple, list)) else f"{v:g}"
    return "_".join(f"{k}{f(v)}" for k, v in sorted(p.items()))


def sweep_one(mod, r, p: dict, out: Path, una: bool = True) -> dict:
    """Re-draw, re-extract and re-measure one point: read at tt and ss (delay, energy, stages),
    the core area (without the drivers), and the noise margin at tt: output minus input noise at
    0.3 VDD (negative: UNA >= the target; the constraint the choice needs is one run, where a UNA
    search is ten; the chosen design's UNA is the study's)."""
    from keeperbench import colbench as cb
    from concurrent.futures import ThreadPoolExecutor
    rp, kw = mod.sweep_point(r, p)
    lay = mod.create_layout(rp, **kw)
    gds = magic.draw(lay, out)
    net = magic.extract(gds, lay.name, out / f"{lay.name}.pex.spice")
    b = cb.load(net, lay.name)
    with ThreadPoolExecutor(3) as ex:
        fut = {cn: ex.submit(cb.run_read, b, corner(cn), out / f"sim_{cn}") for cn in ("tt", "ss")}
        fu = (ex.submit(cb.una_excess_at, b, corner("tt"), out / "una_tt", corner("tt").una_target)
              if una else None)
        reads = {cn: f.result() for cn, f in fut.items()}
        u = fu.result() if fu else None
    res = {"point": {k: list(v) if isinstance(v, tuple) else v for k, v in p.items()},
           "area_core_um2": round(lay.height * (lay.width - 2 * mod.driver_width(rp)), 3),
           "area_column_um2": lay.area}
    for cn, rd in reads.items():
        res[f"read_delay_{cn}_s"] = rd["read_delay_s"]
        res[f"energy_read_{cn}_j"] = rd["energy_read_j"]
        res[f"q_high_{cn}_v"] = rd["q_high_in_evaluate_v"]
        res[f"q_low_{cn}_v"] = rd["q_low_in_precharge_v"]      # Q reset by the end of precharge
        res[f"idle_q_max_{cn}_v"] = rd["idle_q_max_v"]
        res[f"stages_{cn}_s"] = rd["stages_s"]
    if u is not None:
        res["una_tt_excess_v"], res["una_tt_target_v"] = u, corner("tt").una_target
    return res


def sweep(mod, rule_file=None, procs: int = 2, una: bool = True) -> dict:
    """`keeperbench size COLUMN`: every point tried is written to build/COLUMN/sweep.json (and kept
    there as it goes); the chosen point is choose()'s (SWEEP_REF_AREA: the reference core area,
    column_footless as first drawn)."""
    from concurrent.futures import ThreadPoolExecutor
    r = rules.load(rule_file)
    pts = sweep_points(mod)
    done: list[dict] = []
    path = BUILD / mod.NAME / "sweep.json"

    def one(p):
        progress(mod.NAME, f"sweep point {_tag(p)}")
        res = sweep_one(mod, r, p, BUILD / mod.NAME / "sweep" / _tag(p), una=una)
        done.append(res)
        write_json(path, {"cell": mod.NAME, "points": done})
        progress(mod.NAME, f"sweep {len(done)}/{len(pts)} done")
        return res

    with ThreadPoolExecutor(procs) as ex:
        res = list(ex.map(one, pts))
    out = choose(mod, res, una)
    write_json(path, out)
    return out


def choose(mod, res: list[dict], una: bool = True) -> dict:
    """The chosen point: the fastest at ss among the points that read and reset at tt and ss, meet
    UNA >= 0.3 VDD at tt and keep the core within 15 % of the reference area (issue 12: minimise
    the read delay subject to the noise margin and the area budget)."""
    ref = getattr(mod, "SWEEP_REF_AREA", None)
    ok = [x for x in res
          if all(x[f"q_high_{cn}_v"] > 0.9 * corner(cn).vdd and x.get(f"q_low_{cn}_v", 0) < 0.1 * corner(cn).vdd
                 and x.get(f"idle_q_max_{cn}_v", 0) < 0.1 * corner(cn).vdd for cn in ("tt", "ss"))
          and (not una or x["una_tt_excess_v"] < 0)
          and (ref is None or x["area_core_um2"] <= 1.15 * ref)]
    best = min(ok, key=lambda x: x["read_delay_ss_s"]) if ok else None
    return {"cell": mod.NAME, "points": res, "base": mod.SWEEP_BASE and dict(
        (k, list(v) if isinstance(v, tuple) else v) for k, v in mod.SWEEP_BASE.items()),
        "best": best and best["point"], "ref_area_core_um2": ref,
        "rule": "the fastest at ss among the points that read and reset at tt and ss, reach UNA >= 0.3 VDD "
                "at tt and keep the core within 15 % of the reference area"}
