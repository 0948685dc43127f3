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

CELL = "lbl_footer"


def test_drc_and_lvs_bitcell_rg(build_root):
    f = CellFlow("bitcell_rg", build=build_root)
    f.build()
    assert f.drc() == {}
    assert f.lvs()


def test_drc_bitcell_rg_mirrored_array(build_root):
    f = CellFlow("bitcell_rg_array", build=build_root)
    f.build()
    assert f.layout().width == pytest.approx(4 * f.rules["slice_rg"]["pitch_x"])
    assert f.drc() == {}


def test_drc_head_slice(build_root):
    f = CellFlow(f"{CELL}_head", build=build_root)
    f.build()
    assert f.drc() == {}


@pytest.fixture(scope="module")
def blk(build_root):
    f = CellFlow(CELL, build=build_root)
    f.build()
    return f


def test_drc_block(blk):
    assert blk.drc() == {}


def test_lvs(blk):
    assert blk.lvs()


@pytest.fixture(scope="module")
def net(blk):
    return blk.extract()


@pytest.fixture(scope="module")
def bench(net):
    return lb.load(net, CELL)


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_read_and_hold(bench, blk, net, cn):
    c = corner(cn)
    v = c.vdd
    r = lb.run_read(bench, c, blk.dir / f"t_{cn}")
    assert r["out_high_in_evaluate_v"] > 0.9 * v
    assert r["out_low_in_precharge_v"] < 0.1 * v
    assert 0 < r["read_delay_s"] < lb.TCLK / 2 - lb.TRS - lb.TR
    assert r["idle_lbl_min_v"] > 0.8 * v and r["idle_out_max_v"] < 0.1 * v
    assert r["energy_read_j"] > r["energy_idle_j"] > 0
    h = lb.run_hold(bench, c, blk.dir / f"t_{cn}", temp=125.0)
    assert h["hold_out_max_v"] < 0.1 * v and h["hold_lbl_min_v"] > 0.8 * v
    # the evaluate switch leaves no charge on the foot: every evaluate starts near ground and
    # the bit line is pulled fully down (a plain diode leaves 0.3-0.4 V and stalls the line)
    f = lf.foot_trace(net, c, blk.dir / f"f_{cn}")
    assert max(f["rgnd_at_eval"]) < 0.1 * v
    assert max(f["lbl_min"]) < 0.1 * v and min(f["out_end"]) > 0.9 * v


@pytest.mark.parametrize("cn", ["tt", "ss", "ff"])
def test_una_reaches_target(bench, blk, cn):
    c = corner(cn)
    target = 0.3 * c.vdd                      # recomputed from the corner's supply
    assert lb.una_excess_at(bench, c, blk.dir / f"u_{cn}", target) < 0


def test_hold_ff_125(bench, blk):
    """The sized head (weakest keeper, narrow inverter NMOS) holds the node at ff and 125 C,
    where the network leaks most (sizing.holds: the criterion of keeper sizing)."""
    from keeperbench import sizing
    c = corner("ff")
    h = lb.run_hold(bench, c, blk.dir / "h_ff", temp=125.0)
    assert sizing.holds(h, c.vdd), h


def test_leakage_saving_against_footless(bench, blk, build_root):
    """Precharge hold (CLK low, the switch off): the network's leakage lifts the foot and the
    stacks leak less than footless domino's, at 25 C and 125 C. Evaluate hold (the switch on)
    is reported, not asserted: there the footer cannot stack."""
    ref = CellFlow("lbl_footless", build=build_root / "ref")
    ref.build()
    c = corner("tt")
    mine = lb.run_leak(bench, c, blk.dir / "leak")
    theirs = lb.run_leak(lb.load(ref.extract(), "lbl_footless"), c, ref.dir / "leak")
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


def test_views_and_vectors(blk, bench, build_root):
    """LEF (block, head, bit cell) and Verilog regenerate equal to the committed ones; the same
    vectors through ngspice (extracted) and the Verilog model agree at tt and ss."""
    from keeperbench import views, vectors as vc
    blk.measure("tt", only=("read",))       # the model's delay comes from this measurement
    for name, want in ((CELL, {"lef": True, "verilog": True}), (f"{CELL}_head", {"lef": True}),
                       ("bitcell_rg", {"lef": True, "verilog": True})):
        same = views.compare_committed(name, build=build_root)
        assert same == want, (name, same)
    model = build_root / CELL / f"{CELL}.v"
    cyc = vc.default_vectors()
    v_out = vc.verilog_outputs(model, CELL, blk.dir / "vec_v", cyc)
    for cn in ("tt", "ss"):
        s_out = vc.spice_outputs(bench, corner(cn), blk.dir / f"vec_{cn}", cyc)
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
