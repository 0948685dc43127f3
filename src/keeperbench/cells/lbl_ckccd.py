"""lbl_ckccd: 16-way AND-OR local bit line in controlled-keeper current-comparison domino
(CKCCD; Peiravi and Asaei, Integration 45 (2012) 22-32; seed 001, Fig. 4), cdl/lbl_ckccd.cdl.

The head is lbl_ccd's (same devices, same drawing, cells/lbl_ccd.py) with one change: the
reference NMOS that the mirrored network current is compared with (the keeper of the current
comparison) is not a fixed current with its gate at VDD but is controlled by the network
itself: its gate hangs on LBLp. While the network is off LBLp sits at VDD and the reference is
at full strength (DYNp held low against noise and leakage, reset in precharge); as the network
conducts and the diode pulls LBLp down, the reference is throttled, so the mirror fights a
shrinking current (less contention) and, once fired, the steady current while the select stays
high is the network's alone. Seed 001 gives only the figure caption; the circuit here follows
the name and the principle (the keeper controlled by the current comparison), on lbl_ccd.

The reference's gate tie is the only drawing difference: the poly tail from the reference row
ends on a contact under the bit line, with a Via1 up to LBLp's Metal2 (lbl_ccd ties it to VDD).
The sizes are its own (`keeperbench size column_ckccd`), so the head's height and NWell edge are
its own rule-file section, [head_ckccd]. The 64 x 1 column failed to reset at ss with lbl_ccd's
earlier sizes (0.30/1.40 reference, 0.40 um output NMOS): see cdl/lbl_ckccd.cdl for the fix.
"""
from __future__ import annotations

from dataclasses import dataclass

from keeperbench.cells import head as hd
from keeperbench.cells import lbl_ccd as ccd
from keeperbench.layout import Cell
from keeperbench.rules import Rules

NAME = "lbl_ckccd"
CDL = "lbl_ckccd.cdl"
COMPANIONS = {"lbl_ckccd_head": {"layout": "create_head", "cdl": None}}


@dataclass(frozen=True)
class Sizes(ccd.Sizes):
    """lbl_ccd's devices at this head's own sizes, equal to cdl/lbl_ckccd.cdl: the chosen point of
    `keeperbench size column_ckccd` (build/column_ckccd/sweep.json). keeper_l is this reference's
    length; at 0.13 (the shortest gate) the reference, throttled by LBL during a read, costs the
    read little and resets DYN fastest in precharge."""
    keeper_l: float = 0.13
    keeper_w: float = 0.30
    wp_band: float = 0.50
    wp_out: float = 3.50
    wn_out: float = 0.40      # 0.30 leaves Q 0.55 V at the end of precharge at ss
    wp_sense: float = 0.45    # 0.30 leaves Q 0.26 V at the end of precharge at ss
    wn_sense: float = 0.80


# Fastest first, not weakest first: the reference's gate is LBL, so during a read it is throttled
# and a shorter one costs the read nothing while loading LBL less and resetting DYN sooner (the
# column sweep: 0.13 is the fastest; at 0.50 Q no longer resets in precharge at ss). The
# ladder's first length that reaches the UNA target and holds is therefore the speed choice.
KEEPER_LADDER = tuple(sorted(ccd.KEEPER_LADDER))
PDN_WL = ccd.PDN_WL
PROBES = ccd.PROBES
keeper_w = ccd.keeper_w
keeper_k = ccd.keeper_k
SECTION = "head_ckccd"         # its own height and NWell edge: its sizes are not lbl_ccd's


def head_height(r: Rules) -> float:
    return ccd.head_height(r, SECTION)


def head_dims(r: Rules, s: Sizes = Sizes()) -> dict:
    return ccd.head_dims(r, s, SECTION, ref_gate="LBL")


def bench_block(netlist):
    from keeperbench import lblbench as lb
    # not Block.extra["dyn"]: that names a node precharged high; DYNp idles low
    return lb.load(netlist, NAME, probes=PROBES)


def create_head(r: Rules, s: Sizes = Sizes(), name: str = "lbl_ckccd_head") -> Cell:
    """The head slice alone (DRC between tap cells; it has its own taps)."""
    return ccd.create_head(r, s, name, ref_gate="LBL", sec=SECTION)


def create_layout(r: Rules, s: Sizes = Sizes(), name: str = NAME) -> Cell:
    head = create_head(r, s)
    blk = hd.local_block(name, r, head)
    blk.labels += [(n, layer, rr) for n, layer, rr in head.labels if n.startswith("DYN")]
    return blk


def verilog_model(m: dict) -> str:
    """The domino block model of every variant (see lbl_ccd.verilog_model)."""
    from keeperbench.views import lbl_model
    return lbl_model(NAME, m)


def measure(flow, netlist, corner, run_dir, only=None) -> dict:
    """As lbl_ccd.measure: every bench of lblbench and the static current of a held select."""
    from keeperbench import lblbench as lb
    blk = bench_block(netlist)
    out = {"vdd": corner.vdd}
    out.update(lb.run_all(blk, corner, run_dir, only))
    if not only or "read" in only:
        out.update(lb.run_static(blk, corner, run_dir))
    lay = flow.layout()
    out["area_block_um2"] = lay.area
    out["area_head_um2"] = round(lay.width * head_height(flow.rules), 4)
    return out
