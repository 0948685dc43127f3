"""Diode-footer domino local block (lbl_footer) and its read-ground bit cell (bitcell_rg):
rebuilt, DRC 0 (bit cell, mirrored 4x4 array, head slice, block), LVS, extraction, and the
benches on the extracted netlist at tt and ss: the read completes in steady state with the foot
node back near ground at every evaluate; UNA >= 0.3 VDD at tt/ss/ff; the node holds at ff 125 C; the footer cuts the
precharge-hold leakage against footless domino at 25 C and 125 C. The plain diode footer (no
evaluate switch) is drawn and shown not to read; the diode's gate-drain tie cut is caught."""
import re

import pytest

from keeperbench import ROOT, damage, lblbench as lb, lvs, magic
from keeperbench.cells import lbl_footer as lf
from keeperbench.corners import corner
from keeperbench.flow import CellFlow
from keeperbench.tech import rule
from conftest import assert_recorded_figures, cell_target

CELL = "lbl_footer"


def test_drc_and_lvs_bitcell_rg():
    assert cell_target("bitcell_rg", "drc.json")["counts"] == {}
    assert cell_target("bitcell_rg", "lvs.json")["match"]


def test_drc_bitcell_rg_mirrored_array():
    f = CellFlow("bitcell_rg_array")
    assert f.layout().width == pytest.approx(4 * f.rules["slice_rg"]["pitch_x"])
    assert cell_target("bitcell_rg_array", "drc.json")["counts"] == {}


def test_drc_head_slice():
    assert cell_target(f"{CELL}_head", "drc.json")["counts"] == {}


@pytest.fixture(scope="module")
def blk():
    return CellFlow(CELL)


def test_drc_block():
    assert cell_target(CELL, "drc.json")["counts"] == {}


def test_lvs():
    assert cell_target(CELL, "lvs.json")["match"]


@pytest.fixture(scope="module")
def net():
    return cell_target(CELL, f"{CELL}.pex.spice")


@pytest.fixture(scope="module")
def bench(net):
    return lb.load(net, CELL)


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_read_and_hold(blk, net, cn):
    c = corner(cn)
    v = c.vdd
    r = cell_target(CELL, f"read_{cn}.json")        # the read bench and an evaluate hold at 125 C
    assert r["out_high_in_evaluate_v"] > 0.9 * v
    assert r["out_low_in_precharge_v"] < 0.1 * v
    assert 0 < r["read_delay_s"] < lb.TCLK / 2 - lb.TRS - lb.TR
    assert r["idle_lbl_min_v"] > 0.8 * v and r["idle_out_max_v"] < 0.1 * v
    assert r["energy_read_j"] > r["energy_idle_j"] > 0
    assert r["hold_temp_c"] == 125.0
    assert r["hold_out_max_v"] < 0.1 * v and r["hold_lbl_min_v"] > 0.8 * v
    # the evaluate switch leaves no charge on the foot: every evaluate starts near ground and
    # the bit line is pulled fully down (a plain diode leaves 0.3-0.4 V and stalls the line)
    f = lf.foot_trace(net, c, blk.dir / f"f_{cn}")
    assert max(f["rgnd_at_eval"]) < 0.1 * v
    assert max(f["lbl_min"]) < 0.1 * v and min(f["out_end"]) > 0.9 * v


@pytest.mark.parametrize("cn", ["tt", "ss", "ff"])
def test_una_reaches_target(cn):
    u = cell_target(CELL, f"unacheck_{cn}.json")
    assert u["amplitude_v"] == pytest.approx(0.3 * corner(cn).vdd)    # recomputed from the corner's supply
    assert u["excess_v"] < 0


def test_hold_ff_125():
    """The sized head (weakest keeper, narrow inverter NMOS) holds the node at ff and 125 C,
    where the network leaks most (sizing.holds: the criterion of keeper sizing)."""
    from keeperbench import sizing
    c = corner("ff")
    h = cell_target(CELL, "hold_ff.json")
    assert h["hold_temp_c"] == 125.0
    assert sizing.holds(h, c.vdd), h


def test_leakage_saving_against_footless():
    """Precharge hold (CLK low, the switch off): the network's leakage lifts the foot and the
    stacks leak less than footless domino's, at 25 C and 125 C. Evaluate hold (the switch on)
    is reported, not asserted: there the footer cannot stack."""
    c = corner("tt")
    mine = cell_target(CELL, "leak_tt.json")
    theirs = cell_target("lbl_footless", "leak_tt.json")
    for t in ("25", "125"):
        assert 0 < mine[f"leak_pre_{t}_w"] < theirs[f"leak_pre_{t}_w"]
        assert mine[f"leak_pre_{t}_inputs_a"] > 0
        assert mine[f"leak_eval_{t}_w"] > 0
    assert mine["leak_eval_25_lbl_v"] > 0.9 * c.vdd


def _cdl_copy(name: str, out, edit=lambda t: t):
    t = (ROOT / "cdl" / f"{CELL}.cdl").read_text()
    t = t.replace(f"SUBCKT {CELL} ", f"SUBCKT {name} ").replace(f".ENDS {CELL}", f".ENDS {name}")
    t = t.replace(".INCLUDE bitcell_rg.cdl", f".INCLUDE {ROOT / 'cdl' / 'bitcell_rg.cdl'}")
    p = out / f"{name}.cdl"
    p.write_text(edit(t))
    return p


def test_plain_diode_footer_does_not_read(build_root):
    """The first design, drawn: the evaluate switches are diodes too. LVS matches its own
    schematic, and on the extracted netlist the bit line stalls: OUT never rises."""
    lay = lf.create_layout(CellFlow(CELL).rules, lf.Sizes(switch=False), name=f"{CELL}_plain")
    out = build_root / lay.name
    g = magic.draw(lay, out)
    cdl = _cdl_copy(lay.name, out, lambda t: re.sub(r"(MN_E\d) (RGND\d) CLK ", r"\1 \2 \2 ", t))
    assert lvs.run(g, cdl, lay.name, out / "lvs").match
    net = magic.extract(g, lay.name, out / f"{lay.name}.pex.spice")
    f = lf.foot_trace(net, corner("tt"), out / "sim", lay.name)
    v = corner("tt").vdd
    assert max(f["out_end"]) < 0.1 * v           # no read in any cycle
    assert min(f["lbl_min"]) > 0.5 * v            # the line stalls high
    assert min(f["rgnd_at_eval"][1:]) > 0.2       # the foot keeps charge between cycles


def test_planted_fault_diode_tie_cut(blk, build_root):
    """The diode's gate-drain tie is its gate contact on the RGND link: removed, LVS fails."""
    good = blk.layout()
    head_h = CellFlow(f"{CELL}_head").layout().height
    # the diode's gate contact sits a contact-to-active space under the footer band (y_r)
    n0 = blk.rules["head_footer"]["nwell_y"] + rule("NW.d")
    y_r = n0 - rule("Cnt.e") - rule("Cnt.a") / 2
    pc = [r for l, r in good.shapes if l == "pc" and r.y2 < head_h and r.x1 > good.width / 2
          and abs(r.cy - y_r) < 1e-6]
    assert len(pc) == 1, pc                       # port 1's diode; the switch's contact lies lower
    tie = pc[0]
    bad = damage.remove_contact(good, "pc", tie.cx, tie.cy, suffix="nodiodetie")
    out = build_root / bad.name
    g = magic.draw(bad, out)
    assert not lvs.run(g, _cdl_copy(bad.name, out), bad.name, out / "lvs").match


def test_views_and_vectors(blk, bench):
    """LEF (block, head, bit cell) and Verilog regenerate equal to the committed ones; the same
    vectors through ngspice (extracted) and the Verilog model agree at tt and ss."""
    from keeperbench import vectors as vc
    for name, want in ((CELL, {"lef": True, "verilog": True}), (f"{CELL}_head", {"lef": True}),
                       ("bitcell_rg", {"lef": True, "verilog": True})):
        same = cell_target(name, "views.json")
        assert same == want, (name, same)
    model = ROOT / "verilog" / f"{CELL}.v"
    init, cyc = vc.checkerboard_vectors()          # every word, both ports, both values
    v_out = vc.verilog_outputs(model, CELL, blk.dir / "vec_v", cyc, init=init)
    for cn in ("tt", "ss"):
        s_out = vc.spice_outputs(bench, corner(cn), blk.dir / f"vec_{cn}", cyc, init=init)
        assert vc.compare(s_out, v_out) == [], cn


@pytest.mark.parametrize("edits, msg", [
    ({r"^rgnd1_x = [0-9.]+": "rgnd1_x = 4.905"}, "must be pitch_x - rgnd0_x"),
    ({r"^rgnd0_x = [0-9.]+": "rgnd0_x = 1.005", r"^rgnd1_x = [0-9.]+": "rgnd1_x = 5.025"},
     "closer than width \\+ space"),
    ({r"^rgnd0_x = [0-9.]+": "rgnd0_x = 1.245", r"^rgnd1_x = [0-9.]+": "rgnd1_x = 4.785"},
     "off the RGND0 contact"),
    ({r"^pitch_x = 6[0-9.]+": "pitch_x = 5.95"}, "smaller than bitcell_rg needs|must be pitch_x"),
])
def test_slice_rg_section_validated(tmp_path, edits, msg):
    """[slice_rg] is checked like the rest of the template: mirrored tracks, Metal2 spacing to
    the gate-stack jumpers, the read grounds over their contacts, the pitch the cell needs."""
    from keeperbench import rules
    from keeperbench.errors import FlowError
    src = rules.RULE_FILE.read_text()
    sec = src.index("[slice_rg]")
    tail = src[sec:]
    for old, new in edits.items():
        assert re.search(old, tail, re.M), old
        tail = re.sub(old, new, tail, count=1, flags=re.M)
    p = tmp_path / "slice.toml"
    p.write_text(src[:sec] + tail)
    with pytest.raises(FlowError, match=msg):
        rules.load(p)


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_recorded_figures(cn):
    assert_recorded_figures(CELL, cn)
