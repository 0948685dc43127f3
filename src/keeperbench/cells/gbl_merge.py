"""gbl_merge: the global bit-line merge, an N-input dynamic OR (footless domino), one read port,
drawn at the slice pitch under the column (cdl/gbl_merge.cdl; gbl_merge4 is the 4-input
instance, cdl/gbl_merge4.cdl).

The inputs are the outputs of the local blocks above (OUT of each lbl head: low in precharge,
rising on a read), so the network needs no foot. A 64-word column uses 4 of the 8 inputs; the
unused ones are tied to VSS by the column.

Slice (VDD + ntap1 on the bottom edge, VSS + ptap1 on the top edge, like a head slice):

    VSS ==================================================================  ptap1
         [VSS] IN0 [X] IN1 [VSS] IN2 [X] ... IN7 [VSS]        pull-downs (NMOS), VSS wires up
         ----------------- X bus (Metal1) ------------------+
         IN0..IN7 gate contacts + Via1: Metal2 inputs from the |  X down the right column (Metal1);
         top edge                                              |  VSS down on Metal2 beside it
                                              [OUT] INV [VSS]  |  output inverter NMOS
    - - - - - - - - - - NWell edge (gbl_merge.nwell_y)  - - - -+ - - -
         CLK pc (-> Metal3 clk_y)   K pc      X (Metal2) to the precharge drain and inverter gate
         [VDD] PRE [X] K [VDD]                [OUT] INV [VDD] output inverter PMOS (high-skew)
    VDD ==================================================================  ntap1
         OUT leaves on Metal2 (gbl_merge.out_x) through the bottom edge.
"""
from __future__ import annotations

from dataclasses import dataclass

from keeperbench import devices as dv
from keeperbench.devices import C, G
from keeperbench.layout import Cell, box, snap
from keeperbench.rules import Rules
from keeperbench.tech import rule

NAME = "gbl_merge"
CDL = "gbl_merge.cdl"
BENCH_CELLS = ("gbl_merge4",)    # extracted netlists its benches read (make builds them first)
FAN_IN = 8
USED = 4                 # inputs a 64-word column uses (4 local blocks of 16)
COMPANIONS = {"gbl_merge4": {"layout": "create_four", "cdl": "gbl_merge4.cdl"},
              "gbl_merge_pair": {"layout": "create_pair", "cdl": None}}


@dataclass(frozen=True)
class Sizes:
    """Device sizes (um)."""
    wn_pd: float = 1.60       # each pull-down (gate = one local-block output); 0.60 in the first draft
    wp_pre: float = 0.30      # precharge and keeper band
    keeper_l: float = 0.13
    wp_inv: float = 2.50      # output inverter PMOS (high-skew: the output rises on a read); was 1.00
    wn_inv: float = 0.50      # output inverter NMOS


def rails_and_taps(c: Cell, r: Rules, nwell_y: float) -> None:
    """VDD + ntap1 on the bottom edge, VSS + ptap1 on the top edge, NWell up to nwell_y and past
    the side edges: the frame of every slice under the column (merge and Dyn-0 stages)."""
    W, H = c.width, c.height
    th, hw, enc = r["taps"]["height"] / 2, r["rails"]["width"] / 2, rule("Cnt.c")
    c.paint("nwell", -rule("NW.c"), -th - rule("NW.e"), W + rule("NW.c"), nwell_y)
    for net, y, tap, cont, use in (("VDD", 0.0, "nsd", "nsc", "power"), ("VSS", H, "psd", "psc", "ground")):
        c.paint(tap, 0, y - th, W, y + th)
        c.paint(cont, enc, y - th + enc, W - enc, y + th - enc)
        c.port(net, "m1", c.paint("m1", 0, y - hw, W, y + hw), "inout", use)


def create_layout(r: Rules, fan_in: int = FAN_IN, s: Sizes = Sizes(), name: str | None = None) -> Cell:
    if not isinstance(fan_in, int) or isinstance(fan_in, bool) or fan_in < 1:
        raise r.error(f"gbl_merge: fan_in must be a positive int, not {fan_in!r}")
    name = name or (NAME if fan_in == FAN_IN else f"{NAME}{fan_in}")
    g = r["gbl_merge"]
    W, H = r.pitch_x, g["height"]
    cw, enc = rule("Cnt.a"), rule("Cnt.c")
    pad = cw / 2 + rule("Cnt.d")
    eol = cw / 2 + rule("M1.c1")                      # Metal1 half-width over a contact column
    v1e = rule("V1.a") / 2 + rule("V1.c1")            # Via1 Metal1 pad, long half
    v1s = rule("V1.a") / 2 + rule("V1.c")             # Via1 Metal1 pad, short half
    v2e = rule("V1.a") / 2 + rule("Vn.c1")            # Via1 Metal2 pad, long half
    gl, m1w, m2w, m3w = rule("Gat.a"), r["metal1"]["width"], r["metal2"]["width"], r["metal3"]["width"]
    m1b, m2b = rule("M1.b"), rule("Mn.b")
    th, hw = r["taps"]["height"] / 2, r["rails"]["width"] / 2
    tap_gap = th + rule("pSD.d1") + rule("pSD.i")
    act_half = rule("Act.b") / 2
    c = Cell(name, W, H)

    # --- rails, taps, NWell (past the side edges, as in the head slices) ----------------------
    rails_and_taps(c, r, g["nwell_y"])

    # --- pull-down band under the VSS tap: [VSS] IN0 [X] IN1 [VSS] ... -------------------------
    items = [(C, "VSS")]
    for i in range(fan_in):
        items += [(G, f"IN{i}"), (C, "X" if i % 2 == 0 else "VSS")]
    yp1 = H - tap_gap
    yp0 = yp1 - s.wn_pd
    pd = dv.chain(c, act_half, yp0, s.wn_pd, "n", items)
    gx = [pd.gate(f"IN{i}") for i in range(fan_in)]
    for x in pd.contacts["VSS"]:
        dv.wire(c, "m1", [(x, yp1 - enc), (x, H)], m1w)
    bus_hi = yp0 + enc - m1b                          # X bus a Metal1 space under the VSS columns
    bus_y = bus_hi - m1w / 2
    xr1 = gx[-1] + v1e + m1b + m1w / 2                # X column: a space right of the last pad
    if xr1 + m1w / 2 > W - m1b / 2 + 1e-9:
        raise r.error(f"gbl_merge: fan_in {fan_in} does not fit the slice pitch {W}")
    for x in pd.contacts["X"]:
        dv.wire(c, "m1", [(x, yp0 + enc), (x, bus_y)], m1w)
    dv.wire(c, "m1", [(pd.contact("X"), bus_y), (xr1, bus_y)], m1w)
    c.label("X", "m1", box(xr1 - m1w / 2, bus_y - m1w / 2, xr1 + m1w / 2, bus_y + m1w / 2))
    # input gate contacts a Metal1 space under the bus, Via1 on each, Metal2 up to the top edge
    yg = bus_hi - m1w - m1b - v1s
    grow = snap(rule("M1.d") / (2 * v1e) + 0.0024)    # Via1 pad grown down to the minimum area
    for i, x in enumerate(gx):
        c.paint("poly", x - gl / 2, yg, x + gl / 2, yp0)
        dv.poly_contact(c, x, yg)
        dv.via1(c, x, yg, m1_dir="h", m2_dir="v", m1_area=True, grow="-y")
        c.port(f"IN{i}", "m2", c.paint("m2", x - m2w / 2, yg - v2e, x + m2w / 2, H), "input")
    pads_lo = yg + v1s - grow                         # lowest Metal1 of the input pads
    # X leaves the pad row down the right column, jogs left onto a Via1 below the input Metal2
    y_xt = min(pads_lo - m1b - v1s, yg - v2e - m2b - v2e)
    x_xv = xr1 - 2 * v1e + m1w / 2 + 0.005
    dv.wire(c, "m1", [(xr1, bus_y), (xr1, y_xt), (x_xv, y_xt)], m1w)
    dv.via1(c, x_xv, y_xt, m1_dir="h", m2_dir="v")

    # --- output inverter: NMOS band under the pad row, PMOS band above the VDD tap --------------
    # VSS column on Metal2 at the right edge; the inverter hangs on it, in the same place for
    # every fan-in (only the pull-down band and the X bus change with it)
    xr2 = W - act_half - cw / 2 - enc
    if xr2 < max(gx[-1], x_xv) + m2w + m2b - 1e-9 or xr2 + m2w / 2 > W - m2b / 2 + 1e-9:
        raise r.error(f"gbl_merge: no room for the VSS column at fan_in {fan_in}")
    yi1 = y_xt - v1s - m1b + enc                      # NMOS top: its contact Metal1 a space under X's pad
    yi0 = yi1 - s.wn_inv
    if yi0 < g["nwell_y"] + rule("NW.d") - 1e-9:
        raise r.error(f"gbl_merge.height {H} too small: the inverter NMOS would reach the NWell; "
                      f"raise it by {g['nwell_y'] + rule('NW.d') - yi0:.3f}")
    ni_items = [(C, "OUT"), (G, "INV"), (C, "VSS")]
    xi0 = xr2 + cw / 2 + enc - dv.chain_length(ni_items)
    ni = dv.chain(c, xi0, yi0, s.wn_inv, "n", ni_items)
    x_inv, x_out = ni.gate("INV"), ni.contact("OUT")
    b0 = tap_gap                                      # PMOS bands start a tap spacing above the ntap
    if b0 + max(s.wp_inv, s.wp_pre) + rule("NW.c") > g["nwell_y"] + 1e-9:
        raise r.error("gbl_merge.nwell_y too low for the PMOS bands; raise it")
    pi = dv.chain(c, xi0, b0, s.wp_inv, "p", [(C, "OUT"), (G, "INV"), (C, "VDD")])
    assert abs(pi.gate("INV") - x_inv) < 1e-6
    dv.wire(c, "m1", [(pi.contact("VDD"), b0 + enc), (pi.contact("VDD"), 0)], m1w)
    # VSS: Via1 at the top rail, Metal2 down the column, Via1 onto the NMOS source
    yim = (yi0 + yi1) / 2
    dv.via1(c, xr2, H, m1_dir="h", m2_dir="v")
    dv.wire(c, "m2", [(xr2, H), (xr2, yim)], m2w)
    dv.via1(c, xr2, yim, m1_dir="v", m2_dir="v")
    # inverter gate: one poly from the PMOS band to the NMOS band, contact right of it in the gap
    c.paint("poly", x_inv - gl / 2, b0 + s.wp_inv, x_inv + gl / 2, yi0)
    y_ipc = (b0 + s.wp_inv + yi0) / 2
    x_ipc = x_out + m1w / 2 + m1b + v1e
    c.paint("poly", x_inv - gl / 2, y_ipc - pad, x_ipc + pad, y_ipc + pad)
    dv.poly_contact(c, x_ipc, y_ipc)
    dv.via1(c, x_ipc, y_ipc, m1_dir="h", m2_dir="h")
    # its Metal1 grown to the minimum area in both directions (the gap row is tight either way)
    hh = min(y_ipc - (b0 + s.wp_inv - enc) - m1b, yi0 + enc - m1b - y_ipc)
    x_end = x_ipc - v1e + _ceil_grid(rule("M1.d") / (2 * hh))
    if x_end > W - m1b / 2 + 1e-9:
        raise r.error("gbl_merge: no room for the inverter gate contact's Metal1")
    c.paint("m1", x_ipc - v1e, y_ipc - hh, x_end, y_ipc + hh)
    # OUT: the two inverter drains joined
    dv.wire(c, "m1", [(x_out, b0 + s.wp_inv - enc), (x_out, yi0 + enc)], m1w)

    # --- precharge and keeper: [VDD] PRE [X] K [VDD] at the left of the PMOS region ------------
    bb = dv.chain(c, act_half, b0, s.wp_pre, "p",
                  [(C, "VDD"), (G, "PRE"), (C, "X"), (G, "K", s.keeper_l), (C, "VDD")])
    for x in bb.contacts["VDD"]:
        dv.wire(c, "m1", [(x, b0 + enc), (x, 0)], m1w)
    # CLK: gate contact above the band, left of the precharge gate, stacked up to the Metal3 track
    y_cpc = g["clk_y"]
    if y_cpc - cw / 2 < b0 + s.wp_pre + rule("Cnt.e") - 1e-9:
        raise r.error("gbl_merge.clk_y too low: the clock gate contact must clear the PMOS band")
    xp = bb.gate("PRE")
    # over the VDD contact (its wire goes down), its Metal2 a space left of X's Metal2 drop
    xbx = bb.contact("X")
    x_cpc = min(xp, xbx - m2w - m2b)
    if x_cpc + pad < xp - gl / 2 or x_cpc - v1e < m1b / 2:
        raise r.error("gbl_merge: no room for the clock gate contact")
    c.paint("poly", xp - gl / 2, b0 + s.wp_pre, xp + gl / 2, y_cpc + pad)
    c.paint("poly", min(x_cpc - pad, xp - gl / 2), y_cpc - pad, max(x_cpc + pad, xp + gl / 2), y_cpc + pad)
    dv.poly_contact(c, x_cpc, y_cpc)
    dv.via1(c, x_cpc, y_cpc, m1_dir="h", m2_dir="v", m1_area=True, grow="+x")
    dv.via2(c, x_cpc, y_cpc, m2_dir="v", m3_dir="h")
    need = max(0.0, rule("Mn.d") / m2w - 2 * v2e) / 2
    c.paint("m2", x_cpc - m2w / 2, y_cpc - v2e - snap(need + 0.0024), x_cpc + m2w / 2, y_cpc + v2e + snap(need + 0.0024))
    c.port("CLK", "m3", c.paint("m3", 0, y_cpc - m3w / 2, W, y_cpc + m3w / 2), "input", "clock")
    # keeper gate (OUT): contact above the clock contact; OUT runs to it on Metal1
    xk = bb.gate("K")
    y_k = y_cpc + v1s + m1b + m1w / 2
    c.paint("poly", xk - s.keeper_l / 2, b0 + s.wp_pre, xk + s.keeper_l / 2, y_k)
    dv.poly_contact(c, xk, y_k)
    dv.wire(c, "m1", [(xk, y_k), (x_out, y_k)], m1w)
    # X: Metal2 from the column via down to the gap row, over to the inverter gate and the
    # precharge drain
    dv.wire(c, "m2", [(x_xv, y_xt), (x_xv, y_ipc), (x_ipc, y_ipc)], m2w)
    dv.wire(c, "m2", [(x_xv, y_ipc), (xbx, y_ipc), (xbx, b0 + s.wp_pre / 2)], m2w)
    dv.via1(c, xbx, b0 + s.wp_pre / 2, m1_dir="h", m2_dir="v", m1_area=True, grow="-y")
    # OUT pin: Via1 hanging under the keeper line (its Metal2 a space below X's), Metal2 down
    # through the bottom edge
    xo = g["out_x"]
    y_ov = min(y_k, y_ipc - m2w / 2 - m2b - v2e)
    if y_ov + v1e < y_k - m1w / 2:
        raise r.error("gbl_merge: no room for the output via under the keeper line")
    dv.via1(c, xo, y_ov, m1_dir="v", m2_dir="v")
    dv.wire(c, "m2", [(xo, y_ov), (xo, 0)], m2w)
    c.port("OUT", "m2", c.paint("m2", xo - m2w / 2, 0, xo + m2w / 2, m2w), "output")
    return c


def _ceil_grid(v: float) -> float:
    import math
    from keeperbench.layout import GRID
    return round(math.ceil(v / GRID - 1e-9) * GRID, 4)


def create_four(r: Rules) -> Cell:
    """The 4-input instance (what a 64-word column strictly needs), for the unused-input cost."""
    return create_layout(r, fan_in=USED, name="gbl_merge4")


def create_pair(r: Rules) -> Cell:
    """The merge beside a copy of itself (neighbouring columns), for the DRC of abutment."""
    m = create_layout(r)
    p = Cell("gbl_merge_pair", 2 * m.width, m.height)
    p.place(m, 0, 0)
    p.place(m, m.width, 0)
    return p


# --- benches -----------------------------------------------------------------------------------
TCYC = "2n"          # clock period (1 ns precharge, 1 ns evaluate)
TR = "50p"           # edge time of the clock and the input (linear ramps)
TIN = "100p"         # the active input rises this long after the clock (the local block's delay)
CL = 5e-15           # load on OUT (stated: the port's output stage is not drawn)
PROBES = ["X"]


def _subckt(netlist) -> str:
    from keeperbench import netlist as nl
    for ln in nl._joined(netlist.read_text()):
        f = ln.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1].startswith(NAME):
            return f[1]
    return NAME


def _instance(netlist, used: int, subckt: str | None = None) -> tuple[str, str, list[str]]:
    """(netlist text, instance line, input ports): IN0 active, IN1..IN(used-1) quiet on their own
    source, the rest tied to vgnd."""
    from keeperbench import netlist as nl
    subckt = subckt or _subckt(netlist)
    text, plist = nl.for_sim(netlist, subckt, PROBES)
    ins = sorted((p for p in plist if p.startswith("IN")), key=lambda p: int(p[2:]))
    if used > len(ins):
        raise FlowError_(f"{subckt} has {len(ins)} inputs, {used} asked for")
    conn = {p: nl.SUPPLY.get(p, p.lower()) for p in plist}
    for i, p in enumerate(ins):
        conn[p] = "ina" if i == 0 else ("inq" if i < used else "vgnd")
    return text, nl.instance("Xgbl", subckt, plist, conn), ins


def FlowError_(msg):
    from keeperbench.errors import FlowError
    return FlowError(msg, cell=NAME, step="simulate")


def jobs_for(netlist, corner, run_dir, used: int = USED, tag: str = "", cl: float = CL):
    """The tran bench and the four leakage decks (2 hold states x 2 temperatures)."""
    from keeperbench import spice
    from keeperbench.corners import LEAKAGE_TEMPS
    text, inst, _ = _instance(netlist, used)
    jobs = [spice.Job(f"gbl_tran{tag}", spice.bench("gbl_tran", netlist=text, inst=inst, vdd=corner.vdd,
                                                   tcyc=TCYC, tr=TR, tin=TIN, cl=f"{cl:.4g}"),
                      corner, run_dir, cell=NAME,
                      expect=("t_in_out", "t_reset", "e_read_vdd", "e_idle_vdd", "q_pre_vdd"))]
    states = [(s, t) for s in ("precharge", "evaluate") for t in LEAKAGE_TEMPS]
    for s, t in states:
        clk = 0.0 if s == "precharge" else corner.vdd
        jobs.append(spice.Job(f"gbl_leak{tag}_{s}_{t:g}C",
                              spice.bench("gbl_leak", netlist=text, inst=inst, vdd=corner.vdd, clk=clk,
                                          cl=f"{cl:.4g}"),
                              corner.at(t), run_dir, temp=t, cell=NAME,
                              expect=("i_vdd", "i_clk", "i_in", "i_inq", "v_x", "v_out")))
    return jobs, states


def results(res: list[dict], states, vdd: float) -> dict:
    t = res[0]
    out = {
        "delay_in_to_out_s": t["t_in_out"],
        "delay_in_to_out_first_cycle_s": t["t_in_out_first"],
        "delay_in_to_x_fall_s": t["t_in_x"],
        "reset_clk_fall_to_out_fall_s": t["t_reset"],
        "out_rise_10_90_s": t["t_out_rise"],
        "out_late_in_read_evaluate_v": t["out_late_evaluate"],
        "x_droop_idle_evaluate_v": vdd - t["x_min_c4"],
        "out_glitch_idle_v": t["out_max_c4"],
        "x_after_precharge_v": t["x_pre_end"],
        "precharge_charge_after_read_c": t["q_pre_vdd"],
        "energy_read_cycle_j": t["e_read_vdd"] + vdd * (t["q_read_clk"] + t["q_read_in"]),
        "energy_read_cycle_by_source_j": {"vdd": t["e_read_vdd"], "clk": t["e_read_clk"], "in": t["e_read_in"],
                                          "clk_charge_x_vdd": vdd * t["q_read_clk"],
                                          "in_charge_x_vdd": vdd * t["q_read_in"]},
        "energy_idle_cycle_j": t["e_idle_vdd"] + vdd * t["q_idle_clk"],
        "energy_idle_cycle_by_source_j": {"vdd": t["e_idle_vdd"], "clk": t["e_idle_clk"],
                                          "clk_charge_x_vdd": vdd * t["q_idle_clk"]},
    }
    leak = {}
    for (s, temp), r in zip(states, res[1:]):
        clk = 0.0 if s == "precharge" else vdd
        leak[f"{s}_hold_{temp:g}C"] = {
            "vdd_current_a": -r["i_vdd"],
            "input_current_a": abs(r["i_clk"]) + abs(r["i_in"]) + abs(r["i_inq"]),
            "power_w": -(vdd * r["i_vdd"] + clk * r["i_clk"]),
            "x_v": r["v_x"], "out_v": r["v_out"]}
    out["leakage_inputs_low"] = leak
    return out


def four_input_netlist(flow_dir):
    """The 4-input instance's extracted netlist beside this cell's build (built when missing)."""
    from pathlib import Path

    from keeperbench.flow import CellFlow
    bdir = Path(flow_dir).parent
    pex = bdir / "gbl_merge4" / "gbl_merge4.pex.spice"
    if not pex.exists():
        f = CellFlow("gbl_merge4", build=bdir)
        f.build()
        f.extract()
    return pex


def measure(flow, netlist, corner, run_dir) -> dict:
    """The column's use of the 8-input merge (IN0..IN3 driven, IN4..IN7 tied to VSS) on the given
    netlist; the same benches on the extracted 4-input instance; the cost of the unused inputs."""
    from keeperbench import spice
    from keeperbench.spice import Job  # noqa: F401
    j8, states = jobs_for(netlist, corner, run_dir, used=USED, tag="")
    pex4 = four_input_netlist(flow.dir)
    j4, _ = jobs_for(pex4, corner, run_dir, used=USED, tag="_in4")
    res = spice.run_many(j8 + j4)
    r8, r4 = results(res[:len(j8)], states, corner.vdd), results(res[len(j8):], states, corner.vdd)
    v = corner.vdd
    cost = {
        "extra_x_capacitance_f": (r8["precharge_charge_after_read_c"] - r4["precharge_charge_after_read_c"]) / v,
        "extra_delay_s": r8["delay_in_to_out_s"] - r4["delay_in_to_out_s"],
        "extra_delay_rel": r8["delay_in_to_out_s"] / r4["delay_in_to_out_s"] - 1,
        "extra_energy_read_cycle_j": r8["energy_read_cycle_j"] - r4["energy_read_cycle_j"],
        "extra_leakage_power_w": {k: r8["leakage_inputs_low"][k]["power_w"] - r4["leakage_inputs_low"][k]["power_w"]
                                  for k in r8["leakage_inputs_low"]},
        "note": "8-input cell with IN4..IN7 tied to VSS vs the 4-input instance (gbl_merge4), "
                "both extracted; extra X capacitance = difference of the charge VDD delivers in the "
                "precharge after a read, over vdd",
    }
    lay = flow.layout()
    return {"vdd": v, "tcyc_s": 2e-9, "input_edge_s": 50e-12, "input_after_clock_s": 100e-12,
            "load_out_f": CL, "fan_in": FAN_IN, "inputs_used": USED,
            **r8, "four_input_instance": r4, "unused_inputs_cost": cost,
            "area_um2": lay.area, "size_um": [lay.width, lay.height]}


# --- Verilog model -----------------------------------------------------------------------------
def verilog_model(measure: dict | None = None, fan_in: int = FAN_IN, name: str = NAME) -> str:
    """Domino OR: OUT low while CLK is low (precharge); while CLK is high OUT rises when any input
    is high and holds until the next precharge. Delays IN -> OUT (rise) and CLK fall -> OUT fall
    from the tt measurement, when present."""
    from keeperbench.views import _ns, write_verilog
    m = measure or {}
    ins = [f"IN{i}" for i in range(fan_in)]
    sp: dict[str, float] = {}
    if "delay_in_to_out_s" in m and "reset_clk_fall_to_out_fall_s" in m:
        sp = {"tIN_OUT": _ns(m["delay_in_to_out_s"]), "tRESET": _ns(m["reset_clk_fall_to_out_fall_s"])}
        src = (f"measured at {m.get('corner', 'tt')} on {m.get('netlist', '?')}, "
               f"{m.get('inputs_used', USED)} inputs used, {m.get('load_out_f', CL) * 1e15:.0f} fF on OUT")
        d_in, d_clk = "(tIN_OUT, tRESET)", "(tIN_OUT, tRESET)"
    else:
        src = "no measurement found: zero-delay model"
        d_in = d_clk = "(0, 0)"
    any_in = " | ".join(ins)
    body = [
        "reg o;",
        "assign OUT = o;",
        "initial o = 1'b0;",
        "wire any = " + any_in + ";",
        "// precharge resets OUT; evaluate sets it when any input is high, the keeper holds it",
        "always @(CLK or any)",
        "  if (CLK === 1'b0) o = 1'b0;",
        "  else if (CLK === 1'b1) begin",
        "    if (any === 1'b1) o = 1'b1;",
        "    else if (any !== 1'b0 && o !== 1'b1) o = 1'bx;",
        "  end else o = 1'bx;",
    ]
    spec = [f"({p} => OUT) = {d_in};" for p in ins] + [f"(CLK => OUT) = {d_clk};"]
    ports = [("input", p) for p in ins] + [("input", "CLK"), ("output", "OUT"), ("inout", "VDD"), ("inout", "VSS")]
    return write_verilog(name, ports, body, spec, specparams=sp,
                         comment=f"Delays: {src}.\nInputs must be low while CLK is low (domino inputs); unused inputs tied low.")
