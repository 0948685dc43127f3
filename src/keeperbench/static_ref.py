"""Static reference read column (issues 6 and 12): a 64x1 column in kit standard cells, with
what the domino column has: storage, select drivers and the read logic (static_ref/column.v).

    d[i] <= din while wwl[i]          64 x sg13g2_dlhq_1 (storage, written through D/GATE)
    rs[i] = sel[i]                    64 x sg13g2_buf_4  (word-line driver per select)
    q = OR over i of (rs[i] AND d[i]) read logic on sg13g2_nand4_1 / nor4_1 / or4_1 only

build()    Yosys + ABC (static_ref/synth.tcl), formal proof against the RTL with the stored
           bits as state (static_ref/equiv.tcl), OpenROAD-flow-scripts place and route
           (static_ref/config.mk), KLayout DRC and LVS of the merged GDS with the kit's decks,
           OpenRCX parasitics (SPEF) turned into a SPICE netlist over the kit's cell netlists.
measure()  OpenSTA cross-check and ngspice: read delay from the select at the row (the driver's
           input sel[i]) and from the driver's output rs[i] to q (5 fF), energy per read,
           standby leakage with every word holding 0 and holding 1, at 25 C and 125 C.

Everything is written under build/static_ref/. The kit is read in place.
Run as `python -m keeperbench.static_ref build` or `... measure --corner tt`.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from keeperbench import BUILD, ROOT, kit, spice
from keeperbench.corners import LEAKAGE_TEMPS, corner
from keeperbench.errors import FlowError
from keeperbench.colbench import TCLK

CELL = "static_ref_column"          # top module / top cell
NICK = "static_ref"                 # ORFS DESIGN_NICKNAME
SRC = ROOT / "static_ref"
OUT = BUILD / "static_ref"
LOGIC = ("sg13g2_nand4_1", "sg13g2_nor4_1", "sg13g2_or4_1")   # the users' read-logic cells
LATCH = "sg13g2_dlhq_1"             # storage, one per word
DRIVER = "sg13g2_buf_4"             # read-select (word-line) driver, one per word
WORDS = 64
ALLOWED = LOGIC + (LATCH, DRIVER)
PHYSICAL = re.compile(r"sg13g2_(fill|decap)_\d+$")   # fillers and decaps: no logic

PERIOD = TCLK        # read cycle, s: the columns' clock period (keeperbench.colbench)
RAMP = 50e-12        # linear 0-100 % input ramp, s (20-80 % slew 30 ps, as in constraint.sdc)
CLOAD = 5e-15        # load on q, F
CYCLES = 2           # simulate 2 cycles, measure the 2nd (steady state; cycle 3 agreed to 0.01 %)
LIBS = {"tt": "lib_tt", "ss": "lib_ss"}   # kit Liberty per study corner (OpenSTA)
# KLU: the .ic operating point of the leakage benches 2.5x faster, same currents to 7 digits
SOLVER = "klu"


# ------------------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------------------

def _results(out: Path = OUT, nick: str = NICK) -> Path:
    return out / "orfs" / "results" / "ihp-sg13g2" / nick / "base"


def _run(cmd: list[str], step: str, log: Path, cwd: Path, env: dict | None = None,
         timeout: float = 1800, cell: str = CELL) -> str:
    """Run a tool; write its output to log; FlowError (one line) on failure."""
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        p = subprocess.run(cmd, cwd=cwd, env=env or kit.env(), capture_output=True, text=True,
                           timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{Path(cmd[0]).name} timed out after {timeout:.0f} s", cell=cell,
                        step=step, log=str(log)) from None
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        lines = [ln for ln in (p.stdout + p.stderr).splitlines() if re.search(r"error", ln, re.I)]
        first = lines[0].strip() if lines else f"exit {p.returncode}"
        raise FlowError(f"{Path(cmd[0]).name} failed: {first[:200]}", cell=cell, step=step,
                        log=str(log))
    return p.stdout + p.stderr


def _flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise FlowError("FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder "
                        "(the one holding Makefile and platforms/ihp-sg13g2)", cell=CELL, step="kit")
    return Path(home)


def _yosys_env(**extra) -> dict:
    e = kit.env()
    e.update({k: str(v) for k, v in extra.items()})
    return e


# ------------------------------------------------------------------------------------------
# build steps
# ------------------------------------------------------------------------------------------

def synthesize() -> dict:
    """Yosys + ABC onto the allowed cells; returns the cell count per type."""
    d = OUT / "synth"
    d.mkdir(parents=True, exist_ok=True)
    _run([kit.tool("yosys"), "-c", str(SRC / "synth.tcl")], "synth", d / "synth.log", d,
         _yosys_env(SR_SRC=SRC, SR_OUT=d, SR_LIB=kit.stdcell("lib_tt")))
    return _cell_counts(d / "column_mapped.v")


def _cell_counts(netlist: Path) -> dict:
    counts: dict[str, int] = {}
    for m in re.finditer(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", netlist.read_text(), re.M):
        counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return dict(sorted(counts.items()))


def _check_cells(counts: dict, step: str, log: Path) -> None:
    """Only the allowed cells, and exactly one latch and one driver per word."""
    bad = set(counts) - set(ALLOWED)
    if bad:
        raise FlowError(f"netlist holds cells outside {ALLOWED}: {sorted(bad)}", cell=CELL,
                        step=step, log=str(log))
    for m in (LATCH, DRIVER):
        if counts.get(m) != WORDS:
            raise FlowError(f"netlist holds {counts.get(m, 0)} {m}, not {WORDS} (one per word)",
                            cell=CELL, step=step, log=str(log))


def prove_equivalent(netlist: Path, tag: str) -> dict:
    """Two yosys proofs (equiv_* passes and SAT induction on a miter) that netlist == column.v."""
    d = OUT / "equiv"
    d.mkdir(parents=True, exist_ok=True)
    text = _run([kit.tool("yosys"), "-c", str(SRC / "equiv.tcl")], "equivalence",
                d / f"{tag}.log", d,
                _yosys_env(SR_SRC=SRC, SR_GATE=netlist, SR_OUT=d / tag, SR_LIB=kit.stdcell("lib_tt")))
    equiv = "Equivalence successfully proven!" in text
    # the miter is sequential (the stored bits): proven by induction from equal contents
    sat = ("Base case for induction length 1 proven." in text
           and "Induction step proven: SUCCESS!" in text)
    if not (equiv and sat):
        raise FlowError(f"{netlist.name} not proven equal to column.v (equiv={equiv}, sat={sat})",
                        cell=CELL, step="equivalence", log=str(d / f"{tag}.log"))
    return {"equiv_passes": equiv, "sat_miter": sat}


def place_and_route(clean: bool = True, src: Path = SRC, out: Path = OUT, nick: str = NICK,
                    netlist: Path | None = None, cell: str = CELL, make_vars: dict | None = None) -> Path:
    """ORFS with the mapped netlist (SYNTH_NETLIST_FILES); returns the results folder.
    src/out/nick/netlist/cell/make_vars: another block through the same flow (keeperbench.static_tag)."""
    flow = _flow_home()
    work = out / "orfs"
    if clean and work.exists():
        shutil.rmtree(work)
    env = kit.env()
    env["NUM_CORES"] = str(spice.workers())
    netlist = netlist or out / "synth" / "column_mapped.v"
    cmd = ["make", "-f", str(flow / "Makefile"), f"DESIGN_CONFIG={src / 'config.mk'}",
           f"WORK_HOME={work}", f"SR_NETLIST={netlist}",
           *(f"{k}={v}" for k, v in (make_vars or {}).items()), "finish"]
    _run(cmd, "place-and-route", out / "orfs.log", out, env, timeout=3600, cell=cell)
    res = _results(out, nick)
    for f in ("6_final.gds", "6_final.odb", "6_final.v", "6_final.spef"):
        if not (res / f).exists():
            raise FlowError(f"ORFS finished without {f}", cell=cell, step="place-and-route",
                            log=str(out / "orfs.log"))
    return res


_ODB_TCL = r"""
read_db {odb}
write_cdl -include_fillers -masters {{{cdl}}} {out_cdl}
set block [ord::get_db_block]
set dbu [expr double([[ord::get_db_tech] getDbUnitsPerMicron])]
foreach inst [$block getInsts] {{
  set m [$inst getMaster]
  puts "SRCELL [$m getName] [expr {{[$m getWidth]/$dbu}}] [expr {{[$m getHeight]/$dbu}}]"
}}
set bb [$block getBBox]
puts "SRBBOX [expr {{[$bb getDX]/$dbu}}] [expr {{[$bb getDY]/$dbu}}]"
set core [$block getCoreArea]
puts "SRCORE [expr {{[$core dx]/$dbu}}] [expr {{[$core dy]/$dbu}}]"
"""


def cdl_and_area(res: Path, out: Path = OUT, cell: str = CELL) -> dict:
    """write_cdl (with fillers, kit CDL masters) and the area figures from the final odb."""
    d = out / "signoff"
    d.mkdir(parents=True, exist_ok=True)
    tcl = d / "cdl_area.tcl"
    tcl.write_text(_ODB_TCL.format(odb=res / "6_final.odb", cdl=kit.stdcell("cdl"),
                                   out_cdl=d / f"{cell}.cdl"))
    text = _run([kit.tool("openroad"), "-no_init", "-no_splash", "-exit", str(tcl)], "write_cdl",
                d / "cdl_area.log", d, cell=cell)
    logic = phys = 0.0
    split = {"storage": 0.0, "drivers": 0.0, "read_logic": 0.0}
    cells: dict[str, int] = {}
    fill: dict[str, int] = {}
    for name, w, h in re.findall(r"^SRCELL (\S+) (\S+) (\S+)", text, re.M):
        a = float(w) * float(h)
        if PHYSICAL.match(name):
            phys += a
            fill[name] = fill.get(name, 0) + 1
        else:
            logic += a
            cells[name] = cells.get(name, 0) + 1
            split["storage" if name == LATCH else "drivers" if name == DRIVER else "read_logic"] += a
    bw, bh = map(float, re.search(r"^SRBBOX (\S+) (\S+)", text, re.M).groups())
    cw, ch = map(float, re.search(r"^SRCORE (\S+) (\S+)", text, re.M).groups())
    # The LVS schematic: the kit's cell CDL, included in place, and the top from write_cdl.
    (d / "lvs_schematic.cdl").write_text(
        f"* {cell} LVS schematic: kit sg13g2_stdcell CDL (read in place) + OpenROAD write_cdl top\n"
        f".INCLUDE \"{kit.stdcell('cdl')}\"\n" + (d / f"{cell}.cdl").read_text())
    return {"cells": dict(sorted(cells.items())), "cell_count": sum(cells.values()),
            "physical_cells": dict(sorted(fill.items())),
            "cell_area_um2": round(logic, 4), "filler_decap_area_um2": round(phys, 4),
            "cell_area_split_um2": {k: round(v, 4) for k, v in split.items()},
            "cell_area_without_storage_um2": round(logic - split["storage"], 4),
            "block_bbox_um": [bw, bh], "block_area_um2": round(bw * bh, 4),
            "core_um": [cw, ch], "core_area_um2": round(cw * ch, 4),
            "core_utilisation": round(logic / (cw * ch), 5)}


def drc(gds: Path, out: Path = OUT, cell: str = CELL) -> int:
    """Kit KLayout DRC (no density), count of <item> in every .lyrdb written. One KLayout
    process (--mp=1; LVS runs beside it): two heavy processes, and faster than --mp=N here."""
    d = out / "signoff" / "drc"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    _run([kit.klayout_python(), str(kit.drc_script()), f"--path={gds}", f"--topcell={cell}",
          "--no_density", "--mp=1", f"--run_dir={d}"], "drc", out / "signoff" / "drc.log", d, cell=cell)
    dbs = list(d.glob("*.lyrdb"))
    if not dbs:
        raise FlowError("DRC wrote no .lyrdb", cell=cell, step="drc", log=str(out / "signoff" / "drc.log"))
    return sum(f.read_text().count("<item>") for f in dbs)


def lvs(gds: Path, out: Path = OUT, cell: str = CELL) -> bool:
    """Kit KLayout LVS (deep) of the merged GDS against the write_cdl netlist."""
    d = out / "signoff" / "lvs"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    log = out / "signoff" / "lvs.log"
    sch = out / "signoff" / "lvs_schematic.cdl"
    try:
        _run([kit.klayout_python(), str(kit.lvs_script()), f"--layout={gds}", f"--netlist={sch}",
              f"--topcell={cell}", "--run_mode=deep", f"--run_dir={d}"], "lvs", log, d, cell=cell)
    except FlowError:
        pass   # judged below from KLayout's own comparison log, not from the wrapper's exit code
    text = "".join(f.read_text(errors="replace") for f in d.glob("*.log"))
    # The wrapper's summary says PASS even when KLayout itself failed: trust the comparator.
    return "Congratulations! Netlists match." in text and "Netlists don't match" not in text


# ------------------------------------------------------------------------------------------
# extraction: OpenRCX SPEF + write_cdl instances -> SPICE subcircuit over the kit cell netlists
# ------------------------------------------------------------------------------------------

def _node(name: str) -> str:
    return name.replace("[", "_").replace("]", "_").replace(":", "__").replace("/", "_")


def _subckt_pins(path: Path) -> dict[str, list[str]]:
    pins: dict[str, list[str]] = {}
    text = re.sub(r"\n\+", " ", path.read_text())
    for m in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)", text, re.M | re.I):
        pins[m.group(1)] = [p for p in m.group(2).split() if "=" not in p]
    return pins


def _parse_spef(path: Path):
    """Nets of an OpenRCX SPEF: (nodes on instance pins, ground caps, coupling caps, resistors)."""
    text = path.read_text()
    units = {"PF": 1e-12, "FF": 1e-15, "F": 1.0}
    cu = units[re.search(r"^\*C_UNIT\s+\S+\s+(\w+)", text, re.M).group(1).upper()]
    ru = 1.0 if re.search(r"^\*R_UNIT\s+1\s+OHM", text, re.M) else None
    if ru is None:
        raise FlowError(f"{path.name}: only OHM resistance units are handled", cell=CELL, step="extract")
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$",
                            text.split("*NAME_MAP", 1)[1].split("*PORTS", 1)[0], re.M))

    def tok(t: str) -> str:
        if t.startswith("*"):
            head, _, tail = t[1:].partition(":")
            return names[head] + (":" + tail if tail else "")
        return t

    pins: set[str] = set()
    gcap: list[tuple[str, float]] = []
    ccap: dict[tuple[str, str], float] = {}
    res: list[tuple[str, str, float]] = []
    for block in re.findall(r"^\*D_NET.*?^\*END", text, re.M | re.S):
        sect = None
        for line in block.splitlines()[1:]:
            s = line.strip()
            if s in ("*CONN", "*CAP", "*RES"):
                sect = s
                continue
            f = s.split()
            if not f or s == "*END":
                continue
            if sect == "*CONN" and f[0] == "*I":
                pins.add(tok(f[1]))
            elif sect == "*CAP" and len(f) == 3:
                gcap.append((tok(f[1]), float(f[2]) * cu))
            elif sect == "*CAP" and len(f) == 4:
                a, b = sorted((tok(f[1]), tok(f[2])))
                ccap[(a, b)] = float(f[3]) * cu      # listed in both nets: keep it once
            elif sect == "*RES" and len(f) == 4:
                res.append((tok(f[1]), tok(f[2]), float(f[3]) * ru))
    return pins, gcap, ccap, res


def _cdl_instances(path: Path, cell: str = CELL):
    text = re.sub(r"\n\+", " ", path.read_text())
    ports = re.search(rf"^\.SUBCKT\s+{cell}\s+([^\n]*)", text, re.M | re.I).group(1).split()
    insts = []
    for m in re.finditer(r"^X(\S+)\s+([^\n]*)", text, re.M):
        f = m.group(2).split()
        insts.append((m.group(1), f[-1], f[:-1]))
    return ports, insts


def write_spice_netlists() -> dict:
    """Two SPICE subcircuits: the routed block (all instances, fillers and decaps included)
    and the logic only (same parasitics, without the decaps). Returns the paths."""
    d = OUT / "extract"
    d.mkdir(parents=True, exist_ok=True)
    pins, gcap, ccap, res = _parse_spef(_results() / "6_final.spef")
    cdl_pins = _subckt_pins(kit.stdcell("cdl"))
    sp_pins = _subckt_pins(kit.stdcell("spice"))
    ports, insts = _cdl_instances(OUT / "signoff" / f"{CELL}.cdl")
    seen: dict[str, str] = {}

    def node(n: str) -> str:
        s = _node(n)
        if seen.setdefault(s, n) != n:
            raise FlowError(f"node names {seen[s]} and {n} collide in SPICE", cell=CELL, step="extract")
        return s

    sig_ports = [p for p in ports if p not in ("VDD", "VSS")]
    body_rc = [f"* OpenRCX parasitics of {CELL} (6_final.spef): {len(res)} R, "
               f"{sum(1 for _, c in gcap if c > 0)} C to ground, {sum(1 for c in ccap.values() if c > 0)} coupling C"]
    for i, (a, b, r) in enumerate(res):
        body_rc.append(f"R{i} {node(a)} {node(b)} {r:.6g}")
    k = 0
    for n, c in gcap:
        if c > 0:
            body_rc.append(f"C{k} {node(n)} 0 {c:.6g}")
            k += 1
    for (a, b), c in ccap.items():
        if c > 0:
            body_rc.append(f"C{k} {node(a)} {node(b)} {c:.6g}")
            k += 1
    # per word, the subcircuit nodes of the driver's output (rs[i] at the driver) and of the
    # latch's Q (the stored bit), as the benches probe them: x1.<node>
    drv_out, lat_q, lat_inst = {}, {}, {}
    for name, master, nets in insts:
        conn = dict(zip(cdl_pins.get(master, []), nets))
        for m, pin_in, pin_out, into in ((DRIVER, "A", "X", drv_out), (LATCH, "GATE", "Q", lat_q)):
            g = re.fullmatch(r"(?:sel|wwl)\[(\d+)\]", conn.get(pin_in, "")) if master == m else None
            if g:
                pn = f"{name}:{pin_out}"
                into[g.group(1)] = "x1." + (node(pn) if pn in pins else node(conn[pin_out]))
                if m == LATCH:
                    lat_inst[g.group(1)] = f"x1.x{name}"
    if len(drv_out) != WORDS or len(lat_q) != WORDS:
        raise FlowError(f"write_cdl netlist: {len(drv_out)} drivers on sel[i], {len(lat_q)} latches "
                        f"on wwl[i], not {WORDS} each", cell=CELL, step="extract")
    out = {}
    for variant in ("block", "logic"):
        lines = [f"* {CELL}: routed block, {variant} ({'all instances incl. fillers/decaps' if variant == 'block' else 'logic cells only, decaps left out'})",
                 f"* instances from write_cdl, cells from the kit's sg13g2_stdcell.spice (pin order remapped)",
                 f".subckt {CELL} {' '.join(node(p) for p in sig_ports)} VDD VSS"]
        for name, master, nets in insts:
            if variant == "logic" and PHYSICAL.match(master):
                continue
            if master not in cdl_pins or master not in sp_pins:
                raise FlowError(f"cell {master} missing from the kit CDL or SPICE", cell=CELL, step="extract")
            conn = dict(zip(cdl_pins[master], nets))
            args = []
            for p in sp_pins[master]:
                net = conn[p]
                if net in ("VDD", "VSS"):
                    args.append(net)
                elif f"{name}:{p}" in pins:
                    args.append(node(f"{name}:{p}"))
                else:
                    raise FlowError(f"pin {name}:{p} (net {net}) has no node in the SPEF",
                                    cell=CELL, step="extract")
            lines.append(f"X{name} {' '.join(args)} {master}")
        lines += body_rc
        lines.append(f".ends {CELL}")
        f = d / f"{CELL}_{variant}.sp"
        f.write_text("\n".join(lines) + "\n")
        out[variant] = str(f)
    return {"spice": out, "ports": sig_ports, "resistors": len(res),
            "driver_out_nodes": drv_out, "latch_q_nodes": lat_q, "latch_instances": lat_inst,
            "ground_caps": sum(1 for _, c in gcap if c > 0),
            "coupling_caps": sum(1 for c in ccap.values() if c > 0),
            "extraction": "OpenROAD OpenRCX (extract_parasitics, ORFS RCX_RULES of platform ihp-sg13g2) -> SPEF"}


# ------------------------------------------------------------------------------------------
# build
# ------------------------------------------------------------------------------------------

def build(clean: bool = True) -> dict:
    """Synthesis, equivalence, place and route, DRC, LVS, extraction. Writes build.json."""
    OUT.mkdir(parents=True, exist_ok=True)
    t = {}
    t0 = time.time()
    summary: dict = {"cell": CELL}
    summary["synth_cells"] = synthesize()
    _check_cells(summary["synth_cells"], "synth", OUT / "synth" / "synth.log")
    summary["equivalence_synth"] = prove_equivalent(OUT / "synth" / "column_mapped.v", "synth")
    t["synth_equiv_s"] = time.time() - t0

    t1 = time.time()
    res = place_and_route(clean)
    t["orfs_s"] = time.time() - t1
    routed = _cell_counts(res / "6_final.v")
    _check_cells(routed, "place-and-route", OUT / "orfs.log")
    summary["routed_cells"] = routed
    summary["equivalence_routed"] = prove_equivalent(res / "6_final.v", "routed")
    summary["area"] = cdl_and_area(res)

    t2 = time.time()
    gds = res / "6_final.gds"
    with ThreadPoolExecutor(2) as pool:
        f_drc = pool.submit(drc, gds)
        f_lvs = pool.submit(lvs, gds)
        summary["drc_errors"] = f_drc.result()
        summary["lvs_match"] = f_lvs.result()
    t["drc_lvs_s"] = time.time() - t2
    summary["extract"] = write_spice_netlists()
    summary["equivalence_proven"] = all(summary[k]["equiv_passes"] and summary[k]["sat_miter"]
                                        for k in ("equivalence_synth", "equivalence_routed"))
    t["total_s"] = time.time() - t0
    summary["runtime_s"] = {k: round(v, 1) for k, v in t.items()}
    summary["files"] = {"gds": str(gds), "spef": str(res / "6_final.spef"),
                        "netlist": str(res / "6_final.v"),
                        "lvs_schematic": str(OUT / "signoff" / "lvs_schematic.cdl")}
    (OUT / "build.json").write_text(json.dumps(summary, indent=2) + "\n")
    return summary


def _built() -> dict:
    f = OUT / "build.json"
    if not f.exists():
        raise FlowError(f"{f} not found; run `python -m keeperbench.static_ref build` first",
                        cell=CELL, step="measure")
    return json.loads(f.read_text())


# ------------------------------------------------------------------------------------------
# measure: OpenSTA + ngspice
# ------------------------------------------------------------------------------------------

_STA_TCL = r"""
read_liberty {lib}
read_verilog {netlist}
link_design {cell}
read_spef {spef}
read_sdc {sdc}
set_load {cload_pf} [get_ports q]
set worst -1; set wi -1
for {{set i 0}} {{$i < 64}} {{incr i}} {{
  set pe [find_timing_paths -rise_from [get_ports "sel\[$i\]"] -rise_to [get_ports q]]
  set a [[$pe path] arrival]
  if {{$a > $worst}} {{ set worst $a; set wi $i }}
}}
puts "SRWORST $wi $worst"
# The bench's state: word wi holds 1 (its latch Q), every other word 0; every other sel and
# wwl 0; sel[wi] rises (and falls).
array set latch_q {{{latch_q}}}
for {{set i 0}} {{$i < 64}} {{incr i}} {{
  set_case_analysis 0 [get_ports "wwl\[$i\]"]
  if {{$i == $wi}} {{ set_case_analysis 1 [get_pins $latch_q($i)] }} else {{
    set_case_analysis 0 [get_pins $latch_q($i)]
    set_case_analysis 0 [get_ports "sel\[$i\]"]
  }}
}}
set pe [find_timing_paths -rise_from [get_ports "sel\[$wi\]"] -rise_to [get_ports q]]
puts "SRRISE [[$pe path] arrival]"
set pe [find_timing_paths -fall_from [get_ports "sel\[$wi\]"] -fall_to [get_ports q]]
puts "SRFALL [[$pe path] arrival]"
report_checks -rise_from [get_ports "sel\[$wi\]"] -rise_to [get_ports q] -fields {{slew cap}} -digits 4
"""


def _words(netlist: Path) -> dict[int, dict[str, str]]:
    """Per word i, the instance names of its latch and driver in a Verilog netlist (the
    latch whose GATE is wwl[i], the driver whose A is sel[i])."""
    text = netlist.read_text()
    out: dict[int, dict[str, str]] = {}
    for m in re.finditer(r"^\s*(sg13g2_\w+)\s+(\\\S+|\S+)\s*\((.*?)\);", text, re.M | re.S):
        master, inst, body = m.group(1), m.group(2).lstrip("\\"), m.group(3)
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*\\?([^\s)]+)\s*\)", body))
        if master == LATCH and (g := re.fullmatch(r"wwl\[(\d+)\]", pins.get("GATE", ""))):
            out.setdefault(int(g.group(1)), {})["latch"] = inst
        elif master == DRIVER and (g := re.fullmatch(r"sel\[(\d+)\]", pins.get("A", ""))):
            out.setdefault(int(g.group(1)), {})["driver"] = inst
    if len(out) != WORDS or any(len(v) != 2 for v in out.values()):
        raise FlowError(f"{netlist.name}: not one latch (GATE=wwl[i]) and one driver (A=sel[i]) "
                        f"per word", cell=CELL, step="measure")
    return out


def sta(corner_name: str) -> dict:
    """OpenSTA with the kit Liberty of the corner and the OpenRCX SPEF."""
    if corner_name not in LIBS:
        raise FlowError(f"no kit Liberty for corner '{corner_name}'; use one of {', '.join(LIBS)}",
                        cell=CELL, step="sta")
    d = OUT / f"sta_{corner_name}"
    d.mkdir(parents=True, exist_ok=True)
    res = _results()
    words = _words(res / "6_final.v")
    # OpenSTA pin paths: hierarchy separator '/', brackets and dots of the name escaped
    esc = lambda n: re.sub(r"([\[\]\.])", r"\\\1", n)   # noqa: E731
    latch_q = " ".join(f"{i} {{{esc(w['latch'])}/Q}}" for i, w in sorted(words.items()))
    tcl = d / "sta.tcl"
    tcl.write_text(_STA_TCL.format(lib=kit.stdcell(LIBS[corner_name]), netlist=res / "6_final.v",
                                   cell=CELL, spef=res / "6_final.spef", sdc=SRC / "constraint.sdc",
                                   cload_pf=CLOAD * 1e12, latch_q=latch_q))
    text = _run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", str(tcl)], "sta", d / "sta.log", d)
    wi, worst = re.search(r"^SRWORST (\d+) (\S+)", text, re.M).groups()
    rise = float(re.search(r"^SRRISE (\S+)", text, re.M).group(1))
    fall = float(re.search(r"^SRFALL (\S+)", text, re.M).group(1))
    # Path arrivals from the Tcl API are in SI units (s), whatever the Liberty time unit.
    return {"worst_sel": int(wi), "worst_sel_rise_s": float(worst),
            "rise_s": rise, "fall_s": fall, "liberty": str(kit.stdcell(LIBS[corner_name]))}


# Storage is set as the domino column's is (colbench: .ic on every bit cell's q): an initial
# condition on each latch's storage node pair (the kit cell's qint / qint_b; Q = qint). The
# write path (din, wwl through the latches' D/GATE) is exercised by its own bench (write_check).
WRITE_PULSES = ((0.1e-9, 0.5e-9, 1), (2.6e-9, 3.0e-9, 0))   # (wwl[w] high, low, din) per write
WRITE_SEL_ON = (0.8e-9, 2.3e-9, 3.3e-9, 4.8e-9)              # sel[w] high over each read-back
WRITE_TSTOP = 4.9e-9                # q is sampled at the end of each read-back (1.5 ns: ss fits)
# storage held by .ic and no input moves: the currents are steady from the operating point on
# (a 2 ns run read the same current at 1 and 2 ns to 7 digits), so a short run suffices
LEAK_TSTOP = 0.2e-9


def _pwl(points: list[tuple[float, float]]) -> str:
    pts = [(0.0, points[0][1] if points[0][0] > 0 else 0.0)] + points
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


def _pulse_pts(t0: float, t1: float, v: float) -> list[tuple[float, float]]:
    return [(t0, 0.0), (t0 + RAMP, v), (t1, v), (t1 + RAMP, 0.0)]


def _storage_ic(lat_inst: dict[str, str], vdd: float, ones: set[int]) -> str:
    """.ic on every latch: the words in ones hold 1, the others 0."""
    parts = []
    for w, x in sorted(lat_inst.items(), key=lambda kv: int(kv[0])):
        v = vdd if int(w) in ones else 0.0
        parts.append(f"v({x}.qint)={v:.6g} v({x}.qint_b)={vdd - v:.6g}")
    return ".ic " + "\n+ ".join(" ".join(parts[k:k + 4]) for k in range(0, len(parts), 4))


def _sources(ports: list[str], vdd: float, sel: int | None, write: bool = False
             ) -> tuple[str, str, str, str]:
    """Input sources; -sum(v*i) over every source; sum |i| over the inputs; and the current
    each input source delivers (positive part), whose integral is the charge a CMOS driver
    would draw from its supply. sel None: every input at 0 V (leakage). write: the write
    check's stimulus on din, wwl[sel] and sel[sel] instead of the read cycles."""
    lines, pw, ii, qd = [], ["v(vpwr)*i(vvdd)"], [], []
    for p in ports:
        if p == "q":
            continue
        n = _node(p)
        src = "0"
        if sel is not None and p == f"sel[{sel}]":
            if write:
                a, b_, c_, d_ = WRITE_SEL_ON
                src = _pwl(_pulse_pts(a, b_, vdd) + _pulse_pts(c_, d_, vdd))
            else:
                src = (f"PULSE(0 {vdd:.6g} 0 {RAMP:.6g} {RAMP:.6g} "
                       f"{PERIOD / 2 - RAMP:.6g} {PERIOD:.6g})")
        elif write and sel is not None and p == f"wwl[{sel}]":
            src = _pwl([pt for t0, t1, _ in WRITE_PULSES for pt in _pulse_pts(t0, t1, vdd)])
        elif write and p == "din":
            (a0, a1, _), (b0, b1, _) = WRITE_PULSES      # din = 1 over the first write only
            src = _pwl(_pulse_pts(a0 - 0.05e-9, a1 + 0.1e-9, vdd))
        lines.append(f"V{n} {n} 0 {src}")
        pw.append(f"v({n})*i(V{n})")
        ii.append(f"abs(i(V{n}))")
        qd.append(f"max(-i(V{n}),0)")
    # continuation lines start with '+', which SPICE eats: the operator ends the previous line
    wrap = lambda terms: " +\n+ ".join(" + ".join(terms[i:i + 6]) for i in range(0, len(terms), 6))  # noqa: E731
    return "\n".join(lines), "{-(" + wrap(pw) + ")}", "{" + wrap(ii) + "}", "{" + wrap(qd) + "}"


def _xports(ports: list[str]) -> str:
    return " ".join(_node(p) for p in ports)


def measure(corner_name: str, procs: int | None = None) -> dict:
    """Delay, energy per read, standby leakage (both holds, 25 C and 125 C) and area at one corner.
    procs: ngspice processes at once (default spice.workers()); corners measured side by side
    share the workers."""
    b = _built()
    c = corner(corner_name)
    st = sta(corner_name)
    sel = st["worst_sel"]
    ports = b["extract"]["ports"]
    cells = kit.stdcell("spice")
    run_dir = OUT / f"sim_{corner_name}"
    t1 = CYCLES * PERIOD            # energy window: the whole of read cycle CYCLES
    t0 = t1 - PERIOD
    # Stop at the end of the measured cycle: q falls within it (sel falls at half cycle; the
    # fall takes 1.2 ns at ss, the half cycle is 3 ns). A missing crossing fails the .meas.
    tstop = t1
    sel_node = _node(f"sel[{sel}]")
    rs_node = b["extract"]["driver_out_nodes"][str(sel)]
    d_node = b["extract"]["latch_q_nodes"][str(sel)]
    lat = b["extract"]["latch_instances"]
    h, lo, hi = c.vdd / 2, 0.2 * c.vdd, 0.8 * c.vdd
    jobs = []
    for dname, dval in (("read1", c.vdd), ("read0", 0.0)):
        src, pw, _, qd = _sources(ports, c.vdd, sel)
        meas = [f".meas tran d_stored FIND v({d_node}) AT={t1:.6g}"]
        if dname == "read1":
            meas += [
                f".meas tran tpd_rise TRIG v({sel_node}) VAL={h:.6g} RISE={CYCLES} "
                f"TARG v(q) VAL={h:.6g} RISE={CYCLES}",
                f".meas tran tpd_fall TRIG v({sel_node}) VAL={h:.6g} FALL={CYCLES} "
                f"TARG v(q) VAL={h:.6g} FALL={CYCLES}",
                f".meas tran tpd_drv_rise TRIG v({sel_node}) VAL={h:.6g} RISE={CYCLES} "
                f"TARG v({rs_node}) VAL={h:.6g} RISE={CYCLES}",
                f".meas tran tpd_rs_rise TRIG v({rs_node}) VAL={h:.6g} RISE={CYCLES} "
                f"TARG v(q) VAL={h:.6g} RISE={CYCLES}",
                f".meas tran q_slew_rise TRIG v(q) VAL={lo:.6g} RISE={CYCLES} "
                f"TARG v(q) VAL={hi:.6g} RISE={CYCLES}"]
        body = spice.bench("static_ref_tran", cells=cells, column=b["extract"]["spice"]["logic"],
                           what="logic cells, decap fill left out",
                           ports=_xports(ports), sources=src, power_expr=pw, qin_expr=qd, cload=CLOAD,
                           sel=sel, dsel=("VDD" if dname == "read1" else "0 V"), period=PERIOD,
                           # max step 10 ps: the tt read equals a 5 ps run's to 0.14 % (delay)
                           # and 0.02 % (energy) in half the time
                           ramp=RAMP, cycle=CYCLES, tstep=1e-12, maxstep=1e-11,
                           ic=_storage_ic(lat, c.vdd, {sel} if dval else set()),
                           tstop=tstop, measures="\n".join(meas), t0=t0, t1=t1)
        expect = (("e_cycle", "tpd_rise", "tpd_fall", "tpd_drv_rise", "tpd_rs_rise", "d_stored")
                  if dname == "read1" else ("e_cycle", "d_stored"))
        # one folder per job: spice.run rewrites .spiceinit in its run_dir, racing parallel jobs
        jobs.append(spice.Job(f"tran_{dname}", body, c, run_dir / f"tran_{dname}", cell=CELL, options=SOLVER,
                              expect=expect))
    # the write path: word sel written 1 then 0 through din / wwl[sel], read back each time
    src, _, _, _ = _sources(ports, c.vdd, sel, write=True)
    (_, w1_end, _), (_, w0_end, _) = WRITE_PULSES
    wmeas = [f".meas tran q_after_w1 FIND v(q) AT={WRITE_SEL_ON[1]:.6g}",
             f".meas tran q_after_w0 FIND v(q) AT={WRITE_SEL_ON[3]:.6g}",
             f".meas tran d_after_w1 FIND v({d_node}) AT={w1_end + 0.3e-9:.6g}",
             f".meas tran d_after_w0 FIND v({d_node}) AT={w0_end + 0.3e-9:.6g}"]
    body = spice.bench("static_ref_write", cells=cells, column=b["extract"]["spice"]["logic"],
                       ports=_xports(ports), sources=src, cload=CLOAD, sel=sel,
                       ic=_storage_ic(lat, c.vdd, set()), tstep=1e-11, maxstep=2e-11,
                       tstop=WRITE_TSTOP, measures="\n".join(wmeas))
    jobs.append(spice.Job("write_check", body, c, run_dir / "write_check", cell=CELL, options=SOLVER,
                          expect=("q_after_w1", "q_after_w0", "d_after_w1", "d_after_w0")))
    holds = (("hold0", 0.0), ("hold1", c.vdd))
    src, pw, ii, _ = _sources(ports, c.vdd, None)
    for hname, hval in holds:
        for temp in LEAKAGE_TEMPS:
            body = spice.bench("static_ref_leak", cells=cells, column=b["extract"]["spice"]["logic"],
                               what="logic cells with the routed wiring", ports=_xports(ports),
                               hold=("0" if hval == 0 else "1"), sources=src, power_expr=pw,
                               iin_expr=ii, d_node=d_node, tstep=1e-11, tstop=LEAK_TSTOP,
                               ic=_storage_ic(lat, c.vdd, set(range(WORDS)) if hval else set()))
            jobs.append(spice.Job(f"leak_{hname}_{int(temp)}C", body, c,
                                  run_dir / f"leak_{hname}_{int(temp)}C", temp=temp, options=SOLVER,
                                  cell=CELL, expect=("i_vdd", "i_inputs", "p_leak", "d_held")))
    phys = b["area"]["physical_cells"]
    inst, fmeas = [], []
    for k, m in enumerate(sorted(phys)):
        inst.append(f"Vf{k} vf{k} 0 {{vdd}}\nXf{k} vf{k} 0 {m}")
        fmeas.append(f".meas tran i_{m} FIND par('-i(vf{k})') AT=1e-9")
    for temp in LEAKAGE_TEMPS:
        body = spice.bench("static_ref_fill_leak", cells=cells, instances="\n".join(inst),
                           measures="\n".join(fmeas), tstep=1e-11, tstop=1e-9)
        jobs.append(spice.Job(f"leak_fill_{int(temp)}C", body, c, run_dir / f"leak_fill_{int(temp)}C",
                              temp=temp, cell=CELL, expect=tuple(f"i_{m}" for m in phys)))
    spice.run_many(jobs, procs)
    r1, r0, rw = jobs[0].result, jobs[1].result, jobs[2].result
    # the reads kept their stored bit, and the write path writes 1 and 0 and reads them back
    lvl = lambda x: 1 if x > 0.9 * c.vdd else 0 if x < 0.1 * c.vdd else None   # noqa: E731
    checks = {"read1 d": (r1["d_stored"], 1), "read0 d": (r0["d_stored"], 0),
              "write 1 latch": (rw["d_after_w1"], 1), "write 1 read back": (rw["q_after_w1"], 1),
              "write 0 latch": (rw["d_after_w0"], 0), "write 0 read back": (rw["q_after_w0"], 0)}
    bad = [f"{k} {v:.3f} V" for k, (v, want) in checks.items() if lvl(v) != want]
    if bad:
        raise FlowError(f"word {sel}: wrong level ({', '.join(bad)})", cell=CELL, step="measure",
                        log=str(run_dir))
    leak = {}
    for hname, hval in holds:
        for temp in LEAKAGE_TEMPS:
            lg = next(j.result for j in jobs if j.name == f"leak_{hname}_{int(temp)}C")
            fl = next(j.result for j in jobs if j.name == f"leak_fill_{int(temp)}C")
            if abs(lg["d_held"] - hval) > 0.1 * c.vdd:
                raise FlowError(f"leakage bench {hname}: word {sel} holds {lg['d_held']:.3f} V",
                                cell=CELL, step="measure", log=str(run_dir))
            i_fill = sum(n * fl[f"i_{m}"] for m, n in phys.items())
            leak[f"{hname}_{int(temp)}C"] = {
                "logic_i_vdd_A": lg["i_vdd"], "logic_i_inputs_A": lg["i_inputs"],
                "logic_p_W": lg["p_leak"],
                "fill_i_vdd_A": i_fill, "fill_per_cell_A": {m: fl[f"i_{m}"] for m in phys},
                "block_i_vdd_A": lg["i_vdd"] + i_fill,
                "block_p_W": lg["p_leak"] + c.vdd * i_fill,
            }
    e_drv = r1["e_vdd_only"] + c.vdd * r1["q_inputs"]
    out = {
        "cell": CELL, "corner": c.name, "model": c.lib, "vdd_V": c.vdd, "temp_C": c.temp,
        "extraction": b["extract"]["extraction"],
        "stimulus": {"selected_word": sel, "why": "the slowest sel[i] -> q rise path in OpenSTA",
                     "start_point": f"sel[{sel}]: the input of the word's {DRIVER} select driver",
                     "period_s": PERIOD, "ramp_0_100_s": RAMP, "load_F": CLOAD,
                     "measured_cycle": CYCLES, "storage": ".ic on every latch (as colbench's .ic on q)",
                     "others": "every other sel, every wwl and din at 0 V; every other word holds 0"},
        "write_check": {"word": sel, **{k: rw[k] for k in ("d_after_w1", "q_after_w1",
                                                            "d_after_w0", "q_after_w0")}},
        "delay_sel_to_q_rise_s": r1["tpd_rise"],         # from the driver's input sel[i] (issue 12)
        "delay_sel_to_q_fall_s": r1["tpd_fall"],
        "delay_driver_rise_s": r1["tpd_drv_rise"],       # sel[i] -> rs[i] (driver output)
        "delay_drvout_to_q_rise_s": r1["tpd_rs_rise"],   # rs[i] at the driver -> q
        "q_slew_20_80_rise_s": r1.get("q_slew_rise", math.nan),
        "sta_delay_rise_s": st["rise_s"], "sta_delay_fall_s": st["fall_s"],
        "sta_vs_spice_rise": st["rise_s"] / r1["tpd_rise"] - 1.0,
        "sta_vs_spice_fall": st["fall_s"] / r1["tpd_fall"] - 1.0,
        "energy_per_read_J": r1["e_cycle"],
        "energy_per_read_vdd_only_J": r1["e_vdd_only"],
        "energy_per_read_driver_J": e_drv,
        "energy_per_read_d0_J": r0["e_cycle"],
        "leakage": leak,
        "leakage_25C_W": leak["hold0_25C"]["logic_p_W"], "leakage_125C_W": leak["hold0_125C"]["logic_p_W"],
        "leakage_hold1_25C_W": leak["hold1_25C"]["logic_p_W"],
        "leakage_hold1_125C_W": leak["hold1_125C"]["logic_p_W"],
        "leakage_block_25C_W": leak["hold0_25C"]["block_p_W"],
        "leakage_block_125C_W": leak["hold0_125C"]["block_p_W"],
        "area": b["area"],
        "notes": (
            "Storage is set by .ic on the latches, as the domino column's; write_check writes the "
            "word 1 then 0 through din and wwl and reads each back. delay_sel_to_q: from the "
            "select at the row, sel[i] = the input of the word's sg13g2_buf_4 driver, to q (5 fF); "
            "delay_drvout_to_q: from the "
            "driver's output rs[i], the point the domino columns' RS -> Q starts from. "
            "energy_per_read_J: one steady cycle (sel rises at its start, falls at half), the "
            "word holding 1 so q toggles, -sum(v*i) over every source (VDD and all 129 inputs). "
            "The ideal ramp source on sel gets back on its falling edge what it gave on the rising "
            "one, so energy_per_read_driver_J adds instead VDD x the charge the inputs drew (what "
            "a CMOS driver would take from its supply). energy_per_read_d0_J: the word holding 0. "
            "leakage_*_W (hold0) and leakage_hold1_*_W: latches, drivers and read logic with the "
            "routed wiring, every word holding 0 (1), every sel, wwl and din at 0 V; "
            "leakage_block_*_W adds the decap/filler cells ORFS put into the 100x100 um core the "
            "PDN needs (count x single-cell leakage; they touch only the ideal rails). Input "
            "sources sit at 0 V: their current (logic_i_inputs_A) is reported but adds no power."),
    }
    (OUT / f"measure_{corner_name}.json").write_text(json.dumps(out, indent=2) + "\n")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m keeperbench.static_ref", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    bp = sub.add_parser("build", help="synthesis, equivalence, ORFS, DRC, LVS, extraction")
    bp.add_argument("--keep", action="store_true", help="reuse an existing ORFS run (make decides)")
    mp = sub.add_parser("measure", help="OpenSTA and ngspice at one corner")
    mp.add_argument("--corner", default="tt", choices=sorted(LIBS))
    a = ap.parse_args(argv)
    try:
        if a.cmd == "build":
            r = build(clean=not a.keep)
            print(json.dumps({k: r[k] for k in ("routed_cells", "equivalence_proven", "drc_errors",
                                                 "lvs_match", "area", "runtime_s")}, indent=2))
            return 0 if r["drc_errors"] == 0 and r["lvs_match"] and r["equivalence_proven"] else 1
        r = measure(a.corner)
        print(json.dumps({k: v for k, v in r.items() if k not in ("area", "notes")}, indent=2))
        return 0
    except FlowError as e:
        print(str(e), file=sys.stderr)
        return 2


if __name__ == "__main__":
    raise SystemExit(main())
