"""okb_row_array: every row cell abutted as OpenROAD places them, for the DRC of abutment.

Two rows sharing the VDD rail (the upper row flipped top to bottom); in each row the cells sit
side by side, once as drawn and once mirrored left to right, so every pair of edges meets."""
from __future__ import annotations

from keeperbench.cells import rowcell as rc

NAME = "okb_row_array"
CDL = None          # DRC-only: each cell's function is checked by its own LVS
ROW_CELLS = rc.ROW_CELLS


def create_layout(r=None, name: str = NAME):
    from keeperbench.cells import get
    cells = [get(n).create_layout(r) for n in ROW_CELLS]
    seq = [(c, False) for c in cells] + [(c, True) for c in cells] + [(cells[0], False), (cells[0], True)]
    return rc.place_row(name, seq, rows=2)
