"""LEF pins against the drawn GDS: every LEF PIN PORT rect must lie on drawn metal of the same
net on the same layer, and the pin sets of the LEF and the GDS must be equal.

The geometry is done by scripts/pincheck_gds.py under the Python that has klayout ($PYTHON_EXE).
Nets are traced on Metal1-Via1-Metal2-Via2-Metal3-Via3-Metal4 and named by Magic's port/label texts (L/25);
GDS pins are texts inside Magic's pin boxes (L/2)."""
from __future__ import annotations

import json
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from keeperbench import BUILD, ROOT, kit
from keeperbench.errors import FlowError
from keeperbench.views import read_lef_pins

SCRIPT = ROOT / "scripts" / "pincheck_gds.py"


@dataclass
class PinCheck:
    cell: str
    problems: list[str] = field(default_factory=list)
    detail: dict = field(default_factory=dict)

    @property
    def ok(self) -> bool:
        return not self.problems


def check(name: str, gds: Path | None = None, lef: Path | None = None,
          run_dir: Path | None = None, top: str | None = None) -> PinCheck:
    """Check LEF (default lef/NAME.lef, the committed one) against GDS (default build/NAME/NAME.gds)."""
    top = top or name
    gds = Path(gds or BUILD / name / f"{name}.gds")
    lef = Path(lef or ROOT / "lef" / f"{name}.lef")
    run_dir = Path(run_dir or BUILD / name / "pincheck")
    for p, how in ((gds, f"run `keeperbench build {name}`"), (lef, f"run `keeperbench views {name}`")):
        if not p.exists():
            raise FlowError(f"{p} not found; {how} first", cell=name, step="pincheck")
    run_dir.mkdir(parents=True, exist_ok=True)
    pins = read_lef_pins(lef)
    pj, out, log = run_dir / "lef_pins.json", run_dir / "pincheck.json", run_dir / "pincheck.log"
    pj.write_text(json.dumps(pins, indent=1, sort_keys=True))
    out.unlink(missing_ok=True)
    cmd = [kit.klayout_python(), str(SCRIPT), "--gds", str(gds.resolve()), "--top", top,
           "--lef-pins", str(pj), "--out", str(out)]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=300)
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not out.exists():
        raise FlowError("pincheck_gds.py failed", cell=name, step="pincheck", log=str(log))
    d = json.loads(out.read_text())
    res = PinCheck(name, detail=d)
    gp = set(d["gds_pins"])
    for n in sorted(gp - set(pins)):
        res.problems.append(f"pin {n} is a port in the GDS but missing from {lef.name}")
    for n in sorted(set(pins) - gp):
        res.problems.append(f"pin {n} is in {lef.name} but is no port in the GDS")
    for n, rects in sorted(pins.items()):
        if not rects:
            res.problems.append(f"pin {n} has no PORT RECT in {lef.name}")
        for r in d["lef"].get(n, []):
            if "error" in r:
                res.problems.append(f"pin {n} RECT {r['rect']} on {r['layer']}: {r['error']}")
            elif r["uncovered_um2"] > 0:
                res.problems.append(
                    f"pin {n} RECT {r['rect']} on {r['layer']} is off the drawn {n} shapes by "
                    f"{r['uncovered_um2']} um2 (at {r['uncovered_bbox']})")
    return res


# --- damage for tests and CI --------------------------------------------------------------------
def move_pin_rect(lef_text: str, pin: str, dx: float, dy: float, index: int = 0) -> str:
    """A copy of LEF text with the index-th PORT RECT of PIN moved by (dx, dy) um."""
    lines = lef_text.splitlines(keepends=True)
    inside, k = False, 0
    for i, ln in enumerate(lines):
        t = ln.split()
        if t[:2] == ["PIN", pin]:
            inside = True
        elif inside and t[:2] == ["END", pin]:
            break
        elif inside and t and t[0] == "RECT":
            if k == index:
                x1, y1, x2, y2 = (float(v) for v in t[1:5])
                indent = re.match(r"\s*", ln).group(0)
                lines[i] = (f"{indent}RECT {x1 + dx:.3f} {y1 + dy:.3f} {x2 + dx:.3f} {y2 + dy:.3f} ;\n")
                return "".join(lines)
            k += 1
    raise ValueError(f"PIN {pin} has no RECT number {index}")
