"""Footless-domino local block: rebuilt, DRC 0 (head slice and block), LVS, extraction, and the
benches asserted on the extracted netlist at tt and ss with bounds a broken cell cannot meet;
the planted fault (the keeper drain's only contact on the dynamic node removed) is caught."""
import pytest

from keeperbench import ROOT, damage, lblbench as lb, lvs, magic
from keeperbench.corners import corner
from keeperbench.flow import CellFlow
from conftest import assert_recorded_figures, cell_target

CELL = "lbl_footless"


@pytest.fixture(scope="module")
def blk():
    return CellFlow(CELL)


def test_drc_head_slice():
    assert cell_target(f"{CELL}_head", "drc.json")["counts"] == {}


def test_drc_block():
    assert cell_target(CELL, "drc.json")["counts"] == {}


def test_lvs():
    assert cell_target(CELL, "lvs.json")["match"]


@pytest.fixture(scope="module")
def bench():
    return lb.load(cell_target(CELL, f"{CELL}.pex.spice"), CELL)


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_read_and_hold(cn):
    c = corner(cn)
    r = cell_target(CELL, f"read_{cn}.json")        # the read bench and an evaluate hold at 125 C
    v = c.vdd
    # a read discharges the bit line within the evaluate phase: the output is high before the
    # select falls, low again in precharge, and the delay is a fraction of the evaluate phase
    assert r["out_high_in_evaluate_v"] > 0.9 * v
    assert r["out_low_in_precharge_v"] < 0.1 * v
    assert 0 < r["read_delay_s"] < lb.TCLK / 2 - lb.TRS - lb.TR
    # an idle cycle keeps the node high and the output low
    assert r["idle_lbl_min_v"] > 0.8 * v and r["idle_out_max_v"] < 0.1 * v
    assert r["energy_read_j"] > r["energy_idle_j"] > 0
    assert r["hold_temp_c"] == 125.0
    assert r["hold_out_max_v"] < 0.1 * v and r["hold_lbl_min_v"] > 0.8 * v


def test_hold_ff_125():
    """Evaluate hold with every input low at the leakiest corner: the keeper holds the node."""
    c = corner("ff")
    h = cell_target(CELL, "hold_ff.json")
    assert h["hold_temp_c"] == 125.0
    assert h["hold_out_max_v"] < 0.1 * c.vdd and h["hold_lbl_min_v"] > 0.8 * c.vdd


@pytest.mark.parametrize("cn", ["tt", "ss", "ff"])
def test_una_reaches_target(cn):
    u = cell_target(CELL, f"unacheck_{cn}.json")
    assert u["amplitude_v"] == pytest.approx(0.3 * corner(cn).vdd)    # recomputed from the corner's supply
    assert u["excess_v"] < 0


def test_leakage_counts_inputs():
    r = cell_target(CELL, "leak_tt.json")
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


def test_views_and_vectors(blk, bench):
    """LEF and Verilog regenerate equal to the committed ones (the model's delays from the tt
    read); the same vectors through ngspice (extracted) and the Verilog model agree at tt and ss."""
    from keeperbench import vectors as vc
    assert cell_target(CELL, "views.json") == {"lef": True, "verilog": True}
    model = ROOT / "verilog" / f"{CELL}.v"
    init, cyc = vc.checkerboard_vectors()          # every word, both ports, both values
    v_out = vc.verilog_outputs(model, CELL, blk.dir / "vec_v", cyc, init=init)
    for cn in ("tt", "ss"):
        s_out = vc.spice_outputs(bench, corner(cn), blk.dir / f"vec_{cn}", cyc, init=init)
        assert vc.compare(s_out, v_out) == [], cn


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_recorded_figures(cn):
    assert_recorded_figures(CELL, cn)


def test_damaged_select_swap_is_caught_by_the_vectors(blk, build_root):
    """Two read selects of port 1 swapped between words holding the same value at the start (4 and
    6, both 1 in the checkerboard): the extracted block with the nets of its RS1_4 and RS1_6 pins
    exchanged inside the subcircuit (the pins keep their names) reads a wrong word in the
    checkerboard vectors at tt."""
    import re

    from keeperbench import vectors as vc
    net = cell_target(CELL, f"{CELL}.pex.spice")
    text = net.read_text()
    head = re.search(rf"^\.subckt {CELL} .*?(?=^[^+])", text, re.M | re.S | re.I)
    body = re.sub(r"\bRS1_(4|6)\b", lambda m: "RS1_" + ("6" if m.group(1) == "4" else "4"), text[head.end():])
    assert body != text[head.end():]
    bad = build_root / "swap" / f"{CELL}.pex.spice"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(text[:head.end()] + body)
    init, cyc = vc.checkerboard_vectors()
    v_out = vc.verilog_outputs(ROOT / "verilog" / f"{CELL}.v", CELL, build_root / "swap" / "vec_v", cyc, init=init)
    s_out = vc.spice_outputs(lb.load(bad, CELL), corner("tt"), build_root / "swap" / "vec_tt", cyc, init=init)
    assert vc.compare(s_out, v_out) != []
