"""Benches of a 64 x 1 read column on its extracted netlist (port 1 read, port 0 idle).

Same conventions as keeperbench.lblbench (clock period, edges, 5 fF on each output, cycle 3 of 3
identical reads, energies of every source with inputs counted as a driver would, leakage as a DC
operating point of the held state, UNA by the same definitions). The clock enters the drawn
clock buffer (CLKIN); the decoded select SEL1_w enters the drawn read-select driver, which makes
RS1_w. Read delay: RS1_w rising (50 %) to Q1 rising (50 %), a single word w read, w = 63 (row 15
of the top block, the farthest from both its head and the merges)."""
from __future__ import annotations

from pathlib import Path

from keeperbench import lblbench as lb
from keeperbench import netlist as nl
from keeperbench import spice
from keeperbench.corners import Corner

WORDS = 64
READ_WORD = 63
PORT0_WORD = 0          # the port-0 read of the read bench: another block (B0), storing 0
# The column's clock: the whole read (clock buffer, read-select driver, local block, global bit
# line, merge) must complete inside the evaluate half at ss; 3 ns (the blocks' period) does not
# even at tt (CLK -> Q1 is 1.5 ns). One period for every column and the static reference.
TCLK = 6e-9
TSTEP = "20p"          # max step: the read delay equals a 10 ps run's to 0.1 % (column_ckccd, ss)
                       # in half the time (10 ps equalled a 5 ps run's to 0.1 ps, column_footless)
OPTIONS = "klu"
# Stage probes of the read path (word 63, port 1), where the column draws them: the head output
# (global line) of the top block and the merge's dynamic node. Columns without them (a shared
# Dyn-0 stage) report the stages they have.
STAGE_PROBES = ["LOUT1_B3", "MX1"]        # KLU: 1.5x faster on the column, results identical to the default solver


def load(netlist: Path, name: str, extra: dict | None = None) -> lb.Block:
    probes = ([f"Q_{i}" for i in range(WORDS)] + [f"RS1_{i}" for i in range(WORDS)]
              + [f"RS0_{i}" for i in range(WORDS)] + [f"WWL_{i}" for i in range(WORDS)]
              + [f"LBL{p}_B{k}" for p in (0, 1) for k in range(4)] + ["CLK"])
    text, ports = nl.for_sim(netlist, name, probes + nl.present(netlist, STAGE_PROBES))
    return lb.Block(name, text, ports, extra or {})


def _conn(b: lb.Block) -> dict[str, str]:
    return {p: nl.SUPPLY.get(p, p.lower()) for p in b.ports}


def _inputs() -> list[str]:
    return (["vclkin", "vdin"] + [f"vsel1_{i}" for i in range(WORDS)] + [f"vsel0_{i}" for i in range(WORDS)]
            + [f"vwwl_{i}" for i in range(WORDS)])


def _sources(b: lb.Block, v: float, clk, sel1: dict, rs_force: dict | None = None,
             q_force: dict | None = None, sel0: dict | None = None) -> str:
    out = [f"Vclkin clkin 0 {lb._pwl(clk)}", "Vdin din 0 0"]
    sel0 = sel0 or {}
    for i in range(WORDS):
        out.append(f"Vsel1_{i} sel1_{i} 0 {lb._pwl(sel1[i]) if i in sel1 else 0}")
        out.append(f"Vsel0_{i} sel0_{i} 0 {lb._pwl(sel0[i]) if i in sel0 else 0}")
        out.append(f"Vwwl_{i} wwl_{i} 0 0")
        if rs_force and i in rs_force:
            out.append(f"Vrsf_{i} rs1_{i} 0 {lb._pwl(rs_force[i])}")
        if q_force and i in q_force:
            out.append(f"Vq_{i} q_{i} 0 {lb._pwl(q_force[i])}")
    if b.extra.get("bias_src"):
        out.append(b.extra["bias_src"])
    return "\n".join(out)


def _body(b: lb.Block, v: float, sources: str, ic: str, meas: str, tstop: float, tstep: str) -> str:
    return spice.bench("col_cycle", netlist=b.text, inst=b.inst(_conn(b)), sources=sources, ic=ic,
                       meas=meas, tstop=f"{tstop:.6g}", tstep=tstep, cload=lb.CLOAD)


def run_read(b: lb.Block, c: Corner, run_dir: Path) -> dict:
    """Two identical reads of word w through port 1 (the second is measured: steady state), an idle
    cycle, then a read of word PORT0_WORD (another block, storing 0) through port 0, which reads
    the complement: Q0 rises."""
    v, T = c.vdd, TCLK
    w = READ_WORD
    clk = lb._clock(v, 4, T)
    sel = {w: [(0, 0.0), (0.2e-9, 0.0), (0.2e-9 + lb.TR, v), (2 * T + 0.2e-9, v), (2 * T + 0.2e-9 + lb.TR, 0.0)]}
    w0 = PORT0_WORD
    sel0 = {w0: [(0, 0.0), (3 * T + 0.2e-9, 0.0), (3 * T + 0.2e-9 + lb.TR, v)]}
    t1, t2, t3, t4 = T, 2 * T, 3 * T, 4 * T
    meas = "\n".join([
        f".meas tran t_read trig v(rs1_{w}) val={v / 2:.6g} rise=2 targ v(q1) val={v / 2:.6g} rise=2",
        f".meas tran t_read1 trig v(rs1_{w}) val={v / 2:.6g} rise=1 targ v(q1) val={v / 2:.6g} rise=1",
        f".meas tran t_clk trig v(clkin) val={v / 2:.6g} rise=2 targ v(q1) val={v / 2:.6g} rise=2",
        f".meas tran t_clk_rs trig v(clkin) val={v / 2:.6g} rise=2 targ v(rs1_{w}) val={v / 2:.6g} rise=2",
        *_stage_meas(b, v, w),
        f".meas tran q_low_pre find v(q1) at={t1 + T / 2 - 10e-12:.6g}",
        f".meas tran q_high_eval find v(q1) at={t2 - 10e-12:.6g}",
        f".meas tran q_max_idle max v(q1) from={t2 + T / 2:.6g} to={t3:.6g}",
        f".meas tran t_read0 trig v(rs0_{w0}) val={v / 2:.6g} rise=1 targ v(q0) val={v / 2:.6g} rise=1",
        f".meas tran q0_low_pre find v(q0) at={t3 + T / 2 - 10e-12:.6g}",
        f".meas tran q0_high_eval find v(q0) at={t4 - 10e-12:.6g}",
    ]) + _energy(t1, t2, "read") + _energy(t2, t3, "idle")
    ic = ".ic " + " ".join(f"v(q_{i})={v if i == w else 0}" for i in range(WORDS))
    # stop just short of cycle 4's end: the clock's edge there lands on the last time point
    body = _body(b, v, _sources(b, v, clk, sel, sel0=sel0), ic, meas, t4 - 5e-12, TSTEP)
    r = spice.run(spice.Job("col_read", body, c, run_dir, cell=b.name, options=OPTIONS,
                            expect=("t_read", "q_high_eval", "e_sup_read", "q_in_read", "e_sup_idle")))
    return {"read_delay_s": r["t_read"], "read_delay_first_cycle_s": r.get("t_read1"),
            "clk_to_q_s": r.get("t_clk"), "clk_to_rs_s": r.get("t_clk_rs"),
            "q_low_in_precharge_v": r["q_low_pre"], "q_high_in_evaluate_v": r["q_high_eval"],
            "idle_q_max_v": r["q_max_idle"],
            "energy_read_j": r["e_sup_read"] + v * r["q_in_read"], "energy_read_supply_j": r["e_sup_read"],
            "energy_idle_j": r["e_sup_idle"] + v * r["q_in_idle"], "tclk_s": T, "read_word": w,
            "port0_word": w0, "port0_read_delay_s": r.get("t_read0"),
            "port0_q_low_in_precharge_v": r.get("q0_low_pre"), "port0_q_high_in_evaluate_v": r.get("q0_high_eval"),
            "stages_s": {k[2:]: r[k] for k in r if k.startswith("s_")}}


def _stage_meas(b: lb.Block, v: float, w: int) -> list[str]:
    """Stage by stage in the measured (second) read, 50 % to 50 %: RS -> local bit line falls
    -> head output (global line) rises -> merge node falls -> Q rises."""
    h = f"{v / 2:.6g}"
    chain = [(f"rs1_{w}", "rise"), ("lbl1_b3", "fall")]
    chain += [(n.lower(), e) for n, e in (("LOUT1_B3", "rise"), ("MX1", "fall")) if n in b.ports]
    chain += [("q1", "rise")]
    out = []
    for (a, ea), (z, ez) in zip(chain, chain[1:]):
        out.append(f".meas tran s_{a}_{z} trig v({a}) val={h} {ea}=2 targ v({z}) val={h} {ez}=2")
    return out


def _energy(t0: float, t1: float, tag: str) -> str:
    ins = _inputs()
    q = " + ".join(f"max(-i({s}),0)" for s in ins)
    return "\n" + "\n".join([
        f".meas tran e_sup_{tag} integ par('-v(vpwr)*i(vvdd)') from={t0:.6g} to={t1:.6g}",
        f".meas tran q_in_{tag} integ par('{q}') from={t0:.6g} to={t1:.6g}"])


def run_leak(b: lb.Block, c: Corner, run_dir: Path) -> dict:
    """Standby leakage of the column, every input low (SEL = 0, data 0), CLKIN low (precharge
    hold) or high (evaluate hold), at 25 C and 125 C: DC operating point with the held state as
    .nodeset, every source's power, the input sources' currents apart."""
    v = c.vdd
    ins = _inputs()
    jobs = []
    for state in ("pre", "eval"):
        clk = [(0, v)] if state == "eval" else [(0, 0.0)]
        sets = " ".join([f"v(q_{i})=0" for i in range(WORDS)] + [f"v(lbl{p}_b{k})={v}" for p in (0, 1) for k in range(4)]
                        + ["v(q0)=0", "v(q1)=0"] + [f"v(rs1_{i})=0" for i in range(WORDS)]
                        + [f"v(rs0_{i})=0" for i in range(WORDS)])
        ctl = "\n".join([".control", "op", "let p_sup = -v(vpwr)*i(vvdd)", "let i_sup = -i(vvdd)",
                         "let i_in = " + " + ".join(f"abs(i({s}))" for s in ins),
                         "let p_in = " + " + ".join(f"-v({s[1:]})*i({s})" for s in ins),
                         "let q1_end = v(q1)", "print p_sup i_sup i_in p_in q1_end", ".endc"])
        for t in (25.0, 125.0):
            body = _body(b, v, _sources(b, v, clk, {}), f".nodeset {sets} {b.extra.get('nodeset', '')}",
                         ctl, TCLK, "1n").replace(".tran 1n 6e-09\n", "")
            jobs.append(spice.Job(f"col_leak_{state}_{t:.0f}", body, c, run_dir, temp=t, cell=b.name,
                                  options=OPTIONS, expect=("p_sup", "i_sup", "i_in", "p_in", "q1_end")))
    out = {}
    for j, r in zip(jobs, spice.run_many(jobs)):
        tag = j.name.replace("col_leak_", "")
        out[f"leak_{tag}_w"] = r["p_sup"] + r["p_in"]
        out[f"leak_{tag}_supply_a"] = r["i_sup"]
        out[f"leak_{tag}_inputs_a"] = r["i_in"]
        out[f"leak_{tag}_q1_v"] = r["q1_end"]
    return out


def run_hold(b: lb.Block, c: Corner, run_dir: Path, temp: float = 125.0) -> dict:
    """Evaluate hold of the column (issue 12's hold at ff 125 C): every word stores 1 (port 1's 64
    stacks have their storage device on), no select, two clock cycles; Q1's maximum over the
    second evaluate phase: the dynamic nodes' keepers against the leakage of every stack."""
    v, T = c.vdd, TCLK
    forced = {i: [(0, v)] for i in range(WORDS)}
    meas = f".meas tran q1_max_hold max v(q1) from={T + T / 2:.6g} to={2 * T:.6g}"
    body = _body(b, v, _sources(b, v, lb._clock(v, 2, T), {}, q_force=forced), "", meas, 2 * T, TSTEP)
    r = spice.run(spice.Job("col_hold", body, c, run_dir, temp=temp, cell=b.name, options=OPTIONS,
                            expect=("q1_max_hold",)))
    return {"hold_q1_max_v": r["q1_max_hold"], "hold_temp_c": temp}


NOISE_CYCLES = 1     # the noise lands in the evaluate phase of this cycle (1: the first, after the
                     # DC precharged state), and the run stops at the end of the averaging window;
                     # against the evaluate of cycle 2 run to its end the excess agrees within
                     # numerical noise (keeperbench.bench prints the comparison) at a third of the time


def _noise_job(b: lb.Block, c: Corner, run_dir: Path, amp: float, name: str,
               cycles: int = NOISE_CYCLES) -> spice.Job:
    """Noise on all 128 inputs of port 1 at once: every RS1 line (forced over its driver) and every
    storage gate Q, in the evaluate phase of cycle `cycles`; Q1 is the output."""
    v, T = c.vdd, TCLK
    clk = lb._clock(v, cycles, T)
    t0 = (cycles - 1) * T + T / 2 + lb.NOISE_START
    pts = [(0, 0.0), (t0, 0.0), (t0 + lb.NOISE_RISE, amp), (t0 + lb.NOISE_RISE + lb.NOISE_FLAT, amp),
           (t0 + lb.NOISE_RISE + lb.NOISE_FLAT + lb.NOISE_FALL, 0.0)]
    t_end = t0 + lb.NOISE_WINDOW
    forced = {i: pts for i in range(WORDS)}
    meas = "\n".join([f".meas tran out_avg avg v(q1) from={t0:.6g} to={t_end:.6g}",
                      f".meas tran in_avg avg v(rs1_0) from={t0:.6g} to={t_end:.6g}",
                      f".meas tran out_pk max v(q1) from={t0:.6g} to={t_end:.6g}"])
    body = _body(b, v, _sources(b, v, clk, {}, rs_force=forced, q_force=forced), "", meas, t_end, TSTEP)
    return spice.Job(name, body, c, run_dir, cell=b.name, options=OPTIONS, expect=("out_avg", "in_avg", "out_pk"))


def una_excess_at(b: lb.Block, c: Corner, run_dir: Path, amp: float) -> float:
    r = spice.run(_noise_job(b, c, run_dir, amp, f"col_una_check_{amp * 1000:.1f}mV"))
    return r["out_avg"] - r["in_avg"]


def una(b: lb.Block, c: Corner, run_dir: Path, points: int | None = None) -> dict:
    """UNA, average definition, by bisection of the noise amplitude to lb.UNA_RES (2 mV): one
    ngspice process at a time (about 10 runs), so that corners run side by side. The top of the
    bracket (UNA_TOP x VDD) is tried first: no flip there means immune up to it. `points` is
    accepted for the old grid's callers and ignored."""
    lo, hi = 0.0, lb.UNA_TOP * c.vdd
    tried = {}

    def excess(a: float) -> float:
        r = spice.run(_noise_job(b, c, run_dir, a, f"col_una_{a * 1000:.1f}mV"))
        tried[round(a, 6)] = r["out_avg"] - r["in_avg"]
        return tried[round(a, 6)]

    if excess(hi) < 0:
        return {"una_avg_v": hi, "una_avg_immune_to_top": True, "una_target_v": c.una_target,
                "una_runs": len(tried)}
    while hi - lo > lb.UNA_RES:
        mid = (lo + hi) / 2
        if excess(mid) >= 0:
            hi = mid
        else:
            lo = mid
    return {"una_avg_v": (lo + hi) / 2, "una_avg_immune_to_top": False, "una_target_v": c.una_target,
            "una_runs": len(tried)}


def verilog_check(model: Path, name: str, read: dict, v: float, run_dir: Path) -> list[str]:
    """The read bench's vectors through the column's Verilog model (Icarus): word READ_WORD
    stores 1 and SEL1 of it is high for two cycles, then an idle cycle, then SEL0 of PORT0_WORD
    (storing 0; port 0 reads the complement). Q1 and Q0 are strobed where run_read strobes them;
    a SPICE level above 0.9 VDD reads 1, below 0.1 VDD 0, between reads X and is a mismatch."""
    from keeperbench import vectors as vc
    T, w, w0 = TCLK, READ_WORD, PORT0_WORD
    lvl = lambda x: 1 if x > 0.9 * v else 0 if x < 0.1 * v else "x"   # noqa: E731
    want = [("precharge", "Q1", T + T / 2 - 10e-12, lvl(read["q_low_in_precharge_v"])),
            ("evaluate", "Q1", 2 * T - 10e-12, lvl(read["q_high_in_evaluate_v"])),
            ("idle", "Q1", 3 * T - 10e-12, lvl(read["idle_q_max_v"])),
            ("port0_precharge", "Q0", 3 * T + T / 2 - 10e-12, lvl(read["port0_q_low_in_precharge_v"])),
            ("port0_evaluate", "Q0", 4 * T - 10e-12, lvl(read["port0_q_high_in_evaluate_v"]))]
    ev = [(0.2e-9, f"SEL1_{w} = 1;"), (2 * T + 0.2e-9, f"SEL1_{w} = 0;"), (3 * T + 0.2e-9, f"SEL0_{w0} = 1;")]
    for c in range(4):
        ev += [(c * T + T / 2, "CLKIN = 1;"), ((c + 1) * T, "CLKIN = 0;")]
    ev += [(t, f'$display("S {tag} %b", {q});') for tag, q, t, _ in want]
    regs = ["CLKIN", "DIN"] + [f"SEL{p}_{i}" for p in (0, 1) for i in range(WORDS)]
    tb = ["`timescale 1ns/1ps", "module tb;"] + [f"  reg {r} = 0;" for r in regs]
    tb += ["  wire Q0, Q1;", "  wire VDD = 1'b1, VSS = 1'b0;",
           f"  {name} dut({', '.join(f'.{p}({p})' for p in regs + ['Q0', 'Q1', 'VDD', 'VSS'])});",
           ] + vc.timed_initial(f"dut.q = {WORDS}'b0; dut.q[{w}] = 1'b1;", ev)
    stdout = vc.run_icarus(tb, model, name, run_dir)
    got = {f[1]: f[2] for f in (ln.split() for ln in stdout.splitlines()) if len(f) == 3 and f[0] == "S"}
    bad = []
    for tag, _, _, s in want:
        g = got.get(tag)
        if s == "x" or g != str(s):
            bad.append(f"{tag}: spice {s}, verilog {g}")
    return bad


# --- energy per read: the column's own part and the part shared across a word (issue 12) ---------
WORD_SIZES = (8, 32)        # the next release's macro word, and the papers' register files


def _extracted(cell: str, build: Path) -> Path:
    from keeperbench.flow import CellFlow
    f = CellFlow(cell, build=build)
    if not f.pex.exists():
        f.build()
        f.extract()
    return f.pex


def shared_energy(c: Corner, run_dir: Path, build: Path, bits: int) -> dict:
    """Energy per read cycle of what a word of `bits` columns shares: the 2 x WORDS read-select
    drivers (the selected one charging an RS line of `bits` bit cells, the other 2 x WORDS - 1
    clocked with their select low) and the clock buffer's own energy (no load). From the
    extracted rs_driver (its rsdrv_tran bench, line load measured on the extracted bit cell)
    and the extracted okb_clkbuf_4 (benches/clkbuf_cycle.spice)."""
    from keeperbench import netlist as nl
    from keeperbench.cells import rs_driver as rd
    drv = _extracted("rs_driver", build)
    load = rd.line_load(drv.parent, c, run_dir)
    cl = load["c_per_bit_cell_f"] * bits
    t = spice.run(rd.tran_job(drv, c, run_dir, cl, name=f"rsdrv_tran_{bits}b"))
    e = rd.tran_results(t, c.vdd)
    buf = _extracted("okb_clkbuf_4", build)
    text, plist = nl.for_sim(buf, "okb_clkbuf_4")
    inst = nl.instance("Xbuf", "okb_clkbuf_4", plist, {p: nl.SUPPLY.get(p, p.lower()) for p in plist})
    body = spice.bench("clkbuf_cycle", netlist=text, inst=inst, vdd=c.vdd, tcyc=f"{TCLK:.6g}", tr=f"{lb.TR:.6g}")
    b = spice.run(spice.Job("clkbuf_cycle", body, c, run_dir, cell="okb_clkbuf_4", expect=("e_vdd", "q_in")))
    e_buf = b["e_vdd"] + c.vdd * b["q_in"]
    n_idle = 2 * WORDS - 1
    total = e["energy_read_cycle_j"] + n_idle * e["energy_idle_cycle_j"] + e_buf
    return {"bits": bits, "rs_line_f": cl, "driver_selected_j": e["energy_read_cycle_j"],
            "driver_idle_j": e["energy_idle_cycle_j"], "idle_drivers": n_idle, "clock_buffer_j": e_buf,
            "shared_j": total}


def energy_split(read: dict, c: Corner, run_dir: Path, build: Path) -> dict:
    """The column's energy per read split: own = total - what the 64 x 1 column shares with the
    other bits of a word (its drivers at a one-bit RS line, its clock buffer); per bit of an N-bit
    word = own + shared(N) / N, with the selected driver charging an N-bit RS line."""
    one = shared_energy(c, run_dir, build, 1)
    own = read["energy_read_j"] - one["shared_j"]
    out = {"energy_read_own_j": own, "energy_read_shared_1bit_j": one["shared_j"], "shared_1bit": one}
    for n in WORD_SIZES:
        s = shared_energy(c, run_dir, build, n)
        out[f"energy_read_per_bit_{n}b_j"] = own + s["shared_j"] / n
        out[f"shared_{n}bit"] = s
    return out
