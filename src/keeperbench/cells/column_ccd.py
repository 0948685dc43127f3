"""column_ccd: 64 x 1 read-port column in current-comparison domino (cdl/column_ccd.cdl).
Four lbl_ccd blocks, two gbl_merge, 128 rs_driver, okb_clkbuf_4; see cells/column.py."""
from keeperbench.cells import column, lbl_ccd

NAME = "column_ccd"
CDL = "column_ccd.cdl"
driver_width = column.driver_width
LEF_CLASS, LEF_BLOCK_OBS = column.LEF_CLASS, column.LEF_BLOCK_OBS
BLOCK = lbl_ccd                  # the local block whose head the sweep sizes


def create_layout(r, name: str = NAME, block_sizes=None, merge_sizes=None):
    return column.create_column(r, BLOCK, name, block_sizes=block_sizes, merge_sizes=merge_sizes)


# `keeperbench size column_ccd`: the head's knobs swept on drawn and extracted layout, one at a time
# around the chosen point (the generators' defaults, SWEEP_BASE). The shared periphery (bit cell,
# drivers, merge, clock buffer) is as column_footless's sizing left it. Knobs: keeper_l / keeper_w,
# the reference (the CCD's keeper: the current the mirrored read current must beat); wp_band,
# band B (precharge, diode and each of the two mirror fingers: one diffusion, one width);
# wp_sense / wn_sense, the sense inverter on DYN; wp_out / wn_out, the output driver of the
# Metal4 global line (wn_out resets it in precharge). The head's height and NWell edge are the
# least the point's sizes need (lbl_ccd.head_dims), set in the rule file's section for the point.
# Three rounds (26 points: SWEEP_BASE moved to each round's best, this is the last); the chosen point
# (lbl_ccd.Sizes, one knob off SWEEP_BASE: MN_I2 0.50) is the fastest at ss that reads and resets.
# UNA does not bind (0.3 VDD checked at tt, ss and ff on the chosen column); what stops each knob:
# the reference is the weakest drawable (0.30 wide, 1.40 long: the longest that fits the half-slice;
# 1.00 is slower); the ss reset stops MN_I2 (0.40: Q 0.32 V at the end of precharge) and MP_I1
# (0.30: 0.11 V); the core-area budget stops MP_I2 (4.00: 1392.7 um2), band B (0.60: 1393.6) and
# the NMOS row (MN_I1 0.80; 0.60 is slower).
SWEEP = {
    "keeper_l": [1.00, 1.40],
    "keeper_w": [0.30],
    "wp_band": [0.30, 0.50],
    "wp_sense": [0.30, 0.45, 0.60],
    "wn_sense": [0.60, 0.80],
    "wp_out": [3.50, 4.00],
    "wn_out": [0.40, 0.50, 0.60],
}
SWEEP_REF_AREA = column.REF_CORE_AREA   # the 15 % budget's base
SWEEP_BASE = {"keeper_l": 1.40, "keeper_w": 0.30, "wp_band": 0.50, "wp_sense": 0.45,
              "wn_sense": 0.80, "wp_out": 3.50, "wn_out": 0.60}


def sweep_point(r, p: dict, block=None):
    """(rules, layout kwargs) of one sweep point: the head section's height and NWell edge are the
    least the point's sizes need."""
    from dataclasses import replace
    from keeperbench import rules as rl
    block = block or BLOCK
    bs = replace(block.Sizes(), **{k: p[k] for k in SWEEP_BASE})
    d = block.head_dims(r, bs)
    return (rl.override(r, {f"{block.SECTION}.height": d["height"], f"{block.SECTION}.nwell_y": d["nwell_y"]}),
            {"block_sizes": bs})


def verilog_model(m: dict | None = None) -> str:
    return column.verilog_model(NAME, m)
