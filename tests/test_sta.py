"""OpenSTA reads the Liberty rendered from the sample results beside the kit's hs Liberty
without a word about ours and times a path through every arc; broken Liberty is refused."""
import json
import re
from pathlib import Path

import pytest

from ugdc import liberty, paths, spec, sta
from ugdc.cells import all_cells
from ugdc.errors import UgdcError

from sample import (SAMPLE, SAMPLE_CELLS, SAMPLE_ENABLED, ENABLED_CELLS,  # noqa: E402
                    enabled_specs, sample_specs)


@pytest.fixture(scope="module")
def text():
    return liberty.render(json.loads(SAMPLE.read_text()), sample_specs())


@pytest.fixture
def lib(tmp_path, text):
    p = tmp_path / "ugdc__tt_025C_1v80.lib"
    p.write_text(text)
    return p


def test_paths_through_every_cell(lib):
    got = sta.check([lib])
    cells = [c for c in SAMPLE_CELLS if spec.spec(c).pins]
    # every cell, every arc of its spec, each worst path inside sta.PATH_DELAY
    assert sta.path_problems(got, cells) == []
    log = (paths.BUILD / "sta" / "sta.log").read_text()
    assert str(lib) not in log          # not one warning about our file


def test_isolation_marks_read_without_a_word(tmp_path):
    """An enabled shifter marked as a level shifter and an isolation cell (power_down_function
    on VPWR only) and the clock-isolation cell with its clock pin marked: OpenSTA reads
    them beside the hs Liberty without a warning and times every arc."""
    text = liberty.render(json.loads(SAMPLE_ENABLED.read_text()), enabled_specs())
    assert "    is_isolation_cell : true;\n    cell_leakage" in text      # ls_lh_en_1's
    assert "clock_isolation_cell_clock_pin : true;" in text
    lib = tmp_path / "ugdc__tt_025C_1v80_lv1v20.lib"
    lib.write_text(text)
    got = sta.check([lib])
    assert sorted(got) == sorted(ENABLED_CELLS)
    for c, r in got.items():
        assert set(r["arcs"]) == {f"{rel}->{pin}" for rel, pin, _ in
                                  spec.spec_arcs(spec.spec(c))}
    log = (paths.BUILD / "sta" / "sta.log").read_text()
    assert str(lib) not in log and not [ln for ln in log.splitlines()
                                        if ln.startswith(("Warning", "Error"))]

def in_shifter(t, old, new):
    """Replace old by new once, inside ls_lh_1's cell group (other cells, e.g. the
    physical-only tap and filler, also have a VDDL pg_pin)."""
    at = t.index('cell ("ugdc__ls_lh_1")')
    assert old in t[at:]
    return t[:at] + t[at:].replace(old, new, 1)


@pytest.mark.parametrize("plant, message", [
    (lambda t: t.rstrip()[:-1], "group 'library' .* is not closed"),
    (lambda t: t.replace('related_power_pin : "VDDL"', 'related_power_pin : "VFOO"'),
     "related_power_pin VFOO is not a pg_pin"),
    (lambda t: in_shifter(t, 'pg_pin ("VDDL")', 'pg_pin ("VFOO")'),
     "related_(power|pg)_pin VDDL is not a pg_pin"),
    (lambda t: t.replace('cell_rise ("ugdc_delay_template")', 'cell_rise ("nope")'),
     "undeclared template nope"),
    (lambda t: t.replace('function : "A"', 'function : "B"'), "function names B"),
])
def test_broken_liberty_is_rejected(lib, text, plant, message):
    lib.write_text(plant(text))
    assert lib.read_text() != text
    with pytest.raises(UgdcError, match=message) as e:
        sta.check([lib])
    assert str(lib) in str(e.value) and "\n" not in str(e.value)


def test_sta_warning_about_our_file_is_rejected(lib, text, monkeypatch):
    # past our lint, OpenSTA's own warning must still stop the check
    monkeypatch.setattr(sta, "lint", lambda _: [])
    lib.write_text(in_shifter(text, 'pg_pin ("VDDL")', 'pg_pin ("VFOO")'))
    with pytest.raises(UgdcError, match=r"sta: Warning .*ugdc__tt_025C_1v80\.lib line \d+, "
                                        r"port VDDL not found"):
        sta.check([lib])
    lib.write_text(text.rstrip()[:-1])
    with pytest.raises(UgdcError, match=r"sta: Error: .*line \d+, syntax error"):
        sta.check([lib])


def test_no_path_is_rejected(lib, text):
    # an arc OpenSTA cannot time: the timing group gone, the cell is a dead end
    start = text.index("      timing () {")
    end = text.index("      internal_power () {", start)
    lib.write_text(text[:start] + text[end:])
    with pytest.raises(UgdcError, match="No paths found through ugdc__ls_lh_1 A -> X"):
        sta.check([lib])


def test_missing_file(tmp_path):
    with pytest.raises(UgdcError, match="Liberty file missing"):
        sta.check([tmp_path / "none.lib"])


def test_multi_corner_setup_at_slow_hold_at_fast():
    """The committed Liberty of three corners read as OpenSTA corners: every arc of every
    cell has a setup path at the slow corner and a hold path at the fast one, the slow
    max arrival above the fast min arrival."""
    from ugdc.char import conditions
    from ugdc.datasheet import liberty as lib_of
    sc = conditions.table()["sta_corners"]
    got = sta.check_corners({n: lib_of(n) for n in dict.fromkeys(sc.values())},
                            sc["setup"], sc["hold"])
    cells = [c for c in all_cells() if spec.spec(c).pins]
    assert sta.corner_problems(got, cells) == []


# ---- the bounds and the order on planted numbers (no OpenSTA run) ----------------------

# one step of the reports' last digit (report_checks -digits N in flow/sta_check.tcl and
# flow/sta_corners.tcl)
DIGITS = {int(d) for f in ("sta_check.tcl", "sta_corners.tcl")
          for d in re.findall(r"-digits (\d+)", (paths.FLOW / f).read_text())}
STEP = 10.0 ** -max(DIGITS)
PLANT = "ls_lh_1"


def _arcs(c=PLANT):
    return [f"{rel}->{pin}" for rel, pin, _ in spec.spec_arcs(spec.spec(c))]


def _paths(delay):
    return {PLANT: {"path_delay": delay, "arcs": {a: delay for a in _arcs()}}}


@pytest.mark.parametrize("delay", [sta.PATH_DELAY[0] + STEP, sta.PATH_DELAY[1] - STEP])
def test_path_bounds_just_inside(delay):
    """A worst path one step of the report inside either bound passes."""
    assert sta.path_problems(_paths(round(delay, 6)), [PLANT]) == []


@pytest.mark.parametrize("delay", [sta.PATH_DELAY[0], sta.PATH_DELAY[0] - STEP,
                                   sta.PATH_DELAY[1], sta.PATH_DELAY[1] + STEP])
def test_path_bounds_just_past(delay):
    """On either bound (they are strict) or one step past it: caught."""
    got = sta.path_problems(_paths(round(delay, 6)), [PLANT])
    assert len(got) == 1 and "want inside" in got[0], got


# two cells, three arcs: ls_lh_1's one and a two-arc isolation cell's
PAIR = [PLANT, "isoand_1"]
PAIR_ARCS = [(c, a) for c in PAIR for a in _arcs(c)]


def _paths_of(delays: dict) -> dict:
    """check()'s result for PAIR with {(cell, arc): delay}; the worst path its slowest arc."""
    got = {c: {"arcs": {a: d for (cc, a), d in delays.items() if cc == c}} for c in PAIR}
    for r in got.values():
        r["path_delay"] = max(r["arcs"].values())
    return got


@pytest.mark.parametrize("past, inside", [
    (sta.PATH_DELAY[0], sta.PATH_DELAY[0] + STEP),
    (sta.PATH_DELAY[0] - STEP, sta.PATH_DELAY[0] + STEP),
    (sta.PATH_DELAY[1], sta.PATH_DELAY[1] - STEP),
    (sta.PATH_DELAY[1] + STEP, sta.PATH_DELAY[1] - STEP)],
    ids=["low-at", "low-past", "high-at", "high-past"])
def test_path_bounds_one_arc_past_the_rest_inside(past, inside):
    """Every arc of two cells one report step inside a bound, then each arc alone on it
    or one step past it: exactly that arc is named, whichever it is (a bound held on
    the worst path alone would miss a fast arc below the lower one)."""
    everything = {k: round(inside, 6) for k in PAIR_ARCS}
    assert sta.path_problems(_paths_of(everything), PAIR) == []
    for cell, arc in PAIR_ARCS:
        got = sta.path_problems(_paths_of({**everything, (cell, arc): round(past, 6)}),
                                PAIR)
        assert len(got) == 1 and got[0].startswith(f"{cell} {arc}: path "), (cell, arc, got)


def test_worst_path_other_than_the_slowest_arc_is_caught():
    mid = round(sum(sta.PATH_DELAY) / 2, 6)
    got = _paths_of({k: mid for k in PAIR_ARCS})
    got[PLANT]["path_delay"] = round(mid + STEP, 6)
    errs = sta.path_problems(got, PAIR)
    assert len(errs) == 1 and "is not its slowest arc's" in errs[0], errs


def test_path_arcs_and_cells_just_past():
    """One arc without a path, one arc too many, a cell missing, a cell not asked for:
    each caught alone."""
    mid = sum(sta.PATH_DELAY) / 2
    good = _paths(mid)
    assert sta.path_problems(good, [PLANT]) == []
    fewer = _paths(mid)
    fewer[PLANT]["arcs"].pop(_arcs()[0])
    more = _paths(mid)
    more[PLANT]["arcs"]["Z->X"] = mid
    extra = dict(_paths(mid), ls_hl_1={"path_delay": mid, "arcs": {a: mid for a in _arcs("ls_hl_1")}})
    for got, cells, what in ((fewer, [PLANT], "arcs"), (more, [PLANT], "arcs"),
                             (good, [PLANT, "ls_hl_1"], "no result"),
                             (extra, [PLANT], "not asked for")):
        errs = sta.path_problems(got, cells)
        assert len(errs) == 1 and what in errs[0], (what, errs)


def _corners(slow, fast):
    return {PLANT: {a: (slow, fast) for a in _arcs()}}


@pytest.mark.parametrize("slow, fast", [(2 * STEP, STEP), (1.0 + STEP, 1.0)])
def test_corner_order_just_inside(slow, fast):
    """Slow one step above fast, fast one step above 0: passes."""
    assert sta.corner_problems(_corners(round(slow, 6), round(fast, 6)), [PLANT]) == []


@pytest.mark.parametrize("slow, fast", [(1.0, 1.0), (1.0 - STEP, 1.0), (STEP, 0.0),
                                        (STEP, -STEP)])
def test_corner_order_just_past(slow, fast):
    """Slow equal to fast or one step below it, fast at 0 or one step below: each arc
    caught."""
    got = sta.corner_problems(_corners(round(slow, 6), round(fast, 6)), [PLANT])
    assert len(got) == len(_arcs()) and all("want slow > fast > 0" in e for e in got), got


def _corners_of(pairs: dict) -> dict:
    """check_corners()'s result for PAIR with {(cell, arc): (slow, fast)}."""
    return {c: {a: v for (cc, a), v in pairs.items() if cc == c} for c in PAIR}


@pytest.mark.parametrize("term, slow, fast", [
    ("slow > fast", 1.0, 1.0), ("slow > fast", round(1.0 - STEP, 6), 1.0),
    ("fast > 0", STEP, 0.0), ("fast > 0", STEP, -STEP)],
    ids=["slow-equal-fast", "slow-below-fast", "fast-at-zero", "fast-below-zero"])
def test_corner_order_one_arc_past_the_rest_inside(term, slow, fast):
    """Every arc of two cells one report step inside both terms (slow one step above
    fast, fast one step above 0), then each arc alone just past one term: exactly that
    arc is named."""
    inside = {k: (round(2 * STEP, 6), round(STEP, 6)) for k in PAIR_ARCS}
    assert sta.corner_problems(_corners_of(inside), PAIR) == []
    for cell, arc in PAIR_ARCS:
        got = sta.corner_problems(_corners_of({**inside, (cell, arc): (slow, fast)}),
                                  PAIR)
        assert len(got) == 1 and got[0].startswith(f"{cell} {arc}: slow {slow} ns, "
                                                   f"fast {fast} ns"), (term, cell, arc, got)


def test_corner_arcs_and_cells_just_past():
    good = _corners(1.0 + STEP, 1.0)
    assert sta.corner_problems(good, [PLANT]) == []
    fewer = _corners(1.0 + STEP, 1.0)
    fewer[PLANT].pop(_arcs()[0])
    for got, cells, what in ((fewer, [PLANT], "arcs"), (good, [PLANT, "ls_hl_1"], "no result"),
                             (good, [], "not asked for")):
        errs = sta.corner_problems(got, cells)
        assert len(errs) == 1 and what in errs[0], (what, errs)


# ---- a run's output cut short or garbled (no OpenSTA run) ----------------------------

def _report(arrival):
    return ["Startpoint: x", f"             {arrival}   data arrival time", "slack (MET)"]


ARCS = [(PLANT, "A", "X"), ("isoand_1", "A", "X")]
GOOD = ([f"UGDC_ARC u_{PLANT} A X"] + _report("0.3478") + ["UGDC_ARC u_isoand_1 A X"]
        + _report("0.3000") + ["UGDC_DONE"])


@pytest.mark.parametrize("garble, message", [
    (lambda ls: ls[:-1], "cut short"),
    (lambda ls: [l for l in ls if not l.startswith("UGDC_ARC u_isoand_1")], "no report for"),
    (lambda ls: [l for l in ls if "data arrival time" not in l or "0.3000" not in l],
     "no data arrival time for ugdc__isoand_1 A -> X"),
    (lambda ls: [l.replace("0.3000", "x.3000") for l in ls], "no data arrival time"),
    (lambda ls: ls[:1] + ["No paths found."] + ls[1:], "No paths found through ugdc__ls_lh_1")],
    ids=["no-done", "no-arc-line", "no-arrival", "unread-arrival", "no-path"])
def test_a_report_cut_short_is_an_error(garble, message):
    """check()'s reader on its run's output: as written, both arcs' arrivals; cut
    before UGDC_DONE, an arc's line or arrival gone or unread, or no path: an error."""
    got = sta._delays(GOOD, ARCS)
    assert got[PLANT]["arcs"] == {"A->X": 0.3478} and got["isoand_1"]["path_delay"] == 0.3
    with pytest.raises(UgdcError, match=message):
        sta._delays(garble(list(GOOD)), ARCS)


CORNER_GOOD = ([f"UGDC_ARC u_{PLANT} A X"] + _report("0.5000") + ["UGDC_HOLD"]
               + _report("0.2000") + ["UGDC_DONE"])


@pytest.mark.parametrize("garble, message", [
    (lambda ls: [l for l in ls if l != "UGDC_HOLD"], "0 UGDC_HOLD lines"),
    (lambda ls: ls[:-3] + ls[-2:], "no data arrival time for ugdc__ls_lh_1 A -> X \\(hold"),
    (lambda ls: ls[:-1], "cut short")],
    ids=["no-hold-mark", "no-hold-arrival", "no-done"])
def test_a_corners_report_cut_short_is_an_error(garble, message):
    """check_corners()'s reader: as written, (setup, hold) per arc; without the hold
    mark, the hold arrival or UGDC_DONE: an error."""
    arcs = ARCS[:1]
    assert sta._corner_delays(CORNER_GOOD, arcs, "ss", "ff") == {PLANT: {"A->X": (0.5, 0.2)}}
    with pytest.raises(UgdcError, match=message):
        sta._corner_delays(garble(list(CORNER_GOOD)), arcs, "ss", "ff")


def test_corners_without_the_setup_or_hold_corner_are_refused(tmp_path):
    """No corner at all, or a setup corner not among those given: refused before sta."""
    for libs in ({}, {"ff": tmp_path / "x.lib"}):
        with pytest.raises(UgdcError, match="must be among the corners given"):
            sta.check_corners(libs, "ss", "ff")
