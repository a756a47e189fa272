"""The block of issue 7 (block/, ugdc.block): ORFS builds it with every cell of the
library, and the routed result has every VDDL pin on pdngen's stripes, passes STA through
the clock shifter, the router's DRC, Magic and KLayout DRC, netgen LVS and a gate-level
simulation (clock and data crossing, isolation clamps, high-to-low outputs); planted
faults must fail the VDDL check, LVS and simulation. The flow runs once per session."""
import re

import gdstk
import pytest

from block_plants import assert_planted_gds_caught, grid_dbu, router_controls
from ugdc import block
from ugdc.block import timing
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


def test_vddl_check_catches_a_cell_off_the_chain(built):
    """The clock shifter moved one site away from its chain loses VDDL."""
    r = block.vddl_reach(shift={"u_ls_clk": 480})
    assert not r.ok and "u_ls_clk" in r.off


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


def test_vddl_check_catches_a_cell_one_grid_step_off(built):
    """Just past: the clock shifter moved one grid step (5 nm) to either side; away from
    the strap it abuts, the strap no longer touches it and it is off VDDL (towards it,
    the straps overlap: still on). Just inside is every placed cell, strap abutting
    strap with no gap (test_vddl_reaches_every_cell)."""
    step = grid_dbu(block.common.FIRST)
    offs = [block.vddl_reach(shift={"u_ls_clk": d}).off for d in (step, -step)]
    assert ["u_ls_clk"] in offs and all(o in ([], ["u_ls_clk"]) for o in offs), offs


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


def test_gds_drc_catches_one_grid_step(built, tmp_path):
    """A copy of 6_final.gds with met1 and met2 squares one grid step inside their
    spacing rule (caught by both decks) and at exactly the rule (not caught)."""
    assert_planted_gds_caught(block.common.FIRST, tmp_path)


def test_lvs_matches(built):
    r = block.lvs()
    assert r.match, "\n".join(r.messages[-10:])


def test_lvs_catches_swapped_inputs(built, tmp_path):
    bad = block.swap_nets(block.power_netlist(), "d_l[0]", "d_l[1]", tmp_path / "swapped.v")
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
    bad = block.swap_nets(block.final("6_final.v"), "d_l[0]", "d_l[1]", tmp_path / "swapped.v")
    assert block.sim(bad).kinds["q"] > 0


def test_sim_catches_swapped_isolation_enables(built, tmp_path):
    """isoand on SLEEP and isoor/isoclk on SLEEP_B: the clamps and clk_o go wrong."""
    bad = block.swap_nets(block.final("6_final.v"), "iso_sleep", "iso_sleep_b",
                          tmp_path / "swapped.v")
    r = block.sim(bad)
    assert r.kinds["clamp"] > 0 and r.kinds["clk_o"] > 0, r.kinds


def test_sim_catches_swapped_vddl_outputs(built, tmp_path):
    bad = block.swap_nets(block.final("6_final.v"), "q_l[0]", "q_l[1]", tmp_path / "swapped.v")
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
