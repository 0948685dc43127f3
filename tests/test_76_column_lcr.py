"""column_lcr: the column checks of tests/column_checks.py (its core area within the speed
sizing's budget among them)."""
from column_checks import *  # noqa: F401,F403

CELL = "column_lcr"
