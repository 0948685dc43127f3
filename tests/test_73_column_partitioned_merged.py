"""column_partitioned_merged: the column checks of tests/column_checks.py, and the constraints it
was sized to (issue 12) on the extracted column: UNA (average definition, noise on all 128 port-1
inputs at once) reaches 0.3 VDD at tt, ss and ff, and the shared Dyn-0 is held through an
evaluate phase at ff and 125 C (the replica-biased keepers against the leakage of 64 stacks)."""
import pytest

from column_checks import *  # noqa: F401,F403
from keeperbench import colbench as cb
from keeperbench.corners import corner

CELL = "column_partitioned_merged"


@pytest.mark.parametrize("cn", ["tt", "ss", "ff"])
def test_una_reaches_target(bench, col, cn):
    c = corner(cn)
    target = 0.3 * c.vdd                      # recomputed from the corner's supply
    assert cb.una_excess_at(bench, c, col.dir / f"una_{cn}", target) < 0


def test_hold_ff_125(bench, col):
    """Evaluate hold at ff and 125 C with every word storing 1 and no select: Q1 stays low, i.e.
    the replica-biased keepers hold the shared Dyn-0 against the leakage of all 64 stacks."""
    c = corner("ff")
    h = cb.run_hold(bench, c, col.dir / "hold_ff", temp=125.0)
    assert h["hold_q1_max_v"] < 0.1 * c.vdd, h
