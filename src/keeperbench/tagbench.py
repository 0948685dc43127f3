"""Benches of the tag comparators (issue 14), on their extracted netlists: the read paths'
benches (keeperbench.lblbench) carried over to a compare.

Conventions (lblbench's clock, edges and load; documented once here):
- clock period TCLK (3 ns), CLK low = precharge (first half), high = evaluate; linear edges TR;
  CLOAD (5 fF) on MATCH. Stored word B (and BN = not B) changes 50 ps into precharge and holds
  through the cycle.
- Dynamic comparators take the incoming tag on dual-rail search lines: in evaluate bit i's line
  ATi (tag 1) or AFi (tag 0) rises TRS after CLK rises and falls TRS before CLK falls (as the
  read selects do); bit LAST's line (the last tag input) rises TLAST later than the others.
  The static comparator takes the tag bits Ai as levels at the same times (a bit that is 1 in
  a cycle rises and falls with the search line it would have had).
- compare delay: the last tag input (bit LAST, the one mismatching bit: the slowest case, one
  stack against the whole line) rising 50 % to MATCH falling 50 %, cycle 3 of 3 identical
  one-bit-mismatch cycles; CLK rising to MATCH falling beside it, and CLK falling to MATCH
  rising (the precharge reset).
- energy per compare: cycle 3 of 3 one-bit-mismatch cycles, and of 3 match cycles (every bit
  equal: each bit's AF line rises, the stored word being 0); every source counted as lblbench
  does (supply v*i, each input source VDD times the charge it delivers).
- standby leakage: every search line / tag bit low, stored word 0, as a DC operating point, in
  precharge hold (CLK low) and evaluate hold (CLK high), at 25 and 125 C; power of all sources,
  the input sources' currents apart. The static comparator: its two output states (match:
  every tag bit 0; mismatch: tag bit LAST 1).
- UNA: the lblbench trapezoid (NOISE_RISE/FLAT/FALL, NOISE_START into the second evaluate) on
  every tag input at once (every search line of both rails; every tag bit of the static), the
  stored word 0 held; output noise = VDD - MATCH. Average definition (mean output noise equals
  mean input noise over NOISE_WINDOW), by bisection to UNA_RES; peak definition beside it.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from keeperbench import lblbench as lb
from keeperbench import netlist as nl
from keeperbench import spice
from keeperbench.corners import LEAKAGE_TEMPS, Corner
from keeperbench.errors import FlowError

TCLK, TR, TRS, CLOAD = lb.TCLK, lb.TR, lb.TRS, lb.CLOAD
TLAST = 100e-12          # the last tag input arrives this much after the others
TB_SET = 50e-12          # stored word changes this far into precharge
TSTEP, TSTEP_NOISE = "5p", "10p"
NOISE_RISE, NOISE_FLAT, NOISE_FALL = lb.NOISE_RISE, lb.NOISE_FLAT, lb.NOISE_FALL
NOISE_START, NOISE_WINDOW, UNA_RES, UNA_TOP = lb.NOISE_START, lb.NOISE_WINDOW, lb.UNA_RES, lb.UNA_TOP
PROBES = {"footless": ["ML", "MLB"], "cdl": ["A", "B", "AB"]}
DYN = {"footless": "ml", "cdl": "a"}          # the match line's bench node


@dataclass
class Comparator:
    """A netlist ready for the benches: style 'footless', 'cdl' or 'static'."""
    name: str
    style: str
    bits: int
    text: str
    ports: list[str]
    include: str = ""                              # .include of kit cells (static)
    conn: dict = field(default_factory=dict)       # port -> bench node, where not the default

    @property
    def last(self) -> int:
        return self.bits - 1

    @property
    def clocked(self) -> bool:
        return self.style != "static"

    def inst(self) -> str:
        c = {p: self.conn.get(p, nl.SUPPLY.get(p, p.lower())) for p in self.ports}
        return nl.instance("Xcmp", self.name, self.ports, c)


def load(netlist: Path, name: str, style: str, bits: int) -> Comparator:
    text, ports = nl.for_sim(Path(netlist), name, PROBES.get(style, []))
    return Comparator(name, style, bits, text, ports)


# ------------------------------------------------------------------ stimulus

def _pwl(points) -> str:
    return lb._pwl(points)


def clock(v: float, ncyc: int) -> list:
    return lb._clock(v, ncyc)


def _eval_pulse(k: int, v: float, late: float = 0.0) -> list:
    a = k * TCLK + TCLK / 2 + TRS + late
    b = (k + 1) * TCLK - TRS - TR
    return [(a, 0.0), (a + TR, v), (b, v), (b + TR, 0.0)]


def _levels(vals: list[int], v: float) -> list:
    """A level per cycle, switching TB_SET into each cycle."""
    pts = [(0.0, v * vals[0])]
    for k in range(1, len(vals)):
        if vals[k] != vals[k - 1]:
            t = k * TCLK + TB_SET
            pts += [(t, v * vals[k - 1]), (t + TR, v * vals[k])]
    return pts


def _tag_levels(tags: list, i: int, v: float, late: float) -> list:
    """The static comparator's tag bit i as a level: it takes cycle k's value with the stored
    word, TB_SET into the cycle (bit LAST late by `late`), and holds it; MATCH has the whole
    cycle to settle before the strobe (its rise at ss takes more than an evaluate half)."""
    vals = [t[i] if t is not None else 0 for t in tags]
    pts = [(0.0, 0.0)]
    for k, x in enumerate(vals):
        prev = pts[-1][1]
        if v * x != prev:
            t = k * TCLK + TB_SET + late
            pts += [(t, prev), (t + TR, v * x)]
    return pts


def stimulus(cm: Comparator, v: float, tags: list, stored: list, noise: dict | None = None,
             levels: bool = False) -> tuple:
    """Sources for cycles k = 0..n-1: tags[k] = list of tag bits (None: no search line rises that
    cycle), stored[k] = list of stored bits. noise = {"pts": PWL points} replaces every tag
    input's waveform. levels: the static comparator's tag bits as levels held from cycle to
    cycle (the vectors) instead of pulses (the compare bench's toggling bit).
    Returns (source lines, names of the input sources)."""
    n = len(tags)
    lines = [f"Vclk clk 0 {_pwl(clock(v, n))}"] if cm.clocked else []
    names = ["vclk"] if cm.clocked else []
    for i in range(cm.bits):
        sb = [row[i] for row in stored]
        lines.append(f"Vb{i} b{i} 0 {_pwl(_levels(sb, v))}")
        names.append(f"vb{i}")
        if cm.clocked:
            lines.append(f"Vbn{i} bn{i} 0 {_pwl(_levels([1 - x for x in sb], v))}")
            names.append(f"vbn{i}")
            rails = {"at": [(0.0, 0.0)], "af": [(0.0, 0.0)]}
            for k, tag in enumerate(tags):
                if tag is None:
                    continue
                rails["at" if tag[i] else "af"] += _eval_pulse(k, v, TLAST if i == cm.last else 0.0)
            for r in ("at", "af"):
                src = _pwl(noise["pts"]) if noise else _pwl(rails[r])
                lines.append(f"V{r}{i} {r}{i} 0 {src}")
                names.append(f"v{r}{i}")
        else:
            late = TLAST if i == cm.last else 0.0
            pts = [(0.0, 0.0)]
            for k, tag in enumerate(tags):
                if tag is not None and tag[i]:
                    pts += _eval_pulse(k, v, late)
            if levels:
                pts = _tag_levels(tags, i, v, late)
            lines.append(f"Va{i} a{i} 0 {_pwl(noise['pts']) if noise else _pwl(pts)}")
            names.append(f"va{i}")
    return "\n".join(lines), names


def _energy_meas(t0: float, t1: float, tag: str, names: list[str]) -> str:
    q = " + ".join(f"max(-i({s}),0)" for s in names)
    return "\n".join([f".meas tran e_sup_{tag} integ par('-v(vpwr)*i(vvdd)') from={t0:.6g} to={t1:.6g}",
                      f".meas tran q_in_{tag} integ par('{q}') from={t0:.6g} to={t1:.6g}"])


def _deck(cm: Comparator, sources: str, meas: str, tstop: float, tstep: str, ic: str = "") -> str:
    return spice.bench("tag_cycle", include=cm.include, netlist=cm.text, inst=cm.inst(), sources=sources,
                       ic=ic, meas=meas, tstop=f"{tstop:.6g}", tstep=tstep, cload=f"{CLOAD:.4g}")


def words(cm: Comparator, kind: str, n: int = 3) -> tuple[list, list]:
    """(tags, stored) for n cycles: 'mismatch' (bit LAST's tag 1 against stored 0) or 'match'."""
    stored = [[0] * cm.bits for _ in range(n)]
    tag = [0] * cm.bits
    if kind == "mismatch":
        tag[cm.last] = 1
    return [list(tag) for _ in range(n)], stored


# ------------------------------------------------------------------ compare: delay and energy

def run_compare(cm: Comparator, c: Corner, run_dir: Path, temp: float | None = None, tag: str = "") -> dict:
    """Three one-bit-mismatch cycles and, in a second deck, three match cycles."""
    v = c.vdd
    n = 3
    t2, t3 = (n - 1) * TCLK, n * TCLK
    h = v / 2
    jobs = []
    for kind in ("mismatch", "match"):
        tags, stored = words(cm, kind, n)
        src, names = stimulus(cm, v, tags, stored)
        last = f"at{cm.last}" if cm.clocked else f"a{cm.last}"
        m = [_energy_meas(t2, t3, "c", names),
             f".meas tran match_pre find v(match) at={t2 + TCLK / 2 - 10e-12:.6g}",
             f".meas tran match_end find v(match) at={t3 - TRS - TR - 10e-12:.6g}",
             f".meas tran match_min min v(match) from={t2 + TCLK / 2:.6g} to={t3 - TRS:.6g}"]
        if kind == "mismatch":
            m += [f".meas tran t_cmp trig v({last}) val={h:.6g} rise={n} targ v(match) val={h:.6g} fall={n}",
                  f".meas tran t_cmp1 trig v({last}) val={h:.6g} rise=1 targ v(match) val={h:.6g} fall=1"]
            if not cm.clocked:
                # the tag bit falls at the end of each evaluate: MATCH rises again (cycle 2's, in the deck)
                m.append(f".meas tran t_cmp_rise trig v({last}) val={h:.6g} fall={n - 1} targ v(match) "
                         f"val={h:.6g} rise={n - 1}")
            if cm.clocked:
                m += [f".meas tran t_clk_match trig v(clk) val={h:.6g} rise={n} targ v(match) val={h:.6g} fall={n}",
                      f".meas tran t_reset trig v(clk) val={h:.6g} fall={n - 1} targ v(match) val={h:.6g} rise={n - 1}",
                      f".meas tran match_fall trig v(match) val={0.8 * v:.6g} fall={n} targ v(match) "
                      f"val={0.2 * v:.6g} fall={n}"]
        if cm.clocked:
            d = DYN[cm.style]
            m.append(f".meas tran dyn_min min v({d}) from={t2 + TCLK / 2:.6g} to={t3 - TRS:.6g}")
        exp = ("e_sup_c", "q_in_c", "match_end") + (("t_cmp",) if kind == "mismatch" else ())
        jobs.append(spice.Job(f"cmp_{kind}{tag}", _deck(cm, src, "\n".join(m), t3, TSTEP), c,
                              run_dir / f"cmp_{kind}{tag}", temp=temp, cell=cm.name, expect=exp))
    rm, rh = spice.run_many(jobs)
    out = {
        "compare_delay_s": rm["t_cmp"], "compare_delay_first_cycle_s": rm.get("t_cmp1", math.nan),
        "energy_mismatch_j": rm["e_sup_c"] + v * rm["q_in_c"],
        "energy_match_j": rh["e_sup_c"] + v * rh["q_in_c"],
        "energy_mismatch_supply_j": rm["e_sup_c"], "energy_match_supply_j": rh["e_sup_c"],
        "match_end_mismatch_v": rm["match_end"], "match_end_match_v": rh["match_end"],
        "match_min_match_v": rh["match_min"], "match_pre_v": rm["match_pre"],
        "tclk_s": TCLK,
    }
    if not cm.clocked:
        # a static MATCH also moves when the last tag bit removes the only mismatch: its compare
        # delay is the slower of the two one-bit cases (the dynamic MATCH just stays high then)
        out["compare_delay_fall_s"] = rm["t_cmp"]
        out["compare_delay_rise_s"] = rm.get("t_cmp_rise", math.nan)
        out["compare_delay_s"] = max(rm["t_cmp"], out["compare_delay_rise_s"])
    if cm.clocked:
        out.update({"clk_to_match_s": rm.get("t_clk_match", math.nan),
                    "reset_clk_fall_to_match_rise_s": rm.get("t_reset", math.nan),
                    "match_fall_80_20_s": rm.get("match_fall", math.nan),
                    "dyn_min_match_v": rh.get("dyn_min", math.nan)})
    return out


# ------------------------------------------------------------------ leakage

def run_leak(cm: Comparator, c: Corner, run_dir: Path, temps=LEAKAGE_TEMPS) -> dict:
    v = c.vdd
    states = (("pre", 0.0), ("eval", v)) if cm.clocked else (("match", 0), ("mismatch", 1))
    jobs = []
    for st, val in states:
        tags, stored = words(cm, "match", 1)
        src, names = stimulus(cm, v, [None], stored)
        if cm.clocked:
            src = src.replace(src.splitlines()[0], f"Vclk clk 0 {val}")
            sets = [f"v({DYN[cm.style]})={v}", f"v(match)={v}"]
        else:
            if val:
                src = src.replace(f"Va{cm.last} a{cm.last} 0 {_pwl([(0.0, 0.0)])}", f"Va{cm.last} a{cm.last} 0 {v}")
            sets = [f"v(match)={0 if val else v}"]
        ctl = "\n".join([".control", "op",
                         "let p_sup = -v(vpwr)*i(vvdd)",
                         "let i_in = " + " + ".join(f"abs(i({s}))" for s in names),
                         "let p_in = " + " + ".join(f"-v({s[1:]})*i({s})" for s in names),
                         "let match_v = v(match)",
                         "print p_sup i_in p_in match_v", ".endc"])
        for t in temps:
            body = _deck(cm, src, ctl, 1e-9, "1n", ic=".nodeset " + " ".join(sets)).replace(".tran 1n 1e-09\n", "")
            jobs.append(spice.Job(f"leak_{st}_{t:.0f}", body, c, run_dir / f"leak_{st}_{t:.0f}", temp=t,
                                  cell=cm.name, expect=("p_sup", "i_in", "p_in", "match_v")))
    res = spice.run_many(jobs)
    out = {}
    for j, r in zip(jobs, res):
        tag = j.name.replace("leak_", "")
        out[f"leak_{tag}_w"] = r["p_sup"] + r["p_in"]
        out[f"leak_{tag}_inputs_a"] = r["i_in"]
        out[f"leak_{tag}_match_v"] = r["match_v"]
    return out


# ------------------------------------------------------------------ noise

def _noise_job(cm: Comparator, c: Corner, run_dir: Path, amp: float, name: str) -> spice.Job:
    v = c.vdd
    n = 2
    t0 = (n - 1) * TCLK + TCLK / 2 + NOISE_START if cm.clocked else TCLK + NOISE_START
    pts = [(0.0, 0.0), (t0, 0.0), (t0 + NOISE_RISE, amp), (t0 + NOISE_RISE + NOISE_FLAT, amp),
           (t0 + NOISE_RISE + NOISE_FLAT + NOISE_FALL, 0.0)]
    t_end = t0 + NOISE_WINDOW
    tags, stored = words(cm, "match", n)
    src, _ = stimulus(cm, v, [None] * n, stored, noise={"pts": pts})
    noisy = "at0" if cm.clocked else "a0"
    meas = "\n".join([f".meas tran out_avg avg par('{v:.6g} - v(match)') from={t0:.6g} to={t_end:.6g}",
                      f".meas tran in_avg avg v({noisy}) from={t0:.6g} to={t_end:.6g}",
                      f".meas tran out_pk max par('{v:.6g} - v(match)') from={t0:.6g} to={t_end + TCLK / 4:.6g}"])
    tstop = min(t_end + TCLK / 4, n * TCLK - TR) if cm.clocked else t_end + TCLK / 4
    return spice.Job(name, _deck(cm, src, meas, tstop, TSTEP_NOISE), c, run_dir / name, cell=cm.name,
                     expect=("out_avg", "in_avg", "out_pk"))


def una_excess_at(cm: Comparator, c: Corner, run_dir: Path, amp: float, kind: str = "avg") -> float:
    """Output minus input noise at one amplitude (negative: the comparator attenuates it)."""
    r = spice.run(_noise_job(cm, c, run_dir, amp, f"una_check_{amp * 1000:.1f}mV"))
    return r["out_avg"] - r["in_avg"] if kind == "avg" else r["out_pk"] - amp


def una(cm: Comparator, c: Corner, run_dir: Path) -> dict:
    """UNA (average and peak definitions) by bisection, each to UNA_RES, the two side by side."""
    from concurrent.futures import ThreadPoolExecutor

    def one(kind: str):
        def excess(a):
            r = spice.run(_noise_job(cm, c, run_dir, a, f"una_{kind}_{a * 1000:.1f}mV"))
            return r["out_avg"] - r["in_avg"] if kind == "avg" else r["out_pk"] - a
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
    with ThreadPoolExecutor(2) as ex:
        res = dict(zip(("avg", "peak"), ex.map(one, ("avg", "peak"))))
    out = {}
    for k, (val, top) in res.items():
        out[f"una_{k}_v"], out[f"una_{k}_immune_to_top"] = val, top
    out["una_target_v"] = c.una_target
    return out


# ------------------------------------------------------------------ vectors against the Verilog model

STROBE = TCLK - TRS - TR - 10e-12


def default_vectors(bits: int, n: int = 10, seed: int = 14, idle: bool = True) -> tuple[list, list]:
    """(tags, stored): a match, one-bit mismatches at the first and last bit, a many-bit
    mismatch, an idle cycle (no search line: matches; with idle=False, for the static
    comparator, a matching tag instead), and random words (half of them equal)."""
    import random
    rnd = random.Random(seed)
    w = [rnd.randrange(2) for _ in range(bits)]
    tags, stored = [list(w)], [list(w)]
    for flip in (0, bits - 1):
        t = list(w)
        t[flip] ^= 1
        tags.append(t)
        stored.append(list(w))
    tags.append([1 - x for x in w])
    stored.append(list(w))
    tags.append(None if idle else list(w))
    stored.append(list(w))
    while len(tags) < n:
        s = [rnd.randrange(2) for _ in range(bits)]
        t = list(s) if len(tags) % 2 else [rnd.randrange(2) for _ in range(bits)]
        tags.append(t)
        stored.append(s)
    return tags, stored


def expected(tags, stored) -> list[int]:
    return [1 if t is None or t == s else 0 for t, s in zip(tags, stored)]


def spice_vectors(cm: Comparator, c: Corner, run_dir: Path, tags, stored) -> list:
    v = c.vdd
    src, _ = stimulus(cm, v, tags, stored, levels=True)
    meas = "\n".join(f".meas tran m_{k} find v(match) at={k * TCLK + STROBE:.6g}" for k in range(len(tags)))
    r = spice.run(spice.Job("vectors", _deck(cm, src, meas, len(tags) * TCLK, TSTEP_NOISE), c,
                            run_dir / "vectors", cell=cm.name, expect=tuple(f"m_{k}" for k in range(len(tags)))))
    return [1 if r[f"m_{k}"] > 0.9 * v else 0 if r[f"m_{k}"] < 0.1 * v else "x" for k in range(len(tags))]


def verilog_vectors(model: Path, name: str, cm: Comparator, run_dir: Path, tags, stored) -> list:
    """The same edges into the Verilog model (Icarus, specify delays on), strobed at the same times."""
    from keeperbench import vectors as vc
    ev: list[tuple[float, str]] = []
    regs = []

    def sig(nm: str, pts):
        regs.append(nm)
        last = 0.0
        for t, val in pts:
            if val != last:
                ev.append((t, f"{nm} = {1 if val > 0.5 else 0};"))
                last = val
    n = len(tags)
    if cm.clocked:
        sig("CLK", clock(1.0, n))
    for i in range(cm.bits):
        sb = [row[i] for row in stored]
        sig(f"B{i}", _levels(sb, 1.0))
        if cm.clocked:
            sig(f"BN{i}", _levels([1 - x for x in sb], 1.0))
            for r, want in (("AT", 1), ("AF", 0)):
                pts = [(0.0, 0.0)]
                for k, t in enumerate(tags):
                    if t is not None and t[i] == want:
                        pts += _eval_pulse(k, 1.0, TLAST if i == cm.last else 0.0)
                sig(f"{r}{i}", pts)
        else:
            sig(f"A{i}", _tag_levels(tags, i, 1.0, TLAST if i == cm.last else 0.0))
    # BN starts at 1 where B starts at 0: initial values from the first level
    init = []
    for nm in regs:
        if nm.startswith("BN"):
            i = int(nm[2:])
            init.append(f"{nm} = {1 - stored[0][i]};")
        elif nm.startswith("B") and not nm.startswith("BN"):
            init.append(f"{nm} = {stored[0][int(nm[1:])]};")
    for k in range(n):
        ev.append((k * TCLK + STROBE, f'$display("S {k} %b", MATCH);'))
    tb = ["`timescale 1ns/1ps", "module tb;"] + [f"  reg {r} = 0;" for r in regs]
    tb += ["  wire MATCH;", "  wire VDD = 1'b1, VSS = 1'b0;"]
    if cm.clocked:
        conns = ", ".join(f".{p}({p})" for p in regs + ["MATCH", "VDD", "VSS"])
    else:       # the static model has the RTL's buses a, b and output match
        cat = lambda x: "{" + ", ".join(f"{x}{i}" for i in reversed(range(cm.bits))) + "}"   # noqa: E731
        conns = f".a({cat('A')}), .b({cat('B')}), .match(MATCH)"
    tb += [f"  {name} dut({conns});"] + vc.timed_initial(" ".join(init) or "", ev)
    out = []
    for ln in vc.run_icarus(tb, model, name, run_dir).splitlines():
        f = ln.split()
        if f and f[0] == "S":
            out.append(int(f[2]) if f[2] in "01" else "x")
    if len(out) != n:
        raise FlowError("Verilog run did not strobe every cycle", cell=name, step="vectors")
    return out


# ------------------------------------------------------------------ figure of merit

def fom(m: dict) -> float:
    """UNA / (P t^2 A) in V / (uW ns^2 mm^2), as the read paths' (keeperbench.report.fom):
    P = the mean of the match and one-bit-mismatch compare energies over the clock period,
    t = the compare delay (last tag input -> MATCH), A = the area."""
    e = (m["energy_match_j"] + m["energy_mismatch_j"]) / 2
    p = e / m.get("tclk_s", TCLK) * 1e6
    t = m["compare_delay_s"] * 1e9
    a = m["area_um2"] * 1e-6
    return m["una_avg_v"] / (p * t * t * a)


# ------------------------------------------------------------------ a cell's measure()

BENCHES = ("compare", "leak", "una")


def measure_cell(flow, netlist, corner, run_dir, style: str, bits: int, only=None) -> dict:
    only = tuple(only or BENCHES)
    cm = load(netlist, flow.name, style, bits)
    out = {"vdd": corner.vdd, "style": style, "bits": bits}
    if "compare" in only:
        out.update(run_compare(cm, corner, run_dir))
    if "leak" in only:
        out.update(run_leak(cm, corner, run_dir))
    if "una" in only:
        out.update(una(cm, corner, run_dir))
    lay = flow.layout()
    out["area_um2"] = lay.area
    out["size_um"] = [lay.width, lay.height]
    return out


# ------------------------------------------------------------------ Verilog model

def verilog_model(name: str, style: str, bits: int, m: dict | None = None) -> str:
    """MATCH high while CLK is low (precharge); in evaluate it falls once a search line rises on
    a bit whose stored value differs (ATi & BNi | AFi & Bi) and stays low until the next
    precharge. Delays: search line -> MATCH fall and CLK fall -> MATCH rise from the tt
    measurement of the extracted cell, when present."""
    from keeperbench.views import _ns, bus, write_verilog
    m = m or {}
    sp: dict[str, float] = {}
    if "compare_delay_s" in m and "reset_clk_fall_to_match_rise_s" in m:
        sp = {"tCMP": _ns(m["compare_delay_s"]), "tPRE": _ns(m["reset_clk_fall_to_match_rise_s"])}
        src = f"measured at {m.get('corner', 'tt')} on {m.get('netlist', '?')}, {CLOAD * 1e15:.0f} fF on MATCH"
    else:
        src = "no measurement found: zero-delay model"
    at = [f"AT{i}" for i in range(bits)]
    af = [f"AF{i}" for i in range(bits)]
    b = [f"B{i}" for i in range(bits)]
    bn = [f"BN{i}" for i in range(bits)]
    body = [f"wire [{bits - 1}:0] at = {bus(at)}, af = {bus(af)}, b = {bus(b)}, bn = {bus(bn)};",
            "wire miss = |((at & bn) | (af & b));",
            "reg m;",
            "assign MATCH = m;",
            "initial m = 1'b1;",
            "// precharge sets MATCH; a mismatching bit's search line clears it until the next precharge",
            "always @(CLK or miss)",
            "  if (CLK === 1'b0) m = 1'b1;",
            "  else if (CLK === 1'b1) begin",
            "    if (miss === 1'b1) m = 1'b0;",
            "    else if (miss !== 1'b0 && m !== 1'b0) m = 1'bx;",
            "  end else m = 1'bx;"]
    d_in = "(tPRE, tCMP)" if sp else "(0, 0)"
    spec = [f"({p} => MATCH) = {d_in};" for p in at + af] + [f"(CLK => MATCH) = {d_in};"]
    ports = ([("input", p) for p in at + af + b + bn] + [("input", "CLK"), ("output", "MATCH"),
                                                         ("inout", "VDD"), ("inout", "VSS")])
    what = {"footless": "footless domino", "cdl": "single-rail comparison-based domino (CDL)"}[style]
    return write_verilog(name, ports, body, spec, specparams=sp,
                         comment=f"{bits}-bit tag comparator, {what}. Delays: {src}.\n"
                                 "Search lines ATi/AFi must be low while CLK is low (domino); Bi/BNi static "
                                 "through evaluate.")
