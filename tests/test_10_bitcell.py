"""Bit cell: rebuilt from source, DRC (cell and mirrored 4x4 array), LVS, extraction, benches
at tt and ss on the extracted netlist; damaged copies are caught."""
import pytest

from keeperbench import ROOT, damage, drc, lvs, magic
from keeperbench.corners import corner
from keeperbench.flow import CellFlow


@pytest.fixture(scope="module")
def bc(build_root):
    f = CellFlow("bitcell", build=build_root)
    f.build()
    return f


def test_drc_cell(bc):
    assert bc.drc() == {}


def test_drc_mirrored_array(build_root):
    f = CellFlow("bitcell_array", build=build_root)
    f.build()
    assert f.layout().width >= 4 * CellFlow("bitcell").layout().width
    assert f.drc() == {}


def test_lvs(bc):
    assert bc.lvs()


def test_area_reported(bc):
    a = bc.layout().area
    assert 0 < a < 20.0


@pytest.fixture(scope="module")
def extracted(bc):
    return bc.extract()


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_benches_extracted(bc, extracted, cn):
    m = bc.measure(cn)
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


def test_verilog_committed_equals_regenerated(bc, extracted, build_root):
    """The committed model carries the tt write delays of this module's own tt measurement."""
    from keeperbench import ROOT, views
    if not views.load_measure("bitcell", build=build_root):
        bc.measure("tt")
    assert views.verilog_text("bitcell", build=build_root) == (ROOT / "verilog" / "bitcell.v").read_text()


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
