"""column_ckccd: 64 x 1 read-port column in controlled-keeper current-comparison domino (cdl/column_ckccd.cdl).
Four lbl_ckccd blocks, two gbl_merge, 128 rs_driver, okb_clkbuf_4; see cells/column.py."""
from keeperbench.cells import column, column_ccd, lbl_ckccd

NAME = "column_ckccd"
CDL = "column_ckccd.cdl"
driver_width = column.driver_width
LEF_CLASS, LEF_BLOCK_OBS = column.LEF_CLASS, column.LEF_BLOCK_OBS
BLOCK = lbl_ckccd


def create_layout(r, name: str = NAME, block_sizes=None, merge_sizes=None):
    return column.create_column(r, BLOCK, name, block_sizes=block_sizes, merge_sizes=merge_sizes)


# `keeperbench size column_ckccd`: column_ccd's knobs (see there) on the controlled-keeper head.
# Three rounds (29 points; this is the last, around the chosen point = SWEEP_BASE = lbl_ckccd.Sizes).
# UNA does not bind (0.3 VDD checked at tt, ss and ff on the chosen column). The reference, gated by
# LBL, is fastest when strongest: 0.13 long (the shortest gate) at the narrowest contacted width; the
# ss reset stops MN_I2 (0.30: Q 0.55 V at the end of precharge), MP_I1 (0.30: 0.26 V), the reference
# (0.50: 0.27 V) and band B (0.30: 0.75 V); the core-area budget stops MP_I2 (4.00: 1392.7 um2) and
# the NMOS row (MN_I1 0.80; 0.60 is slower).
SWEEP = {
    "keeper_l": [0.13, 0.25, 0.50],
    "keeper_w": [0.30],
    "wp_band": [0.30, 0.50],
    "wp_sense": [0.30, 0.45, 0.60],
    "wn_sense": [0.60, 0.80],
    "wp_out": [3.50, 4.00],
    "wn_out": [0.30, 0.40, 0.60],
}
SWEEP_REF_AREA = column.REF_CORE_AREA   # the 15 % budget's base
SWEEP_BASE = {"keeper_l": 0.13, "keeper_w": 0.30, "wp_band": 0.50, "wp_sense": 0.45,
              "wn_sense": 0.80, "wp_out": 3.50, "wn_out": 0.40}


def sweep_point(r, p: dict):
    return column_ccd.sweep_point(r, p, BLOCK)


def verilog_model(m: dict | None = None) -> str:
    return column.verilog_model(NAME, m)
