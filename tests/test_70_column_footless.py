"""column_footless: the column checks of tests/column_checks.py."""
from column_checks import *  # noqa: F401,F403

CELL = "column_footless"
