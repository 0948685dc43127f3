"""Static reference tag comparator (issue 14): match = AND over i of (a[i] XNOR b[i]), the
function of tagcmp20 built the usual digital way (static_tag/tag.v).

build()    Yosys + ABC onto sg13g2_xor2_1 / xnor2_1 with nand4_1 / nor4_1 / or4_1 only
           (static_tag/synth.tcl), a formal proof against the RTL (static_tag/equiv.tcl, on the
           mapped and on the routed netlist), OpenROAD-flow-scripts place and route, the kit's
           KLayout DRC and LVS of the merged GDS, OpenRCX parasitics turned into a SPICE netlist
           over the kit's cell netlists. The flow steps are keeperbench.static_ref's (the static
           read column), pointed at this block.
measure()  the tag benches of keeperbench.tagbench (style 'static'): compare delay from the last
           tag bit to MATCH, energy per match and one-bit-mismatch compare, leakage with MATCH
           high and low at 25 and 125 C, UNA with noise on every tag bit.

Everything lands in build/static_tag/ (build/static_tag_N/ for another width N).
Run as `python -m keeperbench.static_tag build [--bits N]` or `... measure --corner tt`.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from keeperbench import BUILD, ROOT, kit, static_ref
from keeperbench import tagbench as tb
from keeperbench.corners import corner
from keeperbench.errors import FlowError

CELL = "static_tag"
NICK = "static_tag"
SRC = ROOT / "static_tag"
BITS = 20
ALLOWED = ("sg13g2_xor2_1", "sg13g2_xnor2_1", "sg13g2_nand4_1", "sg13g2_nor4_1", "sg13g2_or4_1")


def out_dir(bits: int = BITS) -> Path:
    return BUILD / (CELL if bits == BITS else f"{CELL}_{bits}")


def _env(**kw) -> dict:
    e = kit.env()
    e.update({k: str(v) for k, v in kw.items()})
    return e


def _counts(netlist: Path) -> dict:
    counts: dict[str, int] = {}
    for m in re.finditer(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", netlist.read_text(), re.M):
        counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return dict(sorted(counts.items()))


def _check(counts: dict, step: str, log: Path) -> None:
    bad = sorted(set(counts) - set(ALLOWED))
    if bad:
        raise FlowError(f"netlist holds cells outside {ALLOWED}: {bad}", cell=CELL, step=step, log=str(log))


def synthesize(bits: int, out: Path) -> Path:
    d = out / "synth"
    d.mkdir(parents=True, exist_ok=True)
    static_ref._run([kit.tool("yosys"), "-c", str(SRC / "synth.tcl")], "synth", d / "synth.log", d,
                    _env(ST_SRC=SRC, ST_OUT=d, ST_LIB=kit.stdcell("lib_tt"), ST_N=bits), cell=CELL)
    return d / "tag_mapped.v"


def prove(netlist: Path, bits: int, out: Path, tag: str) -> bool:
    d = out / "equiv"
    d.mkdir(parents=True, exist_ok=True)
    text = static_ref._run([kit.tool("yosys"), "-c", str(SRC / "equiv.tcl")], "equivalence", d / f"{tag}.log", d,
                           _env(ST_SRC=SRC, ST_GATE=netlist, ST_OUT=d / tag, ST_LIB=kit.stdcell("lib_tt"), ST_N=bits),
                           cell=CELL)
    if "Equivalence successfully proven!" not in text:
        raise FlowError(f"{netlist.name} not proven equal to tag.v", cell=CELL, step="equivalence",
                        log=str(d / f"{tag}.log"))
    return True


def spice_netlist(res: Path, out: Path) -> dict:
    """The routed block (logic cells; fillers and decaps only touch the rails) as a subcircuit
    over the kit's cell netlists, with the OpenRCX resistors and capacitors."""
    pins, gcap, ccap, rs = static_ref._parse_spef(res / "6_final.spef")
    cdl_pins = static_ref._subckt_pins(kit.stdcell("cdl"))
    sp_pins = static_ref._subckt_pins(kit.stdcell("spice"))
    ports, insts = static_ref._cdl_instances(out / "signoff" / f"{CELL}.cdl", CELL)
    node = static_ref._node
    sig = [p for p in ports if p not in ("VDD", "VSS")]
    lines = [f"* {CELL}: routed block, logic cells (fillers/decaps left out), OpenRCX parasitics",
             f".subckt {CELL} {' '.join(node(p) for p in sig)} VDD VSS"]
    for name, master, nets in insts:
        if static_ref.PHYSICAL.match(master):
            continue
        conn = dict(zip(cdl_pins[master], nets))
        args = []
        for p in sp_pins[master]:
            net = conn[p]
            if net in ("VDD", "VSS"):
                args.append(net)
            elif f"{name}:{p}" in pins:
                args.append(node(f"{name}:{p}"))
            else:
                raise FlowError(f"pin {name}:{p} (net {net}) has no node in the SPEF", cell=CELL, step="extract")
        lines.append(f"X{name} {' '.join(args)} {master}")
    for i, (a, b, r) in enumerate(rs):
        lines.append(f"R{i} {node(a)} {node(b)} {r:.6g}")
    k = 0
    for n, c in gcap:
        if c > 0:
            lines.append(f"C{k} {node(n)} 0 {c:.6g}")
            k += 1
    for (a, b), c in ccap.items():
        if c > 0:
            lines.append(f"C{k} {node(a)} {node(b)} {c:.6g}")
            k += 1
    lines.append(f".ends {CELL}")
    f = out / "extract" / f"{CELL}.sp"
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text("\n".join(lines) + "\n")
    return {"spice": str(f), "ports": sig, "resistors": len(rs), "capacitors": k}


def core_size(bits: int) -> dict:
    """A square-ish core of whole CoreSite rows and sites, about 50 um2 a bit (the 20-bit block's
    cells take about 20 um2 a bit; PLACE_DENSITY 0.55), at least 6 rows (config.mk: ST_CORE_W/H)."""
    import math
    rows = max(6, math.ceil(math.sqrt(50.0 * bits) / 3.78))
    sites = math.ceil(rows * 3.78 / 0.48)
    return {"ST_CORE_W": f"{sites * 0.48:.2f}", "ST_CORE_H": f"{rows * 3.78:.2f}"}


def build(bits: int = BITS, clean: bool = True) -> dict:
    out = out_dir(bits)
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    s: dict = {"cell": CELL, "bits": bits}
    mapped = synthesize(bits, out)
    s["synth_cells"] = _counts(mapped)
    _check(s["synth_cells"], "synth", out / "synth" / "synth.log")
    s["equivalence_synth"] = prove(mapped, bits, out, "synth")
    res = static_ref.place_and_route(clean, src=SRC, out=out, nick=NICK, netlist=mapped, cell=CELL,
                                     make_vars=core_size(bits))
    s["routed_cells"] = _counts(res / "6_final.v")
    _check(s["routed_cells"], "place-and-route", out / "orfs.log")
    s["equivalence_routed"] = prove(res / "6_final.v", bits, out, "routed")
    s["area"] = static_ref.cdl_and_area(res, out=out, cell=CELL)
    gds = res / "6_final.gds"
    with ThreadPoolExecutor(2) as pool:
        f_drc = pool.submit(static_ref.drc, gds, out, CELL)
        f_lvs = pool.submit(static_ref.lvs, gds, out, CELL)
        s["drc_errors"], s["lvs_match"] = f_drc.result(), f_lvs.result()
    s["extract"] = spice_netlist(res, out)
    s["runtime_s"] = round(time.time() - t0, 1)
    (out / "build.json").write_text(json.dumps(s, indent=2) + "\n")
    return s


def _built(bits: int) -> dict:
    f = out_dir(bits) / "build.json"
    if not f.exists():
        raise FlowError(f"{f} not found; run `python -m keeperbench.static_tag build` first", cell=CELL,
                        step="measure")
    return json.loads(f.read_text())


def comparator(bits: int = BITS) -> tb.Comparator:
    """The routed block ready for the tag benches: ports a_i_ / b_i_ (SPICE-safe names) on the
    bench nodes a<i> / b<i>, match on match."""
    b = _built(bits)
    ports = b["extract"]["ports"]
    conn = {}
    for p in ports:
        m = re.fullmatch(r"([ab])\[(\d+)\]", p)
        conn[static_ref._node(p)] = f"{m.group(1)}{m.group(2)}" if m else p.lower()
    text = Path(b["extract"]["spice"]).read_text()
    pl = [static_ref._node(p) for p in ports] + ["VDD", "VSS"]
    return tb.Comparator(CELL, "static", bits, text, pl, include=f".include '{kit.stdcell('spice')}'",
                         conn=conn)


def measure(corner_name: str, bits: int = BITS, una: bool = True) -> dict:
    b = _built(bits)
    c = corner(corner_name)
    cm = comparator(bits)
    run_dir = out_dir(bits) / f"sim_{corner_name}"
    out = {"cell": CELL, "corner": c.name, "vdd": c.vdd, "bits": bits, "style": "static"}
    out.update(tb.run_compare(cm, c, run_dir))
    out.update(tb.run_leak(cm, c, run_dir))
    if una:
        out.update(tb.una(cm, c, run_dir))
    out["area_um2"] = b["area"]["cell_area_um2"]
    out["area_core_um2"] = b["area"]["core_area_um2"]
    (out_dir(bits) / f"measure_{corner_name}.json").write_text(json.dumps(out, indent=2) + "\n")
    return out


def study() -> dict:
    """The 20-bit reference for the study: build, tt and ss, UNA at ff; build/study/static_tag.json."""
    from keeperbench.flow import write_json
    from keeperbench.tagstudy import STUDY
    b = build()
    res = {"build": {k: b[k] for k in ("drc_errors", "lvs_match", "routed_cells", "area")}}
    for cn in ("tt", "ss"):
        res[cn] = measure(cn)
    res["una_ff"] = tb.una(comparator(), corner("ff"), out_dir() / "sim_ff")
    views()
    write_json(STUDY / "static_tag.json", res)
    return res


def verilog_model(m: dict | None = None, bits: int = BITS) -> str:
    """The RTL's function with a specify block: a/b -> match, rise and fall from the tt
    measurement of the routed block (the last tag bit rising / falling with one mismatching bit)."""
    from keeperbench.views import _ns
    m = m or {}
    if "compare_delay_fall_s" in m and "compare_delay_rise_s" in m:
        sp = {"tMATCH_F": _ns(m["compare_delay_fall_s"]), "tMATCH_R": _ns(m["compare_delay_rise_s"])}
        src = f"measured at {m.get('corner', 'tt')} on the routed block (OpenRCX parasitics), {tb.CLOAD * 1e15:.0f} fF on match"
        d = "(tMATCH_R, tMATCH_F)"
    else:
        sp, src, d = {}, "no measurement found: zero-delay model", "(0, 0)"
    L = [f"// {CELL}: behavioural model written by keeperbench.static_tag, do not edit",
         f"// Static reference tag comparator, {bits} bits (Yosys + OpenROAD onto kit cells). Delays: {src}.",
         "`timescale 1ns/1ps", "`celldefine", f"module {CELL} (a, b, match);",
         f"  input [{bits - 1}:0] a;", f"  input [{bits - 1}:0] b;", "  output match;"]
    L += [f"  specparam {k} = {v:.3f};" for k, v in sorted(sp.items())]
    L += ["  assign match = &(a ~^ b);", "  specify", f"    (a *> match) = {d};", f"    (b *> match) = {d};",
          "  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(L)


def views(commit: bool = False) -> dict:
    """build/static_tag/static_tag.v from the tt measurement; with commit also verilog/; whether
    it equals the committed copy."""
    m = out_dir() / "measure_tt.json"
    text = verilog_model(json.loads(m.read_text()) if m.exists() else None)
    p = out_dir() / f"{CELL}.v"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    c = ROOT / "verilog" / f"{CELL}.v"
    if commit:
        c.write_text(text)
    return {"verilog": p, "equal": c.exists() and c.read_text() == text}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m keeperbench.static_tag", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("build")
    p.add_argument("--bits", type=int, default=BITS)
    p = sub.add_parser("measure")
    p.add_argument("--corner", default="tt")
    p.add_argument("--bits", type=int, default=BITS)
    p = sub.add_parser("views")
    p.add_argument("--commit", action="store_true")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "build":
            r = build(a.bits)
            print(json.dumps({k: r[k] for k in ("routed_cells", "drc_errors", "lvs_match", "area", "runtime_s")},
                             indent=2))
            return 0 if r["drc_errors"] == 0 and r["lvs_match"] else 1
        if a.cmd == "views":
            r = views(a.commit)
            print(f"{r['verilog']}; committed copy {'equal' if r['equal'] else 'DIFFERS'}")
            return 0
        print(json.dumps(measure(a.corner, a.bits), indent=2))
        return 0
    except FlowError as e:
        print(str(e), file=sys.stderr)
        return 2


if __name__ == "__main__":
    raise SystemExit(main())
