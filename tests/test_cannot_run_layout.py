"""A layout check that cannot run fails in one line naming why: its tool missing from PATH
(every other program still there, tests/garble.py), or a kit file missing under
PDK_ROOT=nokit (FLOW_HOME=nokit for the platform's files). ugdc.paths itself, then each
layout check that runs a tool or reads a kit file; each fails before any tool starts,
and leaves build/ as it was (outputs go to tmp_path)."""
import pytest

from garble import path_without
from ugdc import (antenna, cell_name, extract, kitextract, paths, resistors, tapcheck,
                  template, xor)
from ugdc.cells import build_gds
from ugdc.errors import UgdcError
from ugdc.template_check import disagreements

NOKIT = "nokit"       # the made-up name of a wrong kit


def _tap_gds(d):
    """tap_vddl's GDS drawn into d (an extraction writes beside it)."""
    return build_gds("tap_vddl", out=d / f"{cell_name('tap_vddl')}.gds")


def _our_lef(cell):
    return paths.CELLS / cell / f"{cell_name(cell)}.lef"


# (tool, the check that runs it)
TOOLS = [
    ("netgen", lambda d: paths.tool("netgen")),
    ("magic", lambda d: extract.extract("tap_vddl", _tap_gds(d))),
    ("magic", lambda d: kitextract.extract(d / "kit.gds", ["kit_cell"], d / "out")),
    ("openroad", lambda d: antenna.check_long_nets([(cell_name("ls_lh_1"), "A")],
                                                   [_our_lef("ls_lh_1")], d / "run")),
    ("klayout", lambda d: xor.run_full([_tap_gds(d)])),
]


@pytest.fixture
def no_build(tmp_path, monkeypatch):
    """build/ pointed at tmp_path, so a check that would write there cannot."""
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    return tmp_path


def _one_line(e, *words):
    msg = str(e.value)
    assert "\n" not in msg, msg
    for w in words:
        assert w in msg, msg


@pytest.mark.parametrize("tool, check", TOOLS, ids=[f"{t}-{i}" for i, (t, _) in enumerate(TOOLS)])
def test_a_tool_missing_from_path_is_named(no_build, monkeypatch, tool, check):
    d = no_build
    monkeypatch.setenv("PATH", path_without(tool, d))
    with pytest.raises(UgdcError) as e:
        check(d)
    _one_line(e, f"tool '{tool}' not found on PATH")


T = template.load()
PDK_FILE = "libs.tech/magic/sky130A.magicrc"
# (root variable set to nokit, the check, the kit file it must name)
KIT = [
    ("PDK_ROOT", lambda d: paths.kit_file(PDK_FILE, "pdk"), f"{NOKIT}/sky130A/{PDK_FILE}"),
    ("FLOW_HOME", lambda d: paths.kit_file(T.source["gds"]), f"{NOKIT}/{T.source['gds']}"),
    ("PDK_ROOT", lambda d: extract.extract("tap_vddl", _tap_gds(d)), "sky130A.magicrc"),
    ("PDK_ROOT", lambda d: tapcheck.resist_classes(), "libs.tech/magic/sky130A.tech"),
    ("PDK_ROOT", lambda d: resistors.MagicTech(), "libs.tech/magic/sky130A.tech"),
    ("PDK_ROOT", lambda d: xor.run_full([_tap_gds(d)]), xor.HD_GDS),
    ("FLOW_HOME", lambda d: antenna.compare_kit(), T.source["cell_lef"]),
    ("FLOW_HOME", lambda d: antenna.check_long_nets([(cell_name("ls_lh_1"), "A")],
                                                    [_our_lef("ls_lh_1")], d / "run"),
     T.source["cell_lef"]),
    ("FLOW_HOME", lambda d: disagreements(T), T.source["tech_lef"]),
]


@pytest.mark.parametrize("root, check, names", KIT,
                         ids=[f"{r}-{i}" for i, (r, _, _) in enumerate(KIT)])
def test_a_kit_file_missing_under_nokit_is_named(no_build, monkeypatch, root, check, names):
    monkeypatch.setenv(root, NOKIT)
    with pytest.raises(UgdcError) as e:
        check(no_build)
    _one_line(e, "kit file missing: ", names, f"${root} {NOKIT} is not a directory")
