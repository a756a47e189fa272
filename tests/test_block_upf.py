"""The second block (block/upf/, ugdc.upfblock; issue 15 part 3): hs logic in a VDDL power
domain (PD_L's rows on VDDL rails) and on VPWR, the crossing cells inserted by OpenROAD
from block/upf/ugdc_upf.upf. The routed block must hold exactly the cells the UPF asks
for, keep its domains apart (PD_L's rows hold u_l's cells alone, no VPWR cell on a VDDL
net), have VDDL on every crossing cell, pass the router's DRC, Magic and KLayout DRC, LVS
and a gate-level simulation of clock, data and isolation; planted faults must fail each
check. The flow runs once per session. Part 4's density figure is read from
reports/upf-density.md (python -m ugdc.upfblock density), which must be current."""
import dataclasses
import re

import pytest

import patches
from block_plants import (PLANTED_RULES, assert_case_caught, cut_field, dropped,
                          GARBLES, assert_garbled_gds_drc_fails, grid_dbu, odb_cut_short,
                          planted_gds_runs, router_controls, swap_nets)
from garble import path_without
from ugdc import block, paths
from ugdc.errors import UgdcError
from ugdc.upfblock import BASE, DENSITY_MIN_CELLS, WIDTH
from ugdc.upfblock import density, gatesim, insertion, layout
from ugdc.upfblock.__main__ import TIMES, lvs_netlist


@pytest.fixture(scope="module")
def built():
    r = block.flow(design=BASE)
    assert r.ok, f"ORFS flow failed (log {r.log}):\n{r.tail}"
    return r


@pytest.fixture(scope="module")
def lay(built):
    return layout.dump(BASE)


def test_upf_insertion(built):
    cells = insertion.inserted()
    assert insertion.check(cells, WIDTH["base"]) == []
    masters = sorted(c.master for c in cells)
    assert masters.count("ugdc__ls_lh_1") == WIDTH["base"]
    assert masters.count("ugdc__isoandb_1") == WIDTH["base"]


def test_main_runs_a_step_to_its_verdict(built, capsys):
    """`python -m ugdc.upfblock insertion` prints its line and exits 0 (its exit line once
    named a variable the budget's removal left undefined)."""
    from ugdc.upfblock.__main__ import main
    assert main(["insertion"]) == 0
    assert "insertion: " in capsys.readouterr().out


def test_insertion_check_catches_a_missing_cell(built):
    """Negative control: one isolation cell fewer, or one in the wrong domain."""
    cells = insertion.inserted()
    iso = [c for c in cells if c.master == "ugdc__isoandb_1"]
    assert insertion.check([c for c in cells if c is not iso[0]], WIDTH["base"])
    moved = [insertion.Inserted(c.inst, c.master, "PD_H" if c is iso[0] else c.domain, c.pins)
             for c in cells]
    assert any("isoandb_1 in PD_H" in e for e in insertion.check(moved, WIDTH["base"]))


def _dup(c, k, **kw):
    """A copy of inserted cell c named apart (k), with fields changed."""
    return dataclasses.replace(c, inst=f"{c.inst}_planted{k}", **kw)


def test_insertion_counts_at_their_limits(built):
    """Each strategy's count, planted one past on each side: WIDTH - 1 and WIDTH + 1
    low-to-high shifters and isolation cells (the extra one on a bit already served, or
    on the bit past the bus), no high-to-low shifter, no clock shifter or two; each
    caught alone. Just inside is the routed block's own list (test_upf_insertion),
    WIDTH of each, one clock shifter and its ls_hl_1s."""
    cells = insertion.inserted()
    w = WIDTH["base"]
    assert insertion.check(cells, w) == []
    by = {m: [c for c in cells if c.master == m] for m in
          ("ugdc__ls_lh_1", "ugdc__isoandb_1", "ugdc__ls_hl_1")}
    clk = [c for c in cells if c.inst == "u_ls_clk"]
    assert len(clk) == 1 and by["ugdc__ls_hl_1"]
    planted = []
    for m, bus in (("ugdc__ls_lh_1", "d"), ("ugdc__isoandb_1", "q_h")):
        one = by[m][0]
        planted += [
            [c for c in cells if c is not one],                                   # w - 1
            cells + [_dup(one, 0)],                                               # w + 1
            cells + [_dup(one, 1, pins=dict(one.pins, A=f"{bus}[{w}]"))]]         # bit w
    planted += [[c for c in cells if c.master != "ugdc__ls_hl_1"],
                [c for c in cells if c.inst != "u_ls_clk"],
                cells + [dataclasses.replace(clk[0])]]
    for k, bad in enumerate(planted):
        assert len(insertion.check(bad, w)) == 1, (k, insertion.check(bad, w))


def test_domains(lay):
    assert layout.domains(lay) == []
    assert layout.usage(lay).get("ugdc__lsclk_lh_4") == 1


def _patched_dump(tmp_path, patch):
    """The layout dump of a copy of ugdc/ with `patch` (None: none) applied, on the routed
    block (read through a link), writing under tmp_path: (domains' errors, the crossing
    cells off VDDL)."""
    root = patches.package_copy(tmp_path, patch)
    build = patches.build_copy(tmp_path, f"{BASE.work}/results")
    return patches.run_copy(root, build, "from ugdc.upfblock import layout, BASE\n"
                            "lay = layout.dump(BASE)\n"
                            "result = [layout.domains(lay), layout.vddl(lay).off]")


def test_domains_catch_a_cell_in_the_wrong_rows(lay, tmp_path):
    """A u_h flip-flop moved down into PD_L's rows, a u_l one moved up out of them, and a
    VPWR buffer hung on the VDDL clock (tests/patches/upf_dump_cells_in_the_wrong_rows.patch):
    each is caught. The unpatched copy, the same path, passes."""
    h = next(i for i in lay.insts.values() if i.group == "PD_H" and "dfxtp" in i.master)
    l = next(i for i in lay.insts.values() if i.group == "PD_L" and "dfxtp" in i.master)
    assert _patched_dump(tmp_path / "control", None) == [[], []]
    errs, _ = _patched_dump(tmp_path / "planted", "upf_dump_cells_in_the_wrong_rows.patch")
    assert any(h.name in e and "not a cell of u_l" in e for e in errs), errs
    assert any(l.name in e and "outside PD_L" in e for e in errs), errs
    assert any("ugdc_planted_0/A" in e for e in errs), errs


def test_domains_catch_an_edge_off_the_vgnd_rail(lay):
    """PD_L's region one row taller: its edge is a VPWR rail, beside PD_H's wells."""
    import dataclasses
    r = lay.regions["PD_L"]
    taller = dataclasses.replace(lay, regions=dict(lay.regions, PD_L=r[:3] + (r[3] + 3330,)))
    assert any("PD_L: edge" in e and "VGND" in e for e in layout.domains(taller))


def _moved(lay, name, dy):
    i = lay.insts[name]
    b = i.box
    box = (b[0], b[1] + dy, b[2], b[3] + dy)
    return dataclasses.replace(lay, insts=dict(lay.insts, **{name: dataclasses.replace(i, box=box)}))


def test_domains_at_the_region_edge(lay):
    """Cells whose boxes meet PD_L's edge exactly pass (the routed block:
    test_domains); one grid step over it, each is caught: u_l's cell in PD_L's top row
    moved up, one in its bottom row moved down, a PD_H cell on the row above moved
    down; and the region's top edge one grid step off the VGND rail."""
    step = grid_dbu(BASE)
    assert layout.domains(lay) == []
    r = lay.regions["PD_L"]
    cells = [i for i in lay.insts.values() if not layout.PHYSICAL_HS.match(i.master)]
    top = next(i for i in cells if i.group == "PD_L" and i.box[3] == r[3])
    bottom = next(i for i in cells if i.group == "PD_L" and i.box[1] == r[1])
    above = next(i for i in cells if i.group != "PD_L" and i.box[1] == r[3]
                 and r[0] <= i.box[0] < r[2])
    for name, dy, want in ((top.name, step, "outside PD_L"), (bottom.name, -step, "outside PD_L"),
                           (above.name, -step, "straddles")):
        errs = layout.domains(_moved(lay, name, dy))
        assert any(name in e and want in e for e in errs), (name, errs)
    taller = dataclasses.replace(lay, regions=dict(lay.regions, PD_L=r[:3] + (r[3] + step,)))
    assert any("region PD_L: edge" in e and "VGND" in e for e in layout.domains(taller))


def _via_moved(lay, inst, dx, dy):
    """lay with the VDDL via2 on inst's strap moved by (dx, dy) dbu."""
    strap = lay.straps[inst][0]
    xy = next(xy for n, l, r, xy in lay.vias if l == "met2" and layout._inside(r, strap))
    vias = [(n, l, (r[0] + dx, r[1] + dy, r[2] + dx, r[3] + dy), (xy[0] + dx, xy[1] + dy))
            if vxy == xy else (n, l, r, vxy) for n, l, r, vxy in lay.vias]
    return dataclasses.replace(lay, vias=vias)


def test_vddl_via_just_on_and_just_off_the_strap(lay):
    """u_ls_clk's via2 slid along its strap until its met2 meets the strap's end still
    counts; one grid step further, or one grid step up (its met2 is as tall as the
    strap), it does not."""
    step = grid_dbu(BASE)
    strap = lay.straps["u_ls_clk"][0]
    m2 = next(r for n, l, r, xy in lay.vias if l == "met2" and layout._inside(r, strap))
    dx = strap[2] - m2[2]
    assert dx > 0
    assert layout.vddl(_via_moved(lay, "u_ls_clk", dx, 0)).off == []
    assert layout.vddl(_via_moved(lay, "u_ls_clk", dx + step, 0)).off == ["u_ls_clk"]
    assert layout.vddl(_via_moved(lay, "u_ls_clk", 0, step)).off == ["u_ls_clk"]
    # and VDDL with router-drawn wire fails, none passes
    v = layout.vddl(lay)
    assert v.ok and not dataclasses.replace(v, routed=True).ok


def test_vddl_on_every_crossing_cell(lay):
    v = layout.vddl(lay)
    assert v.ok, f"off VDDL: {v.off}; routed wire {v.routed}"
    assert len(v.cells) == 2 * WIDTH["base"] + 3          # ls_lh, iso, 2 ls_hl, lsclk


def test_vddl_check_catches_a_missing_via(built, tmp_path):
    """The VDDL vias on the clock shifter's strap removed
    (tests/patches/upf_dump_clock_shifter_without_via.patch): it alone is off VDDL."""
    _, off = _patched_dump(tmp_path, "upf_dump_clock_shifter_without_via.patch")
    assert off == ["u_ls_clk"]


# ---- the layout dump that cannot run fails ---------------------------------------------

# each kind of line the reader expects garbled, doubled or removed, and the output cut
GARBLED_DUMP = {
    "core line cut short": lambda o: cut_field(o, "UGDC-CORE "),
    "core line removed": lambda o: dropped(o, "UGDC-CORE "),
    "region line cut short": lambda o: cut_field(o, "UGDC-REGION "),
    "region twice": lambda o: dropped(o, "UGDC-REGION ", times=1),
    "instance box not a number": lambda o: re.sub(r"^(UGDC-INST (\S+ ){4})\d+", r"\g<1>1e3", o,
                                                  1, flags=re.M),
    "instance supply pin garbled": lambda o: o.replace("VGND=VSS", "VGND", 1),
    "instance signal pin garbled": lambda o: re.sub(r",(\w+):[IO]=", r",\1=", o, 1),
    "instance line removed": lambda o: dropped(o, "UGDC-INST "),
    "strap line cut short": lambda o: cut_field(o, "UGDC-STRAP "),
    "port of no direction": lambda o: re.sub(r"^(UGDC-PORT \S+ \S+) INPUT$", r"\1 SIDEWAYS",
                                             o, 1, flags=re.M),
    "via line cut short": lambda o: cut_field(o, "UGDC-VIA "),
    "via line removed": lambda o: dropped(o, "UGDC-VIA "),
    "met3 line cut short": lambda o: cut_field(o, "UGDC-M3 "),
    "routed flag garbled": lambda o: o.replace("UGDC-VDDL-ROUTED 0", "UGDC-VDDL-ROUTED no"),
    "closing line removed": lambda o: re.sub(r"^UGDC-DONE .*\n?", "", o, flags=re.M),
    "a line of another kind": lambda o: o.replace("UGDC-DONE", "UGDC-NOTE x\nUGDC-DONE"),
    "cut in half": lambda o: o[:len(o) // 2],
    "no output": lambda o: "",
}


def test_dump_reads_the_real_output(lay):
    """Just inside: the routed block's dump, read again, gives the same Layout."""
    assert layout.read(lay.log, 0) == lay


@pytest.mark.parametrize("how", sorted(GARBLED_DUMP))
def test_dump_fails_on_garbled_output(lay, how):
    """Every line of ours in OpenROAD's output must parse and be counted: one garbled,
    lost, doubled or foreign line, or the output cut short, is a one-line error."""
    bad = GARBLED_DUMP[how](lay.log)
    assert bad != lay.log, how
    with pytest.raises(UgdcError, match="^layout dump: ") as e:
        layout.read(bad, 0)
    assert "\n" not in str(e.value)


def test_dump_fails_on_openroad_exit_code(lay):
    with pytest.raises(UgdcError, match="openroad exited 1"):
        layout.read(lay.log, 1)


def test_dump_fails_without_openroad(built, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", path_without("openroad", tmp_path))
    with pytest.raises(UgdcError, match="tool 'openroad' not found on PATH"):
        layout.dump(BASE)


def test_dump_fails_on_an_unreadable_odb(built, tmp_path, monkeypatch):
    """6_final.odb cut short (a copy, in a build folder under tmp_path): one line."""
    odb_cut_short(BASE, tmp_path, monkeypatch)
    with pytest.raises(UgdcError, match="^layout dump: ") as e:
        layout.dump(BASE)
    assert "\n" not in str(e.value)


def test_router_drc_clean(built):
    assert block.router_drc(BASE) == 0


def test_router_drc_catches_one_violation(built, tmp_path):
    """Copies of the router's log and report: as routed, 0; the last iteration's count 1,
    or one violation in the report, 1 (the gate, == 0, fails)."""
    assert [block.router_drc(d) for d in router_controls(BASE, tmp_path)] == [0, 1, 1]


def test_gds_drc_clean(built):
    r = block.gds_drc(BASE)
    assert r["magic"][0] == 0, r["magic"][1]
    assert r["klayout"][0] == 0, r["klayout"][1]


@pytest.fixture(scope="module")
def planted_gds(built, tmp_path_factory):
    """Both decks on each planted copy of 6_final.gds (block_plants.CASES), side by side."""
    return planted_gds_runs(BASE, tmp_path_factory.mktemp("planted_gds"))


def test_gds_drc_catches_one_grid_step(planted_gds):
    """As the first block's (tests/test_block.py), on this block's GDS."""
    assert_case_caught(planted_gds[tuple(PLANTED_RULES)], tuple(PLANTED_RULES))


@pytest.mark.parametrize("rule", list(PLANTED_RULES))
def test_gds_drc_catches_one_layer_alone(planted_gds, rule):
    """As the first block's, on this block's GDS."""
    assert_case_caught(planted_gds[(rule,)], (rule,))


@pytest.mark.parametrize("how", GARBLES)
def test_gds_drc_fails_on_garbled_input(built, tmp_path, monkeypatch, how):
    """The routed GDS cut short, a deck's result cut short, or Magic missing (copies
    under tmp_path; no deck runs)."""
    assert_garbled_gds_drc_fails(BASE, tmp_path, how, monkeypatch)


def test_lvs_matches(lay):
    r = block.lvs(verilog=lvs_netlist(lay), design=BASE)
    assert r.match, "\n".join(r.messages[-10:])


def test_lvs_catches_swapped_inputs(lay, tmp_path):
    bad = swap_nets(lvs_netlist(lay), "rst", "hold_in", tmp_path / "swapped.v")
    extracted = BASE.out_dir() / "lvs" / "layout" / f"{BASE.name}.spice"
    r = block.lvs(verilog=bad, layout=extracted if extracted.is_file() else None, design=BASE)
    assert not r.match


@pytest.fixture(scope="module")
def simmed(lay):
    return gatesim.sim(gatesim.flat_netlist(BASE, lay))


def test_sim(simmed):
    assert simmed.ok, simmed.log[-800:]


def test_sim_verdict_at_its_limits(simmed):
    """SimResult.ok on the real run's counts, planted at and one past each limit: clock
    edges at a quarter of the cycles checked (rounded up) pass, one fewer fails; one
    cycle isolated, held, changed passes, none fails; one error fails; nothing checked
    fails."""
    r = simmed
    assert r.ok
    edges = -(-r.checked // 4)
    base = dataclasses.replace(r, clk_edges=edges)
    assert base.ok and dataclasses.replace(base, isolated=1, held=1, changes=1).ok
    for k, v in (("clk_edges", edges - 1), ("errors", 1), ("isolated", 0), ("held", 0),
                 ("changes", 0), ("checked", 0)):
        assert not dataclasses.replace(base, **{k: v}).ok, k


def test_sim_catches_swapped_controls(lay, tmp_path):
    """iso and hold_in exchanged: the clamps land on the wrong cycles and the LFSR stops
    on others."""
    bad = swap_nets(gatesim.flat_netlist(BASE, lay), "iso", "hold_in", tmp_path / "x.v")
    r = gatesim.sim(bad)
    assert r.kinds["q"] + r.kinds["clamp"] > 0, r.kinds


def test_sim_catches_swapped_outputs(lay, tmp_path):
    bad = swap_nets(gatesim.flat_netlist(BASE, lay), "q[0]", "q[1]", tmp_path / "x.v")
    assert gatesim.sim(bad).kinds["q"] > 0


# ---- no flow needed ----------------------------------------------------------------------

def test_density_report():
    """Issue 15 part 4, from reports/upf-density.md: at least DENSITY_MIN_CELLS crossing
    cells, all replaced in the stand-in run, 0 violations in both, written from the inputs
    as they are now (the router-time ratio is a speed figure: tests/test_unmet.py)."""
    assert density.problems(density.read()) == []


def test_density_check_catches_a_bad_report(tmp_path):
    """Negative control: the same report with a violation, with too few cells, or from
    other inputs, is refused; one without figures too."""
    good = density.REPORT.read_text()
    p = tmp_path / "r.md"
    for old, new, what in ((r"violations=0,", "violations=2,", "violations"),
                           (r"crossing=\d+ standins=\d+", "crossing=12 standins=12", "crossing"),
                           (r"inputs=\w+", "inputs=0000", "stale")):
        p.write_text(re.sub(old, new, good))
        assert p.read_text() != good, what        # the plant took (else this proves nothing)
        assert any(what in e for e in density.problems(density.read(p))), what
    p.write_text("no figures")
    with pytest.raises(Exception, match="no figures"):
        density.read(p)


def test_density_check_at_its_limits():
    """The committed report's figures, planted: DENSITY_MIN_CELLS crossing cells (all
    replaced) pass, one fewer fails; one router violation in either run fails, none
    passes; one stand-in fewer than the crossing cells fails."""
    good = density.read()
    n = DENSITY_MIN_CELLS
    ok = dict(good, crossing=n, standins=n)
    assert density.problems(ok) == density.problems(good)
    for bad, what in ((dict(ok, crossing=n - 1, standins=n - 1), "crossing cells"),
                      (dict(ok, violations=(1, 0)), "violations"),
                      (dict(ok, violations=(0, 1)), "violations"),
                      (dict(ok, standins=n - 1), "stand-ins")):
        new = [e for e in density.problems(bad) if e not in density.problems(good)]
        assert len(new) == 1 and what in new[0], (what, new)


README_TIME = (r"on 2 cores\s+\(`taskset -c 2,3 \.venv/bin/python -m ugdc\.upfblock --report`"
               r"[^)]*\):\s+flow and\s+checks\s+took (\d+) min")


def two_core_time_problems(readme: str, times: str) -> list:
    """The README's 2-core figure for this block against reports/upf-block.md's closing
    line, to the minute (empty: they agree)."""
    m = re.search(r"<!-- total=([\d.]+) cores=(\d+) ok=(\d) -->", times)
    if not (m and int(m.group(2)) == 2 and m.group(3) == "1"):
        return [f"no passing 2-core run in the times report: {times[-200:]}"]
    r = re.search(README_TIME, readme)
    want = round(float(m.group(1)) / 60)
    if not r:
        return ["the README states no 2-core time for this block"]
    return [] if int(r.group(1)) == want else [f"README {r.group(1)} min, report {want} min"]


def test_readme_states_the_two_core_time():
    """The README's 2-core figure for this block is the one reports/upf-block.md holds
    (`taskset -c 2,3 python -m ugdc.upfblock --report`), to the minute (the budget is the
    unmet list's, tests/test_unmet.py)."""
    assert two_core_time_problems((paths.REPO / "README.md").read_text(),
                                  TIMES.read_text()) == []


def test_readme_time_one_minute_off():
    """The README's figure one minute above or below the report's is caught; the same
    figure passes (and a report without a passing 2-core run, or a README without the
    figure, is caught)."""
    readme, times = (paths.REPO / "README.md").read_text(), TIMES.read_text()
    stated = int(re.search(README_TIME, readme).group(1))
    at = re.search(README_TIME, readme).span(1)

    def said(n):
        return readme[:at[0]] + str(n) + readme[at[1]:]
    assert two_core_time_problems(said(stated), times) == []
    for n in (stated - 1, stated + 1):
        assert len(two_core_time_problems(said(n), times)) == 1, n
    assert two_core_time_problems(readme, times.replace("ok=1", "ok=0"))
    assert two_core_time_problems(readme.replace("flow and", "flow, and"), times)


# ---- the fragment's VDDL check (orfs/ugdc.tcl) on this block's domains ---------------

PD_L_LOAD = """read_db {src}
source {tcl}
set block [ord::get_db_block]
# {which}: a net of PD_L's logic, driven by a cell on VDDL, or the VDDL port rst_l
set net NULL
if {{ "{which}" eq "port" }} {{
  set net [[$block findBTerm rst_l] getNet]
}} else {{
  foreach i [lsort -command {{apply {{{{a b}} {{string compare [$a getName] [$b getName]}}}}}} [$block getInsts]] {{
    if {{ [ugdc_supply $i] ne "VDDL" }} {{ continue }}
    foreach it [$i getITerms] {{
      if {{ [$it isOutputSignal] && [$it getNet] ne "NULL" }} {{ set net [$it getNet]; break }}
    }}
    if {{ $net ne "NULL" }} {{ break }}
  }}
}}
puts "net [$net getName]"
$net setDoNotTouch 0
set b [odb::dbInst_create $block [[ord::get_db] findMaster sky130_fd_sc_hs__buf_1] plant_load]
[$b findITerm A] connect $net
foreach p {{VPWR VPB}} {{ [$b findITerm $p] connect [$block findNet VDD] }}
foreach p {{VGND VNB}} {{ [$b findITerm $p] connect [$block findNet VSS] }}
write_db {dest}
"""


def test_fragment_vddl_check_passes_the_block(built):
    from ugdc import vddlcheck
    assert vddlcheck.check_vddl(BASE.final("6_final.odb")) == []


@pytest.mark.parametrize("which,cause", [
    ("driven", r"driven by \S+, a cell on VDDL"),
    ("port", r"a port into \S+, a cell on VDDL")])
def test_fragment_vddl_check_catches_a_vpwr_load_on_pd_l(built, tmp_path, which, cause):
    """A VPWR buf_1 reading a net of PD_L's logic (driven there), or PD_L's VDDL input
    rst_l: the fragment's check names it."""
    from ugdc import vddlcheck
    dest = tmp_path / "planted.odb"
    script = tmp_path / "plant.tcl"
    script.write_text(PD_L_LOAD.format(src=BASE.final("6_final.odb"), tcl=vddlcheck.UGDC_TCL,
                                       which=which, dest=dest))
    p = vddlcheck.openroad(script, tmp_path)
    net = re.findall(r"^net (\S+)$", p.stdout, re.M)
    assert net and dest.is_file(), p.stdout + p.stderr
    got = vddlcheck.check_vddl(dest, work=tmp_path / "check")
    assert len(got) == 1 and re.fullmatch(
        rf"plant_load sky130_fd_sc_hs__buf_1: VPWR cell \(VPWR on VDD\) on VDDL-swing net "
        rf"{re.escape(net[0])} \({cause}\), its pin A", got[0]), got


@pytest.mark.parametrize("how", ["odb missing", "odb cut short", "openroad missing from PATH"])
def test_fragment_vddl_check_fails_on_garbled_input(built, tmp_path, monkeypatch, how):
    """The fragment's check on a design database that is missing or cut short (a copy),
    or with openroad missing from PATH: an error, never an empty list of problems."""
    from ugdc import vddlcheck
    odb = tmp_path / "6_final.odb"
    if how == "odb cut short":
        odb = odb_cut_short(BASE, tmp_path, monkeypatch)
    elif how == "openroad missing from PATH":
        odb.write_bytes(BASE.final("6_final.odb").read_bytes())
        monkeypatch.setenv("PATH", path_without("openroad", tmp_path))
    with pytest.raises(UgdcError):
        vddlcheck.check_vddl(odb, work=tmp_path / "check")
