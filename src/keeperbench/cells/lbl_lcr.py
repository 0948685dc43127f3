"""lbl_lcr: 16-way AND-OR local bit line in footless domino with a leakage-current-replica
(LCR) keeper, cdl/lbl_lcr.cdl. Seed 001 lists LCR in its comparison table (line 92) but draws
no schematic; the circuit is Lih, Tzartzanis and Walker's (IEEE JSSC 42 (2007) 48-55): the
conventional feedback keeper (gate OUT) plus ONE extra PMOS per gate, in series with it, whose
gate sits on the bias of a shared current mirror fed by a replica of the pull-down network's
leakage. The mirror is the project's replica_bias (one per column: its M_RN replicates one
port's 16 read stacks of this very bit cell, its M_RP is 0.50/0.13); the keeper therefore
sources a copy of the network's leakage, tracking corner and temperature, and fights a read
with no more than that.

Head half-slice (port 0; port 1 is its mirror image), VDD at the bottom, VSS at the top;
[head_lcr] sets the height and the NWell edge, [head] the CLK/BIAS Metal3 tracks and OUT exit:

    VSS ==================================================  ptap1
         [VSS] MN_INV [OUT]                                    NMOS band (output inverter)
           |  LBL->gate  |                                     NWell edge (head_lcr.nwell_y)
         ===== head.bias_y (Metal3 BIAS) ============+====     BIAS Metal2 on the slice centre
         [VDD] MP_INV [OUT]                          |         PMOS band A (output inverter)
         ===== head.clk_y (Metal3 CLK) ==============|====
                   OUT pc  BIAS pc -- Metal1 --------+ via1    y_k: the keeper pair's gates
                 CLK pc ----------------- CLK stack            y_clk
         [VDD] MP_PRE [LBL] MP_KF . MP_KB(Lk) [VDD]            PMOS band B (w_k wide)
    VDD ==================================================  ntap1

MP_KF (gate OUT) and MP_KB (gate BIAS) share an uncontacted diffusion (KP). BIAS is one net for
both ports: its Metal2 runs on the slice centre line (each half draws half of it) from the
Via1 on the gate row up to a Via2 on head.bias_y, its own Metal3 track, never a rail.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from keeperbench import devices as dv
from keeperbench.cells import head as hd
from keeperbench.devices import C, D, G
from keeperbench.layout import Cell
from keeperbench.rules import Rules
from keeperbench.tech import rule

NAME = "lbl_lcr"
CDL = "lbl_lcr.cdl"
HEAD = "lbl_lcr_head"
COMPANIONS = {HEAD: {"layout": "create_head", "cdl": None}}
MIRROR = "replica_bias"


@dataclass(frozen=True)
class Sizes:
    """Device sizes of the head (um). keeper_l is MP_KB's length: at 0.13 (M_RP's) the keeper
    mirrors the replica leakage 1:1; longer is weaker. Equal to cdl/lbl_lcr.cdl."""
    keeper_l: float = 0.18    # chosen by `keeperbench size lbl_lcr` (build/lbl_lcr/sizing.json)
    w_k: float = 0.50         # band B width: precharge, MP_KF, MP_KB (= M_RP's width, 1:1 mirror)
    wp_inv: float = 1.00      # output inverter PMOS (high-skew: the output rises on a read)
    wn_inv: float = 0.50      # output inverter NMOS


# MP_KB length, weakest first (W = Sizes.w_k); 0.13 is the 1:1 mirror of the replica.
KEEPER_LADDER = (0.50, 0.35, 0.25, 0.18, 0.13)
PDN_WL = (0.40, 2 * 0.13)     # one read port: two-high 0.40/0.13 stack as one device (W, 2L)


def keeper_w(s: Sizes) -> float:
    return s.w_k


def _up(v: float) -> float:
    return round(math.ceil(v / 0.005 - 1e-6) * 0.005, 4)


def head_half(r: Rules, s: Sizes = Sizes()) -> Cell:
    W2 = r.pitch_x / 2
    hh, hl = r["head"], r["head_lcr"]
    H, nw = hl["height"], hl["nwell_y"]
    c = Cell("half", W2, H)
    cw, enc, pad = rule("Cnt.a"), rule("Cnt.c"), rule("Cnt.a") / 2 + rule("Cnt.d")
    gl, m1w, m2w = rule("Gat.a"), r["metal1"]["width"], r["metal2"]["width"]
    th = r["taps"]["height"] / 2
    x0 = r["metal2"]["lbl0_x"] - cw / 2 - enc          # chains start under the bit line
    # --- band B: [VDD] PRE [LBL] KF . KB [VDD] ------------------------------------------------
    b0 = th + rule("pSD.d1") + rule("pSD.i")           # pSD stops pSD.d1 short of the ntap
    band_b = [(C, "VDD"), (G, "PRE"), (C, "LBL"), (G, "KF"), (D, "KP"), (G, "KB", s.keeper_l), (C, "VDD")]
    room = W2 - rule("Act.b") / 2 - x0
    if dv.chain_length(band_b) > room + 1e-9:
        raise r.error(f"keeper length {s.keeper_l} um does not fit the lbl_lcr head half-slice "
                      f"(band B needs {dv.chain_length(band_b):.3f} of {room:.3f} um)")
    bb = dv.chain(c, x0, b0, s.w_k, "p", band_b)
    btop = b0 + s.w_k
    y_clk = btop + rule("Cnt.e") + cw / 2 + rule("M1.c1")   # CLK gate contact row
    y_k = y_clk + 2 * pad + rule("Gat.b")                  # keeper gate contacts (OUT, BIAS)
    a0 = y_k + cw / 2 + rule("Cnt.e")
    aa = dv.chain(c, x0, a0, s.wp_inv, "p", [(C, "VDD"), (G, "INV"), (C, "OUT")])
    if nw < a0 + s.wp_inv + rule("NW.c") - 1e-9:
        raise r.error(f"head_lcr.nwell_y must be >= {a0 + s.wp_inv + rule('NW.c'):.3f} for these sizes")
    n0 = nw + rule("NW.d")
    nn = dv.chain(c, x0, n0, s.wn_inv, "n", [(C, "VSS"), (G, "INV"), (C, "OUT")])
    if H - th < n0 + s.wn_inv + rule("pSD.j") + rule("pSD.c1") - 1e-9:
        raise r.error(f"head_lcr.height must be >= {_up(n0 + s.wn_inv + rule('pSD.j') + rule('pSD.c1') + th)} "
                      "for the lbl_lcr head's NMOS band")
    xi, xo = aa.gate("INV"), aa.contact("OUT")
    c.paint("poly", xi - gl / 2, a0 + s.wp_inv, xi + gl / 2, n0)       # inverter gate N-to-P
    # supplies
    for x in bb.contacts["VDD"]:
        dv.wire(c, "m1", [(x, b0 + s.w_k / 2), (x, 0)], m1w)
    dv.wire(c, "m1", [(aa.contact("VDD"), a0 + s.wp_inv / 2), (aa.contact("VDD"), b0 + s.w_k / 2)], m1w)
    dv.wire(c, "m1", [(nn.contact("VSS"), n0 + s.wn_inv / 2), (nn.contact("VSS"), H)], m1w)
    # OUT: inverter drains, MP_KF's gate (its pad jogged left, a poly space clear of MP_KB)
    dv.wire(c, "m1", [(xo, a0 + s.wp_inv / 2), (xo, n0 + s.wn_inv / 2)], m1w)
    xkf, xkb = bb.gate("KF"), bb.gate("KB")
    xkfp = math.floor((xkb - s.keeper_l / 2 - rule("Gat.b") - pad) / 0.005 + 1e-6) * 0.005
    xkfp = min(xkf, round(xkfp, 4))
    c.paint("poly", xkf - gl / 2, btop, xkf + gl / 2, y_k)
    c.paint("poly", xkfp - pad, y_k - pad, xkf + gl / 2, y_k + pad)
    dv.poly_contact(c, xkfp, y_k)
    dv.wire(c, "m1", [(xo, a0 + s.wp_inv / 2), (xo, y_k), (xkfp, y_k)], m1w)
    # BIAS: MP_KB's gate, pad jogged right (a poly space clear of MP_KF's gate), Metal1 to the
    # slice centre, Via1, Metal2 up the centre line, Via2 onto head.bias_y
    xkbp = _up(max(xkb, xkf + gl / 2 + rule("Gat.b") + pad))
    c.paint("poly", xkb - s.keeper_l / 2, btop, xkb + s.keeper_l / 2, y_k)
    c.paint("poly", xkb - s.keeper_l / 2, y_k - pad, max(xkbp + pad, xkb + s.keeper_l / 2), y_k + pad)
    dv.poly_contact(c, xkbp, y_k)
    dv.wire(c, "m1", [(xkbp, y_k), (W2, y_k)], m1w)
    dv.via1(c, W2, y_k, m1_dir="h")
    c.paint("m2", W2 - m2w / 2, y_k - rule("V1.a") / 2 - rule("Vn.c1"), W2 + m2w / 2,
            hh["bias_y"] + rule("Vn.a") / 2 + rule("Vn.c1"))
    dv.via2(c, W2, hh["bias_y"], m2_dir="v", m3_dir="h")
    c.port("BIAS", "m3", c.paint("m3", 0, hh["bias_y"] - r["metal3"]["width"] / 2, W2,
                                  hh["bias_y"] + r["metal3"]["width"] / 2), "input")
    # OUT over to its Metal2 exit track
    y_lg = a0 + s.wp_inv + rule("Cnt.e") + cw / 2        # LBL -> inverter gate contact
    y_ov = y_lg + 2 * pad + rule("M1.b")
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
    dv.wire(c, "m2", [(xl, H), (xl, y_j), (xbl, y_j), (xbl, b0 + s.w_k / 2)], m2w)
    dv.via1(c, xbl, b0 + s.w_k / 2, m1_dir="h", m1_area=True, grow="-y")
    c.label("LBL", "m2", c.paint("m2", xl - m2w / 2, H - m2w, xl + m2w / 2, H))
    # CLK: precharge gate contact, Metal1 right to a via stack on the CLK Metal3 track
    xp = bb.gate("PRE")
    c.paint("poly", xp - gl / 2, btop, xp + gl / 2, y_clk)
    xpc = bb.contact("VDD") + m1w / 2 + rule("M1.b") + cw / 2   # a Metal1 space right of VDD's wire
    c.paint("poly", xp - gl / 2, y_clk - pad, xpc + pad, y_clk + pad)
    dv.poly_contact(c, xpc, y_clk, m1_dir="v")
    xv = xout + m2w + rule("Mn.b")                         # CLK via stack a Metal2 space past OUT
    if xv + m2w / 2 + rule("Mn.b") > W2 - m2w / 2 + 1e-9:
        raise r.error("lbl_lcr head: no Metal2 room between the CLK stack and the BIAS centre line")
    dv.wire(c, "m1", [(xpc, y_clk), (xv, y_clk)], m1w)
    dv.stack_m1_m3(c, xv, y_clk, hh["clk_y"], m2w, m1_wire=xv - xpc)
    c.port("CLK", "m3", c.paint("m3", 0, hh["clk_y"] - r["metal3"]["width"] / 2, W2,
                                 hh["clk_y"] + r["metal3"]["width"] / 2), "input", "clock")
    # where the damage test cuts the bias from the keeper: MP_KB's gate contact
    c.geometry = dict(xkbp=xkbp, y_k=y_k, xkb=xkb)
    return c


def create_head(r: Rules, s: Sizes = Sizes(), name: str = HEAD) -> Cell:
    """The head slice alone (DRC between tap cells; it has its own taps)."""
    hl = r["head_lcr"]
    half = head_half(r, s)
    c = hd.mirror_halves(name, r, half, {"OUT": ("OUT0", "OUT1"), "CLK": ("CLK", "CLK"),
                                         "BIAS": ("BIAS", "BIAS")},
                         {"LBL": ("LBL0", "LBL1")}, height=hl["height"], nwell_y=hl["nwell_y"])
    c.geometry = half.geometry
    return c


def create_layout(r: Rules, s: Sizes = Sizes(), name: str = NAME) -> Cell:
    head = create_head(r, s)
    blk = hd.local_block(name, r, head)
    blk.geometry = head.geometry
    return blk


def verilog_model(m: dict) -> str:
    from keeperbench.views import lbl_model
    return lbl_model(NAME, m, extra_inputs=("BIAS",))


# --- benches ------------------------------------------------------------------------------------
def bench_block(netlist, replica: Path | None = None):
    """The block with the shared replica mirror beside it (the extracted replica_bias, or its
    hand CDL beside a hand-CDL block), as lbl_partitioned's benches do; its current is counted
    with the block's (one mirror serves a column: this over-counts it). Block.extra['hold_dc']:
    the keeper sources a leakage-sized current, so holding is a DC property (one evaluate phase
    of nA against tens of fF cannot tell a keeper weaker than the leakage): the hold bench also
    solves the evaluate-held state with every word storing 1 as an operating point."""
    from keeperbench import lblbench as lb
    from keeperbench import netlist as nl
    from keeperbench.cells import lbl_partitioned as lp
    rep = Path(replica or lp.replica_netlist(netlist))
    rtext, rports = nl.for_sim(rep, MIRROR)
    conn = {p: nl.SUPPLY.get(p, p.lower()) for p in rports}
    blk = lb.load(Path(netlist), NAME)
    blk.extra.update({"bias_src": rtext.rstrip() + "\n" + nl.instance("Xrep", MIRROR, rports, conn),
                      "replica": str(rep), "hold_dc": True})
    return blk


def measure(flow, netlist, corner, run_dir, only=None) -> dict:
    """Every bench of lblbench on this netlist at the corner (port 1), the keepers biased by
    the extracted replica mirror."""
    from keeperbench import lblbench as lb
    b = bench_block(netlist)
    out = {"vdd": corner.vdd, "replica_netlist": Path(b.extra["replica"]).name}
    out.update(lb.run_all(b, corner, run_dir, only))
    lay = flow.layout()
    out["area_block_um2"] = lay.area
    out["area_head_um2"] = round(lay.width * flow.rules["head_lcr"]["height"], 4)
    return out
