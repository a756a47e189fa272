"""Committed views equal what the flow regenerates; bad input gets a clear error."""
import subprocess
import sys

from ugdc import cell_name, lef, paths


def test_committed_lef_equals_regenerated(cell):
    tmp, dest = lef.write(cell)
    assert dest.is_file(), f"{dest} not committed: run make"
    assert tmp.read_text() == dest.read_text()


def test_bad_cell_name_is_a_clear_error():
    p = subprocess.run([sys.executable, "-m", "ugdc.cli", "drc", "no_such_cell"],
                       capture_output=True, text=True, cwd=paths.REPO)
    assert p.returncode == 2
    assert "unknown cell 'no_such_cell'" in p.stderr and "Traceback" not in p.stderr
