"""replica_bias: the leakage-replica current mirror of the diode-partitioned domino (Asyaei,
seed 000, Fig. 2: M_RN, M_RP), cdl/replica_bias.cdl. One mirror serves every diode-partitioned
head of a column: it is a slice of the head's pitch with the head's Metal3 tracks, and its BIAS
leaves on the rule file's Metal3 bias track (head.bias_y), never on a shared rail; the CLK track
passes through it so that it can sit in a row of heads. Its height is its own ([replica_bias]:
it sits under the column's clock buffer, and the head's 15.35 um cost the column area).

    M_RN  NMOS, gate on VSS: a replica of one port's 16-way network leaking (16 read stacks of
          0.60 um, the bit cell's NMOS band, with their storage gate on: one off 0.60/0.13
          device each, 9.6 um in all, drawn as 4 fingers). Its drain current is pulled from
    M_RP  a diode-connected PMOS (gate = drain = BIAS) of the size of the heads' keeper M_P1:
          every M_P1 whose gate sits on BIAS sources a copy of the network's leakage.

Slice (VDD + ntap1 on the bottom edge, VSS + ptap1 on the top edge, NWell to
replica_bias.nwell_y; [replica_bias] sets its height since issue 12):

    VSS ==================================================  ptap1
         [VSS] RN [BIAS] RN [VSS] RN [BIAS] RN [VSS]          gates on a poly bar above, tied to
         BIAS bar under the band --------------------+       the middle VSS contact
    - - - - - - - - - NWell edge - - - - - - - - - - | - - -
                                        BIAS Metal2  |  (Via2 onto head.bias_y)
         ===== head.bias_y (Metal3, BIAS) ==========+=====
         ===== head.clk_y  (Metal3, CLK, feed-through) ====
                                 [VDD] RP [BIAS], gate tied to BIAS
    VDD ==================================================  ntap1
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from keeperbench import devices as dv
from keeperbench.cells import head as hd
from keeperbench.devices import C, G
from keeperbench.layout import Cell
from keeperbench.rules import Rules
from keeperbench.tech import rule

NAME = "replica_bias"
CDL = "replica_bias.cdl"


@dataclass(frozen=True)
class Sizes:
    w_rp: float = 0.50        # M_RP (= lbl_partitioned.Sizes.w_pre, M_P1's width: mirror 1:1)
    w_rn: float = 2.40        # M_RN finger width (1.60 while the bit cell's NMOS band was 0.40 um)
    rn_fingers: int = 4       # 4 x 2.4 = 9.6 um = 16 read stacks x 0.60 um (rules [rows] nmos)
    w_cb: float = 2.00        # BIAS decoupling: PMOS gate capacitor to VDD (W x L)
    l_cb: float = 2.00


def _up(v: float) -> float:
    return round(math.ceil(v / 0.005 - 1e-6) * 0.005, 4)


def create_layout(r: Rules, s: Sizes = Sizes(), name: str = NAME) -> Cell:
    hh, hp, m2 = r["head"], r["replica_bias"], r["metal2"]
    W, H, nw = r.pitch_x, hp["height"], hp["nwell_y"]
    cw, enc, gl = rule("Cnt.a"), rule("Cnt.c"), rule("Gat.a")
    pad = cw / 2 + rule("Cnt.d")
    m1w, m2w, m3w = r["metal1"]["width"], m2["width"], r["metal3"]["width"]
    th = r["taps"]["height"] / 2
    c = Cell(name, W, H)
    hd.rails_and_taps(c, r, H, nw)
    x_b = _up(m2["vss_x"] - m2w - rule("Mn.b") - 0.25)      # BIAS Metal2, left of the VSS strap
    # --- M_RP: [VDD] RP [BIAS], gate contact above tied to the drain ----------------------------
    y = th + rule("pSD.d1") + rule("pSD.i")
    rp = dv.chain(c, x_b - cw / 2 - rule("Cnt.f") - gl - rule("Cnt.f") - cw - enc, y, s.w_rp, "p",
                  [(C, "VDD"), (G, "RP"), (C, "BIAS")])
    dv.wire(c, "m1", [(rp.contact("VDD"), y + s.w_rp / 2), (rp.contact("VDD"), 0)], m1w)
    yg = y + s.w_rp + rule("Cnt.e") + cw / 2 + rule("M1.c1")
    xg = rp.gate("RP")
    c.paint("poly", xg - gl / 2, y + s.w_rp, xg + gl / 2, yg)
    dv.poly_contact(c, xg, yg, "h")
    dv.wire(c, "m1", [(xg, yg), (x_b, yg), (x_b, y + s.w_rp / 2)], m1w)
    dv.via1(c, x_b, yg, m1_dir="h")
    dv.via2(c, x_b, hh["bias_y"], m2_dir="v", m3_dir="h")
    if y + s.w_rp + rule("NW.c") > nw or hh["bias_y"] < yg:
        raise r.error("replica_bias: M_RP does not fit below replica_bias.nwell_y / head.bias_y")
    # BIAS decoupling to VDD: BIAS is a leakage-impedance node; without it each CLK edge kicks it
    # by tens of mV through the crossings with the CLK track (seen on the extracted block)
    yc0 = _up(hh["bias_y"] + m3w / 2 + 0.3)
    cb = dv.chain(c, x_b - dv.chain_length([(C, "a"), (G, "g", s.l_cb), (C, "b")]) - rule("M1.b") - 0.2,
                  yc0, s.w_cb, "p", [(C, "VDD"), (G, "CB", s.l_cb), (C, "VDD")])
    if yc0 + s.w_cb + rule("NW.c") > nw or cb.diff.x1 < rule("Act.b") / 2:
        raise r.error("replica_bias: the BIAS capacitor does not fit the PMOS part of the slice")
    xs_cb = cb.contacts["VDD"]
    for x in xs_cb:
        dv.wire(c, "m1", [(x, yc0 + s.w_cb / 2), (x, yc0 - 0.25)], m1w)
    dv.wire(c, "m1", [(max(xs_cb), yc0 - 0.25), (min(xs_cb), yc0 - 0.25), (min(xs_cb), 0)], m1w)
    xcb = cb.gate("CB")
    ycb = yc0 + s.w_cb + rule("Cnt.e") + cw / 2 + rule("M1.c1")
    c.paint("poly", xcb - s.l_cb / 2, yc0 + s.w_cb, xcb + s.l_cb / 2, ycb + pad)
    dv.poly_contact(c, xcb + s.l_cb / 2 - pad, ycb, "h")
    dv.wire(c, "m1", [(xcb + s.l_cb / 2 - pad, ycb), (x_b, ycb)], m1w)
    dv.via1(c, x_b, ycb, m1_dir="h")
    # --- M_RN: fingers above the NWell edge, gates on a poly bar above, drains on a bar below ---
    items = [(C, "VSS")]
    for i in range(s.rn_fingers):
        items += [(G, f"RN{i}"), (C, "BIAS" if i % 2 == 0 else "VSS")]
    yb = _up(nw + rule("NW.d") - enc + m1w / 2)               # BIAS bar just above the NWell edge
    yn = _up(max(nw + rule("NW.d"), yb + m1w / 2 + rule("M1.b") - enc))
    x0 = m2["lbl0_x"] - cw / 2 - enc
    rn = dv.chain(c, x0, yn, s.w_rn, "n", items)
    top = yn + s.w_rn
    yp = top + rule("Cnt.e") + cw / 2 + rule("M1.c1")          # poly bar with the VSS contact
    if yp + 2 * pad + rule("pSD.j") + th > H:
        raise r.error("replica_bias: M_RN does not fit below the VSS rail; lower Sizes.w_rn")
    gx = [rn.gate(f"RN{i}") for i in range(s.rn_fingers)]
    for x in gx:
        c.paint("poly", x - gl / 2, top, x + gl / 2, yp)
    c.paint("poly", gx[0] - gl / 2, yp - gl / 2, gx[-1] + gl / 2, yp + gl / 2)
    xv = rn.contacts["VSS"]
    xmid = xv[len(xv) // 2]
    yc = yp - gl / 2 + pad                # the pad sits on the bar, its lower edge on the bar's
    dv.poly_contact(c, xmid, yc, "v")     # (no notch between the pad and the gates below)
    for x in xv:
        dv.wire(c, "m1", [(x, yn + s.w_rn / 2), (x, H)], m1w)
    xs = rn.contacts["BIAS"]
    for x in xs:
        dv.wire(c, "m1", [(x, yn + s.w_rn / 2), (x, yb)], m1w)
    dv.wire(c, "m1", [(min(xs), yb), (x_b, yb)], m1w)
    dv.via1(c, x_b, yb, m1_dir="h")
    dv.wire(c, "m2", [(x_b, yg), (x_b, yb)], m2w)
    c.label("BIAS", "m2", c.paint("m2", x_b - m2w / 2, ycb - m2w / 2, x_b + m2w / 2, ycb + m2w / 2))
    # --- ports ------------------------------------------------------------------------------------
    c.port("BIAS", "m3", c.paint("m3", 0, hh["bias_y"] - m3w / 2, W, hh["bias_y"] + m3w / 2), "output")
    c.port("CLK", "m3", c.paint("m3", 0, hh["clk_y"] - m3w / 2, W, hh["clk_y"] + m3w / 2), "input", "clock")
    return c


def verilog_model(m: dict | None = None) -> str:
    """The mirror has no logic: BIAS is an analog level (VDD minus M_RP's gate drive at the
    replica leakage), modelled as a resistive high (the keepers' M_P1 is weakly on). Its DC
    test (bias level at tt and ss) is in tests/test_41_lbl_partitioned.py."""
    from keeperbench.views import write_verilog
    return write_verilog(NAME, [("output", "BIAS"), ("input", "CLK"), ("inout", "VDD"), ("inout", "VSS")],
                         ["// analog bias: a weak high (VDD - |Vgs| of M_RP at the replica leakage)",
                          "assign (weak0, weak1) BIAS = 1'b1;"],
                         ["// no timing arcs: BIAS is static; CLK only passes through"],
                         comment="Leakage-replica mirror (no logic); a DC bias generator.")


def measure(flow, netlist, corner, run_dir) -> dict:
    """DC: the bias level and the mirror's own current at the corner, 25 C and 125 C."""
    from keeperbench import netlist as nl
    from keeperbench import spice
    text, ports = nl.for_sim(netlist, NAME)
    conn = {p: nl.SUPPLY.get(p, p.lower()) for p in ports}
    inst = nl.instance("Xrb", NAME, ports, conn)
    jobs = []
    for t in (25.0, 125.0):
        body = "\n".join([text, "Vvdd vpwr 0 {vdd}", "Vvss vgnd 0 0", "Vclk clk 0 0", inst, ".op",
                          ".control", "op", "let ib = -i(vvdd)", "print v(bias) ib", ".endc"])
        body = body.replace("print v(bias) ib", "echo bias_v = $&v(bias)\necho i_mirror = $&ib")
        jobs.append(spice.Job(f"dc_{t:.0f}", body, corner, run_dir, temp=t, cell=NAME,
                              expect=("bias_v", "i_mirror")))
    res = spice.run_many(jobs)
    out = {"vdd": corner.vdd}
    for j, r in zip(jobs, res):
        t = j.name.split("_")[1]
        out[f"bias_{t}_v"] = r["bias_v"]
        out[f"i_mirror_{t}_a"] = r["i_mirror"]
    out["area_um2"] = flow.layout().area
    return out
