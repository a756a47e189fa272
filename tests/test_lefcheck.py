"""Every committed LEF pin lies on its GDS pin shape; a pin moved off its shape is named."""
from ugdc import cell_name, lefcheck, paths


def test_lef_pins_sit_on_gds_pins(cell):
    assert lefcheck.check(cell) == []


def test_a_moved_pin_is_caught(tmp_path):
    lef = paths.CELLS / "ls_lh_1" / f"{cell_name('ls_lh_1')}.lef"
    text = lef.read_text()
    a = text.index("  PIN A\n")
    r = text.index("RECT ", a)
    end = text.index(";", r)
    x0, y0, x1, y1 = map(float, text[r + 5:end].split())
    moved = f"RECT {x0 + 1:.6f} {y0:.6f} {x1 + 1:.6f} {y1:.6f} "
    bad = tmp_path / lef.name
    bad.write_text(text[:r] + moved + text[end:])
    (err,) = lefcheck.check("ls_lh_1", bad)
    assert "LEF pin A li1" in err and "not on GDS li1 of A" in err
