"""column_lcr: 64 x 1 read-port column in footless domino with leakage-current-replica keepers
(cdl/column_lcr.cdl). Four lbl_lcr blocks, two gbl_merge, 128 rs_driver, okb_clkbuf_4 and ONE
replica_bias mirror for the column: its BIAS runs on Metal4 up the left driver column to every
head's bias track (head.bias_y), the sharing the LCR keeper is meant for; see cells/column.py."""
from keeperbench.cells import column, lbl_lcr, replica_bias

NAME = "column_lcr"
CDL = "column_lcr.cdl"
driver_width = column.driver_width
LEF_CLASS, LEF_BLOCK_OBS = column.LEF_CLASS, column.LEF_BLOCK_OBS


def create_layout(r, name: str = NAME, block_sizes=None, merge_sizes=None):
    return column.create_column(r, lbl_lcr, name, replica=replica_bias, block_sizes=block_sizes,
                                merge_sizes=merge_sizes)


# `keeperbench size column_lcr`: the head's speed knobs swept on drawn and extracted layout, one at
# a time around the chosen point (the generators' defaults). The bit cell (0.60 um read stack) and
# the merge are shared with every column and stay at main's sizes. The head's height follows the
# sizes (lbl_lcr.head_dims sets head_lcr's numbers for the point). head_wp_inv is the output
# PMOS (two devices of half of it); 3.6 is past the area budget (the replica mirror's row costs
# the LCR column 77 um2 of it); keeper_w is band B's width (precharge and the keeper pair: the
# bias-gated keeper's mirror ratio), which sets the hold, not the read.
SWEEP = {
    "head_wp_inv": [2.4, 2.8, 3.2, 3.6],
    "head_wn_inv": [0.30, 0.50],
    "keeper_w": [0.60, 0.75],
}
SWEEP_REF_AREA = 1204.7          # um2: column_footless's core as first drawn, the 15 % budget's base
SWEEP_BASE = {"head_wp_inv": 3.2, "head_wn_inv": 0.30, "keeper_w": 0.60}


def sweep_point(r, p: dict):
    """(rules, layout kwargs) of one sweep point: head_lcr's height and NWell edge are the least
    the point's sizes need."""
    from dataclasses import replace
    from keeperbench import rules as rl
    bs = replace(lbl_lcr.Sizes(), wp_inv=p["head_wp_inv"], wn_inv=p["head_wn_inv"], w_k=p["keeper_w"])
    d = lbl_lcr.head_dims(r, bs)
    return rl.override(r, {"head_lcr.height": d["height"], "head_lcr.nwell_y": d["nwell_y"]}), {"block_sizes": bs}


def verilog_model(m: dict | None = None) -> str:
    return column.verilog_model(NAME, m)
