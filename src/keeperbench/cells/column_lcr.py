"""column_lcr: 64 x 1 read-port column in footless domino with leakage-current-replica keepers
(cdl/column_lcr.cdl). Four lbl_lcr blocks, two gbl_merge, 128 rs_driver, okb_clkbuf_4 and ONE
replica_bias mirror for the column: its BIAS runs on Metal4 up the left driver column to every
head's bias track (head.bias_y), the sharing the LCR keeper is meant for; see cells/column.py."""
from keeperbench.cells import column, lbl_lcr, replica_bias

NAME = "column_lcr"
CDL = "column_lcr.cdl"
driver_width = column.driver_width
LEF_CLASS, LEF_BLOCK_OBS = column.LEF_CLASS, column.LEF_BLOCK_OBS


def create_layout(r, name: str = NAME):
    return column.create_column(r, lbl_lcr, name, replica=replica_bias)


def verilog_model(m: dict | None = None) -> str:
    return column.verilog_model(NAME, m)
