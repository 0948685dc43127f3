"""column_partitioned_merged: 64 x 1 read-port column in diode-partitioned domino with ONE main
dynamic node per read port, as seed 000 arranges partitions (cdl/column_partitioned_merged.cdl).

Four lbl_dyn1_part blocks keep only their Dyn-1 part (local bit line, LBL keeper and N1 inverter
on VDDL, the VDDL diode, the partition diode M_D); each block's M_D gate/drain leaves its head on
Metal2 and reaches its port's Metal4 track through the link beside the head, so the four
partition diodes of a port meet on one node, Dyn-0, in a dyn0_stage slice where the merges sit in
the other columns (precharge, replica-biased keepers, assist/evaluate, output inverter = Qp). One
replica_bias mirror biases both stages. No global merge: the 64-way OR is the four diodes'
wired-OR on Dyn-0. See cells/column.py (stage=) for the drawing."""
from dataclasses import replace

from keeperbench.cells import column, dyn0_stage, lbl_dyn1_part, replica_bias

NAME = "column_partitioned_merged"
CDL = "column_partitioned_merged.cdl"
driver_width = column.driver_width
LEF_CLASS, LEF_BLOCK_OBS = column.LEF_CLASS, column.LEF_BLOCK_OBS


class _Stage:
    """dyn0_stage drawn with a sweep point's sizes (column.create_column calls create_layout(r))."""
    def __init__(self, s):
        self.s = s

    def create_layout(self, r):
        return dyn0_stage.create_layout(r, self.s)


def create_layout(r, name: str = NAME, block_sizes=None, stage_sizes=None):
    stage = _Stage(stage_sizes) if stage_sizes is not None else dyn0_stage
    return column.create_column(r, lbl_dyn1_part, name, replica=replica_bias, stage=stage,
                                block_sizes=block_sizes)


# `keeperbench size column_partitioned_merged`: the speed knobs swept on drawn and extracted
# layout, one at a time around the chosen point (the generators' defaults). The read is the
# shared Dyn-0 (four partition diodes' gates and drains and ~230 um of Metal4) discharged through
# the reading block's diode and ONE read stack: the knobs are the diode (finger width and length:
# the halo makes a longer lv NMOS's Vt lower, so Dyn-0 follows LBL lower, but the gate loads
# Dyn-0), the output inverter's PMOS (its trip point) and the stage's precharge/keeper chain
# (drains on Dyn-0, M_P2's gate on OUT). The assist pair M_1/M_Eval is not swept: 2.5x wider
# read 16 ps slower at tt (netlist what-if; cdl/dyn0_stage.cdl).
SWEEP = {
    "md": [(1.50, 0.30), (1.50, 0.50), (2.50, 0.30)],     # M_D (W per finger, L), two fingers
    "stage_wp_inv": [2.00, 2.50, 3.50],                   # dyn0_stage M_PINV, per finger (two)
    "stage_w_p": [0.50, 1.00],                            # dyn0_stage M_Pre, M_P1, M_P2
}
SWEEP_REF_AREA = 1204.7          # um2: column_footless's core as first drawn, the 15 % budget's base
SWEEP_BASE = {"md": (1.50, 0.30), "stage_wp_inv": 2.50, "stage_w_p": 0.50}


def sweep_point(r, p: dict):
    """(rules, layout kwargs) of one sweep point: the rule-file numbers that follow the sizes are
    moved by the same amounts as the bands they hold (the Dyn-1 head's M_D band is its top band;
    the stage's PMOS band sets its three tracks and its height)."""
    from keeperbench import rules as rl
    base = SWEEP_BASE
    dd = p["md"][0] - base["md"][0]
    bs, ss = lbl_dyn1_part.Sizes(), dyn0_stage.Sizes()
    dp = max(p["stage_w_p"], p["stage_wp_inv"]) - max(base["stage_w_p"], base["stage_wp_inv"])
    g = r["dyn0_stage"]
    d = {"head_partitioned_dyn1.height": r["head_partitioned_dyn1"]["height"] + dd,
         "dyn0_stage.height": g["height"] + dp,
         "dyn0_stage.nwell_y": g["nwell_y"] + dp,
         "dyn0_stage.bias_y": g["bias_y"] + dp,
         "dyn0_stage.clk_y": g["clk_y"] + dp}
    rp = rl.override(r, d)
    return rp, {"block_sizes": replace(bs, w_d=p["md"][0], l_d=p["md"][1]),
                "stage_sizes": replace(ss, w_pinv=p["stage_wp_inv"], w_p=p["stage_w_p"])}


def verilog_model(m: dict | None = None) -> str:
    return column.verilog_model(NAME, m)
