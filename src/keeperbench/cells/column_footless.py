"""column_footless: 64 x 1 read-port column in standard footless domino (cdl/column_footless.cdl).
Four lbl_footless blocks, two gbl_merge, 128 rs_driver, okb_clkbuf_4; see cells/column.py."""
from keeperbench.cells import column, lbl_footless

NAME = "column_footless"
CDL = "column_footless.cdl"


driver_width = column.driver_width
LEF_CLASS, LEF_BLOCK_OBS = column.LEF_CLASS, column.LEF_BLOCK_OBS


def create_layout(r, name: str = NAME):
    return column.create_column(r, lbl_footless, name)


def verilog_model(m: dict | None = None) -> str:
    return column.verilog_model(NAME, m)
