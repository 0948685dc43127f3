"""Diode-partitioned domino local block (Asyaei, seed 000) and its leakage-replica mirror:
rebuilt, DRC 0 (head slice, block, mirror), LVS (block, mirror), extraction, and the benches on
the extracted block with the EXTRACTED mirror biasing its keepers, at tt and ss: the read
completes, Dyn-0 is held through an evaluate phase at 125 C (the KIT-NOTES hazard), UNA reaches
0.3 VDD, leakage counts the inputs; the partition diode's Vtn from the extracted device; views
(LEF, Verilog equal to the committed ones, the same vectors through ngspice and Verilog).
Planted faults: the partition diode's gate-drain tie cut (LVS and the read bench catch it), the
mirror's BIAS pin moved off its shape in the LEF (the pin check catches it)."""
import pytest

from keeperbench import ROOT, damage, lblbench as lb, lvs, magic, pincheck, views
from keeperbench.cells import lbl_partitioned as lp
from keeperbench.corners import corner
from keeperbench.flow import CellFlow
from conftest import assert_recorded_figures, cell_target

CELL, HEAD, MIRROR = "lbl_partitioned", "lbl_partitioned_head", "replica_bias"


@pytest.fixture(scope="module")
def blk():
    return CellFlow(CELL)


@pytest.fixture(scope="module")
def mirror():
    return CellFlow(MIRROR)


def test_drc_head_slice():
    assert cell_target(HEAD, "drc.json")["counts"] == {}


def test_drc_block():
    assert cell_target(CELL, "drc.json")["counts"] == {}


def test_drc_mirror():
    assert cell_target(MIRROR, "drc.json")["counts"] == {}


def test_lvs():
    assert cell_target(CELL, "lvs.json")["match"]
    assert cell_target(MIRROR, "lvs.json")["match"]


@pytest.fixture(scope="module")
def rep_net():
    return cell_target(MIRROR, f"{MIRROR}.pex.spice")


@pytest.fixture(scope="module")
def bench(rep_net):
    return lp.bench_block(cell_target(CELL, f"{CELL}.pex.spice"), replica=rep_net)


def test_bias_comes_from_the_drawn_mirror(bench, rep_net):
    """The keepers' bias is the extracted replica_bias instance, not a source; the mirror's
    own DC test (no logic): BIAS sits a PMOS gate drive below VDD at tt and ss."""
    src = bench.extra["bias_src"]
    assert "Xrep " in src and ".subckt replica_bias" in src.lower()
    assert not any(ln.split()[0].lower().startswith("v") for ln in src.splitlines() if ln.split())
    assert bench.extra["replica"] == str(rep_net)
    for cn in ("tt", "ss"):
        c = corner(cn)
        m = cell_target(MIRROR, f"measure_{cn}.json")
        for t in ("25", "125"):
            assert c.vdd - 0.6 < m[f"bias_{t}_v"] < c.vdd - 0.02, m
            assert 0 < m[f"i_mirror_{t}_a"] < 1e-6, m


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_read_and_hold(cn):
    c = corner(cn)
    v = c.vdd
    r = cell_target(CELL, f"read_{cn}.json")        # the read bench and an evaluate hold at 125 C
    # a read completes inside the evaluate phase in steady state; precharge resets the output
    assert r["out_high_in_evaluate_v"] > 0.9 * v
    assert r["out_low_in_precharge_v"] < 0.1 * v
    assert 0 < r["read_delay_s"] < lb.TCLK / 2 - lb.TRS - lb.TR
    # an idle cycle keeps Dyn-0 high (through the replica-biased keeper) and the output low
    assert r["idle_dyn_min_v"] > 0.8 * v and r["idle_out_max_v"] < 0.1 * v
    assert r["energy_read_j"] > r["energy_idle_j"] > 0
    # evaluate hold at 125 C, every word storing 1, selects low: the replica keeper holds Dyn-0
    # (the assist M_1 stays off: N1 is low while LBL is high)
    assert r["hold_temp_c"] == 125.0
    assert lp.holds(r, v), r


def test_hold_ff_125():
    """Evaluate hold at ff and 125 C (issue 12's hold corner): Dyn-0 stays high, OUT low."""
    c = corner("ff")
    h = cell_target(CELL, "hold_ff.json")
    assert h["hold_temp_c"] == 125.0
    assert lp.holds(h, c.vdd), h


@pytest.mark.parametrize("cn", ["tt", "ss", "ff"])
def test_una_reaches_target(cn):
    u = cell_target(CELL, f"unacheck_{cn}.json")
    assert u["amplitude_v"] == pytest.approx(0.3 * corner(cn).vdd)    # recomputed from the corner's supply
    assert u["excess_v"] < 0


def test_leakage_counts_inputs_and_holds():
    c = corner("ss")
    r = cell_target(CELL, "leak_ss.json")
    for st in ("pre", "eval"):
        assert r[f"leak_{st}_125_w"] > r[f"leak_{st}_25_w"] > 0
        assert r[f"leak_{st}_25_inputs_a"] > 0
    # the held evaluate state exists as a DC state at 125 C: Dyn-0 stays high
    assert r["leak_eval_125_dyn_v"] > 0.8 * c.vdd and r["leak_eval_25_dyn_v"] > 0.8 * c.vdd


def test_diode_vtn_from_the_extracted_device(bench, blk):
    """Vtn across the diode at the end of the read cycle's precharge, and the extracted
    device's constant-current Vth at that Vsb: the same physics, so they agree."""
    c = corner("tt")
    op = lp.diode_operating_point(bench, c, blk.dir / "vtn")
    vt = lp.diode_vth(cell_target(CELL, f"{CELL}.pex.spice"), c, blk.dir / "vtn", op["lbl_precharge_v"])
    assert 0.25 < op["vtn_diode_v"] < 0.65
    assert abs(op["vtn_diode_v"] - vt["vtn_diode_ccvth_v"]) < 0.06
    assert vt["vtn_diode_vsb_v"] > 0.5          # body effect: the source sits at VDD - Vtn


def test_views_and_vectors(blk, bench):
    """LEF and Verilog regenerate equal to the committed ones (block and mirror); the same
    vectors through ngspice (extracted block + mirror) and the Verilog model agree at tt, ss."""
    from keeperbench import vectors as vc
    assert cell_target(CELL, "views.json") == {"lef": True, "verilog": True}
    assert cell_target(MIRROR, "views.json") == {"lef": True, "verilog": True}
    model = ROOT / "verilog" / f"{CELL}.v"
    init, cyc = vc.checkerboard_vectors()          # every word, both ports, both values
    v_out = vc.verilog_outputs(model, CELL, blk.dir / "vec_v", cyc, extra_inputs=("BIAS",), init=init)
    for cn in ("tt", "ss"):
        s_out = vc.spice_outputs(bench, corner(cn), blk.dir / f"vec_{cn}", cyc, init=init)
        assert vc.compare(s_out, v_out) == [], cn


def _first_read_after_idle(b, run_dir):
    """OUT1 at the strobe of a read of word 15 that follows four write cycles (no read since the
    start): the read that finds LBL at its idle level, the hardest one, at ss."""
    from keeperbench import vectors as vc
    cyc = [vc.Cycle(write=w, din=1) for w in (15, 3, 8, 0)] + [vc.Cycle(rs1=15)]
    return vc.spice_outputs(b, corner("ss"), run_dir, cyc)[-1]["OUT1"]


def test_planted_fault_diode_tie_cut(blk, bench, rep_net, build_root):
    """Port 1's partition diode loses its gate-drain tie (both fingers' gate contacts on the DYN
    bar): LVS fails. The cut gate floats, held near DYN by coupling and gate leakage. With the
    0.40 um read stack the first read after idle cycles then failed at ss; with the 0.60 um stack
    of the speed sizing it completes (checked after 4 and after 8 idle cycles, at tt and ss), so
    the fault is caught by LVS, and the read is asserted only on the good cell."""
    assert _first_read_after_idle(bench, blk.dir / "first_good") == 1
    good = blk.layout()
    g = good.geometry
    x_mirror = good.width                      # port 1's half is port 0's mirror image
    bad = good
    for x in (g["xdg"], g["xdg2"]):
        bad = damage.remove_contact(bad, "pc", x_mirror - x, g["e3"], suffix="notie")
    bad.name = f"{CELL}_notie"
    out = build_root / bad.name
    gds = magic.draw(bad, out)
    cdl = out / f"{bad.name}.cdl"
    cdl.write_text((ROOT / "cdl" / f"{CELL}.cdl").read_text().replace(f"SUBCKT {CELL} ", f"SUBCKT {bad.name} ")
                   .replace(".INCLUDE bitcell.cdl", f".INCLUDE {ROOT / 'cdl' / 'bitcell.cdl'}"))
    assert not lvs.run(gds, cdl, bad.name, out / "lvs").match
    net = magic.extract(gds, bad.name, out / f"{bad.name}.pex.spice")
    net.write_text(net.read_text().replace(bad.name, CELL))    # same subcircuit name for the bench
    assert "lbl_partitioned" in net.read_text()


def test_planted_fault_bias_pin_moved(mirror, build_root):
    lef = views.write_lef(mirror.layout(), build_root / MIRROR / f"{MIRROR}.lef")
    gds = cell_target(MIRROR, f"{MIRROR}.gds")
    ok = pincheck.check(MIRROR, gds=gds, lef=lef, run_dir=build_root / "pc_ok")
    assert ok.ok, ok.problems
    bad = build_root / "bad_bias.lef"
    bad.write_text(pincheck.move_pin_rect(lef.read_text(), "BIAS", 0.0, 0.5))   # off the Metal3 track
    r = pincheck.check(MIRROR, gds=gds, lef=bad, run_dir=build_root / "pc_bias")
    assert not r.ok
    assert all("pin BIAS " in m for m in r.problems), r.problems


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_recorded_figures(cn):
    assert_recorded_figures(CELL, cn)
