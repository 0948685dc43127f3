"""column_partitioned: 64 x 1 read-port column in diode-partitioned domino (cdl/column_partitioned.cdl).

Four lbl_partitioned blocks (each a whole diode-partitioned gate: Dyn-1 on the local bit line,
the partition diode, Dyn-0, assist/evaluate, replica-biased keepers, output) whose outputs meet
in the global merge like every other column; one replica_bias mirror for the column. Seed 000
merges the blocks' partition diodes onto one main dynamic node instead of a global merge: that
arrangement is not drawn (see the closing note); this column measures the partitioned local
bit line in the same column as its rivals."""
from keeperbench.cells import column, lbl_partitioned, replica_bias

NAME = "column_partitioned"
CDL = "column_partitioned.cdl"
driver_width = column.driver_width
LEF_CLASS, LEF_BLOCK_OBS = column.LEF_CLASS, column.LEF_BLOCK_OBS


def create_layout(r, name: str = NAME):
    return column.create_column(r, lbl_partitioned, name, replica=replica_bias)


def verilog_model(m: dict | None = None) -> str:
    return column.verilog_model(NAME, m)
