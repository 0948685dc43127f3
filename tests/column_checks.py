"""The checks of one 64 x 1 column, imported by each tests/test_7x_column_*.py (one file a
column, so that pytest-xdist spreads the columns over the workers): rebuilt from source, DRC 0
(kit deck), LVS against the hand-written hierarchical CDL, extracted; a steady-state read at tt
and ss completes inside evaluate and an idle cycle keeps Q low; the same vectors through the
Verilog model agree at both corners; the LEF and Verilog regenerate equal to the committed ones
and the LEF's pins lie on the drawn shapes. The module that imports this sets CELL."""
import json

import pytest

from keeperbench import colbench as cb, drc, pincheck, views
from keeperbench.cells import get
from keeperbench.corners import corner
from keeperbench.flow import CellFlow


@pytest.fixture(scope="module")
def cell(request):
    return request.module.CELL


@pytest.fixture(scope="module")
def col(build_root, cell):
    f = CellFlow(cell, build=build_root)
    f.build()
    return f


def test_drc(col, cell):
    assert drc.run(col.gds, cell, col.dir / "drc") == {}      # no --mp: one KLayout is faster


def test_lvs(col):
    assert col.lvs()


@pytest.fixture(scope="module")
def bench(col, cell):
    return cb.load(col.extract(), cell, getattr(get(cell), "BENCH_EXTRA", None))


@pytest.fixture(scope="module")
def reads(bench, col):
    """tt and ss read benches, run as parallel ngspice processes."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as ex:
        fut = {cn: ex.submit(cb.run_read, bench, corner(cn), col.dir / f"sim_{cn}") for cn in ("tt", "ss")}
        return {cn: f.result() for cn, f in fut.items()}


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_read(reads, cn):
    r, v = reads[cn], corner(cn).vdd
    assert r["q_high_in_evaluate_v"] > 0.9 * v          # the read completes inside evaluate
    assert r["q_low_in_precharge_v"] < 0.1 * v
    assert r["idle_q_max_v"] < 0.1 * v                  # an idle cycle keeps Q1 low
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
def test_una_reaches_target(bench, col, cn):
    """The column (blocks, merge, drivers) attenuates noise of 0.3 VDD on all 128 inputs of a port
    at once: the users' margin, recomputed from the corner's supply."""
    c = corner(cn)
    assert cb.una_excess_at(bench, c, col.dir / f"una_{cn}", 0.3 * c.vdd) < 0


def test_views(reads, col, cell, build_root):
    """LEF and Verilog (its delay from this tt read, as the study's) equal the committed ones;
    the LEF's pins on the drawn shapes; the read vectors through the model agree at tt and ss."""
    (col.dir / "measure_tt.json").write_text(json.dumps({"cell": cell, "corner": "tt",
                                                         "netlist": col.pex.name, **reads["tt"]}))
    assert views.compare_committed(cell, build=build_root) == {"lef": True, "verilog": True}
    res = pincheck.check(cell, gds=col.gds, run_dir=col.dir / "pincheck")
    assert res.ok, res.problems
    model = build_root / cell / f"{cell}.v"
    for cn in ("tt", "ss"):
        assert cb.verilog_check(model, cell, reads[cn], corner(cn).vdd, col.dir / f"vec_{cn}") == [], cn
