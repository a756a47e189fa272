"""The block of issue 7 (block/, ugdc.block): ORFS builds it with every cell of the
library, and the routed result has every VDDL pin on pdngen's stripes, passes STA through
the clock shifter, the router's DRC, Magic and KLayout DRC, netgen LVS and a gate-level
simulation (clock and data crossing, isolation clamps, high-to-low outputs); planted
faults must fail the VDDL check, LVS and simulation. The flow runs once per session."""
import gdstk
import pytest

from ugdc import block
from ugdc.errors import UgdcError


@pytest.fixture(scope="module")
def built():
    r = block.flow()
    assert r.ok, f"ORFS flow failed (log {r.log}):\n{r.tail}"
    return r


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


def test_sta_clock_through_shifter(built):
    r = block.sta()
    assert r.through_shifter, f"clock path to the flops: {r.clock_path}"
    assert r.setup_slack >= 0 and r.hold_slack >= 0, (r.setup_slack, r.hold_slack)


def test_router_drc_clean(built):
    assert block.router_drc() == 0


def test_gds_drc_clean(built):
    r = block.gds_drc()
    assert r["magic"][0] == 0, r["magic"][1]
    assert r["klayout"][0] == 0, r["klayout"][1]


def test_lvs_matches(built):
    r = block.lvs()
    assert r.match, "\n".join(r.messages[-10:])


def test_lvs_catches_swapped_inputs(built, tmp_path):
    bad = block.swap_nets(block.power_netlist(), "d_l[0]", "d_l[1]", tmp_path / "swapped.v")
    lay = block.out_dir() / "lvs" / "layout" / f"{block.DESIGN}.spice"
    r = block.lvs(verilog=bad, layout=lay if lay.is_file() else None)
    assert not r.match


def test_sim_crossing(built):
    r = block.sim()
    assert r.ok, r.log[-800:]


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

def test_layer_guard_rejects_unmapped_routing(tmp_path):
    """A top cell routed on 3/0 (the platform .lyt's unmapped numbering) is refused."""
    lib = gdstk.Library()
    top = lib.new_cell(block.DESIGN)
    top.add(gdstk.FlexPath([(0, 0), (5, 0)], 0.14, layer=3, datatype=0))
    g = tmp_path / "odd.gds"
    lib.write_gds(g)
    with pytest.raises(UgdcError, match="non-sky130"):
        block.check_layers(g)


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
