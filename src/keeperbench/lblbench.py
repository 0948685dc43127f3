"""The benches every local bit-line variant is measured with, on its extracted netlist.

The block under test has read port 1 (LBL1 -> OUT1) exercised; port 0 idles (RS0 low).
Conventions (documented once, used by every variant):
- clock period TCLK, CLK low = precharge (first half), high = evaluate; selects rise TRS after
  CLK rises and fall TRS before it falls; linear edges of TR; CLOAD on each output;
- read delay: RS1 of word 15 (the word farthest from the head) rising 50 % to OUT1 rising 50 %,
  Q_15 = 1, every other word Q = 0, in cycle 3 of 3 identical read cycles (steady state);
- energy per read: cycle 3, every source. Supplies count v*i; each input source (CLK, RS, data)
  counts VDD times the charge it delivers, which is what a CMOS driver draws from its supply
  (an ideal source would hand back on the falling edge what it gave on the rising one);
  the literal sum of v*i of every source is reported beside it. An idle cycle likewise;
- standby leakage, every input low (RS = 0, Q = 0): precharge hold (CLK low) and evaluate hold
  (CLK high, dynamic node held by the keeper), as a DC operating point of the held state;
  power of all sources, and the current of the input sources reported separately;
- static current (current-mode variants, run_static): CLK held high, the select of a stored 1
  held high; the supply current once settled, and OUT's level on it. The energy per read
  already contains it; the bench names it;
- UNA: the same trapezoid on all 32 inputs of port 1 at once (RS1_i and the storage gate Q_i of
  every word, Q forced by ideal sources), NOISE_RISE / NOISE_FLAT / NOISE_FALL, starting
  NOISE_START into the second evaluate phase. Headline: the average definition of Asyaei's
  eq. (4): the amplitude at which the mean output noise equals the mean input noise over the
  window NOISE_WINDOW from the pulse start. Beside it the peak definition (output peak = input
  amplitude) and the DC definition (inputs held at a level through a long evaluate). Search by
  parallel grids to 2 mV, upper bracket 0.95 VDD (a flipped output settling near VDD must not
  read as immune).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from keeperbench import netlist as nl
from keeperbench import spice
from keeperbench.corners import Corner
from keeperbench.errors import FlowError

WORDS = 16
TCLK = 3e-9          # one clock period for every variant and corner (333 MHz)
TR = 50e-12
TRS = 100e-12
CLOAD = 5e-15
NOISE_RISE, NOISE_FLAT, NOISE_FALL = 50e-12, 100e-12, 50e-12
NOISE_START = 200e-12
NOISE_WINDOW = 400e-12
UNA_RES = 2e-3
UNA_TOP = 0.95
DC_EVAL = 3e-9
HOLD_SETTLE = 6e-9
# .tran steps (ngspice caps its internal step at tstep): 5 ps keeps the read delay within 0.1 %
# of a 2 ps run; 10 ps keeps the noise averages within 0.2 %.
TSTEP_READ, TSTEP_NOISE, TSTEP_LEAK = "5p", "10p", "20p"


@dataclass
class Block:
    """A netlist of a local block ready for benches."""
    name: str
    text: str
    ports: list[str]
    extra: dict  # per variant: "bias_src" (a source line), "nodeset" (held-state hints),
    #              "dyn" (the bench node of the main dynamic node when it is not LBL1, e.g. the
    #              diode-partitioned Dyn-0: the read, leakage and hold benches report it too) ...

    def inst(self, conn: dict[str, str]) -> str:
        return nl.instance("Xblk", self.name, self.ports, conn)


def load(netlist: Path, name: str, extra: dict | None = None, probes=()) -> Block:
    """probes: internal nodes of the variant to expose besides Q_i and LBLp (e.g. DYNp)."""
    probes = [f"Q_{i}" for i in range(WORDS)] + ["LBL0", "LBL1"] + list(probes)
    text, ports = nl.for_sim(netlist, name, probes)
    return Block(name, text, ports, extra or {})


def _conn(b: Block) -> dict[str, str]:
    c = {p: nl.SUPPLY.get(p, p.lower()) for p in b.ports}
    return c


def _pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def _clock(v: float, ncyc: int, tclk: float = TCLK) -> list[tuple[float, float]]:
    pts = [(0.0, 0.0)]
    for c in range(ncyc):
        t0 = c * tclk + tclk / 2
        pts += [(t0, 0.0), (t0 + TR, v), ((c + 1) * tclk, v), ((c + 1) * tclk + TR, 0.0)]
    return pts


def _pulse_in_eval(v: float, cycles: list[int], tclk: float = TCLK) -> list[tuple[float, float]]:
    pts = [(0.0, 0.0)]
    for c in cycles:
        a = c * tclk + tclk / 2 + TRS
        b = (c + 1) * tclk - TRS - TR
        pts += [(a, 0.0), (a + TR, v), (b, v), (b + TR, 0.0)]
    return pts


def _sources(b: Block, v: float, clk, rs1: dict[int, list], q_force: dict[int, list] | None = None,
             bias_src: str = "") -> str:
    lines = [f"Vclk clk 0 {_pwl(clk)}"]
    for i in range(WORDS):
        lines.append(f"Vrs1_{i} rs1_{i} 0 {_pwl(rs1[i]) if i in rs1 else 0}")
        lines.append(f"Vrs0_{i} rs0_{i} 0 0")
        lines.append(f"Vwwl_{i} wwl_{i} 0 0")
        if q_force and i in q_force:
            lines.append(f"Vq_{i} q_{i} 0 {_pwl(q_force[i])}")
    lines.append("Vdin din 0 0")
    if bias_src:
        lines.append(bias_src)
    return "\n".join(lines)


def _ic(v: float, ones: set[int], b: Block, forced: bool = False) -> str:
    if forced:
        return ""
    return ".ic " + " ".join(f"v(q_{i})={v if i in ones else 0}" for i in range(WORDS))


def _input_sources() -> list[str]:
    return ["vclk"] + [f"vrs1_{i}" for i in range(WORDS)] + [f"vrs0_{i}" for i in range(WORDS)] + \
           [f"vwwl_{i}" for i in range(WORDS)] + ["vdin"]


def _energy_meas(t0: float, t1: float, tag: str, v: float) -> str:
    out = [f".meas tran e_sup_{tag} integ par('-v(vpwr)*i(vvdd)') from={t0:.6g} to={t1:.6g}"]
    ins = _input_sources()
    q = " + ".join(f"max(-i({s}),0)" for s in ins)
    lit = " + ".join(f"-v({_node(s)})*i({s})" for s in ins)
    out.append(f".meas tran q_in_{tag} integ par('{q}') from={t0:.6g} to={t1:.6g}")
    out.append(f".meas tran e_inlit_{tag} integ par('{lit}') from={t0:.6g} to={t1:.6g}")
    return "\n".join(out)


def _node(src: str) -> str:
    return src[1:]


def run_read(b: Block, c: Corner, run_dir: Path, netlist_tag: str = "") -> dict:
    """Delay and energy per read (3 read cycles, word 15), and an idle cycle's energy."""
    v = c.vdd
    ncyc = 4
    clk = _clock(v, ncyc)
    rs1 = {WORDS - 1: _pulse_in_eval(v, [0, 1, 2])}
    t2, t3, t4 = 2 * TCLK, 3 * TCLK, 4 * TCLK
    meas = "\n".join([
        f".meas tran t_read trig v(rs1_{WORDS - 1}) val={v / 2:.6g} rise=3 targ v(out1) val={v / 2:.6g} rise=3",
        f".meas tran t_read1 trig v(rs1_{WORDS - 1}) val={v / 2:.6g} rise=1 targ v(out1) val={v / 2:.6g} rise=1",
        f".meas tran t_clk_lbl trig v(clk) val={v / 2:.6g} rise=3 targ v(out1) val={v / 2:.6g} rise=3",
        f".meas tran out_low_pre find v(out1) at={t2 + TCLK / 2 - 10e-12:.6g}",
        f".meas tran out_high_eval find v(out1) at={t3 - TRS - TR - 10e-12:.6g}",
        f".meas tran lbl_min_idle min v(lbl1) from={t3 + TCLK / 2:.6g} to={t4:.6g}",
        f".meas tran out_max_idle max v(out1) from={t3 + TCLK / 2:.6g} to={t4:.6g}",
        _energy_meas(t2, t3, "read", v), _energy_meas(t3, t4, "idle", v),
    ] + ([f".meas tran dyn_min_idle min v({b.extra['dyn']}) from={t3 + TCLK / 2:.6g} to={t4:.6g}"]
         if b.extra.get("dyn") else []))
    body = spice.bench("lbl_cycle", netlist=b.text, inst=b.inst(_conn(b)),
                       sources=_sources(b, v, clk, rs1, bias_src=b.extra.get("bias_src", "")),
                       ic=_ic(v, {WORDS - 1}, b), meas=meas, tstop=f"{t4:.6g}", tstep=TSTEP_READ,
                       cload=CLOAD)
    job = spice.Job(f"read{netlist_tag}", body, c, run_dir, cell=b.name,
                    expect=("t_read", "e_sup_read", "q_in_read", "e_sup_idle", "out_high_eval"))
    r = spice.run(job)
    return {
        "read_delay_s": r["t_read"], "read_delay_first_cycle_s": r.get("t_read1", math.nan),
        "clk_to_out_s": r.get("t_clk_lbl", math.nan),
        "out_low_in_precharge_v": r["out_low_pre"], "out_high_in_evaluate_v": r["out_high_eval"],
        "idle_lbl_min_v": r["lbl_min_idle"], "idle_out_max_v": r["out_max_idle"],
        "energy_read_j": r["e_sup_read"] + v * r["q_in_read"],
        "energy_read_supply_j": r["e_sup_read"],
        "energy_read_literal_j": r["e_sup_read"] + r["e_inlit_read"],
        "energy_idle_j": r["e_sup_idle"] + v * r["q_in_idle"],
        "tclk_s": TCLK,
        **({"idle_dyn_min_v": r["dyn_min_idle"]} if b.extra.get("dyn") else {}),
    }


STATIC_SETTLE = 1.0e-9      # select high this long before the static current is averaged
STATIC_AVG = 0.2e-9


def run_static(b: Block, c: Corner, run_dir: Path) -> dict:
    """Current-mode variants draw a steady current while a select is high: CLK held high
    (evaluate), RS1 of word 15 (Q = 1) rises and stays high; the supply current and power are
    averaged over STATIC_AVG after STATIC_SETTLE, with OUT1's level there (the stated swing).
    The energy per read of run_read already contains this current; this bench names it."""
    v = c.vdd
    t0 = 0.5e-9
    t1 = t0 + TR + STATIC_SETTLE
    t2 = t1 + STATIC_AVG
    clk = [(0.0, v)]
    rs1 = {WORDS - 1: [(0.0, 0.0), (t0, 0.0), (t0 + TR, v)]}
    meas = "\n".join([
        f".meas tran i_sup avg par('-i(vvdd)') from={t1:.6g} to={t2:.6g}",
        f".meas tran p_sup avg par('-v(vpwr)*i(vvdd)') from={t1:.6g} to={t2:.6g}",
        f".meas tran i_sup0 avg par('-i(vvdd)') from={t0 - STATIC_AVG:.6g} to={t0:.6g}",
        f".meas tran out_end find v(out1) at={t2:.6g}",
    ])
    body = spice.bench("lbl_cycle", netlist=b.text, inst=b.inst(_conn(b)),
                       sources=_sources(b, v, clk, rs1, bias_src=b.extra.get("bias_src", "")),
                       ic=_ic(v, {WORDS - 1}, b), meas=meas, tstop=f"{t2 + 10e-12:.6g}", tstep=TSTEP_LEAK,
                       cload=CLOAD)
    r = spice.run(spice.Job("static_read", body, c, run_dir, cell=b.name,
                            expect=("i_sup", "p_sup", "i_sup0", "out_end")))
    return {"static_read_supply_a": r["i_sup"], "static_read_power_w": r["p_sup"],
            "static_before_select_supply_a": r["i_sup0"], "static_read_out_v": r["out_end"]}


def run_leak(b: Block, c: Corner, run_dir: Path) -> dict:
    """Standby leakage, every input low (RS = 0, Q = 0), in precharge hold (CLK low) and
    evaluate hold (CLK high, LBL held high by the keeper), at 25 C and 125 C.

    A DC operating point with the held state given as .nodeset: a transient never settles the
    nodes between stacked off devices (time constants of ms at 25 C), and their C dV/dt would
    swamp the leakage. Power of every source; the input sources' currents reported apart."""
    v = c.vdd
    ins = _input_sources()
    jobs = []
    for state in ("pre", "eval"):
        clk = [(0, v)] if state == "eval" else [(0, 0.0)]
        sets = " ".join([f"v(q_{i})=0" for i in range(WORDS)] + [f"v(lbl1)={v}", f"v(lbl0)={v}",
                                                                   "v(out1)=0", "v(out0)=0"])
        ctl = "\n".join([".control", "op",
                         "let p_sup = -v(vpwr)*i(vvdd)",
                         "let i_sup = -i(vvdd)",
                         "let i_in = " + " + ".join(f"abs(i({s}))" for s in ins),
                         "let p_in = " + " + ".join(f"-v({_node(s)})*i({s})" for s in ins),
                         "let lbl_end = v(lbl1)",
                         f"let dyn_end = v({b.extra.get('dyn', 'lbl1')})",
                         "let out_end = v(out1)",
                         "print p_sup i_sup i_in p_in lbl_end dyn_end out_end", ".endc"])
        for t in (25.0, 125.0):
            body = spice.bench("lbl_cycle", netlist=b.text, inst=b.inst(_conn(b)),
                               sources=_sources(b, v, clk, {}, bias_src=b.extra.get("bias_src", "")),
                               ic=f".nodeset {sets} {b.extra.get('nodeset', '')}", meas=ctl, tstop="1n", tstep="1n", cload=CLOAD)
            body = body.replace(".tran 1n 1n\n", "")
            jobs.append(spice.Job(f"leak_{state}_{t:.0f}", body, c, run_dir, temp=t, cell=b.name,
                                  expect=("i_sup", "p_sup", "i_in", "p_in", "lbl_end")))
    res = spice.run_many(jobs)
    out = {}
    for j, r in zip(jobs, res):
        tag = j.name.replace("leak_", "")
        out[f"leak_{tag}_w"] = r["p_sup"] + r["p_in"]
        out[f"leak_{tag}_supply_a"] = r["i_sup"]
        out[f"leak_{tag}_inputs_a"] = r["i_in"]
        out[f"leak_{tag}_lbl_v"] = r["lbl_end"]
        out[f"leak_{tag}_out_v"] = r.get("out_end", math.nan)
        if b.extra.get("dyn"):
            out[f"leak_{tag}_dyn_v"] = r["dyn_end"]
    return out


NOISE_CYCLES = 1     # the noise lands in the evaluate phase of this cycle (1: the first, after the DC
                     # precharged state); against cycle 2 the UNA agrees within its 2 mV resolution
                     # (README, "The study") at about half the time


def _noise_job(b: Block, c: Corner, run_dir: Path, kind: str, amp: float, name: str,
               cycles: int = NOISE_CYCLES) -> spice.Job:
    v = c.vdd
    ev = (cycles - 1) * TCLK + TCLK / 2             # start of the noise's evaluate phase
    clk = _clock(v, cycles) if kind != "dc" else (_clock(v, cycles - 1) + [(ev, 0.0), (ev + TR, v)])
    t0 = ev + NOISE_START
    if kind == "dc":
        pts = [(0, 0.0), (t0, 0.0), (t0 + TR, amp)]
        t_end = t0 + DC_EVAL
    else:
        pts = [(0, 0.0), (t0, 0.0), (t0 + NOISE_RISE, amp), (t0 + NOISE_RISE + NOISE_FLAT, amp),
               (t0 + NOISE_RISE + NOISE_FLAT + NOISE_FALL, 0.0)]
        t_end = t0 + NOISE_WINDOW
    rs1 = {i: pts for i in range(WORDS)}
    qf = {i: pts for i in range(WORDS)}
    if kind == "dc":
        meas = f".meas tran out_end find v(out1) at={t_end:.6g}"
    else:
        meas = "\n".join([
            f".meas tran out_avg avg v(out1) from={t0:.6g} to={t_end:.6g}",
            f".meas tran in_avg avg v(rs1_0) from={t0:.6g} to={t_end:.6g}",
            f".meas tran out_pk max v(out1) from={t0:.6g} to={t_end + TCLK / 4:.6g}",
        ])
    body = spice.bench("lbl_cycle", netlist=b.text, inst=b.inst(_conn(b)),
                       sources=_sources(b, v, clk, rs1, q_force=qf, bias_src=b.extra.get("bias_src", "")),
                       ic="", meas=meas, tstop=f"{t_end + (10e-12 if kind == 'dc' else TCLK / 4):.6g}",
                       tstep=TSTEP_NOISE, cload=CLOAD)
    exp = ("out_end",) if kind == "dc" else ("out_avg", "in_avg", "out_pk")
    return spice.Job(name, body, c, run_dir, cell=b.name, expect=exp)


def _excess(kind: str, amp: float, r: dict) -> float:
    """Output noise minus input noise; UNA is the smallest amplitude where this reaches 0."""
    if kind == "avg":
        return r["out_avg"] - r["in_avg"]
    if kind == "peak":
        return r["out_pk"] - amp
    return r["out_end"] - amp


def una(b: Block, c: Corner, run_dir: Path, kinds=("avg", "peak", "dc"), points: int | None = None) -> dict:
    """UNA by bisection of the noise amplitude, per definition, to UNA_RES: about 10 runs each,
    one at a time, the definitions side by side (a third of the CPU of the parallel grid it
    replaced, same result within UNA_RES). The top of the bracket (UNA_TOP x VDD) is tried first:
    no flip there means immune up to it. `points` is accepted for old callers and ignored."""
    from concurrent.futures import ThreadPoolExecutor

    def one(k: str) -> tuple[float, bool]:
        def excess(a: float) -> float:
            r = spice.run(_noise_job(b, c, run_dir, "dc" if k == "dc" else "pulse", a,
                                     f"una_{k}_{a * 1000:.1f}mV"))
            return _excess(k, a, r)
        lo, hi = 0.0, UNA_TOP * c.vdd
        if excess(hi) < 0:
            return hi, True
        while hi - lo > UNA_RES:
            mid = (lo + hi) / 2
            if excess(mid) >= 0:
                hi = mid
            else:
                lo = mid
        return (lo + hi) / 2, False

    with ThreadPoolExecutor(len(kinds)) as ex:
        res = dict(zip(kinds, ex.map(one, kinds)))
    out = {}
    for k in kinds:
        out[f"una_{k}_v"], out[f"una_{k}_immune_to_top"] = res[k]
    out["una_v"] = out.get("una_avg_v")
    out["una_target_v"] = c.una_target
    return out


def run_hold(b: Block, c: Corner, run_dir: Path, temp: float = 125.0) -> dict:
    """The keeper holds the dynamic node against worst-case leakage through one evaluate phase:
    every word stores 1 (lower stack device on), every select low. Reports LBL's lowest level
    and OUT's highest level in the evaluate phase of cycle 2 (and the main dynamic node's lowest,
    hold_dyn_min_v, where it is not LBL: Block.extra["dyn"])."""
    v = c.vdd
    clk = _clock(v, 2)
    t0, t1 = TCLK + TCLK / 2, 2 * TCLK
    meas = "\n".join([f".meas tran lbl_min min v(lbl1) from={t0:.6g} to={t1:.6g}",
                      f".meas tran out_max max v(out1) from={t0:.6g} to={t1:.6g}"]
                     + ([f".meas tran dyn_min min v({b.extra['dyn']}) from={t0:.6g} to={t1:.6g}"]
                        if b.extra.get("dyn") else []))
    body = spice.bench("lbl_cycle", netlist=b.text, inst=b.inst(_conn(b)),
                       sources=_sources(b, v, clk, {}, bias_src=b.extra.get("bias_src", "")),
                       ic=_ic(v, set(range(WORDS)), b), meas=meas, tstop=f"{t1:.6g}", tstep=TSTEP_NOISE,
                       cload=CLOAD)
    r = spice.run(spice.Job(f"hold_{c.name}_{temp:.0f}", body, c, run_dir, temp=temp, cell=b.name,
                            expect=("lbl_min", "out_max")))
    out = {"hold_lbl_min_v": r["lbl_min"], "hold_out_max_v": r["out_max"], "hold_temp_c": temp}
    if b.extra.get("dyn"):
        out["hold_dyn_min_v"] = r["dyn_min"]
    if b.extra.get("hold_dc"):
        out.update(run_hold_dc(b, c, run_dir, temp))
        out["hold_lbl_min_v"] = min(out["hold_lbl_min_v"], out["hold_dc_lbl_v"])
        out["hold_out_max_v"] = max(out["hold_out_max_v"], out["hold_dc_out_v"])
    return out


def run_hold_dc(b: Block, c: Corner, run_dir: Path, temp: float = 125.0) -> dict:
    """The held evaluate state of run_hold (every word storing 1, selects low, CLK high) as a DC
    operating point: for a keeper whose current is leakage-sized (a replica-mirror keeper), one
    evaluate phase cannot show whether it holds for ever. Block.extra["hold_dc"] makes run_hold
    report the worse of the transient and this."""
    v = c.vdd
    sets = " ".join([f"v(q_{i})={v}" for i in range(WORDS)] + [f"v(lbl1)={v}", f"v(lbl0)={v}",
                                                                "v(out1)=0", "v(out0)=0"])
    ctl = "\n".join([".control", "op", "let lbl_end = v(lbl1)", "let out_end = v(out1)",
                     "print lbl_end out_end", ".endc"])
    body = spice.bench("lbl_cycle", netlist=b.text, inst=b.inst(_conn(b)),
                       sources=_sources(b, v, [(0, v)], {}, bias_src=b.extra.get("bias_src", "")),
                       ic=f".nodeset {sets} {b.extra.get('nodeset', '')}", meas=ctl, tstop="1n",
                       tstep="1n", cload=CLOAD).replace(".tran 1n 1n\n", "")
    r = spice.run(spice.Job(f"hold_dc_{c.name}_{temp:.0f}", body, c, run_dir, temp=temp, cell=b.name,
                            expect=("lbl_end", "out_end")))
    return {"hold_dc_lbl_v": r["lbl_end"], "hold_dc_out_v": r["out_end"]}


def una_excess_at(b: Block, c: Corner, run_dir: Path, amp: float, kind: str = "avg") -> float:
    """Output minus input noise at one amplitude (negative: the gate attenuates the noise).
    A test of 'UNA >= amp' costs one simulation instead of a search."""
    job = _noise_job(b, c, run_dir, "dc" if kind == "dc" else "pulse", amp, f"una_check_{kind}_{amp * 1000:.1f}mV")
    return _excess(kind, amp, spice.run(job))


BENCHES = ("read", "leak", "una", "hold")


def run_all(b: Block, c: Corner, run_dir: Path, only=None) -> dict:
    """The variant-independent benches; `only` restricts them by name (see BENCHES)."""
    only = tuple(only or BENCHES)
    unknown = [x for x in only if x not in BENCHES]
    if unknown:
        raise FlowError(f"unknown bench(es) {', '.join(unknown)}; one of {', '.join(BENCHES)}",
                        cell=b.name, step="measure")
    out: dict = {}
    if "read" in only:
        out.update(run_read(b, c, run_dir))
    if "leak" in only:
        out.update(run_leak(b, c, run_dir))
    if "una" in only:
        out.update(una(b, c, run_dir))
    if "hold" in only:
        out.update(run_hold(b, c, run_dir))
    return out
