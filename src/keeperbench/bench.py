"""`make bench`: the flow's cost as ratios, measured in one run (a benchmark, not a timed test).

Prints
- each step's overhead over the bare tool it wraps: one read deck of lbl_footless through
  `keeperbench step` against ngspice alone on the same deck; the kit's DRC of the bit cell
  through the step against run_drc.py alone;
- `keeperbench measure lbl_footless --corner tt` in read-deck equivalents of CPU;
- a second `make study` / `make checks` with nothing changed (make's own cost of being current);
- per study unit and for the checks, CPU-s and wall-s summed from the step log (build/.steps.log,
  one line per step that ran: the last time each target was made), and the parallel speed-up.

Run `make study` (or `make checks`) first for the per-unit table; the rest is measured here."""
from __future__ import annotations

import argparse
import json
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from keeperbench import BUILD, ROOT, kit
from keeperbench.steps import STEP_LOG

KB = [sys.executable, "-m", "keeperbench"]


def _cpu_children() -> float:
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return c.ru_utime + c.ru_stime


def timed(cmd: list[str], cwd: Path = ROOT, env: dict | None = None) -> tuple[float, float]:
    """(wall s, CPU s of the process tree) of one command."""
    t0, c0 = time.time(), _cpu_children()
    subprocess.run(cmd, cwd=cwd, env=env, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return time.time() - t0, _cpu_children() - c0


def _make(goal: str, jobs: int) -> list[str]:
    return ["make", "--no-print-directory", "-f", "mk/flow.mk", f"-j{jobs}",
            f"KB={sys.executable} -m keeperbench", goal]


def step_overheads(jobs: int) -> tuple[list[str], float]:
    """The lines, and the CPU-s of one bare read deck (the unit of the measure ratio)."""
    out = []
    f = BUILD / "lbl_footless"
    subprocess.run(_make("build/lbl_footless/read_tt.json", jobs), cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    run = f / "sim_read_tt"             # the step runs two decks: the read and the 125 C hold
    w_tool = c_tool = 0.0
    deck_cpu = 0.0
    for deck in ("read.spice", "hold_tt_125.spice"):
        w, c = timed([kit.tool("ngspice"), "-b", deck], cwd=run, env=kit.env())
        w_tool, c_tool = w_tool + w, c_tool + c
        deck_cpu = deck_cpu or c
    (f / "read_tt.json").unlink()
    w_step, c_step = timed(KB + ["step", "build/lbl_footless/read_tt.json"], env=kit.env())
    out.append(f"read step / bare ngspice (lbl_footless tt, read + hold decks): wall {w_step / w_tool:.2f}, "
               f"CPU {c_step / c_tool:.2f}  ({w_tool:.1f} s bare)")
    gds = BUILD / "bitcell" / "bitcell.gds"
    subprocess.run(_make("build/bitcell/bitcell.gds", jobs), cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    rd = BUILD / "bench" / "drc_bare"
    shutil.rmtree(rd, ignore_errors=True)
    rd.mkdir(parents=True)
    w_tool, c_tool = timed([kit.klayout_python(), str(kit.drc_script()), f"--path={gds}", "--topcell=bitcell",
                            "--no_density", f"--run_dir={rd}"], env=kit.env())
    (BUILD / "bitcell" / "drc.json").unlink(missing_ok=True)
    w_step, c_step = timed(KB + ["step", "build/bitcell/drc.json"], env=kit.env())
    out.append(f"DRC step / bare run_drc.py (bitcell): wall {w_step / w_tool:.2f}, CPU {c_step / c_tool:.2f}  "
               f"({w_tool:.1f} s bare)")
    return out, deck_cpu


def measure_in_read_decks(deck_cpu: float) -> str:
    w, c = timed(KB + ["measure", "lbl_footless", "--corner", "tt"], env=kit.env())
    return (f"keeperbench measure lbl_footless --corner tt: {c / deck_cpu:.1f} read-deck equivalents of CPU "
            f"({c:.0f} CPU-s, {w:.0f} s wall; one read deck {deck_cpu:.1f} CPU-s)")


def noop(goal: str, jobs: int) -> str:
    w, _ = timed(_make(goal, jobs))
    return f"make {goal} with nothing changed: {w:.1f} s"


def unit_table() -> list[str]:
    if not STEP_LOG.exists():
        return ["(no step log: run `make study` or `make checks` first)"]
    last: dict[str, dict] = {}
    for ln in STEP_LOG.read_text().splitlines():
        r = json.loads(ln)
        last[r["target"]] = r
    from keeperbench import steps
    rows = ["| unit | steps | CPU-s | wall-s (sum of steps) |", "|---|---|---|---|"]
    units: dict[str, list[dict]] = {}
    for t, r in last.items():
        parts = Path(t).parts
        unit = parts[1] if len(parts) > 2 else t
        units.setdefault(unit, []).append(r)
    for u in sorted(units, key=lambda u: -sum(r["cpu_s"] for r in units[u])):
        rs = units[u]
        rows.append(f"| {u} | {len(rs)} | {sum(r['cpu_s'] for r in rs):.0f} | {sum(r['wall_s'] for r in rs):.0f} |")
    cpu = sum(r["cpu_s"] for r in last.values())
    span = max(r["end"] for r in last.values()) - min(r["end"] - r["wall_s"] for r in last.values())
    rows.append(f"\nall steps in the log: {cpu:.0f} CPU-s; first start to last end {span:.0f} s wall "
                f"(CPU / wall = {cpu / span:.1f}, the parallel speed-up over one core); "
                f"study units: {', '.join(steps.study_units())}")
    return rows


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="keeperbench.bench", description=__doc__)
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    lines, deck_cpu = step_overheads(a.jobs)
    lines.append(measure_in_read_decks(deck_cpu))
    lines.append(noop("checks", a.jobs))
    lines += unit_table()
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
