"""The 64 x 1 read-port column of a variant, drawn from its cells (used by column_<variant>).

     x:  [ port-0 drivers | bit column (variant pitch) | port-1 drivers (mirrored) ]
     y (top down):
        L4 link (outputs of B3 leave upward)        VDD
        B3  local block, flipped (head on top)
        B2  local block (head at the bottom)         VSS-VSS between B3 and B2 rows
        L3  link: B1's and B2's heads meet here      VDD-VDD
        B1  local block, flipped
        B0  local block                              VSS-VSS between B0 and B1 rows
        L2  link: B0's outputs, merge 1's output Q1, the drivers' clock   VDD-VDD
        M1  merge of port 1 (flipped, inputs IN4..7 used, IN0..3 tied to VSS in L1)
        L1  link                                     VSS-VSS
        M0  merge of port 0 (inputs IN0..3 used, IN4..7 tied to VSS in L1)
        L0  link: Q0, the clock buffer's in/out      VDD-VDD
        clock buffer (row cell), VSS at the bottom

Metal4 runs in y over the bit column: block k's port-p output runs on the Metal4 track right
above merge p's input k (so the merge end is a straight Via3/Via2 stack), the clock on one more
track. Each head output meets its track through a Via2 + Metal3 stub + Via3 in the link next to
the head. Drivers: one per word and port; their clock lines (Metal2) join the clock in L2."""
from __future__ import annotations

from keeperbench import devices as dv
from keeperbench.cells import get, gbl_merge, rs_driver
from keeperbench.layout import Cell, Port, box, snap
from keeperbench.rules import Rules
from keeperbench.tech import rule

WORDS_PER_BLOCK = 16
REF_CORE_AREA = 1204.7      # um2: column_footless's core (no drivers) as first drawn, 893 ps at tt; the
                            # speed sizing (issue 12) may spend up to 15 % over it
BLOCKS = 4
LEF_CLASS = "BLOCK"         # a macro: OBS over the whole box on each drawn layer, pins cut out
LEF_BLOCK_OBS = True


def driver_width(r: Rules) -> float:
    return rs_driver.create_layout(r, port=0).width


def _port(cell: Cell, name: str) -> Port:
    return next(p for p in cell.ports if p.name == name)


def _flip(r, h):
    return box(r.x1, h - r.y2, r.x2, h - r.y1)


def _m3_bar(c: Cell, xa: float, xb_: float, y: float, w: float) -> None:
    """A Metal3 stub between two x, lengthened symmetrically to the Metal3 minimum area."""
    lo, hi = min(xa, xb_) - w / 2, max(xa, xb_) + w / 2
    need = rule("Mn.d") / w
    if hi - lo < need:
        grow = snap((need - (hi - lo)) / 2 + 0.0024)
        lo, hi = lo - grow, hi + grow
    c.paint("m3", lo, y - w / 2, hi, y + w / 2)


def _m3_post(c: Cell, x: float, y: float, w: float) -> None:
    """A vertical Metal3 landing of minimum area under a Via2/Via3 stack."""
    half = snap(rule("Mn.d") / w / 2 + 0.0024)
    c.paint("m3", x - w / 2, y - half, x + w / 2, y + half)


def _stack_m1_m4(c: Cell, x: float, y: float, m2w: float, m3w: float) -> None:
    """Via1 + Via2 + Via3 at one point, each landing grown to its layer's minimum area."""
    dv.via1(c, x, y, m1_dir="h", m2_dir="v")
    half = snap(rule("Mn.d") / m2w / 2 + 0.0024)
    c.paint("m2", x - m2w / 2, y - half, x + m2w / 2, y + half)
    dv.via2(c, x, y, m2_dir="v", m3_dir="h")
    _m3_bar(c, x, x, y, m3w)
    dv.via3(c, x, y, m3_dir="h")


def create_column(r: Rules, variant, name: str, merge_fan_in: int = gbl_merge.FAN_IN,
                  template=None, replica=None, stage=None, block_sizes=None, merge_sizes=None) -> Cell:
    """template: the variant's view of the rule file (e.g. rules.slice_rg_view for a wider bit
    cell); its bit-column numbers (pitch, Metal2 straps and Din) are used for the bit column.
    replica: a bias slice (the leakage-replica mirror) placed under the clock buffer, VSS to VSS;
    one mirror for the whole column, its BIAS on a Metal4 track in the left driver column up to
    every head's bias track (and the stages' bias tracks).
    stage: a shared-node stage (e.g. dyn0_stage) in each merge's place, one per port (port 1's
    rotated by 180 degrees): the blocks then leave their port-p node as DYNp (no OUTp, and no
    CLK or BIAS of their own), every block's DYNp runs on ONE Metal4 track onto the stage's DYN
    landing, and the stage's OUT is Qp.
    block_sizes, merge_sizes: the variant's and the merge's Sizes (default: each generator's own
    defaults, the chosen point of `keeperbench size`)."""
    col = r["column"]
    rv = template(r) if template else r
    blk = (variant.create_layout(r, block_sizes) if block_sizes is not None     # head + 16 rows
           else variant.create_layout(r))
    head_h = blk.height - WORDS_PER_BLOCK * r.height
    W = blk.width
    drv0 = rs_driver.create_layout(r, port=0, name="rs_driver_p0")
    drv1 = rs_driver.create_layout(r, port=1, name="rs_driver_p1")
    Wd = drv0.width
    mrg = (stage.create_layout(r) if stage else
           gbl_merge.create_layout(r, merge_fan_in, merge_sizes or gbl_merge.Sizes()))
    exits = ("DYN0", "DYN1") if stage else ("OUT0", "OUT1")
    cbuf = get("okb_clkbuf_4").create_layout(r)
    hl = col["link_height"]
    lv_lo, lv_mid, lv_hi = sorted(col["link_levels"])
    m2w, m3w, m4w = r["metal2"]["width"], r["metal3"]["width"], col["m4_width"]
    Wc = 2 * Wd + W
    xb = Wd                                              # bit column's left edge

    # --- vertical plan ---------------------------------------------------------------------
    y = 0.0
    plan = {}
    rep = replica.create_layout(r) if replica else None
    stack = ([("REP", rep.height)] if rep else []) + [("cbuf", cbuf.height)]
    for key, h in stack + [ ("L0", hl), ("M0", mrg.height), ("L1", hl), ("M1", mrg.height),
                   ("L2", hl), ("B0", blk.height), ("G01", col["block_gap"]), ("B1", blk.height), ("L3", hl),
                   ("B2", blk.height), ("G23", col["block_gap"]), ("B3", blk.height), ("L4", hl)]:
        plan[key] = y
        y += h
    c = Cell(name, Wc, y)

    # --- blocks and drivers ----------------------------------------------------------------
    xo = {}                                               # (block, port) -> (x, y) of its output exit
    for k, key in enumerate(("B0", "B1", "B2", "B3")):
        flip = k % 2 == 1
        y0 = plan[key]
        c.place(blk, xb, y0, mirror_x=flip)
        for nm, layer, rr in blk.labels:
            rr = _flip(rr, blk.height) if flip else rr
            if nm.startswith(("Q_", "QB_")):
                base, i = nm.rsplit("_", 1)
                c.labels.append((f"{base}_{16 * k + int(i)}", layer, rr.moved(xb, y0)))
            elif nm in ("LBL0", "LBL1"):
                c.labels.append((f"{nm}_B{k}", layer, rr.moved(xb, y0)))
        for p in blk.ports:
            rr = (_flip(p.rect, blk.height) if flip else p.rect).moved(xb, y0)
            if p.name.startswith(("RS0_", "RS1_", "WWL_")):
                base, i = p.name.rsplit("_", 1)
                c.labels.append((f"{base}_{16 * k + int(i)}", p.layer, rr))
            elif p.name in exits:
                xo[(k, int(p.name[-1]))] = (rr.cx, rr.y1 if not flip else rr.y2)
                if not stage:
                    c.labels.append((f"LOUT{p.name[-1]}_B{k}", p.layer, rr))
            elif p.name == "DIN" and k == BLOCKS - 1:
                c.port("DIN", p.layer, rr, "input")
            elif p.name == "VDD" and k == 0:
                c.port("VDD", p.layer, rr, "inout", "power")
            elif p.name == "VSS" and k == 0:
                c.port("VSS", p.layer, rr, "inout", "ground")
        # drivers beside the 16 rows of this block, mirrored with their rows
        for i in range(WORDS_PER_BLOCK):
            row_flip = (i % 2 == 1) != flip
            yr = y0 + (head_h + i * r.height if not flip else (WORDS_PER_BLOCK - 1 - i) * r.height)
            w = 16 * k + i
            for p_, d, xd, my in ((0, drv0, 0.0, False), (1, drv1, Wd + W, True)):
                c.place(d, xd, yr, mirror_x=row_flip, mirror_y=my)
                sel = _port(d, "SEL").rect
                sel = _flip(sel, d.height) if row_flip else sel
                sel = box(d.width - sel.x2, sel.y1, d.width - sel.x1, sel.y2) if my else sel
                c.port(f"SEL{p_}_{w}", "m3", sel.moved(xd, yr), "input")
                rs = _port(d, "RS").rect
                rs = _flip(rs, d.height) if row_flip else rs
                rs = box(d.width - rs.x2, rs.y1, d.width - rs.x1, rs.y2) if my else rs
                c.labels.append((f"RS{p_}_{w}", "m3", rs.moved(xd, yr)))

    # --- gaps where blocks meet row to row: bit lines break; rails, taps, Din and straps close up
    hw, th = r["rails"]["width"] / 2, r["taps"]["height"] / 2
    for key in ("G01", "G23"):
        yg0, yg1 = plan[key], plan[key] + col["block_gap"]
        c.paint("m1", xb, yg0 - hw, xb + W, yg1 + hw)
        c.paint("psd", xb, yg0 - th, xb + W, yg1 + th)
        for xk in (rv["metal2"]["din_x"], rv["metal2"]["vdd_x"], rv["metal2"]["vss_x"]):
            c.paint("m2", xb + xk - m2w / 2, yg0, xb + xk + m2w / 2, yg1)
        for xd_, dw in ((0.0, Wd), (Wd + W, Wd)):          # the drivers' rails close up too
            c.paint("m1", xd_, yg0 - hw, xd_ + dw, yg1 + hw)
            c.paint("psd", xd_, yg0 - th, xd_ + dw, yg1 + th)
        for xc_ in (_port(drv0, "CLK").rect.cx, Wc - _port(drv0, "CLK").rect.cx):
            c.paint("m2", xc_ - m2w / 2, yg0, xc_ + m2w / 2, yg1)

    # Din crosses the heads (which have no Din line) on Metal4 in the left driver column, joining
    # the bit column's Din at the two gaps
    x_din4 = col["din4_x"]
    y_g = [plan[k] + col["block_gap"] / 2 for k in ("G01", "G23")]
    for yy in y_g:
        xd = xb + rv["metal2"]["din_x"]
        dv.via2(c, xd, yy, m2_dir="v", m3_dir="h")
        _m3_bar(c, x_din4, xd, yy, m3w)
        dv.via3(c, x_din4, yy, m3_dir="h")
    c.paint("m4", x_din4 - m4w / 2, y_g[0] - 0.15, x_din4 + m4w / 2, y_g[1] + 0.15)

    # --- merges ------------------------------------------------------------------------------
    c.place(mrg, xb, plan["M0"])
    c.place(mrg, xb, plan["M1"], mirror_x=True, mirror_y=bool(stage))
    for nm, layer, rr in ([] if stage else mrg.labels):      # the merges' dynamic nodes, probed
        if nm == "X":
            c.labels.append(("MX0", layer, rr.moved(xb, plan["M0"])))
            c.labels.append(("MX1", layer, _flip(rr, mrg.height).moved(xb, plan["M1"])))
    if stage:
        # one landing per port: the stage's DYN (port 1's stage is rotated, its landing mirrored)
        din_ = _port(mrg, "DYN").rect
        tracks = {(k, p): xb + (din_.cx if p == 0 else W - din_.cx) for p in (0, 1) for k in range(BLOCKS)}
        y_in = {0: din_.cy, 1: din_.cy}
    else:
        ins = {i: _port(mrg, f"IN{i}").rect for i in range(merge_fan_in)}
        # block k -> merge input: port 0 IN0..3 in order, port 1 IN7..4 (reversed) so that block
        # 0's two stubs, which share L2 with the clock and Q1, never reach toward each other
        used = {0: list(range(BLOCKS)), 1: list(range(merge_fan_in - 1, merge_fan_in - BLOCKS - 1, -1))}
        tracks = {(k, p): xb + ins[used[p][k]].cx for p in (0, 1) for k in range(BLOCKS)}
        y_in = {0: col["merge_in_y"], 1: col["merge_in_y"]}
    x_clk4 = max(tracks.values()) + col["clk_m4_dx"]
    if x_clk4 + m4w / 2 > xb + W - rule("Mn.b") / 2:
        raise r.error("column: no room for the clock Metal4 track right of the merge inputs")
    # merge input stacks: Via2 on the input line, Via3 onto the Metal4 track above it
    yins = {}
    for p, key, flip in ((0, "M0", False), (1, "M1", True)):
        yin = yins[p] = plan[key] + (y_in[p] if not flip else mrg.height - y_in[p])
        for xt_ in sorted({tracks[(k, p)] for k in range(BLOCKS)}):
            dv.via2(c, xt_, yin, m2_dir="v", m3_dir="v")
            dv.via3(c, xt_, yin, m3_dir="v")
            _m3_post(c, xt_, yin, m3w)
    # unused inputs tied to VSS on the rail shared with L1 (Via1 on the merge's input line)
    for p, yedge in (() if stage else ((0, plan["L1"]), (1, plan["M1"]))):
        for i in set(range(merge_fan_in)) - set(used[p]):
            dv.via1(c, xb + ins[i].cx, yedge, m1_dir="h", m2_dir="v")
    mout = _port(mrg, "OUT").rect
    xq_ = {0: xb + mout.cx, 1: xb + (W - mout.cx if stage else mout.cx)}

    # --- links ------------------------------------------------------------------------------
    def link(key: str, vdd: bool):
        y0 = plan[key]
        if vdd:
            c.paint("nwell", xb - rule("NW.c"), y0, xb + W + rule("NW.c"), y0 + hl)
        return y0

    y_l0, y_l1, y_l2, y_l3, y_l4 = link("L0", True), link("L1", False), link("L2", True), link("L3", True), link("L4", True)
    # straps: the heads' VDD straps end on the links' VDD rails
    xs_vdd, xs_vss = xb + rv["metal2"]["vdd_x"], xb + rv["metal2"]["vss_x"]
    for ye in (y_l2 + hl, y_l3, y_l3 + hl, y_l4):
        dv.via1(c, xs_vdd, ye, m1_dir="h", m2_dir="v")
    # head outputs -> Metal4 tracks, through the link beside the head. Each stub prefers the level
    # nearest its head; a stub that would touch another on that level takes the link's free level.
    natural = {0: ("L2", "hi"), 1: ("L3", "lo"), 2: ("L3", "hi"), 3: ("L4", "lo")}
    lvl_y = {"lo": lv_lo, "mid": lv_mid, "hi": lv_hi}
    taken: dict[tuple[str, str], list[tuple[float, float]]] = {("L2", "lo"): [(xb, Wc)], ("L2", "mid"): [(0.0, Wc)]}
    reach = rule("Vn.a") / 2 + rule("Vn.c1") + rule("Mn.b")      # pad half-length + a space
    stubs = {}
    for k in range(BLOCKS):
        lk, pref = natural[k]
        for p in (0, 1):
            x0, ye = xo[(k, p)]
            xt = tracks[(k, p)]
            span = (min(x0, xt) - reach, max(x0, xt) + reach)
            for lvl in (pref, "mid", "hi" if pref == "lo" else "lo"):
                if all(span[1] <= a or span[0] >= b for a, b in taken.get((lk, lvl), [])):
                    break
            else:
                raise r.error(f"column: no free Metal3 level in {lk} for block {k} port {p}")
            taken.setdefault((lk, lvl), []).append(span)
            ys = plan[lk] + lvl_y[lvl]
            stubs[(k, p)] = ys
            c.paint("m2", x0 - m2w / 2, min(ys, ye), x0 + m2w / 2, max(ys, ye))
            dv.via2(c, x0, ys, m2_dir="v", m3_dir="h")
            _m3_bar(c, x0, xt, ys, m3w)
            dv.via3(c, xt, ys)
    # Metal4 tracks: from each merge input up to the block's stub
    for (k, p), xt in tracks.items():
        ym = yins[p]
        ys = stubs[(k, p)]
        c.paint("m4", xt - m4w / 2, min(ym, ys) - 0.15, xt + m4w / 2, max(ym, ys) + 0.15)
        if stage:
            if k == 0:
                c.labels.append((f"DYN{p}", "m4", box(xt - m4w / 2, ym - m4w / 2, xt + m4w / 2, ym + m4w / 2)))
        else:
            c.labels.append((f"GBL{p}_{k}", "m4", box(xt - m4w / 2, ys - m4w / 2, xt + m4w / 2, ys + m4w / 2)))
    # outputs of the column: merge 0's OUT leaves into L0, merge 1's (flipped) into L2
    for p, nm, yq, ye in ((0, "Q0", y_l0 + lv_hi, plan["M0"]), (1, "Q1", y_l2 + lv_lo, plan["M1"] + mrg.height)):
        xq = xq_[p]
        c.paint("m2", xq - m2w / 2, min(yq, ye), xq + m2w / 2, max(yq, ye))
        dv.via2(c, xq, yq, m2_dir="v", m3_dir="h")
        c.port(nm, "m3", c.paint("m3", xq, yq - m3w / 2, Wc, yq + m3w / 2), "output")
    # --- clock: buffer output -> Metal4 track -> every head and merge clock line --------------
    ytop = y
    blk_clk = any(p.name == "CLK" for p in blk.ports)      # blocks without a clock: the track
    y_clk_top = (ytop - hl if blk_clk else y_l2) + lv_mid   # stops at the drivers' clock in L2
    c.paint("m4", x_clk4 - m4w / 2, y_l0 + lv_lo - 0.15, x_clk4 + m4w / 2, y_clk_top + 0.15)
    hy = r["gbl_merge"]["clk_y"] if not stage else _port(mrg, "CLK").rect.cy
    for key, flip in (("M0", False), ("M1", True)):
        yk = plan[key] + (hy if not flip else mrg.height - hy)
        dv.via3(c, x_clk4, yk)
    for k, key in enumerate(("B0", "B1", "B2", "B3") if blk_clk else ()):
        clk_blk = _port(blk, "CLK").rect.cy
        yk = plan[key] + (clk_blk if k % 2 == 0 else blk.height - clk_blk)
        dv.via3(c, x_clk4, yk)
    # drivers' clock lines (Metal2, both driver columns) meet the clock on Metal3 in L2
    xcl = _port(drv0, "CLK").rect.cx
    xcr = Wc - xcl
    ybot_drv = plan["B0"] + head_h
    for xc in (xcl, xcr):
        c.paint("m2", xc - m2w / 2, y_l2 + lv_mid - 0.15, xc + m2w / 2, ytop - hl)
        dv.via2(c, xc, y_l2 + lv_mid, m2_dir="v", m3_dir="h")
    c.paint("m3", xcl, y_l2 + lv_mid - m3w / 2, xcr, y_l2 + lv_mid + m3w / 2)
    dv.via3(c, x_clk4, y_l2 + lv_mid)
    c.labels.append(("CLK", "m4", box(x_clk4 - m4w / 2, y_l2 + lv_mid - m4w / 2, x_clk4 + m4w / 2, y_l2 + lv_mid + m4w / 2)))
    # clock buffer under L0: output and input up on Metal2 into L0
    xcb = snap(xb + (W - cbuf.width) / 2)
    y_cb = plan["cbuf"]
    c.place(cbuf, xcb, y_cb)
    outs = [p.rect for p in cbuf.ports if p.name == "X"]
    xa = _port(cbuf, "A").rect
    xx = max(outs, key=lambda q: q.h)
    for pr, yl, xend, nm in ((xx, y_l0 + lv_lo, x_clk4, None), (xa, y_l0 + lv_mid, 0.0, "CLKIN")):
        px, py = xcb + pr.cx, y_cb + pr.cy
        dv.via1(c, px, py, m1_dir="v", m2_dir="v")
        c.paint("m2", px - m2w / 2, py, px + m2w / 2, yl)
        dv.via2(c, px, yl, m2_dir="v", m3_dir="h")
        if nm:
            c.port(nm, "m3", c.paint("m3", 0.0, yl - m3w / 2, px, yl + m3w / 2), "input", "clock")
        else:
            _m3_bar(c, px, xend, yl, m3w)
            dv.via3(c, xend, yl)
    # --- supplies of the merges, links and clock buffer: Metal4 in the (empty) left driver column
    # below the first driver row, tied to the main supply at B0's head (VDD) and at the first
    # driver row's VSS rail; every isolated rail reaches it on Metal1
    x_vdd4, x_vss4 = col["vdd4_x"], col["vss4_x"]
    y_main_vdd, y_main_vss = y_l2 + hl, ybot_drv
    hw = r["rails"]["width"] / 2
    vdd_rails = ((0.0,) if rep else ()) + (y_l0, y_l0 + hl, y_l2, y_main_vdd)
    for x4, ys_ in ((x_vdd4, vdd_rails), (x_vss4, (y_cb, y_l1, y_l1 + hl))):
        for yy in ys_:
            c.paint("m1", x4 - 0.3, yy - hw, xb + 0.3, yy + hw)
            _stack_m1_m4(c, x4, yy, m2w, m3w)
        top = max(ys_ + ((y_main_vss,) if x4 == x_vss4 else ()))
        c.paint("m4", x4 - m4w / 2, min(ys_) - 0.15, x4 + m4w / 2, top + 0.15)
    _stack_m1_m4(c, x_vss4, y_main_vss, m2w, m3w)
    c.paint("m1", xb, y_l0 - hw, xb + W, y_l0 + hw)          # link rails across the bit column
    for yy in (y_l0 + hl, y_l1, y_l1 + hl, y_l2):
        c.paint("m1", xb, yy - hw, xb + W, yy + hw)
    # the replica mirror: one per column, its bias up to every head on Metal4 (left driver column)
    if rep:
        c.place(rep, xb, 0.0)
        x_b4 = col["bias4_x"]
        yb_rep = _port(rep, "BIAS").rect.cy
        yc_rep = _port(rep, "CLK").rect.cy
        ys_bias = [yb_rep]
        if any(p.name == "BIAS" for p in blk.ports):
            yb_blk = _port(blk, "BIAS").rect.cy
            ys_bias += [plan[k] + (yb_blk if i % 2 == 0 else blk.height - yb_blk)
                        for i, k in enumerate(("B0", "B1", "B2", "B3"))]
        if stage:                                # the stages' own bias tracks
            yb_st = _port(mrg, "BIAS").rect.cy
            ys_bias += [plan["M0"] + yb_st, plan["M1"] + mrg.height - yb_st]
        for yy in ys_bias:
            _m3_bar(c, x_b4, xb + 0.3, yy, m3w)
            dv.via3(c, x_b4, yy, m3_dir="h")
        c.paint("m4", x_b4 - m4w / 2, min(ys_bias) - 0.15, x_b4 + m4w / 2, max(ys_bias) + 0.15)
        c.labels.append(("BIAS", "m4", box(x_b4 - m4w / 2, yb_rep - m4w / 2, x_b4 + m4w / 2, yb_rep + m4w / 2)))
        dv.via3(c, x_clk4, yc_rep)
        c.paint("m4", x_clk4 - m4w / 2, yc_rep - 0.15, x_clk4 + m4w / 2, y_l0 + lv_lo)

    # straps across L3, where two heads meet
    for xk in (xs_vdd, xs_vss):
        c.paint("m2", xk - m2w / 2, y_l3, xk + m2w / 2, y_l3 + hl)
    return c


def verilog_model(name: str, m: dict | None = None) -> str:
    """The 64 x 1 read column seen from its pins: CLKIN (through the drawn clock buffer),
    decoded selects SEL0_i / SEL1_i (through the footed read-select drivers), Q0 / Q1.

    CLKIN low: precharge, Q0 = Q1 = 0. CLKIN high: evaluate, Qp rises once SELp_i is high on a
    word whose port-p storage gate is high (port 0 reads QB, port 1 reads Q) and holds to the end
    of the phase. The write word lines are not pins of the read column: the storage q is set by
    the testbench (as the benches set it with .ic). Delay: CLKIN -> Qp, the tt clock-to-output
    of the extracted column's steady-state read (measured on port 1; port 0 is its mirror)."""
    from keeperbench.views import _ns, bus, write_verilog
    m = m or {}
    words = WORDS_PER_BLOCK * BLOCKS
    sp: dict[str, float] = {}
    if "clk_to_q_s" in m:
        sp["tCLKQ"] = _ns(m["clk_to_q_s"])
        src = f"measured at tt on {m.get('netlist', '?')}"
    else:
        src = "no measurement found: zero-delay model"
    sel = {p: [f"SEL{p}_{i}" for i in range(words)] for p in (0, 1)}
    ports = ([("input", "CLKIN"), ("input", "DIN"), ("output", "Q0"), ("output", "Q1")]
             + [("input", n) for n in sel[0] + sel[1]] + [("inout", "VDD"), ("inout", "VSS")])
    body = [
        f"wire [{words - 1}:0] sel0 = {bus(sel[0])};",
        f"wire [{words - 1}:0] sel1 = {bus(sel[1])};",
        f"reg [{words - 1}:0] q;",
        "reg o0, o1;",
        "always @(CLKIN or sel0 or sel1 or q) begin",
        "  if (CLKIN === 1'b0) begin o0 = 1'b0; o1 = 1'b0; end",
        "  else if (CLKIN === 1'b1) begin",
        "    if (|(sel0 & ~q)) o0 = 1'b1;",
        "    if (|(sel1 & q)) o1 = 1'b1;",
        "  end else begin o0 = 1'bx; o1 = 1'bx; end",
        "end",
        "assign Q0 = o0;",
        "assign Q1 = o1;",
    ]
    spec = ["(CLKIN => Q0) = tCLKQ;", "(CLKIN => Q1) = tCLKQ;"] if sp else []
    return write_verilog(name, ports, body, spec, specparams=sp,
                         comment=f"64 x 1 read-port column, 2 read ports. Delays: {src}.")
