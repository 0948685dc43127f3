"""column_partitioned: 64 x 1 read-port column in diode-partitioned domino (cdl/column_partitioned.cdl).

Four lbl_partitioned blocks (each a whole diode-partitioned gate: Dyn-1 on the local bit line,
the partition diode, Dyn-0, assist/evaluate, replica-biased keepers, output) whose outputs meet
in the global merge like every other column; one replica_bias mirror for the column. Seed 000
merges the blocks' partition diodes onto one main dynamic node instead of a global merge: that
arrangement is column_partitioned_merged; this column measures the partitioned local bit line
in the same column as its rivals."""
from dataclasses import replace

from keeperbench.cells import column, lbl_partitioned, replica_bias

NAME = "column_partitioned"
CDL = "column_partitioned.cdl"
driver_width = column.driver_width
LEF_CLASS, LEF_BLOCK_OBS = column.LEF_CLASS, column.LEF_BLOCK_OBS


def create_layout(r, name: str = NAME, block_sizes=None):
    return column.create_column(r, lbl_partitioned, name, replica=replica_bias, block_sizes=block_sizes)


# `keeperbench size column_partitioned`: the head's knobs swept on drawn and extracted layout,
# one at a time around the chosen point (lbl_partitioned.Sizes). The head's output inverter drives
# the ~70 fF Metal4 global line: its PMOS (the read) and its NMOS (the only device that resets the
# line in precharge: 0.30 um left Q1 at 0.13 V at the end of precharge at ss), and the partition
# diode. No point meets issue 12's area budget (1.15 x SWEEP_REF_AREA): every head carries a full
# Dyn-0 stage and is 16.35 um high (column_partitioned_merged shares one per port).
# Chosen (build/column_partitioned/sweep.json, extracted, word 63, port 1): PMOS 4.0 / NMOS 0.60,
# 823 ps tt / 1371 ps ss, core 1582 um2. NMOS 0.30 reads faster (785 / 1280 ps) but leaves Q1 at
# 0.34 V at the end of precharge at ss (a failed column); PMOS 5.0 gains 31 / 49 ps for 20 um2
# more over a budget that no point meets: the head keeps the footless head's 4.0 um driver of
# the same global line.
SWEEP = {
    "head_wp_inv": [3.00, 4.00, 5.00],
    "head_wn_inv": [0.30, 0.60],
    "md_w": [1.50, 2.50],                  # M_D finger width (two fingers, L 0.30)
}
SWEEP_REF_AREA = 1204.7          # um2: column_footless's core as first drawn, the 15 % budget's base
SWEEP_BASE = {"head_wp_inv": 4.00, "head_wn_inv": 0.60, "md_w": 2.50}


def sweep_point(r, p: dict):
    """(rules, layout kwargs) of one sweep point: the head's height follows its PMOS band B2 (and
    the NWell edge with it) and its top band B6 (the diode)."""
    from keeperbench import rules as rl
    base = SWEEP_BASE
    dp = p["head_wp_inv"] - base["head_wp_inv"]
    dd = p["md_w"] - base["md_w"]
    hp = r["head_partitioned"]
    rp = rl.override(r, {"head_partitioned.height": hp["height"] + dp + dd,
                         "head_partitioned.nwell_y": hp["nwell_y"] + dp})
    bs = replace(lbl_partitioned.Sizes(), w_pinv=p["head_wp_inv"], w_ninv=p["head_wn_inv"], w_d=p["md_w"])
    return rp, {"block_sizes": bs}


def verilog_model(m: dict | None = None) -> str:
    return column.verilog_model(NAME, m)
