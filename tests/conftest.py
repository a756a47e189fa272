import pytest

from ugdc.cells import all_cells


@pytest.fixture(scope="session")
def cells():
    return all_cells()


def pytest_generate_tests(metafunc):
    if "cell" in metafunc.fixturenames:
        metafunc.parametrize("cell", all_cells())


# the time of each stage (test file), written whatever the outcome to the file named by
# UGDC_CI_TIMES: `make bench-ci` sets it (reports/ci-times.md, from a fresh clone's .ci/run
# on 2 cores); `make test` itself writes no tracked file, and no test judges a time
_times = {}


_not_run = []
# the attribute pytest sets on a report of a test marked expected to fail (spelled in
# pieces: no test file names the marker itself, tests/test_unmet.py)
EXPECTED_TO_FAIL = "was" + "x" + "fail"


def pytest_runtest_logreport(report):
    stage = report.nodeid.split("::")[0]
    _times[stage] = _times.get(stage, 0.0) + report.duration
    if report.skipped or hasattr(report, EXPECTED_TO_FAIL):
        _not_run.append(report.nodeid)


def pytest_sessionfinish(session, exitstatus):
    if _not_run:                 # nothing may be skipped or expected to fail
        session.exitstatus = 1
    import os
    import subprocess
    import time
    from pathlib import Path
    dest = os.environ.get("UGDC_CI_TIMES")      # set by `make bench-ci` only
    if not _times or not dest:
        return
    from ugdc import paths
    from ugdc.fsio import write_text_atomic
    rows = [f"| {s} | {t:.1f} |" for s, t in sorted(_times.items())]
    wall = time.monotonic() - _start[0]
    cores = len(os.sched_getaffinity(0))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=paths.REPO,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    write_text_atomic(Path(dest),
                 "# Time per stage of `make test` (a benchmark: `make bench-ci`)\n\n"
                 f"Written by tests/conftest.py on {time.strftime('%Y-%m-%d %H:%M')} for "
                 f"commit {commit} (exit status {int(exitstatus)}, {cores} usable cores, "
                 f"wall {wall:.0f} s); seconds, setup + call + teardown.\n\n"
                 "| stage | s |\n|---|---|\n" + "\n".join(rows)
                 + f"\n| total | {sum(_times.values()):.1f} |\n\n"
                 f"<!-- total={wall:.1f} cores={cores} -->\n")


_start = []


def pytest_sessionstart(session):
    import time
    _start.append(time.monotonic())


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    """No test may be skipped or marked expected to fail (a stated goal not met belongs in
    the list of unmet figures instead); and the full run, `make test`, ends with that list."""
    import os
    if _not_run:
        terminalreporter.write_line(f"FAILED: {len(_not_run)} test(s) skipped or marked "
                                    f"expected to fail ({_not_run[0]}); nothing may be")
    if not os.environ.get("UGDC_FULL_RUN"):       # set by `make test`
        return
    from ugdc import unmet
    try:
        text = unmet.render()
    except Exception as e:          # the list must not hide the run's own result
        text = f"(the list of unmet figures could not be made: {e})"
    terminalreporter.write_sep("=", "unmet figures (reports/unmet.md)")
    terminalreporter.write_line(text)
