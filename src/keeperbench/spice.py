"""ngspice runner: one process per deck, many decks in parallel, each in its own run folder.

A deck is a bench template from benches/ (string.Template, $name placeholders) filled by the
caller. The runner adds the corner header (model section, supply, temperature), writes its own
.spiceinit beside the deck, runs `ngspice -b` and returns the .measure results by name.
"""
from __future__ import annotations

import math
import os
import re
import string
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from keeperbench import ROOT, kit
from keeperbench.corners import Corner
from keeperbench.errors import FlowError

BENCHES = ROOT / "benches"
_MEAS = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.M)
_FAILED = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=?\s*failed", re.M | re.I)


@dataclass
class Job:
    """One ngspice run: a filled deck body and where to run it."""
    name: str
    body: str
    corner: Corner
    run_dir: Path
    temp: float | None = None           # overrides the corner's temperature
    cell: str = ""
    expect: tuple[str, ...] = ()        # measurements that must exist, else FlowError
    options: str = ""                   # extra .options for this deck (e.g. klu)
    result: dict = field(default_factory=dict)


def bench(name: str, **values) -> str:
    """Fill benches/NAME.spice. Every placeholder must be given (a typo is an error, not a blank)."""
    path = BENCHES / f"{name}.spice"
    if not path.exists():
        raise FlowError(f"{path} not found; benches are .spice templates under benches/", step="simulate")
    try:
        return string.Template(path.read_text()).substitute({k: _fmt(v) for k, v in values.items()})
    except KeyError as e:
        raise FlowError(f"{path}: placeholder {e} not given", step="simulate") from None


def _fmt(v) -> str:
    if isinstance(v, float):
        return f"{v:.6g}"
    return str(v)


def header(corner: Corner, temp: float | None = None) -> str:
    t = corner.temp if temp is None else temp
    return (f"* corner {corner.name}: {corner.lib}, {corner.vdd} V, {t} C\n"
            f".lib cornerMOSlv.lib {corner.lib}\n"
            f".param vdd={corner.vdd}\n"
            f".temp {t}\n"
            # gear: the trapezoidal rule rings in the current of an ideal source driving a
            # capacitive node (sign flipping every step), which corrupts abs()/max() of currents
            f".options savecurrents=0 method=gear\n")


def spiceinit() -> str:
    return ("set ngbehavior=hsa\n"
            "set num_threads=1\n"
            f"setcs sourcepath = ( $sourcepath {kit.ngspice_models()} )\n"
            f"osdi '{kit.osdi('psp103.osdi')}'\n")


def run(job: Job, timeout: float = 600) -> dict:
    """Run one deck; return {measure: value}. Raises FlowError on a tool failure or missing measure."""
    job.run_dir.mkdir(parents=True, exist_ok=True)
    deck = job.run_dir / f"{job.name}.spice"
    log = job.run_dir / f"{job.name}.log"
    opts = f".options {job.options}\n" if job.options else ""
    deck.write_text(f"* {job.name}\n" + header(job.corner, job.temp) + opts + job.body.rstrip() + "\n.end\n")
    _write_once(job.run_dir / ".spiceinit", spiceinit())
    try:
        p = subprocess.run([kit.tool("ngspice"), "-b", deck.name], cwd=job.run_dir, env=kit.env(),
                           capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FlowError(f"ngspice timed out after {timeout:.0f} s on {deck}", cell=job.cell,
                        step="simulate", log=str(log)) from None
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0 or re.search(r"^\s*(Error|fatal)", p.stdout + p.stderr, re.M | re.I):
        first = next((ln for ln in (p.stdout + p.stderr).splitlines()
                      if re.match(r"\s*(error|fatal)", ln, re.I)), f"exit {p.returncode}")
        raise FlowError(f"ngspice failed on {deck.name}: {first.strip()}", cell=job.cell,
                        step="simulate", log=str(log))
    res = parse_measures(p.stdout)
    missing = [m for m in job.expect if m not in res or not math.isfinite(res[m])]
    if missing:
        raise FlowError(f"{deck.name}: measurement(s) {', '.join(missing)} failed", cell=job.cell,
                        step="simulate", log=str(log))
    job.result = res
    return res


def _write_once(path: Path, text: str) -> None:
    """Jobs sharing a run folder share its .spiceinit: write it atomically, and only if it differs,
    so that a starting ngspice never reads a half-written file."""
    try:
        if path.read_text() == text:
            return
    except FileNotFoundError:
        pass
    tmp = path.with_name(f".spiceinit.{os.getpid()}.{id(text)}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def parse_measures(text: str) -> dict[str, float]:
    res: dict[str, float] = {}
    for m in _MEAS.finditer(text):
        res[m.group(1).lower()] = float(m.group(2))
    for m in _FAILED.finditer(text):
        res[m.group(1).lower()] = math.nan
    return res


def workers() -> int:
    return int(os.environ.get("KEEPERBENCH_JOBS") or max(1, len(os.sched_getaffinity(0))))


def run_many(jobs: list[Job], procs: int | None = None, label: str = "") -> list[dict]:
    """Run decks as parallel ngspice processes; results in the order of jobs. A long batch prints
    its progress (decks done of all, elapsed) about every tenth."""
    import sys
    import threading
    import time
    n, done, t0, lock = len(jobs), [0], time.time(), threading.Lock()
    step = max(1, n // 10)

    def one(j: Job) -> dict:
        r = run(j)
        with lock:
            done[0] += 1
            if n >= 20 and (done[0] % step == 0 or done[0] == n):
                print(f"[{time.strftime('%H:%M:%S')}] {label or (j.cell or 'ngspice')}: {done[0]}/{n} decks, "
                      f"{time.time() - t0:.0f} s", file=sys.stderr, flush=True)
        return r
    with ThreadPoolExecutor(max_workers=procs or workers()) as pool:
        return list(pool.map(one, jobs))


def mos_to_subckt(netlist: str) -> str:
    """Hand CDL uses M-prefixed sg13_lv_* devices (what the LVS deck reads); the kit's models are
    subcircuits, so for simulation M becomes X. Nothing else changes."""
    return re.sub(r"^(\s*)[Mm](\S*\s)", r"\1XM\2", netlist, flags=re.M)
