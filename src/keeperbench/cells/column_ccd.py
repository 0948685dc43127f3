"""column_ccd: 64 x 1 read-port column in current-comparison domino (cdl/column_ccd.cdl).
Four lbl_ccd blocks, two gbl_merge, 128 rs_driver, okb_clkbuf_4; see cells/column.py."""
from keeperbench.cells import column, lbl_ccd

NAME = "column_ccd"
CDL = "column_ccd.cdl"
driver_width = column.driver_width
LEF_CLASS, LEF_BLOCK_OBS = column.LEF_CLASS, column.LEF_BLOCK_OBS


def create_layout(r, name: str = NAME):
    return column.create_column(r, lbl_ccd, name)


def verilog_model(m: dict | None = None) -> str:
    return column.verilog_model(NAME, m)
