"""Row cells (issue 5): okb_inv_2, okb_clkbuf_2, okb_clkbuf_4 on the kit's CoreSite row.

Rebuilt from source: kit DRC (--no_density) zero on each cell and on an abutted array (two rows
sharing a rail, cells as drawn and mirrored), LVS against the hand CDL, Magic extraction; the
Liberty files characterised on the extracted netlists at tt and ss equal the committed ones byte
for byte; one arc per cell re-simulates within 10 % of its table (the brief's threshold); a
Liberty copy with one cell's delays halved is caught; OpenSTA reads both Liberty files and
reports a path through every cell; LEF and Verilog equal the committed ones, LEF pins sit on
the drawn shapes, the Verilog models simulate, no cell equals a kit cell (XOR).

Everything is built under build/tests/test_55_rowcells/. About 4-5 min on 2 cores, most of it
the two full Liberty grids (3 cells x 49 points x 2 corners).
"""
from __future__ import annotations

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from keeperbench import ROOT, kit, kitxor, pincheck, views
from keeperbench import characterise as ch
from keeperbench.cells import rowcell as rc
from keeperbench.flow import CellFlow

CELLS = rc.ROW_CELLS
pytestmark = pytest.mark.xdist_group("rowcells")


@pytest.fixture(scope="module")
def flows(build_root):
    fl = {n: CellFlow(n, build=build_root) for n in (*CELLS, "okb_row_array")}
    for f in fl.values():
        f.build()
    return fl


@pytest.fixture(scope="module")
def drc_counts(flows):
    with ThreadPoolExecutor(2) as pool:
        return dict(zip(flows, pool.map(lambda f: f.drc(), flows.values())))


@pytest.fixture(scope="module")
def pex(flows):
    return {n: flows[n].extract() for n in CELLS}


@pytest.fixture(scope="module")
def libs(pex, build_root):
    """Both corners regenerated from the extracted netlists."""
    return {cn: rc.write_liberty(cn, build_root / f"{rc.lib_name(cn)}.lib", pex,
                                 run_dir=build_root / f"char_{cn}")
            for cn in rc.CORNERS}


# ------------------------------------------------------------------ layout checks

@pytest.mark.parametrize("name", [*CELLS, "okb_row_array"])
def test_drc_zero(drc_counts, name):
    assert drc_counts[name] == {}, drc_counts[name]


def test_array_abuts_every_cell_both_ways(flows):
    arr = flows["okb_row_array"].layout()
    f = rc.frame()
    assert arr.height == pytest.approx(2 * f.height)
    assert arr.width == pytest.approx(2 * sum(flows[n].layout().width for n in CELLS)
                                      + 2 * flows["okb_inv_2"].layout().width)


@pytest.mark.parametrize("name", CELLS)
def test_lvs_match(flows, name):
    assert flows[name].lvs()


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
    for n, p in pex.items():
        t = p.read_text()
        assert re.search(rf"^\.subckt {n} ", t, re.M), n
        assert len(re.findall(r"sg13_lv_nmos", t)) >= 2 and len(re.findall(r"sg13_lv_pmos", t)) >= 2, n
        assert re.search(r"^C\d+ ", t, re.M), n          # coupling / ground capacitors


def test_not_a_kit_cell(flows, build_root):
    res = kitxor.check([(n, flows[n].gds) for n in CELLS], run_dir=build_root / "xor")
    for r in res:
        assert r.ok, (r.cell, r.equal)


# ------------------------------------------------------------------ views

@pytest.mark.parametrize("name", CELLS)
def test_lef_and_verilog_equal_committed(flows, name, build_root):
    same = views.compare_committed(name, build=build_root)
    assert same == {"lef": True, "verilog": True}, same
    t = (ROOT / "lef" / f"{name}.lef").read_text()
    assert f"SITE {rc.SITE} ;" in t and "CLASS CORE ;" in t
    r = pincheck.check(name, gds=flows[name].gds, lef=ROOT / "lef" / f"{name}.lef",
                       run_dir=build_root / f"pc_{name}")
    assert r.ok, r.problems


def test_verilog_models_simulate(tmp_path):
    tb = tmp_path / "tb.v"
    tb.write_text("""`timescale 1ns/1ps
module tb; reg a = 0; wire y, x2, x4; integer bad = 0;
  okb_inv_2 i0 (.A(a), .Y(y)); okb_clkbuf_2 b2 (.A(a), .X(x2)); okb_clkbuf_4 b4 (.A(a), .X(x4));
  initial begin
    #5 if (y !== 1 || x2 !== 0 || x4 !== 0) bad = bad + 1;
    a = 1; #0.01 if (x4 !== 0) bad = bad + 1;      // not yet: the specify delay holds it
    #5 if (y !== 0 || x2 !== 1 || x4 !== 1) bad = bad + 1;
    if (bad == 0) $display("TB PASS"); else $display("TB FAIL %0d", bad);
    $finish;
  end
endmodule
""")
    exe = tmp_path / "tb.vvp"
    srcs = [str(ROOT / "verilog" / f"{n}.v") for n in CELLS]
    subprocess.run(["iverilog", "-gspecify", "-o", str(exe), str(tb), *srcs], check=True)
    out = subprocess.run(["vvp", str(exe)], capture_output=True, text=True, check=True).stdout
    assert "TB PASS" in out, out


# ------------------------------------------------------------------ Liberty

@pytest.mark.parametrize("cn", rc.CORNERS)
def test_liberty_regenerated_equals_committed(libs, cn):
    assert libs[cn].read_bytes() == rc.committed_lib(cn).read_bytes()


@pytest.mark.parametrize("cn", rc.CORNERS)
def test_liberty_content(cn):
    lib = rc.committed_lib(cn)
    t = lib.read_text()
    for n in CELLS:
        tabs = ch.lib_tables(lib, n)
        out = "Y" if n == "okb_inv_2" else "X"
        for k in ch.TIMING_KINDS:
            i1, i2, rows = tabs[("A", out, k)]
            assert len(i1) == 7 and len(i2) == 7
            assert all(v > 0 for r in rows for v in r), (n, k)
        assert f'cell_footprint : "{n}";' in t
    # the x4 buffer drives the column's estimated precharge load faster than the x2
    cl = rc.column_precharge_load()["total_pf"]
    assert 0.01 < cl < 0.3

    def trans(n):
        i1, i2, rows = ch.lib_tables(lib, n)[("A", "X", "rise_transition")]
        j = next(k for k, v in enumerate(i2) if v >= cl)
        return rows[1][j]
    assert trans("okb_clkbuf_4") < trans("okb_clkbuf_2")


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


STA_V = """module okb_sta_chain (input a, output y);
  wire n1, n2;
  okb_inv_2 u1 (.A(a), .Y(n1));
  okb_clkbuf_2 u2 (.A(n1), .X(n2));
  okb_clkbuf_4 u3 (.A(n2), .X(y));
endmodule
"""
STA_TCL = """read_liberty {lib}
read_verilog {v}
link_design okb_sta_chain
create_clock -name vclk -period 2
set_input_delay 0 -clock vclk [get_ports a]
set_output_delay 0 -clock vclk [get_ports y]
set_input_transition 0.1 [get_ports a]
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
    assert 0.1 < arr < 2.0, out
