"""Where the IHP SG13G2 kit and the tools lie. Everything is read in place, nothing copied."""
from __future__ import annotations

import os
import shutil
from functools import lru_cache
from pathlib import Path

from keeperbench.errors import FlowError

KIT_NAME = "ihp-sg13g2"


@lru_cache(maxsize=None)
def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlowError("PDK_ROOT is not set; export PDK_ROOT=/opt/pdk (the folder that holds ihp-sg13g2)",
                        step="kit")
    kit = Path(root) / KIT_NAME
    if not (kit / "libs.tech").is_dir():
        raise FlowError(f"{kit}/libs.tech not found; point PDK_ROOT at the folder that holds {KIT_NAME}",
                        step="kit")
    return Path(root)


def kit() -> Path:
    return pdk_root() / KIT_NAME


def tech() -> Path:
    return kit() / "libs.tech"


def magicrc() -> Path:
    return _need(tech() / "magic" / "ihp-sg13g2.magicrc")


def drc_script() -> Path:
    return _need(tech() / "klayout" / "tech" / "drc" / "run_drc.py")


def lvs_script() -> Path:
    return _need(tech() / "klayout" / "tech" / "lvs" / "run_lvs.py")


def netgen_setup() -> Path:
    return _need(tech() / "netgen" / "ihp-sg13g2_setup.tcl")


def ngspice_models() -> Path:
    return _need(tech() / "ngspice" / "models")


def osdi(name: str = "psp103.osdi") -> Path:
    return _need(tech() / "ngspice" / "osdi" / name)


def stdcell(sub: str) -> Path:
    """libs.ref/sg13g2_stdcell files: 'gds', 'lef', 'lib', 'spice', 'cdl', 'verilog'."""
    base = kit() / "libs.ref" / "sg13g2_stdcell"
    files = {
        "gds": base / "gds" / "sg13g2_stdcell.gds",
        "lef": base / "lef" / "sg13g2_stdcell.lef",
        "techlef": base / "lef" / "sg13g2_tech.lef",
        "spice": base / "spice" / "sg13g2_stdcell.spice",
        "cdl": base / "cdl" / "sg13g2_stdcell.cdl",
        "verilog": base / "verilog" / "sg13g2_stdcell.v",
        "lib_tt": base / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
        "lib_ss": base / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
        "lib_ff": base / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
    }
    if sub not in files:
        raise FlowError(f"unknown stdcell view '{sub}'; one of {', '.join(files)}", step="kit")
    return _need(files[sub])


def klayout_python() -> str:
    """The Python that has klayout and pandas, for the kit's run_drc.py and run_lvs.py."""
    exe = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
    if not Path(exe).exists():
        raise FlowError(f"{exe} not found; set PYTHON_EXE to a Python with the klayout and pandas modules",
                        step="kit")
    return exe


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise FlowError(f"'{name}' is not on PATH; install it or add its folder to PATH", step="kit")
    return path


def env() -> dict[str, str]:
    """Environment for tool subprocesses: PDK set as the kit's own scripts expect."""
    e = dict(os.environ)
    # a step run by make (mk/flow.mk) must not hand make's flags, jobserver and command-line
    # variables to the tools: OpenROAD-flow-scripts' own make then misreads its rules
    for k in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "MAKE_TERMOUT", "MAKE_TERMERR"):
        e.pop(k, None)
    e["PDK_ROOT"] = str(pdk_root())
    e["PDK"] = KIT_NAME
    e.setdefault("TMPDIR", "/tmp")
    return e


def _need(p: Path) -> Path:
    if not p.exists():
        raise FlowError(f"{p} is missing from the kit; reinstall {KIT_NAME} under PDK_ROOT", step="kit")
    return p
