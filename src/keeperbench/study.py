"""make study: build, check, extract, size and measure every variant; then write the report.

The study is the flow's make graph (mk/flow.mk, keeperbench.steps): per local block, draw -> DRC
(head slice and block) -> LVS -> extract -> keeper ladder (each step a target) -> every bench at
tt and ss on the extracted netlist -> the same benches on the hand CDL; per column, draw -> DRC ->
LVS -> extract -> read, leakage, UNA and energy split at tt and ss, UNA at ff, the speed sweep
(each point a target); the static reference. build/study/NAME.json collects a unit's targets;
the report (reports/study.md) is generated from those files only."""
from __future__ import annotations

import subprocess
import sys

from keeperbench import BUILD, ROOT
from keeperbench.errors import FlowError

STUDY = BUILD / "study"
CORNERS = ("tt", "ss")


def main(only: list[str] | None = None, jobs: int | None = None) -> int:
    """`keeperbench study`: make the study's targets (all, or only the named units) on `jobs`
    cores (the CLI then rewrites the report)."""
    from keeperbench import spice, steps
    units = steps.study_units()
    unknown = [u for u in (only or []) if u not in units]
    if unknown:
        raise FlowError(f"unknown study unit(s) {', '.join(unknown)}; one of {', '.join(units)}", step="study")
    goal = [f"build/study/{u}.json" for u in only] if only else ["study-targets"]
    kb = f"PYTHONPATH={ROOT / 'src'} {sys.executable} -m keeperbench"
    p = subprocess.run(["make", "--no-print-directory", "-f", "mk/flow.mk", f"-j{jobs or spice.workers()}",
                        f"KB={kb}", "build/deps.mk", *goal], cwd=ROOT)
    return p.returncode
