"""Tag comparators (issue 14): tagcmp20 (footless domino, the winning style) and tagcmp20_cdl
(single-rail comparison-based domino, seed 001 Fig. 16), drawn by keeperbench.cells.tagcmp.

Rebuilt from source: kit DRC (--no_density) zero, LVS against the hand CDL, Magic extraction.
On the extracted netlists: a one-bit-mismatch compare and a match at tt and ss with bounds a
broken cell cannot meet; UNA against 0.3 VDD recomputed per corner (tt, ss, ff); leakage counts
the input sources; the same compare vectors through ngspice (tt, ss) and the Verilog model
agree; LEF and Verilog equal the committed ones; the committed clocked Liberty (tt, ss, ff)
parses, OpenSTA reads it, one arc re-simulates within 10 % of its table; a planted fault (the
match line's only contact on the precharge/keeper drains removed) is caught; the style and
fan-in parameters; seed 001's quotes. The full characterisation, sizing sweep and fan-in
sweep belong to the study (python -m keeperbench.tagstudy all).
"""
from __future__ import annotations

import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from keeperbench import ROOT, damage, drc, kit, liberty, lvs, magic, taglib, views
from keeperbench import tagbench as tb
from keeperbench.cells import rowcell
from keeperbench.cells import tagcmp as tc
from keeperbench.corners import corner
from keeperbench.errors import FlowError
from keeperbench.flow import CellFlow

CELLS = {"tagcmp20": "footless", "tagcmp20_cdl": "cdl"}
pytestmark = pytest.mark.xdist_group("tagcmp")


@pytest.fixture(scope="module")
def flows(build_root):
    fl = {n: CellFlow(n, build=build_root) for n in CELLS}
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(lambda f: f.build(), fl.values()))
    return fl


@pytest.fixture(scope="module")
def drc_counts(flows):
    with ThreadPoolExecutor(2) as pool:
        return dict(zip(flows, pool.map(lambda f: f.drc(), flows.values())))


@pytest.mark.parametrize("name", CELLS)
def test_drc_zero(drc_counts, name):
    assert drc_counts[name] == {}, drc.summary(drc_counts[name])


@pytest.mark.parametrize("name", CELLS)
def test_lvs(flows, name):
    assert flows[name].lvs()


@pytest.fixture(scope="module")
def pex(flows):
    # canonical element order: the committed Liberty was characterised on the same order
    return {n: rowcell.canonical(f.extract()) for n, f in flows.items()}


@pytest.fixture(scope="module")
def comps(pex):
    return {n: tb.load(pex[n], n, st, tc.BITS) for n, st in CELLS.items()}


@pytest.mark.parametrize("cn", ["tt", "ss"])
@pytest.mark.parametrize("name", CELLS)
def test_compare(comps, flows, name, cn):
    c = corner(cn)
    v = c.vdd
    r = tb.run_compare(comps[name], c, flows[name].dir / f"t_{cn}")
    # a match leaves MATCH high, one mismatching bit pulls it low, precharge sets it again
    assert r["match_end_match_v"] > 0.9 * v and r["match_min_match_v"] > 0.8 * v
    assert r["match_end_mismatch_v"] < 0.1 * v
    assert r["match_pre_v"] > 0.9 * v
    # the compare ends inside evaluate (measured: footless 286 / 450 ps, CDL 273 / 432 ps at tt / ss)
    assert 0 < r["compare_delay_s"] < tb.TCLK / 2 - tb.TRS - tb.TLAST - tb.TR
    # the precharge resets MATCH inside the precharge half (footless 719 / 1181 ps, CDL 580 / 953 ps)
    assert 0 < r["reset_clk_fall_to_match_rise_s"] < 0.8 * tb.TCLK / 2
    # a mismatch discharges the match line; a match costs only the search lines and the clock
    assert r["energy_mismatch_j"] > r["energy_match_j"] > 0


@pytest.mark.parametrize("cn", ["tt", "ss", "ff"])
@pytest.mark.parametrize("name", CELLS)
def test_una_reaches_target(comps, flows, name, cn):
    c = corner(cn)
    target = 0.3 * c.vdd                      # recomputed from the corner's supply
    assert tb.una_excess_at(comps[name], c, flows[name].dir / f"u_{cn}", target) < 0


def test_leakage_counts_inputs(comps, flows):
    r = tb.run_leak(comps["tagcmp20"], corner("tt"), flows["tagcmp20"].dir / "leak")
    for st in ("pre", "eval"):
        assert r[f"leak_{st}_125_w"] > r[f"leak_{st}_25_w"] > 0
        assert r[f"leak_{st}_25_inputs_a"] > 0
        assert r[f"leak_{st}_25_match_v"] > 0.9 * corner("tt").vdd


@pytest.mark.parametrize("name", CELLS)
def test_views_and_vectors(flows, comps, pex, build_root, name):
    """LEF and Verilog regenerate equal to the committed ones (the model's delays from this tt
    measurement); the same vectors through ngspice (tt, ss) and the Verilog model agree."""
    f = flows[name]
    f.measure("tt", netlist=pex[name], only=("compare",))
    same = views.compare_committed(name, build=build_root)
    assert same == {"lef": True, "verilog": True}, same
    tags, stored = tb.default_vectors(tc.BITS)
    want = tb.expected(tags, stored)
    assert 0 in want and 1 in want
    v_out = tb.verilog_vectors(build_root / name / f"{name}.v", name, comps[name], f.dir / "vec_v", tags, stored)
    assert v_out == want
    for cn in ("tt", "ss"):
        assert tb.spice_vectors(comps[name], corner(cn), f.dir / f"vec_{cn}", tags, stored) == want, cn


@pytest.mark.parametrize("cn", taglib.CORNERS)
def test_liberty_content(cn):
    L = liberty.read(taglib.committed(cn))
    assert L.name == taglib.lib_name(cn)
    assert float(L.attrs["nom_voltage"]) == pytest.approx(corner(cn).vdd)
    for name in CELLS:
        cell = L.one("cell", name)
        assert cell.one("pin", "CLK").attrs["clock"] == "true"
        kinds = {t.attrs["timing_type"] for t in cell.one("pin", "AT19").sub("timing")}
        assert kinds == {"setup_falling", "hold_falling"}
        m = {t.attrs["timing_type"]: t for t in cell.one("pin", "MATCH").sub("timing")}
        assert set(m) == {"falling_edge", "combinational"}
        _, _, rows = liberty.table(m["combinational"].one("cell_fall"))
        assert all(0 < x < tb.TCLK / 2 * 1e9 for r in rows for x in r)


def test_liberty_arc_resimulates_within_10pct(pex, flows):
    for name, st in CELLS.items():
        e = taglib.check_arc("tt", name, st, pex[name], flows[name].dir / "libcheck")
        assert e < 0.10, (name, e)


def test_opensta_reads_liberty(tmp_path):
    tcl = tmp_path / "read.tcl"
    tcl.write_text("".join(f"read_liberty {taglib.committed(cn)}\n" for cn in taglib.CORNERS)
                   + "puts TAGLIB_OK\n")
    p = subprocess.run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, timeout=120)
    assert "TAGLIB_OK" in p.stdout and "Error" not in p.stdout + p.stderr, p.stdout + p.stderr


def test_planted_fault_match_line_contact(flows, build_root):
    """The match line's only contact on the precharge and keeper drains removed: LVS catches it."""
    good = flows["tagcmp20"].layout()
    xm = next(r.cx for n, l, r in good.labels if n == "ML")          # the match line's Metal2 drop
    hits = [r for l, r in good.shapes if l == "pdc" and abs(r.cx - xm) < 0.01]
    assert len(hits) == 1, hits
    bad = damage.remove_contact(good, "pdc", hits[0].cx, hits[0].cy, suffix="nomlcont")
    out = build_root / bad.name
    g = magic.draw(bad, out)
    cdl = out / f"{bad.name}.cdl"
    cdl.write_text((ROOT / "cdl" / "tagcmp20.cdl").read_text().replace("tagcmp20", bad.name))
    assert not lvs.run(g, cdl, bad.name, out / "lvs").match


def test_style_and_fan_in_parameters():
    a = tc.create("t8", "footless", 8)
    b = tc.create("t20", "footless", 20)
    assert sorted(p.name for p in a.ports if p.name.startswith("AT")) == sorted(f"AT{i}" for i in range(8))
    assert a.width < b.width and a.height == pytest.approx(b.height)
    assert tc.create("c8", "cdl", 8).width > a.width          # the CDL head is the wider
    for bad in ({"style": "static"}, {"bits": 0}, {"bits": 8.0}):
        with pytest.raises(FlowError):
            tc.create("x", **{"style": "footless", "bits": 8, **bad})


def test_seed_quotes():
    p = tomllib.loads((ROOT / "reports" / "papers.toml").read_text())["daimary_tag"]
    lines = (ROOT / "tests" / "fixtures" / "seeds" / p["file"]).read_text().splitlines()
    q = lambda k: lines[p[k] - 1]     # noqa: E731
    assert "20-bit tag comparator" in q("line_sfld") and "footless" in q("line_sfld")
    assert "2-input XOR and a 20-bit OR gate" in q("line_xor_or")
    assert "single version of the comparison-based dual-rail domino (CDL)" in q("line_cdl")
    assert "MOS capacitor to equalize load capacitance on the nodes A and B" in q("line_m5")
    assert "number of input" in q("line_fanin")
    pw, dl = p["CDL"]
    assert q("line_table_cdl") == f"CDL\t{pw:g}\t{dl:g}"
    assert f"{p['cdl_tag_power_saving_pct']}%" in q("line_claim") and "tag comparators" in q("line_claim")
