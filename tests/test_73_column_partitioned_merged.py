"""column_partitioned_merged: the column checks of tests/column_checks.py (UNA at 0.3 VDD at tt,
ss and ff among them), and the constraint it was sized to (issue 12) on the extracted column:
the shared Dyn-0 is held through an evaluate phase at ff and 125 C (the replica-biased keepers
against the leakage of 64 stacks)."""
from column_checks import *  # noqa: F401,F403
from column_checks import cb, cell_target, corner

CELL = "column_partitioned_merged"


def test_hold_ff_125(col):
    """Evaluate hold at ff and 125 C with every word storing 1 and no select: Q1 stays low, i.e.
    the replica-biased keepers hold the shared Dyn-0 against the leakage of all 64 stacks."""
    c = corner("ff")
    bench = cb.load(cell_target(CELL, f"{CELL}.pex.spice"), CELL)
    h = cb.run_hold(bench, c, col.dir / "hold_ff", temp=125.0)
    assert h["hold_q1_max_v"] < 0.1 * c.vdd, h
