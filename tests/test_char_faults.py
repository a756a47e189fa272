"""Planted faults in the characterization code itself, each caught by the independent
bench (tests/indep, which shares no stimulus or measurement code with ugdc.char): the
former fixed 10 ns slot (each edge 10 ns after the opposite one, not from a settled
start; tests/patches/char_fixed_10ns_slot.patch) and an energy window cut to half that
slot (tests/patches/char_energy_window_cut_to_half_the_slot.patch). Each patch is applied
to a copy of ugdc/, characterized in a process of its own with a build folder under the
test's tmp_path; the unpatched copy through the same path agrees with the bench (the
control)."""
import pytest

import patches
from indep import bench
from ugdc import liberty
from ugdc.extract import pex_netlist
from ugdc.spec import spec

# a clock shifter: its latch node creeps after A rises (cell_fall depends on the history)
# and its supply current has a tail (internal energy depends on the window)
CELL, POINT = "lsclk_lh_2", "tt"


@pytest.fixture(scope="module")
def measured():
    return bench.measure([CELL], POINT)


def _characterized(tmp_path, patch):
    """CELL at POINT characterized by a copy of ugdc/ with `patch` (None: none) applied,
    on the checkout's PEX netlist of the cell, every job run afresh under tmp_path."""
    root = patches.package_copy(tmp_path, patch)
    build = patches.build_copy(tmp_path)
    pex = {CELL: str(pex_netlist(CELL))}
    return patches.run_copy(root, build, (
        "from pathlib import Path\nfrom ugdc.char import engine\n"
        f"pex = {{x: Path(p) for x, p in {pex!r}.items()}}\n"
        f"result = engine.run({POINT!r}, [{CELL!r}], pex=pex)"))


def _compare(res, measured):
    return bench.compare(liberty.render(res, [spec(CELL)]), CELL, POINT, measured)


def test_the_unfaulted_characterization_agrees_with_the_bench(measured, tmp_path):
    assert _compare(_characterized(tmp_path, None), measured) == []


def test_a_fixed_10ns_slot_is_caught(measured, tmp_path):
    """Every edge 10 ns after the opposite one: its cell_fall is not the settled one."""
    fails = _compare(_characterized(tmp_path, "char_fixed_10ns_slot.patch"), measured)
    assert any("cell_fall" in f for f in fails), fails


def test_an_energy_window_cut_to_half_the_slot_is_caught(measured, tmp_path):
    """Every edge's energy and input charge taken over half the former slot after the
    edge, whether settled or not."""
    fails = _compare(_characterized(tmp_path, "char_energy_window_cut_to_half_the_slot.patch"),
                     measured)
    assert any("power" in f for f in fails), fails
