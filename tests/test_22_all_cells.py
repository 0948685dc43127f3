"""Every cell of the library, rebuilt from source: no cell equals a kit cell (KLayout XOR of
Activ, GatPoly and Metal1 against all of sg13g2_stdcell), and every committed LEF has its pins
on the drawn shapes of the same net (pin check against the GDS)."""
import pytest

from conftest import make

from keeperbench import ROOT, kitxor, pincheck
from keeperbench.cells import names

CELLS = [n for n in names() if not n.startswith("column_")]    # columns: tests/test_70_*


@pytest.fixture(scope="module")
def built():
    """Every cell's GDS (the flow's draw targets, made once for every test that needs them)."""
    make(*(f"build/{n}/{n}.gds" for n in CELLS))
    return {n: ROOT / "build" / n / f"{n}.gds" for n in CELLS}


def test_no_cell_equals_a_kit_cell(built, build_root):
    res = kitxor.check(sorted(built.items()), build_root / "xor")
    equal = [(x.cell, x.equal) for x in res if x.equal]
    assert len(res) == len(built) and not equal, equal


@pytest.mark.parametrize("name", sorted(p.stem for p in (ROOT / "lef").glob("*.lef")
                                  if not p.stem.startswith("column_")))   # columns: column_checks.py
def test_lef_pins_on_shapes(built, build_root, name):
    assert name in built, f"lef/{name}.lef has no cell of that name"
    res = pincheck.check(name, gds=built[name], run_dir=build_root / name / "pincheck")
    assert res.ok, res.problems
