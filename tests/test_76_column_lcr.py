"""column_lcr: the column checks of tests/column_checks.py, and its core (without the drivers)
within the speed sizing's area budget (issue 12: 15 % over column_footless as first drawn)."""
from column_checks import *  # noqa: F401,F403

CELL = "column_lcr"


def test_core_area_in_budget():
    from keeperbench import rules
    from keeperbench.cells import column_lcr as m
    r = rules.load()
    lay = m.create_layout(r)
    core = lay.height * (lay.width - 2 * m.driver_width(r))
    assert core <= 1.15 * m.SWEEP_REF_AREA, core
