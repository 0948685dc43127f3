"""NLDM Liberty characteriser on ngspice, checked against the kit's own Liberty.

What it measures, per combinational unate arc (related input -> output):
  cell_rise/cell_fall      input threshold crossing -> output threshold crossing
  rise/fall_transition     output slew between the library's lower/upper slew thresholds
  rise/fall_power          internal energy per output edge (see _power)
and per cell: input pin capacitance (charge drawn from the input source from the start of its edge
to its 50 % point / (0.5 VDD), rise and fall, nominal = mean over the table points, range =
min/max; CAP_MEASURE) and leakage power per input state (all source currents, gate leakage
included). Kit netlists run with their multi-finger devices split (split_fingers); each cell's
load index is the kit's x1 grid scaled by its drive (cell_loads). Corners are the kit Liberty
files' conditions (lib_corner: tt, ss, ff at -40 C).

Index breakpoints, table template names, thresholds and units are read from the kit Liberty of
the corner (the same file we compare with), never retyped.

Input waveform: driver-shaped, tabulated. A kit sg13g2_inv_1 chain with fanout-of-4 loads of kit
inverter inputs is simulated once per corner (benches/char_shape.spice); the output of its third
stage is tabulated as crossing times of fixed fractions of the swing, normalised to its own
lower-upper slew, and scaled to each target slew as a PWL source. Why: a kit cell in a real design
is driven by another kit cell, whose edge has a curved start and a long tail; a linear ramp of the
same 20-80 % slew reaches the 50 % point with a different shape and measures 2-7 % fast (KIT-NOTES).
A tabulated shape keeps the target slew exact at every table point (a sized driver chain would need
a search per point and would only approximate it) and costs one extra simulation per corner.
The tabulated source is ideal (no driver output resistance), so the DUT's Miller kick-back does not
bend its input; the comparison below shows what that costs.

Each table point is one ngspice process (benches/char_arc.spice) holding both input edges; decks
run in parallel through keeperbench.spice.run_many.

CLI:  python -m keeperbench.characterise compare --corner tt
      python -m keeperbench.characterise lib --corner tt --out build/characterise/kitcells_tt.lib
"""
from __future__ import annotations

import argparse
import itertools
import json
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from keeperbench import BUILD, kit, liberty, spice
from keeperbench.corners import Corner, corner as get_corner
from keeperbench.errors import FlowError

OUT = BUILD / "characterise"

# Fractions of the swing whose crossing times define the tabulated driver shape.
_LEVELS = (0.002, 0.005, 0.01, 0.02, 0.03, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45,
           0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.925, 0.95, 0.97, 0.98, 0.99, 0.995, 0.998)

# Settling allowance after an edge: SETTLE_R * (load / drive + SETTLE_C) * SETTLE_N. SETTLE_R is a
# generous output resistance for a x1 cell at the slow corner (kit inv_1 at tt is about 4 kohm);
# every deck checks that the output did settle (else FlowError), so this is a speed knob only.
SETTLE_R = 20e3
# Driver shape: each inverter of the shape chain drives SHAPE_FANOUT times the kit Liberty's
# sg13g2_inv_1 input capacitance as a lumped capacitor. Lumped, not real gates: with gates as the
# load, the load inverters' Miller kick puts a shelf at 65-70 % of the edge (measured: 3.8 % mean
# cell_fall error on inv_1 at tt against 1.2 % with the lumped load).
SHAPE_FANOUT = 4
# Input capacitance: charge the input source delivers from the start of its edge to the input's
# 50 % point / (0.5 VDD) ("chalf"), per table point; the pin's rise/fall capacitance is the mean
# over the table, its range the min and max. Found from the kit's numbers (README): this window
# reproduces the kit's min, mean and max together within one factor per cell, where the whole
# edge ("cin", a state function: the same at every point, 22-28 % high) and the 20-80 % window
# ("ciw", range twice too wide) do not.
CAP_MEASURE = "chalf"


def TMAX_FN(slew: float, load: float, tstop: float, drive: float = 1.0) -> float:
    """ngspice step limit of an arc deck: a twentieth of the faster of the two edges (the input
    slew, or the output's, estimated as 2 * SETTLE_R / 5 / drive * load), capped by a limit that
    follows the load per unit drive. The limit holds over the whole window, so a fast input into
    a large load (an x8 cell at 2.4 pF) must not set it: with the input slew alone such a deck ran
    6 minutes. Measured against a limit 2-2.5x tighter on inv_1 and nor2_1 (all 49 points, tt):
    delay and transition tables move <= 0.4 % (mean <= 0.03 %), power <= 0.4 %. A limit 4-10x
    looser moved transitions up to 5 %."""
    per = load / drive
    t_out = 2 * SETTLE_R / 5 * per
    return max(0.2e-12, min(max(slew, t_out) / 20, 5e-12 + TMAX_LOAD * per * 1e3 / 40))


# Scale of the load-following part of TMAX_FN's cap: 3 against 1 makes the large-load decks of the
# x8 cells 2-3x faster. On inv_1, inv_4 and buf_4 (every point, tt) delays and transitions move
# <= 0.15 %, internal power <= 1.8 % (at the largest load, where it is 1 % of 0.5 C_L VDD^2). The
# light-load cap (5 ps) is kept: scaled as well, it moved light-load transitions up to 3.4 %.
TMAX_LOAD = 3.0
# Each job gets its own folder: spice.run rewrites .spiceinit in the job's folder, so jobs
# sharing a folder race on that file (an empty .spiceinit loses the model path).
SETTLE_C = 10e-15
# Time constants of the (generous) SETTLE_R allowed after each edge. 4 instead of 10 saves a third
# of the CPU and leaves the kit comparison of inv_1/buf_4 as it was (<= 0.03 %), but moves our
# two- and three-input cells' tables (nor2_1 cell_rise 0.43 %, nand3_1 rise_power 1.4 % at ss):
# their stack nodes are not settled when the second edge comes. Kept at 10.
SETTLE_N = 10
SETTLED_TOL = 0.01          # output within 1 % of the rail at the end of each window

# The kit cells `compare` runs by default, with the functions we give the characteriser.
KIT_PROOF = {
    "sg13g2_inv_1": {"Y": "!A"},
    "sg13g2_inv_2": {"Y": "!A"},
    "sg13g2_inv_4": {"Y": "!A"},
    "sg13g2_buf_1": {"X": "A"},
    "sg13g2_buf_2": {"X": "A"},
    "sg13g2_buf_4": {"X": "A"},
    "sg13g2_nand2_1": {"Y": "!(A&B)"},
    "sg13g2_nor2_1": {"Y": "!(A|B)"},
}

TIMING_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_KINDS = ("rise_power", "fall_power")


# ------------------------------------------------------------------ boolean functions

def parse_function(expr: str):
    """Liberty boolean function -> callable(dict pin->0/1) -> 0/1, and the set of pin names.
    Operators: ! and postfix ' (not), * & and juxtaposition (and), + | (or), ^ (xor), 0/1."""
    toks = re.findall(r"[A-Za-z_][\w\[\]]*|[01]|[!'*&+|^()]", expr)
    if "".join(toks) != re.sub(r"\s+", "", expr):
        raise FlowError(f"cannot read function '{expr}'", step="characterise")
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def p_or():
        f = p_xor()
        while peek() in ("+", "|"):
            take()
            a, b = f, p_xor()
            f = (lambda a, b: lambda e: a(e) | b(e))(a, b)
        return f

    def p_xor():
        f = p_and()
        while peek() == "^":
            take()
            a, b = f, p_and()
            f = (lambda a, b: lambda e: a(e) ^ b(e))(a, b)
        return f

    def p_and():
        f = p_not()
        while peek() in ("*", "&") or (peek() is not None and peek() not in ("+", "|", "^", ")")):
            if peek() in ("*", "&"):
                take()
            a, b = f, p_not()
            f = (lambda a, b: lambda e: a(e) & b(e))(a, b)
        return f

    def p_not():
        if peek() == "!":
            take()
            a = p_not()
            return lambda e: 1 - a(e)
        f = p_atom()
        while peek() == "'":
            take()
            f = (lambda a: lambda e: 1 - a(e))(f)
        return f

    def p_atom():
        t = take() if peek() is not None else None
        if t == "(":
            f = p_or()
            if take() != ")":
                raise FlowError(f"unbalanced parenthesis in '{expr}'", step="characterise")
            return f
        if t in ("0", "1"):
            v = int(t)
            return lambda e: v
        if t is None or not re.match(r"[A-Za-z_]", t):
            raise FlowError(f"cannot read function '{expr}' at '{t}'", step="characterise")
        return lambda e: e[t]

    f = p_or()
    if pos != len(toks):
        raise FlowError(f"trailing text in function '{expr}'", step="characterise")
    names = {t for t in toks if re.match(r"[A-Za-z_]", t)}
    return f, names


# ------------------------------------------------------------------ library context from the kit

@dataclass(frozen=True)
class LibContext:
    """What we read from the kit Liberty of a corner: thresholds (fractions), templates, units."""
    source: str
    thr: dict                      # input_rise, input_fall, output_rise, output_fall, slew_lower_rise, ...
    delay_template: str
    power_template: str
    slews: tuple                   # ns (time_unit 1ns)
    loads: tuple                   # pF (capacitive_load_unit 1,pf)
    delay_vars: tuple
    power_vars: tuple
    header: tuple                  # (attr, value) pairs copied verbatim into our writer's header
    complex_header: tuple
    max_transition: float = 0.0    # the kit's default_max_transition (ns): the slew grid's last point
    min_capacitance: float = 0.0   # the kit's output min_capacitance (pF): the load grid's first point


_UNITS_EXPECTED = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}


_KIT_VIEWS = {"tt": "lib_tt", "ss": "lib_ss", "ff": "lib_ff"}


def _kit_lib(corner: Corner | str) -> Path:
    name = corner if isinstance(corner, str) else corner.name
    view = _KIT_VIEWS.get(name)
    if view is None:
        raise FlowError(f"no kit Liberty matches corner '{name}' (one of {', '.join(_KIT_VIEWS)})",
                        step="characterise")
    return kit.stdcell(view)


@lru_cache(maxsize=None)
def lib_corner(name: str) -> Corner:
    """The Liberty corner: the study's corner (model section, supply) at the kit Liberty's
    nom_temperature. The supply must equal the kit file's nom_voltage. For ff that is -40 C (the
    kit's fast file), not the study's hot noise corner: hold is signed off fast and cold."""
    base = get_corner(name)
    path = _kit_lib(name)
    a = liberty.read(str(path)).attrs
    v, t = float(a["nom_voltage"]), float(a["nom_temperature"])
    if abs(v - base.vdd) > 1e-9:
        raise FlowError(f"{path}: nom_voltage {v} V, corner {name} is {base.vdd} V", step="characterise")
    return Corner(base.name, base.lib, v, t)


def _corner(corner: Corner | str) -> Corner:
    return lib_corner(corner) if isinstance(corner, str) else corner


@lru_cache(maxsize=None)
def lib_context(corner_name: str) -> LibContext:
    path = _kit_lib(corner_name)
    L = liberty.read(str(path))
    a = L.attrs
    for k, v in _UNITS_EXPECTED.items():
        if a.get(k) != v:
            raise FlowError(f"{path}: {k} is {a.get(k)!r}, the characteriser writes {v}", step="characterise")
    cap = L.cx("capacitive_load_unit")
    if not cap or [x.strip() for x in cap] != ["1", "pf"]:
        raise FlowError(f"{path}: capacitive_load_unit {cap}, expected (1,pf)", step="characterise")
    if float(a.get("slew_derate_from_library", "1")) != 1.0:
        raise FlowError(f"{path}: slew_derate_from_library != 1 is not supported", step="characterise")
    thr = {}
    for d in ("rise", "fall"):
        thr[f"input_{d}"] = float(a[f"input_threshold_pct_{d}"]) / 100
        thr[f"output_{d}"] = float(a[f"output_threshold_pct_{d}"]) / 100
        thr[f"slew_lower_{d}"] = float(a[f"slew_lower_threshold_pct_{d}"]) / 100
        thr[f"slew_upper_{d}"] = float(a[f"slew_upper_threshold_pct_{d}"]) / 100
    # the template the kit's combinational delay tables use (the one on sg13g2_inv_1's cell_rise)
    inv = L.one("cell", "sg13g2_inv_1")
    t = inv.one("pin", "Y").sub("timing")[0]
    dname = t.one("cell_rise").name
    pname = inv.one("pin", "Y").sub("internal_power")[0].one("rise_power").name
    dt = L.one("lu_table_template", dname)
    pt = L.one("power_lut_template", pname)
    slews = tuple(liberty.floats(dt.cx("index_1")[0]))
    loads = tuple(liberty.floats(dt.cx("index_2")[0]))
    if (tuple(liberty.floats(pt.cx("index_1")[0])) != slews
            or tuple(liberty.floats(pt.cx("index_2")[0])) != loads):
        raise FlowError(f"{path}: power and delay templates have different indices", step="characterise")
    if (dt.attrs.get("variable_1"), dt.attrs.get("variable_2")) != ("input_net_transition",
                                                                    "total_output_net_capacitance"):
        raise FlowError(f"{path}: template {dname} is not (input_net_transition, total_output_net_capacitance)",
                        step="characterise")
    keep = ("delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
            "pulling_resistance_unit", "slew_derate_from_library",
            "input_threshold_pct_fall", "input_threshold_pct_rise",
            "output_threshold_pct_fall", "output_threshold_pct_rise",
            "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
            "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise")
    quoted = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
    header = tuple((k, f'"{a[k]}"' if k in quoted else a[k]) for k in keep if k in a)
    mt = float(a["default_max_transition"])
    if abs(mt - slews[-1]) > 1e-9:
        raise FlowError(f"{path}: default_max_transition {mt} is not the last slew point {slews[-1]}",
                        step="characterise")
    mc = float(inv.one("pin", "Y").attrs.get("min_capacitance", loads[0]))
    return LibContext(str(path), thr, dname, pname, slews, loads,
                      (("variable_1", dt.attrs["variable_1"]), ("variable_2", dt.attrs["variable_2"])),
                      (("variable_1", pt.attrs["variable_1"]), ("variable_2", pt.attrs["variable_2"])),
                      header, (("capacitive_load_unit", "1, pf"),), mt, mc)


def cell_loads(ctx: LibContext, drive: float) -> tuple:
    """The load index of a cell of drive strength `drive` (x1 = 1): as the kit's files scale it,
    every point but the first (the minimum load) times the drive (sg13g2_inv_4 has 0.001, 0.0936,
    ..., 1.2 where the x1 template has 0.001, 0.0234, ..., 0.3)."""
    return (ctx.loads[0],) + tuple(round(x * drive, 9) for x in ctx.loads[1:])


# ------------------------------------------------------------------ cells

@dataclass
class CellSpec:
    name: str                      # subcircuit name
    spice: Path                    # file that defines it (included by absolute path)
    pins: tuple[str, ...]          # subcircuit port order
    functions: dict[str, str]      # output pin -> Liberty boolean expression
    vdd: str = "VDD"
    vss: str = "VSS"
    drive: float = 1.0             # load index scale (cell_loads): x2 cells 2, x4 cells 4 ...

    @property
    def outputs(self) -> tuple[str, ...]:
        return tuple(sorted(self.functions))

    @property
    def inputs(self) -> tuple[str, ...]:
        return tuple(p for p in self.pins if p not in self.functions and p not in (self.vdd, self.vss))

    def check(self):
        for p in (self.vdd, self.vss, *self.functions):
            if p not in self.pins:
                raise FlowError(f"pin {p} is not a port of {self.name} ({' '.join(self.pins)})",
                                cell=self.name, step="characterise")
        for out, expr in self.functions.items():
            _, names = parse_function(expr)
            bad = names - set(self.inputs)
            if bad:
                raise FlowError(f"function of {out} uses {', '.join(sorted(bad))}, not inputs of the cell",
                                cell=self.name, step="characterise")


def subckt_pins(spice_file: Path, name: str) -> tuple[str, ...]:
    text = Path(spice_file).read_text()
    m = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise FlowError(f"subcircuit {name} not found in {spice_file}", cell=name, step="characterise")
    return tuple(t for t in m.group(1).split() if "=" not in t)


def split_fingers(netlist: str) -> str:
    """Each ng=N device line as N parallel one-finger devices (ng=1 m=N, w and ad/as/pd/ps per
    finger). Why: the installed PSP (OSDI) gives a two-finger device 11 % less gate capacitance
    than two one-finger devices of the same total width (AC at Vg 0.6 V: 2.39 against 2.68 fF for
    w=1.48u ng=2), while drive current is unchanged; the kit's Liberty scales input capacitance
    with width (sg13g2_inv_2 / inv_1 = 1.98), as a layout extraction with one device per finger
    does. Only whole-device lines with an explicit ng change."""
    out = []
    for ln in netlist.splitlines():
        f = ln.split()
        kv = dict(t.split("=", 1) for t in f if "=" in t)
        ng = int(float(kv.get("ng", "1"))) if f and f[0][:1].upper() in "XM" else 1
        if ng <= 1:
            out.append(ln)
            continue
        for k in ("w", "ad", "as", "pd", "ps"):
            if k in kv:
                kv[k] = f"{_si(kv[k]) / ng:.6g}"
        kv["ng"] = "1"
        kv["m"] = str(ng * int(float(kv.get("m", "1"))))
        out.append(" ".join([t for t in f if "=" not in t] + [f"{k}={v}" for k, v in kv.items()]))
    return "\n".join(out) + "\n"


_SI = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}


def _si(v: str) -> float:
    m = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([a-zA-Z]?)", v)
    if not m or m.group(2).lower() not in _SI:
        raise FlowError(f"cannot read the value '{v}'", step="characterise")
    return float(m.group(1)) * _SI[m.group(2).lower()]


def kit_cell(name: str, functions: dict[str, str] | None = None) -> CellSpec:
    """A kit standard cell from libs.ref/sg13g2_stdcell/spice (read in place; its subcircuit,
    fingers split by split_fingers, goes to build/characterise/kitnets/NAME.spice). Its function
    comes from the caller, else from the kit's typical Liberty; its drive (load index scale) from
    the kit's own load index of that cell."""
    f = kit.stdcell("spice")
    text = f.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise FlowError(f"subcircuit {name} not found in {f}", cell=name, step="characterise")
    L = liberty.read(str(_kit_lib("tt")))
    try:
        kc = L.one("cell", name)
    except Exception:
        raise FlowError(f"{name} is not in {_kit_lib('tt')}", cell=name, step="characterise") from None
    funcs = functions or KIT_PROOF.get(name) or {p.name: p.attrs["function"].strip('"')
                                                   for p in kc.sub("pin") if "function" in p.attrs}
    if not funcs:
        raise FlowError(f"give the function of {name}", cell=name, step="characterise")
    out = OUT / "kitnets" / f"{name}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    body = f"* {name} from {f.name}, fingers split (characterise.split_fingers)\n" + split_fingers(m.group(0))
    if not out.exists() or out.read_text() != body:
        tmp = out.with_name(f".{out.name}.{os.getpid()}.tmp")
        tmp.write_text(body)
        os.replace(tmp, out)
    i2 = next(liberty.table(g)[1] for p in kc.sub("pin") for t in p.sub("timing") for g in t.sub("cell_rise"))
    ctx = lib_context("tt")
    drive = round(i2[-1] / ctx.loads[-1], 6)
    spec = CellSpec(name, out, subckt_pins(out, name), dict(funcs), drive=drive)
    spec.check()
    return spec


@dataclass(frozen=True)
class Arc:
    related: str
    out: str
    sense: str                     # positive_unate / negative_unate
    side: tuple                    # ((pin, 0/1), ...) sensitising values of the other inputs


def arcs(cell: CellSpec) -> list[Arc]:
    out = []
    for o in cell.outputs:
        f, names = parse_function(cell.functions[o])
        for pin in cell.inputs:
            if pin not in names:
                continue
            others = [p for p in cell.inputs if p != pin]
            senses, first = set(), None
            for vals in itertools.product((0, 1), repeat=len(others)):
                env = dict(zip(others, vals))
                lo, hi = f({**env, pin: 0}), f({**env, pin: 1})
                if lo != hi:
                    senses.add("positive_unate" if hi else "negative_unate")
                    if first is None:
                        first = tuple(sorted(env.items()))
            if not senses:
                continue
            if len(senses) > 1:
                raise FlowError(f"arc {pin}->{o} is non-unate; only unate arcs are characterised",
                                cell=cell.name, step="characterise")
            out.append(Arc(pin, o, senses.pop(), first))
    return out


# ------------------------------------------------------------------ driver shape

@dataclass(frozen=True)
class Shape:
    """Normalised edge: tau[k] is the time (in units of the lower-upper slew, zero at the first
    point) at which the edge has completed fraction lev[k] of its swing."""
    lev: tuple
    tau_rise: tuple
    tau_fall: tuple

    def pwl(self, rising: bool, t0: float, slew: float, vdd: float) -> tuple[list[tuple[float, float]], float]:
        tau = self.tau_rise if rising else self.tau_fall
        pts = []
        for l, t in zip(self.lev, tau):
            v = l * vdd if rising else (1 - l) * vdd
            pts.append((t0 + t * slew, v))
        return pts, tau[-1] * slew


def _fmt_t(t: float) -> str:
    return f"{t:.9g}"


def _shape_job(corner: Corner, run_dir: Path) -> spice.Job:
    inc = kit.stdcell("spice")
    # stage 1 is driven by a fast linear ramp; stages 2 and 3 see real kit edges; stage 3 output
    # ("out") is tabulated. Each stage drives three more kit inverters beside the next stage (FO4).
    lines = []
    prev = "in"
    cload = SHAPE_FANOUT * _kit_inv_cap(corner)
    for s in (1, 2, 3, 4):
        node = "out" if s == 3 else f"n{s}"
        lines.append(f"X{s} {node} {prev} vdd vss sg13g2_inv_1")
        lines.append(f"C{s} {node} 0 {cload:.6g}")
        prev = node
    t_r, t_f = 1e-9, 4e-9
    ramp = f"0 0 {_fmt_t(t_r)} 0 {_fmt_t(t_r + 20e-12)} {corner.vdd} {_fmt_t(t_f)} {corner.vdd} {_fmt_t(t_f + 20e-12)} 0"
    meas = []
    # input rises at t_r -> out (3 inversions) falls; input falls at t_f -> out rises
    for k, l in enumerate(_LEVELS):
        meas.append(f".meas tran f{k} when v(out)={(1 - l) * corner.vdd:.9g} fall=1")
        meas.append(f".meas tran r{k} when v(out)={l * corner.vdd:.9g} rise=1 td={_fmt_t(t_f)}")
    body = spice.bench("char_shape", stdcell=inc, vdd=corner.vdd, ramp=ramp, chain="\n".join(lines),
                       tstep="0.1p", tstop="8n", tmax="0.5p", measures="\n".join(meas))
    names = tuple(f"{d}{k}" for k in range(len(_LEVELS)) for d in "rf")
    return spice.Job("shape", body, corner, run_dir, cell="sg13g2_inv_1", expect=names)


def _kit_inv_cap(corner: Corner) -> float:
    L = liberty.read(str(_kit_lib(corner)))
    return float(L.one("cell", "sg13g2_inv_1").one("pin", "A").attrs["capacitance"]) * 1e-12


def driver_shape(corner: Corner, run_dir: Path, ctx: LibContext) -> Shape:
    res = spice.run(_shape_job(corner, run_dir / "shape"))
    lev = _LEVELS
    out = {}
    for d in ("rise", "fall"):
        t = [res[f"{d[0]}{k}"] for k in range(len(lev))]
        if any(b <= a for a, b in zip(t, t[1:])):
            raise FlowError("driver-shape crossings are not monotonic", step="characterise")
        lo, hi = ctx.thr[f"slew_lower_{d}"], ctx.thr[f"slew_upper_{d}"]
        # fraction of swing completed at the lower/upper slew thresholds
        a, b = (lo, hi) if d == "rise" else (1 - hi, 1 - lo)
        ta, tb = _interp(lev, t, a), _interp(lev, t, b)
        out[d] = [(x - ta) / (tb - ta) for x in t]
    # extend to the full swing with the slope of the last segment at each end
    lv = list(lev)
    full_lev = [0.0] + lv + [1.0]
    res2 = {}
    for d, tau in out.items():
        t0 = tau[0] - (tau[1] - tau[0]) * lv[0] / (lv[1] - lv[0])
        t1 = tau[-1] + (tau[-1] - tau[-2]) * (1 - lv[-1]) / (lv[-1] - lv[-2])
        full = [t0] + tau + [t1]
        res2[d] = tuple(round(x - t0, 9) for x in full)
    return Shape(tuple(full_lev), res2["rise"], res2["fall"])


def _interp(xs, ys, x):
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise FlowError(f"value {x} outside the tabulated range", step="characterise")


# ------------------------------------------------------------------ one table point

def _arc_job(cell: CellSpec, arc: Arc, corner: Corner, ctx: LibContext, shape: Shape,
             slew_ns: float, load_pf: float, run_dir: Path, name: str) -> tuple[spice.Job, dict]:
    vdd = corner.vdd
    slew = slew_ns * 1e-9
    load = load_pf * 1e-12
    settle = SETTLE_N * SETTLE_R * (load / cell.drive + SETTLE_C) + 0.5e-9
    t1 = 0.2e-9
    p1, dur = shape.pwl(True, t1, slew, vdd)
    t2 = t1 + dur + settle
    p2, _ = shape.pwl(False, t2, slew, vdd)
    tstop = t2 + dur + settle
    pts = [(0.0, 0.0)] + p1 + p2
    pwl = " ".join(f"{_fmt_t(t)} {v:.9g}" for t, v in pts)
    src = [f"Vin_{arc.related} in_{arc.related} 0 PWL({pwl})"]
    nodes = {arc.related: f"in_{arc.related}", cell.vdd: "vdd", cell.vss: "vss"}
    for p, v in arc.side:
        src.append(f"Vin_{p} in_{p} 0 {vdd if v else 0}")
        nodes[p] = f"in_{p}"
    for o in cell.outputs:
        nodes[o] = o.lower() if o == arc.out else f"nc_{o.lower()}"
    out = arc.out.lower()
    ports = " ".join(nodes.get(p, f"nc_{p.lower()}") for p in cell.pins)
    inn = f"in_{arc.related}"
    # edge 1: input rises; edge 2: input falls
    o1 = "rise" if arc.sense == "positive_unate" else "fall"
    o2 = "fall" if o1 == "rise" else "rise"
    th = ctx.thr
    m = []

    def edge(k, td, ind, outd, tend):
        ith = th[f"input_{ind}"] * vdd
        oth = th[f"output_{outd}"] * vdd
        lo, hi = th[f"slew_lower_{outd}"] * vdd, th[f"slew_upper_{outd}"] * vdd
        ilo, ihi = th[f"slew_lower_{ind}"] * vdd, th[f"slew_upper_{ind}"] * vdd
        tdx = _fmt_t(td)
        m.append(f".meas tran tin{k} when v({inn})={ith:.9g} {ind}=1 td={tdx}")
        m.append(f".meas tran tout{k} when v({out})={oth:.9g} {outd}=1 td={tdx}")
        if outd == "rise":
            m.append(f".meas tran tr{k} trig v({out}) val={lo:.9g} rise=1 td={tdx} targ v({out}) val={hi:.9g} rise=1 td={tdx}")
        else:
            m.append(f".meas tran tr{k} trig v({out}) val={hi:.9g} fall=1 td={tdx} targ v({out}) val={lo:.9g} fall=1 td={tdx}")
        if ind == "rise":
            m.append(f".meas tran sin{k} trig v({inn}) val={ilo:.9g} rise=1 td={tdx} targ v({inn}) val={ihi:.9g} rise=1 td={tdx}")
        else:
            m.append(f".meas tran sin{k} trig v({inn}) val={ihi:.9g} fall=1 td={tdx} targ v({inn}) val={ilo:.9g} fall=1 td={tdx}")
        a, b = _fmt_t(td), _fmt_t(tend)
        m.append(f".meas tran qdd{k} integ i(vdd) from={a} to={b}")
        m.append(f".meas tran qss{k} integ i(vss) from={a} to={b}")
        m.append(f".meas tran qin{k} integ i(vin_{arc.related.lower()}) from={a} to={_fmt_t(td + dur)}")
        # pin charge while the input crosses its slew thresholds
        fl, fh = (th[f"slew_lower_{ind}"], th[f"slew_upper_{ind}"]) if ind == "rise" else \
            (1 - th[f"slew_upper_{ind}"], 1 - th[f"slew_lower_{ind}"])
        tau = shape.tau_rise if ind == "rise" else shape.tau_fall
        ta, tb = td + _interp(shape.lev, tau, fl) * slew, td + _interp(shape.lev, tau, fh) * slew
        m.append(f".meas tran qiw{k} integ i(vin_{arc.related.lower()}) from={_fmt_t(ta)} to={_fmt_t(tb)}")
        # pin charge from the start of the edge to the input's 50 % point (the kit's measure)
        th50 = td + _interp(shape.lev, tau, 0.5) * slew
        m.append(f".meas tran qh{k} integ i(vin_{arc.related.lower()}) from={tdx} to={_fmt_t(th50)}")
        # leakage just before the edge and at the end of the window (static state)
        m.append(f".meas tran idd_b{k} find i(vdd) at={_fmt_t(td - 1e-12)}")
        bf = _fmt_t(tend - 1e-12)
        m.append(f".meas tran idd_a{k} find i(vdd) at={bf}")
        m.append(f".meas tran iss_b{k} find i(vss) at={_fmt_t(td - 1e-12)}")
        m.append(f".meas tran iss_a{k} find i(vss) at={bf}")
        m.append(f".meas tran vend{k} find v({out}) at={bf}")

    edge(1, t1, "rise", o1, t2)
    edge(2, t2, "fall", o2, tstop)
    tmax = TMAX_FN(slew, load, tstop, cell.drive)
    body = spice.bench("char_arc", stdcell=kit_or_file(cell), vdd=vdd, sources="\n".join(src),
                       ports=ports, cell=cell.name, related=arc.related, out=out, slew_ns=slew_ns,
                       load_pf=f"{load_pf:.9g}", reltol="1e-4", tstep="1p", tstop=_fmt_t(tstop),
                       tmax=_fmt_t(tmax), measures="\n".join(m))
    expect = tuple(f"{n}{k}" for k in (1, 2) for n in ("tin", "tout", "tr", "sin", "qdd", "qss", "qin", "qiw", "qh",
                                                        "idd_b", "idd_a", "iss_b", "iss_a", "vend"))
    fw = th["slew_upper_rise"] - th["slew_lower_rise"]
    if abs(fw - (th["slew_upper_fall"] - th["slew_lower_fall"])) > 1e-12:
        raise FlowError("rise and fall slew thresholds span different fractions", step="characterise")
    meta = {"fw": fw, "o1": o1, "o2": o2, "t1": t1, "t2": t2, "tstop": tstop, "load": load, "slew": slew}
    return spice.Job(name, body, corner, run_dir, cell=cell.name, expect=expect), meta


def kit_or_file(cell: CellSpec) -> str:
    return str(Path(cell.spice).resolve())


def _point(res: dict, meta: dict, corner: Corner, cell: str, job: str) -> dict:
    """Reduce one deck's measurements to the table entries of its two output edges."""
    vdd = corner.vdd
    load = meta["load"]
    outp = {}
    for k, od, t_start, t_end in ((1, meta["o1"], meta["t1"], meta["t2"]),
                                  (2, meta["o2"], meta["t2"], meta["tstop"])):
        want = vdd if od == "rise" else 0.0
        if abs(res[f"vend{k}"] - want) > SETTLED_TOL * vdd:
            raise FlowError(f"{job}: output did not settle ({res[f'vend{k}']:.4g} V at window end); "
                            f"raise SETTLE_R", cell=cell, step="characterise")
        sin = res[f"sin{k}"]
        if abs(sin - meta["slew"]) > 0.01 * meta["slew"] + 0.2e-12:
            raise FlowError(f"{job}: input slew {sin:.4g} s, wanted {meta['slew']:.4g} s",
                            cell=cell, step="characterise")
        delay = res[f"tout{k}"] - res[f"tin{k}"]
        trans = res[f"tr{k}"]
        # supply charge delivered (source current is negative when delivering), less leakage:
        # the before-state leakage until the output's threshold crossing, the after-state after it
        tx = res[f"tout{k}"]
        qdd = -res[f"qdd{k}"] - (-res[f"idd_b{k}"]) * (tx - t_start) - (-res[f"idd_a{k}"]) * (t_end - tx)
        qss = res[f"qss{k}"] - res[f"iss_b{k}"] * (tx - t_start) - res[f"iss_a{k}"] * (t_end - tx)
        sgn = -1 if k == 1 else 1          # source current is negative while it charges the pin
        qin = sgn * res[f"qin{k}"] / vdd
        qiw = sgn * res[f"qiw{k}"] / (vdd * meta["fw"])
        chalf = sgn * res[f"qh{k}"] / (0.5 * vdd)
        outp[od] = {"delay": delay, "trans": trans, "e_vdd": qdd * vdd, "e_vss": qss * vdd,
                    "cin": qin, "ciw": qiw, "chalf": chalf, "in_edge": "rise" if k == 1 else "fall"}
    return outp


def _power(p: dict, od: str, vdd: float, load: float) -> float:
    """Internal energy of one output edge, in pJ (Liberty: capacitive_load_unit x voltage_unit^2):
    the mean of the energy VDD delivers and the energy VSS takes during the edge, less the
    0.5*C_L*VDD^2 the tools book as the load's switching energy. The mean of the two rails splits
    the cell's own node charging evenly between the rising and the falling edge, which is how the
    kit's tables are split (ours rise+fall matched the kit's sum with a VDD-only convention, but
    the VDD-only split put the whole internal-node energy on the rising edge)."""
    return ((p["e_vdd"] + p["e_vss"]) / 2 - 0.5 * load * vdd * vdd) * 1e12


# ------------------------------------------------------------------ leakage

def _leak_job(cell: CellSpec, corner: Corner, run_dir: Path) -> tuple[spice.Job, list]:
    vdd = corner.vdd
    inst, meas, states = [], [], []
    for n, vals in enumerate(itertools.product((0, 1), repeat=len(cell.inputs))):
        st = dict(zip(cell.inputs, vals))
        states.append(st)
        nodes = {cell.vdd: f"vdd{n}", cell.vss: "0"}
        inst.append(f"Vdd{n} vdd{n} 0 {vdd}")
        srcs = [f"vdd{n}"]
        for p, v in st.items():
            inst.append(f"Vi{n}_{p} i{n}_{p} 0 {vdd if v else 0}")
            nodes[p] = f"i{n}_{p}"
            if v:
                srcs.append(f"vi{n}_{p.lower()}")
        for o in cell.outputs:
            nodes[o] = f"o{n}_{o}"
        inst.append(f"X{n} " + " ".join(nodes[p] for p in cell.pins) + f" {cell.name}")
        # power delivered = -sum(V * I) over every source at VDD (sources at 0 V deliver none)
        for s in srcs:
            meas.append(f".meas tran i_{n}_{s} find i({s}) at=1.5n")
    body = spice.bench("char_leak", stdcell=kit_or_file(cell), cell=cell.name,
                       instances="\n".join(inst), measures="\n".join(meas))
    keys = []
    for n, st in enumerate(states):
        ks = [f"i_{n}_vdd{n}"] + [f"i_{n}_vi{n}_{p.lower()}" for p, v in st.items() if v]
        keys.append((st, ks))
    expect = tuple(k for _, ks in keys for k in ks)
    return spice.Job("leak", body, corner, run_dir, cell=cell.name, expect=expect), keys


def _when(st: dict) -> str:
    return "&".join(p if v else f"!{p}" for p, v in sorted(st.items()))


# ------------------------------------------------------------------ the characteriser

@dataclass
class CellResult:
    cell: CellSpec
    tables: dict = field(default_factory=dict)       # (related, out, kind) -> (i1, i2, rows)
    senses: dict = field(default_factory=dict)       # (related, out) -> sense
    cap: dict = field(default_factory=dict)          # pin -> {rise, fall, rise_range, fall_range, capacitance}
    leakage: list = field(default_factory=list)      # [(when, pW)]


def characterise(cells: list[CellSpec], corner: Corner | str, run_dir: Path | None = None,
                 slew_idx: list[int] | None = None, load_idx: list[int] | None = None,
                 points: dict | None = None, procs: int | None = None) -> list[CellResult]:
    """Characterise cells at a corner. slew_idx/load_idx select kit breakpoints (default all);
    points = {cell name: (slew_idx, load_idx)} overrides per cell (reduced runs in tests)."""
    c = _corner(corner)
    ctx = lib_context(c.name)
    run_dir = Path(run_dir or OUT / f"runs_{c.name}")
    shape = driver_shape(c, run_dir, ctx)
    jobs, plan = [], []
    for cell in cells:
        cell.check()
        si, li = (points or {}).get(cell.name, (slew_idx, load_idx))
        si = list(range(len(ctx.slews))) if si is None else list(si)
        li = list(range(len(ctx.loads))) if li is None else list(li)
        loads = cell_loads(ctx, cell.drive)
        for arc in arcs(cell):
            for i in si:
                for j in li:
                    name = f"{cell.name}_{arc.related}_{arc.out}_s{i}_l{j}"
                    job, meta = _arc_job(cell, arc, c, ctx, shape, ctx.slews[i], loads[j],
                                         run_dir / cell.name / name, name)
                    jobs.append(job)
                    plan.append(("arc", cell, arc, i, j, meta))
        job, keys = _leak_job(cell, c, run_dir / cell.name / "leak")
        jobs.append(job)
        plan.append(("leak", cell, None, keys, None, None))
    results = spice.run_many(jobs, procs)
    out: dict[str, CellResult] = {cell.name: CellResult(cell) for cell in cells}
    acc: dict = {}
    capacc: dict = {}
    for (kind, cell, arc, i, j, meta), job, res in zip(plan, jobs, results):
        r = out[cell.name]
        if kind == "leak":
            for st, ks in i:
                p = -sum(res[k] for k in ks) * c.vdd * 1e12       # W -> pW
                r.leakage.append((_when(st), p))
            continue
        r.senses[(arc.related, arc.out)] = arc.sense
        pt = _point(res, meta, c, cell.name, job.name)
        for od, p in pt.items():
            acc[(cell.name, arc.related, arc.out, f"cell_{od}", i, j)] = p["delay"] * 1e9
            acc[(cell.name, arc.related, arc.out, f"{od}_transition", i, j)] = p["trans"] * 1e9
            acc[(cell.name, arc.related, arc.out, f"{od}_power", i, j)] = _power(p, od, c.vdd, meta["load"])
            capacc.setdefault((cell.name, arc.related, p["in_edge"]), []).append(p[CAP_MEASURE] * 1e12)
    for (cn, rel, o, kind, i, j), v in acc.items():
        tabs = out[cn].tables.setdefault((rel, o, kind), {})
        tabs[(i, j)] = v
    for r in out.values():
        for key, pts in list(r.tables.items()):
            si = sorted({i for i, _ in pts})
            li = sorted({j for _, j in pts})
            loads = cell_loads(ctx, r.cell.drive)
            r.tables[key] = ([ctx.slews[i] for i in si], [loads[j] for j in li],
                             [[pts[(i, j)] for j in li] for i in si])
    for (cn, rel, edge), vals in capacc.items():
        d = out[cn].cap.setdefault(rel, {})
        d[edge] = sum(vals) / len(vals)
        d[f"{edge}_range"] = (min(vals), max(vals))
    for r in out.values():
        for d in r.cap.values():
            d["capacitance"] = (d["rise"] + d["fall"]) / 2
    return [out[cell.name] for cell in cells]


# ------------------------------------------------------------------ Liberty output

def to_liberty(results: list[CellResult], corner: Corner | str, name: str | None = None,
               cell_attrs: dict | None = None) -> str:
    """cell_attrs: optional {cell: {"area": um2, "footprint": str}} for the cell group. Each output
    pin gets min/max_capacitance (the cell's load range), each input max_transition (the slew range)."""
    c = _corner(corner)
    ctx = lib_context(c.name)
    lname = name or f"keeperbench_{c.name}"
    lib = {
        "name": lname,
        "header": list(ctx.header) + [("nom_process", "1"), ("nom_temperature", liberty.num(c.temp)),
                                      ("nom_voltage", liberty.num(c.vdd)),
                                      ("default_max_transition", liberty.num(ctx.max_transition))],
        "operating_conditions": (lname, [("process", "1"), ("temperature", liberty.num(c.temp)),
                                         ("voltage", liberty.num(c.vdd))]),
        "complex_header": list(ctx.complex_header),
        "templates": [("lu_table_template", ctx.delay_template, list(ctx.delay_vars), [ctx.slews, ctx.loads]),
                      ("power_lut_template", ctx.power_template, list(ctx.power_vars), [ctx.slews, ctx.loads])],
        "cells": {},
    }
    for r in results:
        cell = {**(cell_attrs or {}).get(r.cell.name, {}), "leakage": list(r.leakage), "pins": {}}
        for p in r.cell.inputs:
            if p in r.cap:
                d = r.cap[p]
                cell["pins"][p] = {"direction": "input", "max_transition": ctx.max_transition,
                                   "capacitance": d["capacitance"],
                                   "rise_capacitance": d["rise"], "fall_capacitance": d["fall"],
                                   "rise_capacitance_range": d["rise_range"],
                                   "fall_capacitance_range": d["fall_range"]}
        for o in r.cell.outputs:
            pin = {"direction": "output", "function": r.cell.functions[o], "timing": {}, "power": {},
                   # the characterised load range: the kit's first load point, the cell's last
                   "min_capacitance": ctx.min_capacitance,
                   "max_capacitance": cell_loads(ctx, r.cell.drive)[-1]}
            for (rel, oo), sense in r.senses.items():
                if oo != o:
                    continue
                pin["timing"][rel] = {"sense": sense, "template": ctx.delay_template,
                                      "tables": {k: r.tables[(rel, o, k)] for k in TIMING_KINDS}}
                pin["power"][rel] = {"template": ctx.power_template,
                                     "tables": {k: r.tables[(rel, o, k)] for k in POWER_KINDS}}
            cell["pins"][o] = pin
        lib["cells"][r.cell.name] = cell
    return liberty.write(lib)


def write_lib(results: list[CellResult], corner, path: Path, name: str | None = None,
              cell_attrs: dict | None = None) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(to_liberty(results, corner, name, cell_attrs).encode())
    return path


# ------------------------------------------------------------------ comparison with a Liberty file

def lib_tables(lib_file: Path | str, cell: str) -> dict:
    """{(related, out, kind): (i1, i2, rows)} plus ('cap', pin, kind) and ('leak', when) entries."""
    L = liberty.read(str(lib_file))
    c = L.one("cell", cell)
    out: dict = {}
    funcs = {}
    for p in c.sub("pin"):
        if "function" in p.attrs:
            funcs[p.name] = p.attrs["function"]
        for t in p.sub("timing"):
            for k in TIMING_KINDS:
                for g in t.sub(k):
                    out[(t.attrs["related_pin"], p.name, k)] = liberty.table(g)
        for t in p.sub("internal_power"):
            for k in POWER_KINDS:
                for g in t.sub(k):
                    out[(t.attrs["related_pin"], p.name, k)] = liberty.table(g)
        if p.attrs.get("direction") == "input":
            for k in ("rise_capacitance", "fall_capacitance"):
                if k in p.attrs:
                    out[("cap", p.name, k)] = float(p.attrs[k])
            for k in ("rise_capacitance_range", "fall_capacitance_range"):
                r = p.cx(k)
                if r:
                    out[("cap", p.name, f"{k}_lo")], out[("cap", p.name, f"{k}_hi")] = map(float, r[:2])
    for lp in c.sub("leakage_power"):
        out[("leak", lp.attrs.get("when", ""))] = float(lp.attrs["value"])
    out["functions"] = funcs
    return out


def _state_of(when: str, inputs, funcs) -> tuple:
    """Evaluate which input states satisfy a `when` (outputs in it replaced by their function)."""
    f, names = parse_function(when)
    fo = {o: parse_function(e)[0] for o, e in funcs.items()}
    hits = []
    for vals in itertools.product((0, 1), repeat=len(inputs)):
        env = dict(zip(inputs, vals))
        env.update({o: g(env) for o, g in fo.items()})
        if f(env):
            hits.append(vals)
    return tuple(hits)


def _seg(xs, x):
    """Index k and weight u with x = xs[k] + u (xs[k+1] - xs[k]); outside the range the end
    segment is extended (u < 0 or > 1)."""
    if len(xs) == 1:
        return 0, 0.0
    k = 0
    while k < len(xs) - 2 and x > xs[k + 1]:
        k += 1
    return k, (x - xs[k]) / (xs[k + 1] - xs[k])


def interp2(tab, x: float, y: float) -> float:
    """Bilinear interpolation of a Liberty table (i1, i2, rows) at (x, y), as STA does: inside
    the grid between the four neighbours, outside it linearly from the edge cells."""
    i1, i2, rows = tab
    a, u = _seg(i1, x)
    b, v = _seg(i2, y)
    a1, b1 = min(a + 1, len(i1) - 1), min(b + 1, len(i2) - 1)
    r0 = rows[a][b] + v * (rows[a][b1] - rows[a][b])
    r1 = rows[a1][b] + v * (rows[a1][b1] - rows[a1][b])
    return r0 + u * (r1 - r0)


def compare(ours: dict, ref: dict, inputs) -> dict[str, list[float]]:
    """Per table type, the list of relative differences (ours/ref - 1) at every point of the
    reference table: ours is interpolated at the reference's indices (interp2) where they differ,
    so no point is dropped."""
    diffs: dict[str, list[float]] = {}
    for key, val in ours.items():
        if key == "functions" or key not in ref:
            continue
        if key[0] == "cap":
            kind = "capacitance_range" if "_range_" in key[2] else key[2]
            diffs.setdefault(kind, []).append(val / ref[key] - 1)
            continue
        if key[0] == "leak":
            continue
        kind = key[2]
        r1, r2, rrows = ref[key]
        for a, x in enumerate(r1):
            for b, y in enumerate(r2):
                diffs.setdefault(kind, []).append(interp2(val, x, y) / rrows[a][b] - 1)
    # leakage: match states by evaluating both `when`s
    ref_states = {_state_of(k[1], inputs, ref["functions"]): v for k, v in ref.items()
                  if isinstance(k, tuple) and k[0] == "leak"}
    for k, v in ours.items():
        if isinstance(k, tuple) and k[0] == "leak":
            s = _state_of(k[1], inputs, ours["functions"])
            if s in ref_states:
                diffs.setdefault("leakage_power", []).append(v / ref_states[s] - 1)
    return diffs


def summarise(diffs: dict[str, list[float]]) -> dict:
    s = {}
    for kind in sorted(diffs):
        d = diffs[kind]
        worst = max(d, key=abs)
        s[kind] = {"n": len(d), "mean_abs_pct": 100 * sum(abs(x) for x in d) / len(d),
                   "mean_signed_pct": 100 * sum(d) / len(d), "worst_pct": 100 * worst}
    return s


def compare_kit(corner: str, cells: list[str] | None = None, run_dir: Path | None = None,
                points: dict | None = None, procs: int | None = None, lib_out: Path | None = None) -> dict:
    c = lib_corner(corner)
    specs = [kit_cell(n) for n in (cells or list(KIT_PROOF))]
    t0 = time.monotonic()
    results = characterise(specs, c, run_dir=run_dir, points=points, procs=procs)
    sim_s = time.monotonic() - t0
    lib_out = Path(lib_out or OUT / f"kitcells_{c.name}.lib")
    write_lib(results, c, lib_out)
    ref_file = _kit_lib(c)
    all_diffs: dict[str, list[float]] = {}
    per_cell = {}
    for spec in specs:
        d = compare(lib_tables(lib_out, spec.name), lib_tables(ref_file, spec.name), spec.inputs)
        per_cell[spec.name] = summarise(d)
        for k, v in d.items():
            all_diffs.setdefault(k, []).extend(v)
    return {"corner": c.name, "kit_liberty": str(ref_file), "ours": str(lib_out),
            "cells": [s.name for s in specs], "sim_seconds": round(sim_s, 1),
            "summary": summarise(all_diffs), "per_cell": per_cell}


# ------------------------------------------------------------------ re-simulation check

def check_arc(lib_file: Path | str, cell: str, arc, corner: Corner | str,
              points=((1, 1), (3, 3), (5, 5)), spice_file: Path | None = None,
              run_dir: Path | None = None, drive: float = 1.0) -> float:
    """Re-simulate one table of a Liberty file and return the worst relative error |lib/sim - 1|
    over a few table points. arc = "RELATED/OUT/KIND" (KIND one of cell_rise, cell_fall,
    rise_transition, fall_transition) or a tuple of the three. The cell's subcircuit comes from
    the kit stdcell spice (or spice_file); its function from the Liberty file's output pin."""
    c = _corner(corner)
    rel, out, kind = arc.split("/") if isinstance(arc, str) else arc
    if kind not in TIMING_KINDS:
        raise FlowError(f"check_arc checks {', '.join(TIMING_KINDS)}, not {kind}", cell=cell, step="check")
    tabs = lib_tables(lib_file, cell)
    if (rel, out, kind) not in tabs:
        raise FlowError(f"{lib_file} has no {kind} table for {rel}->{out}", cell=cell, step="check")
    i1, i2, rows = tabs[(rel, out, kind)]
    sf = Path(spice_file) if spice_file else kit.stdcell("spice")
    spec = CellSpec(cell, sf, subckt_pins(sf, cell), dict(tabs["functions"]), drive=drive)
    spec.check()
    a = next((x for x in arcs(spec) if x.related == rel and x.out == out), None)
    if a is None:
        raise FlowError(f"no arc {rel}->{out} in the function of {cell}", cell=cell, step="check")
    ctx = lib_context(c.name)
    run_dir = Path(run_dir or OUT / f"check_{c.name}")
    shape = driver_shape(c, run_dir, ctx)
    jobs, want = [], []
    for n, (i, j) in enumerate(points):
        i, j = min(i, len(i1) - 1), min(j, len(i2) - 1)
        jn = f"check_{cell}_{rel}_{out}_{n}"
        job, meta = _arc_job(spec, a, c, ctx, shape, i1[i], i2[j], run_dir / cell / jn, jn)
        jobs.append((job, meta))
        want.append(rows[i][j])
    res = spice.run_many([j for j, _ in jobs])
    worst = 0.0
    for (job, meta), r, lv in zip(jobs, res, want):
        p = _point(r, meta, c, cell, job.name)
        od = "rise" if kind in ("cell_rise", "rise_transition") else "fall"
        sim = (p[od]["delay"] if kind.startswith("cell_") else p[od]["trans"]) * 1e9
        worst = max(worst, abs(lv / sim - 1))
    return worst


# ------------------------------------------------------------------ CLI

def _print_summary(rep: dict, fh=sys.stdout):
    print(f"corner {rep['corner']}: {', '.join(rep['cells'])} vs {rep['kit_liberty']}", file=fh)
    print(f"{'table':18s} {'n':>5s} {'mean|%|':>9s} {'mean(+-)%':>10s} {'worst %':>9s}", file=fh)
    for k, s in rep["summary"].items():
        print(f"{k:18s} {s['n']:5d} {s['mean_abs_pct']:9.2f} {s['mean_signed_pct']:10.2f} "
              f"{s['worst_pct']:9.2f}", file=fh)
    print(f"simulation {rep['sim_seconds']} s", file=fh)


REPORT_CELLS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4")
REPORT_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_capacitance",
                "fall_capacitance", "capacitance_range", "leakage_power", "rise_power", "fall_power")


def write_report(out: Path | None = None, corners=("tt", "ss", "ff"), cells=REPORT_CELLS,
                 procs: int | None = None) -> Path:
    """reports/characteriser_vs_kit.md: our characteriser on the kit's own netlists against the
    kit's Liberty, every point of every table, at each corner (from the runs, nothing typed in)."""
    from keeperbench import ROOT
    out = Path(out or ROOT / "reports" / "characteriser_vs_kit.md")
    reps = {cn: compare_kit(cn, list(cells), procs=procs) for cn in corners}
    L = ["# Characteriser against the kit's Liberty, on the kit's own netlists", "",
         "Generated by `python -m keeperbench.characterise report`. Cells: " + ", ".join(cells) + ".",
         "Every point of every table; ours interpolated at the kit's indices. Mean |ours/kit - 1| and",
         "the worst signed difference, in %. Target (issue 17): mean <= 3 %, worst <= 10 %.", "",
         "| quantity | " + " | ".join(f"{cn} mean / worst" for cn in corners) + " |",
         "|---|" + "---|" * len(corners)]
    for k in REPORT_KINDS:
        row = []
        for cn in corners:
            v = reps[cn]["summary"].get(k)
            row.append(f"{v['mean_abs_pct']:.1f} / {v['worst_pct']:+.1f}" if v else "-")
        L.append(f"| {k} | " + " | ".join(row) + " |")
    L += ["", "Per cell (mean / worst %):", ""]
    for cn in corners:
        L += [f"## {cn}", "", "| cell | " + " | ".join(REPORT_KINDS) + " |", "|---|" + "---|" * len(REPORT_KINDS)]
        for c, d in reps[cn]["per_cell"].items():
            L.append(f"| {c} | " + " | ".join(f"{d[k]['mean_abs_pct']:.1f} / {d[k]['worst_pct']:+.0f}"
                                               if k in d else "-" for k in REPORT_KINDS) + " |")
        L.append("")
    out.write_text("\n".join(L) + "\n")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m keeperbench.characterise")
    sub = ap.add_subparsers(dest="cmd", required=True)
    pc = sub.add_parser("compare", help="characterise the proof kit cells and compare with the kit Liberty")
    pc.add_argument("--corner", default="tt")
    pc.add_argument("--cells", nargs="*")
    pc.add_argument("--jobs", type=int)
    pr = sub.add_parser("report", help="write reports/characteriser_vs_kit.md (tt, ss, ff)")
    pr.add_argument("--jobs", type=int)
    pl = sub.add_parser("lib", help="characterise kit cells and write a .lib")
    pl.add_argument("--corner", default="tt")
    pl.add_argument("--cells", nargs="*")
    pl.add_argument("--out", type=Path)
    pl.add_argument("--jobs", type=int)
    args = ap.parse_args(argv)
    try:
        if args.cmd == "report":
            print(f"wrote {write_report(procs=args.jobs)}")
        elif args.cmd == "compare":
            rep = compare_kit(args.corner, args.cells, procs=args.jobs)
            OUT.mkdir(parents=True, exist_ok=True)
            jf = OUT / f"compare_{args.corner}.json"
            jf.write_text(json.dumps(rep, indent=1, sort_keys=True) + "\n")
            _print_summary(rep)
            print(f"wrote {jf} and {rep['ours']}")
        else:
            c = lib_corner(args.corner)
            specs = [kit_cell(n) for n in (args.cells or list(KIT_PROOF))]
            res = characterise(specs, c, procs=args.jobs)
            p = write_lib(res, c, args.out or OUT / f"kitcells_{c.name}.lib")
            print(f"wrote {p}")
    except FlowError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
