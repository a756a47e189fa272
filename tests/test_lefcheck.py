"""Every committed LEF pin lies on its GDS pin shape; a pin moved off its shape by one
manufacturing grid step, in x or in y either way, is named, and the same pin unmoved
passes."""
import pytest

from ugdc import cell_name, lefcheck, paths, tech

GRID = tech.rules().grid          # the manufacturing grid (PDKMaster's, 0.005 um)


def test_lef_pins_sit_on_gds_pins(cell):
    assert lefcheck.check(cell) == []


def _moved(tmp_path, dx, dy):
    """ls_lh_1's committed LEF with pin A's first RECT (its li1 pin shape) moved."""
    lef = paths.CELLS / "ls_lh_1" / f"{cell_name('ls_lh_1')}.lef"
    text = lef.read_text()
    a = text.index("  PIN A\n")
    r = text.index("RECT ", a)
    end = text.index(";", r)
    x0, y0, x1, y1 = map(float, text[r + 5:end].split())
    moved = f"RECT {x0 + dx:.6f} {y0 + dy:.6f} {x1 + dx:.6f} {y1 + dy:.6f} "
    bad = tmp_path / lef.name
    bad.write_text(text[:r] + moved + text[end:])
    return bad


def test_the_unmoved_pin_passes(tmp_path):
    """Control: the same rewriting of the RECT, moved by nothing."""
    assert lefcheck.check("ls_lh_1", _moved(tmp_path, 0, 0)) == []


@pytest.mark.parametrize("dx, dy", [(GRID, 0), (-GRID, 0), (0, GRID), (0, -GRID)])
def test_a_pin_moved_one_grid_step_is_caught(tmp_path, dx, dy):
    (err,) = lefcheck.check("ls_lh_1", _moved(tmp_path, dx, dy))
    assert "LEF pin A li1" in err and "not on GDS li1 of A" in err
