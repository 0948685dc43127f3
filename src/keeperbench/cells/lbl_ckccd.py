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
    """lbl_ccd's sizes; keeper_l is this reference's length (see `keeperbench size lbl_ckccd`)."""
    keeper_l: float = 1.40


KEEPER_LADDER = ccd.KEEPER_LADDER
PDN_WL = ccd.PDN_WL
PROBES = ccd.PROBES
keeper_w = ccd.keeper_w
keeper_k = ccd.keeper_k
head_height = ccd.head_height


def bench_block(netlist):
    from keeperbench import lblbench as lb
    # not Block.extra["dyn"]: that names a node precharged high; DYNp idles low
    return lb.load(netlist, NAME, probes=PROBES)


def create_head(r: Rules, s: Sizes = Sizes(), name: str = "lbl_ckccd_head") -> Cell:
    """The head slice alone (DRC between tap cells; it has its own taps)."""
    return hd.mirror_halves(name, r, ccd.head_half(r, s, ref_gate="LBL"),
                            {"OUT": ("OUT0", "OUT1"), "CLK": ("CLK", "CLK")},
                            {"LBL": ("LBL0", "LBL1"), "DYN": ("DYN0", "DYN1")},
                            height=head_height(r), nwell_y=ccd.head_nwell_y(r))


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
