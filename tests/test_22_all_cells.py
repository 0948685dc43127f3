"""Every cell of the library, rebuilt from source: no cell equals a kit cell (KLayout XOR of
Activ, GatPoly and Metal1 against all of sg13g2_stdcell), and every committed LEF has its pins
on the drawn shapes of the same net (pin check against the GDS)."""
import pytest

from keeperbench import ROOT, kitxor, magic, pincheck
from keeperbench.cells import get, names

CELLS = [n for n in names() if not n.startswith("column_")]    # columns: tests/test_70_*


@pytest.fixture(scope="module")
def built(build_root):
    from keeperbench import rules
    r = rules.load()
    out = {}
    for n in CELLS:
        out[n] = magic.draw(get(n).create_layout(r), build_root / n)
    return out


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
