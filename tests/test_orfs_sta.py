"""orfs/ugdc_sta.tcl, the sign-off helper a library user sources in sta or OpenROAD: it
picks one Liberty point per PVT by README's rule (slow and typical: at or below the
block's lowest VDDL; fast: at or above its highest), refuses, one line per cause, a
block whose ugdc cells a chosen point lacks or a PVT with no point on the rule's side,
and otherwise leaves the design linked. Every expected file and line is derived here
from lib/'s names and contents, none typed (the bug report's own line excepted)."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ugdc import paths

SCRIPT = paths.REPO / "orfs" / "ugdc_sta.tcl"
CASE = Path(__file__).parent / "cases" / "orfs_sta" / "block.v"
TOP = "ugdc_orfs_sta_case"
LIB = paths.REPO / "lib"
NAME = re.compile(r"ugdc__(.+)_lv(\d+)v(\d+)\.lib")
BELOW, ABOVE = "at or below the block's lowest VDDL", "at or above the block's highest VDDL"


def points(lib=LIB):
    """{pvt: [(volts, volts as named, path)]}, ascending, from the file names alone."""
    got = {}
    for p in sorted(lib.glob("ugdc__*_lv*.lib")):
        pvt, vi, vf = NAME.fullmatch(p.name).groups()
        got.setdefault(pvt, []).append((float(f"{vi}.{vf}"), f"{vi}.{vf}", p))
    return {k: sorted(v) for k, v in got.items()}


def cells(path):
    return set(re.findall(r'\bcell\s*\(\s*"?(ugdc__\w+)"?\s*\)', path.read_text()))


def used(netlist):
    """The ugdc masters a netlist instantiates (comments out, escaped names kept whole)."""
    t = re.sub(r"\\\S+", " esc_id ", netlist.read_text())
    t = re.sub(r"//[^\n]*", " ", re.sub(r"/\*.*?\*/", " ", t, flags=re.S))
    return set(re.findall(r"(?:^|[\s;])(ugdc__\w+)\s+(?=[A-Za-z_#])", t))


def stem(path):
    return path.stem[len("ugdc__"):]


def vddl_text(lo, hi):
    return f"block VDDL {lo:.2f} V" if lo == hi else f"block VDDL {lo:.2f}-{hi:.2f} V"


def rule(lo, hi, pts):
    """README's rule on the points: ({pvt: (side, volts, path)}, [lines for a PVT with
    no point on the rule's side])."""
    chosen, bad = {}, []
    for pvt, vs in sorted(pts.items()):
        fast = pvt.split("_")[0] == "ff"
        side = ABOVE if fast else BELOW
        pick = [x for x in vs if x[0] >= hi][:1] if fast else [x for x in vs if x[0] <= lo][-1:]
        if pick:
            chosen[pvt] = (side, pick[0][0], pick[0][2])
        else:
            bad.append(f"ugdc: {pvt} has no point {side} ({vddl_text(lo, hi)}); its points: "
                       + ", ".join(n for _, n, _ in vs) + " V")
    return chosen, bad


def expected(lo, hi, masters, pts, openroad=False):
    """(chosen, the lines the script must print when it refuses; [] if it must not)."""
    chosen, bad = rule(lo, hi, pts)
    want = set(masters)
    if openroad:                  # OpenROAD links every cell of every file at every corner
        want |= set().union(*(cells(p) for _, _, p in chosen.values()))
    for pvt, (_, v, path) in chosen.items():
        for m in sorted(want - cells(path)):
            if m not in masters:
                has = [p.name for _, _, p in chosen.values() if m in cells(p)]
                bad.append(f"ugdc: {m} is not in {path.name} (corner {pvt}, "
                           f"{vddl_text(lo, hi)}) but is in {', '.join(has)}; the block "
                           "does not use it, but OpenROAD links every cell of every Liberty "
                           "file at every corner: source this script in sta")
                continue
            near = sorted((abs(pv - v), pv, p) for pv, _, p in pts[pvt] if m in cells(p))
            tail = (f"the nearest point that has it: {stem(near[0][2])}" if near
                    else f"no point of {pvt} has it")
            bad.append(f"ugdc: {m} is not in {path.name} (corner {pvt}, "
                       f"{vddl_text(lo, hi)}); {tail}")
    return chosen, bad


def run(tmp_path, lo, hi, netlist=CASE, after="", tool="sta", before="", root=None):
    """Source the script in a fresh tool run of its own folder; (exit code, all output,
    the script's own lines)."""
    d = tmp_path / f"run{len(list(tmp_path.glob('run*')))}_{tool}"
    d.mkdir()
    lines = [before, f"set ugdc_vddl {{{lo:.2f} {hi:.2f}}}",
             f"set ugdc_netlist {{{netlist}}}", f"set ugdc_top {TOP}"]
    if root is not None:
        lines.append(f"set ugdc_root {{{root}}}")
    lines += [f"source {{{SCRIPT}}}", after, "puts UGDC_DONE", ""]
    (d / "run.tcl").write_text("\n".join(lines))
    # stdin closed, HOME the run folder (-no_init reads no start-up file either)
    env = dict(os.environ, HOME=str(d), FLOW_HOME=str(paths.flow_home()))
    r = subprocess.run([paths.tool(tool), "-no_init", "-no_splash", "-exit", "run.tcl"],
                       cwd=d, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                       env=env)
    out = r.stdout + r.stderr
    (d / "out.log").write_text(out)
    return r.returncode, out, [ln for ln in out.splitlines() if ln.startswith("ugdc: ")]


def read_lines(ours):
    """{corner: path} from the script's lines on success."""
    got = {}
    for ln in ours:
        m = re.fullmatch(r"ugdc: corner (\S+) \(the point (.*), (block VDDL .*)\) read (.+)", ln)
        assert m, ln
        got[m.group(1)] = Path(m.group(4))
    return got


def assert_refused(code, out, ours, bad):
    assert bad and code != 0
    assert sorted(ours) == sorted(bad)
    # stopped before any Liberty was read: OpenSTA never got to say "not found"
    tool = [ln for ln in out.splitlines() if not ln.startswith("ugdc: ")]
    assert not [ln for ln in tool if "not found" in ln] and "UGDC_DONE" not in out
    assert not [ln for ln in out.splitlines() if re.match(r"(\[)?(Error|ERROR)", ln)]


def assert_read(code, out, ours, chosen):
    assert code == 0 and "UGDC_DONE" in out.splitlines(), out[-2000:]
    got = read_lines(ours)
    assert {c: p.resolve() for c, p in got.items()} == \
        {c: p.resolve() for c, (_, _, p) in chosen.items()}
    for ln in ours:               # each line names the rule's side for its PVT
        c = ln.split()[2]
        assert f"(the point {chosen[c][0]}," in ln


def passing_lowest(pts, masters, openroad=False):
    """The lowest of the slow and typical points at which the block (lowest = highest
    VDDL) passes: the gate the control stands just below."""
    slow = sorted({v for pvt, vs in pts.items() if not pvt.startswith("ff")
                   for v, _, _ in vs})
    return next(v for v in slow if not expected(v, v, masters, pts, openroad)[1])


def test_case_netlist():
    """The hand-written case uses the three cells the brief names, and the spare cell
    only in comments (the scanner must drop those)."""
    assert used(CASE) == {"ugdc__lsclk_lh_4", "ugdc__ls_lh_1", "ugdc__isoand_1"}
    assert CASE.read_text().count("ugdc__nokit_1") == 2
    assert not any("ugdc__nokit_1" in cells(p) for vs in points().values() for _, _, p in vs)


def test_bug_report_control(tmp_path):
    """Block VDDL 0.9-1.2: the ss -40 C file at 0.90 has no low-to-high shifter; the run
    stops naming each, with the nearest point that has it, and exits non-zero."""
    pts = points()
    code, out, ours = run(tmp_path, 0.90, 1.20)
    assert ("ugdc: ugdc__ls_lh_1 is not in ugdc__ss_n40C_1v60_lv0v90.lib (corner "
            "ss_n40C_1v60, block VDDL 0.90-1.20 V); the nearest point that has it: "
            "ss_n40C_1v60_lv1v08") in ours
    assert ("ugdc: ugdc__lsclk_lh_4 is not in ugdc__ss_n40C_1v60_lv0v90.lib (corner "
            "ss_n40C_1v60, block VDDL 0.90-1.20 V); the nearest point that has it: "
            "ss_n40C_1v60_lv1v08") in ours
    assert_refused(code, out, ours, expected(0.90, 1.20, used(CASE), pts)[1])


DIGITS = 4        # report_checks -digits of the timing runs below


def order_problems(arrival):
    """{corner: data arrival} must have a fast (ff) corner and every slow (ss) corner's
    arrival strictly above every fast one's: the pairs that are not (empty: right)."""
    fast = [c for c in arrival if c.startswith("ff")]
    slow = [c for c in arrival if c.startswith("ss")]
    if not fast or not slow:
        return [f"no {'fast' if not fast else 'slow'} corner"]
    return [f"{s} {arrival[s]} not above {f} {arrival[f]}" for s in slow for f in fast
            if not arrival[s] > arrival[f]]


def test_corner_order_at_its_limit():
    """order_problems on planted arrivals: a slow corner one report step above the fast
    one passes; equal, or one step below, fails; no fast corner fails."""
    step = 10.0 ** -DIGITS
    ff, ss = [p for p in sorted(points()) if p.startswith("ff")][0], \
        [p for p in sorted(points()) if p.startswith("ss")]
    base = {ff: 0.5}
    assert order_problems(dict(base, **{s: round(0.5 + step, 6) for s in ss})) == []
    for late in (0.5, round(0.5 - step, 6)):
        got = order_problems(dict(base, **{ss[0]: late}, **{s: 1.0 for s in ss[1:]}))
        assert len(got) == 1 and got[0].startswith(ss[0]), got
    assert order_problems({s: 1.0 for s in ss}) == ["no fast corner"]


def test_working_range_links_and_times(tmp_path):
    """The lowest passing VDDL (derived) up to the fast PVT's next point: each corner
    reads the file the rule picks, the design links, and every corner times the data
    path through the shifter; the slow corners slower than the fast one."""
    pts, masters = points(), used(CASE)
    lo = passing_lowest(pts, masters)
    hi = min(v for pvt, vs in pts.items() if pvt.startswith("ff") for v, _, _ in vs if v >= lo)
    chosen, bad = expected(lo, hi, masters, pts)
    assert not bad
    after = "\n".join([
        "create_clock -name clk -period 10 [get_ports clk_l]",
        "set_input_delay 1 -clock clk [get_ports {d_l iso_sleep_b}]",
        "set_output_delay 1 -clock clk [get_ports q]",
        "foreach c [dict keys $ugdc_corners] {",
        f"  report_checks -corner $c -through [get_pins u_ls_d/X] -digits {DIGITS}",
        "}"])
    code, out, ours = run(tmp_path, lo, hi, after=after)
    assert_read(code, out, ours, chosen)
    # no warning at all: the hs file's repeated reads are expected and hushed
    assert not [ln for ln in out.splitlines() if ln.startswith(("Warning", "Error"))]
    reports = out.split("Startpoint:")[1:]
    assert len(reports) == len(chosen)
    for rep in reports:
        assert re.search(r"u_ls_d/X \(ugdc__ls_lh_1\)", rep) and "slack" in rep
    arrival = arrivals(out)
    assert sorted(arrival) == sorted(chosen)
    assert order_problems(arrival) == []


def arrivals(out):
    """{corner: data arrival} of the timing runs' reports, one per corner; a report
    without its corner or its arrival line, or a corner twice, is an error naming it."""
    got = {}
    for rep in out.split("Startpoint:")[1:]:
        corner = re.search(r"^Corner: (\S+)", rep, re.M)
        arr = re.search(r"^\s*(-?\d+\.\d+)\s+data arrival time", rep, re.M)
        if not corner or not arr or corner.group(1) in got:
            raise ValueError(f"a report without its corner or data arrival line, or a "
                             f"corner twice: {rep[:120]!r}")
        got[corner.group(1)] = float(arr.group(1))
    return got


def _timing_out(arrival):
    return "".join(f"Startpoint: d_l[0]\nCorner: {c}\n  {a:.4f}   data arrival time\n"
                   f"  9.0000   slack (MET)\n" for c, a in arrival.items())


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("Corner: ss", "Corner ss"),
    lambda t: t.replace("0.6000   data arrival time", "0.6000"),
    lambda t: t.replace("0.6000", "x.6000"),
    lambda t: t + t.split("Startpoint:")[1].join(["Startpoint:", ""])],
    ids=["no-corner", "no-arrival", "unread-arrival", "corner-twice"])
def test_a_report_without_a_corners_arrival_is_an_error(garble):
    """The corner order's reader on the runs' reports: read, the order holds; a report
    without its corner or arrival, one unread, or a corner twice: an error, never a
    corner left out of the order (which would then be judged on the others alone)."""
    ff, ss = (sorted(p for p in points() if p.startswith(k))[0] for k in ("ff", "ss"))
    good = _timing_out({ss: 0.6, ff: 0.4})
    assert order_problems(arrivals(good)) == []
    bad = garble(good)
    assert bad != good
    with pytest.raises(ValueError, match="without its corner or data arrival"):
        arrivals(bad)
    assert order_problems({}) == ["no fast corner"]


def test_full_set_gates(tmp_path):
    """Just past each gate the whole sign-off set refuses with exactly the rule's lines:
    the lowest VDDL just below the passing point (a point below that lacks the cells, or
    no point at all), the highest just above the top fast point (no point)."""
    pts, masters = points(), used(CASE)
    lo = passing_lowest(pts, masters)
    top = max(v for pvt, vs in pts.items() if pvt.startswith("ff") for v, _, _ in vs)
    for a, b in [(round(lo - 0.01, 2), top), (lo, round(top + 0.01, 2))]:
        bad = expected(a, b, masters, pts)[1]
        assert_refused(*run(tmp_path, a, b), bad)
    # the highest just above the top fast point: the no-point line alone
    assert len(expected(lo, round(top + 0.01, 2), masters, pts)[1]) == 1


@pytest.mark.parametrize("pvt", sorted(points()))
def test_each_pvt_gate(tmp_path, pvt):
    """Each PVT alone (a checkout whose lib/ holds only its files, read through
    ugdc_root): exactly at its gate the block passes and reads that point; 0.01 V past
    it the run refuses with the rule's lines. Slow and typical: the gate is the lowest
    point that has every cell the block uses; fast: the top point."""
    pts, masters = points(), used(CASE)
    root = tmp_path / "root"
    (root / "lib").mkdir(parents=True)
    for _, _, p in pts[pvt]:
        shutil.copy(p, root / "lib" / p.name)
    mine = points(root / "lib")
    if pvt.startswith("ff"):
        at = max(v for v, _, _ in mine[pvt])
        past = round(at + 0.01, 2)
    else:
        at = min(v for v, _, p in mine[pvt] if masters <= cells(p))
        past = round(at - 0.01, 2)
    chosen, bad = expected(at, at, masters, mine)
    assert not bad and chosen[pvt][1] == at
    assert_read(*run(tmp_path, at, at, root=root), chosen)
    bad = expected(past, past, masters, mine)[1]
    assert_refused(*run(tmp_path, past, past, root=root), bad)


def test_cell_no_file_has(tmp_path):
    """A copy of the case naming ugdc__nokit_1: one line per corner, no point has it."""
    pts = points()
    net = tmp_path / "nokit.v"
    net.write_text(CASE.read_text().replace("ugdc__isoand_1 ", "ugdc__nokit_1 "))
    masters = used(net)
    assert "ugdc__nokit_1" in masters
    lo = passing_lowest(pts, used(CASE))
    bad = expected(lo, lo, masters, pts)[1]
    assert len(bad) == len(pts) and all("ugdc__nokit_1" in b and "no point of" in b
                                        for b in bad)
    assert_refused(*run(tmp_path, lo, lo, netlist=net), bad)


def typed(text):
    """The PVT names and NvNN voltages a script's text types (the hs Liberty's default
    file name aside). A text that is not the whole script (cut short, or empty: nothing
    typed in it proves nothing) is an error."""
    if not re.search(r"^proc ugdc_sta::run \{", text, re.M) or \
            not re.search(r"^ugdc_sta::run\s*$", text, re.M):
        raise ValueError("not the whole sign-off script: no ugdc_sta::run, or not its call")
    text = text.replace("sky130_fd_sc_hs__tt_025C_1v80.lib", "")
    return [p for p in points() if p in text] + re.findall(r"\d+v\d\d", text)


def test_no_pvt_or_voltage_typed():
    """The script finds the sign-off set in lib/ alone: no PVT name or _lv voltage in its
    text."""
    assert typed(SCRIPT.read_text()) == []


def test_typed_pvt_or_voltage_is_caught():
    """The script with one PVT name, or one point's voltage, added is caught."""
    text = SCRIPT.read_text()
    pvt = sorted(points())[0]
    assert typed(text + f"\n# {pvt}\n")[:1] == [pvt]
    assert typed(text + "\n# lv1v20\n") == ["1v20"]


@pytest.mark.parametrize("cut", [lambda t: "", lambda t: t[:len(t) // 2],
                                 lambda t: t.replace("\nugdc_sta::run\n", "\n")],
                         ids=["empty", "half", "no-call"])
def test_a_script_cut_short_is_refused(cut):
    """The check on the script emptied, cut in half, or without its closing call: an
    error, never "nothing typed"."""
    text = SCRIPT.read_text()
    assert cut(text) != text
    with pytest.raises(ValueError, match="not the whole sign-off script"):
        typed(cut(text))


LEFS = "\n".join([
    "read_lef $::env(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef",
    "read_lef $::env(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef",
    f"foreach l [lsort [glob -directory {{{paths.CELLS}}} */ugdc__*.lef]] {{ read_lef $l }}"])


def test_openroad(tmp_path):
    """In OpenROAD: without LEF, one line; at the working range of sta, the cells the
    block does not use but some chosen file lacks are named (OpenROAD links every cell
    of every file at every corner); at the lowest VDDL where every chosen file has every
    cell, it links and times the shifter."""
    pts, masters = points(), used(CASE)
    lo = passing_lowest(pts, masters)
    code, out, ours = run(tmp_path, lo, lo, tool="openroad")
    assert code != 0 and len(ours) == 1 and "read the tech LEF" in ours[0]
    # a gap sta never sees: a chosen file without a cell the block does not use. The
    # committed files may have none at this VDDL; a copy of them with one unused cell
    # renamed away in one chosen file has one
    chosen = expected(lo, lo, masters, pts, openroad=True)[0]
    pvt0 = sorted(chosen)[0]
    gone = sorted(cells(chosen[pvt0][2]) - set(masters))[0]
    root = tmp_path / "planted"
    (root / "lib").mkdir(parents=True)
    for p in LIB.glob("ugdc__*.lib"):
        shutil.copy(p, root / "lib")
    f = root / "lib" / chosen[pvt0][2].name
    f.write_text(f.read_text().replace(f'cell ("{gone}")', 'cell ("ugdc__planted_gap")'))
    bad = expected(lo, lo, masters, points(root / "lib"), openroad=True)[1]
    assert any(f"{gone} is not in {f.name}" in b and "the block does not use it" in b
               for b in bad), bad
    assert_refused(*run(tmp_path, lo, lo, tool="openroad", before=LEFS, root=root), bad)
    lo = passing_lowest(pts, masters, openroad=True)
    chosen = expected(lo, lo, masters, pts, openroad=True)[0]
    after = "\n".join(["create_clock -name clk -period 10 [get_ports clk_l]",
                       "set_input_delay 1 -clock clk [get_ports d_l]",
                       f"report_checks -through [get_pins u_ls_d/X] -digits {DIGITS}"])
    code, out, ours = run(tmp_path, lo, lo, tool="openroad", before=LEFS, after=after)
    assert_read(code, out, ours, chosen)
    assert "u_ls_d/X (ugdc__ls_lh_1)" in out and "data arrival time" in out


def _cut_before_cells(path):
    text = path.read_text()
    path.write_text(text[:text.index('cell ("ugdc__')])


@pytest.mark.parametrize("case", ["empty-lib", "unread-name", "no-netlist", "cut-short",
                                  "openroad-no-lef"])
def test_garbled_sign_off_inputs_are_refused(tmp_path, case):
    """The sign-off script at the working range's lowest VDDL (where the committed files
    pass: test_working_range_links_and_times), on a copy of lib/ with its input taken
    away or garbled, each refused before any Liberty is read with exactly its lines:
    lib/ empty;
    a file whose name gives no PVT and VDDL; the netlist not there; a chosen file cut
    before its first cell (every used cell named, never "nothing to check"); OpenROAD
    without LEF."""
    pts, masters = points(), used(CASE)
    lo = passing_lowest(pts, masters)
    root = tmp_path / "root"
    (root / "lib").mkdir(parents=True)
    for p in LIB.glob("ugdc__*.lib"):
        shutil.copy(p, root / "lib")
    kw, want = {"root": root}, None
    if case == "empty-lib":
        for p in (root / "lib").iterdir():
            p.unlink()
        want = [f"ugdc: no Liberty point lib/ugdc__<pvt>_lv<V>v<VV>.lib under {root} "
                "(set ugdc_root to the checkout)"]
    elif case == "unread-name":
        odd = root / "lib" / "ugdc__tt_025C_1v80_lv1p20.lib"
        shutil.copy(LIB / "ugdc__tt_025C_1v80_lv1v20.lib", odd)
        want = [f"ugdc: cannot read a PVT and VDDL from the name {odd} (expected "
                "ugdc__<pvt>_lv<V>v<VV>.lib)"]
    elif case == "no-netlist":
        kw["netlist"] = tmp_path / "none.v"
        want = [f"ugdc: netlist (ugdc_netlist) not found: {tmp_path / 'none.v'}"]
    elif case == "cut-short":
        chosen = expected(lo, lo, masters, pts)[0]
        _cut_before_cells(root / "lib" / chosen[sorted(chosen)[0]][2].name)
        want = expected(lo, lo, masters, points(root / "lib"))[1]
        assert len(want) == len(masters), want
    else:
        kw["tool"] = "openroad"
    code, out, ours = run(tmp_path, lo, lo, **kw)
    if want is None:
        assert len(ours) == 1 and "OpenROAD links against LEF" in ours[0], ours
        want = ours
    assert_refused(code, out, ours, want)
