"""Tag comparator generator (issue 14): N compare bits on one dynamic match line, in a style.

Shared by tagcmp20 (footless domino, the study's winner) and tagcmp20_cdl (single-rail
comparison-based domino, seed 001 Fig. 16); the style and the fan-in are parameters. Hand CDL:
cdl/tagcmp20.cdl, cdl/tagcmp20_cdl.cdl.

Inputs: the incoming tag as dual-rail search lines AT<i>/AF<i> (domino: both low while CLK is
low, one rises in evaluate; the search-line driver of a bit is shared by every comparator of a
set, as a read-select driver is shared by the bits of a word, and is not part of the cell), the
stored tag as B<i>/BN<i> (true and complement, as a tag SRAM cell holds them; static).
The XOR2 stage of bit i is the dynamic form the footless match line needs: two two-high NMOS
stacks, AT<i>.BN<i> and AF<i>.B<i>, each pulling the match line low when the bit mismatches; the
20 stage outputs are wired onto the line (the 20-input dynamic OR). MATCH is high in precharge
and stays high through evaluate when every bit matches; one mismatching bit pulls it low.

Frame (x right, y up), one cell, no template numbers (every size from the kit's rule table):

  VSS rail + ptap on the top edge, the whole width ---------------------------------------------
   bit row: [ML] AT0 . BN0 [VSS] B0 . AF0 [ML] AT1 ...   | head (style): NMOS band
   ML bus (Metal1)  -> Metal2 into the head              |   gap: gate pads on tracks t1..t3
   gate pads, Via1; Metal2 pins up through the top edge  | PMOS band (NWell)
                                                         VDD rail + ntap on the bottom edge

Head, footless:  INV1 (ML -> MLB, keeper gate) | PRE (CLK) + keeper K (MLB) | INV2 (MLB -> MATCH)
Head, cdl:       INV1 (A -> AB) | PA (CLK) KA (B) | KB (A) PB (CLK) | INV2 (AB -> MATCH)
                 N band: M5 (MOS capacitor on B) and REF (gate CLK, drain B), see the CDL.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from keeperbench import devices as dv
from keeperbench.devices import C, G
from keeperbench.errors import FlowError
from keeperbench.layout import Cell, box, snap
from keeperbench.tech import rule

STYLES = ("footless", "cdl")
BITS = 20


@dataclass(frozen=True)
class Sizes:
    """Device sizes (um). Defaults are the sized design = the hand CDL of each style."""
    w_pd: float = 0.60        # each NMOS of the compare stacks (two in series per path)
    wp_pre: float = 0.50      # precharge (and the band it shares: keeper / cross-coupled pair)
    keeper_w: float = 0.30    # footless keeper width (the precharge is a notch of its band up to wp_pre)
    keeper_l: float = 0.50    # footless keeper length
    wp_inv1: float = 1.50     # INV1 PMOS (match line -> MLB/AB; rises on a mismatch: high-skew)
    wn_inv1: float = 0.30     # INV1 NMOS (narrow: trips early as the line falls)
    wp_inv2: float = 1.00     # INV2 PMOS (-> MATCH)
    wn_inv2: float = 1.00     # INV2 NMOS (MATCH falls on a mismatch)
    wn_ref: float = 0.50      # cdl: reference NMOS on B (gate CLK)
    ref_l: float = 1.00       # cdl: its length (the race margin knob)
    w_cap: float = 1.00       # cdl: M5, MOS capacitor on B (gate B, source/drain VSS)
    l_cap: float = 2.00


# The sized designs (python -m keeperbench.tagstudy sweep: the fastest compare at ss whose UNA
# reaches 0.3 VDD at tt, ss and ff; build/study/tag_sweep_<style>.json). The compare stacks are
# as wide as the noise target lets them be at ff: footless 2.25 um and CDL 2.50 um fail it.
DEFAULTS = {"footless": Sizes(w_pd=2.00, wp_pre=1.00, keeper_l=0.50),
            "cdl": Sizes(w_pd=2.25, wp_pre=1.50, ref_l=1.00)}

# ---------------------------------------------------------------- geometry constants (kit rules)
PAD = 0.31            # Metal1 square of a gate pad: >= M1.d (0.09 um2), holds a Via1 landing
TP = 0.50             # gap track pitch: PAD + a Metal1 space (0.18) with margin


def _pitch() -> float:
    """Contacted pitch: contact to contact across one minimum gate."""
    return snap(rule("Cnt.a") + 2 * rule("Cnt.f") + rule("Gat.a"))


def _tap_gap() -> float:
    """Rail line to the nearest diffusion edge: half a tap, pSD.d1 and the gate-to-tap spacing."""
    return snap(rule("Cnt.a") / 2 + rule("Cnt.c") + rule("pSD.d1") + rule("pSD.i"))


def _half_tap() -> float:
    return snap(rule("Cnt.a") / 2 + rule("Cnt.c"))


# ---------------------------------------------------------------- small drawing helpers

def _pad(c: Cell, xg: float, gl: float, y_edge: float, y: float, x: float, via: bool = False):
    """Poly from a gate line (centre xg, length gl) at the band edge y_edge to a contact at
    (x, y): the line runs to y, a stub runs along y to x. Metal1 square PAD, Via1 on request."""
    pe = rule("Cnt.a") / 2 + rule("Cnt.d")
    lo, hi = min(y_edge, y), max(y_edge, y)
    c.paint("poly", xg - gl / 2, lo, xg + gl / 2, hi + (pe if y > y_edge else 0))
    if y <= y_edge:
        c.paint("poly", xg - gl / 2, lo - pe, xg + gl / 2, hi)
    c.paint("poly", min(x - pe, xg - gl / 2), y - pe, max(x + pe, xg + gl / 2), y + pe)
    dv.poly_contact(c, x, y)
    c.paint("m1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    if via:
        dv.via1(c, x, y, m1_dir="v", m2_dir="v")


def _via_m2(c: Cell, x: float, y: float):
    dv.via1(c, x, y, m1_dir="v", m2_dir="v")


def _m2(c: Cell, pts):
    dv.wire(c, "m2", pts, rule("Mn.a"))


def _m1(c: Cell, pts, w: float | None = None):
    dv.wire(c, "m1", pts, w or rule("M1.a"))


def _m1_contact_area(c: Cell, x: float, y0: float, w: float):
    """A contact column's Metal1 grown to the minimum area along the device (internal nodes)."""
    hw = rule("Cnt.a") / 2 + rule("M1.c1")
    need = rule("M1.d") / (2 * hw)
    yc = y0 + w / 2
    h = max(w - 2 * rule("Cnt.c"), need + 0.01)
    c.paint("m1", x - hw, yc - h / 2, x + hw, yc + h / 2)


def _stack_m1_m3(c: Cell, x: float, y: float):
    """Via1 and Via2 at one point: Metal1 to Metal3; the Metal2 between them grown down (away
    from the bus above) to the Metal2 minimum area."""
    dv.via1(c, x, y, m1_dir="v", m2_dir="v")
    dv.via2(c, x, y, m2_dir="v", m3_dir="h")
    w = rule("Mn.a")
    top = y + rule("V1.a") / 2 + rule("Vn.c1")
    c.paint("m2", x - w / 2, snap(top - rule("Mn.d") / w - 0.0049), x + w / 2, top)


# ---------------------------------------------------------------- the bit row

@dataclass
class Frame:
    H: float
    b0: float          # PMOS band bottom
    p_top: float       # PMOS band top (widest device)
    t: tuple           # gap tracks (y centres)
    nb0: float         # NMOS band bottom
    n_top: float
    nwell_y: float


def frame(style: str, s: Sizes) -> Frame:
    tg = _tap_gap()
    b0 = tg
    wps = [s.wp_pre, s.wp_inv1, s.wp_inv2]
    wns = [s.wn_inv1, s.wn_inv2] + ([s.wn_ref, s.w_cap] if style == "cdl" else [])
    p_top = snap(b0 + max(wps))
    t1 = snap(p_top - rule("Cnt.c") + rule("M1.b") + PAD / 2 + 0.005)
    ntr = 3 if style == "cdl" else 2
    t = tuple(snap(t1 + k * TP) for k in range(ntr))
    nwell_y = snap(p_top + rule("NW.c"))
    nb0 = snap(max(t[-1] + PAD / 2 + rule("M1.b") - rule("Cnt.c") + 0.005, nwell_y + rule("NW.d")))
    n_top = snap(nb0 + max(wns))
    H = snap(n_top + tg)
    # the bit row hangs from the top edge: its ML bus (Metal2 into the head) must clear the
    # head's top gap track (its Via1 pads) by a Metal2 space
    H = max(H, snap(t[-1] + rule("V1.a") / 2 + rule("Vn.c1") + rule("Mn.b") + 0.10 + 0.20 + rule("M1.b")
                    - rule("Cnt.c") + s.w_pd + tg))
    return Frame(H, b0, p_top, t, nb0, n_top, nwell_y)


GATE_ORDER = ("AT", "BN", "B", "AF")   # left to right: [ML] AT . BN [VSS] B . AF [ML]


def bit_row(c: Cell, x0: float, H: float, bits: int, s: Sizes, order=GATE_ORDER) -> dict:
    """The compare stacks of every bit in one diffusion under the VSS rail, the ML bus under
    it, the gate pads under the bus and the Metal2 input pins up through the top edge.
    Returns the x where the bus ends (its right end) and its y."""
    p = _pitch()
    cw, enc, gl = rule("Cnt.a"), rule("Cnt.c"), rule("Gat.a")
    hw = cw / 2 + rule("M1.c1")
    y1 = snap(H - _tap_gap())
    y0 = snap(y1 - s.w_pd)
    xc = [snap(x0 + cw / 2 + enc + k * p) for k in range(4 * bits + 1)]
    c.paint("ndiff", xc[0] - cw / 2 - enc, y0, xc[-1] + cw / 2 + enc, y1)
    bus_hi = snap(y0 + enc - rule("M1.b"))
    bus_w = 0.20
    bus_lo = snap(bus_hi - bus_w)
    y_pad = snap(bus_lo - rule("M1.b") - PAD / 2 - 0.005)
    names = order
    for k, x in enumerate(xc):
        if k % 2:              # internal stack node: diffusion only, no contact
            continue
        c.paint("ndc", x - cw / 2, y0 + enc, x + cw / 2, y1 - enc)
        if k % 4 == 2:         # VSS: up to the rail
            c.paint("m1", x - hw, y0 + enc, x + hw, H)
        else:                  # ML: down to the bus
            c.paint("m1", x - hw, bus_lo, x + hw, y1 - enc)
    c.paint("m1", xc[0] - hw, bus_lo, xc[-1] + hw, bus_hi)
    ext = rule("Gat.c")
    for i in range(bits):
        for j, nm in enumerate(names):
            xg = snap((xc[4 * i + j] + xc[4 * i + j + 1]) / 2)
            c.paint("poly", xg - gl / 2, y_pad, xg + gl / 2, y1 + ext)
            _pad(c, xg, gl, y0, y_pad, xg, via=True)
            m2w = rule("Mn.a")
            top = c.paint("m2", xg - m2w / 2, y_pad, xg + m2w / 2, H)
            c.port(f"{nm}{i}", "m2", top, "input")
    return {"x_end": xc[-1], "y_bus": snap((bus_lo + bus_hi) / 2), "y_pad_lo": y_pad - PAD / 2}


# ---------------------------------------------------------------- head pieces

def _inverter(c, x0, fr: Frame, wp, wn, out_left: bool, name: str):
    """An inverter column: PMOS in the P band, NMOS in the N band, one straight gate.
    out_left: [OUT] G [rail] (the input pad goes right, over the rail column), else
    [rail] G [OUT] (pad left). Returns (gate x, out x, rail x, right edge)."""
    items_p = [(C, "OUT"), (G, "G"), (C, "VDD")] if out_left else [(C, "VDD"), (G, "G"), (C, "OUT")]
    items_n = [(C, "OUT"), (G, "G"), (C, "VSS")] if out_left else [(C, "VSS"), (G, "G"), (C, "OUT")]
    pch = dv.chain(c, x0, fr.b0, wp, "p", items_p)
    nch = dv.chain(c, x0, fr.nb0, wn, "n", items_n)
    xg, xo, xr = pch.gate("G"), pch.contact("OUT"), pch.contact("VDD")
    gl = rule("Gat.a")
    c.paint("poly", xg - gl / 2, fr.b0 + wp, xg + gl / 2, fr.nb0)
    enc = rule("Cnt.c")
    _m1(c, [(xr, fr.b0 + enc), (xr, 0.0)])
    _m1(c, [(nch.contact("VSS"), fr.nb0 + wn - enc), (nch.contact("VSS"), fr.H)])
    hw = rule("Cnt.a") / 2 + rule("M1.c1")
    c.paint("m1", xo - hw, fr.b0 + enc, xo + hw, fr.nb0 + wn - enc)
    return xg, xo, xr, pch.diff.x2


def _right(x: float) -> float:
    """Left edge of the next diffusion island: Act.b past x."""
    return snap(x + rule("Act.b"))


def head_footless(c: Cell, x0: float, fr: Frame, s: Sizes, bus: dict) -> float:
    t1, t2 = fr.t[0], fr.t[1]
    gl, enc = rule("Gat.a"), rule("Cnt.c")
    # INV1: ML -> MLB, output left, pad right on t1 (ML arrives on Metal2 from the bus)
    g1, o1, r1, xr = _inverter(c, x0, fr, s.wp_inv1, s.wn_inv1, True, "INV1")
    _pad(c, g1, gl, fr.b0 + s.wp_inv1, t1, r1, via=True)
    _m2(c, [(r1, t1), (r1, bus["y_bus"])])
    # precharge + keeper island: [VDD] PRE [ML] K [VDD]
    isl = dv.chain(c, _right(xr), fr.b0, s.keeper_w, "p",
                   [(C, "VDD"), (G, "PRE"), (C, "ML"), (G, "K", s.keeper_l), (C, "VDD")])
    xl, xm, xk = isl.contacts["VDD"][0], isl.contact("ML"), isl.contacts["VDD"][1]
    xp = isl.gate("PRE")
    if s.wp_pre > s.keeper_w:      # the precharge's own width: the band notched up over it
        c.paint("pdiff", isl.diff.x1, fr.b0, max(xp + gl / 2 + rule("Act.c"), xm), fr.b0 + s.wp_pre)
        c.paint("poly", xp - gl / 2, fr.b0 - rule("Gat.c"), xp + gl / 2, fr.b0 + s.wp_pre + rule("Gat.c"))
    for x in (xl, xk):
        _m1(c, [(x, fr.b0 + enc), (x, 0.0)])
    _pad(c, xp, gl, fr.b0 + s.wp_pre, t1, xl, via=True)
    _pad(c, isl.gate("K"), s.keeper_l, fr.b0 + s.keeper_w, t2, xk)
    _m1_contact_area(c, xm, fr.b0, s.wp_pre)
    _via_m2(c, xm, fr.b0 + s.wp_pre / 2)
    _m2(c, [(bus["x_v"], bus["y_bus"]), (xm, bus["y_bus"]), (xm, fr.b0 + s.wp_pre / 2)])
    # CLK: Metal2 down through the bottom edge
    m2w = rule("Mn.a")
    clk = c.paint("m2", xl - m2w / 2, 0.0, xl + m2w / 2, t1)
    c.port("CLK", "m2", clk, "input", "clock")
    # INV2: MLB -> MATCH, [VDD] G [OUT], pad left on t2 joined by the MLB wire
    g2, o2, r2, xr2 = _inverter(c, _right(isl.diff.x2), fr, s.wp_inv2, s.wn_inv2, False, "INV2")
    _pad(c, g2, gl, fr.b0 + s.wp_inv2, t2, r2)
    _m1(c, [(o1, t2), (r2, t2)])
    c.label("MLB", "m1", box(o1 - 0.08, t2 - 0.08, o1 + 0.08, t2 + 0.08))
    c.label("ML", "m2", box(xm - 0.1, t1 - 0.1, xm + 0.1, t1 + 0.1))
    _match_pin(c, o2, t1)
    return xr2


def _match_pin(c: Cell, xo: float, y: float):
    _via_m2(c, xo, y)
    m2w = rule("Mn.a")
    _m2(c, [(xo, y), (xo, 0.0)])
    c.port("MATCH", "m2", c.paint("m2", xo - m2w / 2, 0.0, xo + m2w / 2, y), "output")


def head_cdl(c: Cell, x0: float, fr: Frame, s: Sizes, bus: dict) -> float:
    t1, t2, t3 = fr.t
    gl, enc = rule("Gat.a"), rule("Cnt.c")
    p = _pitch()
    # INV1: A -> AB
    g1, o1, r1, xr = _inverter(c, x0, fr, s.wp_inv1, s.wn_inv1, True, "INV1")
    _pad(c, g1, gl, fr.b0 + s.wp_inv1, t1, r1, via=True)
    _m2(c, [(r1, t1), (r1, bus["y_bus"])])
    # N band devices after INV1: M5 [VSS] M5 [VSS], then REF [B] REF [VSS]
    n_items_cap = [(C, "VSS"), (G, "M5", s.l_cap), (C, "VSS")]
    n_items_ref = [(C, "B"), (G, "REF", s.ref_l), (C, "VSS")]
    x_cap = _right(xr)
    len_cap = dv.chain_length(n_items_cap)
    x_ref = _right(x_cap + len_cap)
    # the REF chain's B contact sits over the P band's B contact: align them
    off_ref = dv._walk(n_items_ref)[0]
    isl1_items = [(C, "VDD"), (G, "PA"), (C, "A"), (G, "KA"), (C, "VDD")]
    isl2_items = [(C, "VDD"), (G, "KB"), (C, "B"), (G, "PB"), (C, "VDD")]
    x_isl1 = _right(xr)
    len1 = dv.chain_length(isl1_items)
    x_isl2 = _right(x_isl1 + len1)
    off_b = dv._walk(isl2_items)[2]
    xb_p, xb_n = x_isl2 + off_b, x_ref + off_ref
    if xb_p < xb_n:
        x_isl1, x_isl2 = snap(x_isl1 + xb_n - xb_p), snap(x_isl2 + xb_n - xb_p)
    else:
        x_cap, x_ref = snap(x_cap + xb_p - xb_n), snap(x_ref + xb_p - xb_n)
    i1 = dv.chain(c, x_isl1, fr.b0, s.wp_pre, "p", isl1_items)
    i2 = dv.chain(c, x_isl2, fr.b0, s.wp_pre, "p", isl2_items)
    cap = dv.chain(c, x_cap, fr.nb0, s.w_cap, "n", n_items_cap)
    ref = dv.chain(c, x_ref, fr.nb0, s.wn_ref, "n", n_items_ref)
    v0, v1 = i1.contacts["VDD"]
    v2, v3 = i2.contacts["VDD"]
    xa, xb = i1.contact("A"), i2.contact("B")
    for x in (v0, v1, v2, v3):
        _m1(c, [(x, fr.b0 + enc), (x, 0.0)])
    for ch, w in ((cap, s.w_cap), (ref, s.wn_ref)):
        for x in ch.contacts["VSS"]:
            _m1(c, [(x, fr.nb0 + w - enc), (x, fr.H)])
    top_p = fr.b0 + s.wp_pre
    _pad(c, i1.gate("PA"), gl, top_p, t1, v0, via=True)           # CLK
    _pad(c, i1.gate("KA"), gl, top_p, t2, v1)                     # B
    _pad(c, i2.gate("KB"), gl, top_p, t1, v2)                     # A
    _pad(c, i2.gate("PB"), gl, top_p, t1, v3, via=True)           # CLK
    # REF gate (CLK) down to t2 over the PB pad's column; M5 gate (B) down to t3 over its right VSS
    _pad(c, ref.gate("REF"), s.ref_l, fr.nb0, t2, v3, via=True)
    _pad(c, cap.gate("M5"), s.l_cap, fr.nb0, t3, cap.contacts["VSS"][1])
    # A: bus Metal2 -> down to the A contact; KB pad joins it on t1
    _m1_contact_area(c, xa, fr.b0, s.wp_pre)
    _via_m2(c, xa, fr.b0 + s.wp_pre / 2)
    _m2(c, [(bus["x_v"], bus["y_bus"]), (xa, bus["y_bus"]), (xa, fr.b0 + s.wp_pre / 2)])
    _m1(c, [(v2, t1), (xa, t1)])
    _via_m2(c, xa, t1)
    # B: Metal2 from the P-band B contact up to the REF drain; KA pad on t2, M5 pad on t3
    _m1_contact_area(c, xb, fr.b0, s.wp_pre)
    _via_m2(c, xb, fr.b0 + s.wp_pre / 2)
    _m1_contact_area(c, ref.contact("B"), fr.nb0, s.wn_ref)
    _via_m2(c, xb, fr.nb0 + s.wn_ref / 2)
    _m2(c, [(xb, fr.b0 + s.wp_pre / 2), (xb, fr.nb0 + s.wn_ref / 2)])
    _m1(c, [(v1, t2), (xb, t2)])
    _via_m2(c, xb, t2)
    _m1(c, [(cap.contacts["VSS"][1], t3), (xb, t3)])
    _via_m2(c, xb, t3)
    # CLK: Metal2 down from the PA pad and from the PB/REF column, joined on Metal3 low down
    m2w = rule("Mn.a")
    y_clk = snap(fr.b0 + s.wp_pre / 2)
    _m2(c, [(v3, t2), (v3, 0.0)])
    clk = c.paint("m2", v0 - m2w / 2, 0.0, v0 + m2w / 2, t1)
    c.port("CLK", "m2", clk, "input", "clock")
    dv.via2(c, v0, y_clk, m2_dir="v", m3_dir="h")
    dv.via2(c, v3, y_clk, m2_dir="v", m3_dir="h")
    dv.wire(c, "m3", [(v0, y_clk), (v3, y_clk)], rule("Mn.a"))
    # INV2: AB -> MATCH, pad left on t2; AB from INV1's output on Metal3 along t3
    x_inv2 = _right(max(i2.diff.x2, ref.diff.x2))
    g2, o2, r2, xr2 = _inverter(c, x_inv2, fr, s.wp_inv2, s.wn_inv2, False, "INV2")
    _pad(c, g2, gl, fr.b0 + s.wp_inv2, t2, r2)
    _stack_m1_m3(c, o1, t3)
    _stack_m1_m3(c, r2, t2 + 0.0)
    dv.wire(c, "m3", [(o1, t3), (r2, t3), (r2, t2)], rule("Mn.a"))
    c.label("AB", "m1", box(o1 - 0.08, t2 - 0.08, o1 + 0.08, t2 + 0.08))
    c.label("A", "m2", box(xa - 0.1, t1 - 0.1, xa + 0.1, t1 + 0.1))
    c.label("B", "m2", box(xb - 0.1, t2 - 0.1, xb + 0.1, t2 + 0.1))
    _match_pin(c, o2, t1)
    return xr2


# ---------------------------------------------------------------- the cell

def create(name: str, style: str = "footless", bits: int = BITS, s: Sizes | None = None,
           order=GATE_ORDER) -> Cell:
    if style not in STYLES:
        raise FlowError(f"unknown tag-comparator style '{style}'; one of {', '.join(STYLES)}", cell=name,
                        step="layout")
    if not isinstance(bits, int) or isinstance(bits, bool) or bits < 1:
        raise FlowError(f"fan-in must be a positive int, not {bits!r}", cell=name, step="layout")
    s = s or DEFAULTS[style]
    fr = frame(style, s)
    c = Cell(name, 0.0, fr.H)
    x0 = snap(rule("Act.b") / 2)
    bus = bit_row(c, x0, fr.H, bits, s, order)
    # the bus leaves the bit row on Metal2 a Metal2 space past the last pin
    x_v = snap(bus["x_end"] + _pitch())
    hw = rule("Cnt.a") / 2 + rule("M1.c1")
    c.paint("m1", bus["x_end"], bus["y_bus"] - 0.10, x_v + hw, bus["y_bus"] + 0.10)
    _via_m2(c, x_v, bus["y_bus"])
    bus["x_v"] = x_v
    xh = snap(x_v + 0.6)
    head = head_footless if style == "footless" else head_cdl
    x_end = head(c, xh, fr, s, bus)
    W = snap(math.ceil((x_end + rule("Act.b") / 2) / 0.005) * 0.005)
    c.width = W
    _rails(c, fr, xh)
    c.ports.sort(key=lambda p: _port_key(p.name))
    return c


def _port_key(n: str):
    import re
    m = re.fullmatch(r"([A-Z]+)(\d+)", n)
    order = {"AT": 0, "AF": 1, "B": 2, "BN": 3}
    if m and m.group(1) in order:
        return (0, order[m.group(1)], int(m.group(2)))
    return (1, {"CLK": 0, "MATCH": 1, "VDD": 2, "VSS": 3}.get(n, 9), 0)


def _rails(c: Cell, fr: Frame, x_head: float):
    """VSS rail + ptap on the top edge (whole width); VDD rail + ntap on the bottom edge and the
    NWell under the head only (the bit row is NMOS alone)."""
    W, H = c.width, fr.H
    th = _half_tap()
    enc = rule("Cnt.c")
    hw = 0.15
    c.paint("psd", 0, H - th, W, H + th)
    c.paint("psc", enc, H - th + enc, W - enc, H + th - enc)
    c.port("VSS", "m1", c.paint("m1", 0, H - hw, W, H + hw), "inout", "ground")
    xn = snap(x_head - rule("NW.d") - 0.05)
    c.paint("nwell", xn, -th - rule("NW.e"), W + rule("NW.c"), fr.nwell_y)
    c.paint("nsd", xn + rule("NW.e"), -th, W, th)
    c.paint("nsc", xn + rule("NW.e") + enc, -th + enc, W - enc, th - enc)
    c.port("VDD", "m1", c.paint("m1", xn + rule("NW.e"), -hw, W, hw), "inout", "power")


def pin_names(bits: int = BITS) -> list[str]:
    return ([f"AT{i}" for i in range(bits)] + [f"AF{i}" for i in range(bits)]
            + [f"B{i}" for i in range(bits)] + [f"BN{i}" for i in range(bits)] + ["CLK", "MATCH"])
