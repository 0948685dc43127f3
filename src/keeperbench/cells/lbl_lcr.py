"""lbl_lcr: 16-way AND-OR local bit line in footless domino with a leakage-current-replica
(LCR) keeper, cdl/lbl_lcr.cdl. Seed 001 lists LCR in its comparison table (line 92) but draws
no schematic; the circuit is Lih, Tzartzanis and Walker's (IEEE JSSC 42 (2007) 48-55): the
conventional feedback keeper (gate OUT) plus ONE extra PMOS per gate, in series with it, whose
gate sits on the bias of a shared current mirror fed by a replica of the pull-down network's
leakage. The mirror is the project's replica_bias (one per column: its M_RN replicates one
port's 16 read stacks as the bit cell was first drawn, 0.40 um, its M_RP is 0.50/0.13; MP_KB
0.60/0.13 makes up most of the 0.60 um stacks' extra leakage); the keeper therefore sources a
copy of the network's leakage, tracking corner and temperature, and fights a read with no more
than that.

Head half-slice (port 0; port 1 is its mirror image), VDD at the bottom, VSS at the top;
[head_lcr] sets the height and the NWell edge, [head] the CLK/BIAS Metal3 tracks and OUT exit:

    VSS ==================================================  ptap1
         [VSS] MN_INV [OUT]                                    NMOS band (output inverter)
           |  LBL->gates (poly bar over band A)  |             NWell edge (head_lcr.nwell_y)
                                   ====== Metal3 VDD bar (y_v2) to the VDD strap
         ===== head.bias_y (Metal3 BIAS) ============+====     BIAS Metal2 on the slice centre
         [VDD] MP_INV [OUT]   [OUT] MP_INV [VDD]     |         PMOS band A: A1 and A2, each half
         ===== head.clk_y (Metal3 CLK) ==============|====       of the output PMOS
                   OUT pc  BIAS pc -- Metal1 --------+ via1    y_k: the keeper pair's gates
                 CLK pc ----------------- CLK stack            y_clk
         [VDD] MP_PRE [LBL] MP_KF . MP_KB(Lk) [VDD]            PMOS band B (w_k wide)
    VDD ==================================================  ntap1

MP_KF (gate OUT) and MP_KB (gate BIAS) share an uncontacted diffusion (KP). BIAS is one net for
both ports: its Metal2 runs on the slice centre line (each half draws half of it) from the
Via1 on the gate row up to a Via2 on head.bias_y, its own Metal3 track, never a rail.
The output PMOS drives the column's ~70 fF Metal4 global line, so it is wide (issue 12); drawn as
two devices side by side (A1 under the bit line, A2 under OUT's Metal2 exit) it costs half the
head height of one finger, which the column's area budget needs (the replica mirror's row
already spends 77 um2 of it). A2's VDD reaches the VDD strap on a Metal3 bar (y_v2): on Metal1
the CLK and BIAS gate rows are in the way.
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
BENCH_CELLS = ("replica_bias",)    # extracted netlists its benches read (make builds them first)
HEAD = "lbl_lcr_head"
COMPANIONS = {HEAD: {"layout": "create_head", "cdl": None}}
MIRROR = "replica_bias"


@dataclass(frozen=True)
class Sizes:
    """Device sizes of the head (um), equal to cdl/lbl_lcr.cdl. keeper_l is MP_KB's length and
    w_k its width: at M_RP's 0.50/0.13 the keeper mirrors the replica's current 1:1, at 0.60/0.13
    1.2:1 (the replica still models 0.40 um read stacks; the bit cell's are 0.60 since issue 12,
    so the network leaks about 1.5 times the replica: 0.50/0.13 no longer holds at ff 125 C)."""
    keeper_l: float = 0.13    # the ladder's last rung: at w_k 0.60 the only one that holds at ff
                              # 125 C (0.18: LBL 0.82 V in DC, W scaled on the extracted block)
    w_k: float = 0.60         # band B width: precharge, MP_KF, MP_KB (1.2 x M_RP's width)
    wp_inv: float = 3.20      # output inverter PMOS, two devices of 1.605 + 1.595 (high-skew: it
                              # drives the ~70 fF Metal4 global line); the column's area budget
                              # limits it
    wn_inv: float = 0.30      # output inverter NMOS: narrow, so the inverter trips early as LBL falls


# MP_KB length, weakest first (W = Sizes.w_k); at 0.13 and W 0.50 the replica is mirrored 1:1.
# 0.35 and 0.50 no longer fit the head sized for speed (the second output PMOS's gate would sit
# too close to MP_KB's pad: the rule file's check refuses them), so the ladder starts at 0.25.
KEEPER_LADDER = (0.25, 0.18, 0.13)
PDN_WL = (0.60, 2 * 0.13)     # one read port: two-high 0.60/0.13 stack as one device (W, 2L)


A2_STEP = 0.01               # the second output PMOS starts this much above the first (pSD.a)


def keeper_w(s: Sizes) -> float:
    return s.w_k


def _up(v: float) -> float:
    return round(math.ceil(v / 0.005 - 1e-6) * 0.005, 4)


def head_dims(r: Rules, s: Sizes = Sizes()) -> dict:
    """The least head_lcr.nwell_y and head_lcr.height these sizes need (the bands stack in y:
    taps, band B, the CLK and keeper gate rows, band A, the NWell edge, the NMOS band, taps)."""
    cw, th = rule("Cnt.a"), r["taps"]["height"] / 2
    pad = cw / 2 + rule("Cnt.d")
    btop = th + rule("pSD.d1") + rule("pSD.i") + s.w_k
    y_k = btop + rule("Cnt.e") + cw / 2 + rule("M1.c1") + 2 * pad + rule("Gat.b")
    nw = _up(y_k + cw / 2 + rule("Cnt.e") + s.wp_inv / 2 + A2_STEP / 2 + rule("NW.c"))
    return {"nwell_y": nw, "height": _up(nw + rule("NW.d") + s.wn_inv + rule("pSD.j") + rule("pSD.c1") + th)}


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
    # band A: the output PMOS as two devices of wp_inv / 2 each (half the height of one finger):
    # A1 [VDD] INV [OUT] under the bit line as before, and A2 [OUT] INV [VDD] with its OUT contact
    # right under OUT's Metal2 exit (head.out0_x, a Via1 onto it) and its gate clear of the keeper
    # pads (a gate right of A1's OUT would sit over MP_KF's pad). A2's VDD has no Metal1 way down
    # (the CLK and BIAS gate rows cross): a Via1/Via2 stack lifts it to a Metal3 bar at y_v2 that
    # runs to the slice centre; the mirrored half continues it, and create_head drops it on the
    # VDD strap (metal2.vdd_x, in port 0's half) with one Via2.
    wa = s.wp_inv / 2 + A2_STEP / 2                         # A1's width; A2's is A2_STEP less
    aa = dv.chain(c, x0, a0, wa, "p", [(C, "VDD"), (G, "INV"), (C, "OUT")])
    xout = hh["out0_x"]
    # A2 starts 10 nm higher than A1: Magic's pSD (gates bloated 0.30, gaps under 0.37 closed)
    # then stays apart from band B's under A2 instead of joining it in a 0.2 um sliver (pSD.a)
    a2 = a0 + A2_STEP
    ab = dv.chain(c, xout - cw / 2 - enc, a2, a0 + wa - a2, "p", [(C, "OUT"), (G, "INV"), (C, "VDD")])
    if ab.diff.x2 > W2 - rule("Act.b") / 2 + 1e-9:
        raise r.error("lbl_lcr head: the second output PMOS does not fit the half-slice")
    if nw < a0 + wa + rule("NW.c") - 1e-9:
        raise r.error(f"head_lcr.nwell_y must be >= {a0 + wa + rule('NW.c'):.3f} for these sizes")
    dv.via1(c, xout, a0 + wa / 2, m1_dir="v")             # A2's OUT onto OUT's Metal2
    xv2 = ab.contact("VDD")
    m3w = r["metal3"]["width"]
    # the stack's Metal2 keeps a Metal2 space above the BIAS Metal2 on the centre line (it ends a
    # Via2 landing above head.bias_y), its Metal3 a space above the BIAS Metal3 track
    v2e = rule("Vn.a") / 2 + rule("Vn.c1")
    y_v2 = _up(max(a0 + wa / 2, hh["bias_y"] + 2 * v2e + rule("Mn.b"),
                   hh["bias_y"] + m3w / 2 + rule("Mn.b") + v2e))
    top_v2 = y_v2 - v2e + rule("Mn.d") / m2w               # Metal2 landing of minimum area, upward
    c.paint("m1", xv2 - cw / 2 - rule("M1.c1"), a2 + enc, xv2 + cw / 2 + rule("M1.c1"),
            max(a0 + wa - enc, y_v2 + rule("V1.a") / 2 + rule("V1.c1")))
    dv.via1(c, xv2, y_v2, m1_dir="v")
    dv.via2(c, xv2, y_v2, m2_dir="v", m3_dir="h")
    c.paint("m2", xv2 - m2w / 2, y_v2 - v2e, xv2 + m2w / 2, _up(top_v2))
    c.paint("m3", r["metal2"]["vdd_x"] - m3w / 2, y_v2 - m3w / 2, W2, y_v2 + m3w / 2)
    n0 = nw + rule("NW.d")
    nn = dv.chain(c, x0, n0, s.wn_inv, "n", [(C, "VSS"), (G, "INV"), (C, "OUT")])
    if H - th < n0 + s.wn_inv + rule("pSD.j") + rule("pSD.c1") - 1e-9:
        raise r.error(f"head_lcr.height must be >= {_up(n0 + s.wn_inv + rule('pSD.j') + rule('pSD.c1') + th)} "
                      "for the lbl_lcr head's NMOS band")
    xi, xo, xi2 = aa.gate("INV"), aa.contact("OUT"), ab.gate("INV")
    c.paint("poly", xi - gl / 2, a0 + wa, xi + gl / 2, n0)             # inverter gate N-to-P
    # supplies
    for x in bb.contacts["VDD"]:
        dv.wire(c, "m1", [(x, b0 + s.w_k / 2), (x, 0)], m1w)
    dv.wire(c, "m1", [(aa.contact("VDD"), a0 + wa / 2), (aa.contact("VDD"), b0 + s.w_k / 2)], m1w)
    dv.wire(c, "m1", [(nn.contact("VSS"), n0 + s.wn_inv / 2), (nn.contact("VSS"), H)], m1w)
    # OUT: inverter drains, MP_KF's gate (its pad jogged left, a poly space clear of MP_KB)
    dv.wire(c, "m1", [(xo, a0 + wa / 2), (xo, n0 + s.wn_inv / 2)], m1w)
    xkf, xkb = bb.gate("KF"), bb.gate("KB")
    xkfp = math.floor((xkb - s.keeper_l / 2 - rule("Gat.b") - pad) / 0.005 + 1e-6) * 0.005
    xkfp = min(xkf, round(xkfp, 4))
    c.paint("poly", xkf - gl / 2, btop, xkf + gl / 2, y_k)
    c.paint("poly", xkfp - pad, y_k - pad, xkf + gl / 2, y_k + pad)
    dv.poly_contact(c, xkfp, y_k)
    dv.wire(c, "m1", [(xo, a0 + wa / 2), (xo, y_k), (xkfp, y_k)], m1w)
    # BIAS: MP_KB's gate, pad jogged right (a poly space clear of MP_KF's gate), Metal1 to the
    # slice centre, Via1, Metal2 up the centre line, Via2 onto head.bias_y
    xkbp = _up(max(xkb, xkf + gl / 2 + rule("Gat.b") + pad))
    c.paint("poly", xkb - s.keeper_l / 2, btop, xkb + s.keeper_l / 2, y_k)
    c.paint("poly", xkb - s.keeper_l / 2, y_k - pad, max(xkbp + pad, xkb + s.keeper_l / 2), y_k + pad)
    dv.poly_contact(c, xkbp, y_k)
    if xi2 - gl / 2 - rule("Gat.b") < max(xkbp + pad, xkb + s.keeper_l / 2) - 1e-9:
        raise r.error("lbl_lcr head: the second output PMOS's gate is too close to MP_KB's pad")
    dv.wire(c, "m1", [(xkbp, y_k), (W2, y_k)], m1w)
    dv.via1(c, W2, y_k, m1_dir="h")
    c.paint("m2", W2 - m2w / 2, y_k - rule("V1.a") / 2 - rule("Vn.c1"), W2 + m2w / 2,
            hh["bias_y"] + rule("Vn.a") / 2 + rule("Vn.c1"))
    dv.via2(c, W2, hh["bias_y"], m2_dir="v", m3_dir="h")
    c.port("BIAS", "m3", c.paint("m3", 0, hh["bias_y"] - r["metal3"]["width"] / 2, W2,
                                  hh["bias_y"] + r["metal3"]["width"] / 2), "input")
    # OUT over to its Metal2 exit track
    y_lg = a0 + wa + rule("Cnt.e") + cw / 2              # LBL -> inverter gate contact
    y_ov = y_lg + 2 * pad + rule("M1.b")
    xout = hh["out0_x"]
    dv.wire(c, "m1", [(xo, y_ov), (xout, y_ov)], m1w)
    dv.via1(c, xout, y_ov, m1_dir="h")
    dv.wire(c, "m2", [(xout, y_ov), (xout, 0)], m2w)
    c.port("OUT", "m2", c.paint("m2", xout - m2w / 2, 0, xout + m2w / 2, m2w), "output")
    # LBL: Metal2 from the top, to the inverter gate and down to the precharge/keeper drain
    xl = r["metal2"]["lbl0_x"]
    xlg = xo - m1w / 2 - rule("M1.b") - cw / 2 - rule("M1.c1")   # pc a Metal1 space left of OUT
    c.paint("poly", xlg - pad, y_lg - pad, xi2 + gl / 2, y_lg + pad)   # joins both fingers' gates
    c.paint("poly", xi2 - gl / 2, a0 + wa, xi2 + gl / 2, y_lg)         # A2's gate up to the bar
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
    c.geometry = dict(xkbp=xkbp, y_k=y_k, xkb=xkb, y_v2=y_v2)
    return c


def create_head(r: Rules, s: Sizes = Sizes(), name: str = HEAD) -> Cell:
    """The head slice alone (DRC between tap cells; it has its own taps)."""
    hl = r["head_lcr"]
    half = head_half(r, s)
    c = hd.mirror_halves(name, r, half, {"OUT": ("OUT0", "OUT1"), "CLK": ("CLK", "CLK"),
                                         "BIAS": ("BIAS", "BIAS")},
                         {"LBL": ("LBL0", "LBL1")}, height=hl["height"], nwell_y=hl["nwell_y"])
    dv.via2(c, r["metal2"]["vdd_x"], half.geometry["y_v2"], m2_dir="v", m3_dir="h")   # A2's VDD bar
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
