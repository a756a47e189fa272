"""The list of unmet figures: the committed reports/unmet.md is the one the table and the
reports give; a release is refused while it has a row; nothing in the tests is skipped or
marked expected to fail (the conftest fails such a run)."""
import os
import re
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


def forbidden_uses(folder):
    """file:line of every use of a skip or expected-failure marker in folder's tests; a
    folder without a Python file is an error (nothing read is no proof)."""
    if not list(folder.glob("*.py")):
        raise UgdcError(f"{folder}: no Python file to read")
    bad = []
    for p in sorted(folder.glob("*.py")):
        for n, line in enumerate(p.read_text().splitlines(), 1):
            if any(w in line for w in FORBIDDEN):
                bad.append(f"{p.name}:{n}")
    return bad


def test_nothing_in_the_tests_is_skipped_or_expected_to_fail():
    assert forbidden_uses(paths.REPO / "tests") == []
    assert forbidden_uses(paths.REPO / "tests" / "indep") == []


def test_a_folder_without_tests_is_an_error(tmp_path):
    """The marker search on a folder with no Python file (gone, or the wrong one): an
    error, never "no marker found"."""
    (tmp_path / "README.md").write_text("x\n")
    for folder in (tmp_path, tmp_path / "none"):
        with pytest.raises(UgdcError, match="no Python file to read"):
            forbidden_uses(folder)


@pytest.mark.parametrize("word", FORBIDDEN)
def test_each_forbidden_marker_is_found(tmp_path, word):
    """Controls: a file using one marker is named at its line; without it, none."""
    (tmp_path / "test_y.py").write_text("def test_a():\n    pass\n")
    assert forbidden_uses(tmp_path) == []
    (tmp_path / "test_y.py").write_text(f"def test_a():\n    {word}\n")
    assert forbidden_uses(tmp_path) == ["test_y.py:2"]


@pytest.mark.parametrize("skips", [1, 0])
def test_a_skipped_test_fails_the_run(tmp_path, skips):
    """One test skipping itself fails the run; the control, the same file with that test
    passing instead, passes."""
    shutil.copy(paths.REPO / "tests" / "conftest.py", tmp_path / "conftest.py")
    body = FORBIDDEN[0] + "('no')" if skips else "pass"     # a test that skips itself
    (tmp_path / "test_x.py").write_text(
        f"import pytest\n\ndef test_a():\n    {body}\n\ndef test_b():\n    pass\n")
    # without UGDC_CI_TIMES (set by `make bench-ci`): the planted run writes no times
    env = {k: v for k, v in os.environ.items() if k != "UGDC_CI_TIMES"}
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        str(tmp_path)], capture_output=True, text=True, cwd=tmp_path, env=env)
    if skips:
        assert p.returncode == 1 and "nothing may be" in p.stdout, p.stdout[-800:]
    else:
        assert p.returncode == 0 and "nothing may be" not in p.stdout, p.stdout[-800:]


README_MINUTES = (r"on 2 cores \(`taskset -c 0,1 bash\s+\.ci/run`,\s+fresh clone\):\s+`make test`"
                  r"\s+took (\d+) min")


def readme_minutes_problem(readme: str, times: dict):
    """Why the README's 2-core `make test` minutes are not the report's (None: they are)."""
    if times.get("cores") != 2:
        return "reports/ci-times.md is not from a 2-core run"
    m = re.search(README_MINUTES, readme)
    if not m:
        return "the README states no 2-core make test time"
    if int(m.group(1)) != round(times["total"] / 60):
        return f"README says {m.group(1)} min, the report {times['total'] / 60:.1f}"
    return None


def test_readme_states_the_two_core_test_time():
    """The README's 2-core figure is the one reports/ci-times.md holds (`make bench-ci`:
    a fresh clone's `.ci/run` on 2 cores), to the minute; never a figure typed from
    memory. (A consistency check of two documents; no test judges the time itself.)"""
    from ugdc.char import bench
    t = bench.read(unmet.CI_TIMES)
    assert readme_minutes_problem((paths.REPO / "README.md").read_text(), t) is None


def test_readme_minutes_one_off_either_way_are_caught():
    """Controls: the report's minute passes; one minute more or less, or a report from
    3 cores, is caught."""
    readme = "on 2 cores (`taskset -c 0,1 bash .ci/run`, fresh clone): `make test` took 30 min"
    t = {"total": 30 * 60 + 29, "cores": 2}
    assert readme_minutes_problem(readme, t) is None
    for bad in (31 * 60 + 1, 29 * 60 - 31):
        assert "README says 30" in readme_minutes_problem(readme, dict(t, total=bad))
    assert "not from a 2-core" in readme_minutes_problem(readme, dict(t, cores=3))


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


# ---- the brief's items (brief.yaml) --------------------------------------------------

def _brief_tree(tmp_path, cell="isoand_1"):
    """A copy of one built cell's folder, the Liberty files and the tests: the tree
    brief_rows reads, with one brief naming only that cell and one fault."""
    import yaml
    cells = tmp_path / "cells"
    shutil.copytree(paths.CELLS / cell, cells / cell)
    lib = tmp_path / "lib"
    shutil.copytree(paths.REPO / "lib", lib)
    b = yaml.safe_load(unmet.BRIEF.read_text())
    fault, test = next(iter(b["faults"].items()))
    b["cells"] = {"first": {cell: "isolation"}}
    b["faults"] = {fault: test}
    brief = tmp_path / "brief.yaml"
    brief.write_text(yaml.safe_dump(b))
    return brief, cells, lib, b


def test_brief_rows_of_the_library_are_the_staged_retention_cells():
    """Today's rows: the next release's retention shifters, drawn but not in cells/."""
    rows = unmet.brief_rows()
    assert [r.scope for r in rows] == ["ls_lh_en_ret_1", "ls_lh_en_ret_2"], rows
    assert all(r.measured == "not built" for r in rows)


def test_a_built_brief_gives_no_row_and_each_missing_item_one(tmp_path):
    """Control: one built cell with every view, both corners' Liberty and its fault's
    test: no row. Then each item taken away gives exactly its row."""
    import yaml
    brief, cells, lib, b = _brief_tree(tmp_path)
    kw = dict(brief=brief, cells_dir=cells, lib_dir=lib)
    assert unmet.brief_rows(**kw) == []
    # a cell of the brief not built
    b2 = dict(b, cells={"first": {"isoand_1": "x"}, "next": {"ls_lh_16": "more drives"}})
    brief.write_text(yaml.safe_dump(b2))
    (r,) = unmet.brief_rows(**kw)
    assert r.scope == "ls_lh_16" and r.measured == "not built"
    brief.write_text(yaml.safe_dump(b))
    # a view gone
    (cells / "isoand_1" / "ugdc__isoand_1.lef").unlink()
    (r,) = unmet.brief_rows(**kw)
    assert r.scope == "isoand_1" and r.measured == "missing lef", r
    shutil.copy(paths.CELLS / "isoand_1" / "ugdc__isoand_1.lef", cells / "isoand_1")
    # no Liberty file of a stated corner holds the cell
    for p in lib.glob("ugdc__ss_*.lib"):
        p.write_text(p.read_text().replace('cell ("ugdc__isoand_1")', 'cell ("ugdc__other")'))
    (r,) = unmet.brief_rows(**kw)
    assert r.measured == "missing Liberty at ss", r
    shutil.rmtree(lib)
    shutil.copytree(paths.REPO / "lib", lib)
    # a planted fault whose test is gone
    fault = next(iter(b["faults"]))
    brief.write_text(yaml.safe_dump(dict(b, faults={fault: "test_lvs.py::test_nowhere"})))
    (r,) = unmet.brief_rows(**kw)
    assert r.scope == "planted fault" and r.measured == "no test", r


def test_brief_faults_name_tests_that_exist():
    """Every fault of the brief names a test in tests/ (else it is a row above)."""
    import yaml
    b = yaml.safe_load(unmet.BRIEF.read_text())
    assert len(b["faults"]) >= 9
    assert not [r for r in unmet.brief_rows() if r.scope == "planted fault"]


# ---- a figure just past its target is a row, one at it is not --------------------------

@pytest.mark.parametrize("kind", ["max", "min"])
def test_flow_figure_at_and_just_past_its_target(monkeypatch, kind):
    """A flow target (char/targets.yaml `flow`) at its limit gives no row; 1 % past it
    (over a max, under a min) gives one, with the measured value."""
    limit = 100.0
    t = {"flow": {"ci_wall_s": {kind: limit, "cores": 2}}, "flow_notes": {"ci_wall_s": "why"}}
    past = limit * (1.01 if kind == "max" else 0.99)
    for value, want in ((limit, 0), (past, 1)):
        monkeypatch.setattr(unmet, "_flow_measure", lambda n, v=value: (v, 2))
        rows = unmet.flow_rows(t)
        assert len(rows) == want, (value, rows)
    assert rows[0].measured == f"{past:.3g}" and rows[0].reason == "why"


def test_block_stage_times_read_from_the_ci_report(tmp_path, monkeypatch):
    """The blocks' budgets (900 s on 2 cores) are read from their stage rows of the CI
    benchmark's report: at the budget no row, 0.1 s over it a row; a report without the
    stage is not measured."""
    budget = unmet.targets.table()["flow"]["block_wall_s"]["max"]
    t = {"flow": {"block_wall_s": {"max": budget, "cores": 2}},
         "flow_notes": {"block_wall_s": "why"}}
    rep = tmp_path / "ci-times.md"
    monkeypatch.setattr(unmet, "CI_TIMES", rep)
    for secs, want in ((budget, 0), (budget + 0.1, 1)):
        rep.write_text(f"| tests/test_block.py | {secs:.1f} |\n\n<!-- total=1 cores=2 -->\n")
        assert len(unmet.flow_rows(t)) == want, secs
    rep.write_text("| tests/other.py | 1.0 |\n\n<!-- total=1 cores=2 -->\n")
    (r,) = unmet.flow_rows(t)
    assert r.measured == "not measured"


def test_density_ratio_at_and_just_past_its_goal(tmp_path, monkeypatch):
    """The density case's router-time ratio (a speed figure, no test gate): 3.00 gives no
    row, 3.01 a row."""
    from ugdc.upfblock import density
    goal = density.ratio_goal()
    t = {"flow": {"density_ratio": {"max": goal, "cores": 2}},
         "flow_notes": {"density_ratio": "why"}}
    good = density.REPORT.read_text()
    rep = tmp_path / "upf-density.md"
    monkeypatch.setattr(density, "REPORT", rep)
    monkeypatch.setattr(density.read, "__defaults__", (rep,))
    for ratio, want in ((goal, 0), (goal + 0.01, 1)):
        rep.write_text(re.sub(r"ratio=[\d.]+", f"ratio={ratio:.3f}", good))
        assert len(unmet.flow_rows(t)) == want, ratio


def test_the_committed_list_has_rows_and_the_render_of_none_says_so():
    """The committed list is not empty today (the retention cells are not built), and a
    list without rows renders as 'None.', never as an empty table."""
    assert "| ls_lh_en_ret_1 |" in unmet.DEST.read_text()
    assert unmet.render([]).rstrip().endswith("None.")


# ---- the list's inputs cut short or garbled --------------------------------------------

BUDGET = {"flow": {"ci_wall_s": {"max": 1800, "cores": 2}}, "flow_notes": {}}


@pytest.mark.parametrize("comment, want", [
    ("<!-- total=1700.0 cores=2 -->", None),
    ("", "not measured"),
    ("<!-- total=1700.0 -->", "not measured on 2 cores"),
    ("<!-- cores=2 -->", "not measured"),
    ("<!-- total=17x0 cores=2 -->", UgdcError),
    ("<!-- total=1700.0 cores=two -->", UgdcError)],
    ids=["as-written", "no-figures-line", "no-cores", "no-total", "unread-total",
         "unread-cores"])
def test_a_garbled_times_report_is_a_row_or_an_error(tmp_path, monkeypatch, comment, want):
    """A flow figure's report (reports/ci-times.md) with its figures line as written: met,
    no row; the line gone, or without its total or cores: a row (not known to be met);
    a figure that is not a number: an error naming it. Never a quiet pass."""
    rep = tmp_path / "ci-times.md"
    rep.write_text(f"| tests/test_block.py | 1.0 |\n\n{comment}\n")
    monkeypatch.setattr(unmet, "CI_TIMES", rep)
    if want is UgdcError:
        with pytest.raises(UgdcError, match="ci_wall_s: its report states .* not a number"):
            unmet.flow_rows(BUDGET)
        return
    rows = unmet.flow_rows(BUDGET)
    assert (rows == []) if want is None else (len(rows) == 1 and want in
                                              rows[0].measured + rows[0].reason), rows


def test_a_garbled_density_report_is_a_row(tmp_path, monkeypatch):
    """The density case's report without its figures line, or cut short: the ratio is
    not measured, a row (the report as committed: as its ratio says)."""
    from ugdc.upfblock import density
    t = {"flow": {"density_ratio": {"max": 1e9, "cores": 2}}, "flow_notes": {}}
    rep = tmp_path / "upf-density.md"
    monkeypatch.setattr(density.read, "__defaults__", (rep,))
    good = density.REPORT.read_text()
    rep.write_text(good)
    assert unmet.flow_rows(t) == []
    for bad in (good.split("<!--")[0], good[:len(good) // 2], ""):
        rep.write_text(bad)
        (r,) = unmet.flow_rows(t)
        assert r.measured == "not measured", r


@pytest.mark.parametrize("garble, message", [
    (lambda t: t.replace("| x at y | 2 | 1 | +100% |", "| x at y | 2 | +100% |"),
     "a table line of 3 cells"),
    (lambda t: t.replace("| x at y | 2 | 1 | +100% |", "| x at y | 2 | 1 | +100% | extra |"),
     "a table line of 5 cells"),
    (lambda t: t.replace("| entry | foundry | bench | foundry of bench |\n|---|---|---|---|\n",
                         ""), "no table headed"),
    (lambda t: re.sub(r"within \d+ ?%", "within the goal", t), "no goal"),
    (lambda t: t.replace("Why: none\n", ""), "without one 'Why: ' line")],
    ids=["narrow-line", "wide-line", "no-table", "no-goal", "no-reason"])
def test_a_garbled_calibration_report_is_an_error(tmp_path, garble, message):
    """reports/calibration.md with one entry: one row. A table line of another width
    (once dropped without a word), the table, the goal or the reason gone: an error."""
    head = (paths.REPORTS / "calibration.md").read_text().split("| entry |")[0]
    one = tmp_path / "calibration.md"
    text = (head + "| entry | foundry | bench | foundry of bench |\n|---|---|---|---|\n"
            "| x at y | 2 | 1 | +100% |\n\nWhy: none\n")
    one.write_text(text)
    (r,) = unmet.calibration_rows(one)
    assert r.measured == "+100%"
    one.write_text(garble(text))
    assert one.read_text() != text
    with pytest.raises(UgdcError, match=message):
        unmet.calibration_rows(one)


def test_release_refused_when_the_list_cannot_be_made(tmp_path, monkeypatch):
    """A release checks the list made from the reports: one of them garbled (the
    calibration report, a table line cut short), the list cannot be made and the
    release stops with that error, never with an empty list."""
    bad = tmp_path / "calibration.md"
    bad.write_text(unmet.CALIBRATION.read_text().replace(" | +17.5% |", " |"))
    monkeypatch.setattr(unmet, "CALIBRATION", bad)
    with pytest.raises(UgdcError, match="calibration.md:.*a table line of 3 cells"):
        release.check()


@pytest.mark.parametrize("section", ["cells", "views", "liberty_corners", "faults"])
def test_a_brief_without_a_section_is_an_error(tmp_path, section):
    """brief.yaml without one of its sections (or cut to nothing): an error naming it,
    never a list without that section's rows."""
    import yaml
    brief, cells, lib, b = _brief_tree(tmp_path)
    kw = dict(brief=brief, cells_dir=cells, lib_dir=lib)
    assert unmet.brief_rows(**kw) == []
    brief.write_text(yaml.safe_dump({k: v for k, v in b.items() if k != section}))
    with pytest.raises(UgdcError, match=f"brief.yaml: no {section}"):
        unmet.brief_rows(**kw)
    brief.write_text("")
    with pytest.raises(UgdcError, match="brief.yaml: no cells, views"):
        unmet.brief_rows(**kw)


def test_a_times_report_without_its_figures_is_caught(tmp_path):
    """The README's 2-core minutes against a report without its figures line, or cut
    short: caught (no 2-core run known), never agreement; a README without the sentence
    likewise."""
    from ugdc.char import bench
    readme = "on 2 cores (`taskset -c 0,1 bash .ci/run`, fresh clone): `make test` took 30 min"
    rep = tmp_path / "ci-times.md"
    rep.write_text("| total | 1800.0 |\n\n<!-- total=1800.0 cores=2 -->\n")
    assert readme_minutes_problem(readme, bench.read(rep)) is None
    for bad in ("| total | 1800.0 |\n", "| total | 1800.0 |\n\n<!-- total=1800.0 co", ""):
        rep.write_text(bad)
        assert readme_minutes_problem(readme, bench.read(rep)), bad
    rep.write_text("| total | 1800.0 |\n\n<!-- total=1800.0 cores=2 -->\n")
    assert "states no" in readme_minutes_problem(readme.replace("took", "needed"),
                                                 bench.read(rep))
