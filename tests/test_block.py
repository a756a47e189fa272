"""The block of issue 7 (block/, ugdc.block): ORFS builds it with every cell of the
library, and the routed result has every VDDL pin on pdngen's stripes, passes STA through
the clock shifter, the router's DRC, Magic and KLayout DRC, netgen LVS and a gate-level
simulation (clock and data crossing, isolation clamps, high-to-low outputs); planted
faults must fail the VDDL check, LVS and simulation. The flow runs once per session."""
import re

import gdstk
import pytest

import patches
from block_plants import (PLANTED_RULES, assert_case_caught, cut_field, dropped,
                          GARBLES, assert_garbled_gds_drc_fails, grid_dbu, odb_cut_short,
                          planted_gds_runs, router_controls, swap_nets)
from garble import path_without
from ugdc import block
from ugdc.block import timing, vddl
from ugdc.errors import UgdcError


@pytest.fixture(scope="module")
def built():
    r = block.flow()
    assert r.ok, f"ORFS flow failed (log {r.log}):\n{r.tail}"
    return r


@pytest.fixture(scope="module")
def timed(built):
    """One STA run of the routed block, for the check and its controls."""
    return block.sta()


@pytest.fixture(scope="module")
def simmed(built):
    """One simulation of the routed netlist, for the check and its controls."""
    return block.sim()


def test_every_cell_used(built):
    usage = block.cell_usage()
    assert block.unused_cells(usage) == [], usage


def test_vddl_reaches_every_cell(built):
    r = block.vddl_reach()
    assert r.ok, f"off VDDL: {r.off}; stripes {r.stripes}, routed wire {r.routed}"
    masters = {m for m, _, _ in r.cells.values()}
    assert {"ugdc__tap_vddl", "ugdc__fill_vddl", "ugdc__isoand_1", "ugdc__ls_lh_1"} <= masters
    # the VDDL taps are the tapcell step's (its endcap prefix), none placed by hand
    taps = [i for i, (m, _, _) in r.cells.items() if m == "ugdc__tap_vddl"]
    assert taps and all(i.startswith("PHY_EDGE_") for i in taps), taps


def _patched_reach(tmp_path, patch):
    """The VDDL reach check of a copy of ugdc/ with `patch` (None: none) applied, on the
    routed block (read through a link), writing under tmp_path: (off, problems)."""
    root = patches.package_copy(tmp_path, patch)
    build = patches.build_copy(tmp_path, "block/results")
    return patches.run_copy(root, build, "from ugdc.block import vddl\n"
                            "r = vddl.vddl_reach()\nresult = [r.off, r.problems]")


def test_vddl_check_catches_a_cell_off_the_chain(built, tmp_path):
    """The clock shifter moved one site away from its chain loses VDDL
    (tests/patches/vddl_reach_off_chain.patch); the unpatched copy, the same path, finds
    every cell on VDDL."""
    assert _patched_reach(tmp_path / "control", None) == [[], []]
    off, problems = _patched_reach(tmp_path / "planted", "vddl_reach_off_chain.patch")
    assert off == ["u_ls_clk"] and [p.split()[0] for p in problems] == ["u_ls_clk"], problems


def test_vddl_reach_verdict_at_its_limits(built):
    """VddlReach.ok on the real run's result, planted: one pdngen stripe passes, none
    fails; router-drawn VDDL wire fails; one problem line of the fragment's check
    fails; one cell off (or on another net) fails."""
    import dataclasses
    r = block.vddl_reach()
    assert r.ok and dataclasses.replace(r, stripes=1).ok
    name, (m, _, _) = sorted(r.cells.items())[0]
    for change in ({"stripes": 0}, {"routed": True}, {"problems": [f"{name} {m}: planted"]},
                   {"cells": dict(r.cells, **{name: (m, False, "VDDL")})},
                   {"cells": dict(r.cells, **{name: (m, True, "VPWR")})}):
        assert not dataclasses.replace(r, **change).ok, change


def test_vddl_check_catches_a_cell_one_grid_step_off(built, tmp_path):
    """Just past: the clock shifter moved one grid step (5 nm) right, away from the strap
    it abuts on its left: the strap no longer touches it and it is off VDDL
    (tests/patches/vddl_reach_one_step_right.patch). Towards that strap, one grid step
    left, the straps overlap: still on (..._one_step_left.patch). Just inside is every
    placed cell, strap abutting strap with no gap (test_vddl_reaches_every_cell)."""
    plants = {"right": "vddl_reach_one_step_right.patch",
              "left": "vddl_reach_one_step_left.patch"}
    steps = {side: int(re.search(r"^\+.*\[lindex \$loc 0\] \+ (-?\d+)",
                                 patches.path(name).read_text(), re.M).group(1))
             for side, name in plants.items()}
    step = grid_dbu(block.common.FIRST)
    assert steps == {"right": step, "left": -step}, steps
    offs = {side: _patched_reach(tmp_path / side, name)[0] for side, name in plants.items()}
    assert offs == {"right": ["u_ls_clk"], "left": []}, offs


# ---- the VDDL reach check that cannot run fails ----------------------------------------

@pytest.fixture(scope="module")
def reach_out(built):
    """(the check's result, OpenROAD's output it was read from): one real run."""
    r = block.vddl_reach()
    return r, (block.out_dir() / "vddl" / "vddl_reach.log").read_text()


# each line the reader expects, garbled (a field lost or of the wrong form), or removed
GARBLED_REACH = {
    "cell line cut short": lambda o: cut_field(o, "UGDC-VDDL u_"),
    "cell neither on nor off": lambda o: o.replace(" on VDDL\n", " maybe VDDL\n", 1),
    "cell line removed": lambda o: dropped(o, "UGDC-VDDL u_"),
    "cell line twice": lambda o: dropped(o, "UGDC-VDDL u_", times=1),
    "stripes not a number": lambda o: re.sub(r"stripes=\d+", "stripes=many", o),
    "net line removed": lambda o: dropped(o, "UGDC-VDDL-NET "),
    "closing line removed": lambda o: re.sub(r"^UGDC-VDDL-DONE .*\n?", "", o, flags=re.M),
    "closing count garbled": lambda o: re.sub(r"cells=(\d+)", "cells=x", o),
    "problem line without text": lambda o: o.replace("UGDC-VDDL-DONE",
                                                     "UGDC-VDDL-PROBLEM \nUGDC-VDDL-DONE"),
    "a line of another kind": lambda o: o.replace("UGDC-VDDL-NET",
                                                  "UGDC-VDDL-NOTE x\nUGDC-VDDL-NET"),
    "cut in half": lambda o: o[:len(o) // 2],
    "no output": lambda o: "",
}


def test_vddl_reach_reads_the_real_output(reach_out):
    """Just inside: the real run's output, read again, gives the same result."""
    r, out = reach_out
    assert vddl.read(out, 0) == r and r.ok


@pytest.mark.parametrize("how", sorted(GARBLED_REACH))
def test_vddl_reach_fails_on_garbled_output(reach_out, how):
    """Every line of ours in OpenROAD's output must parse and be counted: one garbled,
    lost, doubled or foreign line, or the output cut short, is a one-line error."""
    _, out = reach_out
    bad = GARBLED_REACH[how](out)
    assert bad != out, how
    with pytest.raises(UgdcError, match="^vddl check: ") as e:
        vddl.read(bad, 0)
    assert "\n" not in str(e.value)


def test_vddl_reach_fails_on_openroad_exit_code(reach_out):
    """The whole output, but OpenROAD exiting non-zero: an error."""
    _, out = reach_out
    with pytest.raises(UgdcError, match="openroad exited 1"):
        vddl.read(out, 1)


def test_vddl_reach_fails_without_openroad(built, monkeypatch, tmp_path):
    """openroad missing from PATH: a one-line error, before anything is written."""
    monkeypatch.setenv("PATH", path_without("openroad", tmp_path))
    with pytest.raises(UgdcError, match="tool 'openroad' not found on PATH"):
        block.vddl_reach()


def test_vddl_reach_fails_on_an_unreadable_odb(built, tmp_path, monkeypatch):
    """6_final.odb cut short (a copy, in a build folder under tmp_path): OpenROAD cannot
    read it, and the check fails with one line."""
    odb_cut_short(block.common.FIRST, tmp_path, monkeypatch)
    with pytest.raises(UgdcError, match="^vddl check: ") as e:
        block.vddl_reach()
    assert "\n" not in str(e.value)


def test_sta_clock_through_shifter(timed):
    r = timed
    assert r.through_shifter, f"clock path to the flops: {r.clock_path}"
    assert r.slack_problems() == [], (r.setup_slack, r.hold_slack)


STEP = 10.0 ** -timing.DIGITS     # the report's resolution (ns)


def test_sta_slack_just_past_from_a_tightened_sdc(timed, tmp_path):
    """A copy of the SDC with a clock uncertainty one report step past the measured
    setup slack and one past the hold slack: OpenSTA reports both just below
    SLACK_MIN, and both are caught."""
    r = timed
    sdc = tmp_path / "tight.sdc"
    sdc.write_text(block.final("6_final.sdc").read_text() + "\n"
                   f"set_clock_uncertainty -setup {r.setup_slack - timing.SLACK_MIN + STEP:.4f} "
                   "[all_clocks]\n"
                   f"set_clock_uncertainty -hold {r.hold_slack - timing.SLACK_MIN + STEP:.4f} "
                   "[all_clocks]\n")
    t = block.sta(sdc, tag="sta_tight")
    for s in (t.setup_slack, t.hold_slack):
        assert timing.SLACK_MIN - 2 * STEP - 1e-9 <= s < timing.SLACK_MIN, (t.setup_slack,
                                                                          t.hold_slack)
    assert [e.split()[0] for e in t.slack_problems()] == ["setup", "hold"]


@pytest.mark.parametrize("setup, hold", [(timing.SLACK_MIN, timing.SLACK_MIN),
                                         (timing.SLACK_MIN + STEP, timing.SLACK_MIN)])
def test_sta_slack_at_the_limit_passes(setup, hold):
    assert block.StaResult("", [], setup, hold).slack_problems() == []


@pytest.mark.parametrize("setup, hold, kind", [
    (timing.SLACK_MIN - STEP, timing.SLACK_MIN, "setup"),
    (timing.SLACK_MIN, timing.SLACK_MIN - STEP, "hold"),
    (timing.SLACK_MIN - 0.01, timing.SLACK_MIN, "setup"),
    (timing.SLACK_MIN, timing.SLACK_MIN - 0.01, "hold")])
def test_sta_slack_just_below_fails(setup, hold, kind):
    """One report step (and the issue's 0.01 ns) below the limit, setup and hold."""
    got = block.StaResult("", [], setup, hold).slack_problems()
    assert len(got) == 1 and got[0].startswith(kind), got


def test_sta_report_slack_read_at_the_limit(timed):
    """The report's own slack lines, planted: 0.000 MET reads as passing, one step
    below as failing, in the setup and in the hold section."""
    rep = timed.report
    line = re.compile(r"^(\s*)-?[\d.]+(\s+slack \()(MET|VIOLATED)\)", re.M)

    def plant(section, value, verdict):
        head, _, rest = rep.partition(f"=== {section}\n")
        return head + f"=== {section}\n" + line.sub(rf"\g<1>{value}\g<2>{verdict})", rest, 1)

    zero = f"{timing.SLACK_MIN:.{timing.DIGITS}f}"
    past = f"{timing.SLACK_MIN - STEP:.{timing.DIGITS}f}"
    for section in ("setup", "hold"):
        assert timing.parse(plant(section, zero, "MET")).slack_problems() == []
        got = timing.parse(plant(section, past, "VIOLATED")).slack_problems()
        assert len(got) == 1 and got[0].startswith(section), got


def test_router_drc_clean(built):
    assert block.router_drc() == 0


def test_router_drc_catches_one_violation(built, tmp_path):
    """Copies of the router's log and report: as routed, 0; the last iteration's count 1,
    or one violation in the report, 1 (the gate, == 0, fails)."""
    routed, last, listed = router_controls(block.common.FIRST, tmp_path)
    assert [block.router_drc(d) for d in (routed, last, listed)] == [0, 1, 1]


def test_gds_drc_clean(built):
    r = block.gds_drc()
    assert r["magic"][0] == 0, r["magic"][1]
    assert r["klayout"][0] == 0, r["klayout"][1]


@pytest.fixture(scope="module")
def planted_gds(built, tmp_path_factory):
    """Both decks on each planted copy of 6_final.gds (block_plants.CASES), side by side."""
    return planted_gds_runs(block.common.FIRST, tmp_path_factory.mktemp("planted_gds"))


def test_gds_drc_catches_one_grid_step(planted_gds):
    """A copy of 6_final.gds with met1 and met2 squares one grid step inside their
    spacing rule (caught by both decks) and at exactly the rule (not caught)."""
    assert_case_caught(planted_gds[tuple(PLANTED_RULES)], tuple(PLANTED_RULES))


@pytest.mark.parametrize("rule", list(PLANTED_RULES))
def test_gds_drc_catches_one_layer_alone(planted_gds, rule):
    """One layer's pair one grid step inside its spacing rule, the other layer's pair
    exactly at its rule: both decks find that rule alone."""
    assert_case_caught(planted_gds[(rule,)], (rule,))


@pytest.mark.parametrize("how", GARBLES)
def test_gds_drc_fails_on_garbled_input(built, tmp_path, monkeypatch, how):
    """The routed GDS cut short, a deck's result cut short, or Magic missing (copies
    under tmp_path; no deck runs)."""
    assert_garbled_gds_drc_fails(block.common.FIRST, tmp_path, how, monkeypatch)


def test_lvs_matches(built):
    r = block.lvs()
    assert r.match, "\n".join(r.messages[-10:])


def test_lvs_catches_swapped_inputs(built, tmp_path):
    bad = swap_nets(block.power_netlist(), "d_l[0]", "d_l[1]", tmp_path / "swapped.v")
    lay = block.out_dir() / "lvs" / "layout" / f"{block.DESIGN}.spice"
    r = block.lvs(verilog=bad, layout=lay if lay.is_file() else None)
    assert not r.match


def test_sim_crossing(simmed):
    r = simmed
    assert r.ok, r.log[-800:]


def test_sim_verdict_at_its_limits(simmed):
    """SimResult.ok on the real run's counts, planted one past each limit: one error,
    one clock edge fewer than the cycles checked, no cycle clamped, forwarded, held or
    slept, nothing checked; and just inside: clock edges equal to the cycles checked,
    one cycle of each kind."""
    import dataclasses
    r = simmed
    assert r.ok
    base = dataclasses.replace(r, clk_edges=r.checked)
    assert base.ok
    assert dataclasses.replace(base, clamped=1, fwd=1, held=1, slept=1).ok
    for k, v in (("errors", 1), ("clk_edges", r.checked - 1), ("clamped", 0), ("fwd", 0),
                 ("held", 0), ("slept", 0), ("checked", 0)):
        assert not dataclasses.replace(base, **{k: v}).ok, k


def test_sim_catches_swapped_inputs(built, tmp_path):
    bad = swap_nets(block.final("6_final.v"), "d_l[0]", "d_l[1]", tmp_path / "swapped.v")
    assert block.sim(bad).kinds["q"] > 0


def test_sim_catches_swapped_isolation_enables(built, tmp_path):
    """isoand on SLEEP and isoor/isoclk on SLEEP_B: the clamps and clk_o go wrong."""
    bad = swap_nets(block.final("6_final.v"), "iso_sleep", "iso_sleep_b",
                          tmp_path / "swapped.v")
    r = block.sim(bad)
    assert r.kinds["clamp"] > 0 and r.kinds["clk_o"] > 0, r.kinds


def test_sim_catches_swapped_vddl_outputs(built, tmp_path):
    bad = swap_nets(block.final("6_final.v"), "q_l[0]", "q_l[1]", tmp_path / "swapped.v")
    assert block.sim(bad).kinds["q_l"] > 0


# ---- no flow needed ----------------------------------------------------------------------

def _routed_on(tmp_path, *lds):
    lib = gdstk.Library()
    top = lib.new_cell(block.DESIGN)
    for k, (layer, dt) in enumerate(lds):
        top.add(gdstk.FlexPath([(0, k), (5, k)], 0.14, layer=layer, datatype=dt))
    g = tmp_path / f"routed_{len(list(tmp_path.glob('*.gds')))}.gds"
    lib.write_gds(g)
    return g


def test_layer_guard_rejects_unmapped_routing(tmp_path):
    """A top cell routed on 3/0 (the platform .lyt's unmapped numbering) is refused."""
    with pytest.raises(UgdcError, match="non-sky130"):
        block.check_layers(_routed_on(tmp_path, (3, 0)))


def test_layer_guard_at_its_limits(tmp_path):
    """Just inside: routing on a sky130 routing layer, alone or beside a shape on sky130's first
    layer number, passes. Just past: a shape one layer number below sky130's, or no
    routing layer at all (the first layer alone), is refused."""
    from ugdc.block.gdsdrc import SKY130_FIRST_LAYER as first
    met1 = min(block.ROUTING)
    block.check_layers(_routed_on(tmp_path, met1))
    block.check_layers(_routed_on(tmp_path, met1, (first, 20)))
    for lds in ((met1, (first - 1, 0)), ((first, 20),)):
        with pytest.raises(UgdcError, match="non-sky130"):
            block.check_layers(_routed_on(tmp_path, *lds))


def test_liberty_function_to_verilog():
    assert block._vexpr("(A&!B) | (!A&B)") == "(A&~B) | (~A&B)"
    assert block._vexpr("A*B+C") == "A&B|C"
    assert block._vexpr("A B") == "A & B"


def test_unused_cells_named():
    """A library cell missing from the usage is named; a full usage names none."""
    full = {f"ugdc__{p.parent.name}": 1 for p in block.paths.CELLS.glob("*/ugdc__*.lef")}
    assert block.unused_cells(full) == []
    del full["ugdc__fill_vddl"]
    assert block.unused_cells(full) == ["fill_vddl"]


def test_sta_requires_a_clock_shifter():
    """The clock path must pass a lsclk_lh cell: a data shifter in its place fails."""
    good = [("clk_l", "in"), ("u_ls_clk/A", "ugdc__lsclk_lh_4"), ("u_ls_clk/X", "ugdc__lsclk_lh_4")]
    assert block.StaResult("", good, 0, 0).through_shifter
    bad = [(p, "ugdc__ls_lh_4" if p.startswith("u_") else c) for p, c in good]
    assert not block.StaResult("", bad, 0, 0).through_shifter
    # just past: the high-to-low clock shifter, or the path missing the shifter's X
    hl = [(p, "ugdc__lsclk_hl_4" if p.startswith("u_") else c) for p, c in good]
    assert not block.StaResult("", hl, 0, 0).through_shifter
    assert not block.StaResult("", good[:-1], 0, 0).through_shifter
