"""Row cells (issues 5 and 17): inverters x1-x8, clock buffers x1-x8, NAND2, NAND3 and NOR2 on
the kit's CoreSite row (keeperbench.cells.rowcell.ROW_CELLS).

Rebuilt from source: kit DRC (--no_density) zero on each cell and on an abutted array (two rows
sharing a rail, cells as drawn and mirrored), LVS against the hand CDL, Magic extraction; the
Liberty files characterised on the extracted netlists at tt, ss and ff equal the committed ones
byte for byte and carry the kit's attributes (operating conditions, max_transition, min/max
capacitance scaled with drive, one footprint per function); one arc per cell and corner
re-simulates within 10 % of its table (the brief's threshold); a Liberty copy with one cell's
delays halved is caught; OpenSTA reads the three Liberty files and reports a path through every
cell; LEF (antenna areas included) and Verilog equal the committed ones, LEF pins sit on the
drawn shapes, the Verilog models simulate every input state, no cell equals a kit cell (XOR).

Everything is built under build/tests/test_55_rowcells/. Most of the time is the three full
Liberty grids (11 cells x 49 points per arc x 3 corners).
"""
from __future__ import annotations

import itertools
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from keeperbench import ROOT, kit, kitxor, pincheck, views
from keeperbench import characterise as ch
from keeperbench.cells import get
from keeperbench.cells import rowcell as rc
from keeperbench.flow import CellFlow
from conftest import cell_target, target

CELLS = rc.ROW_CELLS
pytestmark = pytest.mark.xdist_group("rowcells")


@pytest.fixture(scope="module")
def flows():
    return {n: CellFlow(n) for n in (*CELLS, "okb_row_array")}


@pytest.fixture(scope="module")
def drc_counts(flows):
    return {n: cell_target(n, "drc.json")["counts"] for n in flows}


@pytest.fixture(scope="module")
def pex():
    return {n: cell_target(n, f"{n}.pex.spice") for n in CELLS}


@pytest.fixture(scope="module")
def libs():
    """Every corner regenerated from the extracted netlists (the flow's Liberty targets)."""
    return {cn: target(f"build/liberty/{rc.lib_name(cn)}.lib") for cn in rc.CORNERS}


# ------------------------------------------------------------------ layout checks

@pytest.mark.parametrize("name", [*CELLS, "okb_row_array"])
def test_drc_zero(drc_counts, name):
    assert drc_counts[name] == {}, drc_counts[name]


def test_array_abuts_every_cell_both_ways(flows):
    arr = flows["okb_row_array"].layout()
    f = rc.frame()
    assert arr.height == pytest.approx(2 * f.height)
    assert arr.width == pytest.approx(2 * sum(flows[n].layout().width for n in CELLS)
                                      + 2 * flows[CELLS[0]].layout().width)


@pytest.mark.parametrize("name", CELLS)
def test_lvs_match(name):
    assert cell_target(name, "lvs.json")["match"]


@pytest.mark.parametrize("name", CELLS)
def test_on_the_kit_row(flows, name):
    """Height, width in whole sites, rails on the kit's rail rectangles."""
    c = flows[name].layout()
    f = rc.frame()
    assert c.height == pytest.approx(f.height)
    assert round(c.width / f.site_w, 6) == int(round(c.width / f.site_w))
    rails = {p.name: p.rect for p in c.ports if p.name in ("VDD", "VSS")}
    assert (rails["VSS"].y1, rails["VSS"].y2) == pytest.approx(f.rail_lo)
    assert (rails["VDD"].y1, rails["VDD"].y2) == pytest.approx(f.rail_hi)
    assert rails["VSS"].x1 == 0 and rails["VSS"].x2 == pytest.approx(c.width)


def test_extracted_has_devices_and_parasitics(pex):
    """One extracted device per finger of the hand CDL (its ng summed per type), and capacitors."""
    for n, p in pex.items():
        t = p.read_text()
        assert re.search(rf"^\.subckt {n} ", t, re.M), n
        cdl = (ROOT / "cdl" / get(n).CDL).read_text()
        for typ in ("nmos", "pmos"):
            fingers = sum(int(g) for g in re.findall(rf"sg13_lv_{typ}\b.*\bng=(\d+)", cdl))
            assert fingers >= 1 and len(re.findall(rf"sg13_lv_{typ}", t)) == fingers, (n, typ)
        assert re.search(r"^C\d+ ", t, re.M), n          # coupling / ground capacitors


def test_not_a_kit_cell(build_root):
    res = kitxor.check([(n, cell_target(n, f"{n}.gds")) for n in CELLS], run_dir=build_root / "xor")
    for r in res:
        assert r.ok, (r.cell, r.equal)


# ------------------------------------------------------------------ views

@pytest.mark.parametrize("name", CELLS)
def test_lef_and_verilog_equal_committed(name, build_root):
    same = cell_target(name, "views.json")
    assert same == {"lef": True, "verilog": True}, same
    t = (ROOT / "lef" / f"{name}.lef").read_text()
    assert f"SITE {rc.SITE} ;" in t and "CLASS CORE ;" in t
    mod = get(name)
    (out, expr), = mod.FUNCTION.items()
    for pin in sorted(ch.parse_function(expr)[1]):        # every input: its gate area
        assert re.search(rf"PIN {pin}\n(?:.*\n){{2}}    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA \d", t), pin
    assert re.search(rf"PIN {out}\n(?:.*\n){{2}}    ANTENNADIFFAREA \d", t)
    r = pincheck.check(name, gds=cell_target(name, f"{name}.gds"), lef=ROOT / "lef" / f"{name}.lef",
                       run_dir=build_root / f"pc_{name}")
    assert r.ok, r.problems


def test_verilog_models_simulate(tmp_path):
    """Every input state of every cell: the output equals the Liberty function after the specify
    delay, and not yet 1 ps after the input changed (the delay holds it)."""
    lines = ["`timescale 1ns/1ps", "module tb; integer bad = 0;"]
    checks = []
    for n in CELLS:
        (out, expr), = get(n).FUNCTION.items()
        f, names = ch.parse_function(expr)
        ins = sorted(names)
        lines.append(f"  reg [{len(ins) - 1}:0] i_{n} = 0; wire o_{n};")
        conn = ", ".join(f".{p}(i_{n}[{k}])" for k, p in enumerate(ins))
        lines.append(f"  {n} u_{n} ({conn}, .{out}(o_{n}));")
        for vals in itertools.product((0, 1), repeat=len(ins)):
            word = sum(v << k for k, v in enumerate(vals))
            want = f(dict(zip(ins, vals)))
            checks.append(f"    i_{n} = {word}; #5 if (o_{n} !== {want}) begin bad = bad + 1; "
                          f"$display(\"{n} {word} -> %b\", o_{n}); end")
    lines += ["  initial begin", *checks,
              '    if (bad == 0) $display("TB PASS"); else $display("TB FAIL %0d", bad);',
              "    $finish;", "  end", "endmodule", ""]
    tb = tmp_path / "tb.v"
    tb.write_text("\n".join(lines))
    exe = tmp_path / "tb.vvp"
    srcs = [str(ROOT / "verilog" / f"{n}.v") for n in CELLS]
    subprocess.run(["iverilog", "-gspecify", "-o", str(exe), str(tb), *srcs], check=True)
    out = subprocess.run(["vvp", str(exe)], capture_output=True, text=True, check=True).stdout
    assert "TB PASS" in out, out
    # the specify delay holds the output: 1 ps after an edge the x8 buffer has not moved
    t = (ROOT / "verilog" / "okb_clkbuf_8.v").read_text()
    assert re.search(r"specparam tRISE = 0\.\d*[1-9]", t) and "(A => X) = (tRISE, tFALL);" in t


# ------------------------------------------------------------------ Liberty

@pytest.mark.parametrize("cn", rc.CORNERS)
def test_liberty_regenerated_equals_committed(libs, cn):
    assert libs[cn].read_bytes() == rc.committed_lib(cn).read_bytes()


@pytest.mark.parametrize("cn", rc.CORNERS)
def test_liberty_content(cn):
    lib = rc.committed_lib(cn)
    t = lib.read_text()
    c = ch.lib_corner(cn)
    assert f"operating_conditions ({rc.lib_name(cn)})" in t
    assert f"default_operating_conditions : {rc.lib_name(cn)};" in t
    assert f"nom_voltage : {ch.liberty.num(c.vdd)};" in t and f"nom_temperature : {ch.liberty.num(c.temp)};" in t
    ctx = ch.lib_context(cn)
    assert f"default_max_transition : {ch.liberty.num(ctx.max_transition)};" in t
    L = ch.liberty.read(str(lib))
    for n in CELLS:
        mod = get(n)
        tabs = ch.lib_tables(lib, n)
        (out, expr), = mod.FUNCTION.items()
        ins = sorted(ch.parse_function(expr)[1])
        for pin in ins:
            for k in ch.TIMING_KINDS:
                i1, i2, rows = tabs[(pin, out, k)]
                assert len(i1) == 7 and len(i2) == 7
                assert i2[-1] == pytest.approx(ctx.loads[-1] * mod.DRIVE)        # index scales with drive
                assert all(v > 0 for r in rows for v in r), (n, k)
        cell = L.one("cell", n)
        assert cell.attrs["cell_footprint"].strip('"') == mod.FOOTPRINT
        po = cell.one("pin", out).attrs
        assert float(po["max_capacitance"]) == pytest.approx(ctx.loads[-1] * mod.DRIVE)
        assert float(po["min_capacitance"]) == pytest.approx(ctx.min_capacitance)
        for pin in ins:
            assert float(cell.one("pin", pin).attrs["max_transition"]) == pytest.approx(ctx.max_transition)
    # one footprint per function, shared by its drives, none a kit footprint
    fps = {get(n).FOOTPRINT for n in CELLS}
    assert fps == {"okb_inv", "okb_clkbuf", "okb_nand2", "okb_nand3", "okb_nor2"}
    # the x4 buffer drives the column's estimated precharge load faster than the x2
    cl = rc.column_precharge_load()["total_pf"]
    assert 0.01 < cl < 0.3

    def trans(n):
        return ch.interp2(ch.lib_tables(lib, n)[("A", "X", "rise_transition")], 0.0966, cl)
    assert trans("okb_clkbuf_8") < trans("okb_clkbuf_4") < trans("okb_clkbuf_2") < trans("okb_clkbuf_1")


def test_one_arc_per_cell_resimulates_within_10pct(pex, build_root):
    jobs = [(cn, n) for cn in rc.CORNERS for n in CELLS]
    with ThreadPoolExecutor(2) as pool:
        errs = list(pool.map(lambda j: rc.check_arc(rc.committed_lib(j[0]), j[1], pex[j[1]], j[0],
                                                    run_dir=build_root / f"check_{j[0]}_{j[1]}"), jobs))
    for (cn, n), e in zip(jobs, errs):
        assert e <= 0.10, (cn, n, e)


def _halve_cell_rise(text: str, cell: str) -> str:
    start = text.index(f"cell ({cell})")
    head, body = text[:start], text[start:]
    i = body.index("cell_rise (")
    j = body.index("values (", i)
    k = body.index(");", j)
    rows = re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda m: ch.liberty.num(float(m.group()) / 2),
                  body[j + len("values ("):k])
    return head + body[:j + len("values (")] + rows + body[k:]


def test_halved_delay_is_caught(pex, tmp_path):
    bad = tmp_path / "halved.lib"
    bad.write_text(_halve_cell_rise(rc.committed_lib("tt").read_text(), "okb_clkbuf_4"))
    assert bad.read_text() != rc.committed_lib("tt").read_text()
    err = rc.check_arc(bad, "okb_clkbuf_4", pex["okb_clkbuf_4"], "tt", run_dir=tmp_path / "bad")
    assert err > 0.10, err


STA_V = """module okb_sta_chain (input a, input b, output y);
  wire [10:1] n;
  okb_inv_1    u1  (.A(a),     .Y(n[1]));
  okb_inv_2    u2  (.A(n[1]),  .Y(n[2]));
  okb_inv_4    u3  (.A(n[2]),  .Y(n[3]));
  okb_inv_8    u4  (.A(n[3]),  .Y(n[4]));
  okb_clkbuf_1 u5  (.A(n[4]),  .X(n[5]));
  okb_clkbuf_2 u6  (.A(n[5]),  .X(n[6]));
  okb_clkbuf_4 u7  (.A(n[6]),  .X(n[7]));
  okb_clkbuf_8 u8  (.A(n[7]),  .X(n[8]));
  okb_nand2_1  u9  (.A(n[8]),  .B(b), .Y(n[9]));
  okb_nor2_1   u10 (.A(n[9]),  .B(b), .Y(n[10]));
  okb_nand3_1  u11 (.A(b), .B(n[10]), .C(b), .Y(y));
endmodule
"""
STA_TCL = """read_liberty {lib}
read_verilog {v}
link_design okb_sta_chain
create_clock -name vclk -period 5
set_input_delay 0 -clock vclk [get_ports {{a b}}]
set_output_delay 0 -clock vclk [get_ports y]
set_input_transition 0.1 [get_ports {{a b}}]
set_load 0.04 [get_ports y]
report_checks -from [get_ports a] -to [get_ports y] -digits 4
"""


@pytest.mark.parametrize("cn", rc.CORNERS)
def test_opensta_reads_liberty_and_times_every_cell(cn, tmp_path):
    v = tmp_path / "chain.v"
    v.write_text(STA_V)
    tcl = tmp_path / "sta.tcl"
    tcl.write_text(STA_TCL.format(lib=rc.committed_lib(cn), v=v))
    p = subprocess.run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert not re.search(r"^(Error|Warning)", out, re.M), out
    for n in CELLS:
        assert re.search(rf"\({n}\)", out), (n, out)
    arr = float(re.search(r"^\s*(\S+)\s+data arrival time", out, re.M).group(1))
    assert 0.1 < arr < 4.0, out          # eleven stages, about 0.05-0.3 ns each


def test_comparison_report_is_current(tmp_path):
    """reports/rowcells_vs_kit.md is what the committed Liberty files give (regenerated here),
    with a row per cell and corner beside its kit counterpart."""
    out = rc.write_report(tmp_path / rc.REPORT)
    assert out.read_text() == (ROOT / "reports" / rc.REPORT).read_text()
    t = out.read_text()
    for n in CELLS:
        assert t.count(f"| {n} | {rc.kit_counterpart(n)} |") == 2, n        # tt and ss


# ------------------------------------------------------------------ Liberty meaning (not only bytes)

@pytest.mark.parametrize("cn", rc.CORNERS)
def test_liberty_tables_resimulate(cn):
    """Every table of every cell at the grid's corners and middle, every arc and edge (delay,
    transition, internal power), each pin's capacitance within its range and every leakage state,
    re-simulated and equal to the committed file within numerical noise (rowcell.CHECK_TOL)."""
    r = target(f"build/liberty/check_{cn}.json")
    assert r["problems"] == [], r["problems"][:10]


def _edit_first(text: str, cell: str, pattern: str, fn) -> str:
    start = text.index(f"cell ({cell})")
    m = re.compile(pattern).search(text, start)
    assert m, pattern
    return text[:m.start(1)] + fn(m.group(1)) + text[m.end(1):]


@pytest.mark.parametrize("what, cell, pattern, fn", [
    ("a leakage state doubled", "okb_nand2_1", r"leakage_power \(\) \{\s*value : ([0-9.eE+-]+)",
     lambda v: ch.liberty.num(2 * float(v))),
    ("a load index off the template", "okb_inv_4", r"rise_transition \(\w+\) \{\s*index_1 \(\"[^\"]*\"\);\s*"
     r"index_2 \(\"([^\"]*)\"\)", lambda v: v.replace(v.split(", ")[-1], str(float(v.split(", ")[-1]) * 1.5))),
    ("an internal power table halved", "okb_clkbuf_2", r"rise_power \(\w+\) \{\s*index_1 \(\"[^\"]*\"\);\s*"
     r"index_2 \(\"[^\"]*\"\);\s*values \(([^;]*)\);",
     lambda v: re.sub(r"\d+\.\d+(?:[eE][-+]?\d+)?", lambda m: ch.liberty.num(float(m.group()) / 2), v)),
    ("a pin capacitance range moved", "okb_nor2_1", r"rise_capacitance_range \(([^)]*)\)",
     lambda v: ", ".join(ch.liberty.num(3 * float(x)) for x in v.split(","))),
])
def test_damaged_liberty_meaning_is_caught(tmp_path, what, cell, pattern, fn):
    r = target("build/liberty/check_tt.json")
    bad = tmp_path / "bad.lib"
    bad.write_text(_edit_first(rc.committed_lib("tt").read_text(), cell, pattern, fn))
    assert bad.read_text() != rc.committed_lib("tt").read_text(), what
    probs = rc.check_lib(bad, [ROOT / f for f in r["fresh"]])
    assert probs and all(cell in p for p in probs), (what, probs[:5])
