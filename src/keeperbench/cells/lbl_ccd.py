"""lbl_ccd: 16-way AND-OR local bit line in current-comparison domino (CCD; Peiravi and Asyaei,
IEEE TVLSI 21(5), 2013; seed 001, Fig. 5), cdl/lbl_ccd.cdl.

The pull-down network (the 16 read ports of the bit cells, two-high stacks whose sources are the
bit cells' own VSS) hangs on LBLp. Its current does not discharge the output's node: it is
drawn through a diode-connected PMOS (MP_Dp) and mirrored (MP_Mp, two fingers) onto a node DYNp,
where it is compared with a fixed reference current (MN_REFp, gate at VDD: the keeper of the
current comparison). DYNp rises when the mirrored read current beats the reference, and two
inverters give OUTp (rising on a read, like every variant). A clocked precharge (MP_PREp) holds
LBLp at VDD, so the mirror is off in precharge and the reference pulls DYNp back low.
DYNp carries only the mirror's drain, the reference's drain and the first inverter's gates; the
bit line's 16 drains stay on LBLp. LBLp still swings nearly rail to rail on a read (measured):
a diode of band B's width cannot carry a read stack's current close to VDD - |Vtp|, and a
wider one takes the read current away from the mirror (slower, more static current; see the
CDL).
Current mode: while a select is high the read stack, the diode and the mirror/reference draw a
steady current (reported by lblbench.run_static and counted in the energy per read).

Head half-slice (port 0; port 1 is its mirror image), VDD at the bottom, VSS at the top:

    VSS ======================================================= ptap1
         [VSS] MN_REF (L = keeper_l, gate = VDD) [DYN]            NMOS row 2 (reference)
         [OUT] MN_I2 [VSS]      [X] MN_I1 [VSS|                   NMOS row 1: driver | sense
            OUT (Metal1, 0.975)   X pc -- X (Metal1)              gap: gate contacts
    ----------------------------------------------------------- NWell edge (head_ccd.nwell_y)
         [OUT] MP_I2 [VDD]      [X] MP_I1 [VDD|                   PMOS band A: driver | sense
                                 DYN pc (poly bar) _/
         REF gate tie (poly down to the VDD column); CLK pc -> via stack (Metal3 head.clk_y)
                   D/M gates: LBL poly bar, tied to the LBL contact
         [VDD] MP_PRE [LBL] MP_D [VDD] MP_M [DYN] MP_M [VDD|       PMOS band B
    VDD ======================================================= ntap1

LBL comes down on Metal2 (metal2.lbl0_x) and jogs onto the LBL contact of band B; OUT leaves
on Metal2 (head.out0_x) at the bottom; DYN climbs from band B to the reference on Metal2.
The last contact of each band ('|') sits on the slice centre, shared with the mirrored half.
Band A and row 1 are each two diffusions an Activ space apart (issue 12): the output driver of
the column's Metal4 global line (MP_I2/MN_I2, wp_out/wn_out) is wide, one finger, while the
sense inverter on DYN (MP_I1/MN_I1, wp_sense/wn_sense, one finger) stays small so that DYN
stays light. The head's height and NWell edge are the least the sizes need (head_dims; the rule
file's [head_ccd] holds the chosen point's): the reference needs a row of its own to be long
enough to draw a small current, and the driver's PMOS sets band A's height.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from keeperbench import devices as dv
from keeperbench.cells import head as hd
from keeperbench.devices import C, G
from keeperbench.layout import Cell, snap
from keeperbench.rules import Rules
from keeperbench.tech import rule

NAME = "lbl_ccd"
CDL = "lbl_ccd.cdl"
COMPANIONS = {"lbl_ccd_head": {"layout": "create_head", "cdl": None}}


@dataclass(frozen=True)
class Sizes:
    """Device sizes of the head (um), equal to cdl/lbl_ccd.cdl. The robustness knob is the
    reference current, set by the reference's length (keeper_l) and width (keeper_w); the speed
    knobs (issue 12, `keeperbench size column_ccd`) are the mirror band, the sense inverter and
    the output driver of the column's global line."""
    keeper_l: float = 1.40    # reference length: the longest that fits the half-slice (the
                              # weakest reference: the fastest read; 1.00 is slower)
    keeper_w: float = 0.30    # reference width (the narrowest contacted NMOS chain)
    wp_band: float = 0.50     # band B width: precharge, diode, each of the two mirror fingers
                              # (0.30: slower; 0.60 puts the column past its area budget)
    pre_l: float = 0.13       # precharge length
    diode_l: float = 0.34     # diode length (band B reaches the slice centre with it)
    wp_out: float = 3.50      # MP_I2: the output driver's PMOS (drives the Metal4 global line;
                              # 4.00 puts the column past its area budget)
    wn_out: float = 0.50      # MN_I2: resets the global line in precharge (0.40: Q 0.32 V at
                              # the end of precharge at ss)
    wp_sense: float = 0.45    # MP_I1, the sense inverter on DYN (one finger; 0.30: Q 0.11 V at
                              # the end of precharge at ss)
    wn_sense: float = 0.80    # MN_I1 (0.60: slower; wider sets the NMOS row past the budget)


KEEPER_LADDER = (1.40, 1.00, 0.70, 0.50, 0.40, 0.25, 0.18, 0.13)  # reference L, weakest first
# (0.25 < L < 0.40 does not fit: row 1's VSS column would pass a reference contact)
PDN_WL = (0.40, 2 * 0.13)     # one read port: two-high 0.40/0.13 stack as one device (W, 2L)
PROBES = ["DYN0", "DYN1"]     # internal nodes the benches expose besides Q_i and LBLp


def keeper_w(s: Sizes) -> float:
    return s.keeper_w


def keeper_k(s: Sizes, lk: float, mu_p_over_mu_n: float) -> float:
    """K of the current comparison: the reference's W/L over one read port's W/L. Both are
    NMOS, so no mobility ratio enters (mu_p_over_mu_n is taken for the common signature).
    The mirror (two fingers on a diode of the same width, 0.13 against 0.34 um long) scales the
    read current before the comparison: K is not comparable with a PMOS keeper's."""
    return (s.keeper_w / lk) / (PDN_WL[0] / PDN_WL[1])


def bench_block(netlist):
    from keeperbench import lblbench as lb
    # not Block.extra["dyn"]: that names a node precharged high; DYNp idles low
    return lb.load(netlist, NAME, probes=PROBES)


SECTION = "head_ccd"          # the rule-file section of this head's height and NWell edge


def head_height(r: Rules, sec: str = SECTION) -> float:
    return r[sec]["height"]


def head_nwell_y(r: Rules, sec: str = SECTION) -> float:
    return r[sec]["nwell_y"]


def _up(v: float) -> float:
    return round(math.ceil(v / 0.005 - 1e-6) * 0.005, 4)


def head_dims(r: Rules, s: Sizes = Sizes(), sec: str = SECTION, ref_gate: str = "VDD") -> dict:
    """The least {sec}.nwell_y and {sec}.height these sizes need: the half drawn with room to
    spare, once for the NWell edge (band A's top), once more on that edge for the height."""
    from keeperbench import rules as rl
    big = rl.override(r, {f"{sec}.height": 40.0, f"{sec}.nwell_y": 30.0})
    nw = _up(head_half(big, s, ref_gate, sec).geometry["nwell_need"])
    at = rl.override(r, {f"{sec}.height": 40.0, f"{sec}.nwell_y": max(nw, r["head"]["nwell_y"])})
    return {"nwell_y": max(nw, r["head"]["nwell_y"]),
            "height": max(_up(head_half(at, s, ref_gate, sec).geometry["height_need"]), r["head"]["height"])}


def head_half(r: Rules, s: Sizes = Sizes(), ref_gate: str = "VDD", sec: str = SECTION) -> Cell:
    """ref_gate: the reference's gate net, VDD (CCD: a fixed reference) or LBL (lbl_ckccd: the
    reference throttled by the network it is compared with). sec: the rule-file section that
    holds this head's height and NWell edge."""
    if ref_gate not in ("VDD", "LBL"):
        raise ValueError(f"ref_gate {ref_gate!r}: VDD or LBL")
    W2 = r.pitch_x / 2
    hh = r["head"]
    H, nwell_y = head_height(r, sec), head_nwell_y(r, sec)
    c = Cell("half", W2, H)
    geo: dict = {}
    c.geometry = geo
    cw, enc = rule("Cnt.a"), rule("Cnt.c")
    pad = cw / 2 + rule("Cnt.d")                      # poly pad half-size around a contact
    gl, m1w, m2w = rule("Gat.a"), r["metal1"]["width"], r["metal2"]["width"]
    m1s, m2s = rule("M1.b"), rule("Mn.b")
    th = r["taps"]["height"] / 2
    strip = cw / 2 + rule("M1.c1")                    # half-width of a contact's Metal1 strip
    pc_act = cw / 2 + rule("Cnt.e")                   # poly-contact centre to Activ
    x0 = r["metal2"]["lbl0_x"] - cw / 2 - enc         # band B starts under the bit line
    err = r.error

    # --- band B: precharge, diode, mirror (two fingers), last VDD contact on the centre -------
    b0 = th + rule("pSD.d1") + rule("pSD.i")
    band_b = [(C, "VDDa"), (G, "PRE", s.pre_l), (C, "LBL"), (G, "D", s.diode_l), (C, "VDDb"),
              (G, "M1"), (C, "DYN"), (G, "M2"), (C, "VDDc")]
    bb = dv.chain(c, x0, b0, s.wp_band, "p", band_b)
    if abs(bb.contact("VDDc") - W2) > 1e-6:
        raise err(f"lbl_ccd band B must end on the slice centre: pre_l + diode_l = "
                  f"{s.pre_l + s.diode_l:.3f} puts its last contact at {bb.contact('VDDc')} not {W2}")
    btop = b0 + s.wp_band
    xl = r["metal2"]["lbl0_x"]
    # VDD: the outer contacts drop to the rail; VDDa rises to the reference's gate tie, VDDb and
    # VDDc rise to band A
    for net in ("VDDa", "VDDb", "VDDc"):
        x = bb.contact(net)
        dv.wire(c, "m1", [(x, b0 + s.wp_band / 2), (x, 0)], m1w)
    # LBL: the bit line comes down on Metal2 and jogs onto the LBL contact of band B
    xlb = bb.contact("LBL")
    yb = b0 + s.wp_band / 2
    dv.wire(c, "m2", [(xl, H), (xl, yb), (xlb, yb)], m2w)
    dv.via1(c, xlb, yb, m1_dir="v")
    v1s = rule("V1.a") / 2 + rule("V1.c")               # Via1 centre to its Metal1 pad's side
    c.label("LBL", "m2", c.paint("m2", xl - m2w / 2, H - m2w, xl + m2w / 2, H))
    # diode and mirror gates: one poly bar above band B, tied to the LBL contact's Metal1
    y_s = btop + pc_act
    xp = bb.gate("PRE")
    x_t = snap(xp + s.pre_l / 2 + rule("Gat.b") + pad)   # a poly space right of PRE
    for g in ("D", "M1", "M2"):
        x = bb.gate(g)
        L = s.diode_l if g == "D" else gl
        c.paint("poly", x - L / 2, btop, x + L / 2, y_s + gl / 2)
    c.paint("poly", x_t, y_s - gl / 2, bb.gate("M2") + gl / 2, y_s + gl / 2)
    dv.poly_contact(c, x_t, y_s, m1_dir="h")
    dv.wire(c, "m1", [(xlb, yb), (xlb, y_s), (x_t, y_s)], m1w)
    c.paint("m1", xlb - v1s, yb, xlb + v1s, y_s)          # no notch between the Via1 pad and the tie
    # CLK: precharge gate up past the tie, a contact a Metal2 space right of the bit line, a
    # Via1 just above it and a Metal2 jumper up to the CLK track
    x_cv = snap(xl + m2w + m2s)
    if x_cv < bb.contact("VDDa") + m1w / 2 + m1s + cw / 2 - 1e-9:
        raise err("no room for the CLK contact right of the VDD column")
    y_c = snap(y_s + 2 * pad + rule("Gat.b"))
    c.paint("poly", xp - s.pre_l / 2, btop, xp + s.pre_l / 2, y_c)
    c.paint("poly", xp - s.pre_l / 2, y_c - pad, x_cv + pad, y_c + pad)
    dv.poly_contact(c, x_cv, y_c, m1_dir="v")
    v1e = rule("V1.a") / 2 + rule("V1.c1")              # Via1 centre to its Metal1 pad's end
    y_v = snap(y_c + cw / 2 + rule("M1.c1") + v1e)
    dv.wire(c, "m1", [(x_cv, y_c), (x_cv, y_v)], m1w)
    # the Metal2 jumper runs up to head.clk_y, or down to it when a wide band B puts the Via1
    # above the track (the Via1 then moves up, clear of the Via2's pads)
    if abs(y_v - hh["clk_y"]) < 2 * v1e + rule("Mn.b") - 1e-9 and y_v > hh["clk_y"]:
        y_v = snap(hh["clk_y"] + 2 * v1e + rule("Mn.b"))
        dv.wire(c, "m1", [(x_cv, y_c), (x_cv, y_v)], m1w)
    dv.stack_m1_m3(c, x_cv, y_v, hh["clk_y"], m2w, m1_wire=y_v - y_c, grow="+y")
    c.port("CLK", "m3", c.paint("m3", 0, hh["clk_y"] - r["metal3"]["width"] / 2, W2,
                                 hh["clk_y"] + r["metal3"]["width"] / 2), "input", "clock")

    # --- band A: two chains, [OUT] I2 [VDDb] (the output driver, wp_out) and [X] I1 [VDDc| (the
    # sense inverter, wp_sense), on band B's VDDb / DYN / VDDc contact columns, above the CLK via.
    # Split (an Activ space between VDDb and X) so that the driver of the global line can be wide
    # while the sense inverter, which loads DYN, stays small (issue 12)
    chain_o = [(C, "OUT"), (G, "I2"), (C, "VDDb")]
    chain_s = [(C, "X"), (G, "I1"), (C, "VDDc")]
    xa0 = bb.contact("VDDb") - (dv.chain_length(chain_o) - enc - cw / 2)
    xs0 = bb.contact("DYN") - cw / 2 - enc
    if xs0 - (bb.contact("VDDb") + cw / 2 + enc) < rule("Act.b") - 1e-9:
        raise err("lbl_ccd band A: no Activ space between the driver and the sense inverter")
    y_d0 = y_s + gl / 2 + rule("Gat.b") + pad          # DYN poly bar a poly space above the LBL bar
    a0 = snap(max(y_d0 + pc_act, y_v + v1e + m1s - enc))
    y_d = snap(min(a0 - pc_act, a0 + enc - m1s - v1e))  # DYN Via1 pad a Metal1 space under band A
    ao = dv.chain(c, xa0, a0, s.wp_out, "p", chain_o)
    as_ = dv.chain(c, xs0, a0, s.wp_sense, "p", chain_s)
    for ch, net in ((ao, "VDDb"), (as_, "VDDc")):
        if abs(ch.contact(net) - bb.contact(net)) > 1e-6:
            raise err("lbl_ccd band A is off band B's contact pattern")
    atop = a0 + max(s.wp_out, s.wp_sense)
    if atop > nwell_y - rule("NW.c") + 1e-9:
        raise err(f"{sec}.nwell_y must be >= {atop + rule('NW.c'):.3f} for band A "
                  f"({max(s.wp_out, s.wp_sense)} um)")
    geo["nwell_need"] = atop + rule("NW.c")
    for ch, net, w in ((ao, "VDDb", s.wp_out), (as_, "VDDc", s.wp_sense)):
        x = ch.contact(net)
        dv.wire(c, "m1", [(x, yb), (x, a0 + w / 2)], m1w)
    # DYN: I1's gate down to a bar under band A; contact over band B's DYN column
    xdy = bb.contact("DYN")
    xg1 = as_.gate("I1")
    c.paint("poly", xg1 - gl / 2, y_d - gl / 2, xg1 + gl / 2, a0)
    c.paint("poly", xdy - pad, y_d - pad, xg1 + gl / 2, y_d + pad)
    dv.poly_contact(c, xdy, y_d, m1_dir="h")
    dv.wire(c, "m1", [(xdy, yb), (xdy, y_d)], m1w)
    c.label("DYN", "m1", c.paint("m1", xdy - m1w / 2, y_d - m1w / 2, xdy + m1w / 2, y_d + m1w / 2))
    # DYN climbs on Metal2 to the reference: a track between the OUT exit and the centre VSS
    # column of row 1 (its Via1 pads stay a Metal1 space off that column)
    x_dm = snap(W2 - m1w / 2 - m1s - cw / 2 - rule("M1.c1"))
    if x_dm - m2w / 2 < hh["out0_x"] + m2w / 2 + m2s - 1e-9:
        raise err("head.out0_x leaves no Metal2 track for DYN before the slice centre")
    dv.via1(c, x_dm, y_d, m1_dir="v")
    dv.wire(c, "m1", [(xdy, y_d), (x_dm, y_d)], m1w)

    # --- NMOS row 1: [OUT] I2 [VSSb] (wn_out) and [X] I1 [VSSc| (wn_sense), under band A's gates
    # gap: OUT Metal1 column, X contact of I2 right of the OUT column, OUT over to its exit
    astrip = atop - enc
    y_o = snap(astrip + m1s + v1e)                    # OUT over to its exit Via1, above band A's strips
    xo = ao.contact("OUT")
    x_xp = snap(xo + m1w / 2 + m1s + cw / 2)          # X contact a Metal1 space right of OUT
    if x_xp + pad + rule("Gat.b") > xg1 - gl / 2 + 1e-9:
        raise err("no room for the X contact of I2 between the OUT column and I1's gate")
    y_x = snap(y_o + v1e + m1s + cw / 2 + rule("M1.c1"))
    n0 = snap(max(nwell_y + rule("NW.d"), y_x + cw / 2 + rule("M1.c1") + m1s - enc,
                  y_x + pc_act))
    nn = dv.chain(c, xa0, n0, s.wn_out, "n", [(C, "OUT"), (G, "I2"), (C, "VSSb")])
    ns = dv.chain(c, xs0, n0, s.wn_sense, "n", [(C, "X"), (G, "I1"), (C, "VSSc")])
    ntop = n0 + max(s.wn_out, s.wn_sense)
    for ch, w in ((ao, s.wp_out), (as_, s.wp_sense)):
        x = ch.gates["I2" if ch is ao else "I1"]
        c.paint("poly", x - gl / 2, a0 + w, x + gl / 2, n0)
    dv.wire(c, "m1", [(xo, a0 + s.wp_out / 2), (xo, n0 + s.wn_out / 2)], m1w)
    xx = as_.contact("X")
    dv.wire(c, "m1", [(xx, a0 + s.wp_sense / 2), (xx, n0 + s.wn_sense / 2)], m1w)
    c.paint("poly", ao.gate("I2") - gl / 2, y_x - pad, x_xp + pad, y_x + pad)
    dv.poly_contact(c, x_xp, y_x, m1_dir="v")
    dv.wire(c, "m1", [(x_xp, y_x), (xx, y_x)], m1w)
    xout = hh["out0_x"]
    dv.wire(c, "m1", [(xo, y_o), (xout, y_o)], m1w)
    dv.via1(c, xout, y_o, m1_dir="v")
    dv.wire(c, "m2", [(xout, y_o), (xout, 0)], m2w)
    c.port("OUT", "m2", c.paint("m2", xout - m2w / 2, 0, xout + m2w / 2, m2w), "output")

    # --- NMOS row 2: the reference [VSS] REF [DYN], its gate tied down to VDDa (or LBL) -------
    # between the rows: row 1's gate endcaps, a poly space, the reference's gate bar, Gat.d
    r2 = snap(ntop + rule("Gat.c") + rule("Gat.b") + gl + rule("Gat.d"))
    # Row 1's VSS columns rise through row 2: the one inside the reference's span must cross
    # its gate a Metal1 space off both contacts' strips, or land on its VSS contact (a short
    # reference); its DYN contact reaches the DYN track in Metal1 when left of it
    ref = [(C, "VSS"), (G, "REF", s.keeper_l), (C, "DYN")]
    pitch_cg = cw + 2 * rule("Cnt.f")                 # contact centre to contact centre, less L
    clear = strip + m1w / 2 + m1s                     # contact centre to a VSS column centre
    xvb = nn.contact("VSSb")
    if s.keeper_l >= 2 * clear - pitch_cg - 1e-9:     # the column crosses the gate
        xs_ = min(x_dm - pitch_cg - s.keeper_l, xvb - clear)
    else:                                             # the column lands on the VSS contact
        xs_ = xvb
    x_rd = xs_ + pitch_cg + s.keeper_l
    if xs_ - cw / 2 - enc < rule("Act.b") / 2 - 1e-9 or x_rd > x_dm + 1e-9:
        raise err(f"reference length {s.keeper_l} um does not fit the half-slice")
    rr = dv.chain(c, xs_ - cw / 2 - enc, r2, s.keeper_w, "n", ref)
    if x_rd < x_dm - 1e-9:
        dv.wire(c, "m1", [(x_rd, r2 + s.keeper_w / 2), (x_dm, r2 + s.keeper_w / 2)], m1w)
    rtop = r2 + s.keeper_w
    geo["height_need"] = rtop + rule("pSD.j") + rule("pSD.c1") + th
    if H < geo["height_need"] - 1e-9:
        raise err(f"{sec}.height must be >= {geo['height_need']:.3f} for these sizes")
    # VSS: both rows' contacts rise to the rail (row 1's over the reference's gate)
    for x, y in ((nn.contact("VSSb"), n0), (ns.contact("VSSc"), n0), (rr.contact("VSS"), r2)):
        dv.wire(c, "m1", [(x, y + enc + m1w / 2), (x, H)], m1w)
    xg0, xg1 = rr.gate("REF") - s.keeper_l / 2, rr.gate("REF") + s.keeper_l / 2
    for x in (nn.contact("VSSb"), ns.contact("VSSc")):
        for xc in (rr.contact("VSS"), rr.contact("DYN")):
            if 1e-9 < abs(x - xc) < strip + m1w / 2 + m1s - 1e-9:
                raise err("a VSS column of row 1 would run into a reference contact")
    dv.via1(c, x_dm, r2 + s.keeper_w / 2, m1_dir="v", m1_area=True, grow="+y")
    dv.wire(c, "m2", [(x_dm, y_d), (x_dm, r2 + s.keeper_w / 2)], m2w)
    # reference gate tie: a poly bar under row 2 to a tail down the free left strip of band A
    # and row 1, to a contact on the VDDa column above the CLK contact
    x_rp = bb.contact("VDDa")
    x_tail = snap(x_rp + pad + gl / 2)               # the pad's right edge, whatever the length
    if x_tail + gl / 2 + rule("Gat.d") > min(nn.diff.x1, ao.diff.x1) + 1e-9:
        raise err("no room for the reference's gate tie left of the inverters")
    y_bar = r2 - rule("Gat.d") - gl / 2
    c.paint("poly", xg0, y_bar - gl / 2, xg1, r2)                    # gate foot + bar
    c.paint("poly", x_tail - gl / 2, y_bar - gl / 2, xg1, y_bar + gl / 2)
    y_rp = snap(y_c + 2 * pad + rule("Gat.b"))
    c.paint("poly", x_tail - gl / 2, y_rp, x_tail + gl / 2, y_bar)
    c.paint("poly", x_rp - pad, y_rp - pad, x_tail + gl / 2, y_rp + pad)
    dv.poly_contact(c, x_rp, y_rp, m1_dir="v")
    if ref_gate == "VDD":
        dv.wire(c, "m1", [(x_rp, yb), (x_rp, y_rp)], m1w)
    else:   # up onto the bit line's Metal2 right over the contact (a Via1 just above it)
        y_lv = snap(y_rp + cw / 2 + rule("M1.c1") + v1e)
        dv.wire(c, "m1", [(x_rp, y_rp), (x_rp, y_lv)], m1w)
        dv.via1(c, xl, y_lv, m1_dir="v")
    return c


def create_head(r: Rules, s: Sizes = Sizes(), name: str = "lbl_ccd_head", ref_gate: str = "VDD",
                sec: str = SECTION) -> Cell:
    """The head slice alone (DRC between tap cells; it has its own taps)."""
    return hd.mirror_halves(name, r, head_half(r, s, ref_gate, sec),
                            {"OUT": ("OUT0", "OUT1"), "CLK": ("CLK", "CLK")},
                            {"LBL": ("LBL0", "LBL1"), "DYN": ("DYN0", "DYN1")},
                            height=head_height(r, sec), nwell_y=head_nwell_y(r, sec))


def create_layout(r: Rules, s: Sizes = Sizes(), name: str = NAME) -> Cell:
    head = create_head(r, s)
    blk = hd.local_block(name, r, head)
    # the head sits at the origin: its DYN labels name the comparison nodes in the block too
    blk.labels += [(n, layer, rr) for n, layer, rr in head.labels if n.startswith("DYN")]
    return blk


def verilog_model(m: dict) -> str:
    """The domino block model of every variant. With inputs monotonic in evaluate (as the
    read path drives them) the CCD output, like the others, rises once and stays up to the end
    of the phase; unlike a keeper-held node it would fall again some time after a select fell."""
    from keeperbench.views import lbl_model
    return lbl_model(NAME, m)


def measure(flow, netlist, corner, run_dir, only=None) -> dict:
    """Every bench of lblbench on this netlist at the corner (port 1), and the static current
    drawn while a select is high (current mode); `only` picks some of read, leak, una, hold."""
    from keeperbench import lblbench as lb
    blk = bench_block(netlist)
    out = {"vdd": corner.vdd}
    out.update(lb.run_all(blk, corner, run_dir, only))
    if not only or "read" in only:
        out.update(lb.run_static(blk, corner, run_dir))
    lay = flow.layout()
    out["area_block_um2"] = lay.area
    out["area_head_um2"] = round(lay.width * head_height(flow.rules), 4)
    return out
