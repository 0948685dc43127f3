"""Our NLDM characteriser against the kit's own Liberty at tt, ss and ff, on the kit's own netlists;
determinism of the writer; the re-simulation check catching a damaged Liberty.

Cells: sg13g2_inv_1 and sg13g2_buf_4 (an x1 and an x4 cell: the x4 one on its own, drive-scaled
load index and with two- and four-finger devices, which the characteriser splits), every point of
their 7x7 grids, at each of the three kit corners (typ 1.2 V 25 C, slow 1.08 V 125 C, fast 1.32 V
-40 C). Our tables are interpolated at the kit's indices (characterise.compare), so no point is
dropped. About 1 min per corner on 2 cores.

Bounds (fixed before these runs, from the issue's aim; never loosened):
- delay and transition tables: mean |difference| <= 3 % and worst <= 10 % at every corner (the
  issue's target; measured with six inv/buf cells: mean 1.1-2.8 %, worst 3-7 % outside two kit
  points that repeat the neighbouring slew's value at ff).
- input capacitance, leakage and internal power do not meet the 3 %/10 % target yet (README,
  "Accuracy against the kit"): measured Cin mean 3-4 % (an x1 cell's pin reads ~0.1-0.17 fF low,
  a constant the kit's extraction adds), leakage 5 % (tt), 1 % (ss), 3 % (ff), power mean 3-14 %
  with single kit points off by up to 80 % (the kit's own tables are not smooth there). Here they
  are held to bounds that catch a broken measure (wrong window, sign, unit or supply): Cin mean
  <= 10 %, leakage mean <= 10 %, power mean <= 20 %.
- check_arc: a table is "wrong" above 10 % (the brief's threshold).
"""
from __future__ import annotations

import re

import pytest

from keeperbench import characterise as ch

CELLS = ("sg13g2_inv_1", "sg13g2_buf_4")
CORNERS = ("tt", "ss", "ff")
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    out = {}
    for cn in CORNERS:
        d = tmp_path_factory.mktemp(f"char_{cn}")
        out[cn] = (ch.compare_kit(cn, list(CELLS), run_dir=d / "runs", lib_out=d / f"ours_{cn}.lib"), d)
    return out


# ------------------------------------------------------------------ pure functions

def test_function_parser_and_arcs():
    f, names = ch.parse_function("!(A*B)+C'")
    assert names == {"A", "B", "C"}
    assert f({"A": 1, "B": 1, "C": 1}) == 0 and f({"A": 1, "B": 1, "C": 0}) == 1
    assert ch.parse_function("A B")[0]({"A": 1, "B": 0}) == 0           # juxtaposition is AND
    nand = ch.kit_cell("sg13g2_nand2_1")
    arcs = {(a.related, a.out): a for a in ch.arcs(nand)}
    assert arcs[("A", "Y")].sense == "negative_unate" and arcs[("A", "Y")].side == (("B", 1),)
    assert ch.arcs(ch.kit_cell("sg13g2_buf_1"))[0].sense == "positive_unate"


def test_context_and_corners_read_from_kit():
    ctx = ch.lib_context("tt")
    assert len(ctx.slews) == 7 and len(ctx.loads) == 7
    assert ctx.thr["slew_lower_rise"] == 0.2 and ctx.thr["slew_upper_fall"] == 0.8
    assert ctx.thr["input_rise"] == 0.5
    assert ctx.max_transition == ctx.slews[-1]
    ff = ch.lib_corner("ff")
    assert (ff.lib, ff.vdd, ff.temp) == ("mos_ff", 1.32, -40.0)     # the kit's fast file, not hot
    assert ch.lib_corner("ss").temp == 125.0


def test_fingers_split_and_drive_from_kit():
    spec = ch.kit_cell("sg13g2_buf_4")
    assert spec.drive == 4.0
    text = spec.spice.read_text()
    assert not re.search(r"ng=[2-9]", text) and "m=4" in text
    assert ch.cell_loads(ch.lib_context("tt"), 4)[-1] == pytest.approx(1.2)


def test_interpolation_hits_grid_points_and_lines():
    tab = ([1.0, 2.0], [10.0, 20.0], [[1.0, 2.0], [3.0, 5.0]])
    assert ch.interp2(tab, 2.0, 20.0) == 5.0
    assert ch.interp2(tab, 1.5, 15.0) == pytest.approx((1 + 2 + 3 + 5) / 4)
    assert ch.interp2(tab, 3.0, 10.0) == pytest.approx(5.0)            # extended from the edge


# ------------------------------------------------------------------ against the kit Liberty

@pytest.mark.parametrize("cn", CORNERS)
def test_matches_kit(runs, cn):
    rep, _ = runs[cn]
    s = rep["summary"]
    for kind in TIMING:
        assert s[kind]["n"] == 49 * len(CELLS), kind                    # every kit point compared
        assert s[kind]["mean_abs_pct"] <= 3.0, (cn, kind, s[kind])
        assert abs(s[kind]["worst_pct"]) <= 10.0, (cn, kind, s[kind])
    for kind in ("rise_power", "fall_power"):
        assert s[kind]["n"] == 49 * len(CELLS)
        assert s[kind]["mean_abs_pct"] <= 20.0, (cn, kind, s[kind])
    for kind in ("rise_capacitance", "fall_capacitance", "capacitance_range"):
        assert s[kind]["mean_abs_pct"] <= 10.0, (cn, kind, s[kind])
    assert s["leakage_power"]["n"] == 4 and s["leakage_power"]["mean_abs_pct"] <= 10.0, s["leakage_power"]


@pytest.mark.parametrize("cn", CORNERS)
def test_matches_kit_target(runs, cn, unmet):
    """The issue's target on every quantity: mean |difference| <= 3 %, worst <= 10 %. Not met yet
    for capacitance, leakage and internal power (reports/unmet.toml; reports/characteriser_vs_kit.md)."""
    s = runs[cn][0]["summary"]
    with unmet(f"characterise.kit_accuracy.{cn}"):
        bad = {k: (round(v["mean_abs_pct"], 1), round(v["worst_pct"], 1)) for k, v in s.items()
               if isinstance(v, dict) and "mean_abs_pct" in v
               and (v["mean_abs_pct"] > 3.0 or abs(v.get("worst_pct", 0.0)) > 10.0)}
        assert not bad, bad


def test_liberty_has_the_kit_attributes(runs):
    rep, _ = runs["ff"]
    t = open(rep["ours"]).read()
    assert "operating_conditions (" in t and "default_operating_conditions :" in t
    assert "nom_temperature : -40;" in t and "nom_voltage : 1.32;" in t
    assert re.search(r"default_max_transition : 2\.5074;", t)
    assert t.count("max_transition : 2.5074;") >= 1 + len(CELLS)
    assert "min_capacitance : 0.001;" in t and "max_capacitance : 1.2;" in t     # buf_4: 4 x 0.3 pF


# ------------------------------------------------------------------ determinism

def test_rebuild_is_byte_identical(tmp_path):
    cell = [ch.kit_cell("sg13g2_inv_1")]
    pts = {"sg13g2_inv_1": ([0, 6], [0, 6])}
    a = ch.write_lib(ch.characterise(cell, "tt", run_dir=tmp_path / "a", points=pts), "tt", tmp_path / "a.lib")
    b = ch.write_lib(ch.characterise(cell, "tt", run_dir=tmp_path / "b", points=pts), "tt", tmp_path / "b.lib")
    assert a.read_bytes() == b.read_bytes()
    text = a.read_text()
    assert "date" not in text and "cell (sg13g2_inv_1)" in text


# ------------------------------------------------------------------ re-simulation check

def test_check_arc_catches_halved_delay(runs, tmp_path):
    rep, d = runs["tt"]
    ours = rep["ours"]
    cell, arc = "sg13g2_inv_1", "A/Y/cell_rise"
    good = ch.check_arc(ours, cell, arc, "tt", run_dir=tmp_path / "good")
    assert good <= 0.10, good
    kit_err = ch.check_arc(ch._kit_lib("tt"), cell, arc, "tt", run_dir=tmp_path / "kit")
    assert kit_err <= 0.10, kit_err

    # damaged copy: every cell_rise value of inv_1 halved
    text = open(ours).read()
    start = text.index(f"cell ({cell})")
    head, body = text[:start], text[start:]
    i = body.index("cell_rise (")
    j = body.index("values (", i)
    k = body.index(");", j)
    rows = body[j + len("values ("):k]
    halved = re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda m: ch.liberty.num(float(m.group()) / 2), rows)
    bad = tmp_path / "halved.lib"
    bad.write_text(head + body[:j + len("values (")] + halved + body[k:])
    err = ch.check_arc(bad, cell, arc, "tt", run_dir=tmp_path / "bad")
    assert err > 0.10, err
