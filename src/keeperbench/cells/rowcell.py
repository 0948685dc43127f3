"""Shared drawing of static CMOS row cells on the kit's standard-cell row (CoreSite).

The frame is the one every cell of libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef shares, read
from that LEF (SITE size, rail rectangles of VDD/VSS) so a cell of ours abuts kit cells in an
OpenROAD row:

    y=3.78+0.22 ==== VDD rail (Metal1, 0.44 high, centred on the top edge), ntap Activ under it
                     NWell from nwell_y up to NW.e above the ntap, NW.e past both side edges
                     PMOS band (gate-to-tap spacing pSD.i/j kept), pSD band to the ntap's pSD edge
         gap         input poly bars and their contacts (the A pin), output straps
                     NMOS band
    y=0   ========== VSS rail (Metal1, 0.44 high, centred on the bottom edge), ptap Activ under it

Numbers that are not in the kit's LEF (well and implant edges, band heights) are the kit's rules
(keeperbench.tech) applied to the rails above; the pSD edges are forced with Magic mask hints to
the frame's lines so our implants meet a kit neighbour's on the same lines (no pSD.b gap between
a kit cell's pSD, which runs past its edge, and ours).

draw_gate() draws the NAND and NOR gates (series and parallel stacks on one contacted pitch, see
its docstring). A cell of draw() is a row of inverter stages, each a diffusion island of `nf` fingers: source, gate,
drain, gate, source... Its gates are joined in poly across the gap, where one poly contact (on
the island's first source column, which carries no metal in the gap) takes the input. Outputs
are Metal1 straps from the NMOS drains to the PMOS drains across the gap, joined by a bar when
there are several. A stage's output reaches the next stage's input contact on Metal1 in the gap.

Pins follow the kit LEF: inputs and outputs on Metal1 (wide enough for a Via1 landing), VDD/VSS
on the rails (SHAPE ABUTMENT), SITE CoreSite, CLASS CORE.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from functools import lru_cache

from keeperbench import devices as dv
from keeperbench import kit
from keeperbench.devices import C, G
from keeperbench.errors import FlowError
from keeperbench.layout import Cell, Rect, box, snap
from keeperbench.tech import rule

SITE = "CoreSite"
MARGIN = 0.12            # content (Activ, poly, Metal1) to the side edges: kit cells keep >= 0.105
WN, WP = 0.72, 1.20      # per-finger NMOS / PMOS widths (um) of every row cell's devices
PIN_W = 0.26             # Metal1 pin width: Via1 (V1.a) plus V1.c on each side, rounded up as the kit


# ------------------------------------------------------------------ the kit's row frame

@dataclass(frozen=True)
class Frame:
    site_w: float
    height: float
    rail_lo: tuple[float, float]     # VSS rail y range (Metal1)
    rail_hi: tuple[float, float]     # VDD rail y range


@lru_cache(maxsize=None)
def frame() -> Frame:
    """SITE CoreSite size and the VDD/VSS rail rectangles of the kit's sg13g2_inv_1, from the LEF."""
    text = kit.stdcell("lef").read_text()
    m = re.search(rf"^SITE\s+{SITE}\b(.*?)^END\s+{SITE}", text, re.M | re.S)
    if not m:
        raise FlowError(f"SITE {SITE} not found in the kit LEF", step="rowcell")
    w, h = map(float, re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)", m.group(1)).groups())
    mac = re.search(r"^MACRO sg13g2_inv_1\b(.*?)^END sg13g2_inv_1", text, re.M | re.S).group(1)
    rails = {}
    for pin in ("VDD", "VSS"):
        blk = re.search(rf"PIN {pin}\b(.*?)END {pin}", mac, re.S).group(1)
        rects = [tuple(map(float, r)) for r in re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", blk)]
        rail = max(rects, key=lambda r: r[2] - r[0])      # the full-width rail
        rails[pin] = (rail[1], rail[3])
    return Frame(w, h, rails["VSS"], rails["VDD"])


@dataclass(frozen=True)
class Bands:
    """Vertical layout of every row cell (um), all derived from the frame and kit rules."""
    tap_h: float          # tap Activ height (centred on the rail line)
    nwell_y: float        # NWell lower edge
    n: tuple[float, float]
    p: tuple[float, float]
    y_in: float           # centre line of the input contacts in the gap
    psd_y: float          # lower edge of the PMOS pSD band


@lru_cache(maxsize=None)
def bands(wn: float, wp: float) -> Bands:
    f = frame()
    tap_h = snap(rule("Cnt.a") + 2 * rule("Cnt.c"))        # 0.30: one contact and its enclosure
    # keep tap Activ >= 0.33 from the gate diffusion (pSD.i/j with the margin of KIT-NOTES)
    tap_gate = 0.33
    n0 = snap(tap_h / 2 + tap_gate + 0.08)
    n1 = snap(n0 + wn)
    p1 = snap(f.height - tap_h / 2 - tap_gate - 0.04)
    p0 = snap(p1 - wp)
    nwell_y = snap(p0 - rule("NW.c"))
    if nwell_y - n1 < rule("NW.d") - 1e-9:
        raise FlowError(f"NMOS {wn} + PMOS {wp} do not fit the {f.height} um row (NW.d)", step="rowcell")
    psd_y = snap(p0 - 0.30)       # Magic grows a pmos gate by 0.30 into pSD; the kit's line too
    return Bands(tap_h, nwell_y, (n0, n1), (p0, p1), snap((n1 + p0) / 2), psd_y)


# ------------------------------------------------------------------ a Cell with pSD mask hints

class RowCell(Cell):
    """A Cell whose pSD is extended by Magic mask hints (MASKHINTS_PSD), and whose same-named
    ports share one Magic port index (one pin drawn as several rectangles)."""

    def __init__(self, name: str, width: float, height: float):
        super().__init__(name, width, height)
        self.psd_hints: list[Rect] = []

    def tcl(self) -> str:
        text = super().tcl()
        # same-named ports: one Magic port index (Cell.tcl numbers every Port)
        first: dict[str, int] = {}
        for i, p in enumerate(self.ports, start=1):
            first.setdefault(p.name, len(first) + 1)
        it = iter(range(1, len(self.ports) + 1))
        names = [p.name for p in self.ports]

        def sub(m):
            i = next(it)
            return f"port make {first[names[i - 1]]}"
        text = re.sub(r"^port make \d+$", sub, text, flags=re.M)
        if self.psd_hints:
            vals = " ".join(f"{v:.3f}" for r in _merge_bands(self.psd_hints) for v in (r.x1, r.y1, r.x2, r.y2))
            text += f"property MASKHINTS_PSD {{{vals}}}\n"
        return text


def _merge_bands(rects: list[Rect]) -> list[Rect]:
    """Hint rectangles of the same y range that touch or overlap in x, as one (a row of abutted
    cells has one pSD band per line; Magic reads at most 2048 characters a command)."""
    out: list[Rect] = []
    for r in sorted(rects, key=lambda r: (round(r.y1, 4), round(r.y2, 4), r.x1)):
        last = out[-1] if out else None
        if last and abs(last.y1 - r.y1) < 1e-6 and abs(last.y2 - r.y2) < 1e-6 and r.x1 <= last.x2 + 1e-6:
            out[-1] = box(last.x1, last.y1, max(last.x2, r.x2), last.y2)
        else:
            out.append(r)
    return out


def place_row(name: str, cells: list[tuple[RowCell, bool]], rows: int = 1) -> RowCell:
    """Cells abutted left to right (flag: mirrored left-right); `rows` rows, odd rows flipped
    top to bottom about the shared rail, as OpenROAD places them."""
    f = frame()
    width = sum(c.width for c, _ in cells)
    out = RowCell(name, width, rows * f.height)
    for r in range(rows):
        x = 0.0
        flip = bool(r % 2)
        y = r * f.height
        for c, my in cells:
            out.place(c, x, y, mirror_x=flip, mirror_y=my)
            for h in c.psd_hints:
                x1, x2 = (c.width - h.x2, c.width - h.x1) if my else (h.x1, h.x2)
                y1, y2 = (c.height - h.y2, c.height - h.y1) if flip else (h.y1, h.y2)
                out.psd_hints.append(box(x1 + x, y1 + y, x2 + x, y2 + y))
            x += c.width
    return out


# ------------------------------------------------------------------ stages

@dataclass
class Stage:
    """An inverter stage: `nf` fingers of NMOS wn and PMOS wp (um, per finger), input net, output net."""
    inp: str
    out: str
    nf: int
    n: dv.Chain | None = None
    p: dv.Chain | None = None
    x0: float = 0.0

    def items(self, src: str):
        it = [(C, src)]
        for i in range(self.nf):
            it += [(G, f"{self.inp}{i}"), (C, self.out if i % 2 == 0 else src)]
        return it

    def length(self) -> float:
        return dv.chain_length(self.items("S"))


def stages_width(stages: list[Stage]) -> float:
    return round(sum(s.length() for s in stages) + rule("Act.b") * (len(stages) - 1), 4)


def sites_for(length: float) -> int:
    return math.ceil((length + 2 * MARGIN) / frame().site_w - 1e-9)


def draw(name: str, stages: list[Stage], wn: float, wp: float, inp: str = "A",
         out: str | None = None) -> RowCell:
    """A row cell of inverter stages in series, left to right; inp is the first stage's input
    pin, out the last stage's output pin. Returns the drawn cell."""
    f = frame()
    b = bands(wn, wp)
    length = stages_width(stages)
    W = round(sites_for(length) * f.site_w, 4)
    c = RowCell(name, W, f.height)
    _frame(c, b)
    gl, cw = rule("Gat.a"), rule("Cnt.a")
    m1w = rule("M1.a")
    pad = cw / 2 + rule("Cnt.d")              # poly pad half-size around a contact
    x = snap((W - length) / 2)
    outs: dict[str, list[float]] = {}
    out = out or stages[-1].out
    for k, s in enumerate(stages):
        s.x0 = x
        s.n = dv.chain(c, x, b.n[0], wn, "n", s.items("VSS"))
        s.p = dv.chain(c, x, b.p[0], wp, "p", s.items("VDD"))
        gx = [s.n.gate(f"{s.inp}{i}") for i in range(s.nf)]
        for g in gx:                               # each gate continuous from NMOS to PMOS
            c.paint("poly", g - gl / 2, b.n[1], g + gl / 2, b.p[0])
        xs = s.n.contact("VSS", 0)                 # the first source column: input contact in the gap
        c.paint("poly", xs - pad, b.y_in - pad, gx[-1] + gl / 2, b.y_in + pad)
        dv.poly_contact(c, xs, b.y_in)
        # sources to the rails
        for xv in s.n.contacts["VSS"]:
            dv.wire(c, "m1", [(xv, b.n[0] + rule("Cnt.c")), (xv, 0.0)], m1w)
        for xv in s.p.contacts["VDD"]:
            dv.wire(c, "m1", [(xv, b.p[1] - rule("Cnt.c")), (xv, f.height)], m1w)
        # drains: straps across the gap, as wide as the contact metal
        hw = PIN_W / 2
        xo = s.n.contacts[s.out]
        for xd in xo:
            c.paint("m1", xd - hw, b.n[0] + rule("Cnt.c"), xd + hw, b.p[1] - rule("Cnt.c"))
        if len(xo) > 1:
            c.paint("m1", xo[0] - hw, b.y_in - hw, xo[-1] + hw, b.y_in + hw)
        outs[s.out] = xo
        if k == 0:      # input pin: the contact's Metal1 grown to the minimum area, Via1-wide
            hh = snap(max(rule("M1.d") / PIN_W, rule("V1.a") + 2 * rule("V1.c1")) / 2 + 0.0049)
            r = c.paint("m1", xs - hw, b.y_in - hh, xs + hw, b.y_in + hh)
            c.port(inp, "m1", r, "input")
        else:           # previous stage's output strap to this stage's input contact
            prev = stages[k - 1]
            xp = outs[prev.out][-1]
            c.paint("m1", xp, b.y_in - m1w / 2, xs, b.y_in + m1w / 2)
            c.label(prev.out, "m1", box(xp - m1w / 2, b.y_in - m1w / 2, xp + m1w / 2, b.y_in + m1w / 2))
        x = snap(x + s.length() + rule("Act.b"))
    for xd in outs[stages[-1].out]:
        c.port(out, "m1", box(xd - PIN_W / 2, b.n[0] + rule("Cnt.c"), xd + PIN_W / 2, b.p[1] - rule("Cnt.c")),
               "output")
    xo = outs[stages[-1].out]
    if len(xo) > 1:
        c.port(out, "m1", box(xo[0] - PIN_W / 2, b.y_in - PIN_W / 2, xo[-1] + PIN_W / 2, b.y_in + PIN_W / 2),
               "output")
    c.ports.sort(key=lambda p: ({"VDD": 2, "VSS": 3}.get(p.name, 0 if p.direction == "input" else 1)))
    last = stages[-1]
    c.antenna = {inp: ("gate", round(stages[0].nf * (wn + wp) * gl, 6)),
                 out: ("diff", round(sum(drain_area(ch, last.out, w) for ch, w in ((last.n, wn), (last.p, wp))), 6))}
    return c


def drain_area(chain: dv.Chain, net: str, w: float) -> float:
    """Diffusion area (um2) of the contact columns of `net` in a chain: each from the gate (or
    diffusion end) on its left to the one on its right, times the width, as the kit's LEF
    counts ANTENNADIFFAREA (sg13g2_inv_2's Y: its drains' ad, 0.2812 + 0.4256 um2)."""
    gl = rule("Gat.a")
    items = chain.items
    area = 0.0
    for k, (kind, name, x) in enumerate(items):
        if kind != C or name != net:
            continue
        left = items[k - 1][2] + gl / 2 if k > 0 else chain.diff.x1
        right = items[k + 1][2] - gl / 2 if k + 1 < len(items) else chain.diff.x2
        area += (right - left) * w
    return area


# ------------------------------------------------------------------ NAND / NOR gates

WN_G, WP_G = 0.72, 1.12   # per-device widths of the gates: the kit's (0.74/1.12) less what the gap
                          # between the bands needs for two Metal1 tracks (input pads, output bar)
PAD_W = 0.31              # gate input pads: wider than PIN_W so a shorter pad has the M1 area


def draw_gate(name: str, kind: str, inputs: list[str], out: str = "Y", wn: float = WN_G,
              wp: float = WP_G) -> RowCell:
    """A static NAND (kind 'nand': NMOS in series, PMOS in parallel) or NOR ('nor': the
    reverse) of len(inputs) inputs, one device per input on each side, all on one contacted
    pitch so that every gate is one straight poly line from NMOS to PMOS:

        parallel side: rail, in0, out, in1, rail, in2, out ...   (contacts between all gates)
        series side:   out, in0, in1, in2 ..., rail              (contacts only at the ends)

    In the gap, the track beside the series band holds one input pad on each gate line (a pad
    between two lines would be too close to the other line's poly); the track beside the
    parallel band holds the output bar, joined to the parallel side's output contacts by
    straps and to the series side's output contact by a strap just left of the first gate
    (so it clears the first input pad). Frame, wells and implants are the inverters' (bands of
    WN/WP), so every row cell meets every other on the same lines."""
    if kind not in ("nand", "nor"):
        raise FlowError(f"unknown gate kind '{kind}'", cell=name, step="rowcell")
    f = frame()
    fb = bands(WN, WP)                       # frame, NWell and pSD lines shared by every row cell
    b = bands(wn, wp)
    k = len(inputs)
    ser, par = ("n", "p") if kind == "nand" else ("p", "n")
    rail = {"n": "VSS", "p": "VDD"}
    # parallel side items: rail, g0, out, g1, rail, g2, out ...
    pitems = [(C, rail[par])]
    for i, pin in enumerate(inputs):
        pitems += [(G, pin), (C, out if i % 2 == 0 else rail[par])]
    length = dv.chain_length(pitems)
    gl, cw, enc, m1w = rule("Gat.a"), rule("Cnt.a"), rule("Cnt.c"), rule("M1.a")
    sp = rule("M1.b")
    jog = 0.16                                # series-side output strap: left of the first contact
    W = round(math.ceil((length + jog + 2 * MARGIN) / f.site_w - 1e-9) * f.site_w, 4)
    c = RowCell(name, W, f.height)
    _frame(c, fb)
    x0 = snap(MARGIN + jog + (W - 2 * MARGIN - jog - length) / 2)
    band = {"n": b.n, "p": b.p}
    wdt = {"n": wn, "p": wp}
    pc = dv.chain(c, x0, band[par][0], wdt[par], par, pitems)
    gx = [pc.gate(pin) for pin in inputs]
    cols = [x for kk, _, x in pc.items if kk == C]
    # series side: one diffusion, contacts only at the two ends
    y0, y1 = band[ser]
    diff = "ndiff" if ser == "n" else "pdiff"
    dc = "ndc" if ser == "n" else "pdc"
    c.paint(diff, x0, y0, x0 + length, y1)
    sc = (cols[0], cols[-1])
    for xc in sc:
        c.paint(dc, xc - cw / 2, y0 + enc, xc + cw / 2, y1 - enc)
        c.paint("m1", xc - cw / 2 - rule("M1.c1"), y0 + enc, xc + cw / 2 + rule("M1.c1"), y1 - enc)
    sitems = [(C, out, sc[0])] + [(G, pin, x) for pin, x in zip(inputs, gx)] + [(C, rail[ser], sc[1])]
    schain = dv.Chain(box(x0, y0, x0 + length, y1), {pin: x for pin, x in zip(inputs, gx)},
                      {out: [sc[0]], rail[ser]: [sc[1]]}, sitems)
    # gates: straight poly lines across both bands and the gap
    ext = rule("Gat.c")
    lo, hi = b.n[0] - ext, b.p[1] + ext
    for x in gx:
        c.paint("poly", x - gl / 2, lo, x + gl / 2, hi)
    # rails: the parallel side's rail contacts and the series side's end contact
    top = {"n": 0.0, "p": f.height}
    for xv in pc.contacts[rail[par]]:
        yin = band[par][0] + enc if par == "n" else band[par][1] - enc
        dv.wire(c, "m1", [(xv, yin), (xv, top[par])], m1w)
    yin = band[ser][0] + enc if ser == "n" else band[ser][1] - enc
    dv.wire(c, "m1", [(sc[1], yin), (sc[1], top[ser])], m1w)
    # tracks in the gap: contact Metal1 ends at n[1]-enc and p[0]+enc
    g_lo, g_hi = b.n[1] - enc + sp, b.p[0] + enc - sp      # free Metal1 span of the gap
    pad_h = snap(max(rule("M1.d") / PAD_W, rule("V1.a") + 2 * rule("V1.c1")) + 0.0049)
    bar_h = m1w
    if g_hi - g_lo < pad_h + sp + bar_h - 1e-9:
        raise FlowError(f"gap {g_hi - g_lo:.3f} um holds no pad track and bar track", cell=name, step="rowcell")
    if ser == "n":
        pad = (g_lo, g_lo + pad_h)
        bar = (g_hi - bar_h, g_hi)
    else:
        pad = (g_hi - pad_h, g_hi)
        bar = (g_lo, g_lo + bar_h)
    ypad = snap((pad[0] + pad[1]) / 2)
    hw, pw = PIN_W / 2, PAD_W / 2
    for pin, x in zip(inputs, gx):
        dv.poly_contact(c, x, ypad)
        c.port(pin, "m1", c.paint("m1", x - pw, pad[0], x + pw, pad[1]), "input")
    # output: parallel-side output contacts strapped to the bar, series side's end contact too
    xo = pc.contacts[out]
    xs = snap(sc[0] - jog)                  # series strap, clear of the first input pad
    if (gx[0] - pw) - (xs + m1w / 2) < sp - 1e-9:
        raise FlowError("series output strap too close to the first input pad", cell=name, step="rowcell")
    shapes = [box(xs - m1w / 2, min(bar[0], band[ser][0] + enc), xs + m1w / 2, max(bar[1], band[ser][1] - enc)),
              box(xs - m1w / 2, band[ser][0] + enc, sc[0] + cw / 2 + rule("M1.c1"), band[ser][1] - enc),
              box(xs - m1w / 2, bar[0], xo[-1] + hw, bar[1])]
    for xd in xo:
        ya, yb = (bar[0], band[par][0] + enc) if par == "p" else (band[par][1] - enc, bar[1])
        shapes.append(box(xd - hw, ya, xd + hw, yb))
    for r in shapes:
        c.paint("m1", r.x1, r.y1, r.x2, r.y2)
        c.port(out, "m1", r, "output")
    c.ports.sort(key=lambda p: ({"VDD": 2, "VSS": 3}.get(p.name, 0 if p.direction == "input" else 1)))
    area = {pin: round((wn + wp) * gl, 6) for pin in inputs}
    c.antenna = {**{pin: ("gate", a) for pin, a in area.items()},
                 out: ("diff", round(drain_area(pc, out, wdt[par]) + drain_area(schain, out, wdt[ser]), 6))}
    return c


def _frame(c: RowCell, b: Bands) -> None:
    """Rails, taps with one contact per site (the kit's 0.48 pitch), NWell and pSD hints."""
    f = frame()
    W, H = c.width, c.height
    cw, th = rule("Cnt.a"), b.tap_h / 2
    ext = rule("NW.e")
    c.paint("nwell", -ext, b.nwell_y, W + ext, H + th + ext)
    n_sites = round(W / f.site_w)
    for net, y, tap, cont, use, rail in (("VSS", 0.0, "psd", "psc", "ground", f.rail_lo),
                                         ("VDD", H, "nsd", "nsc", "power", f.rail_hi)):
        c.paint(tap, 0, y - th, W, y + th)
        for i in range(n_sites):
            xc = (i + 0.5) * f.site_w
            c.paint(cont, xc - cw / 2, y - cw / 2, xc + cw / 2, y + cw / 2)
        r = c.paint("m1", 0, rail[0], W, rail[1])
        c.port(net, "m1", r, "inout", use)
    # pSD on the frame's lines: the ptap band (pSD.c1 around the tap) and the PMOS band up to
    # pSD.d1 short of the ntap, both 0.07 past the side edges as every kit cell's pSD
    psd_x = 0.07
    c.psd_hints.append(box(-psd_x, -th - rule("pSD.c1"), W + psd_x, th + rule("pSD.c1")))
    c.psd_hints.append(box(-psd_x, b.psd_y, W + psd_x, H - th - rule("pSD.d1")))


# ------------------------------------------------------------------ Verilog model

def verilog_model(name: str, function: dict[str, str]) -> str:
    """Behavioural model: the output's Liberty function as a continuous assignment, and one
    specify path per input whose rise/fall delays are the committed tt Liberty's
    cell_rise/cell_fall interpolated at VERILOG_POINT (input slew, load: the same physical point
    for every drive). No Liberty yet: zero delays."""
    from keeperbench import ROOT, views
    from keeperbench import characterise as ch
    (out, expr), = function.items()
    _, names = ch.parse_function(expr)
    inputs = sorted(names)
    lib = ROOT / "liberty" / "okb_cells_tt.lib"
    sp: dict[str, float] = {}
    src = "no committed Liberty found: zero-delay paths"
    t = ch.lib_tables(lib, name) if lib.exists() else {}
    if (inputs[0], out, "cell_rise") in t:
        x, y = VERILOG_POINT
        for pin in inputs:
            sfx = "" if len(inputs) == 1 else f"_{pin}"
            sp[f"tRISE{sfx}"] = ch.interp2(t[(pin, out, "cell_rise")], x, y)
            sp[f"tFALL{sfx}"] = ch.interp2(t[(pin, out, "cell_fall")], x, y)
        src = (f"delays from liberty/okb_cells_tt.lib (tt, extracted netlist) at input slew "
               f"{x} ns, load {y} pF")
    expr_v = expr.replace("!", "~")
    body = [f"assign {out} = {expr_v};"]
    if sp:
        spec = [f"({pin} => {out}) = (tRISE{'' if len(inputs) == 1 else '_' + pin}, "
                f"tFALL{'' if len(inputs) == 1 else '_' + pin});" for pin in inputs]
    else:
        spec = [f"({pin} => {out}) = 0;" for pin in inputs]
    ports = [("input", p) for p in inputs] + [("output", out), ("inout", "VDD"), ("inout", "VSS")]
    return views.write_verilog(name, ports, body, spec, specparams=sp, comment=src)


VERILOG_POINT = (0.0966, 0.039)      # input slew (ns), load (pF): a kit grid point of the x1 tables


# ------------------------------------------------------------------ Liberty from extracted netlists

ROW_CELLS = ("okb_clkbuf_1", "okb_clkbuf_2", "okb_clkbuf_4", "okb_clkbuf_8",
             "okb_inv_1", "okb_inv_2", "okb_inv_4", "okb_inv_8",
             "okb_nand2_1", "okb_nand3_1", "okb_nor2_1")
CORNERS = ("tt", "ss", "ff")      # the kit's typical, slow and fast Liberty conditions


def lib_name(corner: str) -> str:
    return f"okb_cells_{corner}"


def committed_lib(corner: str):
    from keeperbench import ROOT
    return ROOT / "liberty" / f"{lib_name(corner)}.lib"


def extracted(names=ROW_CELLS, build=None) -> dict:
    """Draw and extract each row cell (Magic, coupling C) under build/NAME/; {name: pex path}."""
    from keeperbench.flow import CellFlow
    out = {}
    for n in names:
        f = CellFlow(n, build=build)
        f.build()
        out[n] = f.extract()
    return out


def canonical(pex):
    """A copy of Magic's netlist (NAME.canon.spice beside it) in a fixed order: devices and
    capacitors sorted (capacitor nodes in name order), renumbered, comments dropped. Magic
    lists the same elements in an order that changes from run to run, and ngspice's result
    moves in the 5th digit with the order; the Liberty must be the same bytes every run."""
    from pathlib import Path
    pex = Path(pex)
    lines = []
    for ln in pex.read_text().splitlines():
        if lines and ln.startswith("+"):
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln)
    head, dev, cap, tail = [], [], [], []
    for ln in lines:
        ln = ln.split("$", 1)[0].rstrip()
        f = ln.split()
        if not f or f[0].startswith("*"):
            continue
        k = f[0][0].upper()
        if f[0].lower() == ".subckt":
            head.append(ln)
        elif f[0].lower() == ".ends":
            tail.append(".ends")
        elif k == "X":
            dev.append(_mos_canonical(f[1:]))
        elif k == "C" and len(f) == 4:
            a, b = sorted(f[1:3])
            cap.append(f"{a} {b} {f[3]}")
        else:
            raise FlowError(f"{pex.name}: unexpected line '{ln}'", cell=pex.stem, step="rowcell")
    out = [f"* {pex.name} in canonical order (keeperbench.cells.rowcell.canonical)", *head]
    out += [f"X{i} {d}" for i, d in enumerate(sorted(dev))]
    out += [f"C{i} {c}" for i, c in enumerate(sorted(cap))]
    out += tail
    dst = pex.with_name(pex.name.replace(".pex.spice", "") + ".canon.spice")
    dst.write_text("\n".join(out) + "\n")
    return dst


def _mos_canonical(f: list[str]) -> str:
    """d g s b model params: drain and source in name order (the lv MOS model is symmetric),
    with their ad/as and pd/ps swapped along; parameters sorted."""
    if len(f) >= 5 and f[2] < f[0]:
        f = [f[2], f[1], f[0], *f[3:]]
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
        f = [swap[t.split("=")[0]] + "=" + t.split("=", 1)[1] if "=" in t and t.split("=")[0] in swap else t
             for t in f]
    pos = [t for t in f if "=" not in t]
    return " ".join(pos + sorted(t for t in f if "=" in t))


def spec(name: str, pex):
    """The characteriser's view of a row cell: its extracted subcircuit (canonical order) and
    its function."""
    from keeperbench import characterise as ch
    from keeperbench.cells import get
    pex = canonical(pex)
    mod = get(name)
    s = ch.CellSpec(name, pex, ch.subckt_pins(pex, name), dict(mod.FUNCTION), drive=mod.DRIVE)
    s.check()
    return s


def write_liberty(corner: str, out, pex: dict, run_dir=None, procs=None, points=None):
    """Characterise every row cell on its extracted netlist at the corner (kit slew grid, the kit's
    load grid scaled by the cell's DRIVE, kit thresholds and conditions) and write one Liberty
    file with area (the abutment box) and the cell's FOOTPRINT, one per function shared by its
    drives and never a kit footprint (the resizer may swap our drives, never ours for kit cells).
    Pins carry min/max_capacitance and max_transition (characterise.to_liberty)."""
    from pathlib import Path

    from keeperbench import BUILD
    from keeperbench import characterise as ch
    from keeperbench.cells import get
    names = sorted(pex)
    run_dir = Path(run_dir or BUILD / "rowcell_liberty" / corner)
    res = ch.characterise([spec(n, pex[n]) for n in names], corner, run_dir=run_dir, procs=procs,
                          points=points)
    attrs = {n: {"area": get(n).create_layout().area, "footprint": get(n).FOOTPRINT} for n in names}
    return ch.write_lib(res, corner, out, name=lib_name(corner), cell_attrs=attrs)


# Re-simulated points of every table (four corners and the middle of the 7 x 7 grid), and the
# tolerance of each kind: the same decks at the same points reproduce the tables to the digits the
# Liberty file prints, so the bounds are numerical noise, not slack.
CHECK_GRIDS = (((0, 6), (0, 6)), ((3,), (3,)))
CHECK_TOL = {"timing": 0.005, "power": 0.01, "leakage": 0.005, "capacitance": 0.005}


def resimulate(pex: dict, corner: str, run_dir) -> list:
    """A fresh characterisation of every row cell at CHECK_GRIDS' points: one Liberty file per grid
    (run_dir/gridN.lib)."""
    from pathlib import Path

    from keeperbench import characterise as ch
    from keeperbench.cells import get
    run_dir = Path(run_dir)
    names = sorted(pex)
    attrs = {n: {"area": get(n).create_layout().area, "footprint": get(n).FOOTPRINT} for n in names}
    out = []
    for g, (si, li) in enumerate(CHECK_GRIDS):
        res = ch.characterise([spec(n, pex[n]) for n in names], corner, run_dir=run_dir / f"grid{g}",
                              slew_idx=list(si), load_idx=list(li))
        out.append(ch.write_lib(res, corner, run_dir / f"grid{g}.lib", name=lib_name(corner), cell_attrs=attrs))
    return out


def check_lib(lib, fresh: list, names=ROW_CELLS) -> list[str]:
    """Every table of every cell of a row-cell Liberty file against the re-simulated points
    (resimulate()): delay, transition and internal power of every arc at each point, each input
    pin's capacitance inside the pin's capacitance range, every leakage state, and each table's
    indices on the file's own template grid. The problems found (none when the file says what
    the cells do); independent of the byte compare, so a file whose generator and content are
    wrong together is caught."""
    from keeperbench import characterise as ch
    bad = []
    for n in names:
        have = ch.lib_tables(lib, n)
        for f in fresh:
            new = ch.lib_tables(f, n)
            for key, val in new.items():
                if key == "functions":
                    continue
                if key not in have and not (key[0] == "cap" and key[2].endswith(("_lo", "_hi"))):
                    bad.append(f"{n}: no {key} in the file")
                    continue
                if key[0] == "leak":
                    if abs(val - have[key]) > CHECK_TOL["leakage"] * abs(val):
                        bad.append(f"{n} leakage {key[1] or 'default'}: {have[key]:.4g}, re-simulated {val:.4g}")
                    continue
                if key[0] == "cap":
                    kind = key[2]
                    if kind.endswith(("_lo", "_hi")):
                        continue
                    lo, hi = have[("cap", key[1], f"{kind}_range_lo")], have[("cap", key[1], f"{kind}_range_hi")]
                    tol = CHECK_TOL["capacitance"]
                    if not lo * (1 - tol) <= val <= hi * (1 + tol):
                        bad.append(f"{n} {key[1]} {kind}: re-simulated {val:.4g} pF outside the range {lo:.4g}-{hi:.4g}")
                    continue
                i1n, i2n, rows_n = val
                i1, i2, rows = have[key]
                if len(i1) != 7 or len(i2) != 7:
                    bad.append(f"{n} {key}: a {len(i1)} x {len(i2)} table, the template is 7 x 7")
                    continue
                kind = "power" if key[2] in ch.POWER_KINDS else "timing"
                for a, x in enumerate(i1n):
                    for b, y in enumerate(i2n):
                        ia = next((k for k, v in enumerate(i1) if abs(v - x) <= 1e-9 * max(1.0, abs(x))), None)
                        ib = next((k for k, v in enumerate(i2) if abs(v - y) <= 1e-9 * max(1.0, abs(y))), None)
                        if ia is None or ib is None:
                            bad.append(f"{n} {key}: index ({x}, {y}) is not on the file's grid")
                            continue
                        w, s = rows[ia][ib], rows_n[a][b]
                        floor = 1e-5 if kind == "power" else 0.0      # pJ: the smallest internal powers
                        if abs(w - s) > CHECK_TOL[kind] * abs(s) + floor:
                            bad.append(f"{n} {key[0]}->{key[1]} {key[2]} at ({x}, {y}): {w:.6g}, re-simulated {s:.6g}")
    return bad


def check_arc(lib, name: str, pex, corner: str, run_dir=None) -> float:
    """Re-simulate one arc of a row cell (A -> output, cell_rise) on its extracted netlist:
    the worst |lib/sim - 1| over three table points (characterise.check_arc)."""
    from keeperbench import characterise as ch
    from keeperbench.cells import get
    (out, _), = get(name).FUNCTION.items()
    return ch.check_arc(lib, name, f"A/{out}/cell_rise", corner, spice_file=canonical(pex), run_dir=run_dir,
                        drive=get(name).DRIVE)


# ------------------------------------------------------------------ comparison with the kit's cells

REPORT = "rowcells_vs_kit.md"
REPORT_SLEW = 0.174          # ns: the mid slew point of the kit grid
REPORT_LOAD = 0.0648         # pF per unit drive: the mid load point of the kit's x1 grid


def kit_counterpart(name: str) -> str:
    """The kit cell of the same function and drive: okb_inv_N -> sg13g2_inv_N, okb_clkbuf_N ->
    sg13g2_buf_N, okb_nand2_1 -> sg13g2_nand2_1 ..."""
    m = re.fullmatch(r"okb_(\w+?)_(\d+)", name)
    fam = {"clkbuf": "buf"}.get(m.group(1), m.group(1))
    return f"sg13g2_{fam}_{m.group(2)}"


def _figures(lib, cell: str, drive: float) -> dict:
    """Area, mean input capacitance, worst-arc delay and transition, mean internal energy at the
    report point, and mean leakage, read from a Liberty file."""
    from keeperbench import characterise as ch
    from keeperbench import liberty
    L = liberty.read(str(lib))
    c = L.one("cell", cell)
    t = ch.lib_tables(lib, cell)
    x, y = REPORT_SLEW, REPORT_LOAD * drive
    arcs = {k[:2] for k in t if isinstance(k, tuple) and len(k) == 3 and k[0] != "cap"}
    caps = [v for k, v in t.items() if isinstance(k, tuple) and k[0] == "cap" and k[2] in
            ("rise_capacitance", "fall_capacitance")]
    d = max(ch.interp2(t[(r, o, k)], x, y) for r, o in arcs for k in ("cell_rise", "cell_fall"))
    tr = max(ch.interp2(t[(r, o, k)], x, y) for r, o in arcs for k in ("rise_transition", "fall_transition"))
    pw = [ch.interp2(t[(r, o, k)], x, y) for r, o in arcs for k in ("rise_power", "fall_power")
          if (r, o, k) in t]
    leak = [v for k, v in t.items() if isinstance(k, tuple) and k[0] == "leak"]
    return {"area": float(c.attrs["area"]), "cin_ff": 1e3 * sum(caps) / len(caps), "delay_ps": 1e3 * d,
            "trans_ps": 1e3 * tr, "power_fj": 1e3 * sum(pw) / len(pw),
            "leak_pw": sum(leak) / len(leak) if leak else float(c.attrs.get("cell_leakage_power", "nan"))}


def write_report(out=None, corners=("tt", "ss")) -> "Path":
    """reports/rowcells_vs_kit.md: each row cell beside the kit cell of the same function and
    drive, from the committed Liberty (ours, extracted netlists) and the kit's Liberty."""
    from pathlib import Path

    from keeperbench import ROOT
    from keeperbench import characterise as ch
    from keeperbench.cells import get
    out = Path(out or ROOT / "reports" / REPORT)
    L = ["# Row cells against the kit's cells of the same function and drive",
         "",
         "Generated by `python -m keeperbench.cells.rowcell report` from liberty/okb_cells_CORNER.lib (ours,",
         "characterised on Magic-extracted netlists) and the kit's own Liberty files; nothing typed in.",
         f"Delay and transition: the slower of rise and fall over every arc, interpolated at input slew",
         f"{REPORT_SLEW} ns and a load of {REPORT_LOAD} pF per unit drive (the middle of the kit's grid,",
         "the same point relative to drive for ours and the kit's). Power: mean internal energy of the",
         "cell's arcs at that point. Cin: mean rise/fall capacitance over the input pins. Leakage: mean",
         "over the input states. Ratio columns are ours / kit; `d*A` is delay times area.",
         ""]
    for cn in corners:
        kl = ch._kit_lib(cn)
        L += [f"## {cn} ({ch.lib_corner(cn).vdd} V, {liberty_num(ch.lib_corner(cn).temp)} C)", "",
              "| ours | kit | area um2 | Cin fF | delay ps | trans ps | power fJ | leak pW | d*A ours/kit | note |",
              "|---|---|---|---|---|---|---|---|---|---|"]
        for n in ROW_CELLS:
            k = kit_counterpart(n)
            o = _figures(committed_lib(cn), n, get(n).DRIVE)
            r = _figures(kl, k, get(n).DRIVE)
            da = o["delay_ps"] * o["area"] / (r["delay_ps"] * r["area"])

            def pair(key, fmt):
                return f"{o[key]:{fmt}} / {r[key]:{fmt}}"
            note = "no worse" if da <= 1.0 else "; ".join(x for x in (_why(o, r), getattr(get(n), "VS_KIT", "")) if x)
            L.append(f"| {n} | {k} | {pair('area', '.2f')} | {pair('cin_ff', '.2f')} | "
                     f"{pair('delay_ps', '.1f')} | {pair('trans_ps', '.1f')} | {pair('power_fj', '.2f')} | "
                     f"{pair('leak_pw', '.0f')} | {da:.2f} | {note} |")
        L.append("")
    out.write_text("\n".join(L) + "\n")
    return out


def liberty_num(v: float) -> str:
    from keeperbench import liberty
    return liberty.num(v)


def _why(o: dict, r: dict) -> str:
    """What makes delay x area worse, from the figures themselves."""
    parts = []
    if o["area"] > r["area"] * 1.001:
        parts.append(f"area +{100 * (o['area'] / r['area'] - 1):.0f} % (more sites)")
    if o["delay_ps"] > r["delay_ps"]:
        parts.append(f"delay +{100 * (o['delay_ps'] / r['delay_ps'] - 1):.0f} %")
    if o["cin_ff"] < r["cin_ff"] * 0.95:
        parts.append("smaller input stage (lighter load on the driver)")
    return "; ".join(parts)


def main(argv=None) -> int:
    """python -m keeperbench.cells.rowcell lib [--corner tt ss] [--commit]: extract the row cells,
    characterise them, write build/rowcell_liberty/okb_cells_CORNER.lib (and liberty/ with --commit)."""
    import argparse
    import shutil
    import time

    from keeperbench import BUILD
    ap = argparse.ArgumentParser(prog="python -m keeperbench.cells.rowcell")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("lib")
    p.add_argument("--corner", nargs="+", default=list(CORNERS))
    p.add_argument("--commit", action="store_true")
    p = sub.add_parser("check")
    p.add_argument("--corner", nargs="+", default=list(CORNERS))
    sub.add_parser("report", help=f"write reports/{REPORT} from the committed Liberty")
    a = ap.parse_args(argv)
    if a.cmd == "report":
        print(f"wrote {write_report()}")
        return 0
    t0 = time.time()
    pex = extracted()
    print(f"extracted {len(pex)} cells in {time.time() - t0:.1f} s")
    for cn in a.corner:
        t1 = time.time()
        if a.cmd == "lib":
            out = write_liberty(cn, BUILD / "rowcell_liberty" / f"{lib_name(cn)}.lib", pex)
            same = committed_lib(cn).exists() and committed_lib(cn).read_bytes() == out.read_bytes()
            if a.commit:
                committed_lib(cn).parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(out, committed_lib(cn))
            print(f"{cn}: wrote {out} in {time.time() - t1:.1f} s; committed copy "
                  f"{'equal' if same else 'DIFFERS'}{' (now replaced)' if a.commit and not same else ''}")
        else:
            for n in ROW_CELLS:
                e = check_arc(committed_lib(cn), n, pex[n], cn, run_dir=BUILD / "rowcell_check" / cn)
                print(f"{cn} {n}: re-simulated A cell_rise worst error {100 * e:.2f} %")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())


# ------------------------------------------------------------------ sizing: the column's precharge load

def column_precharge_load(words: int = 64, block: int = 16) -> dict:
    """Estimated load on a 64-word column's precharge clock, the load our clock buffers are
    sized for (pF). Wire: one Metal2 line the column's height (words/block local blocks, each a
    head slice plus `block` bit cells; heights from rules/slice.toml) at the ORFS platform's
    Metal2 capacitance per um (platforms/ihp-sg13g2/setRC.tcl). Gates: two precharge PMOS per
    head (one per read port, width lbl_footless.Sizes.wp_pre) at the gate capacitance per um of
    gate width of our own okb_inv_2 (its A pin capacitance in the committed tt Liberty over its
    total gate width)."""
    import os
    from pathlib import Path

    from keeperbench import characterise as ch
    from keeperbench import rules as rl
    from keeperbench.cells import lbl_footless
    r = rl.load(None)
    blocks = words // block
    length = blocks * (r["head"]["height"] + block * r.height)
    rc_tcl = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "ihp-sg13g2" / "setRC.tcl"
    m = re.search(r"-layer Metal2 -resistance \S+ -capacitance (\S+)", rc_tcl.read_text())
    c_um = float(m.group(1))                                       # pF/um
    L = ch.lib_tables(committed_lib("tt"), "okb_inv_2")
    cin = (L[("cap", "A", "rise_capacitance")] + L[("cap", "A", "fall_capacitance")]) / 2
    from keeperbench.cells import get
    w_inv = sum(nf * (WN + WP) for _, _, nf in get("okb_inv_2").STAGES)
    gates = blocks * 2 * lbl_footless.Sizes().wp_pre
    wire_pf, gate_pf = length * c_um, gates * cin / w_inv
    return {"wire_um": round(length, 3), "wire_pf": wire_pf, "gate_um": gates, "gate_pf": gate_pf,
            "total_pf": wire_pf + gate_pf}
