"""tagcmp20: 20-bit tag comparator in footless domino, the study's winning style (issue 14;
seed 001 Fig. 15). Drawn by keeperbench.cells.tagcmp (style "footless"); hand CDL
cdl/tagcmp20.cdl; benches in keeperbench.tagbench.

MATCH is high in precharge (CLK low) and through evaluate while every stored bit B<i> equals the
incoming tag bit; the tag arrives on dual-rail search lines AT<i>/AF<i> (low while CLK is low,
one rises in evaluate), so the match line needs no foot."""
from __future__ import annotations

from keeperbench.cells import tagcmp as tc

NAME = "tagcmp20"
CDL = "tagcmp20.cdl"
STYLE = "footless"
BITS = 20
LEF_CLASS = "BLOCK"
Sizes = tc.Sizes


def create_layout(r=None, s: tc.Sizes | None = None, name: str = NAME, bits: int = BITS):
    return tc.create(name, STYLE, bits, s)


def measure(flow, netlist, corner, run_dir, only=None) -> dict:
    from keeperbench import tagbench as tb
    return tb.measure_cell(flow, netlist, corner, run_dir, STYLE, BITS, only)


def verilog_model(m: dict | None = None) -> str:
    from keeperbench import tagbench as tb
    return tb.verilog_model(NAME, STYLE, BITS, m)
