"""Bit cell: rebuilt from source, DRC (cell and mirrored 4x4 array), LVS, extraction, benches
at tt and ss on the extracted netlist; damaged copies are caught."""
import pytest

from keeperbench import ROOT, damage, drc, lvs, magic
from keeperbench.corners import corner
from keeperbench.flow import CellFlow
from conftest import cell_target


@pytest.fixture(scope="module")
def bc():
    return CellFlow("bitcell")


def test_drc_cell():
    assert cell_target("bitcell", "drc.json")["counts"] == {}


def test_drc_mirrored_array():
    f = CellFlow("bitcell_array")
    assert f.layout().width >= 4 * CellFlow("bitcell").layout().width
    assert cell_target("bitcell_array", "drc.json")["counts"] == {}


def test_lvs():
    assert cell_target("bitcell", "lvs.json")["match"]


def test_area_reported(bc):
    a = bc.layout().area
    assert 0 < a < 20.0


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_benches_extracted(cn):
    m = cell_target("bitcell", f"measure_{cn}.json")
    assert m["netlist"] == "bitcell.pex.spice"
    v = corner(cn).vdd
    # writes complete within the 1 ns word-line pulse and leave full levels
    assert 0 < m["write1_s"] < 1e-9 and 0 < m["write0_s"] < 1e-9
    assert m["q_after_write1_hold_v"] > 0.9 * v
    assert m["q_after_write0_hold_v"] < 0.1 * v
    # reads through both ports do not disturb the cell
    assert m["q_min_during_reads_of_1_v"] > 0.9 * v
    assert m["q_max_during_reads_of_0_v"] < 0.1 * v
    # an on port sinks far more than an off port
    for p in (0, 1):
        assert m[f"read_current_port{p}_a"] > 100 * m[f"read_off_current_port{p}_a"]
    assert m["snm_hold_v"] > 0.2 * v and m["snm_read_v"] > 0.2 * v


def test_verilog_committed_equals_regenerated():
    """The committed model carries the tt write delays of the cell's tt measurement."""
    assert cell_target("bitcell", "views.json") == {"lef": True, "verilog": True}


def _storage_contact(bc):
    """The only contact of P1's drain on Q (PMOS band, over the Q Metal1)."""
    c = bc.layout()
    q = next(r for n, l, r in c.labels if n == "Q")
    pdc = [r for l, r in c.shapes if l == "pdc" and r.x1 <= q.cx <= r.x2]
    assert len(pdc) == 1
    return c, pdc[0]


def test_damaged_storage_contact_fails_lvs(bc, build_root):
    c, r = _storage_contact(bc)
    bad = damage.remove_contact(c, "pdc", r.cx, r.cy)
    out = build_root / bad.name
    g = magic.draw(bad, out)
    cdl = out / f"{bad.name}.cdl"
    cdl.write_text((ROOT / "cdl" / "bitcell.cdl").read_text().replace("bitcell", bad.name))
    assert not lvs.run(g, cdl, bad.name, out / "lvs").match


def test_damaged_m1_spacing_fails_drc(bc, build_root):
    c = bc.layout()
    q = next(r for n, l, r in c.labels if n == "Q")
    bad = damage.m1_spacing_cut(c, q.cx, q.cy)
    out = build_root / bad.name
    g = magic.draw(bad, out)
    counts = drc.run(g, bad.name, out / "drc")
    assert counts.get("M1.b", 0) >= 1


def test_damaged_cell_in_the_drc_group_is_caught_alone(bc, build_root):
    """The small cells' DRC runs as one group (keeperbench.drc.run_group): a damaged copy placed
    among good cells gets its errors, and the good cells none."""
    c = bc.layout()
    q = next(r for n, l, r in c.labels if n == "Q")
    bad = damage.m1_spacing_cut(c, q.cx, q.cy)
    g = magic.draw(bad, build_root / f"grp_{bad.name}")
    res = drc.run_group([("bitcell", cell_target("bitcell", "bitcell.gds")), (bad.name, g),
                         ("bitcell_array", cell_target("bitcell_array", "bitcell_array.gds"))],
                        build_root / "drc_group")
    assert res[bad.name].get("M1.b", 0) >= 1
    assert not res["bitcell"] and not res["bitcell_array"] and "?" not in res
