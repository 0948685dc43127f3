"""lbl_partitioned: 16-way AND-OR local bit line in diode-partitioned domino (Asyaei, seed 000,
Fig. 2), cdl/lbl_partitioned.cdl. The leakage-replica mirror is its own cell (replica_bias).

Per read port p the head holds (seed names, CDL suffix _Pp):
    Dyn-1 = LBLp, the 16 read stacks' node. It precharges through the partition diode M_D from
      Dyn-0 to about VDD - Vtn; the keeper M_K (gate N1) holds it from VDDLp.
    VDDLp = VDD - Vtn from a diode-connected NMOS M_DL; it supplies the N1 inverter (M_PN1/M_NN1,
      input LBLp) and M_K.
    Dyn-0 = DYNp, the main dynamic node: precharge M_Pre (CLK), keeper pair M_P1 (gate BIAS, from
      the shared replica mirror) + M_P2 (gate OUTp), the partition diode M_D (gate = drain = DYNp,
      source LBLp), the assist M_1 (gate N1) in series with the evaluate device M_Eval (CLK), and
      the output inverter (DYNp -> OUTp).

Head half-slice (port 0; port 1 is its mirror image), bottom to top; [head_partitioned] sets the
height and the NWell edge, [head] the CLK/BIAS Metal3 tracks and the OUT exit:

    VSS ===========================================================  ptap1
     B6  [LBL] M_D [DYN] M_D [LBL]                                      partition diode (2 fingers)
         e3: DYN bar (M_D gates, inverter gate, M_1's drain) -> DYN column
         e2: M_Eval gate -> CLK column;  OUT -> OUT column
     B5  [DYN] M_1 . M_Eval [VSS]         [OUT] M_NINV [VSS|centre]   assist + evaluate, inverter NMOS
         tv: VSS bar to the centre spine (VSS spine from the top down to here)
         ta: M_1 gate <- N1
     B4     [N1] M_NN1 [VSS]              [VDDL] M_DL [VDD|centre]    N1 inverter NMOS, VDDL diode
         yj: N1 jog;  yg2: M_NN1 gate pad -> LBL column, M_DL gate on the centre line (VDD)
         yg1: VDDL poly jumper (under the N1 Metal1) from the PMOS VDDL contact to M_DL's source
    - - - - - - - - - - - - NWell edge (head_partitioned.nwell_y) - - - - - - - - - - - - -
     B3  [LBL] M_K(Lk) [VDDL] M_PN1 [N1]                                LBL keeper, N1 inverter PMOS
         y1: M_K gate -> N1;  y2: M_PN1 gate <- LBL  (the cross-couple, below the band)
         t4: M_PINV gate -> DYN column
     B2                                   [OUT] M_PINV [VDD|centre]   output inverter PMOS
         t3: M_P2 gate (OUT) -> OUT column;  t2: DYN -> DYN column
         t1: M_P1 gate -> BIAS (Metal3 head.bias_y);  M_Pre gate -> CLK column (Metal3 head.clk_y)
     B1  [VDD] M_P1 [KP] M_P2 [DYN] M_Pre [VDD]                        keeper pair + precharge
    VDD ===========================================================  ntap1

Metal2 columns: LBL (metal2.lbl0_x, from the bit cells down to B3), DYN (B1 up to B6), CLK (t1 up
to e2; via onto head.clk_y), OUT (head.out0_x at the bottom edge, jogging to its column at the
half-slice edge, up to e2; vias a Metal1 space off the centre spines). BIAS: a via stack from M_P1's gate onto head.bias_y below the LBL column. Metal1 spines on
the centre line: VDD from the bottom rail to M_DL, VSS from the top rail down to B5.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from keeperbench import devices as dv
from keeperbench.cells import head as hd
from keeperbench.devices import C, D, G
from keeperbench.layout import Cell, box
from keeperbench.rules import Rules
from keeperbench.tech import rule

NAME = "lbl_partitioned"
CDL = "lbl_partitioned.cdl"
BENCH_CELLS = ("replica_bias", "lbl_footless")    # extracted netlists its benches read (make builds them first)
HEAD = "lbl_partitioned_head"
COMPANIONS = {HEAD: {"layout": "create_head", "cdl": None}}
PROBES = ["DYN0", "DYN1", "N1_1", "VDDL1"]     # internal nets the benches read (labels drawn)


@dataclass(frozen=True)
class Sizes:
    """Device sizes of the head (um), L = 0.13 except M_D (l_d) and the LBL keeper M_K, whose
    strength is set by its length (the sizing ladder). Equal to cdl/lbl_partitioned.cdl, whose
    comments record why each size is what it is (first drafts that failed, and the fixes)."""
    keeper_l: float = 0.50    # M_K length
    w_k: float = 0.30         # M_K width
    w_pre: float = 0.50       # M_Pre, M_P1, M_P2 (M_P1 mirrors replica_bias's M_RP, same size)
    w_pinv: float = 4.00      # output inverter PMOS (high-skew: DYN only falls to LBL + Vtn); it
                              # drives the ~70 fF Metal4 global line in the column (issue 12: 3.00)
    w_ninv: float = 0.60      # output inverter NMOS: it resets the global line in precharge (0.30
                              # left Q1 at 0.13 V at the end of precharge at ss in the column)
    w_pn1: float = 1.00       # N1 inverter PMOS (on VDDL, body on VDD: needs the width)
    w_nn1: float = 0.30       # N1 inverter NMOS
    w_dl: float = 0.30        # VDDL diode (small: VDDL, and LBL with it, creeps less when idle)
    w_ae: float = 0.60        # assist M_1 and evaluate M_Eval
    w_d: float = 2.50         # partition diode M_D, each of its two fingers (5.0 um in all)
    l_d: float = 0.30         # M_D's length: the halo makes a longer lv NMOS's Vt lower, which
                              # lowers the level DYN falls to through M_D (LBL + Vtn)


# M_K length, weakest first (W = Sizes.w_k). The longest that fits the half-slice is 0.50 um.
KEEPER_LADDER = (0.50, 0.40, 0.30, 0.22, 0.16, 0.13)
PDN_WL = (0.60, 2 * 0.13)     # one read port: two-high 0.60/0.13 stack as one device (W, 2L)


def keeper_w(s: Sizes) -> float:
    return s.w_k


# --- geometry helpers --------------------------------------------------------------------------
def _up(v: float) -> float:
    return round(math.ceil(v / 0.005 - 1e-6) * 0.005, 4)


def _k():
    cw, enc = rule("Cnt.a"), rule("Cnt.c")
    pad = cw / 2 + rule("Cnt.d")
    return dict(cw=cw, enc=enc, gl=rule("Gat.a"), pad=pad,
                b2r=rule("Cnt.e") + cw / 2 + rule("M1.c1"),   # band edge -> gate-contact row
                r2b=cw / 2 + rule("Cnt.e"),                    # gate-contact row -> band edge
                row=2 * pad + rule("Gat.b"))                   # pitch of stacked pad rows


def head_half(r: Rules, s: Sizes = Sizes(), dyn0_stage: bool = True) -> Cell:
    """dyn0_stage=False: the Dyn-1 part alone (B3, B4, the partition diode B6; no B1, B2, B5),
    for a column whose blocks share one Dyn-0 stage (cells/dyn0_stage.py): DYN leaves on its
    Metal2 column through the bottom edge (port DYN); no CLK, BIAS or OUT. Height and NWell edge
    from [head_partitioned_dyn1]."""
    k = _k()
    cw, enc, gl, pad, B2R, R2B, ROW = (k[n] for n in ("cw", "enc", "gl", "pad", "b2r", "r2b", "row"))
    hh, m2 = r["head"], r["metal2"]
    hp = r["head_partitioned" if dyn0_stage else "head_partitioned_dyn1"]
    W2 = r.pitch_x / 2
    H = hp["height"]
    m1w, m2w, m3w = r["metal1"]["width"], m2["width"], r["metal3"]["width"]
    th = r["taps"]["height"] / 2
    c = Cell("half", W2, H)
    x0 = m2["lbl0_x"] - cw / 2 - enc                       # chains start under the bit line
    xc = W2                                                # centre line (shared contacts, spines)
    xr0 = xc + cw / 2 + enc - dv.chain_length([(C, "a"), (G, "g"), (C, "b")])  # chains ending on it
    # Metal2 columns: LBL and DYN left of the VDD/VSS strap, CLK and OUT right of it
    x_lbl = m2["lbl0_x"]
    x_dyn = _up(x_lbl + m2w + rule("Mn.b"))
    strap = max(m2["vdd_x"], r.pitch_x - m2["vss_x"])
    x_clk = _up(strap + m2w + rule("Mn.b") + 0.1)
    x_out = _up(x_clk + m2w + rule("Mn.b"))                # OUT's vias (clear of the centre spines)
    # OUT's column runs at the slice-half edge, as far from the CLK column as it can (coupling)
    x_oc = math.floor((W2 - m2w / 2 - rule("Mn.b") / 2) / 0.005 + 1e-6) * 0.005
    if x_dyn + m2w / 2 + rule("Mn.b") > min(m2["vdd_x"], r.pitch_x - m2["vss_x"]) - m2w / 2 + 1e-9 \
            or x_out > x_oc + 1e-9:
        raise r.error("the lbl_partitioned head's four Metal2 columns do not fit around the straps")
    xout = hh["out0_x"]

    if dyn0_stage:
        # --- B1: [VDD] M_P1 [KP] M_P2 [DYN] M_Pre [VDD] ------------------------------------------
        b1y = th + rule("pSD.d1") + rule("pSD.i")              # pSD stops pSD.d1 short of the ntap
        b1 = dv.chain(c, x0, b1y, s.w_pre, "p", [(C, "VDD"), (G, "P1"), (C, "KP"), (G, "P2"),
                                                 (C, "DYN"), (G, "PRE"), (C, "VDD")])
        for x in b1.contacts["VDD"]:
            dv.wire(c, "m1", [(x, b1y + s.w_pre / 2), (x, 0)], m1w)
        top = b1y + s.w_pre
        t1, t2 = top + B2R, top + B2R + ROW
        t3 = t2 + ROW
        # BIAS: M_P1's gate -> stack onto head.bias_y under LBL's column (LBL stops above it)
        x = b1.gate("P1")
        c.paint("poly", x - gl / 2, top, x + gl / 2, t1)
        dv.poly_contact(c, x, t1, "h")
        dv.wire(c, "m1", [(x, t1), (x_lbl, t1)], m1w)
        dv.stack_m1_m3(c, x_lbl, t1, hh["bias_y"], m2w, m1_wire=x - x_lbl, grow="+x")
        # CLK: M_Pre's gate, jogged right onto the CLK column; via onto head.clk_y on the way up
        x = b1.gate("PRE")
        c.paint("poly", x - gl / 2, top, x + gl / 2, t1)
        c.paint("poly", x - gl / 2, t1 - pad, x_clk + pad, t1 + pad)
        dv.poly_contact(c, x_clk, t1, "v")
        dv.via1(c, x_clk, t1, m1_dir="v", m1_area=True, grow="+x")
        dv.via2(c, x_clk, hh["clk_y"], m2_dir="v", m3_dir="h")
        # DYN: the shared drain up to t2, left onto the DYN column
        x = b1.contact("DYN")
        dv.wire(c, "m1", [(x, b1y + s.w_pre / 2), (x, t2), (x_dyn, t2)], m1w)
        dv.via1(c, x_dyn, t2, m1_dir="h")
        # OUT: M_P2's gate -> pad at t3 -> OUT column; the column jogs to head.out0_x in B1
        x = b1.gate("P2")
        c.paint("poly", x - gl / 2, top, x + gl / 2, t3)
        dv.poly_contact(c, x, t3, "h")
        y_ov1 = t3 - 0.05          # via pad kept a Metal1 space (diagonally) from B2's centre strip
        dv.wire(c, "m1", [(x, t3), (x_out, t3), (x_out, y_ov1)], m1w)
        dv.via1(c, x_out, y_ov1, m1_dir="v")
        yjog = b1y + s.w_pre / 2
        dv.wire(c, "m2", [(xout, 0), (xout, yjog), (x_oc, yjog), (x_oc, y_ov1), (x_out, y_ov1)], m2w)
        c.port("OUT", "m2", c.paint("m2", xout - m2w / 2, 0, xout + m2w / 2, m2w), "output")

        # --- B2: [OUT] M_PINV [VDD|centre] ----------------------------------------------------------
        b2y = t3 + R2B
        b2 = dv.chain(c, xr0, b2y, s.w_pinv, "p", [(C, "OUT"), (G, "PINV"), (C, "VDD")])
        dv.wire(c, "m1", [(b2.contact("OUT"), b2y + s.w_pinv / 2), (b2.contact("OUT"), t3)], m1w)
        top = b2y + s.w_pinv
        t4 = top + B2R
        x = b2.gate("PINV")
        xp = x - (gl / 2 + rule("Gat.b") / 2 + 0.12)          # pad jogged off the centre spine
        c.paint("poly", x - gl / 2, top, x + gl / 2, t4)
        c.paint("poly", xp - pad, t4 - pad, x + gl / 2, t4 + pad)
        dv.poly_contact(c, xp, t4, "h")
        dv.wire(c, "m1", [(xp, t4), (x_dyn, t4)], m1w)
        dv.via1(c, x_dyn, t4, m1_dir="h")

    else:
        # no B1/B2: the cross-couple pad rows start just clear of the VDD rail and the ntap
        y2 = _up(max(th + rule("Gat.d") + pad, r["rails"]["width"] / 2 + rule("M1.b") + cw / 2))
        t4 = y2 - ROW

    # --- B3: [LBL] M_K [VDDL] M_PN1 [N1]; their cross-couple below the band ---------------------
    y2 = t4 + ROW              # M_PN1 gate (LBL) pad row
    y1 = y2 + ROW              # M_K gate (N1) pad row
    b3y = y1 + B2R
    b3k = dv.chain(c, x0, b3y, s.w_k, "p", [(C, "LBL"), (G, "K", s.keeper_l), (C, "VDDL")])
    # the wider M_PN1 diffusion starts Gat.d clear of M_K's gate end cap (the two VDDL contact
    # columns overlap)
    dx = _up(rule("Gat.d") - (rule("Cnt.f") - enc))
    b3 = dv.chain(c, b3k.contact("VDDL") - cw / 2 - enc + dx, b3y, s.w_pn1, "p",
                  [(C, "VDDL"), (G, "PN1"), (C, "N1")])
    b3top = b3y + max(s.w_k, s.w_pn1)
    xn1 = b3.contact("N1")
    if xn1 + cw / 2 + rule("M1.c1") + rule("M1.b") > xc - rule("M1.a") / 2 + 1e-9:
        raise r.error(f"keeper length {s.keeper_l} um does not fit the lbl_partitioned head "
                      f"half-slice (longest {KEEPER_LADDER[0]} um)")
    # M_K gate (N1): pad at y1 a Metal1 space right of LBL's Metal1, Metal1 right to N1's contact
    xk = b3k.gate("K")
    xkp = _up(x_lbl + m1w + rule("M1.b"))
    c.paint("poly", xk - s.keeper_l / 2, y1, xk + s.keeper_l / 2, b3y)
    c.paint("poly", min(xk - s.keeper_l / 2, xkp - pad), y1 - pad, max(xk + s.keeper_l / 2, xkp + pad),
            y1 + pad)
    dv.poly_contact(c, xkp, y1, "v")
    dv.wire(c, "m1", [(xkp, y1), (xn1, y1), (xn1, b3y + s.w_pn1 / 2)], m1w)
    # M_PN1 gate (LBL): pad at y2, Metal1 left to LBL's contact and via onto the LBL column
    x = b3.gate("PN1")
    xl = b3k.contact("LBL")
    c.paint("poly", x - gl / 2, y2, x + gl / 2, b3y)
    dv.poly_contact(c, x, y2, "h")
    dv.wire(c, "m1", [(x, y2), (xl, y2), (xl, b3y + s.w_k / 2)], m1w)
    dv.via1(c, xl, b3y + s.w_k / 2, m1_dir="v")

    # --- gap: VDDL poly jumper, M_NN1 gate pad, N1 jog; the NWell edge -------------------------
    xv = b3.contact("VDDL")
    yg1 = b3top + rule("Gat.c") + rule("Gat.b") + pad       # clear of B3's gate end caps
    dv.wire(c, "m1", [(xv, b3y + s.w_pn1 / 2), (xv, yg1)], m1w)
    dv.poly_contact(c, xv, yg1, "v")
    xdl = xr0 + cw / 2 + enc                                # M_DL's VDDL contact
    xdlp = xdl + 0.105                                      # its pad, clear of the N1 Metal1
    c.paint("poly", xv, yg1 - gl / 2, xdlp, yg1 + gl / 2)
    dv.poly_contact(c, xdlp, yg1, "v")
    yg2 = yg1 + ROW
    yj = _up(yg2 + cw / 2 + rule("M1.c1") + rule("M1.b") + m1w / 2)
    b4y = _up(yj + m1w / 2 + rule("M1.b") - enc)
    nw = hp["nwell_y"]
    if not (b3top + rule("NW.c") - 1e-9 <= nw <= b4y - rule("NW.d") + 1e-9):
        raise r.error(f"{'head_partitioned' if dyn0_stage else 'head_partitioned_dyn1'}.nwell_y = {nw} must lie in [{b3top + rule('NW.c'):.3f}, "
                      f"{b4y - rule('NW.d'):.3f}] for these sizes (PMOS top {b3top:.3f}, NMOS bottom "
                      f"{b4y:.3f})")

    # --- B4: [N1] M_NN1 [VSS]  +  [VDDL] M_DL [VDD|centre] --------------------------------------
    x_kp = (b1.contact("KP") if dyn0_stage else   # where B1's KP contact is (or would be)
            x0 + dv.chain_length([(C, "VDD"), (G, "P1"), (C, "KP")]) - cw / 2 - enc)
    b4 = dv.chain(c, x_kp - cw / 2 - enc, b4y, s.w_nn1, "n", [(C, "N1"), (G, "NN1"), (C, "VSS")])
    b4r = dv.chain(c, xr0, b4y, s.w_dl, "n", [(C, "VDDL"), (G, "DL"), (C, "VDD")])
    b4top = b4y + max(s.w_nn1, s.w_dl)
    xn1b = b4.contact("N1")
    dv.wire(c, "m1", [(xn1, b3y + s.w_pn1 / 2), (xn1, yj), (xn1b, yj), (xn1b, b4y + s.w_nn1 / 2)], m1w)
    x = b4.gate("NN1")
    xlp = _up(xn1 - m1w - rule("M1.b"))
    c.paint("poly", x - gl / 2, yg2, x + gl / 2, b4y)
    c.paint("poly", min(xlp - pad, x - gl / 2), yg2 - pad, max(x + gl / 2, xlp + pad), yg2 + pad)
    dv.poly_contact(c, xlp, yg2, "v")
    dv.wire(c, "m1", [(xlp, yg2), (x_lbl, yg2)], m1w)
    dv.via1(c, x_lbl, yg2, m1_dir="h")
    dv.wire(c, "m1", [(xdlp, yg1), (xdlp, b4y + s.w_dl / 2)], m1w)
    # M_DL's gate (VDD): a poly contact on the centre line, on the VDD spine
    x = b4r.gate("DL")
    c.paint("poly", x - gl / 2, yg2, x + gl / 2, b4y)
    c.paint("poly", x - gl / 2, yg2 - pad, xc, yg2 + pad)
    c.paint("pc", xc - cw / 2, yg2 - cw / 2, xc, yg2 + cw / 2)
    c.paint("m1", xc - cw / 2 - rule("M1.c1"), yg2 - cw / 2, xc, yg2 + cw / 2)

    # --- B5: [DYN] M_1 . M_Eval [VSS]; ch4 below it: M_1 gate <- N1, VSS bar ---------------------
    ta = b4top + B2R
    tv = _up(ta + cw / 2 + rule("M1.c1") + rule("M1.b") + m1w / 2)
    if dyn0_stage:
        b5y = _up(tv + R2B)
        b5 = dv.chain(c, x0, b5y, s.w_ae, "n", [(C, "DYN"), (G, "A1"), (D, "E"), (G, "EV"), (C, "VSS")])
        b5r = dv.chain(c, xr0, b5y, s.w_ninv, "n", [(C, "OUT"), (G, "NINV"), (C, "VSS")])
        xa = b5.gate("A1")
        c.paint("poly", xa - gl / 2, ta, xa + gl / 2, b5y)
        dv.poly_contact(c, xa, ta, "h")
        dv.wire(c, "m1", [(xa, ta), (xn1b, ta), (xn1b, b4y + s.w_nn1 / 2)], m1w)
        xvs4, xvs5 = b4.contact("VSS"), b5.contact("VSS")
        dv.wire(c, "m1", [(xvs4, b4y + s.w_nn1 / 2), (xvs4, tv), (xc, tv)], m1w)
        dv.wire(c, "m1", [(xvs5, b5y + s.w_ae / 2), (xvs5, tv)], m1w)
        c.paint("m1", min(xvs4, xvs5) - m1w / 2, tv - m1w / 2, max(xvs4, xvs5) + m1w / 2, b5y + enc)
        b5top = b5y + max(s.w_ae, s.w_ninv)

        # --- ch5: M_Eval gate -> CLK column; DYN bar; B6: [LBL] M_D [DYN] + [OUT] M_NINV [VSS|centre]
        e2 = b5top + B2R
        e3 = e2 + ROW
        xe = b5.gate("EV")
        xep = _up(xa + gl / 2 + rule("Gat.b") + pad)           # pad a poly space off M_1's end cap
        c.paint("poly", xe - gl / 2, b5top, xe + gl / 2, e2)
        c.paint("poly", xe - gl / 2, e2 - pad, xep + pad, e2 + pad)
        dv.poly_contact(c, xep, e2, "h")
        dv.wire(c, "m1", [(xep, e2), (x_clk, e2)], m1w)
        dv.via1(c, x_clk, e2, m1_dir="v")                         # narrow pad: OUT's via is beside it
        b6y = e3 + R2B
    else:
        # no B5: only B4's VSS bar to the centre spine; the DYN bar (M_D's gate contacts) above it
        xvs4 = b4.contact("VSS")
        dv.wire(c, "m1", [(xvs4, b4y + s.w_nn1 / 2), (xvs4, tv), (xc, tv)], m1w)
        e3 = _up(max(tv + m1w / 2 + rule("M1.b") + cw / 2,
                      b4top + rule("Gat.c") + rule("Gat.b") + pad))
        b6y = e3 + R2B
    b6 = dv.chain(c, x0, b6y, s.w_d, "n", [(C, "LBL"), (G, "D", s.l_d), (C, "DYN"), (G, "D2", s.l_d),
                                           (C, "LBL")])
    b6top = b6y + s.w_d
    xdg = b6.gate("D")
    if dyn0_stage:
        xi, xd5 = b5r.gate("NINV"), b5.contact("DYN")
        xip = xi - (gl / 2 + rule("Gat.b") / 2 + 0.12)
        c.paint("poly", xi - gl / 2, b5y + s.w_ninv, xi + gl / 2, e3)     # M_NINV's gate up to the DYN bar
        c.paint("poly", xip - pad, e3 - pad, xi + gl / 2, e3 + pad)
        dv.poly_contact(c, xip, e3, "h")
    for x in (xdg, b6.gate("D2")):                           # M_D: gates tied to the drain (DYN)
        c.paint("poly", x - s.l_d / 2, e3, x + s.l_d / 2, b6y)
        dv.poly_contact(c, x, e3, "h")
    if dyn0_stage:
        dv.wire(c, "m1", [(xd5, b5y + s.w_ae / 2), (xd5, e3), (xip, e3)], m1w)
    else:                                                    # the DYN bar: the via and both gates
        xd5 = b6.gate("D2")
        dv.wire(c, "m1", [(min(x_dyn, xdg), e3), (xd5, e3)], m1w)
    dv.via1(c, x_dyn, e3, m1_dir="h")
    # DYN drain onto the DYN column: the via as near the drain as a Metal2 space off the strap
    strap_lo = min(m2["vdd_x"], r.pitch_x - m2["vss_x"]) - m2w / 2
    x_dv = min(b6.contact("DYN"), math.floor((strap_lo - rule("Mn.b") - m2w / 2) / 0.005 + 1e-6) * 0.005)
    x_dv = max(x_dv, _up(b6.contact("LBL") + cw / 2 + rule("M1.c1") + rule("M1.b") + rule("V1.a") / 2 + rule("V1.c")))
    dv.via1(c, x_dv, b6y + s.w_d / 2, m1_dir="v")            # DYN drain onto the DYN column
    c.paint("m1", x_dv, b6y + s.w_d / 2 - m1w / 2, b6.contact("DYN"), b6y + s.w_d / 2 + m1w / 2)
    dv.via1(c, b6.contact("LBL"), b6y + s.w_d / 2, m1_dir="v")
    y_l6 = b6top - enc + rule("M1.b") + m1w / 2               # LBL: second finger's source, over the band
    xl6 = b6.contacts["LBL"]
    dv.wire(c, "m1", [(xl6[0], b6y + s.w_d / 2), (xl6[0], y_l6), (xl6[1], y_l6), (xl6[1], b6y + s.w_d / 2)], m1w)
    if dyn0_stage:
        # OUT via above M_NINV, a Metal1 space over its contacts (no notch against its own drain
        # strip, none against the centre VSS contact), clear of the CLK via on e2
        yov = _up(b5y + s.w_ninv - enc + rule("M1.b") + rule("V1.a") / 2 + rule("V1.c1"))
        dv.wire(c, "m1", [(x_out, b5y + s.w_ninv / 2), (x_out, yov)], m1w)   # from M_NINV's drain strip
        dv.via1(c, x_out, yov, m1_dir="v")
    need = max(b6top + rule("pSD.j") + rule("pSD.c1") + th,
               y_l6 + m1w / 2 + rule("M1.b") + r["rails"]["width"] / 2)
    if need > H + 1e-9:
        raise r.error(f"{'head_partitioned' if dyn0_stage else 'head_partitioned_dyn1'}.height = {H} "
                      f"is too low for these sizes (needs {_up(need)})")

    # --- Metal2 columns, Metal1 spines, Metal3 tracks ---------------------------------------------
    dv.wire(c, "m2", [(x_lbl, H), (x_lbl, b3y + s.w_k / 2)], m2w)
    dv.wire(c, "m2", [(x_dyn, t2 if dyn0_stage else 0), (x_dyn, e3), (x_dv, e3), (x_dv, b6y + s.w_d / 2)], m2w)
    if dyn0_stage:
        dv.wire(c, "m2", [(x_clk, t1), (x_clk, e2)], m2w)
        dv.wire(c, "m2", [(x_oc, y_ov1), (x_oc, yov), (x_out, yov)], m2w)
    sp = rule("M1.a") / 2                                     # half a spine; the mirror adds the rest
    c.paint("m1", xc - sp, 0, xc, b4y + s.w_dl / 2)          # VDD spine
    c.paint("m1", xc - sp, tv - m1w / 2, xc, H)              # VSS spine
    c.label("LBL", "m2", c.paint("m2", x_lbl - m2w / 2, H - m2w, x_lbl + m2w / 2, H))
    if dyn0_stage:
        c.port("CLK", "m3", c.paint("m3", 0, hh["clk_y"] - m3w / 2, W2, hh["clk_y"] + m3w / 2), "input", "clock")
        c.port("BIAS", "m3", c.paint("m3", 0, hh["bias_y"] - m3w / 2, W2, hh["bias_y"] + m3w / 2), "input")
    else:                                                    # Dyn-0 leaves through the bottom edge
        c.port("DYN", "m2", c.paint("m2", x_dyn - m2w / 2, 0, x_dyn + m2w / 2, m2w), "inout")
    c.label("DYN", "m1", box(xd5 - m1w / 2, e3 - m1w / 2, xd5 + m1w / 2, e3 + m1w / 2))
    c.label("N1_", "m1", box(xn1b - m1w / 2, yj - m1w / 2, xn1b + m1w / 2, yj + m1w / 2))
    c.label("VDDL", "m1", box(xdlp - m1w / 2, yg1 - m1w / 2, xdlp + m1w / 2, yg1 + m1w / 2))
    if not dyn0_stage:
        c.geometry = dict(t4=t4, y2=y2, y1=y1, b3y=b3y, b3top=b3top, yg1=yg1, yg2=yg2, yj=yj, b4y=b4y,
                          tv=tv, e3=e3, b6y=b6y, b6top=b6top, x_dyn=x_dyn, xdg=xdg, xdg2=b6.gate("D2"))
        return c
    c.label("KP", "m1", box(b1.contact("KP") - m1w / 2, b1y + enc, b1.contact("KP") + m1w / 2, b1y + s.w_pre - enc))
    c.geometry = dict(b1y=b1y, t1=t1, t2=t2, t3=t3, b2y=b2y, t4=t4, y2=y2, y1=y1, b3y=b3y,
                      b3top=b3top, yg1=yg1, yg2=yg2, yj=yj, b4y=b4y, ta=ta, tv=tv, b5y=b5y,
                      e2=e2, e3=e3, b6y=b6y, b6top=b6top, x_dyn=x_dyn, x_clk=x_clk, x_out=x_out,
                      xdg=xdg, xdg2=b6.gate("D2"), yg2_dl=yg2)
    return c


LABELS = {"LBL": ("LBL0", "LBL1"), "DYN": ("DYN0", "DYN1"), "N1_": ("N1_0", "N1_1"),
          "VDDL": ("VDDL0", "VDDL1"), "KP": ("KP0", "KP1")}


def create_head(r: Rules, s: Sizes = Sizes(), name: str = HEAD, dyn0_stage: bool = True) -> Cell:
    """The head slice alone (DRC between tap cells; it has its own taps). dyn0_stage=False: the
    Dyn-1 part alone (see head_half), ports DYN0/DYN1 at the bottom edge."""
    hp = r["head_partitioned" if dyn0_stage else "head_partitioned_dyn1"]
    half = head_half(r, s, dyn0_stage)
    c = hd.mirror_halves(name, r, half, {"OUT": ("OUT0", "OUT1"), "CLK": ("CLK", "CLK"),
                                         "BIAS": ("BIAS", "BIAS"), "DYN": ("DYN0", "DYN1")}, LABELS,
                         height=hp["height"], nwell_y=hp["nwell_y"])
    c.geometry = half.geometry
    return c


def create_layout(r: Rules, s: Sizes = Sizes(), name: str = NAME, dyn0_stage: bool = True,
                  head_name: str = HEAD) -> Cell:
    head = create_head(r, s, head_name, dyn0_stage)
    blk = hd.local_block(name, r, head)
    for nm, layer, rr in head.labels:        # local_block keeps the head's ports, not its labels
        if nm.startswith(("DYN", "N1_", "VDDL", "KP")):
            blk.label(nm, layer, rr)
    blk.geometry = head.geometry
    return blk


# --- benches ------------------------------------------------------------------------------------
def replica_netlist(netlist: Path) -> Path:
    """The mirror that biases the block under test: the hand CDL beside a hand-CDL block, else the
    EXTRACTED replica_bias (built and extracted into build/replica_bias/ when missing), so that
    the keepers see our drawn mirror, not an ideal source."""
    from keeperbench import ROOT
    if Path(netlist).suffix.lower() == ".cdl":
        return ROOT / "cdl" / "replica_bias.cdl"
    from keeperbench.flow import CellFlow
    f = CellFlow("replica_bias")
    if not f.pex.exists() or f.pex.stat().st_mtime < Path(f.mod.__file__).stat().st_mtime:
        f.build()
        f.extract()
    return f.pex


def bench_block(netlist, replica: Path | None = None):
    """The block with the replica mirror instantiated beside it (Block.extra['bias_src']): the
    mirror's subcircuit and an instance driving the bench's bias node. Its supply current is
    counted with the block's (a mirror serves several blocks; this over-counts it)."""
    from keeperbench import lblbench as lb
    from keeperbench import netlist as nl
    rep = Path(replica or replica_netlist(netlist))
    rtext, rports = nl.for_sim(rep, "replica_bias")
    conn = {p: nl.SUPPLY.get(p, p.lower()) for p in rports}
    src = rtext.rstrip() + "\n" + nl.instance("Xrep", "replica_bias", rports, conn)
    b = lb.load(Path(netlist), NAME, probes=PROBES)
    b.extra.update({"bias_src": src, "dyn": "dyn1", "replica": str(rep),
                    "nodeset": "v(dyn1)=1.0 v(dyn0)=1.0 v(n1_1)=0 v(n1_0)=0"})
    return b


def holds(h: dict, v: float) -> bool:
    """The held state of this variant: OUT below 10 % VDD and the MAIN dynamic node (Dyn-0)
    above 80 % VDD. LBL (Dyn-1) sits at VDD - Vtn by design and is not held near VDD."""
    return h["hold_out_max_v"] < 0.1 * v and h["hold_dyn_min_v"] > 0.8 * v


# --- Vtn of the partition diode, from the extracted device at its operating point --------------
VTH_I0 = 100e-9     # constant-current Vth: 100 nA x W/L (KIT-NOTES' definition)


def _diode_lines(text: str, port: int = 1) -> list[str]:
    """The extracted M_D fingers of a port: NMOS devices with gate = one terminal = DYNp and the
    other terminal LBLp (Magic's X lines, or the hand CDL's M lines)."""
    import re
    dyn, lbl = f"DYN{port}", f"LBL{port}"
    out = []
    for ln in text.splitlines():
        f = ln.split()
        if len(f) > 5 and f[0][0] in "XxMm" and "sg13_lv_nmos" in f[5].lower():
            d, g, s_ = f[1], f[2], f[3]
            if g == dyn and {d, s_} == {dyn, lbl}:
                out.append(ln)
    if not out:
        raise ValueError(f"no partition diode (gate = drain = {dyn}, source {lbl}) in the netlist")
    return [re.sub(r"^[Mm]", "X", ln) for ln in out]


def diode_vth(netlist: Path, corner, run_dir: Path, vsb: float) -> dict:
    """Constant-current Vth (Id = VTH_I0 x W/L, summed over the fingers) of the extracted M_D
    fingers of port 1, alone in a DC bench: source at vsb (the LBL level it sees in the circuit),
    body on VSS, gate tied to drain and swept. Vth = V(gate) - V(source) at that current."""
    import re
    from keeperbench import spice
    lines = _diode_lines(Path(netlist).read_text())
    w_over_l, devs = 0.0, []
    for i, ln in enumerate(lines):
        f = ln.split()
        w = float(re.search(r"\bw=([\d.]+)u", ln).group(1))
        l = float(re.search(r"\bl=([\d.]+)u", ln).group(1))
        w_over_l += w / l
        nodes = {f"DYN1": "ndyn", "LBL1": "nlbl", "VSS": "0"}
        devs.append(" ".join([f"Xd{i}"] + [nodes.get(n, n) for n in f[1:5]] + f[5:]))
    ith = VTH_I0 * w_over_l
    body = "\n".join(devs + [f"Vg ndyn 0 {vsb + 0.2:.4f}", f"Vs nlbl 0 {vsb:.4f}",
                             f".dc Vg {vsb:.4f} {vsb + 1.0:.4f} 0.5m",
                             f".meas dc vg_th find v(ndyn) when i(vs)={ith:.6g}"])
    r = spice.run(spice.Job("diode_vth", body, corner, run_dir, cell=NAME, expect=("vg_th",)))
    return {"vtn_diode_ccvth_v": r["vg_th"] - vsb, "vtn_diode_vsb_v": vsb,
            "vtn_diode_i_a": ith, "vtn_diode_w_over_l": w_over_l}


def diode_operating_point(b, corner, run_dir: Path) -> dict:
    """V(DYN1) - V(LBL1) across the diode at the end of the precharge of the reported read cycle
    (cycle 3, 10 ps before CLK rises): the diode is then carrying LBL's precharge current."""
    from keeperbench import lblbench as lb
    from keeperbench import spice
    v = corner.vdd
    clk = lb._clock(v, 4)
    rs1 = {lb.WORDS - 1: lb._pulse_in_eval(v, [0, 1, 2])}
    t = 2 * lb.TCLK + lb.TCLK / 2 - 10e-12
    meas = "\n".join([f".meas tran dyn_pre find v(dyn1) at={t:.6g}",
                      f".meas tran lbl_pre find v(lbl1) at={t:.6g}",
                      f".meas tran vddl_pre find v(vddl1) at={t:.6g}",
                      f".meas tran lbl_low min v(lbl1) from={2 * lb.TCLK + lb.TCLK / 2:.6g} to={3 * lb.TCLK:.6g}",
                      f".meas tran dyn_low min v(dyn1) from={2 * lb.TCLK + lb.TCLK / 2:.6g} to={3 * lb.TCLK:.6g}",
                      f".meas tran vddl_min min v(vddl1) from={2 * lb.TCLK:.6g} to={3 * lb.TCLK:.6g}",
                      f".meas tran n1_max max v(n1_1) from={2 * lb.TCLK + lb.TCLK / 2:.6g} to={3 * lb.TCLK:.6g}"])
    body = spice.bench("lbl_cycle", netlist=b.text, inst=b.inst(lb._conn(b)),
                       sources=lb._sources(b, v, clk, rs1, bias_src=b.extra["bias_src"]),
                       ic=lb._ic(v, {lb.WORDS - 1}, b), meas=meas, tstop=f"{3 * lb.TCLK:.6g}",
                       tstep=lb.TSTEP_READ, cload=lb.CLOAD)
    r = spice.run(spice.Job("diode_op", body, corner, run_dir, cell=NAME,
                            expect=("dyn_pre", "lbl_pre", "vddl_pre", "lbl_low", "dyn_low", "vddl_min", "n1_max")))
    return {"dyn_precharge_v": r["dyn_pre"], "lbl_precharge_v": r["lbl_pre"],
            "vddl_precharge_v": r["vddl_pre"], "vddl_min_in_read_cycle_v": r["vddl_min"],
            "lbl_low_in_read_v": r["lbl_low"], "dyn_low_in_read_v": r["dyn_low"],
            "n1_max_in_read_v": r["n1_max"],
            "vtn_diode_v": r["dyn_pre"] - r["lbl_pre"]}


# --- the footless reference the energy ratio is taken against ----------------------------------
REF = "lbl_footless"


def footless_reference(corner, build: Path | None = None, schematic: bool = False) -> dict:
    """lblbench's read bench on the extracted footless block (build/lbl_footless, rebuilt and
    extracted when missing), cached in build/lbl_partitioned/ref_lbl_footless_<corner>.json;
    with schematic, on its hand CDL (the basis a schematic run of this cell compares with)."""
    import json
    from keeperbench import BUILD
    from keeperbench import lblbench as lb
    from keeperbench.cells import get
    from keeperbench.flow import CellFlow, write_json
    tag = f"{corner.name}{'_sch' if schematic else ''}"
    out = (build or BUILD) / NAME / f"ref_{REF}_{tag}.json"
    f = CellFlow(REF)
    if schematic:
        net = f.cdl
    else:
        if not f.pex.exists():
            f.build()
            f.extract()
        net = f.pex
    if out.exists():
        d = json.loads(out.read_text())
        if d.get("netlist_mtime") == net.stat().st_mtime and d.get("tclk_s") == lb.TCLK:
            return d
    r = lb.run_read(get(REF).bench_block(net), corner, out.parent / f"ref_{REF}_{tag}")
    r["netlist_mtime"] = net.stat().st_mtime
    r["netlist"] = net.name
    write_json(out, r)
    return r


BENCHES = ("read", "leak", "una", "hold", "diode")   # lblbench's, and this cell's "diode"


def measure(flow, netlist, corner, run_dir, only=None) -> dict:
    """Every bench of lblbench on this netlist at the corner (port 1), with the extracted replica
    mirror biasing the keepers; then ("diode") the partition diode's Vtn at its operating point,
    ((VDD - Vtn)/VDD)^2, and the energy against the footless block (same netlist kind)."""
    from keeperbench import lblbench as lb
    from keeperbench.errors import FlowError
    only = tuple(only or BENCHES)
    if [x for x in only if x not in BENCHES]:
        raise FlowError(f"unknown bench(es) in {only}; one of {', '.join(BENCHES)}", cell=NAME, step="measure")
    b = bench_block(netlist)
    out = {"vdd": corner.vdd, "replica_netlist": Path(b.extra["replica"]).name}
    out.update(lb.run_all(b, corner, run_dir, tuple(x for x in only if x != "diode")))
    if "diode" in only:
        if "energy_read_j" not in out:
            out.update(lb.run_read(b, corner, run_dir))
        op = diode_operating_point(b, corner, run_dir)
        out.update(op)
        out.update(diode_vth(netlist, corner, run_dir, op["lbl_precharge_v"]))
        v = corner.vdd
        out["vddl_ratio_sq"] = ((v - out["vtn_diode_v"]) / v) ** 2
        out["vddl_ratio_sq_ccvth"] = ((v - out["vtn_diode_ccvth_v"]) / v) ** 2
        ref = footless_reference(corner, schematic=Path(netlist).suffix.lower() == ".cdl")
        out["ref_footless_energy_read_j"] = ref["energy_read_j"]
        out["ref_footless_energy_idle_j"] = ref["energy_idle_j"]
        out["ref_footless_read_delay_s"] = ref["read_delay_s"]
        out["energy_ratio_to_footless"] = out["energy_read_j"] / ref["energy_read_j"]
        # switching energy: what a read costs above an idle cycle (the dynamic nodes' discharge
        # and recharge), the quantity of Asyaei's eq. (2)-(3)
        out["switching_energy_ratio"] = ((out["energy_read_j"] - out["energy_idle_j"])
                                         / (ref["energy_read_j"] - ref["energy_idle_j"]))
    lay = flow.layout()
    out["area_block_um2"] = lay.area
    out["area_head_um2"] = round(lay.width * flow.rules["head_partitioned"]["height"], 4)
    return out


def verilog_model(m: dict) -> str:
    from keeperbench.views import lbl_model
    return lbl_model(NAME, m, extra_inputs=("BIAS",))


def size(rule_file=None, full_table: bool = True) -> dict:
    """Keeper sizing as keeperbench.sizing.size_keeper, with this variant's held-state test
    (holds(): the main dynamic node Dyn-0, not LBL, which sits at VDD - Vtn by design)."""
    from dataclasses import replace
    from keeperbench import BUILD, sizing
    from keeperbench.flow import progress, write_json
    r_ = __import__("keeperbench.rules", fromlist=["load"]).load(rule_file)
    mu = sizing.mobility_ratio("tt")["mu_p_over_mu_n"]
    table, chosen = [], None
    import sys
    mod = sys.modules[__name__]
    for lk in KEEPER_LADDER:
        s = replace(Sizes(), keeper_l=lk)
        progress(NAME, f"keeper L = {lk} um")
        row = {"keeper_w_um": keeper_w(s), "keeper_l_um": lk,
               "K": sizing.k_ratio(keeper_w(s), lk, *PDN_WL, mu),
               **sizing.evaluate_size(mod, r_, s, BUILD / NAME / "sizing" / f"lk{lk:.3f}")}
        from keeperbench.corners import corner as _c
        for cn in ("ss", "ff"):
            row[f"holds_{cn}"] = holds(row[f"hold_{cn}"], _c(cn).vdd)
        row["holds"] = row["holds_ss"] and row["holds_ff"]
        table.append(row)
        if chosen is None and row["meets_una"] and row["holds"]:
            chosen = row
            if not full_table:
                break
    weakest = table[0]
    res = {"cell": NAME, "mu_p_over_mu_n": mu, "pdn_w_over_l": list(PDN_WL), "ladder": table,
           "chosen": chosen, "una_target_binds": not weakest["meets_una"],
           "keeper": "M_K (the LBL/Dyn-1 keeper on VDDL); the Dyn-0 keepers M_P1/M_P2 are set by "
                     "the replica mirror, not by this ladder",
           "note": ("the weakest keeper already reaches 0.3 VDD: the UNA target does not bind; the "
                    "keeper is the weakest that holds Dyn-0 through an evaluate phase at ss/ff 125 C")
           if weakest["meets_una"] else "the UNA target binds: first keeper reaching 0.3 VDD"}
    write_json(BUILD / NAME / "sizing.json", res)
    return res
