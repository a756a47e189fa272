"""Committed views equal what the flow regenerates (the LEF written again into build/,
compared with the file in cells/; a copy with one character changed is caught, the same
copy unchanged passes); bad input gets a clear error."""
import subprocess
import sys

from ugdc import cell_name, lef, paths


def lef_differences(cell, committed) -> list:
    """The lines where the LEF the flow writes now (into build/<cell>/, never cells/)
    and the committed file differ: (line number, regenerated, committed)."""
    tmp, dest = lef.write(cell)
    assert tmp.parent != dest.parent
    new, old = tmp.read_text().splitlines(), committed.read_text().splitlines()
    out = [(i, a, b) for i, (a, b) in enumerate(zip(new, old), 1) if a != b]
    if len(new) != len(old):
        out.append((min(len(new), len(old)) + 1, f"{len(new)} lines", f"{len(old)} lines"))
    return out


def test_committed_lef_equals_regenerated(cell):
    dest = paths.CELLS / cell / f"{cell_name(cell)}.lef"
    assert dest.is_file(), f"{dest} not committed: run make"
    assert lef_differences(cell, dest) == []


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
    assert lef_differences("tap_vddl", _copy(tmp_path, False)) == []


def test_one_character_changed_in_a_committed_lef_is_caught(tmp_path):
    (diff,) = lef_differences("tap_vddl", _copy(tmp_path, True))
    assert diff[1] != diff[2] and diff[1].strip().startswith("RECT"), diff


def test_bad_cell_name_is_a_clear_error():
    p = subprocess.run([sys.executable, "-m", "ugdc.cli", "drc", "no_such_cell"],
                       capture_output=True, text=True, cwd=paths.REPO)
    assert p.returncode == 2
    assert "unknown cell 'no_such_cell'" in p.stderr and "Traceback" not in p.stderr
