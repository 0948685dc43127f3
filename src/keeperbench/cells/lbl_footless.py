"""lbl_footless: 16-way AND-OR local bit line in standard footless domino (cdl/lbl_footless.cdl).

Head half-slice (port 0; port 1 is its mirror image), VDD at the bottom, VSS at the top:

    VSS ====================================  ptap1
         [VSS] MN_INV [OUT]                    NMOS band (output inverter)
           |  LBL->gate  |                     NWell edge (head.nwell_y)
         [VDD] MP_INV [OUT]                    PMOS band A (output inverter, high-skew)
                 CLK pc     keeper pc (OUT)    gate contacts; CLK via stack up to Metal3
         [VDD] MP_PRE [LBL] MP_K [VDD]         PMOS band B (precharge, keeper of length Lk)
    VDD ====================================  ntap1

LBL comes down on Metal2 from the bit cells; OUT leaves on Metal2 (head.out0_x) at the bottom.
The pull-down network is the 16 read ports of the bit cells above (two-high NMOS stacks).
"""
from __future__ import annotations

from dataclasses import dataclass

from keeperbench import devices as dv
from keeperbench.cells import head as hd
from keeperbench.devices import C, G
from keeperbench.layout import Cell
from keeperbench.rules import Rules
from keeperbench.tech import rule

NAME = "lbl_footless"
CDL = "lbl_footless.cdl"
COMPANIONS = {"lbl_footless_head": {"layout": "create_head", "cdl": None}}


@dataclass(frozen=True)
class Sizes:
    """Device sizes of the head (um). The keeper's strength is set by its length."""
    keeper_l: float = 1.00    # chosen by `keeperbench size lbl_footless` (build/.../sizing.json)
    wp_pre: float = 0.30      # band B width: the keeper (and the precharge's lower part)
    wp_pre_up: float = 0.60   # the precharge's own width: band B's diffusion is notched up over it
                              # (0.30: LBL precharges too slowly at ss for the head to reset the global
                              # line inside the precharge half; a 0.60 um keeper would fight the read)
    wp_inv: float = 5.00      # output inverter PMOS (high-skew: the output rises on a read); it
                              # drives the ~70 fF Metal4 global line (1.0 um: LBL -> OUT 361 ps, tt);
                              # the fastest point of `keeperbench size column_footless` in the budget
    wn_inv: float = 0.30      # output inverter NMOS: narrow, so the inverter trips early as LBL falls
                              # (0.50: 47 ps slower at ss; the noise margin pays for it)


KEEPER_LADDER = (1.00, 0.80, 0.60, 0.45, 0.35, 0.25, 0.18, 0.13)   # Lk, weakest first (W = wp_pre)
PDN_WL = (0.40, 2 * 0.13)     # one read port: two-high 0.40/0.13 stack as one device (W, 2L)


def keeper_w(s: Sizes) -> float:
    return s.wp_pre


def bench_block(netlist):
    from keeperbench import lblbench as lb
    return lb.load(netlist, NAME)


def head_half(r: Rules, s: Sizes = Sizes()) -> Cell:
    W2 = r.pitch_x / 2
    hh = {**r["head"], **r["head_footless"]}          # the head's tracks, this head's height
    c = Cell("half", W2, hh["height"])
    cw, enc, pad = rule("Cnt.a"), rule("Cnt.c"), rule("Cnt.a") / 2 + rule("Cnt.d")
    gl, m1w, m2w = rule("Gat.a"), r["metal1"]["width"], r["metal2"]["width"]
    th = r["taps"]["height"] / 2
    x0 = r["metal2"]["lbl0_x"] - cw / 2 - enc          # chains start under the bit line
    # band B: precharge + keeper
    b0 = th + rule("pSD.d1") + rule("pSD.i")           # pSD stops pSD.d1 short of the ntap
    band_b = [(C, "VDD"), (G, "PRE"), (C, "LBL"), (G, "K", s.keeper_l), (C, "VDD")]
    room = W2 - rule("Act.b") / 2 - x0
    if dv.chain_length(band_b) > room + 1e-9:
        raise r.error(f"keeper length {s.keeper_l} um does not fit the head half-slice "
                      f"(band B needs {dv.chain_length(band_b):.3f} of {room:.3f} um)")
    bb = dv.chain(c, x0, b0, s.wp_pre, "p", band_b)
    top_b = b0 + max(s.wp_pre, s.wp_pre_up)
    if s.wp_pre_up > s.wp_pre:     # the notch: from the chain's VDD end past the precharge gate by the
        x_n = bb.gate("PRE") + gl / 2 + rule("Act.c")               # drain extension
        c.paint("pdiff", bb.diff.x1, b0, max(x_n, bb.contact("LBL")), top_b)
    y_clk = top_b + rule("Cnt.e") + cw / 2 + rule("M1.c1")          # CLK gate contact
    y_k = y_clk + 2 * pad + rule("Gat.b")               # keeper gate contact (above)
    a0 = y_k + cw / 2 + rule("Cnt.e")
    aa = dv.chain(c, x0, a0, s.wp_inv, "p", [(C, "VDD"), (G, "INV"), (C, "OUT")])
    if hh["nwell_y"] < a0 + s.wp_inv + rule("NW.c") - 1e-9:
        raise r.error(f"head.nwell_y must be >= {a0 + s.wp_inv + rule('NW.c'):.3f} for the footless head")
    n0 = hh["nwell_y"] + rule("NW.d")
    nn = dv.chain(c, x0, n0, s.wn_inv, "n", [(C, "VSS"), (G, "INV"), (C, "OUT")])
    if hh["height"] - th < n0 + s.wn_inv + rule("pSD.j") + rule("pSD.c1") - 1e-9:
        raise r.error("head.height too small for the footless head's NMOS band; raise it")
    xi, xo = aa.gate("INV"), aa.contact("OUT")
    c.paint("poly", xi - gl / 2, a0 + s.wp_inv, xi + gl / 2, n0)       # inverter gate N-to-P
    # supplies
    for x in bb.contacts["VDD"]:
        dv.wire(c, "m1", [(x, b0 + s.wp_pre / 2), (x, 0)], m1w)
    dv.wire(c, "m1", [(aa.contact("VDD"), a0 + s.wp_inv / 2), (aa.contact("VDD"), b0 + s.wp_pre / 2)], m1w)
    dv.wire(c, "m1", [(nn.contact("VSS"), n0 + s.wn_inv / 2), (nn.contact("VSS"), hh["height"])], m1w)
    # OUT: inverter drains, keeper gate, Metal2 exit
    dv.wire(c, "m1", [(xo, a0 + s.wp_inv / 2), (xo, n0 + s.wn_inv / 2)], m1w)
    xk = bb.gate("K")
    c.paint("poly", xk - s.keeper_l / 2, b0 + s.wp_pre, xk + s.keeper_l / 2, y_k)
    dv.poly_contact(c, xk, y_k)
    dv.wire(c, "m1", [(xo, a0 + s.wp_inv / 2), (xo, y_k), (xk, y_k)], m1w)
    y_lg = a0 + s.wp_inv + rule("Cnt.e") + cw / 2        # LBL -> inverter gate contact
    y_ov = y_lg + 2 * pad + rule("M1.b")                   # OUT over to its Metal2 exit track
    xout = hh["out0_x"]
    dv.wire(c, "m1", [(xo, y_ov), (xout, y_ov)], m1w)
    dv.via1(c, xout, y_ov, m1_dir="h")
    dv.wire(c, "m2", [(xout, y_ov), (xout, 0)], m2w)
    c.port("OUT", "m2", c.paint("m2", xout - m2w / 2, 0, xout + m2w / 2, m2w), "output")
    # LBL: Metal2 from the top, to the inverter gate and down to the precharge/keeper drain
    xl = r["metal2"]["lbl0_x"]
    xlg = xo - m1w / 2 - rule("M1.b") - cw / 2 - rule("M1.c1")   # pc a Metal1 space left of OUT
    c.paint("poly", xlg - pad, y_lg - pad, xi + gl / 2, y_lg + pad)
    dv.poly_contact(c, xlg, y_lg)
    dv.wire(c, "m1", [(xlg, y_lg), (xl, y_lg)], m1w)
    dv.via1(c, xl, y_lg, m1_dir="h", m1_area=True, grow="+y")
    xbl = bb.contact("LBL")
    y_j = (y_clk + y_k) / 2
    dv.wire(c, "m2", [(xl, hh["height"]), (xl, y_j), (xbl, y_j), (xbl, b0 + s.wp_pre / 2)], m2w)
    dv.via1(c, xbl, b0 + s.wp_pre / 2, m1_dir="h", m1_area=True, grow="-y")
    c.label("LBL", "m2", c.paint("m2", xl - m2w / 2, hh["height"] - m2w, xl + m2w / 2, hh["height"]))
    # CLK: precharge gate contact, Metal1 right to a via stack on the CLK Metal3 track
    xp = bb.gate("PRE")
    c.paint("poly", xp - gl / 2, b0 + s.wp_pre, xp + gl / 2, y_clk)
    xpc = bb.contact("VDD") + m1w / 2 + rule("M1.b") + cw / 2   # a Metal1 space right of VDD's wire
    c.paint("poly", xp - gl / 2, y_clk - pad, xpc + pad, y_clk + pad)
    dv.poly_contact(c, xpc, y_clk, m1_dir="v")
    xv = xout + m2w + rule("Mn.b")                         # CLK via stack a Metal2 space past OUT
    dv.wire(c, "m1", [(xpc, y_clk), (xv, y_clk)], m1w)
    dv.stack_m1_m3(c, xv, y_clk, hh["clk_y"], m2w, m1_wire=xv - xpc)
    c.port("CLK", "m3", c.paint("m3", 0, hh["clk_y"] - r["metal3"]["width"] / 2, W2,
                                 hh["clk_y"] + r["metal3"]["width"] / 2), "input", "clock")
    return c


def create_head(r: Rules, s: Sizes = Sizes(), name: str = "lbl_footless_head") -> Cell:
    """The head slice alone (DRC between tap cells; it has its own taps)."""
    hf = r["head_footless"]
    return hd.mirror_halves(name, r, head_half(r, s),
                            {"OUT": ("OUT0", "OUT1"), "CLK": ("CLK", "CLK")},
                            {"LBL": ("LBL0", "LBL1")}, height=hf["height"], nwell_y=hf["nwell_y"])


def create_layout(r: Rules, s: Sizes = Sizes(), name: str = NAME) -> Cell:
    return hd.local_block(name, r, create_head(r, s))


def verilog_model(m: dict) -> str:
    from keeperbench.views import lbl_model
    return lbl_model(NAME, m)


def measure(flow, netlist, corner, run_dir, only=None) -> dict:
    """Every bench of lblbench on this netlist at the corner (port 1); `only` picks some of
    read, leak, una, hold."""
    from keeperbench import lblbench as lb
    blk = bench_block(netlist)
    out = {"vdd": corner.vdd}
    out.update(lb.run_all(blk, corner, run_dir, only))
    lay = flow.layout()
    out["area_block_um2"] = lay.area
    out["area_head_um2"] = round(lay.width * flow.rules["head_footless"]["height"], 4)
    return out
