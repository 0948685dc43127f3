"""column_partitioned_merged: 64 x 1 read-port column in diode-partitioned domino with ONE main
dynamic node per read port, as seed 000 arranges partitions (cdl/column_partitioned_merged.cdl).

Four lbl_dyn1_part blocks keep only their Dyn-1 part (local bit line, LBL keeper and N1 inverter
on VDDL, the VDDL diode, the partition diode M_D); each block's M_D gate/drain leaves its head on
Metal2 and reaches its port's Metal4 track through the link beside the head, so the four
partition diodes of a port meet on one node, Dyn-0, in a dyn0_stage slice where the merges sit in
the other columns (precharge, replica-biased keepers, assist/evaluate, output inverter = Qp). One
replica_bias mirror biases both stages. No global merge: the 64-way OR is the four diodes'
wired-OR on Dyn-0. See cells/column.py (stage=) for the drawing."""
from keeperbench.cells import column, dyn0_stage, lbl_dyn1_part, replica_bias

NAME = "column_partitioned_merged"
CDL = "column_partitioned_merged.cdl"
driver_width = column.driver_width
LEF_CLASS, LEF_BLOCK_OBS = column.LEF_CLASS, column.LEF_BLOCK_OBS


def create_layout(r, name: str = NAME):
    return column.create_column(r, lbl_dyn1_part, name, replica=replica_bias, stage=dyn0_stage)


def verilog_model(m: dict | None = None) -> str:
    return column.verilog_model(NAME, m)
