"""KLayout side of keeperbench.pincheck: net geometry and pins of a GDS cell; LEF pin rects checked.

Run with the Python that has the klayout module ($PYTHON_EXE):
    python3 pincheck_gds.py --gds CELL.gds --top CELL --lef-pins pins.json --out result.json
pins.json: {"PIN": [["Metal1", [x1, y1, x2, y2]], ...]} in um (from the LEF's PORT RECTs).

Magic writes, for this kit: drawn metal on L/0, each port as a box on L/2 (pin purpose) with
its name as text on L/25; internal labels are text on L/25 outside any L/2 box. Nets are traced
through Metal1-Via1-Metal2-Via2-Metal3-Via3-Metal4 only (no diffusion or poly), named by the L/25 texts.

For every LEF pin rect on layer L: the part of the rect not covered by the drawn L/0 shapes of
the net with the pin's name is reported (must be empty). Also reported: GDS pins (text inside
an L/2 box) and the net names found, so that missing pins are seen on either side.
"""
import argparse
import json

import klayout.db as db

METALS = {"Metal1": (8, 0, 8, 2, 8, 25), "Metal2": (10, 0, 10, 2, 10, 25), "Metal3": (30, 0, 30, 2, 30, 25),
          "Metal4": (50, 0, 50, 2, 50, 25)}
VIAS = [("Via1", (19, 0), "Metal1", "Metal2"), ("Via2", (29, 0), "Metal2", "Metal3"),
        ("Via3", (49, 0), "Metal3", "Metal4")]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--lef-pins", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()

    ly = db.Layout()
    ly.read(a.gds)
    top = ly.cell(a.top)
    if top is None:
        raise SystemExit(f"cell {a.top} not in {a.gds}")
    dbu = ly.dbu

    def li(l, d):
        return ly.find_layer(l, d)

    def region(l, d):
        i = li(l, d)
        return db.Region(top.begin_shapes_rec(i)) if i is not None else db.Region()

    def texts(l, d):
        i = li(l, d)
        return db.Texts(top.begin_shapes_rec(i)) if i is not None else db.Texts()

    # --- pins in the GDS: text on L/25 inside a box on L/2 ---------------------------------
    gds_pins = {}
    for name, (_, _, pl, pd, tl, td) in METALS.items():
        boxes = region(pl, pd)
        for t in texts(tl, td).each():
            p = t.position()
            if boxes.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).count():
                gds_pins.setdefault(t.string, []).append(name)

    # --- nets on the metal stack ----------------------------------------------------------
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lay = {}
    for name, (dl, dd, _, _, tl, td) in METALS.items():
        lay[name] = l2n.make_layer(li(dl, dd), name) if li(dl, dd) is not None else l2n.make_layer(name)
        t = l2n.make_text_layer(li(tl, td), name + "_t") if li(tl, td) is not None else None
        l2n.connect(lay[name])
        if t is not None:
            l2n.connect(lay[name], t)
    for vname, (vl, vd), lo, hi in VIAS:
        v = l2n.make_layer(li(vl, vd), vname) if li(vl, vd) is not None else l2n.make_layer(vname)
        l2n.connect(v)
        l2n.connect(lay[lo], v)
        l2n.connect(v, lay[hi])
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(a.top)
    net_geo = {}                       # name -> {layer: Region}
    for net in circ.each_net():
        names = [n for n in (net.name or "").split(",") if n]
        if not names:
            continue
        for n in names:
            g = net_geo.setdefault(n, {})
            for ln, lr in lay.items():
                r = l2n.shapes_of_net(net, lr, True)
                g[ln] = (g[ln] + r) if ln in g else r

    # --- LEF pin rects against the net geometry -------------------------------------------
    lef = json.load(open(a.lef_pins))
    res = {"gds_pins": {k: sorted(set(v)) for k, v in sorted(gds_pins.items())},
           "gds_nets": sorted(net_geo), "lef": {}}
    for pin, rects in sorted(lef.items()):
        out = []
        for layer, (x1, y1, x2, y2) in rects:
            box = db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu))
            if layer not in METALS:
                out.append({"layer": layer, "rect": [x1, y1, x2, y2], "error": "layer not checked"})
                continue
            shape = net_geo.get(pin, {}).get(layer, db.Region())
            miss = db.Region(box) - shape
            drawn_other = db.Region(box) & (region(*METALS[layer][:2]) - shape)
            out.append({"layer": layer, "rect": [x1, y1, x2, y2],
                        "uncovered_um2": round(miss.area() * dbu * dbu, 6),
                        "uncovered_bbox": [round(v * dbu, 4) for v in (miss.bbox().left, miss.bbox().bottom,
                                                                   miss.bbox().right, miss.bbox().top)]
                        if not miss.is_empty() else None,
                        "on_other_net_um2": round(drawn_other.area() * dbu * dbu, 6)})
        res["lef"][pin] = out
    json.dump(res, open(a.out, "w"), indent=1, sort_keys=True)


if __name__ == "__main__":
    main()
