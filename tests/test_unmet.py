"""The list of unmet figures: the committed reports/unmet.md is the one the table and the
reports give; a release is refused while it has a row; nothing in the tests is skipped or
marked expected to fail (the conftest fails such a run)."""
import os
import shutil
import subprocess
import sys

import pytest

from ugdc import paths, release, unmet
from ugdc.errors import UgdcError


def test_committed_list_equals_regenerated():
    assert unmet.DEST.read_text() == unmet.render()


def test_a_missed_cell_target_is_a_row():
    """The clock shifters' stated misses are rows (with their reasons)."""
    rows = unmet.cell_rows()
    assert all(r.reason and r.reason != "no reason given" for r in rows)


def test_flow_figure_not_measured_on_the_stated_cores_is_a_row(tmp_path, monkeypatch):
    t = {"flow": {"char_wall_s": {"max": 1e9, "cores": 999}}, "flow_notes": {}}
    (r,) = unmet.flow_rows(t)
    assert "not measured on 999 cores" in r.reason


def test_release_refused_while_rows_remain():
    row = unmet.Row("ls_lh_1", "x", "2", "<= 1", "why")
    with pytest.raises(UgdcError, match="ls_lh_1: x"):
        release.check([row])
    release.check([])                       # control: an empty list lets it through
    with pytest.raises(UgdcError, match="not x.y.z"):
        release.release("1.2")


# what no test may use, spelled in pieces so that this file does not use them either
FORBIDDEN = ("pytest." + "skip", "mark." + "skip", "x" + "fail", "importor" + "skip")


def test_nothing_in_the_tests_is_skipped_or_expected_to_fail():
    bad = []
    for p in sorted((paths.REPO / "tests").glob("*.py")):
        for n, line in enumerate(p.read_text().splitlines(), 1):
            if any(w in line for w in FORBIDDEN):
                bad.append(f"{p.name}:{n}")
    assert bad == []


def test_a_skipped_test_fails_the_run(tmp_path):
    shutil.copy(paths.REPO / "tests" / "conftest.py", tmp_path / "conftest.py")
    planted = FORBIDDEN[0] + "('no')"          # a test that skips itself
    (tmp_path / "test_x.py").write_text(
        f"import pytest\n\ndef test_a():\n    {planted}\n\ndef test_b():\n    pass\n")
    # without UGDC_CI_TIMES (set by `make test`): the planted run must not write its own
    # times over reports/ci-times.md, which the README's figure is checked against
    env = {k: v for k, v in os.environ.items() if k != "UGDC_CI_TIMES"}
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        str(tmp_path)], capture_output=True, text=True, cwd=tmp_path, env=env)
    assert p.returncode == 1 and "nothing may be" in p.stdout, p.stdout[-800:]


def test_readme_states_the_two_core_test_time():
    """The README's 2-core figure is the one reports/ci-times.md holds (a fresh-clone
    `taskset -c 0,1 bash .ci/run`), to the minute; never a figure typed from memory."""
    import re
    from ugdc.char import bench
    t = bench.read(paths.REPORTS / "ci-times.md")
    assert t.get("cores") == 2, "reports/ci-times.md is not from a 2-core run"
    m = re.search(r"on 2 cores \(`taskset -c 0,1 bash \.ci/run`, fresh clone\): `make test` "
                  r"took (\d+) min", (paths.REPO / "README.md").read_text())
    assert m and int(m.group(1)) == round(t["total"] / 60), (m and m.group(1), t)


def test_calibration_misses_are_rows(tmp_path):
    """Each entry reports/calibration.md lists outside the bench's goal is a row, with the
    report's reason; a report with none gives none; no report at all is a row."""
    rows = unmet.calibration_rows()
    assert rows and all(r.scope == "independent bench" and r.reason for r in rows)
    head = (paths.REPORTS / "calibration.md").read_text().split("| entry |")[0]
    empty = tmp_path / "calibration.md"
    empty.write_text(head + "| entry | foundry | bench | foundry of bench |\n|---|---|---|---|\n"
                     "\nWhy: none\n")
    assert unmet.calibration_rows(empty) == []
    one = tmp_path / "one.md"
    one.write_text(empty.read_text().replace("|---|---|---|---|\n",
                                             "|---|---|---|---|\n| x at y | 2 | 1 | +100% |\n"))
    (r,) = unmet.calibration_rows(one)
    assert r.measured == "+100%" and r.limit == "within 15 %"
    assert unmet.calibration_rows(tmp_path / "none.md")[0].measured == "not measured"
