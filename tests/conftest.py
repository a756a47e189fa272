import pytest

from ugdc.cells import all_cells


@pytest.fixture(scope="session")
def cells():
    return all_cells()


def pytest_generate_tests(metafunc):
    if "cell" in metafunc.fixturenames:
        metafunc.parametrize("cell", all_cells())


# reports/ci-times.md: the time of each stage (test file) on every run, so the CI budget
# is visible; written whatever the outcome, by the full run `make test` (not a -k subset)
_times = {}


def pytest_runtest_logreport(report):
    stage = report.nodeid.split("::")[0]
    _times[stage] = _times.get(stage, 0.0) + report.duration


def pytest_sessionfinish(session, exitstatus):
    import os
    import time
    from ugdc import paths
    if not _times or not os.environ.get("UGDC_CI_TIMES"):   # set by `make test` only
        return
    rows = [f"| {s} | {t:.1f} |" for s, t in sorted(_times.items())]
    out = paths.REPORTS / "ci-times.md"
    out.parent.mkdir(exist_ok=True)
    out.write_text("# Time per stage of the last `make test`\n\n"
                   f"Written by tests/conftest.py on {time.strftime('%Y-%m-%d %H:%M')} "
                   f"(exit status {int(exitstatus)}); seconds, setup + call + teardown.\n\n"
                   "| stage | s |\n|---|---|\n" + "\n".join(rows)
                   + f"\n| total | {sum(_times.values()):.1f} |\n")
