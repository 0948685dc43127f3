"""Magic in batch: draw a Cell to GDS, and extract a GDS to a SPICE netlist."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from keeperbench import kit
from keeperbench.errors import FlowError
from keeperbench.layout import Cell


def run(script: str, run_dir: Path, name: str, cell: str, step: str, timeout: float = 900) -> str:
    """Run a Tcl script in batch Magic inside run_dir; returns stdout. Errors name cell/step/log."""
    run_dir.mkdir(parents=True, exist_ok=True)
    tcl = run_dir / f"{name}.tcl"
    log = run_dir / f"{name}.magic.log"
    tcl.write_text(script.rstrip() + "\nquit -noprompt\n")
    cmd = [kit.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), tcl.name]
    try:
        p = subprocess.run(cmd, cwd=run_dir, env=kit.env(), capture_output=True, text=True,
                           timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise FlowError(f"magic timed out after {timeout:.0f} s", cell=cell, step=step, log=str(log)) from None
    text = p.stdout + p.stderr
    log.write_text(text)
    bad = [ln for ln in text.splitlines()
           if re.search(r"^(Error|Invalid|Unknown|.*couldn't|.*not found)", ln.strip())]
    if p.returncode != 0 or bad:
        raise FlowError(f"magic failed: {(bad or ['exit %d' % p.returncode])[0].strip()}",
                        cell=cell, step=step, log=str(log))
    return text


def draw(cell: Cell, out_dir: Path) -> Path:
    """Write OUT/NAME.tcl, run Magic, leave OUT/NAME.gds (replaced only when Magic succeeds)."""
    return draw_tcl(cell.tcl(), cell.name, out_dir)


def draw_tcl(tcl: str, name: str, out_dir: Path) -> Path:
    """Run a cell's drawing Tcl (Cell.tcl()) in Magic; OUT/NAME.gds is replaced only on success.
    The script Magic runs is OUT/NAME.draw.tcl (OUT/NAME.tcl may be make's target: the layout)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{name}.gds"
    tmp = out_dir / f".{name}.{os.getpid()}.gds.tmp"
    run(tcl + f"gds write {tmp.name}\n", out_dir, f"{name}.draw", name, "draw")
    if not tmp.exists():
        raise FlowError("magic wrote no GDS", cell=name, step="draw",
                        log=str(out_dir / f"{name}.draw.magic.log"))
    os.replace(tmp, gds)
    return gds


def extract(gds: Path, top: str, out: Path, *, resistance: bool = False, lvs: bool = False) -> Path:
    """Extract GDS with coupling capacitance (and R on request) to OUT (.spice).

    The netlist has X-called sg13_lv_* devices with ad/as/pd/ps, ready for the kit's models."""
    run_dir = out.parent / f".extract_{out.stem}"
    run_dir.mkdir(parents=True, exist_ok=True)
    lines = [f"gds read {gds.resolve()}", f"load {top}", "select top cell",
             "extract style ngspice(lvs)" if lvs else "",
             "extract do all" if not lvs else "",
             "extract all"]
    if resistance:
        lines += ["extract do resistance", "extract all", "extresist tolerance 10", "extresist all",
                  "ext2spice extresist on"]
    lines += ["ext2spice lvs" if lvs else "ext2spice default",
              "ext2spice format ngspice", "ext2spice scale off",
              "ext2spice cthresh 0" if not lvs else "",
              "ext2spice rthresh 0" if not lvs else "",
              "ext2spice subcircuit top on",
              f"ext2spice -o {out.name}.tmp"]
    run("\n".join(l for l in lines if l), run_dir, f"extract_{top}", top, "extract")
    tmp = run_dir / f"{out.name}.tmp"
    if not tmp.exists():
        raise FlowError("magic wrote no netlist", cell=top, step="extract",
                        log=str(run_dir / f"extract_{top}.magic.log"))
    os.replace(tmp, out)
    return out
