"""The slice-template rule file (rules/slice.toml): load and validate.

A missing key, a number off the 5 nm grid, a Metal3 track on a rail, tracks closer than the
kit's metal rules, or a band outside the cell is a FlowError naming the file and the fix."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from keeperbench import ROOT
from keeperbench.errors import FlowError
from keeperbench.layout import GRID
from keeperbench.tech import rule

RULE_FILE = ROOT / "rules" / "slice.toml"

SCHEMA: dict[str, tuple[str, ...]] = {
    "slice": ("pitch_x", "height"),
    "rails": ("width", "vss_y", "vdd_y"),
    "taps": ("ptap_y", "ntap_y", "height"),
    "wells": ("nwell_y", "psd_y"),
    "rows": ("nmos", "pmos", "gate_contact_y"),
    "metal1": ("width", "pitch"),
    "metal2": ("width", "lbl0_x", "lbl1_x", "din_x", "vdd_x", "vss_x"),
    "metal3": ("width", "wwl_y", "rs0_y", "rs1_y", "bias_y"),
    "head": ("height", "nwell_y", "clk_y", "bias_y", "out0_x"),
    # read-path periphery (issue 5): validated in _validate_periphery
    "rs_driver": ("sel_y",),
    "gbl_merge": ("height", "nwell_y", "clk_y", "out_x"),
    # read-ground column (lbl_footer): validated in _validate_slice_rg
    "slice_rg": ("pitch_x", "lbl0_x", "lbl1_x", "din_x", "vdd_x", "vss_x", "rgnd0_x", "rgnd1_x",
                 "out0_x"),
    # current-comparison head (lbl_ccd): validated in _validate_head_ccd
    "head_ccd": ("height", "nwell_y"),
    "head_ckccd": ("height", "nwell_y"),     # lbl_ckccd's head (lbl_ccd's drawing, its own sizes)
    # footless head with its sized output inverter (lbl_footless): validated like head_ccd
    "head_footless": ("height", "nwell_y"),
    # diode-footer head with its sized output inverter and footer (lbl_footer): likewise
    "head_footer": ("height", "nwell_y"),
    # diode-partitioned head (lbl_partitioned): _validate_head_partitioned
    "head_partitioned": ("height", "nwell_y"),
    # the leakage-replica mirror slice (replica_bias): validated like head_ccd
    "replica_bias": ("height", "nwell_y"),
    # shared-Dyn-0 partitioned column (column_partitioned_merged): _validate_dyn0_stage
    "head_partitioned_dyn1": ("height", "nwell_y"),
    "dyn0_stage": ("height", "nwell_y", "bias_y", "clk_y", "dyn_x", "in_y"),
    # leakage-current-replica keeper head (lbl_lcr): the cell checks that its devices fit
    "head_lcr": ("height", "nwell_y"),
}
M3_TRACKS = ("wwl_y", "rs0_y", "rs1_y", "bias_y")
M2_TRACKS = ("lbl0_x", "lbl1_x", "din_x", "vdd_x", "vss_x")


@dataclass(frozen=True)
class Rules:
    """The validated template. Access as rules['metal3']['rs0_y'] or rules.pitch_x."""
    data: dict
    path: Path

    def __getitem__(self, section: str) -> dict:
        return self.data[section]

    @property
    def pitch_x(self) -> float:
        return self.data["slice"]["pitch_x"]

    @property
    def height(self) -> float:
        return self.data["slice"]["height"]

    def error(self, msg: str) -> FlowError:
        return FlowError(f"{self.path}: {msg}", step="rules")


def load(path: Path | str | None = None) -> Rules:
    path = Path(path) if path else RULE_FILE
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise FlowError(f"{path} not found; restore rules/slice.toml from git", step="rules") from None
    except tomllib.TOMLDecodeError as e:
        raise FlowError(f"{path}: not valid TOML ({e}); fix the syntax", step="rules") from None
    r = Rules(data, path)
    _validate(r)
    return r


def override(r: Rules, values: dict) -> Rules:
    """A copy of the template with some numbers replaced ({"section.key": value}), validated like
    the file: a sweep point of `keeperbench size` (the file itself holds the chosen point)."""
    import copy
    d = copy.deepcopy(r.data)
    for k, v in values.items():
        sec, key = k.split(".", 1)
        if sec not in d or key not in d[sec]:
            raise r.error(f"override of unknown number {k}")
        v = [round(x / GRID) * GRID for x in v] if isinstance(v, list) else round(v / GRID) * GRID
        d[sec][key] = [round(x, 4) for x in v] if isinstance(v, list) else round(v, 4)
    o = Rules(d, r.path)
    _validate(o)
    return o


def _validate(r: Rules) -> None:
    d = r.data
    for sec, keys in SCHEMA.items():
        if sec not in d:
            raise r.error(f"section [{sec}] missing; add it with keys {', '.join(keys)}")
        for k in keys:
            if k not in d[sec]:
                raise r.error(f"key {sec}.{k} missing; add it")
            for v in _numbers(d[sec][k]):
                if not isinstance(v, (int, float)) or isinstance(v, bool):
                    raise r.error(f"{sec}.{k} = {v!r} is not a number")
                if abs(v / GRID - round(v / GRID)) > 1e-6:
                    raise r.error(f"{sec}.{k} = {v} is off the 5 nm grid; round it to a multiple of 0.005")
    h, w = d["slice"]["height"], d["slice"]["pitch_x"]
    from keeperbench.cells import bitcell   # the cell that sets the pitch (lazy: it imports us)
    need = bitcell.needed_pitch(r)
    if w < need - 1e-9:
        raise r.error(f"slice.pitch_x = {w} is smaller than the bit cell needs ({need}); widen it")
    if d["rails"]["vss_y"] != 0 or d["rails"]["vdd_y"] != h:
        raise r.error("rails must sit on the cell edges (vss_y = 0, vdd_y = slice.height) to be shared")
    if d["rails"]["width"] < rule("M1.a"):
        raise r.error(f"rails.width below the Metal1 minimum {rule('M1.a')}")
    half = d["rails"]["width"] / 2
    m3w = d["metal3"]["width"]
    rails = [(-half, half), (h - half, h + half)]
    for k in M3_TRACKS:
        y = d["metal3"][k]
        if any(y + m3w / 2 > a and y - m3w / 2 < b for a, b in rails):
            raise r.error(f"metal3.{k} = {y} lies on a shared rail; move it inside "
                          f"({half + m3w / 2:.3f} .. {h - half - m3w / 2:.3f})")
    if m3w < rule("Mn.a") or d["metal2"]["width"] < rule("Mn.a"):
        raise r.error(f"metal2/metal3 width below the kit minimum {rule('Mn.a')}")
    ys = sorted(d["metal3"][k] for k in M3_TRACKS)
    for a, b in zip(ys, ys[1:]):
        if b - a < m3w + rule("Mn.b") - 1e-9:
            raise r.error(f"Metal3 tracks at {a} and {b} closer than width + space "
                          f"({m3w + rule('Mn.b'):.3f})")
    m2w = d["metal2"]["width"]
    xs = sorted(d["metal2"][k] for k in M2_TRACKS)
    for a, b in zip(xs, xs[1:]):
        if b - a < m2w + rule("Mn.b") - 1e-9:
            raise r.error(f"Metal2 tracks at {a} and {b} closer than width + space ({m2w + rule('Mn.b'):.3f})")
    if xs[0] - m2w / 2 < rule("Mn.b") / 2 or xs[-1] + m2w / 2 > w - rule("Mn.b") / 2:
        raise r.error("a Metal2 track is too near the slice edge for abutment; move it inward or widen pitch_x")
    n, p = d["rows"]["nmos"], d["rows"]["pmos"]
    nw = d["wells"]["nwell_y"]
    if not (0 < n[0] < n[1] < nw < p[0] < p[1] < h):
        raise r.error("rows must stack as 0 < nmos < nwell_y < pmos < height")
    if nw - n[1] < rule("NW.d") - 1e-9 or p[0] - nw < rule("NW.c") - 1e-9:
        raise r.error(f"nwell_y must be >= {rule('NW.d')} above the NMOS band and "
                      f">= {rule('NW.c')} below the PMOS band")
    hh = d["head"]["height"]
    hrails = [(-half, half), (hh - half, hh + half)]
    for k in ("clk_y", "bias_y"):
        y = d["head"][k]
        if any(y + m3w / 2 > a and y - m3w / 2 < b for a, b in hrails):
            raise r.error(f"head.{k} = {y} lies on a shared rail of the head; move it inside")
    if abs(d["head"]["clk_y"] - d["head"]["bias_y"]) < m3w + rule("Mn.b") - 1e-9:
        raise r.error("head.clk_y and head.bias_y closer than Metal3 width + space")
    if not 0 < d["head"]["out0_x"] < w / 2:
        raise r.error("head.out0_x must lie in the left half of the slice (port 0's half)")
    col = d["column"]
    lv = sorted(col["link_levels"])
    if len(lv) != 3 or lv[0] <= 0 or lv[-1] >= col["link_height"]:
        raise r.error("column.link_levels: three Metal3 levels strictly inside the link height")
    if min(b - a for a, b in zip(lv, lv[1:])) < 2 * (rule("Vn.a") / 2 + rule("Vn.c1")) + rule("Mn.b") - 1e-9:
        raise r.error("column.link_levels closer than two via pads and a metal space; spread them")
    need = max(rule("Mn.b"), rule("Cnt.a") + rule("Cnt.b"), rule("V1.a") + 0.01 + rule("V1.b"))
    if col["block_gap"] < need - 1e-9:
        raise r.error(f"column.block_gap below {need:.3f}: the two rows' edge contacts and vias would "
                      "be too close")
    if col["m4_width"] < rule("Mn.a"):
        raise r.error(f"column.m4_width below the kit minimum {rule('Mn.a')}")
    if d["taps"]["ptap_y"] != 0 or d["taps"]["ntap_y"] != h:
        raise r.error("taps sit under the rails (ptap_y = 0, ntap_y = slice.height)")
    _validate_periphery(r)
    _validate_slice_rg(r)
    _validate_head_ccd(r)
    _validate_head_ccd(r, "head_ckccd")
    _validate_head_ccd(r, "head_footless")
    _validate_head_ccd(r, "head_footer")
    _validate_head_ccd(r, "replica_bias")
    _validate_head_partitioned(r)
    _validate_dyn0_stage(r)


# --- read-path periphery (issue 5): rs_driver and gbl_merge keys ------------------------------
def _validate_periphery(r: Rules) -> None:
    d = r.data
    h, w = d["slice"]["height"], d["slice"]["pitch_x"]
    half, m3w = d["rails"]["width"] / 2, d["metal3"]["width"]
    pitch3 = m3w + rule("Mn.b")
    sel = d["rs_driver"]["sel_y"]
    if sel - m3w / 2 < half or sel + m3w / 2 > h - half:
        raise r.error(f"rs_driver.sel_y = {sel} lies on a shared rail; move it inside "
                      f"({half + m3w / 2:.3f} .. {h - half - m3w / 2:.3f})")
    for k in M3_TRACKS:
        if abs(sel - d["metal3"][k]) < pitch3 - 1e-9:
            raise r.error(f"rs_driver.sel_y = {sel} is closer than Metal3 width + space "
                          f"({pitch3:.3f}) to metal3.{k}; give the select its own track")
    g = d["gbl_merge"]
    gh = g["height"]
    if not 0 < g["nwell_y"] < gh:
        raise r.error("gbl_merge.nwell_y must lie inside the slice (0 .. gbl_merge.height)")
    if g["clk_y"] - m3w / 2 < half or g["clk_y"] + m3w / 2 > gh - half:
        raise r.error(f"gbl_merge.clk_y = {g['clk_y']} lies on a rail of the merge slice; move it inside")
    m2w = d["metal2"]["width"]
    if g["out_x"] - m2w / 2 < rule("Mn.b") / 2 or g["out_x"] + m2w / 2 > w - rule("Mn.b") / 2:
        raise r.error("gbl_merge.out_x is too near the slice edge for abutment; move it inward")


# --- read-ground column (lbl_footer): [slice_rg] --------------------------------------------------
RG_M2 = ("lbl0_x", "lbl1_x", "din_x", "vdd_x", "vss_x")   # [metal2] keys restated at the rg pitch


def slice_rg_view(r: Rules) -> Rules:
    """The template with [slice_rg] applied: slice.pitch_x, the Metal2 tracks (plus rgnd0_x,
    rgnd1_x) and head.out0_x replaced, everything else shared. Cells of the read-ground column
    (bitcell_rg, lbl_footer) draw with this view, so the shared head/strap code applies as is."""
    if r.data.get("_slice_rg_view"):
        return r
    import copy
    d = copy.deepcopy(r.data)
    s = d["slice_rg"]
    d["slice"]["pitch_x"] = s["pitch_x"]
    for k in RG_M2 + ("rgnd0_x", "rgnd1_x"):
        d["metal2"][k] = s[k]
    d["head"]["out0_x"] = s["out0_x"]
    d["_slice_rg_view"] = True
    return Rules(d, r.path)


def _validate_slice_rg(r: Rules) -> None:
    s = r.data["slice_rg"]
    w = s["pitch_x"]
    m2w = r.data["metal2"]["width"]
    for a, b in (("rgnd0_x", "rgnd1_x"), ("vdd_x", "vss_x")):
        if abs(s[a] + s[b] - w) > 1e-6:
            raise r.error(f"slice_rg.{b} must be pitch_x - {a} ({w - s[a]:.3f}): the head's port-1 "
                          "half is the mirror image of port 0's")
    xs = [s[k] for k in RG_M2 + ("rgnd0_x", "rgnd1_x")]
    if min(xs) - m2w / 2 < rule("Mn.b") / 2 or max(xs) + m2w / 2 > w - rule("Mn.b") / 2:
        raise r.error("slice_rg: a Metal2 track is too near the slice edge for abutment; move it inward")
    o = s["out0_x"]
    if not 0 < o < w / 2:
        raise r.error("slice_rg.out0_x must lie in the left half of the slice (port 0's half)")
    for k in ("lbl0_x", "vdd_x", "rgnd0_x"):
        if abs(o - s[k]) < m2w + rule("Mn.b") - 1e-9:
            raise r.error(f"slice_rg.out0_x = {o} is closer than Metal2 width + space to slice_rg.{k}")
    from keeperbench.cells import bitcell_rg   # the cell that sets this pitch (lazy: it imports us)
    bitcell_rg.check_tracks(slice_rg_view(r))


# --- current-comparison head (lbl_ccd): [head_ccd] ------------------------------------------------
def _validate_head_ccd(r: Rules, sec: str = "head_ccd") -> None:
    """The head's tracks (clk_y, bias_y) are shared: the taller head must hold them inside, off
    its VSS rail, and in its NWell part. Whether the devices fit is the cell's own check."""
    d = r.data
    hc, hh = d[sec]["height"], d["head"]["height"]
    if hc < hh:
        raise r.error(f"{sec}.height = {hc} is lower than head.height = {hh}; a variant's head "
                      "only adds rows to the head")
    half, m3w = d["rails"]["width"] / 2, d["metal3"]["width"]
    for k in ("clk_y", "bias_y"):
        if d["head"][k] + m3w / 2 > hc - half:
            raise r.error(f"head.{k} lies on the VSS rail of the {sec} slice")
    nw = d[sec]["nwell_y"]
    if not d["head"]["nwell_y"] <= nw < hc - half:
        raise r.error(f"{sec}.nwell_y = {nw} must lie between head.nwell_y and the VSS rail")


# --- diode-partitioned head (lbl_partitioned, replica_bias): [head_partitioned] -------------------
def _validate_head_partitioned(r: Rules) -> None:
    """The head's Metal3 tracks (clk_y, bias_y) are shared with the other heads of a row: they must
    lie inside the taller slice, off its rails and in its NWell (PMOS) part; the NWell edge must
    leave both well parts inside. Whether the devices fit is the cell's own check."""
    d = r.data
    hp, hh = d["head_partitioned"]["height"], d["head"]["height"]
    nw = d["head_partitioned"]["nwell_y"]
    if hp < hh:
        raise r.error(f"head_partitioned.height = {hp} is lower than head.height = {hh}")
    if not rule("NW.c") < nw < hp - rule("NW.d"):
        raise r.error(f"head_partitioned.nwell_y = {nw} must lie inside the slice (0 .. {hp})")
    half, m3w = d["rails"]["width"] / 2, d["metal3"]["width"]
    for k in ("clk_y", "bias_y"):
        y = d["head"][k]
        if y - m3w / 2 < half or y + m3w / 2 > min(hp - half, nw):
            raise r.error(f"head.{k} = {y} must lie between the VDD rail and head_partitioned.nwell_y")


# --- shared-Dyn-0 partitioned column: [head_partitioned_dyn1], [dyn0_stage] --------------------------
def _validate_dyn0_stage(r: Rules) -> None:
    """The Dyn-1 head and the Dyn-0 stage are slices with rails on both edges: their NWell edges
    inside; the stage's two Metal3 tracks off its rails, a track pitch apart; its Dyn-0 column in
    the left half (the port-1 stage is the rotated image) and its landing (a Via2/Via3 stack on a
    minimum-area Metal3 post) clear of both tracks. Whether the devices fit is the cells' check."""
    d = r.data
    half, m3w, w = d["rails"]["width"] / 2, d["metal3"]["width"], d["slice"]["pitch_x"]
    hd1 = d["head_partitioned_dyn1"]
    if not rule("NW.c") < hd1["nwell_y"] < hd1["height"] - rule("NW.d"):
        raise r.error(f"head_partitioned_dyn1.nwell_y = {hd1['nwell_y']} must lie inside the slice "
                      f"(0 .. {hd1['height']})")
    g = d["dyn0_stage"]
    if not rule("NW.c") < g["nwell_y"] < g["height"] - rule("NW.d"):
        raise r.error(f"dyn0_stage.nwell_y = {g['nwell_y']} must lie inside the slice (0 .. {g['height']})")
    for k in ("bias_y", "clk_y"):
        if g[k] - m3w / 2 < half or g[k] + m3w / 2 > g["height"] - half:
            raise r.error(f"dyn0_stage.{k} = {g[k]} lies on a rail of the stage slice; move it inside")
    if abs(g["clk_y"] - g["bias_y"]) < m3w + rule("Mn.b") - 1e-9:
        raise r.error("dyn0_stage.clk_y and bias_y closer than Metal3 width + space")
    if not 0 < g["dyn_x"] < w / 2:
        raise r.error("dyn0_stage.dyn_x must lie in the left half of the slice (port 0's stage)")
    post = rule("Mn.d") / m3w / 2 + 0.0025                    # the landing's Metal3 half-height
    for k in ("bias_y", "clk_y"):
        if abs(g[k] - g["in_y"]) < post + m3w / 2 + rule("Mn.b") - 1e-9:
            raise r.error(f"dyn0_stage.in_y = {g['in_y']}: the Dyn-0 landing's Metal3 would touch the "
                          f"{k} track; move it at least {post + m3w / 2 + rule('Mn.b'):.3f} away")
    if g["in_y"] - post < 0 or g["in_y"] + post > g["height"]:
        raise r.error("dyn0_stage.in_y: the Dyn-0 landing must lie inside the stage slice")


def _numbers(v):
    return v if isinstance(v, list) else [v]
