"""The recorded figures (reports/figures.toml): every figure the study reports per cell and corner,
so that a change that moves one is seen even where no bound is crossed.

Per local block and column, at tt and ss: read delay, energy per read and per idle cycle,
leakage in both holds at 25 and 125 C, UNA (average definition) and area. Written from the
flow's targets by `keeperbench record --write` (after `make study`: UNA comes from the study's
search); a design change rewrites it in the same commit.

The suite re-measures (flow target build/C/figures_CN.json) and compares each figure with its
record within the tolerance of its kind, set at numerical noise, not design slack: the same
decks on the same netlist give the same numbers; what the tolerance allows is the solver's
reltol and the UNA search's resolution. UNA is re-measured without a search: the noise bench
at the recorded UNA less and plus its tolerance must attenuate and amplify (two runs)."""
from __future__ import annotations

import json
import tomllib
from pathlib import Path

from keeperbench import BUILD, ROOT
from keeperbench.errors import FlowError

RECORD = ROOT / "reports" / "figures.toml"
CORNERS = ("tt", "ss")

# figure -> (key in the flow's results, relative tolerance, absolute tolerance)
DELAY, ENERGY, LEAK = 0.002, 0.002, 0.005
UNA_TOL_V = 0.004          # the search's resolution is 2 mV: the crossing lies within 1 mV of the record
FIGURES = {
    "read_delay_s": ("read", DELAY),
    "energy_read_j": ("read", ENERGY),
    "energy_idle_j": ("read", ENERGY),
    "leak_pre_25_w": ("leak", LEAK),
    "leak_pre_125_w": ("leak", LEAK),
    "leak_eval_25_w": ("leak", LEAK),
    "leak_eval_125_w": ("leak", LEAK),
}
AREA_TOL_UM2 = 1e-3


def units() -> list[str]:
    """The local blocks and columns (the study's other units keep their own records)."""
    from keeperbench import steps
    return [u for u in steps.study_units() if u not in ("static_ref", "tagcmp")]


def load() -> dict:
    if not RECORD.exists():
        return {}
    try:
        return tomllib.loads(RECORD.read_text())
    except tomllib.TOMLDecodeError as e:
        raise FlowError(f"{RECORD.relative_to(ROOT)}: {e}; rewrite it with `keeperbench record --write`",
                        step="record") from None


def recorded(cell: str, cn: str) -> dict:
    r = load().get(cell, {}).get(cn)
    if r is None:
        raise FlowError(f"no record of {cell} at {cn} in {RECORD.relative_to(ROOT)}; "
                        "run `make study` and `keeperbench record --write`", cell=cell, step="record")
    return r


def area(cell: str) -> float:
    from keeperbench import steps
    from keeperbench.flow import CellFlow
    f = CellFlow(cell)
    return steps.core_area(f) if steps.kind(cell) == "column" else f.layout().area


def _json(p: Path) -> dict:
    if not p.exists():
        raise FlowError(f"{p.relative_to(ROOT)} not found: make it first (`make study`)", step="record")
    return json.loads(p.read_text())


def current(cell: str, cn: str) -> dict:
    """The figures as the flow's targets have them now (UNA from the study's search)."""
    d = BUILD / cell
    read, leak = _json(d / f"read_{cn}.json"), _json(d / f"leak_{cn}.json")
    study = _json(d / f"study_{cn}.json")
    out = {k: (read if src == "read" else leak)[k] for k, (src, _) in FIGURES.items()}
    out["una_avg_v"] = study["una_avg_v"]
    out["una_immune_to_top"] = bool(study.get("una_avg_immune_to_top"))
    out["area_um2"] = round(area(cell), 4)
    return out


def write() -> Path:
    """reports/figures.toml from the current targets."""
    lines = ["# Recorded figures: what the study measured, per cell and corner (keeperbench.record).",
             "# Written by `keeperbench record --write`; the suite re-measures and compares each figure",
             "# within its kind's tolerance (record.py). A design change rewrites this in the same commit.", ""]
    for u in units():
        for cn in CORNERS:
            lines.append(f"[{u}.{cn}]")
            for k, v in current(u, cn).items():
                lines.append(f"{k} = {'true' if v is True else 'false' if v is False else format(v, '.10g')}")
            lines.append("")
    tmp = RECORD.with_name(f".{RECORD.name}.tmp")
    tmp.write_text("\n".join(lines))
    tmp.replace(RECORD)
    return RECORD


def compare(cell: str, cn: str, read: dict, leak: dict, una_lo_excess: float, una_hi_excess: float) -> dict:
    """{figure: {recorded, measured, tolerance, ok}} for one cell and corner."""
    rec = recorded(cell, cn)
    out = {}
    for k, (src, rel) in FIGURES.items():
        m = (read if src == "read" else leak)[k]
        r = rec[k]
        out[k] = {"recorded": r, "measured": m, "tolerance_rel": rel, "ok": abs(m - r) <= rel * abs(r)}
    a = area(cell)
    out["area_um2"] = {"recorded": rec["area_um2"], "measured": a, "tolerance_abs": AREA_TOL_UM2,
                       "ok": abs(a - rec["area_um2"]) <= AREA_TOL_UM2}
    immune = rec.get("una_immune_to_top", False)     # no flip up to the search's top: only below
    out["una_avg_v"] = {"recorded": rec["una_avg_v"], "tolerance_abs": UNA_TOL_V,
                        "excess_below_v": una_lo_excess, "excess_above_v": una_hi_excess,
                        "ok": una_lo_excess < 0 and (immune or una_hi_excess >= 0)}
    return out
