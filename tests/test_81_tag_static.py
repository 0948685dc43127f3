"""Static reference tag comparator (issue 14): Yosys onto the kit's xor2/xnor2 with
nand4/nor4/or4 only, proven equal to the RTL, placed and routed by OpenROAD-flow-scripts, the
kit's DRC (--no_density) and LVS of the merged GDS, OpenRCX parasitics over the kit's cell
netlists (keeperbench.static_tag). On that netlist at tt and ss: the one-bit-mismatch compare,
the vectors against the Verilog model (committed, regenerated equal), UNA with noise on every
tag bit against 0.3 VDD at tt, ss and ff, leakage with MATCH high and low.
One build for the file (about 3-4 min of it on 2 cores); everything lands in build/static_tag/.
"""
from __future__ import annotations

import pytest

from keeperbench import static_tag
from keeperbench import tagbench as tb
from keeperbench.corners import corner

pytestmark = pytest.mark.xdist_group("static_tag")


@pytest.fixture(scope="module")
def built():
    return static_tag.build()


def test_build_signoff(built):
    for counts in (built["synth_cells"], built["routed_cells"]):
        assert set(counts) <= set(static_tag.ALLOWED)
        assert counts.get("sg13g2_xor2_1", 0) + counts.get("sg13g2_xnor2_1", 0) > 0
    assert built["equivalence_synth"] and built["equivalence_routed"]
    assert built["drc_errors"] == 0
    assert built["lvs_match"] is True
    a = built["area"]
    assert 0 < a["cell_area_um2"] < a["core_area_um2"]


@pytest.fixture(scope="module")
def comp(built):
    return static_tag.comparator()


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_compare_and_vectors(built, comp, cn):
    c = corner(cn)
    v = c.vdd
    r = static_tag.measure(cn, una=False)
    assert r["match_end_match_v"] > 0.9 * v and r["match_end_mismatch_v"] < 0.1 * v
    # the slower of the two one-bit cases (the last bit making or removing the only mismatch)
    assert r["compare_delay_s"] == max(r["compare_delay_fall_s"], r["compare_delay_rise_s"])
    assert 0 < r["compare_delay_s"] < tb.TCLK / 2 - tb.TRS - tb.TLAST - tb.TR
    assert r["energy_mismatch_j"] > r["energy_match_j"] > 0
    for st in ("match", "mismatch"):
        assert r[f"leak_{st}_125_w"] > r[f"leak_{st}_25_w"] > 0
        assert r[f"leak_{st}_25_inputs_a"] > 0
    assert r["leak_match_25_match_v"] > 0.9 * v and r["leak_mismatch_25_match_v"] < 0.1 * v
    tags, stored = tb.default_vectors(static_tag.BITS, idle=False)
    want = tb.expected(tags, stored)
    run = static_tag.out_dir() / f"vec_{cn}"
    assert tb.spice_vectors(comp, c, run, tags, stored) == want
    if cn == "tt":           # the model's delays come from this measurement
        vw = static_tag.views()
        assert vw["equal"], "verilog/static_tag.v differs from the regenerated model"
        assert tb.verilog_vectors(vw["verilog"], static_tag.CELL, comp, run, tags, stored) == want


@pytest.mark.parametrize("cn", ["tt", "ss", "ff"])
def test_una_reaches_target(comp, cn):
    c = corner(cn)
    target = 0.3 * c.vdd
    assert tb.una_excess_at(comp, c, static_tag.out_dir() / f"u_{cn}", target) < 0
