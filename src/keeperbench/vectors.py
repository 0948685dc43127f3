"""The same vectors through ngspice (extracted netlist) and the Verilog model (Icarus).

For local bit-line blocks: each cycle may write a word (WWL pulse in precharge, DIN) and read
a word through port 0 and/or port 1 (RS pulse in evaluate). OUT0/OUT1 are strobed late in the
evaluate phase in both simulators; SPICE levels above 0.9 VDD read 1, below 0.1 VDD read 0,
anything between reads X and is a mismatch."""
from __future__ import annotations

import random
import subprocess
from dataclasses import dataclass
from pathlib import Path

from keeperbench import kit, lblbench as lb, spice
from keeperbench.corners import Corner
from keeperbench.errors import FlowError

T = lb.TCLK
W0, W1 = 0.15e-9, 0.75e-9          # write pulse inside precharge
STROBE = T - lb.TRS - lb.TR - 10e-12   # the read bench samples OUT at the same point


@dataclass
class Cycle:
    write: int | None = None
    din: int = 0
    rs0: int | None = None
    rs1: int | None = None


def default_vectors(words: int = 16, n: int = 14, seed: int = 7) -> list[Cycle]:
    """Write a pattern, then reads through both ports of ones and zeros, and idle cycles."""
    rnd = random.Random(seed)
    cyc = [Cycle(write=w, din=d) for w, d in ((15, 1), (3, 0), (8, 1), (0, 0))]
    cyc += [Cycle(rs1=15), Cycle(rs1=3), Cycle(rs0=3), Cycle(rs0=15), Cycle(), Cycle(rs1=8, rs0=0)]
    for _ in range(n - len(cyc)):
        cyc.append(Cycle(write=rnd.randrange(words), din=rnd.randrange(2)))
        cyc.append(Cycle(rs1=rnd.randrange(words), rs0=rnd.randrange(words)))
    return cyc


def checkerboard_vectors(words: int = 16) -> tuple[list[int], list[Cycle]]:
    """Every word read through each port with both data values while both its neighbours hold the
    opposite value, and every word written once, in 2 x words + 1 cycles: from a checkerboard
    (even words 1, odd 0, the initial state) each cycle reads one word through both ports; then
    cycle k inverts word k and reads word k - 1 through both ports (its neighbours inverted by
    then too). Any two words' selects swapped read a wrong value somewhere: words of opposite
    parity differ in the first half; in the second, word a is read while every word above a + 1
    still holds its first value. Returns the initial storage and the cycles."""
    init = [1 - (i % 2) for i in range(words)]
    cyc = [Cycle(rs0=w, rs1=w) for w in range(words)]
    for k in range(words + 1):
        c = Cycle(write=k, din=1 - init[k]) if k < words else Cycle()
        if k >= 1:
            c.rs0 = c.rs1 = k - 1
        cyc.append(c)
    return init, cyc


def _stim(cycles: list[Cycle], v: float, words: int):
    """Per-signal PWL points."""
    sig: dict[str, list[tuple[float, float]]] = {"clk": lb._clock(v, len(cycles))}
    def pulse(name, t0, a, b):
        pts = sig.setdefault(name, [(0.0, 0.0)])
        pts += [(t0 + a, 0.0), (t0 + a + lb.TR, v), (t0 + b, v), (t0 + b + lb.TR, 0.0)]
    din = [(0.0, 0.0)]
    for k, c in enumerate(cycles):
        t0 = k * T
        if c.write is not None:
            pulse(f"wwl_{c.write}", t0, W0, W1)
            lvl = v * c.din
            din += [(t0 + 0.05e-9, din[-1][1]), (t0 + 0.05e-9 + lb.TR, lvl)]
        for p in (0, 1):
            w = getattr(c, f"rs{p}")
            if w is not None:
                pulse(f"rs{p}_{w}", t0, T / 2 + lb.TRS, T - lb.TRS - lb.TR)
    sig["din"] = din
    return sig


def spice_outputs(b: lb.Block, c: Corner, run_dir: Path, cycles: list[Cycle], words: int = 16,
                  init: list[int] | None = None) -> list[dict]:
    v = c.vdd
    sig = _stim(cycles, v, words)
    lines = [f"Vclk clk 0 {lb._pwl(sig['clk'])}", f"Vdin din 0 {lb._pwl(sig['din'])}"]
    for i in range(words):
        for nm in (f"rs0_{i}", f"rs1_{i}", f"wwl_{i}"):
            lines.append(f"V{nm} {nm} 0 {lb._pwl(sig[nm]) if nm in sig else 0}")
    if b.extra.get("bias_src"):
        lines.append(b.extra["bias_src"])
    meas = []
    for k in range(len(cycles)):
        for p in (0, 1):
            meas.append(f".meas tran o{p}_{k} find v(out{p}) at={k * T + STROBE:.6g}")
    init = init or [0] * words
    ic = ".ic " + " ".join(f"v(q_{i})={v * init[i]:.6g}" for i in range(words))
    body = spice.bench("lbl_cycle", netlist=b.text, inst=b.inst(lb._conn(b)), sources="\n".join(lines),
                       ic=ic, meas="\n".join(meas), tstop=f"{len(cycles) * T:.6g}", tstep=lb.TSTEP_NOISE,
                       cload=lb.CLOAD)
    r = spice.run(spice.Job("vectors", body, c, run_dir, cell=b.name,
                            expect=tuple(f"o{p}_{k}" for k in range(len(cycles)) for p in (0, 1))))
    def lvl(x):
        return 1 if x > 0.9 * v else 0 if x < 0.1 * v else "x"
    return [{f"OUT{p}": lvl(r[f"o{p}_{k}"]) for p in (0, 1)} for k in range(len(cycles))]


def verilog_outputs(model: Path, name: str, run_dir: Path, cycles: list[Cycle], words: int = 16,
                    extra_inputs=(), init: list[int] | None = None) -> list[dict]:
    """Drive the model with the same edges (ns timescale) and strobe at the same times."""
    run_dir.mkdir(parents=True, exist_ok=True)
    sig = _stim(cycles, 1.0, words)
    regs = ["CLK", "DIN"] + [f"RS{p}_{i}" for p in (0, 1) for i in range(words)] + [f"WWL_{i}" for i in range(words)]
    ev: list[tuple[float, str]] = []
    for key, pts in sig.items():
        name_v = key.upper()
        last = 0.0
        for t, val in pts:
            if val != last:
                ev.append((t, f"{name_v} = {1 if val > 0.5 else 0};"))
                last = val
    for k in range(len(cycles)):
        ev.append((k * T + STROBE, f'$display("S {k} %b %b", OUT0, OUT1);'))
    tb = ["`timescale 1ns/1ps", "module tb;"]
    tb += [f"  reg {r} = 0;" for r in regs] + [f"  reg {x} = 1;" for x in extra_inputs]
    tb += ["  wire OUT0, OUT1;", "  wire VDD = 1'b1, VSS = 1'b0;"]
    conns = ", ".join(f".{p}({p})" for p in ["CLK", "OUT0", "OUT1", "DIN"] + regs[2:] + list(extra_inputs) + ["VDD", "VSS"])
    bits = "".join(str(x) for x in reversed(init or [0] * words))      # MSB first
    tb += [f"  {name} dut({conns});"] + timed_initial(f"dut.q = {words}'b{bits};", ev)
    out = []
    for ln in run_icarus(tb, model, name, run_dir).splitlines():
        f = ln.split()
        if f and f[0] == "S":
            out.append({"OUT0": _bit(f[2]), "OUT1": _bit(f[3])})
    if len(out) != len(cycles):
        raise FlowError("Verilog run did not strobe every cycle", cell=name, step="vectors")
    return out


def timed_initial(setup: str, ev: list[tuple[float, str]]) -> list[str]:
    """The testbench's initial block and end: setup, then each (time s, statement) in time order
    after a #delay in ns, then $finish."""
    tb, now = ["  initial begin", f"    {setup}"], 0.0
    for t, stmt in sorted(ev, key=lambda e: e[0]):
        if t > now:
            tb.append(f"    #{(t - now) * 1e9:.3f};")
            now = t
        tb.append(f"    {stmt}")
    return tb + ["    $finish;", "  end", "endmodule"]


def run_icarus(tb: list[str], model: Path, name: str, run_dir: Path) -> str:
    """Compile the testbench lines with the model (Icarus, specify delays on) and run it; stdout."""
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "tb.v").write_text("\n".join(tb) + "\n")
    exe = run_dir / "tb.vvp"
    p = subprocess.run([kit.tool("iverilog"), "-g2012", "-gspecify", "-o", str(exe), str(run_dir / "tb.v"),
                        str(model)], capture_output=True, text=True)
    if p.returncode:
        raise FlowError(f"iverilog failed: {p.stderr.strip().splitlines()[:1]}", cell=name, step="vectors")
    return subprocess.run([kit.tool("vvp"), "-n", str(exe)], capture_output=True, text=True, cwd=run_dir).stdout


def _bit(s: str):
    return int(s) if s in "01" else "x"


def compare(spice_out: list[dict], vlog_out: list[dict]) -> list[str]:
    bad = []
    for k, (a, b) in enumerate(zip(spice_out, vlog_out)):
        for p in a:
            if a[p] != b[p] or a[p] == "x":
                bad.append(f"cycle {k} {p}: spice {a[p]}, verilog {b[p]}")
    return bad
