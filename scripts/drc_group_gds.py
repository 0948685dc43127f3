"""KLayout side of keeperbench.drc.run_group: many small cells in one GDS for one DRC run.

Run with the Python that has the klayout module ($PYTHON_EXE):
    python3 drc_group_gds.py --cell A.gds:A [--cell B.gds:B ...] --gap 20 --out group.gds --map map.json

Each cell keeps its hierarchy and is placed as an instance on its own site, GAP um clear of every
other cell on all sides: farther than any rule of the deck reaches, so no shape of one cell can
interact with another's. The kit's deck runs in deep (hierarchical) mode, so a marker comes back
in the cell where it lies (a cell of ours, or one of its subcells); the map gives, per cell of
ours, the names of the cells in its tree (a subcell read from two GDS files is two cells here)
and its site (its bounding box in the top cell, grown by half the gap), for markers that land in
the top cell."""
import argparse
import json

import klayout.db as db

TOP = "drc_group"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", action="append", required=True, help="GDS:TOPCELL")
    ap.add_argument("--gap", type=float, default=20.0)
    ap.add_argument("--out", required=True)
    ap.add_argument("--map", required=True)
    a = ap.parse_args()
    out = db.Layout()
    out.dbu = 0.001
    top = out.create_cell(TOP)
    gap = int(round(a.gap / out.dbu))
    x = 0
    sites, members = {}, {}
    for spec in a.cell:
        path, name = spec.rsplit(":", 1)
        src = db.Layout()
        src.read(path)
        if abs(src.dbu - out.dbu) > 1e-12:
            raise SystemExit(f"{path}: dbu {src.dbu} is not {out.dbu}")
        c = src.cell(name)
        if c is None:
            raise SystemExit(f"{path}: no cell {name}")
        bb = c.bbox()
        dst = out.create_cell(name)
        dst.copy_tree(c)
        if dst.name != name:
            raise SystemExit(f"{path}: cell {name} read twice")
        t = db.Trans(x - bb.left, -bb.bottom)
        top.insert(db.CellInstArray(dst.cell_index(), t))
        placed = bb.transformed(t)
        half = gap // 2
        sites[name] = [(placed.left - half) * out.dbu, (placed.bottom - half) * out.dbu,
                       (placed.right + half) * out.dbu, (placed.top + half) * out.dbu]
        members[name] = [name] + sorted(out.cell(i).name for i in dst.called_cells())
        x += bb.width() + gap
    out.write(a.out)
    with open(a.map, "w") as fh:
        json.dump({"top": TOP, "gap_um": a.gap, "sites": sites, "members": members}, fh, indent=1)


if __name__ == "__main__":
    main()
