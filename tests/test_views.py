"""Committed views equal what the flow regenerates (ugdc.lef.differences: the LEF written
again into build/, compared with the file in cells/; a copy with one character changed
is caught, the same copy unchanged passes; a copy cut short is caught and no committed
LEF is an error); bad input gets a clear error."""
import subprocess
import sys

import pytest

from ugdc import cell_name, lef, paths
from ugdc.errors import UgdcError


def test_committed_lef_equals_regenerated(cell):
    dest = paths.CELLS / cell / f"{cell_name(cell)}.lef"
    assert dest.is_file(), f"{dest} not committed: run make"
    assert lef.differences(cell) == []


def _copy(tmp_path, change):
    dest = paths.CELLS / "tap_vddl" / f"{cell_name('tap_vddl')}.lef"
    text = dest.read_text()
    at = text.index("RECT ") + len("RECT 0.00000")     # the last digit of the first value
    assert text[at].isdigit() and text[at + 1] == " ", text[at - 12:at + 2]
    copy = tmp_path / dest.name
    copy.write_text(text[:at] + (chr(ord("0") + (int(text[at]) + 1) % 10) if change
                                 else text[at]) + text[at + 1:])
    return copy


def test_an_unchanged_copy_of_a_committed_lef_passes(tmp_path):
    assert lef.differences("tap_vddl", _copy(tmp_path, False)) == []


def test_one_character_changed_in_a_committed_lef_is_caught(tmp_path):
    (diff,) = lef.differences("tap_vddl", _copy(tmp_path, True))
    assert diff[1] != diff[2] and diff[1].strip().startswith("RECT"), diff


def test_a_missing_or_cut_short_committed_lef_is_caught(tmp_path):
    """A committed LEF cut after its first half differs from its first cut line on (and
    in length); no committed LEF at all is an error naming where it should be."""
    text = _copy(tmp_path, False).read_text()
    half = tmp_path / "half" / f"{cell_name('tap_vddl')}.lef"
    half.parent.mkdir()
    cut = text[:text.index("\n", len(text) // 2) + 1]
    half.write_text(cut)
    got = lef.differences("tap_vddl", half)
    assert got and got[-1][1:] == (f"{text.count(chr(10))} lines",
                                   f"{cut.count(chr(10))} lines"), got
    with pytest.raises(UgdcError, match="no committed LEF at .*none.lef; run make build"):
        lef.differences("tap_vddl", tmp_path / "none.lef")


def test_bad_cell_name_is_a_clear_error():
    p = subprocess.run([sys.executable, "-m", "ugdc.cli", "drc", "no_such_cell"],
                       capture_output=True, text=True, cwd=paths.REPO)
    assert p.returncode == 2
    assert "unknown cell 'no_such_cell'" in p.stderr and "Traceback" not in p.stderr
