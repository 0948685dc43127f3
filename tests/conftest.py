"""Shared test helpers. Each test file builds what it needs under build/tests/<file>/ so that
files run in parallel (pytest -n N --dist loadfile) without sharing outputs."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from keeperbench import BUILD  # noqa: E402
from keeperbench.corners import CORNERS  # noqa: E402


@pytest.fixture(scope="module")
def build_root(request) -> Path:
    p = BUILD / "tests" / Path(request.module.__file__).stem
    p.mkdir(parents=True, exist_ok=True)
    return p


@pytest.fixture(scope="session")
def corners():
    return CORNERS


# --- time per stage (test file), printed before pytest's summary line -------------------------
_STAGE: dict[str, float] = {}


def pytest_runtest_logreport(report):
    stage = report.nodeid.split("::")[0]
    _STAGE[stage] = _STAGE.get(stage, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    if not _STAGE:
        return
    tr = terminalreporter
    tr.section("time per stage (summed over its tests; stages run in parallel)")
    for stage, t in sorted(_STAGE.items()):
        tr.write_line(f"{t / 60:6.1f} min  {stage}")
