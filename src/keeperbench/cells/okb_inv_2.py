"""okb_inv_2: inverter, two fingers (Y = !A).

Row cell on the kit's CoreSite row (cells/rowcell.py draws the frame and the stages);
hand-written schematic cdl/okb_inv_2.cdl. Liberty at tt, ss and ff from our ngspice runs on the extracted
netlist (keeperbench.cells.rowcell), LEF with SITE CoreSite and antenna areas (lef/okb_inv_2.lef),
Verilog model (verilog/okb_inv_2.v).
"""
from __future__ import annotations

from keeperbench.cells import rowcell as rc

NAME = "okb_inv_2"
CDL = "okb_inv_2.cdl"
LEF_SITE = rc.SITE
FUNCTION = {'Y': '!A'}          # Liberty function of the output pin
WN, WP = rc.WN, rc.WP            # per-finger widths (um), shared by every row cell
STAGES = [('A', 'Y', 2)]   # (input net, output net, fingers), left to right
DRIVE = 2                    # load index scale of its Liberty tables (x1 = the kit's x1 grid)
FOOTPRINT = "okb_inv"          # shared by every drive of the function: the resizer may swap among them


def create_layout(r=None, name: str = NAME):
    return rc.draw(name, [rc.Stage(i, o, nf) for i, o, nf in STAGES], WN, WP, inp="A", out='Y')


def verilog_model(measure=None) -> str:
    return rc.verilog_model(NAME, FUNCTION)
