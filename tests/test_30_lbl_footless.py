"""Footless-domino local block: rebuilt, DRC 0 (head slice and block), LVS, extraction, and the
benches asserted on the extracted netlist at tt and ss with bounds a broken cell cannot meet;
the planted fault (the keeper drain's only contact on the dynamic node removed) is caught."""
import pytest

from keeperbench import ROOT, damage, lblbench as lb, lvs, magic
from keeperbench.corners import corner
from keeperbench.flow import CellFlow

CELL = "lbl_footless"


@pytest.fixture(scope="module")
def blk(build_root):
    f = CellFlow(CELL, build=build_root)
    f.build()
    return f


def test_drc_head_slice(build_root):
    f = CellFlow(f"{CELL}_head", build=build_root)
    f.build()
    assert f.drc() == {}


def test_drc_block(blk):
    assert blk.drc() == {}


def test_lvs(blk):
    assert blk.lvs()


@pytest.fixture(scope="module")
def bench(blk):
    return lb.load(blk.extract(), CELL)


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_read_and_hold(bench, blk, cn):
    c = corner(cn)
    r = lb.run_read(bench, c, blk.dir / f"t_{cn}")
    v = c.vdd
    # a read discharges the bit line within the evaluate phase: the output is high before the
    # select falls, low again in precharge, and the delay is a fraction of the evaluate phase
    assert r["out_high_in_evaluate_v"] > 0.9 * v
    assert r["out_low_in_precharge_v"] < 0.1 * v
    assert 0 < r["read_delay_s"] < lb.TCLK / 2 - lb.TRS - lb.TR
    # an idle cycle keeps the node high and the output low
    assert r["idle_lbl_min_v"] > 0.8 * v and r["idle_out_max_v"] < 0.1 * v
    assert r["energy_read_j"] > r["energy_idle_j"] > 0
    h = lb.run_hold(bench, c, blk.dir / f"t_{cn}", temp=125.0)
    assert h["hold_out_max_v"] < 0.1 * v and h["hold_lbl_min_v"] > 0.8 * v


def test_hold_ff_125(bench, blk):
    """Evaluate hold with every input low at the leakiest corner: the keeper holds the node."""
    c = corner("ff")
    h = lb.run_hold(bench, c, blk.dir / "t_ff", temp=125.0)
    assert h["hold_out_max_v"] < 0.1 * c.vdd and h["hold_lbl_min_v"] > 0.8 * c.vdd


@pytest.mark.parametrize("cn", ["tt", "ss", "ff"])
def test_una_reaches_target(bench, blk, cn):
    c = corner(cn)
    target = 0.3 * c.vdd                      # recomputed from the corner's supply
    assert lb.una_excess_at(bench, c, blk.dir / f"u_{cn}", target) < 0


def test_leakage_counts_inputs(bench, blk):
    r = lb.run_leak(bench, corner("tt"), blk.dir / "leak")
    for st in ("pre", "eval"):
        assert r[f"leak_{st}_125_w"] > r[f"leak_{st}_25_w"] > 0
        assert r[f"leak_{st}_25_inputs_a"] > 0
    assert r["leak_eval_25_lbl_v"] > 0.9 * corner("tt").vdd


def _keeper_drain_contact(cell):
    """The pdc shared by precharge and keeper drains on LBL1 (port 1's head)."""
    lbl = [r for n, l, r in cell.labels if n == "LBL1"][0]
    head_h = CellFlow(f"{CELL}_head").layout().height
    pdc = [r for l, r in cell.shapes if l == "pdc" and r.y2 < head_h and r.x1 > cell.width / 2]
    # the LBL contact is the pdc whose column carries the Via1 down from the bit line
    v1 = [r for l, r in cell.shapes if l == "via1" and r.y2 < head_h and r.x1 > cell.width / 2]
    hits = [p for p in pdc if any(v.x1 <= p.cx <= v.x2 and v.y1 <= p.cy <= v.y2 for v in v1)]
    assert len(hits) == 1, hits
    return hits[0]


def test_planted_fault_keeper_drain_contact(blk, build_root):
    good = blk.layout()
    r = _keeper_drain_contact(good)
    bad = damage.remove_contact(good, "pdc", r.cx, r.cy, suffix="nokeepercont")
    out = build_root / bad.name
    g = magic.draw(bad, out)
    cdl = out / f"{bad.name}.cdl"
    cdl.write_text((ROOT / "cdl" / f"{CELL}.cdl").read_text().replace(f"SUBCKT {CELL} ", f"SUBCKT {bad.name} ")
                   .replace(".INCLUDE bitcell.cdl", f".INCLUDE {ROOT / 'cdl' / 'bitcell.cdl'}"))
    assert not lvs.run(g, cdl, bad.name, out / "lvs").match
    net = magic.extract(g, bad.name, out / f"{bad.name}.pex.spice")
    b = lb.load(net, bad.name)
    c = corner("tt")
    h = lb.run_hold(b, c, out / "sim", temp=125.0)
    assert not (h["hold_out_max_v"] < 0.1 * c.vdd and h["hold_lbl_min_v"] > 0.8 * c.vdd)


def test_views_and_vectors(blk, bench, build_root):
    """LEF and Verilog regenerate equal to the committed ones; the same vectors through ngspice
    (extracted) and the Verilog model agree at tt and ss."""
    from keeperbench import views, vectors as vc
    blk.measure("tt", only=("read",))       # the model's delays come from this measurement
    same = views.compare_committed(CELL, build=build_root)
    assert same == {"lef": True, "verilog": True}, same
    model = build_root / CELL / f"{CELL}.v"
    cyc = vc.default_vectors()
    v_out = vc.verilog_outputs(model, CELL, blk.dir / "vec_v", cyc)
    for cn in ("tt", "ss"):
        s_out = vc.spice_outputs(bench, corner(cn), blk.dir / f"vec_{cn}", cyc)
        assert vc.compare(s_out, v_out) == [], cn
