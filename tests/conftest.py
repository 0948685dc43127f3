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


# --- the flow's targets (mk/flow.mk): made once, asserted on by the tests ---------------------
import fcntl  # noqa: E402
import json  # noqa: E402
import subprocess  # noqa: E402

KB = f"PYTHONPATH={ROOT / 'src'} {sys.executable} -m keeperbench"


def make(*targets: str) -> None:
    """Bring flow targets up to date (`make -f mk/flow.mk`); one make at a time, so that two test
    workers never make one target side by side. After `make checks` (what `make test` runs first)
    every call finds its targets current."""
    BUILD.mkdir(parents=True, exist_ok=True)
    with open(BUILD / ".make.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        p = subprocess.run(["make", "--no-print-directory", "-f", "mk/flow.mk", f"KB={KB}", *targets],
                           cwd=ROOT, capture_output=True, text=True)
    if p.returncode:
        pytest.fail(f"make {' '.join(targets)} failed:\n{(p.stdout + p.stderr)[-3000:]}", pytrace=False)


def target(path: str):
    """A flow target, made when missing or stale: a .json's content, else its Path."""
    make(path)
    p = ROOT / path
    return json.loads(p.read_text()) if p.suffix == ".json" else p


def cell_target(cell: str, name: str):
    return target(f"build/{cell}/{name}")


def assert_recorded_figures(cell: str, cn: str) -> None:
    """Every figure the study reports for the cell at the corner equals its record
    (reports/figures.toml) within the tolerance of its kind (keeperbench.record)."""
    r = cell_target(cell, f"figures_{cn}.json")
    bad = {k: v for k, v in r.items() if not v["ok"]}
    assert not bad, f"{cell} at {cn} moved from reports/figures.toml: {bad}"


@pytest.fixture(scope="module")
def build_root(request) -> Path:
    p = BUILD / "tests" / Path(request.module.__file__).stem
    p.mkdir(parents=True, exist_ok=True)
    return p


@pytest.fixture(scope="session")
def corners():
    return CORNERS


# --- the one list of unmet figures (reports/unmet.toml) ---------------------------------------
import contextlib  # noqa: E402
import tomllib  # noqa: E402

UNMET_FILE = ROOT / "reports" / "unmet.toml"
UNMET = {r["id"]: r for r in tomllib.loads(UNMET_FILE.read_text()).get("unmet", [])}
_XFAIL_PREFIX = "unmet figure "


@pytest.fixture
def unmet():
    """with unmet("id"): assertions of a figure. Listed in reports/unmet.toml: the figure must still
    fail (the test is reported xfail), and the run fails if it is met. Not listed: a plain test."""
    @contextlib.contextmanager
    def check(fid: str):
        if fid not in UNMET:
            yield
            return
        try:
            yield
        except AssertionError as e:
            pytest.xfail(f"{_XFAIL_PREFIX}{fid}: {UNMET[fid]['measured']} ({str(e).splitlines()[0][:120]})")
        pytest.fail(f"{fid} is listed in reports/unmet.toml but is now met: remove its row")
    return check


_BAD_SKIPS: list[str] = []


def pytest_runtest_logreport(report):
    stage = report.nodeid.split("::")[0]
    _STAGE[stage] = _STAGE.get(stage, 0.0) + report.duration
    if report.skipped and report.when in ("setup", "call"):
        reason = str(getattr(report, "wasxfail", "") or report.longrepr)
        if not (hasattr(report, "wasxfail") and _XFAIL_PREFIX in reason):
            _BAD_SKIPS.append(f"{report.nodeid}: {reason[:160]}")


def pytest_sessionfinish(session, exitstatus):
    if _BAD_SKIPS and session.exitstatus == 0:
        session.exitstatus = 1          # nothing outside the unmet list may be skipped or xfailed


# --- time per stage (test file), printed before pytest's summary line -------------------------
_STAGE: dict[str, float] = {}


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    tr.section("unmet figures (reports/unmet.toml)")
    for fid, r in UNMET.items():
        tr.write_line(f"- {fid}: {r['what']}; target {r['target']}; measured {r['measured']} ({r['test']})")
    if not UNMET:
        tr.write_line("none")
    if _BAD_SKIPS:
        tr.section("skipped or xfailed outside the unmet list (the run fails)")
        for b in _BAD_SKIPS:
            tr.write_line(b)
    if not _STAGE:
        return
    tr.section("time per stage (summed over its tests; stages run in parallel)")
    for stage, t in sorted(_STAGE.items()):
        tr.write_line(f"{t / 60:6.1f} min  {stage}")
