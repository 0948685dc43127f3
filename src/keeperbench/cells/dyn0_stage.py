"""dyn0_stage: the main dynamic node (Dyn-0) stage of a diode-partitioned column, one read port,
shared by the column's four partitions (cdl/dyn0_stage.cdl; column_partitioned_merged).

As in Asyaei's circuit (seed 000, Fig. 2), but with the partition diodes of several local blocks
(lbl_dyn1_part, each block keeping only its Dyn-1 part) meeting on this node:
    M_Pre   precharge PMOS (CLK)
    M_P1    keeper PMOS, gate BIAS from the column's leakage-replica mirror (replica_bias)
    M_P2    keeper PMOS in series, gate OUT (lets go once the output rises)
    M_1     assist NMOS, gate OUT, in series with
    M_Eval  evaluate NMOS (CLK): keeps the assist from fighting the precharge
    output inverter M_PINV (2 fingers) / M_NINV, high-skew (OUT rises on a read); OUT is the
    column output Q of the port.
Why the assist's gate is OUT and not a block's N1: see cdl/dyn0_stage.cdl.

Slice, [dyn0_stage] in rules/slice.toml (VDD + ntap1 on the bottom edge, VSS + ptap1 on the top
edge, like the merge slice it replaces in the column):

    VSS ====================================================================  ptap1
         [VSS] EV [E] A1 [DYN]                  [OUT] NINV [VSS]          NMOS band
    yc   CLK: EV pc ---------- PRE pc  (Metal1, stacked onto dyn0_stage.clk_y, Metal3)
    yb   OUT: A1/P2 pc ------------------------> OUT column (Metal1)
    ya   BIAS: P1 pc (onto dyn0_stage.bias_y); DYN: Via1 <---- PINV gates' pc
    - - - - - - - - - - - - - - - NWell edge (dyn0_stage.nwell_y) - - - - - - - - - - - - - - -
         [VDD] P1 [KP] P2 [DYN] PRE [VDD]       [VDD] PINV [OUT] PINV [VDD]  PMOS band
                      DYN port (Metal2, dyn0_stage.dyn_x / in_y)   OUT leaves on Metal2 below
    VDD ====================================================================  ntap1

One poly line each for P2/A1 (OUT) and PINV/NINV (DYN); DYN joins the PMOS and NMOS drains on a
Metal2 column at dyn0_stage.dyn_x, where the column lands its Metal4 track (at in_y). The port-1
stage of a column is this cell rotated by 180 degrees (its track then lies at pitch - dyn_x).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from keeperbench import devices as dv
from keeperbench.cells.gbl_merge import rails_and_taps
from keeperbench.devices import C, G
from keeperbench.layout import Cell, box, snap
from keeperbench.rules import Rules
from keeperbench.tech import rule

NAME = "dyn0_stage"
CDL = "dyn0_stage.cdl"


@dataclass(frozen=True)
class Sizes:
    """Device sizes (um), L = 0.13; equal to cdl/dyn0_stage.cdl (whose comments say why)."""
    w_p: float = 0.50         # M_Pre, M_P1, M_P2 (one PMOS chain); M_P1 = replica_bias M_RP (1:1).
                              # 2.00 before issue 12: their drains and M_P2's gate load Dyn-0 and
                              # OUT; 0.50 read 9 % faster at tt, 13 % at ss (cdl/dyn0_stage.cdl)
    w_pinv: float = 2.50      # each of M_PINV's two fingers (5.0 um; 3.0 as in lbl_partitioned
                              # left the ss read unfinished: see cdl/dyn0_stage.cdl)
    w_ninv: float = 0.30      # M_NINV
    w_ae: float = 0.60        # M_1 and M_Eval


def _up(v: float) -> float:
    return round(math.ceil(v / 0.005 - 1e-6) * 0.005, 4)


def create_layout(r: Rules, s: Sizes = Sizes(), name: str = NAME) -> Cell:
    g = r["dyn0_stage"]
    W, H = r.pitch_x, g["height"]
    cw, enc, gl = rule("Cnt.a"), rule("Cnt.c"), rule("Gat.a")
    pad = cw / 2 + rule("Cnt.d")
    B2R = rule("Cnt.e") + cw / 2 + rule("M1.c1")             # band edge -> gate-contact row
    ROW = 2 * pad + rule("Gat.b")                             # pitch of stacked pad rows
    m1w, m2w, m3w = r["metal1"]["width"], r["metal2"]["width"], r["metal3"]["width"]
    th, hw = r["taps"]["height"] / 2, r["rails"]["width"] / 2
    c = Cell(name, W, H)

    # --- rails, taps, NWell (past the side edges, as the merge slice) ---------------------------
    rails_and_taps(c, r, g["nwell_y"])

    # --- PMOS band: keepers + precharge, and the output inverter's PMOS -------------------------
    py = th + rule("pSD.d1") + rule("pSD.i")                  # pSD stops pSD.d1 short of the ntap
    items_a = [(C, "VDD"), (G, "P1"), (C, "KP"), (G, "P2"), (C, "DYN"), (G, "PRE"), (C, "VDD")]
    x_d = g["dyn_x"]
    xa0 = x_d - (dv.chain_length(items_a[:5]) - cw / 2 - enc)
    if xa0 < rule("Act.b") / 2 - 1e-9:
        raise r.error(f"dyn0_stage.dyn_x = {x_d} too small: the PMOS chain would cross the left edge")
    a = dv.chain(c, xa0, py, s.w_p, "p", items_a)
    b = dv.chain(c, a.diff.x2 + rule("Act.b"), py, s.w_pinv, "p",
                 [(C, "VDD"), (G, "I1"), (C, "OUT"), (G, "I2"), (C, "VDD")])
    if b.diff.x2 > W - rule("Act.b") / 2 + 1e-9:
        raise r.error(f"dyn0_stage.dyn_x = {x_d} too large: the inverter PMOS crosses the right edge")
    for ch, w in ((a, s.w_p), (b, s.w_pinv)):
        for x in ch.contacts["VDD"]:
            dv.wire(c, "m1", [(x, py + w / 2), (x, 0)], m1w)
    ptop = py + max(s.w_p, s.w_pinv)

    # --- gate-contact rows ----------------------------------------------------------------------
    ya, yc = g["bias_y"], g["clk_y"]
    yb = _up((ya + yc) / 2)
    ny = _up(yc + B2R)                                        # NMOS band
    if ya < ptop + B2R - 1e-9 or yb - ya < ROW - 1e-9 or yc - yb < ROW - 1e-9:
        raise r.error(f"dyn0_stage.bias_y / clk_y must leave three gate-contact rows above the PMOS "
                      f"band: bias_y >= {ptop + B2R:.3f}, clk_y >= bias_y + {2 * ROW:.3f}")
    nw = g["nwell_y"]
    if not (ptop + rule("NW.c") - 1e-9 <= nw <= ny - rule("NW.d") + 1e-9):
        raise r.error(f"dyn0_stage.nwell_y = {nw} must lie in [{ptop + rule('NW.c'):.3f}, "
                      f"{ny - rule('NW.d'):.3f}]")
    ntop = ny + max(s.w_ae, s.w_ninv)
    need = ntop + rule("pSD.j") + rule("pSD.c1") + th
    if need > H + 1e-9:
        raise r.error(f"dyn0_stage.height = {H} is too low for these sizes (needs {_up(need)})")

    # --- NMOS band: [VSS] EV [E] A1 [DYN] under P1/P2/DYN; [OUT] NINV [VSS] under the inverter --
    cn = dv.chain(c, xa0, ny, s.w_ae, "n", [(C, "VSS"), (G, "EV"), (C, "E"), (G, "A1"), (C, "DYN")])
    dn = dv.chain(c, b.contact("OUT") - cw / 2 - enc, ny, s.w_ninv, "n",
                  [(C, "OUT"), (G, "NINV"), (C, "VSS")])
    assert abs(cn.gate("A1") - a.gate("P2")) < 1e-6 and abs(cn.contact("DYN") - x_d) < 1e-6
    assert abs(dn.gate("NINV") - b.gate("I2")) < 1e-6
    for ch, w in ((cn, s.w_ae), (dn, s.w_ninv)):
        x = ch.contacts["VSS"][0]
        dv.wire(c, "m1", [(x, ny + w / 2), (x, H)], m1w)

    # BIAS: M_P1's gate, contact at ya, stacked onto the bias track
    xp1 = a.gate("P1")
    c.paint("poly", xp1 - gl / 2, py + s.w_p, xp1 + gl / 2, ya + pad)
    dv.poly_contact(c, xp1, ya, "h")
    dv.stack_m1_m3(c, xp1, ya, ya, m2w, grow="-x")
    c.port("BIAS", "m3", c.paint("m3", 0, ya - m3w / 2, W, ya + m3w / 2), "input")
    # CLK: M_Pre's gate up to yc, M_Eval's gate down to yc; Metal1 between; stacked onto clk_y
    xpre, xev = a.gate("PRE"), cn.gate("EV")
    c.paint("poly", xpre - gl / 2, py + s.w_p, xpre + gl / 2, yc + pad)
    c.paint("poly", xev - gl / 2, yc - pad, xev + gl / 2, ny)
    dv.poly_contact(c, xpre, yc, "h")
    dv.poly_contact(c, xev, yc, "h")
    dv.wire(c, "m1", [(xev, yc), (xpre, yc)], m1w)
    dv.stack_m1_m3(c, xev, yc, yc, m2w, m1_wire=xpre - xev)
    c.port("CLK", "m3", c.paint("m3", 0, yc - m3w / 2, W, yc + m3w / 2), "input", "clock")
    # OUT: one poly for M_P2 and M_1; contact at yb, Metal1 to the inverter's output column
    xo2, xout = a.gate("P2"), b.contact("OUT")
    c.paint("poly", xo2 - gl / 2, py + s.w_p, xo2 + gl / 2, ny)
    dv.poly_contact(c, xo2, yb, "h")
    dv.wire(c, "m1", [(xo2, yb), (xout, yb)], m1w)
    dv.wire(c, "m1", [(xout, py + s.w_pinv / 2), (xout, ny + s.w_ninv / 2)], m1w)
    # inverter gates (DYN): I2 runs up to M_NINV, I1 joins it on a bar at ya; the contact left of
    # I1 on the bar, Metal1 left to a Via1 on the DYN column
    xi1, xi2 = b.gate("I1"), b.gate("I2")
    c.paint("poly", xi1 - gl / 2, py + s.w_pinv, xi1 + gl / 2, ya + gl / 2)
    c.paint("poly", xi2 - gl / 2, py + s.w_pinv, xi2 + gl / 2, ny)
    c.paint("poly", xi1 - gl / 2, ya - gl / 2, xi2 + gl / 2, ya + gl / 2)
    xip = _up(xi1 - gl / 2 - pad + 0.03)                      # the pad overlaps I1's poly
    if xip - pad < xpre + gl / 2 + rule("Gat.b") - 1e-9:
        raise r.error("dyn0_stage: no room for the inverter's gate contact")
    c.paint("poly", xip - pad, ya - pad, xi1, ya + pad)
    dv.poly_contact(c, xip, ya, "h")
    dv.wire(c, "m1", [(x_d, ya), (xip, ya)], m1w)
    dv.via1(c, x_d, ya, m1_dir="h", m2_dir="v")
    # DYN column (Metal2): PMOS drain, the inverter gates, NMOS drain; the column's landing at in_y
    y_in = g["in_y"]
    yv_p, yv_n = py + s.w_p / 2, ny + s.w_ae / 2
    dv.via1(c, x_d, yv_p, m1_dir="v", m2_dir="v")
    dv.via1(c, x_d, yv_n, m1_dir="v", m2_dir="v")
    y_lo = min(y_in, yv_p) - rule("V1.a") / 2 - rule("Vn.c1")
    c.paint("m2", x_d - m2w / 2, y_lo, x_d + m2w / 2, yv_n)
    c.port("DYN", "m2", box(x_d - m2w / 2, y_in - m2w / 2, x_d + m2w / 2, y_in + m2w / 2), "inout")
    # OUT pin: Via1 on the inverter PMOS drain, Metal2 down through the bottom edge
    yo = py + rule("V1.a") / 2 + rule("V1.c1") + enc
    dv.via1(c, xout, yo, m1_dir="v", m2_dir="v")
    dv.wire(c, "m2", [(xout, yo), (xout, 0)], m2w)
    c.port("OUT", "m2", c.paint("m2", xout - m2w / 2, 0, xout + m2w / 2, m2w), "output")
    for nm, ch, w in (("KP", a, s.w_p), ("E", cn, s.w_ae)):
        x = ch.contact(nm)
        c.label(nm, "m1", box(x - m1w / 2, ch.diff.y1 + enc, x + m1w / 2, ch.diff.y1 + w - enc))
    c.geometry = dict(ya=ya, yb=yb, yc=yc, ny=ny, ptop=ptop, x_d=x_d, xout=xout, xp1=xp1, xev=xev)
    return c


def verilog_model(m: dict | None = None) -> str:
    """CLK low: precharge, DYN pulled up, OUT = 0. CLK high: OUT rises once DYN is pulled low
    by a block (lbl_dyn1_part) and holds to the end of the phase. No delay of its own: the
    stage is timed in column_partitioned_merged."""
    from keeperbench.views import write_verilog
    ports = [("inout", "DYN"), ("input", "CLK"), ("input", "BIAS"), ("output", "OUT"),
             ("inout", "VDD"), ("inout", "VSS")]
    body = ["pullup (weak1) (DYN);",
            "reg o;",
            "always @(CLK or DYN)",
            "  if (CLK === 1'b0) o = 1'b0;",
            "  else if (CLK === 1'b1) begin if (DYN === 1'b0) o = 1'b1; end",
            "  else o = 1'bx;",
            "assign OUT = o;"]
    return write_verilog(NAME, ports, body, [],
                         comment="Shared Dyn-0 stage of the diode-partitioned column.\n"
                                 "No delay: timed in the column.")
