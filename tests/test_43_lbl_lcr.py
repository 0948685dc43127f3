"""Leakage-current-replica (LCR) keeper local block (seed 001's table row; Lih et al.'s circuit):
rebuilt, DRC 0 (head slice, block), LVS, extraction, and the benches on the extracted block with
the EXTRACTED replica_bias mirror biasing its keepers: reads complete at tt and ss, the node is
held in evaluate with every select low at ff 125 C (through a phase and as a DC state: the
keeper's current is leakage-sized), UNA reaches 0.3 VDD (recomputed from each corner) at tt, ss
and ff, leakage counts the inputs; LEF and Verilog equal the committed ones and the same vectors
agree through ngspice and the model. Planted fault: port 1's keeper cut from the replica's bias
(the bias-gated keeper's gate contact removed) is caught by LVS and by the extracted netlist's
connectivity."""
import pytest

from keeperbench import ROOT, damage, lblbench as lb, lvs, magic, views
from keeperbench.cells import lbl_lcr as lcr
from keeperbench.corners import corner
from keeperbench.flow import CellFlow
from conftest import assert_recorded_figures, cell_target

CELL, HEAD, MIRROR = "lbl_lcr", "lbl_lcr_head", "replica_bias"


@pytest.fixture(scope="module")
def blk():
    return CellFlow(CELL)


def test_drc_head_slice():
    assert cell_target(HEAD, "drc.json")["counts"] == {}


def test_drc_block():
    assert cell_target(CELL, "drc.json")["counts"] == {}


def test_lvs():
    assert cell_target(CELL, "lvs.json")["match"]


@pytest.fixture(scope="module")
def rep_net():
    return cell_target(MIRROR, f"{MIRROR}.pex.spice")


@pytest.fixture(scope="module")
def bench(rep_net):
    b = lcr.bench_block(cell_target(CELL, f"{CELL}.pex.spice"), replica=rep_net)
    # the keepers' bias is the extracted mirror instance, not a source
    assert "Xrep " in b.extra["bias_src"] and b.extra["replica"] == str(rep_net)
    return b


def _held(h, v):
    return h["hold_out_max_v"] < 0.1 * v and h["hold_lbl_min_v"] > 0.8 * v


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_read(cn):
    c = corner(cn)
    v = c.vdd
    r = cell_target(CELL, f"read_{cn}.json")
    assert r["out_high_in_evaluate_v"] > 0.9 * v
    assert r["out_low_in_precharge_v"] < 0.1 * v
    assert 0 < r["read_delay_s"] < lb.TCLK / 2 - lb.TRS - lb.TR
    assert r["idle_lbl_min_v"] > 0.8 * v and r["idle_out_max_v"] < 0.1 * v
    assert r["energy_read_j"] > r["energy_idle_j"] > 0


def test_hold_ff_125():
    """Evaluate, every select low, every word storing 1 (worst leakage), ff 125 C: the node held
    through a phase and in DC (the replica keeper must match the leakage for ever)."""
    c = corner("ff")
    h = cell_target(CELL, "hold_ff.json")
    assert h["hold_temp_c"] == 125.0
    assert "hold_dc_lbl_v" in h
    assert _held(h, c.vdd), h


@pytest.mark.parametrize("cn", ["tt", "ss", "ff"])
def test_una_reaches_target(cn):
    u = cell_target(CELL, f"unacheck_{cn}.json")
    assert u["amplitude_v"] == pytest.approx(0.3 * corner(cn).vdd)    # recomputed from the corner's supply
    assert u["excess_v"] < 0


def test_leakage_counts_inputs():
    c = corner("ss")
    r = cell_target(CELL, "leak_ss.json")
    for st in ("pre", "eval"):
        assert r[f"leak_{st}_125_w"] > r[f"leak_{st}_25_w"] > 0
        assert r[f"leak_{st}_25_inputs_a"] > 0
    assert r["leak_eval_125_lbl_v"] > 0.8 * c.vdd and r["leak_eval_25_lbl_v"] > 0.8 * c.vdd


def test_views_and_vectors(blk, bench):
    """LEF and Verilog regenerate equal to the committed ones (block and head); the same
    vectors through ngspice (extracted block + mirror) and the Verilog model agree at tt, ss."""
    from keeperbench import vectors as vc
    assert cell_target(CELL, "views.json") == {"lef": True, "verilog": True}
    assert cell_target(HEAD, "views.json") == {"lef": True}
    model = ROOT / "verilog" / f"{CELL}.v"
    init, cyc = vc.checkerboard_vectors()          # every word, both ports, both values
    v_out = vc.verilog_outputs(model, CELL, blk.dir / "vec_v", cyc, extra_inputs=("BIAS",), init=init)
    for cn in ("tt", "ss"):
        s_out = vc.spice_outputs(bench, corner(cn), blk.dir / f"vec_{cn}", cyc, init=init)
        assert vc.compare(s_out, v_out) == [], cn


def _bias_gated(netlist):
    """Extracted devices whose gate is on BIAS (one bias-gated keeper per port when intact)."""
    return [ln for ln in netlist.read_text().splitlines()
            if ln[:1] in "Xx" and len(ln.split()) > 5 and ln.split()[2] == "BIAS"]


def test_planted_fault_bias_cut_from_keeper(blk, bench, build_root):
    """Port 1's bias-gated keeper loses its gate contact (the pad's Metal1 still runs to the
    BIAS Via1; the poly under it is no longer tied): LVS fails, and the extracted netlist has
    one keeper on BIAS instead of two. (Electrically the floating gate drifts to a level that
    still holds the node within tens of mV of the intact keeper at ff 125 C: no bench margin
    tells them apart reliably, so the checks are LVS and the extracted connectivity.)"""
    assert len(_bias_gated(cell_target(CELL, f"{CELL}.pex.spice"))) == 2
    good = blk.layout()
    g = good.geometry
    bad = damage.remove_contact(good, "pc", good.width - g["xkbp"], g["y_k"], suffix="nobias")
    out = build_root / bad.name
    gds = magic.draw(bad, out)
    cdl = out / f"{bad.name}.cdl"
    cdl.write_text((ROOT / "cdl" / f"{CELL}.cdl").read_text().replace(f"SUBCKT {CELL} ", f"SUBCKT {bad.name} ")
                   .replace(".INCLUDE bitcell.cdl", f".INCLUDE {ROOT / 'cdl' / 'bitcell.cdl'}"))
    assert not lvs.run(gds, cdl, bad.name, out / "lvs").match
    net = magic.extract(gds, bad.name, out / f"{bad.name}.pex.spice")
    assert len(_bias_gated(net)) == 1


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_recorded_figures(cn):
    assert_recorded_figures(CELL, cn)
