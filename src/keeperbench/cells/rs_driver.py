"""rs_driver: footed domino read-select driver, one per word (cdl/rs_driver.cdl).

Drives the decoded select SEL of one word onto its read-select line RS (Metal3, metal3.rs0_y,
across the 32 bit cells of the word) in the evaluate phase: RS = CLK & SEL, held by a keeper
until the next precharge. Pitch-matched to the bit-cell row (slice.height; VSS rail at the
bottom, VDD rail at the top, rows mirror about both), so it abuts the left edge of its row and
its Metal3 output continues as the row's RS0 track.

    VDD ===========================================================  ntap1
         [VDD] K [X] PRE [VDD]        [VDD] I [RS] I [VDD] I [RS] I [VDD]   PMOS (NWell)
           K pc -> via stack to RS      X pc on the inverter's poly bar,  RS bar -> Metal3
         .... X (Metal1) ..................... RS (Metal3, rs0_y) ...........> right edge
         [VSS] CLK [MID] SEL [X]                  [VSS] I [RS] I [VSS]        NMOS
              CLK pc   SEL pc (gate_contact_y): CLK up to the Metal2 clock line, SEL up to Metal3
    VSS ===========================================================  ptap1

Evaluate stack (CDL is asymmetric): CLK is the FOOT device (next to VSS), SEL on top (next to X).
The select is set up during precharge and is stable in evaluate; the clock is the timing edge.
With CLK at the bottom, the clock gate never touches the dynamic node X: the 31 unselected words
of a port see no clock kick-back and no charge sharing on X at each clock edge (the node under
their off SEL device is simply discharged by the foot). With CLK on top (the planted fault) the
CLK gate-drain overlap couples onto X in every word, every cycle, and X shares charge with MID.

CLK runs on Metal2 through the full row height (one clock line down the driver column); SEL
enters on its own Metal3 track (rs_driver.sel_y) from the left edge.
"""
from __future__ import annotations

from dataclasses import dataclass

from keeperbench import devices as dv
from keeperbench.devices import C, G
from keeperbench.layout import Cell, box
from keeperbench.rules import Rules
from keeperbench.tech import rule

NAME = "rs_driver"
CDL = "rs_driver.cdl"
BENCH_CELLS = ("bitcell",)    # extracted netlists its benches read (make builds them first)
COMPANIONS = {"rs_driver_stack": {"layout": "create_stack", "cdl": None},
              "rs_driver_row": {"layout": "create_row", "cdl": None}}
PORTS = ["CLK", "SEL", "RS", "VDD", "VSS"]
WORD_BITS = 32          # bit cells on one RS line (the word width of the macro)


@dataclass(frozen=True)
class Sizes:
    """Device sizes (um). Evaluate stack and precharge/keeper sit on the template's bands
    (rows.nmos, rows.pmos); the output inverter uses the full free height of the row."""
    keeper_l: float = 0.30    # long keeper: at 0.13 um it fights the 0.4 um stack (398 -> 287 ps, tt)
    wp_pre: float = 0.50      # precharge and keeper band (was the template's 0.30 um PMOS row): X must
                              # rise fast enough to reset an RS line of 32 bit cells of 0.60 um gates
    wp_inv: float = 0.90      # per finger, 4 fingers: 3.6 um pull-up for the RS line
    wn_inv: float = 0.50      # per finger, 2 fingers: 1.0 um reset of RS in precharge
    p_fingers: int = 4
    n_fingers: int = 2


def create_layout(r: Rules, s: Sizes = Sizes(), name: str = NAME, port: int = 0,
                  swap_eval: bool = False) -> Cell:
    """swap_eval: the planted fault (damaged copy): the two gate connections of the evaluate
    stack exchanged, CLK on the device next to X and SEL on the foot."""
    H = r.height
    rows, m2, m3 = r["rows"], r["metal2"], r["metal3"]
    n0, n1 = rows["nmos"]
    p0 = rows["pmos"][0]
    p1 = p0 + s.wp_pre                                 # precharge/keeper band: from the template's PMOS row up
    cw, enc = rule("Cnt.a"), rule("Cnt.c")
    pad = cw / 2 + rule("Cnt.d")                       # poly pad half-size
    eol = cw / 2 + rule("M1.c1")                       # Metal1 half-length over a contact (h)
    gl, m1w, m2w, m3w = rule("Gat.a"), r["metal1"]["width"], m2["width"], m3["width"]
    act_half = rule("Act.b") / 2
    y_rs = m3["rs0_y"] if port == 0 else m3["rs1_y"]
    y_sel = r["rs_driver"]["sel_y"]
    yg = rows["gate_contact_y"]
    ym = (n1 + p0) / 2                                 # middle row between the bands

    # --- evaluate stack: [VSS] FOOT [MID] TOP [X], drawn as two chains sharing the MID contact,
    # the gates as far apart as their two gate contacts below the band need (see _stack_pitch)
    v1e = rule("V1.a") / 2 + rule("V1.c1")             # Via1 Metal1 pad half-length (h)
    a_items = [(C, "VSS"), (G, "FOOT"), (C, "MID")]
    b_items = [(C, "MID"), (G, "TOP"), (C, "X")]
    p_items = [(C, "VDD"), (G, "K", s.keeper_l), (C, "X"), (G, "PRE"), (C, "VDD")]
    wa = dv._walk(a_items)
    # left gate contact shifted off the VSS wire by d; the right gate clears its pad by Gat.b
    d = max(0.0, rule("M1.b") + m1w / 2 + v1e - (wa[1] - wa[0]))
    gpitch = max(wa[2] - wa[1] + dv._walk(b_items)[1] - dv._walk(b_items)[0],
                 d + pad + rule("Gat.b") + gl / 2)
    # precharge gate above the foot gate: the clock line serves both from one Metal2 track
    xp0 = act_half
    p_pre = dv._walk(p_items)[3]
    xa0 = xp0 + p_pre - wa[1]
    c = Cell(name, 0.0, H)
    na = dv.chain(c, xa0, n0, n1 - n0, "n", a_items)
    x_foot = na.gate("FOOT")
    nb = dv.chain(c, x_foot + gpitch - dv._walk(b_items)[1], n0, n1 - n0, "n", b_items)
    x_top = nb.gate("TOP")
    nn = _Stack(na, nb)
    # MID: one Metal1 over both contacts, tall enough for the Metal1 minimum area
    xm1, xm2 = na.contact("MID"), nb.contact("MID")
    m_lo = n0 + enc
    m_hi = max(n1 - enc, m_lo + _ceil_grid(rule("M1.d") / (xm2 - xm1 + 2 * eol)))
    c.paint("m1", xm1 - eol, m_lo, xm2 + eol, m_hi)
    pp = dv.chain(c, xp0, p0, p1 - p0, "p", p_items)
    gate_clk, gate_sel = (x_top, x_foot) if swap_eval else (x_foot, x_top)
    # gate-contact x of the two stack gates (below the band), Via1 pads grown along +x
    x_pc_l = x_foot + d
    grow = _m1_grow()                                  # Via1 pad grown to the Metal1 minimum area
    x_pc_r = max(x_top, x_pc_l + 2 * pad + rule("Gat.b"), x_pc_l - v1e + grow + rule("M1.b") + v1e)

    # --- output inverter: P fingers [VDD] g [RS] g [VDD] ..., N fingers under the middle gates --
    pi_items = [(C, "VDD")]
    for i in range(s.p_fingers):
        pi_items += [(G, f"I{i}"), (C, "RS" if i % 2 == 0 else "VDD")]
    ni_items = [(C, "VSS")]
    for i in range(s.n_fingers):
        ni_items += [(G, f"J{i}"), (C, "RS" if i % 2 == 0 else "VSS")]
    first = (s.p_fingers - s.n_fingers) // 2           # P finger above the first N finger
    pitch = dv._walk(pi_items)[3] - dv._walk(pi_items)[1]
    xpi0 = pp.diff.x2 + rule("Act.b")
    # the inverter's first VSS wire clears the select's (grown) gate-contact pad
    sel_m1_right = max(x_pc_l, x_pc_r) - v1e + grow
    xni0 = max(nn.diff.x2 + rule("Act.b"), xpi0 + first * pitch,
               sel_m1_right + rule("M1.b") + eol - dv._walk(ni_items)[0])
    xpi0 = xni0 - first * pitch
    if p0 + s.wp_inv > H - _tap_gap(r) + 1e-9:
        raise r.error(f"rs_driver: wp_inv {s.wp_inv} does not fit under the VDD tap of a "
                      f"{H} um row; lower it")
    pi = dv.chain(c, xpi0, p0, s.wp_inv, "p", pi_items)
    ni = dv.chain(c, xni0, n1 - s.wn_inv, s.wn_inv, "n", ni_items)
    if n1 - s.wn_inv < _tap_gap(r) - 1e-9:
        raise r.error(f"rs_driver: wn_inv {s.wn_inv} reaches into the VSS tap spacing; lower it")
    W = round(max(pi.diff.x2, ni.diff.x2) + act_half, 3)
    c.width = W

    # --- rails, taps, NWell (past the side edges, so a lone driver and its row share the well) --
    th, hw = r["taps"]["height"] / 2, r["rails"]["width"] / 2
    c.paint("nwell", -rule("NW.c"), r["wells"]["nwell_y"], W + rule("NW.c"), H + th + rule("NW.e"))
    for net, y, tap, cont, use in (("VSS", 0.0, "psd", "psc", "ground"),
                                   ("VDD", H, "nsd", "nsc", "power")):
        c.paint(tap, 0, y - th, W, y + th)
        c.paint(cont, enc, y - th + enc, W - enc, y + th - enc)
        c.port(net, "m1", c.paint("m1", 0, y - hw, W, y + hw), "inout", use)
    for x in nn.contacts["VSS"]:
        dv.wire(c, "m1", [(x, n0 + enc), (x, 0)], m1w)
    for x in ni.contacts["VSS"]:                       # the inverter's band ends at n1, not n0
        dv.wire(c, "m1", [(x, n1 - s.wn_inv + enc), (x, 0)], m1w)
    for x in pp.contacts["VDD"]:
        dv.wire(c, "m1", [(x, p1 - enc), (x, H)], m1w)
    for x in pi.contacts["VDD"]:
        dv.wire(c, "m1", [(x, p0 + s.wp_inv - enc), (x, H)], m1w)

    # --- gate contacts of the stack below the NMOS band (gate_contact_y), shifted apart so the
    # pads clear the VSS wire and each other; CLK goes up a Metal2 line through the full height,
    # SEL up a stacked Via1/Via2 to its Metal3 track
    pcs = {x_foot: x_pc_l, x_top: x_pc_r}
    for xg, xpc in pcs.items():
        c.paint("poly", xg - gl / 2, yg, xg + gl / 2, n0)
        c.paint("poly", min(xg - gl / 2, xpc - pad), yg - pad, max(xg + gl / 2, xpc + pad), yg + pad)
        dv.poly_contact(c, xpc, yg)
        dv.via1(c, xpc, yg, m1_dir="h", m1_area=True, grow="+x")
    x_clk, x_sel = pcs[gate_clk], pcs[gate_sel]
    c.port("CLK", "m2", c.paint("m2", x_clk - m2w / 2, 0, x_clk + m2w / 2, H), "input", "clock")
    dv.via2(c, x_sel, y_sel, m2_dir="v", m3_dir="h")
    _m2_jumper(c, x_sel, yg, y_sel, m2w, up_only=True)
    c.port("SEL", "m3", c.paint("m3", 0, y_sel - m3w / 2, x_sel + rule("Vn.a") / 2 + rule("Vn.c1"),
                                y_sel + m3w / 2), "input")
    # precharge gate: its own poly up from the PMOS band to a pad beside it (left, over the X
    # contact whose wire goes down), high enough to clear the keeper's endcap diagonally;
    # Via1 and a Metal2 jog to the clock line
    x_pre = pp.gate("PRE")
    x_ppc = x_pre - max(0.0, rule("M1.b") + m1w / 2 + v1e - (pp.contact("VDD", 1) - x_pre))
    dx = (x_ppc - pad) - (pp.gate("K") + s.keeper_l / 2)
    dy = max(0.0, rule("Gat.b") ** 2 - dx ** 2) ** 0.5 if dx < rule("Gat.b") else 0.0
    y_ppc = max(p1 + rule("Cnt.e") + cw / 2, p1 + rule("Gat.c") + dy + 0.005 + pad)
    c.paint("poly", x_pre - gl / 2, p1, x_pre + gl / 2, y_ppc)
    c.paint("poly", x_ppc - pad, y_ppc - pad, max(x_pre + gl / 2, x_ppc + pad), y_ppc + pad)
    dv.poly_contact(c, x_ppc, y_ppc)
    dv.via1(c, x_ppc, y_ppc, m1_dir="h", m2_dir="h", m1_area=True, grow="-y")
    dv.wire(c, "m2", [(x_ppc, y_ppc), (x_clk, y_ppc)], m2w)
    th_ = r["taps"]["height"] / 2
    if (y_ppc + cw / 2 > H - th_ - rule("Cnt.e") + 1e-9
            or y_ppc + rule("V1.a") / 2 + rule("V1.c") > H - r["rails"]["width"] / 2 - rule("M1.b") + 1e-9):
        raise r.error("rs_driver: no room for the precharge gate contact under the VDD tap")

    # --- X: precharge/keeper drain - stack top - inverter gates, Metal1 along the middle row -----
    xpx, xnx = pp.contact("X"), nn.contact("X")
    dv.wire(c, "m1", [(xpx, p0 + enc), (xpx, ym), (xnx, ym), (xnx, n1 - enc)], m1w)
    # inverter gates: every P gate down, every N gate up, joined by a poly bar on the middle row
    pg = [pi.gate(f"I{i}") for i in range(s.p_fingers)]
    ng = [ni.gate(f"J{i}") for i in range(s.n_fingers)]
    for xg in pg:
        c.paint("poly", xg - gl / 2, ym - gl / 2, xg + gl / 2, p0)
    for xg in ng:
        c.paint("poly", xg - gl / 2, n1, xg + gl / 2, ym + gl / 2)
    # X contact on the poly bar, between the first VDD contact (its wire goes up) and the first RS
    # wire, clear of the stack's top gate
    x_xpc = max(pi.contact("VDD", 0), x_top + gl / 2 + rule("Gat.b") + pad)
    if x_xpc + m1w / 2 + rule("M1.b") > pi.contact("RS", 0) - m1w / 2 + 1e-9:
        raise r.error("rs_driver: no room for the X contact on the inverter's poly bar")
    c.paint("poly", x_xpc - pad, ym - gl / 2, pg[-1] + gl / 2, ym + gl / 2)
    dv.poly_contact(c, x_xpc, ym, m1_dir="v")
    dv.wire(c, "m1", [(xnx, ym), (x_xpc, ym)], m1w)
    c.label("X", "m1", box(xpx - m1w / 2, ym - m1w / 2, xpx + m1w / 2, ym + m1w / 2))

    # --- RS: inverter drains on a Metal1 bar on the middle row, up to the Metal3 track ----------
    rs_p, rs_n = pi.contacts["RS"], ni.contacts["RS"]
    for x in rs_p:
        dv.wire(c, "m1", [(x, p0 + enc), (x, ym)], m1w)
    for x in rs_n:
        dv.wire(c, "m1", [(x, n1 - enc), (x, ym)], m1w)
    xs = rs_p + rs_n
    dv.wire(c, "m1", [(min(xs), ym), (max(xs), ym)], m1w)
    x_rsv = rs_n[0]
    dv.via1(c, x_rsv, ym, m1_dir="h")
    dv.via2(c, x_rsv, y_rs, m2_dir="v", m3_dir="h")
    _m2_jumper(c, x_rsv, ym, y_rs, m2w)
    # keeper gate: poly down from the PMOS band to a pad left of the X wire, via stack to RS
    xk = pp.gate("K")
    x_kpc = min(xk, xpx - m1w / 2 - rule("M1.b") - eol)
    c.paint("poly", xk - s.keeper_l / 2, ym - pad, xk + s.keeper_l / 2, p0)
    c.paint("poly", x_kpc - pad, ym - pad, xk + s.keeper_l / 2, ym + pad)
    dv.poly_contact(c, x_kpc, ym)
    dv.via1(c, x_kpc, ym, m1_dir="v", m1_area=True, grow="-x")
    dv.via2(c, x_kpc, y_rs, m2_dir="v", m3_dir="h")
    _m2_jumper(c, x_kpc, ym, y_rs, m2w)
    x_rs0 = x_kpc - rule("Vn.a") / 2 - rule("Vn.c1")
    c.paint("m3", x_rs0, y_rs - m3w / 2, W, y_rs + m3w / 2)
    c.port("RS", "m3", box(W - m3w, y_rs - m3w / 2, W, y_rs + m3w / 2), "output")
    return c


class _Stack:
    """The two chains of the evaluate stack seen as one (gates, contacts, diffusion extent)."""
    def __init__(self, a, b):
        self.a, self.b = a, b
        self.diff = box(a.diff.x1, a.diff.y1, b.diff.x2, b.diff.y2)

    def gate(self, name):
        return (self.a.gates | self.b.gates)[name]

    def contact(self, net, i=0):
        return (self.a.contacts.get(net, []) + self.b.contacts.get(net, []))[i]

    @property
    def contacts(self):
        out = {}
        for ch in (self.a, self.b):
            for k, v in ch.contacts.items():
                out.setdefault(k, []).extend(v)
        return out


def _m1_grow() -> float:
    """Length along x of a Via1 Metal1 pad grown one-sided to the Metal1 minimum area (as
    devices.via1 grows it), the pad being V1.a + 2 V1.c tall."""
    h = rule("V1.a") + 2 * rule("V1.c")
    from keeperbench.layout import snap
    return snap(rule("M1.d") / h + 0.0024)


def _ceil_grid(v: float) -> float:
    import math
    from keeperbench.layout import GRID
    return round(math.ceil(v / GRID - 1e-9) * GRID, 4)


def _tap_gap(r: Rules) -> float:
    """Tap Activ edge to a device band (the gate-to-tap spacing the kit enforces)."""
    return r["taps"]["height"] / 2 + rule("pSD.d1") + rule("pSD.i")


def _m2_jumper(c: Cell, x: float, y1: float, y2: float, m2w: float, up_only: bool = False) -> None:
    """Metal2 between a Via1 at y1 and a Via2 at y2 (same x), at least the Metal2 minimum area;
    up_only grows it upward only (a stack near the cell edge that mirrored rows share)."""
    lo, hi = min(y1, y2), max(y1, y2)
    end = rule("V1.a") / 2 + rule("Vn.c1")
    need = max(0.0, rule("Mn.d") / m2w - (hi - lo + 2 * end))
    if up_only:
        c.paint("m2", x - m2w / 2, lo - end, x + m2w / 2, hi + end + _ceil_grid(need))
        return
    extra = _ceil_grid(need / 2)
    c.paint("m2", x - m2w / 2, lo - end - extra, x + m2w / 2, hi + end + extra)


def create_stack(r: Rules, rows: int = 4, name: str = "rs_driver_stack") -> Cell:
    """Drivers of `rows` consecutive words, mirrored as the rows of the array (DRC of abutment)."""
    d = create_layout(r)
    st = Cell(name, d.width, d.height * rows)
    for i in range(rows):
        st.place(d, 0, i * d.height, mirror_x=bool(i % 2))
    return st


def create_row(r: Rules, cells: int = 2, rows: int = 2, name: str = "rs_driver_row") -> Cell:
    """Drivers abutting the left edge of `rows` mirrored bit-cell rows of `cells` bit cells each:
    the driver's Metal3 output continues as the row's RS0 track (DRC of the real abutment)."""
    from keeperbench.cells import bitcell
    d = create_layout(r)
    bc = bitcell.create_layout(r)
    st = Cell(name, d.width + cells * bc.width, d.height * rows)
    for i in range(rows):
        st.place(d, 0, i * d.height, mirror_x=bool(i % 2))
        for j in range(cells):
            st.place(bc, d.width + j * bc.width, i * bc.height, mirror_x=bool(i % 2),
                     mirror_y=bool(j % 2))
    return st


# --- benches -----------------------------------------------------------------------------------
TCYC = "2n"          # clock period of the benches (1 ns precharge, 1 ns evaluate)
TR = "50p"           # input edge time (linear ramp; the clock and the select)
PROBES = ["X"]       # the dynamic node, exposed by its drawn label


def bitcell_load(flow_dir, cells: int = 1) -> tuple[str, str, str]:
    """`cells` extracted bit cells on node rs (their RS0), storing Q = 1 (port 0's stack off), bit
    lines at vpwr, DIN/WWL/RS1 at vgnd. Returns (netlist text, instance lines, note). The bit cell
    is built and extracted beside this build when its netlist is missing."""
    from pathlib import Path

    from keeperbench import netlist as nl
    from keeperbench.flow import CellFlow
    bdir = Path(flow_dir).parent
    pex = bdir / "bitcell" / "bitcell.pex.spice"
    if not pex.exists():
        f = CellFlow("bitcell", build=bdir)
        f.build()
        f.extract()
    text, plist = nl.for_sim(pex, "bitcell", ["Q", "QB"])
    lines, ics = [], []
    for i in range(cells):
        conn = {"VSS": "vgnd", "VDD": "vpwr", "LBL0": "vpwr", "LBL1": "vpwr", "DIN": "vgnd",
                "WWL": "vgnd", "RS0": "rs", "RS1": "vgnd", "Q": f"q{i}", "QB": f"qb{i}"}
        lines.append(nl.instance(f"Xbc{i}", "bitcell", plist, conn))
        ics.append(f".ic v(q{i})={{vdd}} v(qb{i})=0")
    note = f"extracted bit cell {pex.name} (Magic C extraction, no wire R), storing 1"
    return text, "\n".join(lines + ics), note


def line_load(flow_dir, corner, run_dir) -> dict:
    """The RS line of one word: WORD_BITS times one extracted bit cell's share, measured."""
    from keeperbench import spice
    lt, ll, note = bitcell_load(flow_dir)
    q = spice.run(spice.Job("rsdrv_load", spice.bench("rsdrv_load", netlist=lt, load=ll, vdd=corner.vdd, tr=TR),
                            corner, run_dir, cell=NAME, expect=("q_rs",)))["q_rs"]
    c_cell = abs(q) / corner.vdd
    return {"bit_cells": WORD_BITS, "c_per_bit_cell_f": c_cell, "c_line_f": WORD_BITS * c_cell,
            "note": f"{WORD_BITS} x the RS0 charge of one {note}, over vdd; a lumped capacitor "
                    "in the benches (the Metal3 line's resistance is not extracted)"}


def _subckt(netlist) -> str:
    from keeperbench import netlist as nl
    for ln in nl._joined(netlist.read_text()):
        f = ln.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1].startswith(NAME):
            return f[1]
    return NAME


def tran_job(netlist, corner, run_dir, c_line: float, name: str = "rsdrv_tran",
             subckt: str | None = None):
    from keeperbench import netlist as nl
    from keeperbench import spice
    subckt = subckt or _subckt(netlist)
    text, plist = nl.for_sim(netlist, subckt, PROBES)
    conn = {p: nl.SUPPLY.get(p, p.lower()) for p in plist}
    inst = nl.instance("Xdrv", subckt, plist, conn)
    body = spice.bench("rsdrv_tran", netlist=text, inst=inst, load=f"Crs rs 0 {c_line:.4g}",
                       loadnote=f"the word's RS line, {c_line * 1e15:.1f} fF: {WORD_BITS} extracted "
                                f"bit cells (rsdrv_load)", vdd=corner.vdd, tcyc=TCYC, tr=TR)
    return spice.Job(name, body, corner, run_dir, cell=subckt,
                     expect=("t_clk_rs", "t_reset", "x_min_c3", "x_max_c5", "e_read_vdd", "e_idle_vdd"))


def leak_job(netlist, corner, run_dir, state: str, temp: float, cl: float,
             subckt: str | None = None):
    from keeperbench import netlist as nl
    from keeperbench import spice
    subckt = subckt or _subckt(netlist)
    text, plist = nl.for_sim(netlist, subckt, PROBES)
    conn = {p: nl.SUPPLY.get(p, p.lower()) for p in plist}
    inst = nl.instance("Xdrv", subckt, plist, conn)
    clk = 0.0 if state == "precharge" else corner.vdd
    body = spice.bench("rsdrv_leak", netlist=text, inst=inst, vdd=corner.vdd, clk=clk,
                       cl=f"{cl:.4g}")
    return spice.Job(f"rsdrv_leak_{state}_{temp:g}C", body, corner.at(temp), run_dir, temp=temp,
                     cell=subckt, expect=("i_vdd", "i_clk", "i_sel", "v_x", "v_rs"))


def tran_results(t: dict, vdd: float) -> dict:
    """Energy per cycle: the supply's energy plus, for each input, vdd times the charge its
    source delivers (the energy its driving stage would draw); the ideal sources' own net
    energy is reported beside it (by_source)."""
    e_read = t["e_read_vdd"] + vdd * (t["q_read_clk"] + t["q_read_sel"])
    e_idle = t["e_idle_vdd"] + vdd * (t["q_idle_clk"] + t["q_idle_sel"])
    return {
        "delay_clk_to_rs_s": t["t_clk_rs"],
        "delay_clk_to_rs_first_cycle_s": t["t_clk_rs_first"],
        "delay_clk_to_x_fall_s": t["t_x_fall"],
        "reset_clk_fall_to_rs_fall_s": t["t_reset"],
        "rs_rise_10_90_s": t["t_rs_rise"],
        "rs_late_in_selected_evaluate_v": t["rs_late_evaluate"],
        "x_droop_first_unselected_v": vdd - t["x_min_c3"],
        "x_droop_steady_unselected_v": vdd - t["x_min_c5"],
        "x_clock_kick_unselected_v": t["x_max_c5"] - vdd,
        "rs_max_first_unselected_v": t["rs_max_c3"],
        "rs_max_steady_unselected_v": t["rs_max_c5"],
        "energy_read_cycle_j": e_read,
        "energy_read_cycle_by_source_j": {"vdd": t["e_read_vdd"], "clk": t["e_read_clk"],
                                          "sel": t["e_read_sel"],
                                          "clk_charge_x_vdd": vdd * t["q_read_clk"],
                                          "sel_charge_x_vdd": vdd * t["q_read_sel"]},
        "energy_idle_cycle_j": e_idle,
        "energy_idle_cycle_by_source_j": {"vdd": t["e_idle_vdd"], "clk": t["e_idle_clk"],
                                          "sel": t["e_idle_sel"],
                                          "clk_charge_x_vdd": vdd * t["q_idle_clk"],
                                          "sel_charge_x_vdd": vdd * t["q_idle_sel"]},
    }


def leak_results(res: dict, vdd: float, clk: float) -> dict:
    return {"vdd_current_a": -res["i_vdd"],
            "input_current_a": abs(res["i_clk"]) + abs(res["i_sel"]),
            "power_w": -(vdd * res["i_vdd"] + clk * res["i_clk"]),
            "x_v": res["v_x"], "rs_v": res["v_rs"]}


def measure(flow, netlist, corner, run_dir) -> dict:
    """On the given netlist at the corner: the RS line's capacitance (from the extracted bit
    cell); delay, edges, droop and energy per cycle driving that line; standby leakage (select
    low) in precharge and evaluate hold at 25 C and 125 C."""
    from keeperbench import spice
    from keeperbench.corners import LEAKAGE_TEMPS
    load = line_load(flow.dir, corner, run_dir)
    cl = load["c_line_f"]
    states = [(s, t) for s in ("precharge", "evaluate") for t in LEAKAGE_TEMPS]
    jobs = [tran_job(netlist, corner, run_dir, cl)]
    jobs += [leak_job(netlist, corner, run_dir, s, t, cl) for s, t in states]
    res = spice.run_many(jobs)
    out = {"vdd": corner.vdd, "tcyc_s": 2e-9, "input_edge_s": 50e-12, "rs_load": load,
           **tran_results(res[0], corner.vdd)}
    leak = {}
    for (s, t), r in zip(states, res[1:]):
        leak[f"{s}_hold_{t:g}C"] = leak_results(r, corner.vdd, 0.0 if s == "precharge" else corner.vdd)
    out["leakage_select_low"] = leak
    lay = flow.layout()
    out["area_um2"] = lay.area
    out["size_um"] = [lay.width, lay.height]
    return out


def create_swapped(r: Rules, name: str = "rs_driver_swap") -> Cell:
    """The planted fault: a damaged copy with the gate connections of the evaluate stack
    exchanged (CLK on the device next to X, SEL on the foot). Everything else is as drawn."""
    return create_layout(r, name=name, swap_eval=True)


# --- Verilog model -----------------------------------------------------------------------------
def verilog_model(measure: dict | None = None) -> str:
    """Domino behaviour: RS low while CLK is low (precharge); while CLK is high RS rises if SEL is
    high and then holds until the next precharge (the keeper), whatever SEL does. Rise delay
    CLK -> RS and the reset delay (CLK fall -> RS fall) from the tt measurement, when present."""
    from keeperbench.views import _ns, write_verilog
    m = measure or {}
    sp: dict[str, float] = {}
    if "delay_clk_to_rs_s" in m and "reset_clk_fall_to_rs_fall_s" in m:
        sp = {"tCLK_RS": _ns(m["delay_clk_to_rs_s"]), "tRESET": _ns(m["reset_clk_fall_to_rs_fall_s"])}
        src = (f"measured at {m.get('corner', 'tt')} on {m.get('netlist', '?')} driving "
               f"{m.get('rs_load', {}).get('bit_cells', WORD_BITS)} extracted bit cells")
        spec = ["(CLK => RS) = (tCLK_RS, tRESET);", "(SEL => RS) = (tCLK_RS, tRESET);"]
    else:
        src = "no measurement found: zero-delay model"
        spec = ["(CLK => RS) = (0, 0);", "(SEL => RS) = (0, 0);"]
    body = [
        "reg rs;",
        "assign RS = rs;",
        "initial rs = 1'b0;",
        "// precharge resets RS; evaluate sets it on SEL and the keeper holds it until precharge",
        "always @(CLK or SEL)",
        "  if (CLK === 1'b0) rs = 1'b0;",
        "  else if (CLK === 1'b1) begin",
        "    if (SEL === 1'b1) rs = 1'b1;",
        "    else if (SEL !== 1'b0 && rs !== 1'b1) rs = 1'bx;",
        "  end else rs = 1'bx;",
    ]
    ports = [("input", "CLK"), ("input", "SEL"), ("output", "RS"), ("inout", "VDD"), ("inout", "VSS")]
    return write_verilog(NAME, ports, body, spec, specparams=sp,
                         comment=f"Delays: {src}.\nSEL must be stable while CLK is high (set up in precharge).")
