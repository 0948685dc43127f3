"""Views: the LEF is generated from the layout, deterministic, equal to the committed one, and its
pins sit on the drawn shapes (a moved pin is caught); the Verilog model compiles and behaves."""
import re
import subprocess

import pytest

from keeperbench import ROOT, pincheck, views
from keeperbench.flow import CellFlow
from conftest import cell_target


@pytest.fixture(scope="module")
def bc():
    f = CellFlow("bitcell")
    cell_target("bitcell", "bitcell.gds")          # the flow's draw target
    return f


@pytest.fixture(scope="module")
def lef(bc, build_root):
    return views.write_lef(bc.layout(), build_root / "bitcell" / "bitcell.lef")


def test_lef_from_layout(bc, lef):
    c = bc.layout()
    t = lef.read_text()
    assert f"SIZE {c.width:.3f} BY {c.height:.3f} ;" in t
    assert "ORIGIN 0 0 ;" in t and "SYMMETRY X Y ;" in t
    pins = views.read_lef_pins(lef)
    assert set(pins) == {p.name for p in c.ports}
    for p in c.ports:
        lay = views.LEF_LAYER[p.layer]
        assert (lay, (p.rect.x1, p.rect.y1, p.rect.x2, p.rect.y2)) in pins[p.name]
        block = t[t.index(f"  PIN {p.name}\n"):t.index(f"  END {p.name}\n")]
        assert f"DIRECTION {p.direction.upper()} ;" in block and f"USE {p.use.upper()} ;" in block
    # only the kit's routing layer names
    assert set(re.findall(r"LAYER (\S+) ;", t)) <= {"Metal1", "Metal2", "Metal3"}
    assert len(t.splitlines()) < 200


def test_lef_obs_is_exactly_the_non_pin_metal(bc, lef):
    """OBS rects cover (drawn metal - pin shapes) exactly: nothing lost, nothing added."""
    c = bc.layout()
    t = lef.read_text()
    obs = {}
    layer = None
    for ln in t[t.index("  OBS"):].splitlines():
        tok = ln.split()
        if tok[:1] == ["LAYER"]:
            layer = tok[1]
        elif tok[:1] == ["RECT"]:
            obs.setdefault(layer, []).append(tuple(round(float(v) * 1000) for v in tok[1:5]))
    for lay in views.LEF_ORDER:
        drawn = [views._i(r) for l, r in c.shapes if views.LEF_LAYER.get(l) == lay]
        pins = [views._i(p.rect) for p in c.ports if views.LEF_LAYER[p.layer] == lay]
        got = obs.get(lay, [])
        assert not views._sweep(got, drawn), f"{lay}: OBS outside the drawn metal"
        for g in got:
            assert not any(g[0] < q[2] and q[0] < g[2] and g[1] < q[3] and q[1] < g[3] for q in pins), \
                f"{lay}: OBS {g} overlaps a pin"
        assert not views._sweep(drawn, got + pins), f"{lay}: drawn metal neither pin nor OBS"
        for g in got:
            assert views._sweep([g], [o for o in got if o != g]), f"{lay}: OBS {g} is redundant"


def test_lef_deterministic_and_committed(bc, lef, build_root):
    again = views.write_lef(bc.layout(), build_root / "again.lef")
    assert again.read_bytes() == lef.read_bytes()
    assert views.compare_committed("bitcell", build=build_root)["lef"]
    assert (ROOT / "lef" / "bitcell.lef").read_bytes() == lef.read_bytes()


def test_pins_on_shapes(bc, lef, build_root):
    r = pincheck.check("bitcell", gds=bc.gds, lef=lef, run_dir=build_root / "pc_ok")
    assert r.ok, r.problems
    assert set(r.detail["gds_pins"]) == {p.name for p in bc.layout().ports}
    # the committed LEF too, against the GDS rebuilt from source
    r = pincheck.check("bitcell", gds=bc.gds, lef=ROOT / "lef" / "bitcell.lef", run_dir=build_root / "pc_c")
    assert r.ok, r.problems


@pytest.mark.parametrize("pin, dx, dy", [("LBL0", 0.5, 0.0),     # off into empty Metal2
                                         ("RS0", 0.0, 0.42),     # onto RS1's Metal3
                                         ("VDD", 0.0, -0.2)])    # half off the rail
def test_damaged_lef_pin_moved_is_caught(bc, lef, build_root, pin, dx, dy):
    bad = build_root / f"bad_{pin}.lef"
    bad.write_text(pincheck.move_pin_rect(lef.read_text(), pin, dx, dy))
    r = pincheck.check("bitcell", gds=bc.gds, lef=bad, run_dir=build_root / f"pc_{pin}")
    assert not r.ok
    assert all(f"pin {pin} " in m for m in r.problems), r.problems


def test_damaged_lef_pin_missing_is_caught(bc, lef, build_root):
    t = lef.read_text()
    bad = build_root / "bad_missing.lef"
    bad.write_text(t[:t.index("  PIN DIN\n")] + t[t.index("  END DIN\n") + len("  END DIN\n"):])
    r = pincheck.check("bitcell", gds=bc.gds, lef=bad, run_dir=build_root / "pc_missing")
    assert not r.ok and any("DIN" in m and "missing" in m for m in r.problems)


# --- Verilog ---------------------------------------------------------------------------------
TB = r"""
`timescale 1ns/1ps
module tb;
  reg DIN = 0, RS0 = 0, RS1 = 0, WWL = 0;
  wire LBL0, LBL1;
  supply1 VDD; supply0 VSS;
  pullup (LBL0);            // the precharge holds the bit lines high
  pullup (LBL1);
  integer bad = 0;
  bitcell dut (.LBL0(LBL0), .LBL1(LBL1), .DIN(DIN), .RS0(RS0), .RS1(RS1), .WWL(WWL), .VDD(VDD), .VSS(VSS));
  task write(input v); begin DIN = v; #1 WWL = 1; #1 WWL = 0; #1 DIN = ~v; #1; end endtask
  task read(input v); begin
    #1 if (LBL0 !== 1'b1 || LBL1 !== 1'b1) begin bad = bad + 1; $display("FAIL idle %b %b", LBL0, LBL1); end
    RS0 = 1; #1 if (LBL0 !== (v ? 1'b1 : 1'b0)) begin bad = bad + 1; $display("FAIL port0 bit %b LBL0 %b", v, LBL0); end
    RS0 = 0; RS1 = 1; #1 if (LBL1 !== (v ? 1'b0 : 1'b1)) begin bad = bad + 1; $display("FAIL port1 bit %b LBL1 %b", v, LBL1); end
    RS1 = 0; #1;
  end endtask
  initial begin
    write(1); read(1); read(1);
    write(0); read(0);
    write(1); RS0 = 1; RS1 = 1; #1      // both ports at once
    if (LBL0 !== 1'b1 || LBL1 !== 1'b0) begin bad = bad + 1; $display("FAIL dual read"); end
    RS0 = 0; RS1 = 0;
    if (bad == 0) $display("TB PASS"); else $display("TB FAIL %0d", bad);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def model(build_root):
    m = views.load_measure("bitcell")  # build/bitcell/measure_tt.json, when measured
    p = build_root / "bitcell.v"
    p.write_text(views.bitcell_model("bitcell", m))
    return p


def test_verilog_deterministic():
    m = {"write1_s": 1.0e-10, "write0_s": 4.0e-11, "corner": "tt", "netlist": "x.pex.spice"}
    a, b = views.bitcell_model("bitcell", m), views.bitcell_model("bitcell", dict(m))
    assert a == b
    assert "specparam tWRITE1 = 0.100;" in a and "specparam tWRITE0 = 0.040;" in a
    assert "specify" in a and "endspecify" in a
    assert "assign (strong0, highz1) LBL1 = ~(RS1 & Q);" in a


@pytest.mark.parametrize("flags", [["-g2012"], ["-g2012", "-gspecify"]])
def test_verilog_compiles_and_writes_reads(model, build_root, flags):
    tb = build_root / "tb_bitcell.v"
    tb.write_text(TB)
    exe = build_root / ("tb" + "".join(flags).replace("-", "_"))
    p = subprocess.run(["iverilog", *flags, "-o", str(exe), str(model), str(tb)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=60)
    assert "TB PASS" in r.stdout, r.stdout + r.stderr


def test_verilog_committed_compiles():
    p = subprocess.run(["iverilog", "-g2012", "-o", "/dev/null", str(ROOT / "verilog" / "bitcell.v")],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
