"""Current-comparison-domino local blocks, lbl_ccd and its controlled-keeper version lbl_ckccd
(the lbl_ccd head with the reference's gate on LBL), each: rebuilt, DRC 0 (head slice and block), LVS,
extraction, and the benches on the extracted netlist at tt and ss with bounds a broken cell
cannot meet. Current mode: the output must reach the stated swing (OUT >= 0.9 VDD in evaluate,
<= 0.1 VDD in precharge) at tt and ss, and the steady current drawn while a select is high is
measured and must be inside the energy per read. The planted fault (the reference's only drain
contact on the comparison node removed) is caught by LVS and by the read bench."""
import pytest

from keeperbench import ROOT, damage, lblbench as lb, lvs, magic
from keeperbench.cells import get
from keeperbench.corners import corner
from keeperbench.errors import FlowError
from keeperbench.flow import CellFlow
from conftest import assert_recorded_figures, cell_target

CELLS = ["lbl_ccd", "lbl_ckccd"]
SWING_HI, SWING_LO = 0.9, 0.1          # the stated swing, fractions of the corner's VDD


@pytest.fixture(scope="module", params=CELLS)
def CELL(request):
    return request.param


@pytest.fixture(scope="module")
def cellmod(CELL):
    return get(CELL)


@pytest.fixture(scope="module")
def blk(CELL):
    return CellFlow(CELL)


def test_drc_head_slice(CELL):
    assert cell_target(f"{CELL}_head", "drc.json")["counts"] == {}


def test_drc_block(CELL):
    assert cell_target(CELL, "drc.json")["counts"] == {}


def test_lvs(CELL):
    assert cell_target(CELL, "lvs.json")["match"]


@pytest.fixture(scope="module")
def bench(CELL, cellmod):
    return cellmod.bench_block(cell_target(CELL, f"{CELL}.pex.spice"))


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_read_swing_static_and_hold(bench, blk, CELL, cn):
    c = corner(cn)
    v = c.vdd
    r = cell_target(CELL, f"read_{cn}.json")        # the read bench and an evaluate hold at 125 C
    # a read fires the comparison within the evaluate phase, at full swing; precharge resets it
    assert r["out_high_in_evaluate_v"] >= SWING_HI * v
    assert r["out_low_in_precharge_v"] <= SWING_LO * v
    assert 0 < r["read_delay_s"] < lb.TCLK / 2 - lb.TRS - lb.TR
    # an idle cycle keeps the bit line up and the output low
    assert r["idle_lbl_min_v"] > 0.8 * v and r["idle_out_max_v"] <= SWING_LO * v
    assert r["energy_read_j"] > r["energy_idle_j"] > 0
    # current mode: a held select draws a steady current (orders above the held state's), the
    # output stays at full swing on it, and the energy per read contains it over the select
    s = lb.run_static(bench, c, blk.dir / f"t_{cn}")
    assert s["static_read_out_v"] >= SWING_HI * v
    assert s["static_read_supply_a"] > 100 * s["static_before_select_supply_a"] > 0
    t_sel = lb.TCLK / 2 - 2 * lb.TRS - 2 * lb.TR     # the select fully high
    assert r["energy_read_supply_j"] > s["static_read_power_w"] * t_sel
    assert r["hold_temp_c"] == 125.0
    assert r["hold_out_max_v"] <= SWING_LO * v and r["hold_lbl_min_v"] > 0.8 * v


def test_hold_ff_125(CELL):
    """Evaluate hold with every input low at the leakiest corner."""
    c = corner("ff")
    h = cell_target(CELL, "hold_ff.json")
    assert h["hold_temp_c"] == 125.0
    assert h["hold_out_max_v"] <= SWING_LO * c.vdd and h["hold_lbl_min_v"] > 0.8 * c.vdd


@pytest.mark.parametrize("cn", ["tt", "ss", "ff"])
def test_una_reaches_target(CELL, cn):
    u = cell_target(CELL, f"unacheck_{cn}.json")
    assert u["amplitude_v"] == pytest.approx(0.3 * corner(cn).vdd)    # recomputed from the corner's supply
    assert u["excess_v"] < 0


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_recorded_figures(CELL, cn):
    assert_recorded_figures(CELL, cn)


def test_leakage_counts_inputs(CELL):
    v = corner("tt").vdd
    r = cell_target(CELL, "leak_tt.json")
    for st in ("pre", "eval"):
        assert r[f"leak_{st}_125_w"] > r[f"leak_{st}_25_w"] > 0
        assert r[f"leak_{st}_25_inputs_a"] > 0
        # the held state is the standby state: the comparison is not fired, the output is low
        for t in ("25", "125"):
            assert r[f"leak_{st}_{t}_out_v"] <= SWING_LO * v
    # precharge holds the bit line at VDD; in evaluate hold only the diode does, so LBL settles
    # a diode drop at the network's leakage below VDD: the hold criterion (keeperbench.sizing)
    assert r["leak_pre_25_lbl_v"] > 0.99 * v
    assert r["leak_eval_25_lbl_v"] > 0.8 * v and r["leak_eval_125_lbl_v"] > 0.8 * v


def _reference_drain_contact(cell, CELL):
    """The ndc of port 1's reference on DYN1: in the head's top NMOS row, right half, the contact
    nearer the slice centre (port 1's half is port 0's mirror image: [DYN] REF [VSS])."""
    head_h = CellFlow(f"{CELL}_head").layout().height
    ndc = [r for l, r in cell.shapes if l == "ndc" and r.y2 < head_h and r.x1 > cell.width / 2]
    top = max(r.y1 for r in ndc)
    row2 = sorted((r for r in ndc if abs(r.y1 - top) < 1e-6), key=lambda r: r.cx)
    assert len(row2) == 2, row2
    return row2[0]


def test_planted_fault_reference_drain_contact(blk, build_root, CELL, cellmod):
    good = blk.layout()
    r = _reference_drain_contact(good, CELL)
    bad = damage.remove_contact(good, "ndc", r.cx, r.cy, suffix="norefcont")
    out = build_root / bad.name
    g = magic.draw(bad, out)
    cdl = out / f"{bad.name}.cdl"
    cdl.write_text((ROOT / "cdl" / f"{CELL}.cdl").read_text().replace(f"SUBCKT {CELL} ", f"SUBCKT {bad.name} ")
                   .replace(".INCLUDE bitcell.cdl", f".INCLUDE {ROOT / 'cdl' / 'bitcell.cdl'}"))
    assert not lvs.run(g, cdl, bad.name, out / "lvs").match
    net = magic.extract(g, bad.name, out / f"{bad.name}.pex.spice")
    b = lb.load(net, bad.name, probes=cellmod.PROBES)
    c = corner("tt")
    # nothing pulls DYN1 back after a read: the output stays up through precharge (or never
    # completes the three read cycles the bench measures)
    try:
        rr = lb.run_read(b, c, out / "sim")
    except FlowError:
        return
    assert rr["out_low_in_precharge_v"] > SWING_LO * c.vdd


def test_views_and_vectors(blk, bench, CELL):
    """LEF and Verilog regenerate equal to the committed ones; the same vectors through ngspice
    (extracted) and the Verilog model agree at tt and ss, SPICE levels read at the stated swing."""
    from keeperbench import vectors as vc
    same = cell_target(CELL, "views.json")
    assert same == {"lef": True, "verilog": True}, same
    model = ROOT / "verilog" / f"{CELL}.v"
    init, cyc = vc.checkerboard_vectors()          # every word, both ports, both values
    v_out = vc.verilog_outputs(model, CELL, blk.dir / "vec_v", cyc, init=init)
    for cn in ("tt", "ss"):
        s_out = vc.spice_outputs(bench, corner(cn), blk.dir / f"vec_{cn}", cyc, init=init)
        assert vc.compare(s_out, v_out) == [], cn
