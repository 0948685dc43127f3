"""Abstract views of a drawn cell: a LEF MACRO and a behavioural Verilog model.

Both are generated, never hand-edited, and written deterministically (sorted, fixed decimals)
so that a regenerated file equals the committed one byte for byte:

  build/NAME/NAME.lef, build/NAME/NAME.v      regenerate(name)
  lef/NAME.lef, verilog/NAME.v                committed copies (regenerate(name, commit=True))
  compare_committed(name)                     {"lef": bool, "verilog": bool} (equal or not)

LEF: SIZE from the cell's abutment box (prBoundary), PINs exactly on the drawn port shapes,
OBS for the rest of Metal1..Metal4 (union of the non-pin shapes minus the pin shapes, covered by
few maximal rectangles, see rect_cover).

Verilog: a model per cell (MODELS below, or a `verilog_model(measure)` function in the cell's
module); delays come from build/NAME/measure_tt.json when it exists.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from keeperbench import BUILD, ROOT
from keeperbench.errors import FlowError
from keeperbench.layout import Cell, Rect

# Magic layer -> the kit's LEF routing layer (libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef)
LEF_LAYER = {"m1": "Metal1", "metal1": "Metal1",
             "m2": "Metal2", "metal2": "Metal2",
             "m3": "Metal3", "metal3": "Metal3",
             "m4": "Metal4", "metal4": "Metal4"}
LEF_ORDER = ["Metal1", "Metal2", "Metal3", "Metal4"]
NM = 1000          # LEF database units per micron; all geometry is handled in integer nm

LEF_DIR = ROOT / "lef"
VERILOG_DIR = ROOT / "verilog"


# ---------------------------------------------------------------------------------------------
# rectangle sets on an integer grid
# ---------------------------------------------------------------------------------------------
IRect = tuple[int, int, int, int]


def _i(r: Rect) -> IRect:
    return (round(r.x1 * NM), round(r.y1 * NM), round(r.x2 * NM), round(r.y2 * NM))


def _intervals_sub(ivs: list[tuple[int, int]], cut: list[tuple[int, int]]) -> list[tuple[int, int]]:
    out = []
    for a, b in ivs:
        segs = [(a, b)]
        for c, d in cut:
            nxt = []
            for s, e in segs:
                if d <= s or c >= e:
                    nxt.append((s, e))
                    continue
                if s < c:
                    nxt.append((s, c))
                if d < e:
                    nxt.append((d, e))
            segs = nxt
        out.extend(segs)
    return out


def _union_iv(ivs: list[tuple[int, int]]) -> list[tuple[int, int]]:
    out: list[list[int]] = []
    for a, b in sorted(ivs):
        if out and a <= out[-1][1]:
            out[-1][1] = max(out[-1][1], b)
        else:
            out.append([a, b])
    return [(a, b) for a, b in out if b > a]


def _sweep(add: list[IRect], sub: list[IRect]) -> list[IRect]:
    """(union of add) minus (union of sub) as rectangles: slabs in x, merged when equal."""
    xs = sorted({v for r in add + sub for v in (r[0], r[2])})
    rects: list[IRect] = []
    open_: dict[tuple[int, int], int] = {}      # y-interval -> x where it started
    for x1, x2 in zip(xs, xs[1:]):
        ivs = _union_iv([(r[1], r[3]) for r in add if r[0] <= x1 and r[2] >= x2])
        ivs = _union_iv(_intervals_sub(ivs, [(r[1], r[3]) for r in sub if r[0] <= x1 and r[2] >= x2]))
        now = set(ivs)
        for iv in sorted(set(open_) - now):
            rects.append((open_.pop(iv), iv[0], x1, iv[1]))
        for iv in ivs:
            open_.setdefault(iv, x1)
    if xs:
        for iv in sorted(open_):
            rects.append((open_[iv], iv[0], xs[-1], iv[1]))
    return rects


def _max_cover(add: list[IRect], sub: list[IRect]) -> list[IRect]:
    """Cover the region with maximal rectangles (they may overlap): on the compressed grid, take
    the first uncovered cell (bottom-left first) and the largest maximal rectangle through it
    that stays inside the region, until every cell is covered. No slivers, few rectangles."""
    exact = _sweep(add, sub)
    if not exact:
        return []
    xs = sorted({v for r in exact for v in (r[0], r[2])})
    ys = sorted({v for r in exact for v in (r[1], r[3])})
    xi, yi = {v: i for i, v in enumerate(xs)}, {v: i for i, v in enumerate(ys)}
    nx, ny = len(xs) - 1, len(ys) - 1
    inside = [[False] * nx for _ in range(ny)]
    for r in exact:
        for j in range(yi[r[1]], yi[r[3]]):
            for i in range(xi[r[0]], xi[r[2]]):
                inside[j][i] = True
    done = [[False] * nx for _ in range(ny)]
    cum = [[0] * (nx + 1) for _ in range(ny + 1)]     # 2-D prefix sums of inside
    for j in range(ny):
        for i in range(nx):
            cum[j + 1][i + 1] = cum[j][i + 1] + cum[j + 1][i] - cum[j][i] + inside[j][i]

    def full(i1, j1, i2, j2):
        n = cum[j2][i2] - cum[j1][i2] - cum[j2][i1] + cum[j1][i1]
        return n == (i2 - i1) * (j2 - j1)

    def grow(i, j, x_first):
        i1, j1, i2, j2 = i, j, i + 1, j + 1
        for axis in ((0, 1) if x_first else (1, 0)):
            moved = True
            while moved:
                moved = False
                if axis == 0:
                    if i1 > 0 and full(i1 - 1, j1, i1, j2):
                        i1 -= 1; moved = True
                    if i2 < nx and full(i2, j1, i2 + 1, j2):
                        i2 += 1; moved = True
                else:
                    if j1 > 0 and full(i1, j1 - 1, i2, j1):
                        j1 -= 1; moved = True
                    if j2 < ny and full(i1, j2, i2, j2 + 1):
                        j2 += 1; moved = True
        return i1, j1, i2, j2

    def area(c):
        return (xs[c[2]] - xs[c[0]]) * (ys[c[3]] - ys[c[1]])

    out = []
    for j in range(ny):
        for i in range(nx):
            if not inside[j][i] or done[j][i]:
                continue
            a, b = grow(i, j, True), grow(i, j, False)
            c = a if area(a) >= area(b) else b
            out.append((xs[c[0]], ys[c[1]], xs[c[2]], ys[c[3]]))
            for jj in range(c[1], c[3]):
                for ii in range(c[0], c[2]):
                    done[jj][ii] = True
    # drop rectangles that the others cover entirely
    keep = list(out)
    for r in sorted(out, key=lambda r: ((r[2] - r[0]) * (r[3] - r[1]), r)):
        rest = [o for o in keep if o != r]
        near = [o for o in rest if o[0] < r[2] and r[0] < o[2] and o[1] < r[3] and r[1] < o[3]]
        if near and not _sweep([r], near):
            keep = rest
    return keep


def rect_cover(add: list[IRect], sub: list[IRect] = ()) -> list[IRect]:
    """The region (union of add) - (union of sub) as a short, deterministic list of rectangles:
    the shortest of a maximal-rectangle cover (overlapping), an x sweep and a y sweep
    (in that order on a tie), sorted."""
    sub = list(sub)
    a = _sweep(add, sub)
    t = [(r[1], r[0], r[3], r[2]) for r in add]
    ts = [(r[1], r[0], r[3], r[2]) for r in sub]
    b = [(r[1], r[0], r[3], r[2]) for r in _sweep(t, ts)]
    m = _max_cover(add, sub)
    best = min((m, a, b), key=len)
    return sorted(best, key=lambda r: (r[1], r[0], r[3], r[2]))


# ---------------------------------------------------------------------------------------------
# LEF
# ---------------------------------------------------------------------------------------------
def _f(v_nm: int) -> str:
    """nm -> um with three decimals (the kit's 5 nm grid needs three)."""
    return f"{v_nm / NM:.3f}"


def _um(v: float) -> str:
    return _f(round(v * NM))


def lef_layer(magic_layer: str) -> str | None:
    return LEF_LAYER.get(magic_layer)


@dataclass(frozen=True)
class LefPin:
    name: str
    direction: str
    use: str
    rects: tuple[tuple[str, IRect], ...]     # (LEF layer, rect in nm)


def lef_pins(cell: Cell) -> list[LefPin]:
    """Ports grouped by name; a port drawn on a layer without a LEF name is an error."""
    by: dict[str, list] = {}
    for p in cell.ports:
        lay = lef_layer(p.layer)
        if lay is None:
            raise FlowError(f"port {p.name} is on Magic layer '{p.layer}', which has no LEF layer; "
                            f"draw ports on m1, m2, m3 or m4", cell=cell.name, step="lef")
        by.setdefault(p.name, []).append((p, lay))
    pins = []
    for name in sorted(by):
        ps = by[name]
        dirs = {p.direction for p, _ in ps}
        uses = {p.use for p, _ in ps}
        if len(dirs) > 1 or len(uses) > 1:
            raise FlowError(f"port {name} has mixed directions {sorted(dirs)} or uses {sorted(uses)}",
                            cell=cell.name, step="lef")
        rects = []
        for lay in LEF_ORDER:
            rs = [_i(p.rect) for p, l in ps if l == lay]
            rects += [(lay, r) for r in rect_cover(rs)]
        pins.append(LefPin(name, dirs.pop(), uses.pop(), tuple(rects)))
    return pins


def lef_obs(cell: Cell, block: bool = False) -> list[tuple[str, IRect]]:
    """Metal1..Metal4 that is not pin: drawn shapes minus erased shapes minus pin shapes.
    block=True (macros such as the columns, whose drawn metal would make a LEF of megabytes):
    the whole abutment box on every layer the cell draws, minus the pin shapes."""
    out = []
    for lay in LEF_ORDER:
        add = [_i(r) for l, r in cell.shapes if lef_layer(l) == lay]
        sub = [_i(p.rect) for p in cell.ports if lef_layer(p.layer) == lay]
        if block:
            add = [_i(Rect(0, 0, cell.width, cell.height))] if add else []
        else:
            sub += [_i(r) for l, r in cell.erase if lef_layer(l) == lay]
        out += [(lay, r) for r in rect_cover(add, sub)]
    return out


def lef_text(cell: Cell, site: str | None = None, cls: str = "CORE", block_obs: bool = False) -> str:
    if cell.width <= 0 or cell.height <= 0:
        raise FlowError("has no abutment box (width/height)", cell=cell.name, step="lef")
    L = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         f"MACRO {cell.name}",
         f"  CLASS {cls} ;",
         "  ORIGIN 0 0 ;",
         f"  FOREIGN {cell.name} 0 0 ;",
         f"  SIZE {_um(cell.width)} BY {_um(cell.height)} ;",
         "  SYMMETRY X Y ;"]
    if site:
        L.append(f"  SITE {site} ;")
    for p in lef_pins(cell):
        L += [f"  PIN {p.name}",
              f"    DIRECTION {p.direction.upper()} ;",
              f"    USE {p.use.upper()} ;"]
        if p.use in ("power", "ground"):
            L.append("    SHAPE ABUTMENT ;")
        ant = getattr(cell, "antenna", {}).get(p.name)      # (kind, um2) where the cell gives it
        if ant and ant[0] == "gate":
            L += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {ant[1]:.4f} LAYER Metal1 ;"]
        elif ant:
            L.append(f"    ANTENNADIFFAREA {ant[1]:.4f} LAYER Metal1 ;")
        L.append("    PORT")
        last = None
        for lay, r in p.rects:
            if lay != last:
                L.append(f"      LAYER {lay} ;")
                last = lay
            L.append(f"        RECT {_f(r[0])} {_f(r[1])} {_f(r[2])} {_f(r[3])} ;")
        L += ["    END", f"  END {p.name}"]
    obs = lef_obs(cell, block_obs)
    if obs:
        L.append("  OBS")
        last = None
        for lay, r in obs:
            if lay != last:
                L.append(f"    LAYER {lay} ;")
                last = lay
            L.append(f"      RECT {_f(r[0])} {_f(r[1])} {_f(r[2])} {_f(r[3])} ;")
        L.append("  END")
    L += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(L)


def write_lef(cell: Cell, path, site: str | None = None, cls: str = "CORE", block_obs: bool = False) -> Path:
    path = Path(path)
    _write(path, lef_text(cell, site, cls, block_obs))
    return path


def read_lef_pins(path) -> dict[str, list[tuple[str, tuple[float, float, float, float]]]]:
    """PIN name -> [(LEF layer, (x1, y1, x2, y2) um)] from the PORT sections of a LEF file."""
    pins: dict[str, list] = {}
    pin = layer = None
    in_port = False
    for raw in Path(path).read_text().splitlines():
        tok = raw.replace(";", " ").split()
        if not tok:
            continue
        k = tok[0].upper()
        if k == "PIN" and len(tok) > 1:
            pin, in_port = tok[1], False
            pins.setdefault(pin, [])
        elif pin and k == "PORT":
            in_port, layer = True, None
        elif pin and in_port and k == "LAYER":
            layer = tok[1]
        elif pin and in_port and k == "RECT":
            pins[pin].append((layer, tuple(float(v) for v in tok[1:5])))
        elif pin and k == "END":
            if in_port and len(tok) == 1:
                in_port = False
            elif len(tok) > 1 and tok[1] == pin:
                pin = None
    return pins


# ---------------------------------------------------------------------------------------------
# Verilog
# ---------------------------------------------------------------------------------------------
def write_verilog(name: str, ports: list[tuple[str, str]], body: str | list[str],
                  specify: str | list[str], path=None, specparams: dict[str, float] | None = None,
                  comment: str = "") -> str:
    """A behavioural model with a specify block.

    ports: [(direction, name)] in port order, direction input|output|inout.
    body: module-body lines; specify: lines inside specify/endspecify (timing paths and checks).
    specparams: name -> delay in ns, declared at module level so the body may use them too.
    Returns the text; writes it to path when given."""
    L = [f"// {name}: behavioural model written by keeperbench.views, do not edit"]
    L += [f"// {ln}" if ln else "//" for ln in comment.splitlines()]
    L += ["`timescale 1ns/1ps", "`celldefine",
          f"module {name} ({', '.join(n for _, n in ports)});"]
    for d, n in ports:
        if d not in ("input", "output", "inout"):
            raise FlowError(f"port {n}: direction '{d}' is not input, output or inout", cell=name,
                            step="verilog")
        L.append(f"  {d} {n};")
    for k in sorted(specparams or {}):
        L.append(f"  specparam {k} = {specparams[k]:.3f};")
    body = body.splitlines() if isinstance(body, str) else body
    L += [f"  {ln}" if ln else "" for ln in body]
    spec = specify.splitlines() if isinstance(specify, str) else specify
    L.append("  specify")
    L += [f"    {ln}" for ln in spec]
    L += ["  endspecify", "endmodule", "`endcelldefine", ""]
    text = "\n".join(L)
    if path is not None:
        _write(Path(path), text)
    return text


def load_measure(name: str, corner: str = "tt", build: Path | None = None) -> dict:
    """The measurement the model's delays come from: the read bench (read_CN.json, made by the
    flow for blocks and columns) or else the cell's own benches (measure_CN.json)."""
    d = (build or BUILD) / name
    for p in (d / f"read_{corner}.json", d / f"measure_{corner}.json"):
        if p.exists():
            return json.loads(p.read_text())
    return {}


def _ns(seconds: float) -> float:
    return round(seconds * 1e9, 3)


def bitcell_model(name: str = "bitcell", measure: dict | None = None) -> str:
    """The 11T bit cell: one write port (WWL, single DIN), two open-drain read ports.

    LBL0 is pulled low while RS0 & QB, LBL1 while RS1 & Q; otherwise the cell leaves the bit
    line alone (highz1: the precharge device elsewhere holds it high). A write takes write1_s /
    write0_s from the measurement (tt), when present; the word line pulse must be at least that
    long and DIN must be stable that long before WWL falls (timing checks)."""
    m = measure or {}
    sp: dict[str, float] = {}
    if "write1_s" in m and "write0_s" in m:
        sp = {"tWRITE1": _ns(m["write1_s"]), "tWRITE0": _ns(m["write0_s"])}
        delay = " #(DIN ? tWRITE1 : tWRITE0)"
        src = f"measured at {m.get('corner', 'tt')} on {m.get('netlist', '?')}"
    else:
        delay = ""
        src = "no measurement found: zero-delay model"
    body = [
        "reg Q;",
        "wire QB = ~Q;",
        "// write: DIN reaches Q while WWL is high; an unknown word line makes Q unknown",
        "always @(WWL or DIN)",
        f"  if (WWL !== 1'b0) Q <={delay} ((WWL === 1'b1) ? DIN : 1'bx);",
        "// read ports: pull-down only (open drain)",
        "assign (strong0, highz1) LBL0 = ~(RS0 & QB);",
        "assign (strong0, highz1) LBL1 = ~(RS1 & Q);",
    ]
    spec = ["(RS0 => LBL0) = 0;", "(RS1 => LBL1) = 0;"]
    if sp:
        tmax = "tWRITE1" if sp["tWRITE1"] >= sp["tWRITE0"] else "tWRITE0"
        spec += [f"$width(posedge WWL, {tmax});", f"$setup(DIN, negedge WWL, {tmax});"]
    ports = [("inout", "LBL0"), ("inout", "LBL1"), ("input", "DIN"), ("input", "RS0"),
             ("input", "RS1"), ("input", "WWL"), ("inout", "VDD"), ("inout", "VSS")]
    return write_verilog(name, ports, body, spec, specparams=sp,
                         comment=f"Delays: {src}.\nRead paths carry no measured delay (none is measured yet).")


MODELS = {"bitcell": bitcell_model}


def verilog_text(name: str, build: Path | None = None) -> str:
    from keeperbench.cells import get
    mod = get(name)
    m = load_measure(name, "tt", build)
    fn = getattr(mod, "verilog_model", None)
    if fn is not None:
        return fn(m)
    if name in MODELS:
        return MODELS[name](name, m)
    raise FlowError("has no Verilog model (add verilog_model(measure) to its module or to "
                    "keeperbench.views.MODELS)", cell=name, step="verilog")


# ---------------------------------------------------------------------------------------------
# regenerate / compare
# ---------------------------------------------------------------------------------------------
def _write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp")
    tmp.write_text(text)
    tmp.replace(path)


def _layout(name: str) -> Cell:
    from keeperbench.flow import CellFlow
    return CellFlow(name).layout()


def regenerate(name: str, commit: bool = False, build: Path | None = None) -> dict[str, Path]:
    """Write build/NAME/NAME.lef and .v (from source and the cell's tt measurement); with commit,
    also lef/NAME.lef and verilog/NAME.v. Cells without a Verilog model get the LEF only."""
    d = (build or BUILD) / name
    from keeperbench.cells import get
    mod = get(name)
    out = {"lef": write_lef(_layout(name), d / f"{name}.lef", site=getattr(mod, "LEF_SITE", None),
                            cls=getattr(mod, "LEF_CLASS", "CORE"), block_obs=getattr(mod, "LEF_BLOCK_OBS", False))}
    try:
        v = verilog_text(name, build)
    except FlowError:
        v = None
    if v is not None:
        out["verilog"] = d / f"{name}.v"
        _write(out["verilog"], v)
    if commit:
        _write(LEF_DIR / f"{name}.lef", out["lef"].read_text())
        if v is not None:
            _write(VERILOG_DIR / f"{name}.v", v)
    return out


def compare_committed(name: str, build: Path | None = None) -> dict[str, bool]:
    """Regenerate into build/NAME/ and say, per view, whether it equals the committed file
    (a missing committed file is unequal)."""
    out = regenerate(name, build=build)
    res = {}
    for k, committed in (("lef", LEF_DIR / f"{name}.lef"), ("verilog", VERILOG_DIR / f"{name}.v")):
        if k in out:
            res[k] = committed.exists() and committed.read_bytes() == out[k].read_bytes()
    return res


# ---------------------------------------------------------------------------------------------
# local bit-line blocks (every domino variant shares the behaviour; delays are its own)
# ---------------------------------------------------------------------------------------------
def bus(names: list[str]) -> str:
    """Verilog concatenation of bit names given LSB first: {N_last, ..., N_0}."""
    return "{" + ", ".join(reversed(names)) + "}"


def block_storage(words: int) -> list[str]:
    """Model lines of a block's select buses rs0/rs1 and its storage q, written from DIN while
    WWL_i is high."""
    return [f"wire [{words - 1}:0] rs0 = {bus([f'RS0_{i}' for i in range(words)])};",
            f"wire [{words - 1}:0] rs1 = {bus([f'RS1_{i}' for i in range(words)])};",
            f"wire [{words - 1}:0] wwl = {bus([f'WWL_{i}' for i in range(words)])};",
            f"reg [{words - 1}:0] q;",
            "integer i;",
            "always @(wwl or DIN)",
            f"  for (i = 0; i < {words}; i = i + 1)",
            "    if (wwl[i] !== 1'b0) q[i] <= (wwl[i] === 1'b1) ? DIN : 1'bx;"]


def lbl_model(name: str, measure: dict | None = None, words: int = 16, extra_inputs=()) -> str:
    """Local block of `words` bit cells and a domino head per read port.

    Precharge (CLK low): OUTp low. Evaluate (CLK high): OUTp rises once any RSp_i is high on a
    word whose port-p storage gate is high (port 0 reads QB, port 1 reads Q) and stays high to
    the end of the phase (the keeper holds it; inputs must be monotonic in evaluate). Writes:
    DIN into word i while WWL_i is high. Delays: read_delay_s (RS -> OUT) and the precharge
    reset (CLK fall -> OUT fall, taken as the clock-to-output of the measured cycle) from the
    tt measurement of the extracted block."""
    m = measure or {}
    sp: dict[str, float] = {}
    if "read_delay_s" in m:
        sp["tREAD"] = _ns(m["read_delay_s"])
        src = f"measured at {m.get('corner', 'tt')} on {m.get('netlist', '?')}"
    else:
        src = "no measurement found: zero-delay model"
    rs = {p: [f"RS{p}_{i}" for i in range(words)] for p in (0, 1)}
    wwl = [f"WWL_{i}" for i in range(words)]
    ports = ([("input", "CLK"), ("output", "OUT0"), ("output", "OUT1"), ("input", "DIN")]
             + [("input", n) for n in rs[0] + rs[1] + wwl]
             + [("input", n) for n in extra_inputs] + [("inout", "VDD"), ("inout", "VSS")])
    body = block_storage(words) + [
        "reg o0, o1;",
        "always @(CLK or rs0 or rs1 or q) begin",
        "  if (CLK === 1'b0) begin o0 = 1'b0; o1 = 1'b0; end",
        "  else if (CLK === 1'b1) begin",
        "    if (|(rs0 & ~q)) o0 = 1'b1;",
        "    if (|(rs1 & q)) o1 = 1'b1;",
        "  end else begin o0 = 1'bx; o1 = 1'bx; end",
        "end",
        "assign OUT0 = o0;",
        "assign OUT1 = o1;",
    ]
    spec = []
    if sp:
        for p in (0, 1):
            spec += [f"(RS{p}_{i} => OUT{p}) = tREAD;" for i in range(words)]
    return write_verilog(name, ports, body, spec, specparams=sp,
                         comment=f"Domino local block, {words} words, 2 read ports. Delays: {src}.")
