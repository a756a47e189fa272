"""The block of issue 7 (block/, ugdc.block): ORFS builds it with our cells, and the
routed result passes STA through the clock shifter, the router's DRC, Magic and KLayout
DRC, netgen LVS and a gate-level simulation; planted faults must fail LVS and simulation.
The flow runs once per session (about 80 s on 2 cores; all of this file about 2.5 min)."""
import gdstk
import pytest

from ugdc import block
from ugdc.errors import UgdcError


@pytest.fixture(scope="module")
def built():
    r = block.flow()
    assert r.ok, f"ORFS flow failed after {r.seconds:.0f} s (log {r.log}):\n{r.tail}"
    return r


def test_flow_within_budget(built):
    assert built.seconds < block.FLOW_TIMEOUT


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
    assert block.sim(bad).errors > 0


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
