"""The library's ORFS fragment (orfs/ugdc.mk) in a design written for it, not block/'s
(tests/cases/orfs_user/: a gcd-style config plus the include line): the whole flow
routes with VDDL on every crossing cell, router DRC 0, Magic and KLayout DRC 0 on the
final GDS with its routing on sky130's layers, LVS against the routed netlist. The
fragment's VDDL check stops the flow on each planted fault (design hooks the fragment
chains, after the PDN and on the final design), and passes the same runs unplanted.
`ugdc check-vddl` rejects the design built with only the four lines the README used to
name (tests/cases/orfs_user/bare.mk), and a via moved just off its stripe, not one moved
just inside it. Each flow runs once per session; the planted runs repeat one step from a
copy of the good run's results."""
import re
import shutil
import subprocess

import gdstk
import pytest

from block_plants import assert_planted_gds_caught, grid_dbu, router_controls, swap_nets
from ugdc import block, paths, vddlcheck
from ugdc.block.common import Design
from ugdc.block.gdsdrc import read_top
from ugdc.block.orfs import flow_env
from ugdc.errors import UgdcError

CASES = paths.REPO / "tests" / "cases" / "orfs_user"
USER = Design("ugdc_user", CASES / "config.mk", "orfs_user")
BARE = Design("ugdc_user", CASES / "bare.mk", "orfs_user_bare")
CROSSING = re.compile(r"^\s*(ugdc__\w+)\s+(\w+)\s*\(", re.M)


@pytest.fixture(scope="module")
def flows():
    """The two designs' flows side by side (each ORFS stage is mostly one thread; their
    work folders are apart)."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as pool:
        runs = {d.work: pool.submit(block.flow, design=d) for d in (USER, BARE)}
        return {w: f.result() for w, f in runs.items()}


@pytest.fixture(scope="module")
def user(flows):
    r = flows[USER.work]
    assert r.ok, f"ORFS flow failed (log {r.log}):\n{r.tail}"
    return r


@pytest.fixture(scope="module")
def bare(flows):
    r = flows[BARE.work]
    assert r.ok, f"ORFS flow of the bare config failed (log {r.log}):\n{r.tail}"
    return r


def crossing_insts(design) -> dict:
    """{instance: master} of our cells in the routed netlist."""
    text = design.final("6_final.v").read_text()
    return {i: m for m, i in CROSSING.findall(text)}


def test_vddl_reaches_every_crossing_cell(user):
    insts = crossing_insts(USER)
    assert len(insts) == 9, insts          # lsclk_lh_4, four ls_lh_1, four isolation cells
    assert vddlcheck.check_vddl(USER.final("6_final.odb")) == []
    log = user.log.read_text()
    # the fragment's hooks ran: one via per cell, and the check in the flow at both steps
    assert f"ugdc: {len(insts)} VDDL vias" in log
    assert "ugdc: VDDL check after the PDN step: every VDDL pin reached" in log
    assert "ugdc: VDDL check after the final report (6_final.odb): every VDDL pin reached" in log


def vddl_input_problems(text) -> list:
    """The shifters u_d0..u_d3 of a routed netlist whose A is not its port d_l[k] (a
    buffer between, or the instance not there): empty when every one is."""
    return [f"u_d{k}'s A is not d_l[{k}]" for k in range(4)
            if not re.search(rf"u_d{k} \(\.A\(d_l\[{k}\]\)", text)]


def test_no_buffer_on_the_vddl_inputs(user):
    """Port buffering stays on (the gcd config): dont_touch keeps it off the VDDL nets."""
    assert vddl_input_problems(USER.final("6_final.v").read_text()) == []


def test_vddl_inputs_of_a_netlist_cut_short_are_named():
    """A routed netlist read as written passes; one shifter's instance gone, or the
    netlist cut to nothing: each missing one named, never a pass."""
    good = "".join(f"  ugdc__ls_lh_1 u_d{k} (.A(d_l[{k}]),\n    .X(d[{k}]));\n" for k in range(4))
    assert vddl_input_problems(good) == []
    assert vddl_input_problems(good.replace("u_d2 ", "")) == ["u_d2's A is not d_l[2]"]
    assert len(vddl_input_problems("")) == 4


def test_router_drc_clean(user):
    assert block.router_drc(USER) == 0


def test_router_drc_catches_one_violation(user, tmp_path):
    """Copies of the router's log and report: as routed, 0; the last iteration's count 1,
    or one violation in the report, 1 (the gate, == 0, fails)."""
    assert [block.router_drc(d) for d in router_controls(USER, tmp_path)] == [0, 1, 1]


MET12 = ((68, 20), (69, 20))     # sky130 met1 and met2 drawing
MIN_ROUTING_SHAPES = 10          # at least this many shapes on each in the top cell


def routing_problems(gds, top=USER.name) -> list:
    """The layers of MET12 with fewer than MIN_ROUTING_SHAPES shapes in gds's top cell
    (a GDS that cannot be read, or without that top cell, is an error)."""
    _, cell = read_top(gds, top)
    count = {ld: 0 for ld in MET12}
    for shape in list(cell.polygons) + list(cell.paths):
        ld = (shape.layer, shape.datatype) if hasattr(shape, "layer") else \
            (shape.layers[0], shape.datatypes[0])
        if ld in count:
            count[ld] += 1
    return [f"{ld}: {n} shapes" for ld, n in count.items() if n < MIN_ROUTING_SHAPES]


def test_routing_shape_count_at_its_limit(tmp_path):
    """MIN_ROUTING_SHAPES on each of met1 and met2 passes; one fewer on either fails."""
    def gds(n1, n2):
        lib = gdstk.Library()
        c = lib.new_cell(USER.name)
        for (layer, dt), n in zip(MET12, (n1, n2)):
            for k in range(n):
                c.add(gdstk.rectangle((k, 0), (k + 0.5, 0.5), layer=layer, datatype=dt))
        g = tmp_path / f"r{n1}_{n2}.gds"
        lib.write_gds(str(g))
        return g
    n = MIN_ROUTING_SHAPES
    assert routing_problems(gds(n, n)) == []
    assert len(routing_problems(gds(n - 1, n))) == 1
    assert len(routing_problems(gds(n, n - 1))) == 1


def test_routing_count_of_an_unreadable_gds_is_an_error(tmp_path):
    """The count on a GDS cut short, not there, or without the design's top cell: an
    error naming the file, never a count."""
    lib = gdstk.Library()
    c = lib.new_cell(USER.name)
    for k in range(MIN_ROUTING_SHAPES):
        for layer, dt in MET12:
            c.add(gdstk.rectangle((k, 0), (k + 0.5, 0.5), layer=layer, datatype=dt))
    good = tmp_path / "good.gds"
    lib.write_gds(str(good))
    assert routing_problems(good) == []
    cut = tmp_path / "cut.gds"
    cut.write_bytes(good.read_bytes()[:len(good.read_bytes()) // 2])
    for gds in (cut, tmp_path / "none.gds"):
        with pytest.raises(UgdcError, match="not a readable GDS"):
            routing_problems(gds)
    with pytest.raises(UgdcError, match="no top cell other"):
        routing_problems(good, "other")


def test_gds_drc_clean_on_sky130_layers(user):
    """Magic and KLayout DRC 0 on the final GDS, whose top cell holds met1 and met2
    routing on sky130's layers (68/20, 69/20): a wrong layer map cannot pass."""
    assert routing_problems(USER.final("6_final.gds")) == []
    r = block.gds_drc(USER)
    assert r["magic"][0] == 0, r["magic"][1]
    assert r["klayout"][0] == 0, r["klayout"][1]


def test_gds_drc_catches_one_grid_step(user, tmp_path):
    """A copy of 6_final.gds with met1 and met2 squares one grid step inside their
    spacing rule (caught by both decks) and at exactly the rule (not caught)."""
    assert_planted_gds_caught(USER, tmp_path)


def test_lvs_matches(user):
    r = block.lvs(design=USER)
    assert r.match, "\n".join(r.messages[-10:])


def test_lvs_catches_swapped_inputs(user, tmp_path):
    """One swapped pair of connections (d_l[0] and d_l[1]) in the routed netlist, against
    the same extraction: no match."""
    good = USER.out_dir() / "lvs" / f"{USER.name}.pwr.v"
    bad = swap_nets(good if good.is_file() else block.power_netlist(USER),
                          "d_l[0]", "d_l[1]", tmp_path / "swapped.v")
    lay = USER.out_dir() / "lvs" / "layout" / f"{USER.name}.spice"
    r = block.lvs(verilog=bad, layout=lay if lay.is_file() else None, design=USER)
    assert not r.match


def test_lvs_catches_two_ports_swapped(user, tmp_path):
    """The routed netlist's module header with its first two ports swapped: netgen
    matches it by name, the port order check does not (tests/test_blocks_port_order.py)."""
    from test_blocks_port_order import assert_swapped_ports_fail
    good = USER.out_dir() / "lvs" / f"{USER.name}.pwr.v"
    if not good.is_file():
        block.power_netlist(USER)
    lay = USER.out_dir() / "lvs" / "layout" / f"{USER.name}.spice"
    if not lay.is_file():
        block.layout_netlist(USER, block.verilog_ports(good, USER.name))
    assert_swapped_ports_fail(USER, good, tmp_path)


# ---- the check in the flow stops it -------------------------------------------------

def _rerun(tmp_path, step, hook_var, plant):
    """Step (a make target of ORFS) again from a copy of the good run's results, with a
    config that sets the design hook hook_var to tests/cases/orfs_user/plant_<plant>.tcl
    before the user's config (and so the fragment) is read: (return code, log)."""
    work = tmp_path / "work"
    res = work / "results" / "sky130hs" / USER.name / "base"
    shutil.copytree(USER.results(), res)
    cfg = tmp_path / "config.mk"
    cfg.write_text(f"export {hook_var} = {CASES / f'plant_{plant}.tcl'}\n"
                   f"include {USER.config}\n")
    p = subprocess.run(["make", "-f", str(paths.flow_home() / "Makefile"), f"DESIGN_CONFIG={cfg}",
                        f"WORK_HOME={work}", f"NUM_CORES={block.NUM_CORES}", step],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=tmp_path,
                       env=flow_env())
    return p.returncode, p.stdout + p.stderr


def _problems(log):
    return re.findall(r"^UGDC-VDDL-PROBLEM (.*)$", log, re.M)


PDN = ("do-2_4_floorplan_pdn", "POST_PDN_TCL")
FINAL = ("do-6_report", "PRE_FINAL_REPORT_TCL")


@pytest.mark.parametrize("step", [PDN, FINAL], ids=["pdn", "final"])
def test_unplanted_rerun_passes(user, tmp_path, step):
    """The control: the same rerun with a hook that changes nothing passes the check."""
    rc, log = _rerun(tmp_path, *step, "none")
    assert "plant_none: nothing planted" in log, log[-2000:]
    assert rc == 0 and not _problems(log), log[-2000:]


@pytest.mark.parametrize("step,plant,named", [
    (PDN, "unconnect", r"^u_d2 ugdc__ls_lh_1: VDDL pin on no net, not VDDL$"),
    (PDN, "buffer", r"^plant_buf sky130_fd_sc_hs__buf_1: VPWR cell .* net plant_net "
                    r"\(a VDDL-level pin of u_d1\), its pin X$"),
    (PDN, "load", r"^plant_load sky130_fd_sc_hs__buf_1: VPWR cell .* net clk_l "
                  r"\(a VDDL-level pin of u_clk\), its pin A$"),
    (PDN, "nostripe", r"^u_clk ugdc__lsclk_lh_4: VDDL not reached: not placed, and 1 rows"),
    (FINAL, "novia", r"^{lone}: VDDL not reached: its strap meets no VDDL stripe or via$"),
], ids=["pdn-unconnected", "pdn-vpwr-driver", "pdn-vpwr-load", "pdn-row-without-stripe",
        "final-no-via"])
def test_planted_fault_stops_the_flow(user, tmp_path, step, plant, named):
    rc, log = _rerun(tmp_path, *step, plant)
    problems = _problems(log)
    lone = re.findall(r"^plant_novia: (\S+ \S+)$", log, re.M)    # the cell it chose
    named = named.format(lone=re.escape(lone[0]) if lone else "?")
    assert rc != 0, "the flow went on"
    assert any(re.search(named, p) for p in problems), problems or log[-2000:]
    if plant != "nostripe":
        assert len(problems) == 1, problems


# ---- `ugdc check-vddl` on any routed design -------------------------------------------

def test_check_vddl_rejects_the_bare_config(bare, capsys):
    """The four-line config routes, with no net VDDL and VPWR buffers in front of the
    shifters: one line for each crossing cell and each buffer, exit 1."""
    rc = vddlcheck.main(BARE.final("6_final.odb"))
    out = capsys.readouterr().out.splitlines()
    assert rc == 1
    insts = crossing_insts(BARE)
    assert len(insts) == 9
    for i, m in insts.items():
        assert f"{i} {m}: VDDL not reached: the block has no net VDDL" in out
    buffers = [l for l in out if "VPWR cell" in l]
    assert len(buffers) == 4 and all("a VDDL-level pin of u_d" in l for l in buffers), out
    assert len(out) == 9 + 4


def test_check_vddl_passes_the_fragment_build(user, capsys):
    assert vddlcheck.main(USER.final("6_final.odb")) == 0


def _cut_liberty(tmp_path):
    """Our Liberty cut before its first cell: no pin it can read."""
    text = vddlcheck.LIB.read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:text.index('  cell ("ugdc__')])
    return cut


def test_check_vddl_refuses_an_unreadable_liberty_or_database(user, tmp_path):
    """`ugdc check-vddl` with our Liberty cut short or not there (the check would read
    no VDDL-level pin, so pass every VPWR load), or on a database cut to nothing: one
    line, never a pass."""
    odb = USER.final("6_final.odb")
    for lib, why in ((_cut_liberty(tmp_path), "holds no ugdc cell with a VDDL-level pin"),
                     (tmp_path / "nokit.lib", "UGDC_LIB .* is not set or not readable")):
        with pytest.raises(UgdcError, match=f"check-vddl on .* failed: .*{why}") as e:
            vddlcheck.check_vddl(odb, lib=lib, work=tmp_path / "lib")
        assert "\n" not in str(e.value)
    cut = tmp_path / "cut.odb"
    cut.write_bytes(b"")
    with pytest.raises(UgdcError, match="check-vddl on .* failed"):
        vddlcheck.check_vddl(cut, work=tmp_path / "odb")
    with pytest.raises(UgdcError, match="no such design database"):
        vddlcheck.check_vddl(tmp_path / "none.odb")


HOOK = """read_db {odb}
source {hook}
puts "UGDC-HOOK-DONE"
"""


@pytest.mark.parametrize("cut", [False, True], ids=["as-written", "liberty-cut-short"])
def test_final_hook_with_a_liberty_cut_short_stops(user, tmp_path, cut):
    """The fragment's final hook (orfs/final.tcl, as the flow sources it) on the routed
    design: with the flow's Liberty it passes; with that Liberty cut short it stops the
    run (exit 1), naming the file, instead of checking nothing."""
    script = tmp_path / "hook.tcl"
    script.write_text(HOOK.format(odb=USER.final("6_final.odb"),
                                  hook=paths.REPO / "orfs" / "final.tcl"))
    lib = _cut_liberty(tmp_path) if cut else vddlcheck.LIB
    p = vddlcheck.openroad(script, tmp_path, dict(flow_env(), UGDC_LIB=str(lib)))
    out = p.stdout + p.stderr
    if cut:
        assert p.returncode != 0 and "UGDC-HOOK-DONE" not in out, out[-1000:]
        assert f"{lib} holds no ugdc cell with a VDDL-level pin" in out, out[-1000:]
    else:
        assert p.returncode == 0 and "every VDDL pin reached" in out, out[-1000:]


MOVE_VIA = """read_db {src}
source {lone}
set block [ord::get_db_block]
set inst [plant_lone_inst]
puts "target [$inst getName] [[$inst getMaster] getName]"
set bb [$inst getBBox]
set m3 {{}}
foreach sw [[$block findNet VDDL] getSWires] {{
  foreach w [$sw getWires] {{
    if {{ ![$w isVia] && [[$w getTechLayer] getName] eq "met3" }} {{ lappend m3 $w }}
  }}
}}
foreach sw [[$block findNet VDDL] getSWires] {{
  foreach w [$sw getWires] {{
    if {{ ![$w isVia] }} {{ continue }}
    lassign [$w getViaXY] x y
    if {{ $x <= [$bb xMin] || $x >= [$bb xMax] || $y <= [$bb yMin] || $y >= [$bb yMax] }} {{ continue }}
    set via [$w getTechVia]
    foreach b [$via getBoxes] {{
      if {{ [[$b getTechLayer] getName] eq "met3" }} {{ set top [expr {{$y + [$b yMax]}}] }}
    }}
    foreach s $m3 {{
      if {{ [$s xMin] <= $x && $x <= [$s xMax] && [$s yMin] <= $y && $y <= [$s yMax] }} {{
        set margin [expr {{[$s yMax] - $top}}]
      }}
    }}
    odb::dbSBox_destroy $w
    odb::dbSBox_create $sw $via $x [expr {{$y + $margin + {extra}}}] STRIPE
    puts "moved by [expr {{$margin + {extra}}}]"
  }}
}}
write_db {dest}
"""


def _via_moved(tmp_path, extra):
    """A copy of the good run's 6_final.odb with the VDDL via of a crossing cell whose
    strap abuts no other moved up to where its met3 pad's edge meets the stripe's edge,
    and extra dbu further: (the copy, the distance moved, "instance master")."""
    dest = tmp_path / f"moved_{extra}.odb"
    script = tmp_path / "move.tcl"
    script.write_text(MOVE_VIA.format(src=USER.final("6_final.odb"), extra=extra, dest=dest,
                                      lone=CASES / "lone.tcl"))
    p = vddlcheck.openroad(script, tmp_path)
    moved = re.findall(r"^moved by (\d+)$", p.stdout, re.M)
    target = re.findall(r"^target (\S+ \S+)$", p.stdout, re.M)
    assert len(moved) == 1 and target and dest.is_file(), p.stdout + p.stderr
    return dest, int(moved[0]), target[0]


def test_check_vddl_via_just_on_and_just_off_the_stripe(user, tmp_path):
    """A via moved up until its met3 pad's edge lies on the stripe's edge still counts
    (the strap's met2 still touches the pad's); one grid step further it does not."""
    on, dy, _ = _via_moved(tmp_path, 0)
    assert dy > 0
    assert vddlcheck.check_vddl(on, work=tmp_path / "on") == []
    off, _, target = _via_moved(tmp_path, grid_dbu(USER))
    assert vddlcheck.check_vddl(off, work=tmp_path / "off") == \
        [f"{target}: VDDL not reached: its strap meets no VDDL stripe or via"]


NO_PIN = """read_db {src}
foreach bt [[[ord::get_db_block] findNet VDDL] getBTerms] {{
  foreach bp [$bt getBPins] {{ odb::dbBPin_destroy $bp }}
}}
write_db {dest}
"""


def test_check_vddl_names_a_block_without_a_vddl_pin(user, tmp_path):
    dest = tmp_path / "nopin.odb"
    script = tmp_path / "nopin.tcl"
    script.write_text(NO_PIN.format(src=USER.final("6_final.odb"), dest=dest))
    vddlcheck.openroad(script, tmp_path)
    assert vddlcheck.check_vddl(dest, work=tmp_path / "check") == \
        ["VDDL: the block has no VDDL pin (nothing brings VDDL in)"]


def test_fragment_names_a_missing_layer_map(tmp_path):
    """Under PDK_ROOT=nokit the kit's GDS layer map is not there: make stops naming it
    (the merge would otherwise write the routing on layers no sky130 deck reads); with
    the kit it prints the map."""
    for root, rc in ((flow_env()["PDK_ROOT"], 0), ("nokit", 2)):
        p = subprocess.run(["make", "-f", str(paths.flow_home() / "Makefile"),
                            f"DESIGN_CONFIG={USER.config}", f"WORK_HOME={tmp_path}",
                            "print-GDS_LAYER_MAP"], capture_output=True, text=True,
                           stdin=subprocess.DEVNULL, cwd=tmp_path,
                           env=dict(flow_env(), PDK_ROOT=root))
        assert p.returncode == rc, p.stdout + p.stderr
    assert "ugdc: no GDS layer map nokit/sky130A/libs.tech/klayout/tech/sky130A.map" in p.stderr


def test_fragment_names_a_missing_point(tmp_path):
    """A Liberty point that does not exist stops make with the points there are."""
    p = subprocess.run(["make", "-f", str(paths.flow_home() / "Makefile"),
                        f"DESIGN_CONFIG={USER.config}", f"WORK_HOME={tmp_path}",
                        "UGDC_LIB_POINT=nokit", "print-ADDITIONAL_LIBS"],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=tmp_path,
                       env=flow_env())
    assert p.returncode != 0
    assert "ugdc: no Liberty" in p.stderr and "ugdc__nokit.lib" in p.stderr, p.stderr
    assert "tt_025C_1v80_lv1v20" in p.stderr
