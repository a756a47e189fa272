"""The Makefile: the targets the README names exist, `make help` lists them, `make` builds
the library (venv first), and a per-cell step run twice does its work once."""
import re
import subprocess

import pytest

from ugdc import cell_name, paths
from ugdc.extract import lvs_netlist

TARGETS = ["all", "venv", "build", "drc", "lvs", "extract", "audit", "char", "minvddl",
           "powerup", "datasheets", "bench-char", "block", "block-upf", "upf-density", "summary", "unmet",
           "release", "test", "bench-ci", "clean", "help"]


def _make(*args):
    p = subprocess.run(["make", "--no-print-directory", *args], cwd=paths.REPO,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout


def test_help_lists_every_target():
    out = _make("help")
    listed = re.findall(r"^  make (\S+)", out, re.M)
    assert sorted(listed) == sorted(TARGETS), listed


@pytest.mark.parametrize("target", TARGETS)
def test_target_exists(target):
    _make("-n", target)          # dry run: fails on an unknown target


def test_default_builds_the_library_after_venv():
    out = _make("-n")
    cmds = [l for l in out.splitlines() if "ugdc " in l or "ugdc.char." in l]
    assert [c.split("ugdc ", 1)[1].split()[0] if "ugdc " in c else c.split(".")[-1]
            for c in cmds] == \
        ["build", "extract", "minvddl", "powerup", "char", "datasheets", "summary", "unmet"], out
    fresh_reqs = _make("-n", "-W", "requirements.txt").splitlines()   # as after a pull
    assert "-m venv" in fresh_reqs[0] and "ugdc build" in "\n".join(fresh_reqs[1:]), fresh_reqs
    assert re.search(r"^\.venv/bin/ugdc char$", _make("-n", "char"), re.M)
    assert re.search(r"^\.venv/bin/ugdc bench-char$", _make("-n", "bench-char"), re.M)


def test_second_run_does_no_work():
    """`make build` and `make lvs` for one cell, twice: the second build says up to date
    and the second LVS leaves netgen's report as it was. The build may write the cell's
    committed LEF again, but only as it is: its bytes are put back whatever happens (so
    tests/test_views.py still compares the committed file, and `make test` leaves no
    tracked file changed), and a build that changed them fails here."""
    lef = paths.CELLS / "tap_vddl" / f"{cell_name('tap_vddl')}.lef"
    committed = lef.read_bytes()
    try:
        _make("build", "lvs", "CELL=tap_vddl")
        rep = lvs_netlist("tap_vddl").with_suffix(".netgen.txt")
        t = rep.stat().st_mtime_ns
        out = _make("build", "lvs", "CELL=tap_vddl")
        assert "(up to date)" in out and "LVS match" in out, out
        assert rep.stat().st_mtime_ns == t
    finally:
        built = lef.read_bytes()
        if built != committed:
            lef.write_bytes(committed)
    assert built == committed, f"`make build` changed the committed {lef.name}"
