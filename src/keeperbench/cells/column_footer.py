"""column_footer: 64 x 1 read-port column in diode-footer domino (cdl/column_footer.cdl).
Four lbl_footer blocks on the read-ground bit cell (its wider pitch), two gbl_merge, 128
rs_driver, okb_clkbuf_4; see cells/column.py."""
from keeperbench.cells import column, lbl_footer
from keeperbench.rules import slice_rg_view

NAME = "column_footer"
CDL = "column_footer.cdl"
driver_width = column.driver_width
LEF_CLASS, LEF_BLOCK_OBS = column.LEF_CLASS, column.LEF_BLOCK_OBS


def create_layout(r, name: str = NAME):
    return column.create_column(r, lbl_footer, name, template=slice_rg_view)


def verilog_model(m: dict | None = None) -> str:
    return column.verilog_model(NAME, m)
