"""The kit's KLayout DRC (run_drc.py --no_density); the count of violations per rule."""
from __future__ import annotations

import re
import shutil
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from keeperbench import kit
from keeperbench.errors import FlowError


def run(gds: Path, top: str, run_dir: Path, mp: int = 1) -> Counter:
    """Run the kit's DRC on GDS/top; returns {rule: count} (empty when clean).

    Counts <item> elements of the .lyrdb: the log alone is not trusted."""
    if not gds.exists():
        raise FlowError(f"{gds} not found; run `keeperbench build {top}` first", cell=top, step="drc")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    log = run_dir / "drc.log"
    cmd = [kit.klayout_python(), str(kit.drc_script()), f"--path={gds.resolve()}", f"--topcell={top}",
           "--no_density", f"--run_dir={run_dir.resolve()}"]
    if mp > 1:
        cmd.append(f"--mp={mp}")
    try:
        p = subprocess.run(cmd, env=kit.env(), capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        raise FlowError("run_drc.py timed out", cell=top, step="drc", log=str(log)) from None
    log.write_text(p.stdout + p.stderr)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise FlowError("run_drc.py wrote no .lyrdb", cell=top, step="drc", log=str(log))
    return count(dbs)


def run_group(cells: list[tuple[str, Path]], run_dir: Path, gap_um: float = 20.0) -> dict[str, Counter]:
    """The kit's DRC on many small cells in one run (one deck load instead of one per cell; deep
    mode checks each cell once): each cell on its own site, gap_um clear of the others
    (scripts/drc_group_gds.py). A marker is attributed by the cell it comes back in: to each of our
    cells whose tree holds that cell; one in the top cell, by the site it lies on. {cell: {rule:
    count}}; a marker that fits neither (there should be none) is reported under '?'."""
    import json
    from keeperbench import ROOT
    for name, gds in cells:
        if not gds.exists():
            raise FlowError(f"{gds} not found; run `keeperbench build {name}` first", cell=name, step="drc")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    group, site_map = run_dir / "drc_group.gds", run_dir / "sites.json"
    cmd = [kit.klayout_python(), str(ROOT / "scripts" / "drc_group_gds.py"), "--gap", str(gap_um),
           "--out", str(group), "--map", str(site_map)]
    for name, gds in cells:
        cmd += ["--cell", f"{gds.resolve()}:{name}"]
    p = subprocess.run(cmd, env=kit.env(), capture_output=True, text=True, timeout=600)
    if p.returncode or not group.exists():
        (run_dir / "group.log").write_text(p.stdout + p.stderr)
        raise FlowError(f"drc_group_gds.py failed: {(p.stdout + p.stderr).strip().splitlines()[-1:]}",
                        step="drc", log=str(run_dir / "group.log"))
    m = json.loads(site_map.read_text())
    owners: dict[str, list[str]] = {}
    for name, tree in m["members"].items():
        for c in tree:
            owners.setdefault(c, []).append(name)
    run(group, m["top"], run_dir / "deck")
    out: dict[str, Counter] = {name: Counter() for name, _ in cells}
    for db in sorted((run_dir / "deck").glob("*.lyrdb")):
        for item in ET.parse(db).getroot().iter("item"):
            cat = (item.findtext("category") or "?").strip().strip("'")
            where = (item.findtext("cell") or "").strip()
            if where in owners:
                hits = owners[where]
            else:
                txt = " ".join(v.text or "" for v in item.iter("value")).split(":", 1)[-1]
                xy = [float(v) for v in re.findall(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", txt)]
                xs, ys = xy[0::2], xy[1::2]
                cx, cy = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2) if xs else (None, None)
                hits = [n for n, (x1, y1, x2, y2) in m["sites"].items()
                        if where == m["top"] and cx is not None and x1 <= cx <= x2 and y1 <= cy <= y2] or ["?"]
            for h in hits:
                out.setdefault(h, Counter())[cat] += 1
    return out


def count(dbs: list[Path]) -> Counter:
    c: Counter = Counter()
    for db in dbs:
        root = ET.parse(db).getroot()
        for item in root.iter("item"):
            cat = (item.findtext("category") or "?").strip().strip("'")
            c[cat] += 1
    return c


def summary(c: Counter) -> str:
    if not c:
        return "0 errors"
    return f"{sum(c.values())} errors: " + ", ".join(f"{k} {v}" for k, v in sorted(c.items()))
