"""okb_nand2_1: two-input NAND, x1 (Y = !(A&B)): NMOS in series, PMOS in parallel.

Row cell on the kit's CoreSite row (cells/rowcell.py draw_gate: one contacted pitch for both
stacks, input pads on the gate lines, output bar in the gap); hand-written schematic
cdl/okb_nand2_1.cdl. Liberty at tt, ss and ff from our ngspice runs on the extracted netlist
(keeperbench.cells.rowcell), LEF with SITE CoreSite and antenna areas, Verilog model.
For the macro's address decoders (keeperbench issue 17).
"""
from __future__ import annotations

from keeperbench.cells import rowcell as rc

NAME = "okb_nand2_1"
CDL = "okb_nand2_1.cdl"
LEF_SITE = rc.SITE
FUNCTION = {'Y': '!(A&B)'}          # Liberty function of the output pin
KIND = "nand"
INPUTS = ['A', 'B']      # left to right; the first sits next to the output contact of the series stack
WN, WP = rc.WN_G, rc.WP_G        # device widths (um), one device per input on each side
DRIVE = 1                        # load index scale of its Liberty tables
# why delay x area may exceed the kit cell's (reports/rowcells_vs_kit.md)
VS_KIT = "devices 0.72/1.12 um against the kit's 0.74/1.12: the gap holds an input-pad track and an output bar"
FOOTPRINT = "okb_nand2"


def create_layout(r=None, name: str = NAME):
    return rc.draw_gate(name, KIND, INPUTS, "Y", WN, WP)


def verilog_model(measure=None) -> str:
    return rc.verilog_model(NAME, FUNCTION)
