"""column_footless: the column checks of tests/column_checks.py, and the column attenuates noise
of 0.3 VDD on all its port-1 inputs at once (tt)."""
from column_checks import *  # noqa: F401,F403
from column_checks import cb, corner

CELL = "column_footless"


def test_una_tt(bench, col):
    c = corner("tt")
    assert cb.una_excess_at(bench, c, col.dir / "una", 0.3 * c.vdd) < 0
