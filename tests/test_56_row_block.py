"""Routed block of the row cells (issues 5 and 17): every one of our row cells beside kit cells,
placed and routed by OpenROAD-flow-scripts on the kit's rows; the merged GDS passes the kit's DRC
(--no_density, --mp) and LVS (deep, against write_cdl -include_fillers with the kit CDL and our
hand CDL); OpenSTA times it at tt and ss with the kit's and our Liberty.

The build is a flow target (build/row_block/build.json), made once by `make checks` beside the
other steps. Everything goes to build/row_block/.
"""
from __future__ import annotations

from conftest import target

from keeperbench.cells.rowcell import ROW_CELLS


def test_row_block_routed_drc_and_lvs():
    b = target("build/row_block/build.json")

    # every instance of row_block.v routed as written, every row cell among them, beside kit cells
    assert b["instances_as_written"] is True
    assert b["row_cells_used"] == sorted(ROW_CELLS)
    kit_logic = [m for m in b["area"]["instances"].values() if m.startswith("sg13g2_")]
    assert kit_logic, b["area"]["instances"]
    assert b["area"]["physical_cells"], "no kit fillers/decaps abut our cells"

    # kit KLayout DRC (no density) and LVS of the merged GDS
    assert b["drc_errors"] == 0, b["drc"]
    assert b["lvs_match"] is True

    # timed with OpenSTA at tt and ss: kit and our Liberty of the corner, the 2 ns cycle met
    for cn in ("tt", "ss"):
        t = b["timing"][cn]
        assert 0 < t["arrival_ns"] < 2.0 and t["worst_slack_ns"] >= 0, (cn, t)
    assert b["timing"]["ss"]["arrival_ns"] > b["timing"]["tt"]["arrival_ns"]

    cw, ch = b["area"]["core_um"]
    assert cw >= 100 and ch >= 100
    assert 0 < b["area"]["row_cell_area_um2"] < b["area"]["cell_area_um2"] < b["area"]["core_area_um2"]
