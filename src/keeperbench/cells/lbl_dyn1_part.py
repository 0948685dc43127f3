"""lbl_dyn1_part: a 16-word local block of the diode-partitioned column with one shared Dyn-0 per
port (column_partitioned_merged; cdl/lbl_dyn1_part.cdl). It is lbl_partitioned without its Dyn-0
stage (lbl_partitioned.head_half(dyn0_stage=False)): per read port only the Dyn-1 part of seed
000's gate stays in the block, the LBL keeper M_K and the N1 inverter on VDDL, the VDDL diode
M_DL and the partition diode M_D, whose gate/drain (DYNp) leaves through the head's bottom edge
on Metal2 to the column's Metal4 track and the shared dyn0_stage. Sizes: lbl_partitioned.Sizes
(the Dyn-0 stage's entries unused) but for M_D, sized in the column (issue 12, see Sizes).
Head height and NWell edge: [head_partitioned_dyn1]."""
from __future__ import annotations

from dataclasses import dataclass

from keeperbench.cells import lbl_partitioned as lp
from keeperbench.layout import Cell
from keeperbench.rules import Rules

NAME = "lbl_dyn1_part"
CDL = "lbl_dyn1_part.cdl"
HEAD = "lbl_dyn1_part_head"
COMPANIONS = {HEAD: {"layout": "create_head", "cdl": None}}


@dataclass(frozen=True)
class Sizes(lp.Sizes):
    """lbl_partitioned's sizes, with the partition diode of the shared-Dyn-0 column: M_D 2 x
    1.50/0.30 (was lbl_partitioned's 2 x 2.50/0.30). Four diodes' gates and drains load the
    shared Dyn-0: on the extracted column the narrower diode read as fast (+3 ps tt, +8 ps ss),
    and its 1.0 um lower head is part of the column's 15 % area budget (`keeperbench size
    column_partitioned_merged`; cdl/lbl_dyn1_part.cdl)."""
    w_d: float = 1.50


def create_head(r: Rules, s: Sizes = Sizes(), name: str = HEAD) -> Cell:
    """The head slice alone (DRC between tap cells; it has its own taps)."""
    return lp.create_head(r, s, name, dyn0_stage=False)


def create_layout(r: Rules, s: Sizes = Sizes(), name: str = NAME) -> Cell:
    return lp.create_layout(r, s, name, dyn0_stage=False, head_name=HEAD)


def verilog_model(m: dict | None = None) -> str:
    """Seen from the column, the block is a wired-OR pull-down on the shared Dyn-0 of each port:
    DYNp is driven low while a read of a word whose port-p storage gate is high is selected
    (port 0 reads QB, port 1 reads Q), and left floating otherwise (the dyn0_stage precharges
    and keeps it). The block has no clock and no delay of its own: its read is timed in the
    column (column_partitioned_merged's model and benches)."""
    from keeperbench.views import block_storage, write_verilog
    words = 16
    rs = {p: [f"RS{p}_{i}" for i in range(words)] for p in (0, 1)}
    wwl = [f"WWL_{i}" for i in range(words)]
    ports = ([("inout", "DYN0"), ("inout", "DYN1"), ("input", "DIN")]
             + [("input", n) for n in rs[0] + rs[1] + wwl] + [("inout", "VDD"), ("inout", "VSS")])
    body = block_storage(words) + ["assign DYN0 = |(rs0 & ~q) ? 1'b0 : 1'bz;",
                                   "assign DYN1 = |(rs1 & q) ? 1'b0 : 1'bz;"]
    return write_verilog(NAME, ports, body, [],
                         comment="Dyn-1 part of a diode-partitioned local block: open pull-down "
                                 "on the column's shared Dyn-0.\nNo delay: timed in the column.")
