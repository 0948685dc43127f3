"""The checks of one 64 x 1 column, imported by each tests/test_7x_column_*.py (one file a
column, so that pytest-xdist spreads the columns over the workers): rebuilt from source, DRC 0
(kit deck), LVS against the hand-written hierarchical CDL, extracted; a steady-state read at tt
and ss completes inside evaluate and an idle cycle keeps Q low; UNA reaches 0.3 VDD at tt, ss and
ff; the same vectors through the Verilog model agree at both corners; the LEF and Verilog
regenerate equal to the committed ones and the LEF's pins lie on the drawn shapes. Each figure is
a flow target (mk/flow.mk) that `make checks` made once. The module that imports this sets CELL."""
import pytest
from conftest import ROOT, assert_recorded_figures, cell_target

from keeperbench import colbench as cb, pincheck
from keeperbench.cells import get
from keeperbench.corners import corner
from keeperbench.flow import CellFlow


@pytest.fixture(scope="module")
def cell(request):
    return request.module.CELL


@pytest.fixture(scope="module")
def col(cell):
    return CellFlow(cell)


def test_drc(cell):
    assert cell_target(cell, "drc.json")["counts"] == {}       # kit deck, --no_density, no --mp


def test_lvs(cell):
    assert cell_target(cell, "lvs.json")["match"]


@pytest.fixture(scope="module")
def reads(cell):
    return {cn: cell_target(cell, f"read_{cn}.json") for cn in ("tt", "ss")}


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_read(reads, cn):
    r, v = reads[cn], corner(cn).vdd
    assert r["q_high_in_evaluate_v"] > 0.9 * v          # the read completes inside evaluate
    assert r["q_low_in_precharge_v"] < 0.1 * v
    assert r["idle_q_max_v"] < 0.1 * v                  # an idle cycle keeps Q1 low
    assert r["port0_q_low_in_precharge_v"] < 0.1 * v    # port 0 (another block) reads too
    assert r["port0_q_high_in_evaluate_v"] > 0.9 * v and 0 < r["port0_read_delay_s"] < cb.TCLK / 2
    assert 0 < r["clk_to_q_s"] < cb.TCLK / 2
    assert r["energy_read_j"] > r["energy_idle_j"] > 0


def test_core_area_budget(col, cell, unmet):
    """The speed sizing's area budget: the core (without the read-select drivers) within 15 % of
    column_footless's core as first drawn."""
    from keeperbench.cells import column
    lay = col.layout()
    core = lay.height * (lay.width - 2 * get(cell).driver_width(col.rules))
    with unmet(f"{cell}.core_area"):
        assert core <= 1.15 * column.REF_CORE_AREA, f"core {core:.1f} um2"


@pytest.mark.parametrize("cn", ["tt", "ss", "ff"])
def test_una_reaches_target(cell, cn):
    """The column (blocks, merge, drivers) attenuates noise of 0.3 VDD on all 128 inputs of a port
    at once: the users' margin, recomputed from the corner's supply."""
    u = cell_target(cell, f"unacheck_{cn}.json")
    assert u["amplitude_v"] == pytest.approx(0.3 * corner(cn).vdd)
    assert u["excess_v"] < 0


def test_views(reads, col, cell):
    """LEF and Verilog (its delay from the tt read) equal the committed ones; the LEF's pins on
    the drawn shapes; the read vectors through the model agree at tt and ss."""
    assert cell_target(cell, "views.json") == {"lef": True, "verilog": True}
    res = pincheck.check(cell, gds=cell_target(cell, f"{cell}.gds"), lef=ROOT / "lef" / f"{cell}.lef",
                         run_dir=col.dir / "pincheck")
    assert res.ok, res.problems
    model = ROOT / "verilog" / f"{cell}.v"
    for cn in ("tt", "ss"):
        assert cb.verilog_check(model, cell, reads[cn], corner(cn).vdd, col.dir / f"vec_{cn}") == [], cn


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_recorded_figures(cell, cn):
    assert_recorded_figures(cell, cn)
