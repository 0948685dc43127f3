"""lbl_footer: 16-way AND-OR local bit line in domino with a diode-connected footer
(Daimary/Aneesh, seed 001, Fig. 3), cdl/lbl_footer.cdl.

The footer sits under the 16-way network: the read stacks' sources are not the storage ground
but a read-ground line RGNDp per port (bitcell_rg, Metal2 through the column). In the head,
per port, RGNDp reaches VSS through
    MN_Dp  a diode-connected NMOS (gate = drain = RGNDp): in standby the network's leakage
           lifts RGNDp until the diode carries it; the stacks then see a negative Vgs, more
           body effect and less Vds (the paper's stacking effect);
    MN_Ep  an evaluate switch beside it (gate CLK, two fingers): the read current flows
           through it, so the read neither stalls near Vtn nor starts from a foot node left
           charged by the last cycle (a plain diode does both; see the CDL and the report).
Sizes(switch=False) draws the plain diode footer (all three fingers diodes) for that record.

Head half-slice (port 0; port 1 is its mirror image), VDD at the bottom, VSS at the top:

    VSS ==================================================  ptap1
         [VSS] MN_INV [OUT]    [RGND] D [VSS] E [RGND] E [VSS|   NMOS band; the last VSS
           |                     |  Dpc    \\__E poly bar_/   |   contact is shared with the
           |  LBL->gate   RGND Metal1 link (RGND Metal2 via)  |   mirrored port-1 half
         [VDD] MP_INV [OUT]              E pc - CLK            PMOS band A (output inverter)
                          CLK Metal3 track (head.clk_y) ----- via stack (CLK jumper on Metal2)
               OUT -> keeper pc -> OUT exit (Metal2, slice_rg.out0_x)
         [VDD] MP_PRE [LBL] MP_K [VDD]                         PMOS band B (precharge, keeper)
    VDD ==================================================  ntap1
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from keeperbench import devices as dv
from keeperbench.cells import bitcell_rg
from keeperbench.cells import head as hd
from keeperbench.devices import C, G
from keeperbench.layout import Cell
from keeperbench.rules import Rules, slice_rg_view
from keeperbench.tech import rule

NAME = "lbl_footer"
CDL = "lbl_footer.cdl"
COMPANIONS = {"lbl_footer_head": {"layout": "create_head", "cdl": None}}


@dataclass(frozen=True)
class Sizes:
    """Device sizes of the head (um). The keeper's strength is set by its length."""
    keeper_l: float = 1.60    # chosen by `keeperbench size lbl_footer` (build/lbl_footer/sizing.json);
                              # the longest that fits band B: 0.60/1.60 is 1.25x the first 0.30/1.00
    wp_pre: float = 0.60      # band B width: precharge and keeper. 0.30 did not precharge in time
                              # at ss: the column's clock falls slowly (the footer switches load it),
                              # RS falls late, and LBL, then the global line, were still mid-way at
                              # the end of precharge (Q stuck high; extracted column_footer, ss)
    wp_inv: float = 4.00      # output inverter PMOS (high-skew: the output rises on a read); it
                              # drives the ~70 fF Metal4 global line (1.0 um: LBL -> OUT 367 ps, tt)
    wn_inv: float = 0.30      # output inverter NMOS: narrow, so the inverter trips early as LBL falls
    w_foot: float = 1.00      # footer finger width (diode and each evaluate-switch finger); the read
                              # current flows through the switch's two fingers (0.50: +40 ps at tt)
    switch: bool = True       # False: the plain diode footer (three diode fingers), which fails


KEEPER_LADDER = (1.60, 1.20, 1.00, 0.80, 0.60, 0.45, 0.35, 0.25, 0.18, 0.13)   # Lk, weakest first (W = wp_pre)
PDN_WL = (0.40, 2 * 0.13)     # one read port: two-high 0.40/0.13 stack as one device (W, 2L)


def keeper_w(s: Sizes) -> float:
    return s.wp_pre


def footer_chain(s: Sizes) -> list[tuple]:
    """RGND - D - VSS - E - RGND - E - VSS; the last VSS contact lies on the slice's centre line
    and is shared with the mirrored half. Plain diode: E fingers are diodes too."""
    e = "E" if s.switch else "D2"
    e2 = "E2" if s.switch else "D3"
    return [(C, "RGND"), (G, "D"), (C, "VSS"), (G, e), (C, "RGND"), (G, e2), (C, "VSS")]


def bench_block(netlist):
    from keeperbench import lblbench as lb
    return lb.load(netlist, NAME)


def head_half(r: Rules, s: Sizes = Sizes()) -> Cell:
    """r: the [slice_rg] view of the template."""
    W2 = r.pitch_x / 2
    hh = {**r["head"], **r["head_footer"]}            # the head's tracks, this head's height
    H = hh["height"]
    c = Cell("half", W2, H)
    cw, enc, pad = rule("Cnt.a"), rule("Cnt.c"), rule("Cnt.a") / 2 + rule("Cnt.d")
    gl, m1w, m2w = rule("Gat.a"), r["metal1"]["width"], r["metal2"]["width"]
    half_c = cw / 2 + enc
    th = r["taps"]["height"] / 2
    m2 = r["metal2"]
    x0 = m2["lbl0_x"] - half_c                          # chains start under the bit line
    # --- band B: precharge + keeper (as lbl_footless) ----------------------------------------
    b0 = th + rule("pSD.d1") + rule("pSD.i")
    band_b = [(C, "VDD"), (G, "PRE"), (C, "LBL"), (G, "K", s.keeper_l), (C, "VDD")]
    room = W2 - rule("Act.b") / 2 - x0
    if dv.chain_length(band_b) > room + 1e-9:
        raise r.error(f"keeper length {s.keeper_l} um does not fit the lbl_footer head half-slice "
                      f"(band B needs {dv.chain_length(band_b):.3f} of {room:.3f} um)")
    bb = dv.chain(c, x0, b0, s.wp_pre, "p", band_b)
    y_clk = b0 + s.wp_pre + rule("Cnt.e") + cw / 2 + rule("M1.c1")
    y_k = y_clk + 2 * pad + rule("Gat.b")
    a0 = y_k + cw / 2 + rule("Cnt.e")
    # --- band A: output inverter PMOS -------------------------------------------------------
    aa = dv.chain(c, x0, a0, s.wp_inv, "p", [(C, "VDD"), (G, "INV"), (C, "OUT")])
    if hh["nwell_y"] < a0 + s.wp_inv + rule("NW.c") - 1e-9:
        raise r.error(f"head_footer.nwell_y must be >= {a0 + s.wp_inv + rule('NW.c'):.3f} for the lbl_footer head")
    # --- NMOS band: inverter NMOS at the left, the footer chain ending on the centre line ------
    n0 = hh["nwell_y"] + rule("NW.d")
    if H - th < n0 + max(s.wn_inv, s.w_foot) + rule("pSD.j") + rule("pSD.c1") - 1e-9:
        raise r.error("head_footer.height too small for the lbl_footer head's NMOS band; narrow the "
                      "footer (Sizes.w_foot) or raise the head")
    nn = dv.chain(c, x0, n0, s.wn_inv, "n", [(C, "VSS"), (G, "INV"), (C, "OUT")])
    fc = footer_chain(s)
    xf0 = W2 + half_c - dv.chain_length(fc)
    if xf0 - nn.diff.x2 < rule("Act.b") - 1e-9:
        raise r.error("the footer chain does not fit beside the inverter NMOS; widen slice_rg.pitch_x")
    ff = dv.chain(c, xf0, n0, s.w_foot, "n", fc)
    xi, xo = aa.gate("INV"), aa.contact("OUT")
    c.paint("poly", xi - gl / 2, a0 + s.wp_inv, xi + gl / 2, n0)       # inverter gate N-to-P

    # --- supplies ----------------------------------------------------------------------------
    for x in bb.contacts["VDD"]:
        dv.wire(c, "m1", [(x, b0 + s.wp_pre / 2), (x, 0)], m1w)
    dv.wire(c, "m1", [(aa.contact("VDD"), a0 + s.wp_inv / 2), (aa.contact("VDD"), b0 + s.wp_pre / 2)], m1w)
    for x in nn.contacts["VSS"]:
        dv.wire(c, "m1", [(x, n0 + s.wn_inv / 2), (x, H)], m1w)
    for x in ff.contacts["VSS"]:
        dv.wire(c, "m1", [(x, n0 + s.w_foot / 2), (x, H)], m1w)

    # --- OUT: inverter drains, keeper gate, Metal2 exit right of the VDD strap ----------------
    dv.wire(c, "m1", [(xo, a0 + s.wp_inv / 2), (xo, n0 + s.wn_inv / 2)], m1w)
    xk = bb.gate("K")
    c.paint("poly", xk - s.keeper_l / 2, b0 + s.wp_pre, xk + s.keeper_l / 2, y_k)
    dv.poly_contact(c, xk, y_k)
    xout = hh["out0_x"]
    dv.wire(c, "m1", [(xo, a0 + s.wp_inv / 2), (xo, y_k), (xout, y_k)], m1w)
    dv.via1(c, xout, y_k, m1_dir="h")
    dv.wire(c, "m2", [(xout, y_k), (xout, 0)], m2w)
    c.port("OUT", "m2", c.paint("m2", xout - m2w / 2, 0, xout + m2w / 2, m2w), "output")

    # --- LBL: Metal2 from the top, to the inverter gate and the precharge/keeper drain --------
    y_lg = a0 + s.wp_inv + rule("Cnt.e") + cw / 2
    xl = m2["lbl0_x"]
    xlg = xo - m1w / 2 - rule("M1.b") - cw / 2 - rule("M1.c1")
    c.paint("poly", xlg - pad, y_lg - pad, xi + gl / 2, y_lg + pad)
    dv.poly_contact(c, xlg, y_lg)
    dv.wire(c, "m1", [(xlg, y_lg), (xl, y_lg)], m1w)
    dv.via1(c, xl, y_lg, m1_dir="h", m1_area=True, grow="+y")
    xbl = bb.contact("LBL")
    y_j = (y_clk + y_k) / 2
    dv.wire(c, "m2", [(xl, H), (xl, y_j), (xbl, y_j), (xbl, b0 + s.wp_pre / 2)], m2w)
    dv.via1(c, xbl, b0 + s.wp_pre / 2, m1_dir="h", m1_area=True, grow="-y")
    c.label("LBL", "m2", c.paint("m2", xl - m2w / 2, H - m2w, xl + m2w / 2, H))

    # --- RGND: Metal2 from the top, a via onto a Metal1 link under the footer band that joins
    # both RGND contacts and the diode's gate contact (the gate-drain tie) ----------------------
    y_r = n0 - rule("Cnt.e") - cw / 2                   # gate contacts just below the NMOS band
    xr = m2["rgnd0_x"]
    # the via steps right of the inverter's OUT Metal1 by a Metal1 space
    xrv = xo + m1w / 2 + rule("M1.b") + rule("V1.a") / 2 + rule("V1.c1")
    xrv = max(xr, _snap_up(xrv))
    dv.wire(c, "m2", [(xr, H), (xr, y_r), (xrv, y_r)], m2w)
    dv.via1(c, xrv, y_r, m1_dir="h")
    xrg = ff.contacts["RGND"]
    vh = rule("V1.a") / 2 + rule("V1.c")              # the via pad's half height: no notch to
    c.paint("m1", xrv, y_r - vh, min(xrg) + m1w / 2, y_r + vh)   # the first RGND wire
    xd = ff.gate("D")
    dv.wire(c, "m1", [(xrv, y_r), (max(xrg), y_r)], m1w)
    for x in xrg:
        dv.wire(c, "m1", [(x, y_r), (x, n0 + s.w_foot / 2)], m1w)
    c.paint("poly", xd - gl / 2, y_r, xd + gl / 2, n0)
    dv.poly_contact(c, xd, y_r)
    c.label("RGND", "m2", c.paint("m2", xr - m2w / 2, H - m2w, xr + m2w / 2, H))
    # the other two fingers' gates join below the band (a poly space under the diode's pad)
    g2, g3 = [x for k, x in ff.gates.items() if k != "D"]
    yb1 = n0 - rule("Gat.c")
    if s.switch:
        c.paint("poly", g2 - gl / 2, yb1 - gl, g3 + gl / 2, yb1)
    else:                                              # plain diode: all three gates on RGND
        c.paint("poly", xd - gl / 2, yb1 - gl, g3 + gl / 2, yb1)

    # --- CLK: precharge gate contact, Metal1 right to a via stack; the jumper continues up to the
    # evaluate switch's gate contact -----------------------------------------------------------
    xp = bb.gate("PRE")
    c.paint("poly", xp - gl / 2, b0 + s.wp_pre, xp + gl / 2, y_clk)
    xpc = bb.contact("VDD") + m1w / 2 + rule("M1.b") + cw / 2
    c.paint("poly", xp - gl / 2, y_clk - pad, xpc + pad, y_clk + pad)
    dv.poly_contact(c, xpc, y_clk, m1_dir="v")
    xv = xout + m2w + rule("Mn.b")                     # CLK jumper a Metal2 space past OUT
    dv.wire(c, "m1", [(xpc, y_clk), (xv, y_clk)], m1w)
    if s.switch:
        # E's gate contact: a Metal1 space plus via pad below the RGND link
        y_e = y_r - cw / 2 - rule("M1.b") - rule("V1.a") / 2 - rule("V1.c") - rule("M1.c1")
        y_e = _snap_down(min(y_e, yb1 - gl - rule("Gat.b") - pad))   # pad a poly space off the bar
        c.paint("poly", g2 - gl / 2, y_e, g2 + gl / 2, yb1)
        dv.poly_contact(c, g2, y_e)
        dv.wire(c, "m1", [(g2, y_e), (xv, y_e)], m1w)
        dv.via1(c, xv, y_clk, m1_dir="h")
        dv.via2(c, xv, hh["clk_y"], m2_dir="v", m3_dir="h")
        dv.via1(c, xv, y_e, m1_dir="h")
        dv.wire(c, "m2", [(xv, y_clk), (xv, y_e)], m2w)
    else:
        dv.stack_m1_m3(c, xv, y_clk, hh["clk_y"], m2w, m1_wire=xv - xpc)
    c.port("CLK", "m3", c.paint("m3", 0, hh["clk_y"] - r["metal3"]["width"] / 2, W2,
                                 hh["clk_y"] + r["metal3"]["width"] / 2), "input", "clock")
    return c


def _snap_up(v: float) -> float:
    return round(math.ceil(v / 0.005 - 1e-6) * 0.005, 4)


def _snap_down(v: float) -> float:
    return round(math.floor(v / 0.005 + 1e-6) * 0.005, 4)


def create_head(r: Rules, s: Sizes = Sizes(), name: str = "lbl_footer_head") -> Cell:
    """The head slice alone (DRC between tap cells; it has its own taps), at the [slice_rg] pitch."""
    rv = slice_rg_view(r)
    hf = r["head_footer"]
    return hd.mirror_halves(name, rv, head_half(rv, s),
                            {"OUT": ("OUT0", "OUT1"), "CLK": ("CLK", "CLK")},
                            {"LBL": ("LBL0", "LBL1"), "RGND": ("RGND0", "RGND1")},
                            height=hf["height"], nwell_y=hf["nwell_y"])


def create_layout(r: Rules, s: Sizes = Sizes(), name: str = NAME) -> Cell:
    rv = slice_rg_view(r)
    head = create_head(r, s)
    blk = hd.local_block(name, rv, head, bc=bitcell_rg.create_layout(r))
    for nm, layer, rr in head.labels:       # local_block keeps the head's ports, not its labels
        if nm.startswith("RGND"):
            blk.label(nm, layer, rr)
    return blk


def verilog_model(m: dict) -> str:
    from keeperbench.views import lbl_model
    return lbl_model(NAME, m)


def measure(flow, netlist, corner, run_dir, only=None) -> dict:
    """Every bench of lblbench on this netlist at the corner (port 1); `only` picks some of
    read, leak, una, hold. The head area is this variant's (the [slice_rg] pitch)."""
    from keeperbench import lblbench as lb
    blk = bench_block(netlist)
    out = {"vdd": corner.vdd}
    out.update(lb.run_all(blk, corner, run_dir, only))
    lay = flow.layout()
    out["area_block_um2"] = lay.area
    out["area_head_um2"] = round(lay.width * flow.rules["head_footer"]["height"], 4)
    return out


# --- the footer's own bench: the foot node through read cycles ----------------------------------
def foot_trace(netlist, corner, run_dir, name: str = NAME, cycles: int = 3) -> dict:
    """lblbench's read cycle (word 15 read in every cycle) with the foot node RGND1 probed:
    per cycle c, RGND1 when CLK rises (the charge left from before), LBL1's lowest level and
    OUT1 just before the select falls, and RGND1's peak in the evaluate phase. This is what
    separates the plain diode (the read stalls near Vtn, the foot stays charged) from the
    diode with the evaluate switch."""
    from keeperbench import lblbench as lb, spice
    from keeperbench import netlist as nl
    text, ports = nl.for_sim(netlist, name, [f"Q_{i}" for i in range(lb.WORDS)] + ["LBL0", "LBL1", "RGND1"])
    b = lb.Block(name, text, ports, {})
    v, T = corner.vdd, lb.TCLK
    clk = lb._clock(v, cycles + 1)
    rs1 = {lb.WORDS - 1: lb._pulse_in_eval(v, list(range(cycles)))}
    meas = []
    for k in range(cycles):
        te, tend = k * T + T / 2, (k + 1) * T - lb.TRS - lb.TR - 10e-12
        meas += [f".meas tran rgnd_at_eval{k} find v(rgnd1) at={te:.6g}",
                 f".meas tran rgnd_max{k} max v(rgnd1) from={te:.6g} to={(k + 1) * T:.6g}",
                 f".meas tran lbl_min{k} min v(lbl1) from={te:.6g} to={(k + 1) * T:.6g}",
                 f".meas tran out_end{k} find v(out1) at={tend:.6g}"]
    body = spice.bench("lbl_cycle", netlist=b.text, inst=b.inst(lb._conn(b)),
                       sources=lb._sources(b, v, clk, rs1), ic=lb._ic(v, {lb.WORDS - 1}, b),
                       meas="\n".join(meas), tstop=f"{(cycles + 1) * T:.6g}", tstep=lb.TSTEP_READ,
                       cload=lb.CLOAD)
    r = spice.run(spice.Job(f"foot_{corner.name}", body, corner, run_dir, cell=name,
                            expect=tuple(f"out_end{k}" for k in range(cycles))))
    return {k: [r[f"{k}{i}"] for i in range(cycles)] for k in ("rgnd_at_eval", "rgnd_max", "lbl_min", "out_end")}
