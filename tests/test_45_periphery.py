"""Read-path periphery (issue 5): the footed read-select driver (rs_driver) and the global
bit-line merge (gbl_merge, with its 4-input instance gbl_merge4). Rebuilt from source: DRC alone
and abutted, LVS against the hand CDL, extraction, benches at tt and ss on the extracted
netlists, views; the planted fault (CLK and SEL swapped on the driver's evaluate stack) caught.

Bounds are set from what the function needs (an edge inside its half cycle, full swing, no false
select), with the measured values in the comments (extracted, tcyc 2 ns)."""
import subprocess

import pytest

from keeperbench import ROOT, drc, lvs, magic, pincheck, spice, views
from keeperbench.cells import gbl_merge, rs_driver
from keeperbench.corners import corner
from keeperbench.errors import FlowError
from keeperbench.flow import CellFlow
from conftest import cell_target

CELLS = ["rs_driver", "gbl_merge", "gbl_merge4"]
ARRAYS = ["rs_driver_stack", "rs_driver_row", "gbl_merge_pair"]
HALF = 1e-9          # half of the benches' 2 ns cycle: every edge must land inside it


@pytest.fixture(scope="module")
def flows():
    return {n: CellFlow(n) for n in CELLS + ARRAYS}


@pytest.mark.parametrize("name", CELLS + ARRAYS)
def test_drc_zero(name):
    """The kit's DRC on every cell and abutment array (flow targets)."""
    d = cell_target(name, "drc.json")
    assert d["counts"] == {}, d


def test_abutment_arrays_are_what_they_claim(flows):
    r = flows["rs_driver"].rules
    d = flows["rs_driver"].layout()
    assert flows["rs_driver_stack"].layout().height == pytest.approx(4 * r.height)
    row = flows["rs_driver_row"].layout()
    assert row.width > d.width and row.height == pytest.approx(2 * r.height)
    assert flows["gbl_merge_pair"].layout().width == pytest.approx(2 * r.pitch_x)


@pytest.mark.parametrize("name", CELLS)
def test_lvs(name):
    assert cell_target(name, "lvs.json")["match"]


def test_driver_pitch_matched(flows):
    r = flows["rs_driver"].rules
    d = flows["rs_driver"].layout()
    assert d.height == pytest.approx(r.height)
    ports = {p.name: p for p in d.ports}
    assert set(ports) == {"CLK", "SEL", "RS", "VDD", "VSS"}
    rs = ports["RS"]
    assert rs.layer == "m3" and rs.rect.cy == pytest.approx(r["metal3"]["rs0_y"])
    assert rs.rect.x2 == pytest.approx(d.width)                    # lands on the row's RS0 track
    assert ports["VSS"].rect.cy == pytest.approx(0) and ports["VDD"].rect.cy == pytest.approx(r.height)
    clk = ports["CLK"].rect
    assert ports["CLK"].layer == "m2" and clk.y1 == 0 and clk.y2 == pytest.approx(r.height)
    assert ports["SEL"].rect.cy == pytest.approx(r["rs_driver"]["sel_y"]) and ports["SEL"].rect.x1 == 0


def test_merge_at_slice_pitch_and_fan_in_typed(flows):
    r = flows["gbl_merge"].rules
    m = flows["gbl_merge"].layout()
    assert m.width == pytest.approx(r.pitch_x) and m.height == pytest.approx(r["gbl_merge"]["height"])
    ins = sorted(p.name for p in m.ports if p.name.startswith("IN"))
    assert ins == [f"IN{i}" for i in range(8)]
    assert all(p.rect.y2 == pytest.approx(m.height) for p in m.ports if p.name.startswith("IN"))
    assert len([p for p in flows["gbl_merge4"].layout().ports if p.name.startswith("IN")]) == 4
    for bad in ("8", 8.0, True, 0):
        with pytest.raises(FlowError, match="fan_in"):
            gbl_merge.create_layout(r, fan_in=bad)
    with pytest.raises(FlowError, match="does not fit"):
        gbl_merge.create_layout(r, fan_in=12)


@pytest.fixture(scope="module")
def drv_meas():
    return {cn: cell_target("rs_driver", f"measure_{cn}.json") for cn in ("tt", "ss")}


@pytest.fixture(scope="module")
def gbl_meas():
    return {cn: cell_target("gbl_merge", f"measure_{cn}.json") for cn in ("tt", "ss")}


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_rs_driver_benches(drv_meas, cn):
    m = drv_meas[cn]
    v = corner(cn).vdd
    assert m["netlist"] == "rs_driver.pex.spice"
    # the load is the word's RS line: 32 extracted bit cells (measured 107 fF)
    assert 60e-15 < m["rs_load"]["c_line_f"] < 160e-15
    # CLK -> RS inside the evaluate half with room for the read (tt 307 ps, ss 441 ps)
    assert 0 < m["delay_clk_to_rs_s"] < (0.40e-9 if cn == "tt" else 0.57e-9)
    assert m["rs_late_in_selected_evaluate_v"] > 0.95 * v
    # reset inside the precharge half (tt 414 ps, ss 670 ps)
    assert 0 < m["reset_clk_fall_to_rs_fall_s"] < 0.8 * HALF
    # unselected words stay unselected; the clock does not kick X (tt/ss +32 mV; CLK on top: +68 mV)
    assert m["rs_max_steady_unselected_v"] < 0.05 * v
    assert m["x_droop_steady_unselected_v"] < 0.05 * v
    assert m["x_clock_kick_unselected_v"] < 0.05
    # a read charges the line: energy at least C V^2, and not more than twice it (tt 195 fJ)
    cv2 = m["rs_load"]["c_line_f"] * v * v
    assert cv2 < m["energy_read_cycle_j"] < 2 * cv2
    assert 0 < m["energy_idle_cycle_j"] < 0.05 * m["energy_read_cycle_j"]
    leak = m["leakage_select_low"]
    for k, s in leak.items():
        assert s["x_v"] > 0.95 * v and s["rs_v"] < 0.05 * v, k       # the hold state is the real one
        assert s["input_current_a"] > 0                               # input sources are counted
    for st in ("precharge", "evaluate"):
        p25, p125 = leak[f"{st}_hold_25C"]["power_w"], leak[f"{st}_hold_125C"]["power_w"]
        assert 0 < p25 < p125 < 100e-9                               # tt: 0.24 nW, 12 nW
    assert m["area_um2"] == pytest.approx(m["size_um"][0] * m["size_um"][1], rel=1e-3)


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_gbl_merge_benches(gbl_meas, cn):
    m = gbl_meas[cn]
    v = corner(cn).vdd
    assert m["netlist"] == "gbl_merge.pex.spice" and m["inputs_used"] == 4 and m["fan_in"] == 8
    # IN -> OUT well inside the evaluate half (tt 110 ps)
    assert 0 < m["delay_in_to_out_s"] < (0.2e-9 if cn == "tt" else 0.3e-9)
    assert m["out_late_in_read_evaluate_v"] > 0.95 * v
    assert 0 < m["reset_clk_fall_to_out_fall_s"] < 0.8 * HALF
    assert m["x_after_precharge_v"] > 0.95 * v
    assert m["out_glitch_idle_v"] < 0.05 * v and m["x_droop_idle_evaluate_v"] < 0.05 * v
    assert 0 < m["energy_idle_cycle_j"] < m["energy_read_cycle_j"]
    for k, s in m["leakage_inputs_low"].items():
        assert s["x_v"] > 0.95 * v and s["out_v"] < 0.05 * v, k
        assert s["input_current_a"] > 0 and s["power_w"] > 0
    # the 4 unused inputs cost capacitance, delay and leakage against the 4-input instance
    # (tt: +2.7 fF on X, +16 ps, +60 pW at 25 C)
    c = m["unused_inputs_cost"]
    four = m["four_input_instance"]
    assert 0.5e-15 < c["extra_x_capacitance_f"] < 10e-15
    assert 0 < c["extra_delay_s"] and c["extra_delay_rel"] < 0.5
    assert four["delay_in_to_out_s"] < m["delay_in_to_out_s"]
    assert all(x > 0 for x in c["extra_leakage_power_w"].values())


# --- the planted fault: CLK and SEL swapped on the evaluate stack ------------------------------
@pytest.fixture(scope="module")
def swapped(flows, build_root):
    bad = rs_driver.create_swapped(flows["rs_driver"].rules)
    out = build_root / bad.name
    g = magic.draw(bad, out)
    cdl = out / f"{bad.name}.cdl"
    cdl.write_text((ROOT / "cdl" / "rs_driver.cdl").read_text().replace("rs_driver", bad.name))
    return bad, g, cdl, out


def test_swapped_stack_is_the_only_difference(flows, swapped):
    good, bad = flows["rs_driver"].layout(), swapped[0]
    assert (good.width, good.height) == (bad.width, bad.height)
    assert sorted(l for l, _ in good.shapes) == sorted(l for l, _ in bad.shapes)


def test_swapped_stack_fails_lvs(swapped):
    bad, g, cdl, out = swapped
    assert not lvs.run(g, cdl, bad.name, out / "lvs").match


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_swapped_stack_seen_by_the_delay_bench(flows, swapped, drv_meas, cn):
    """The read is about 1 % faster with CLK on top (MID is already low), so the delay alone
    cannot tell; the same bench sees the clock kick onto X of every unselected word."""
    bad, g, _, out = swapped
    pex = magic.extract(g, bad.name, out / f"{bad.name}.pex.spice")
    c = corner(cn)
    r = rs_driver.tran_results(spice.run(rs_driver.tran_job(pex, c, out / f"sim_{cn}",
                                                            drv_meas[cn]["rs_load"]["c_line_f"])), c.vdd)
    assert r["x_clock_kick_unselected_v"] > 0.05                          # tt/ss: +68 mV
    assert r["x_clock_kick_unselected_v"] > 1.5 * drv_meas[cn]["x_clock_kick_unselected_v"]


# --- views -------------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["rs_driver", "gbl_merge"])
def test_lef_regenerated_equals_committed_and_pins_on_shapes(flows, build_root, name):
    lef = views.write_lef(flows[name].layout(), build_root / name / f"{name}.lef")
    assert (ROOT / "lef" / f"{name}.lef").read_bytes() == lef.read_bytes()
    pins = views.read_lef_pins(lef)
    assert set(pins) == {p.name for p in flows[name].layout().ports}
    r = pincheck.check(name, gds=cell_target(name, f"{name}.gds"), lef=lef, run_dir=build_root / name / "pc")
    assert r.ok, r.problems


@pytest.mark.parametrize("name", ["rs_driver", "gbl_merge"])
def test_verilog_committed_equals_regenerated(name):
    """The model's delays come from the cell's tt measurement (the flow's measure_tt.json)."""
    assert cell_target(name, "views.json") == {"lef": True, "verilog": True}


TB = {
    "rs_driver": r"""
`timescale 1ns/1ps
module tb;
  reg CLK = 0, SEL = 0; wire RS; supply1 VDD; supply0 VSS; integer bad = 0;
  rs_driver dut (.CLK(CLK), .SEL(SEL), .RS(RS), .VDD(VDD), .VSS(VSS));
  task chk(input e); begin if (RS !== e) begin bad = bad + 1; $display("FAIL t=%0t RS=%b want %b", $time, RS, e); end end endtask
  initial begin
    SEL = 1; #2 chk(0); CLK = 1; #2 chk(1); SEL = 0; #2 chk(1);   // held by the keeper
    CLK = 0; #2 chk(0); CLK = 1; #2 chk(0);                        // not selected
    SEL = 1; #2 chk(1); CLK = 0; #2 chk(0);
    if (bad == 0) $display("TB PASS"); else $display("TB FAIL %0d", bad);
    $finish;
  end
endmodule
""",
    "gbl_merge": r"""
`timescale 1ns/1ps
module tb;
  reg CLK = 0; reg [7:0] IN = 0; wire OUT; supply1 VDD; supply0 VSS; integer bad = 0;
  gbl_merge dut (.IN0(IN[0]), .IN1(IN[1]), .IN2(IN[2]), .IN3(IN[3]), .IN4(IN[4]), .IN5(IN[5]),
                 .IN6(IN[6]), .IN7(IN[7]), .CLK(CLK), .OUT(OUT), .VDD(VDD), .VSS(VSS));
  task chk(input e); begin if (OUT !== e) begin bad = bad + 1; $display("FAIL t=%0t OUT=%b want %b", $time, OUT, e); end end endtask
  initial begin
    CLK = 1; #2 chk(0); IN[2] = 1; #2 chk(1); IN[2] = 0; #2 chk(1);   // held until precharge
    CLK = 0; #2 chk(0); CLK = 1; #2 chk(0); IN[7] = 1; #2 chk(1);
    CLK = 0; IN[7] = 0; #2 chk(0);
    if (bad == 0) $display("TB PASS"); else $display("TB FAIL %0d", bad);
    $finish;
  end
endmodule
""",
}


@pytest.mark.parametrize("name", ["rs_driver", "gbl_merge"])
@pytest.mark.parametrize("flags", [["-g2012"], ["-g2012", "-gspecify"]])
def test_verilog_compiles_and_behaves(build_root, name, flags):
    model = ROOT / "verilog" / f"{name}.v"
    tb = build_root / f"tb_{name}.v"
    tb.write_text(TB[name])
    exe = build_root / (f"tb_{name}" + "".join(flags).replace("-", "_"))
    p = subprocess.run(["iverilog", *flags, "-o", str(exe), str(model), str(tb)], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=60)
    assert "TB PASS" in r.stdout, r.stdout + r.stderr


# --- the rule-file keys of the periphery -------------------------------------------------------
def _rules_variant(tmp_path, old, new):
    import re

    from keeperbench import rules
    src = rules.RULE_FILE.read_text()
    assert re.search(old, src, re.M), old
    p = tmp_path / "slice.toml"
    p.write_text(re.sub(old, new, src, count=1, flags=re.M))
    return rules.load(p)


def test_rule_sel_track_validated(tmp_path):
    with pytest.raises(FlowError, match="rs_driver.sel_y .* lies on a shared rail"):
        _rules_variant(tmp_path, r"^sel_y = [0-9.]+", "sel_y = 0.10")
    with pytest.raises(FlowError, match="closer than Metal3 width \\+ space .* metal3.rs0_y"):
        _rules_variant(tmp_path, r"^sel_y = [0-9.]+", "sel_y = 1.30")


def test_rule_merge_keys_validated(tmp_path):
    with pytest.raises(FlowError, match="gbl_merge.clk_y .* on a rail"):
        _rules_variant(tmp_path, r"^clk_y = 1\.05", "clk_y = 0.10")
    with pytest.raises(FlowError, match="gbl_merge.out_x is too near the slice edge"):
        _rules_variant(tmp_path, r"^out_x = [0-9.]+", "out_x = 0.05")
    r = _rules_variant(tmp_path, r"^height = 7\.45", "height = 6.80")
    with pytest.raises(FlowError, match="gbl_merge.height 6.8 too small"):
        gbl_merge.create_layout(r)
