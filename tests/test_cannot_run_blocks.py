"""The blocks' checks (tests/test_block.py, tests/test_block_upf.py) on their input
removed, cut short or garbled: each must stop with one clear error (UgdcError), never
pass, count 0 or skip. Each starts from a planted copy that reads as it should (the
control), then takes one thing away. Cheap: text in tmp_path and at most one short tool
run a case; no flow runs, nothing under build/ is read."""
import re

import gdstk
import pytest

from garble import path_without
from ugdc import block
from ugdc.block import gatesim, timing
from ugdc.block.common import Design
from ugdc.errors import UgdcError
from ugdc.upfblock import STANDIN, density, insertion
from ugdc.upfblock import gatesim as upf_gatesim


def _design(tmp_path, name="ugdc_block", make_vars=()) -> Design:
    """A Design whose folders are under tmp_path (an absolute WORK_HOME)."""
    d = Design(name, tmp_path / "config.mk", str(tmp_path / "work"), tuple(make_vars))
    for f in (d.logs(), d.reports(), d.results()):
        f.mkdir(parents=True, exist_ok=True)
    return d


# ---- tools missing from PATH ----------------------------------------------------------

def _usage(tmp_path):
    odb = tmp_path / "6_final.odb"
    odb.write_text("")
    return block.cell_usage(odb)


def _lvs(tmp_path):
    d = _design(tmp_path, "tiny")
    v = tmp_path / "tiny.v"
    v.write_text("module tiny (a, x);\n  input a;\n  output x;\n"
                 "  ugdc__ls_lh_1 u (.A(a), .X(x));\nendmodule\n")
    lay = tmp_path / "tiny.spice"
    lay.write_text(".subckt tiny a x\n.ends\n")
    return block.lvs(verilog=v, layout=lay, design=d)


@pytest.mark.parametrize("tool, run", [("openroad", _usage), ("netgen", _lvs)],
                         ids=["usage-openroad", "lvs-netgen"])
def test_a_tool_missing_from_path_is_named(tmp_path, monkeypatch, tool, run):
    """The cell usage without openroad, LVS without netgen: one line naming the tool."""
    monkeypatch.setenv("PATH", path_without(tool, tmp_path))
    with pytest.raises(UgdcError, match=f"tool '{tool}' not found on PATH"):
        run(tmp_path)


def _sim(tmp_path):
    v = tmp_path / "tiny.v"
    v.write_text("module tiny (a, x);\n  input a;\n  output x;\n"
                 "  ugdc__ls_lh_1 u (.A(a), .X(x));\nendmodule\n")
    return gatesim.run_sim(v, "module tb; endmodule\n", tmp_path / "sim")


@pytest.mark.parametrize("root, run, what", [
    ("PDK_ROOT", _lvs, "netgen/sky130A_setup.tcl"),
    ("FLOW_HOME", _sim, "sky130_fd_sc_hs__tt_025C_1v80.lib")], ids=["lvs-setup", "sim-hs-lib"])
def test_a_kit_file_missing_is_named(tmp_path, monkeypatch, root, run, what):
    """LVS without the kit's netgen setup, the simulation without the hs Liberty (its
    root the made-up nokit): one line naming the file, before any tool runs."""
    monkeypatch.setenv(root, "nokit")
    with pytest.raises(UgdcError, match=f"kit file missing: nokit/.*{re.escape(what)}"):
        run(tmp_path)


def test_cell_usage_of_an_unreadable_database_is_an_error(tmp_path):
    """A database cut to nothing, or not there: OpenROAD reads no instance, an error."""
    odb = tmp_path / "6_final.odb"
    odb.write_bytes(b"")
    with pytest.raises(UgdcError, match="cell usage"):
        block.cell_usage(odb)
    with pytest.raises(UgdcError, match="cell usage"):
        block.cell_usage(tmp_path / "none.odb")


# ---- STA report (first block) -------------------------------------------------------

STA = """\
=== setup
             3.859   data arrival time
             0.141   slack (MET)
=== hold
             0.170   slack (MET)
=== data
   0.000    0.000 ^ d_l[0] (in)
             1.302   data arrival time
   0.000    0.000 ^ clk_l (in)
   0.100    0.100 ^ u_ls_clk/A (ugdc__lsclk_lh_8)
   0.200    0.300 ^ u_ls_clk/X (ugdc__lsclk_lh_8)
  -0.112    5.516   library setup time
             4.214   slack (MET)
"""


@pytest.mark.parametrize("garble, message", [
    (lambda t: t.split("=== data")[0], "lacks a setup, hold or data section"),
    (lambda t: t.replace("=== hold\n", ""), "lacks a setup, hold or data section"),
    (lambda t: t.replace("             0.170   slack (MET)\n", ""), "no slack"),
    (lambda t: t.replace("0.170   slack", "0.170   slack?"), "no slack"),
    (lambda t: t.replace("library setup time", "library"), "no capture clock path"),
    (lambda t: t.replace("1.302   data arrival time", "1.302"), "no capture clock path")],
    ids=["no-data-section", "no-hold-section", "no-hold-slack", "unread-slack",
         "no-setup-time", "no-data-arrival"])
def test_a_garbled_sta_report_is_an_error(garble, message):
    """timing.parse on a report as sta() writes it (its three sections): read, the clock
    through the shifter; a section, a slack line or the capture clock path's ends
    taken away or garbled: an error, never a pass."""
    r = timing.parse(STA)
    assert r.through_shifter and (r.setup_slack, r.hold_slack) == (0.141, 0.170)
    bad = garble(STA)
    assert bad != STA
    with pytest.raises(UgdcError, match=message):
        timing.parse(bad)


# ---- the router's log and DRC report (every block) ------------------------------------

ROUTE_LOG = ("[INFO DRT-0199]   Number of violations = 14.\n"
             "[INFO DRT-0199]   Number of violations = 0.\n"
             "[INFO DRT-0198] Complete detail routing.\n")
VIOLATION = ("violation type: Short\n\tsrcs: net:a net:b\n"
             "\tbbox = (29.9300, 28.1650) - (30.0700, 28.4450) on Layer met2\n")


@pytest.mark.parametrize("log, rpt, message", [
    (None, "", "5_2_route.log missing"),
    (ROUTE_LOG.split("[INFO DRT-0198]")[0], "", "did not complete"),
    (ROUTE_LOG.replace("= 0.", "= ?."), "", "unread line"),
    (ROUTE_LOG, None, "5_route_drc.rpt missing"),
    (ROUTE_LOG, "garbage\n", "unread line 'garbage'"),
    (ROUTE_LOG, "\tsrcs: net:a net:b\n", "unread line 'srcs"),
    (ROUTE_LOG, VIOLATION.replace("violation type:", "violation:"), "unread line")],
    ids=["no-log", "log-cut-short", "unread-count", "no-report", "report-garbage",
         "entry-without-type", "unread-type"])
def test_a_garbled_router_log_or_report_is_an_error(tmp_path, log, rpt, message):
    """block.router_drc on a copy of the router's output: clean, 0; one violation, 1;
    the log or report gone, cut short or with a line it does not read: an error."""
    d = _design(tmp_path)
    (d.logs() / "5_2_route.log").write_text(ROUTE_LOG)
    (d.reports() / "5_route_drc.rpt").write_text("")
    assert block.router_drc(d) == 0
    (d.reports() / "5_route_drc.rpt").write_text(VIOLATION)
    assert block.router_drc(d) == 1
    for f, text in ((d.logs() / "5_2_route.log", log), (d.reports() / "5_route_drc.rpt", rpt)):
        f.unlink()
        if text is not None:
            f.write_text(text)
    with pytest.raises(UgdcError, match=message):
        block.router_drc(d)


# ---- the routed GDS's layers -----------------------------------------------------------

def test_an_unreadable_gds_is_an_error(tmp_path):
    """check_layers: a routed GDS passes; the same cut short, not there, or without the
    block's top cell: an error naming the file."""
    lib = gdstk.Library()
    top = lib.new_cell(block.DESIGN)
    top.add(gdstk.rectangle((0, 0), (5, 0.14), layer=68, datatype=20))
    good = tmp_path / "good.gds"
    lib.write_gds(str(good))
    block.check_layers(good)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(good.read_bytes()[:len(good.read_bytes()) // 2])
    for gds in (cut, tmp_path / "none.gds"):
        with pytest.raises(UgdcError, match="not a readable GDS"):
            block.check_layers(gds)
    with pytest.raises(UgdcError, match="has no top cell other"):
        block.check_layers(good, "other")


# ---- LVS (both blocks) -----------------------------------------------------------------

def test_a_netgen_report_without_its_verdict_is_an_error(tmp_path):
    """The top cell's verdict is netgen's last final result: a match, a mismatch; a
    report cut before it, or empty: an error, never a mismatch alone."""
    rep = tmp_path / "r.netgen.txt"
    match = "Circuits match uniquely.\nFinal result: Circuits match uniquely.\n"
    for text, want in ((match, True), (match.replace("Circuits match uniquely.\n",
                                                     "Netlists do not match.\n"), False)):
        rep.write_text(text)
        assert block.netlvs.verdict(rep) is want
    for text in (match.split("Final")[0], ""):
        rep.write_text(text)
        with pytest.raises(UgdcError, match="no final result"):
            block.netlvs.verdict(rep)


SCHEM = "module top (a,\n    q);\n  input a;\n  output [1:0] q;\nendmodule\n"


@pytest.mark.parametrize("garble, message", [
    (lambda t: t.replace("module top", "module other"), "no module top"),
    (lambda t: t.replace("  input a;\n", ""), "port 'a' of top has no input"),
    (lambda t: t.replace("endmodule\n", ""), "no module top")],
    ids=["no-module", "port-without-direction", "cut-short"])
def test_a_garbled_schematic_port_list_is_an_error(tmp_path, garble, message):
    """The schematic's port order (header order, a bus bit by bit in its declared range)
    from a Verilog module; a module missing, cut short or with a port it does not
    declare: an error."""
    v = tmp_path / "top.v"
    v.write_text(SCHEM)
    assert block.verilog_ports(v, "top") == ["a", "q[1]", "q[0]"]
    v.write_text(garble(SCHEM))
    with pytest.raises(UgdcError, match=message):
        block.verilog_ports(v, "top")


# ---- gate-level simulation (both blocks) ---------------------------------------------

FIRST_LOG = ("UGDC-SIM checked=236 errors=0 clk_edges=241 clamped=101 fwd=171 held=69 "
             "slept=41\nUGDC-SIM-ERRORS q=0 clamp=0 q_l=0 clk_o=0\n$finish called\n")
UPF_LOG = ("UGDC-SIM checked=360 errors=0 clk_edges=98 isolated=40 held=50 changes=200\n"
           "UGDC-SIM-ERRORS q=0 clamp=0 clk_o=0\n$finish called\n")


@pytest.mark.parametrize("parse, log", [(gatesim.parse, FIRST_LOG),
                                        (upf_gatesim.parse, UPF_LOG)], ids=["first", "upf"])
@pytest.mark.parametrize("garble, message", [
    (lambda t: t.split("UGDC-SIM-ERRORS")[0], "no readable UGDC-SIM-ERRORS line"),
    (lambda t: "\n".join(t.splitlines()[1:]), "no readable UGDC-SIM line"),
    (lambda t: t.replace(" checked=", " chk="), "no readable UGDC-SIM line"),
    (lambda t: t.replace("errors=0", "errors=x"), "no readable UGDC-SIM line"),
    (lambda t: t.replace("clamp=0", "clamp=2"), "errors=0 but by kind"),
    (lambda t: t + t.splitlines()[0] + "\n", "no readable UGDC-SIM line")],
    ids=["no-error-line", "no-result-line", "renamed-field", "unread-count",
         "kinds-disagree", "result-twice"])
def test_a_simulation_log_cut_short_is_an_error(parse, log, garble, message):
    """Each block's simulation log as the test bench prints it: read, the verdict holds;
    a result line gone, renamed, unread, twice, or errors by kind that do not add up:
    an error, never a count of 0."""
    assert parse(log).ok
    with pytest.raises(UgdcError, match=message):
        parse(garble(log))


# ---- the UPF block's insertion --------------------------------------------------------

INSERTED = ("ugdc-inserted u_ls_clk ugdc__lsclk_lh_4 PD_TOP X=clk_o\n"
            "ugdc-inserted ugdc_ls_hl_1__hold ugdc__ls_hl_1 PD_H A=hold,X=ugdc_ls_hl_1__hold_X\n"
            "ugdc-inserted ugdc_isoandb_1__q_h_7 ugdc__isoandb_1 PD_TOP "
            "A=q_h\\[7\\],SLEEP=iso,X=q_h\\[7\\]_o\n")


@pytest.mark.parametrize("garble, message", [
    (None, "2_1_floorplan.log missing"),
    (lambda t: t.replace("ugdc-", "ugdc_"), "no ugdc-inserted lines"),
    (lambda t: t.replace(" PD_H A=hold,X=ugdc_ls_hl_1__hold_X", ""), "unread line"),
    (lambda t: t.replace("A=hold,", "A,"), "unread line"),
    (lambda t: t.replace("SLEEP=iso", "SLEEP=iso extra"), "unread line")],
    ids=["no-log", "no-lines", "cut-short", "pin-without-net", "extra-field"])
def test_a_garbled_insertion_line_is_an_error(tmp_path, garble, message):
    """insertion.inserted on the floorplan log's ugdc-inserted lines: read, three cells;
    the log gone, without the lines, or a line cut short or of another shape: an error
    (a cell read without its pins would be checked as unconnected)."""
    d = _design(tmp_path, "ugdc_upf")
    log = d.logs() / "2_1_floorplan.log"
    log.write_text("[INFO] floorplan\n" + INSERTED)
    got = insertion.inserted(d)
    assert [c.master for c in got] == ["ugdc__lsclk_lh_4", "ugdc__ls_hl_1", "ugdc__isoandb_1"]
    assert got[2].pins == {"A": "q_h\\[7\\]", "SLEEP": "iso", "X": "q_h\\[7\\]_o"}
    log.unlink()
    if garble:
        log.write_text("[INFO] floorplan\n" + garble(INSERTED))
    with pytest.raises(UgdcError, match=message):
        insertion.inserted(d)


# ---- the density case's logs -------------------------------------------------------

def test_density_logs_missing_or_without_their_lines_are_errors(tmp_path):
    """The density runs' figures from their logs: read as written; a log gone, the
    router's time line gone, or the stand-in run without its stand-in line: an error
    (not 0 stand-ins)."""
    d = _design(tmp_path / "standin", "ugdc_upf", STANDIN.make_vars)
    (d.logs() / "5_2_route.log").write_text("Took 7 seconds: detailed_route\n")
    (d.logs() / "2_1_floorplan.log").write_text(
        INSERTED + "ugdc: 2 crossing cells replaced by hs stand-ins\n")
    assert (density.router_seconds(d), density.crossing_cells(d), density.standins(d)) == \
        (7.0, 3, 2)
    (d.logs() / "2_1_floorplan.log").write_text(INSERTED)
    with pytest.raises(UgdcError, match="0 stand-in lines, want 1"):
        density.standins(d)
    (d.logs() / "5_2_route.log").write_text("Took 7 seconds: global_route\n")
    with pytest.raises(UgdcError, match="no detailed_route time"):
        density.router_seconds(d)
    for f, read in (("5_2_route.log", density.router_seconds),
                    ("2_1_floorplan.log", density.crossing_cells)):
        (d.logs() / f).unlink()
        with pytest.raises(UgdcError, match=f"{f} missing"):
            read(d)


# ---- the UPF block's README time -------------------------------------------------------

def test_a_times_report_without_its_closing_line_is_caught():
    """The README's 2-core figure against reports/upf-block.md: as committed, agreed;
    the report without its closing figures line or cut short, or the README's sentence
    reworded: a problem, never agreement."""
    from test_block_upf import two_core_time_problems
    from ugdc import paths
    from ugdc.upfblock.__main__ import TIMES
    readme, times = (paths.REPO / "README.md").read_text(), TIMES.read_text()
    assert two_core_time_problems(readme, times) == []
    for bad in (re.sub(r"<!--.*-->", "", times), times[:len(times) // 2], ""):
        assert two_core_time_problems(readme, bad), bad
    assert two_core_time_problems(readme.replace("checks took", "checks needed"), times)


def test_a_log_of_the_other_block_is_no_result():
    """The first block's and the UPF block's readers read their own fields (a log of
    the other block is no result)."""
    with pytest.raises(UgdcError):
        upf_gatesim.parse(FIRST_LOG)
    with pytest.raises(UgdcError):
        gatesim.parse(UPF_LOG)
