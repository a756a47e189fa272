"""Every pin of a cell (its CDL's ports, its GDS's labelled pin shapes) is a PIN of its
committed LEF, and every LEF pin lies on its GDS pin shape. On every cell, each pin
alone moved one manufacturing grid step, in x or in y either way, is named and no other
pin is; the LEF rewritten with nothing moved passes. A LEF missing a pin is named, a LEF
line the reader cannot read is an error. One GDS read per cell (lefcheck.GdsPins)."""
import re

import pytest

from ugdc import cell_name, lefcheck, paths, tech
from ugdc.errors import UgdcError

GRID = tech.rules().grid          # the manufacturing grid (PDKMaster's, 0.005 um)
STEPS = [(GRID, 0), (-GRID, 0), (0, GRID), (0, -GRID)]


def _lef(cell):
    return paths.CELLS / cell / f"{cell_name(cell)}.lef"


def _pins(text):
    return re.findall(r"^  PIN (\S+)$", text, re.M)


def _span(text, pin):
    """Where PIN pin's block starts and ends in a LEF text (its END line included)."""
    start = text.index(f"\n  PIN {pin}\n")
    return start, text.index(f"\n  END {pin}\n", start) + len(f"\n  END {pin}")


def _moved(text, pin, dx, dy):
    """The LEF text with every RECT of PIN pin moved by (dx, dy), the rest as it was."""
    start, end = _span(text, pin)

    def move(m):
        v = [float(x) + d for x, d in zip(m.groups(), (dx, dy, dx, dy))]
        return "RECT " + " ".join(f"{x:.6f}" for x in v) + " ;"
    block, n = re.subn(r"RECT (\S+) (\S+) (\S+) (\S+) ;", move, text[start:end])
    assert n, f"PIN {pin} has no RECT to move"
    return text[:start] + block + text[end:]


def test_lef_pins_sit_on_gds_pins(cell):
    assert lefcheck.check(cell) == []


def test_the_unmoved_pin_passes(cell, tmp_path):
    """Control: every pin's RECTs rewritten as the moving does it, moved by nothing."""
    text = _lef(cell).read_text()
    same = text
    for pin in _pins(text):
        same = _moved(same, pin, 0, 0)
    assert same == text
    p = tmp_path / _lef(cell).name
    p.write_text(same)
    assert lefcheck.check(cell, p) == []


def test_a_pin_moved_one_grid_step_is_caught(cell, tmp_path):
    """Each pin (signal, supply and body) moved alone one grid step each way: the check
    names that pin, and only it."""
    g = lefcheck.GdsPins(cell)
    text = _lef(cell).read_text()
    assert set(_pins(text)) == g.pins
    p = tmp_path / _lef(cell).name
    missed = []
    for pin in _pins(text):
        for dx, dy in STEPS:
            p.write_text(_moved(text, pin, dx, dy))
            got = lefcheck.check(cell, p, g)
            if not got or any(f"LEF pin {pin} " not in b for b in got):
                missed.append((pin, dx, dy, got))
    assert missed == []


def test_a_lef_missing_a_pin_is_caught(cell, tmp_path):
    """Each pin of the cell taken out of its LEF alone is named; a pin whose PORT holds
    no RECT is named too."""
    g = lefcheck.GdsPins(cell)
    text = _lef(cell).read_text()
    p = tmp_path / _lef(cell).name
    for pin in sorted(g.pins):
        start, end = _span(text, pin)
        p.write_text(text[:start] + text[end:])
        assert lefcheck.check(cell, p, g) == [
            f"{g.name}: pin {pin} of the cell (CDL or GDS) is not in the LEF"]
        p.write_text(text[:start] + re.sub(r"\n *(LAYER|RECT) [^;]*;", "", text[start:end])
                     + text[end:])
        assert lefcheck.check(cell, p, g) == [f"{g.name}: LEF pin {pin} has no RECT"]


@pytest.mark.parametrize("old, new, why", [
    ("RECT 1.535000 1.370000 1.705000 1.700000 ;", "RECT 1.535000 1.370000 1.705000 ;",
     "unparsed LEF line 'RECT 1.535000 1.370000 1.705000 ;'"),
    ("      LAYER li1 ;\n", "      LAYER li1\n", "unparsed LEF line 'LAYER li1'"),
    ("    USE SIGNAL ;\n", "    USE SIGNAL ;\n    POLYGON 0 0 1 1 1 0 ;\n",
     "unparsed LEF line 'POLYGON"),
    ("\n  END A\n", "\n", "PIN A has no END A"),
    ("\nEND ugdc__ls_lh_1\n", "\n", "no MACRO ugdc__ls_lh_1 with its END"),
    (None, None, "no LEF at")])
def test_a_garbled_lef_is_an_error(tmp_path, old, new, why):
    """ls_lh_1's LEF with one line garbled or cut, or no LEF at all: one line naming it."""
    text = _lef("ls_lh_1").read_text()
    p = tmp_path / _lef("ls_lh_1").name
    if old is not None:
        assert text.count(old) >= 1, old
        p.write_text(text.replace(old, new, 1))
    with pytest.raises(UgdcError) as e:
        lefcheck.check("ls_lh_1", p)
    assert why in str(e.value) and "\n" not in str(e.value), str(e.value)
