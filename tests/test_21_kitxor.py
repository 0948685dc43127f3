"""No cell of ours equals a kit cell (XOR of Activ, GatPoly, Metal1); a planted copy is caught."""
import pytest

from keeperbench import kitxor
from keeperbench.flow import CellFlow
from conftest import cell_target


@pytest.fixture(scope="module")
def bc():
    f = CellFlow("bitcell")
    cell_target("bitcell", "bitcell.gds")          # the flow's draw target
    return f


def test_bitcell_is_no_kit_cell(bc, build_root):
    r = kitxor.check_cell("bitcell", bc.gds, build_root / "xor_bitcell")
    assert r.kit_cells >= 80          # the kit has 84 cells; all were compared
    assert r.ok, r.equal
    assert r.closest[0]["xor_um2"] > 0


@pytest.mark.parametrize("kit_cell, orient, dx, dy", [("sg13g2_inv_1", "r0", 0.0, 0.0),
                                                     ("sg13g2_inv_1", "my", 2.5, -1.3),
                                                     ("sg13g2_nand2_1", "mx", 0.0, 0.0),
                                                     ("sg13g2_dfrbp_1", "r180", 0.48, 0.0)])
def test_kit_copy_is_caught(build_root, kit_cell, orient, dx, dy):
    new = f"our_{kit_cell}_{orient}"
    g = kitxor.copy_kit_cell(kit_cell, new, build_root / f"{new}.gds", orient, dx, dy)
    r = kitxor.check_cell(new, g, build_root / f"xor_{new}")
    assert not r.ok
    assert kit_cell in r.equal
