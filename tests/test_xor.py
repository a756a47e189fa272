"""No cell of ours equals a kit cell (KLayout XOR of diff, poly, li1, met1 against every
hs and hd cell of the same width, four orientations); a kit cell itself is found equal."""
import gdstk

from ugdc import xor
from ugdc.benches import kit_lib
from ugdc.cells import all_cells


def test_no_cell_equals_a_kit_cell():
    equal, compared = xor.check_all(all_cells())
    assert compared > 0
    assert equal == []


def test_a_kit_cell_is_found_equal(tmp_path):
    inv = next(c for c in kit_lib().cells if c.name == "sky130_fd_sc_hs__inv_1")
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(inv.copy("copied_inv_1"))
    g = tmp_path / "copied.gds"
    lib.write_gds(str(g))
    equal, _ = xor.run([g])
    assert ("copied_inv_1", "sky130_fd_sc_hs__inv_1", "R0") in equal
