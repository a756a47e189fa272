"""The independent bench (tests/indep/): every Liberty entry type of every cell at three
points, measured by decks, stimulus and measurement of its own (nothing from ugdc.char's
deck, engine, metrics, stimulus or waves, nor ugdc's Liberty readers), to the
definitions of char/corners.yaml (settled starts and windows, two histories), compared
with the committed Liberty; reports/figures.json against the Liberty numbers the bench
checks and against the bench at a VDDL plot point; the same bench on the kit's hs buf_1
and clkbuf_2 against the foundry's hs Liberty (calibration); and planted faults that
the comparisons must catch.

Everything is measured once per session (one pool of ngspice runs); nothing is reused
from an earlier session."""
import copy
import json
import re

import numpy as np
import pytest

from indep import bench as B
from indep import calibration
from indep import binlib
from indep import check as C
from indep import faults as F
from indep import measure as M
from ugdc.cells import all_cells
from ugdc.char import conditions, points
from ugdc.char.models import trimmed_lib
from ugdc.paths import REPO
from ugdc.spec import spec

# the typical point, the setup point and the hold point of the STA test
POINTS = ("tt", "ss", "ff_n40C_1v95_lv1v32")
HS = ("hs_buf_1", "hs_clkbuf_2")
# the calibration against the foundry's hs Liberty: tests/indep/calibration.py
FAULTY = "ls_lh_en_1"       # two arcs, both rails, unbalanced edges, a slow internal node
BALANCED = "lsclk_lh_2"


def _pairs():
    """Every cell with pins at every point whose VDDL it is stated to work at (a
    Liberty file leaves out a cell whose VDDL_MIN is above its VDDL)."""
    out = []
    for p in POINTS:
        for c in all_cells():
            s = spec(c)
            low = points.cell_min(c, conditions.corner(p).pvt)
            if s.inputs and (low is None or low <= conditions.corner(p).vddl):
                out.append((c, p))
    return out


def _vddl_jobs():
    """The figures' VDDL plot point checked, per quoted point: every cell with a plot
    (a signal pin on VDDL)."""
    v = C.vddl_plot_point()
    return [(c, f"{q}@{v:.1f}") for q in conditions.quoted() for c in all_cells()
            if spec(c).inputs and "VDDL" in spec(c).domain.values()]


def _text(point):
    return (REPO / "lib" / f"ugdc__{conditions.corner(point).lib}.lib").read_text()


@pytest.fixture(scope="session")
def measured():
    jobs = _pairs() + _vddl_jobs() + [(n, "tt", B.foundry_points(n)) for n in HS]
    return B.measure_all(jobs)


# (the fixture name "cell" is taken: tests/conftest.py parametrizes it over every cell)
@pytest.mark.parametrize("target,point", _pairs())
def test_committed_liberty_agrees(measured, target, point):
    bad = B.compare(_text(point), target, point, measured[(target, point)])
    assert not bad, f"{len(bad)} disagreement(s):\n" + "\n".join(bad)


def _figures():
    return json.loads((REPO / "reports" / "figures.json").read_text())


def test_figures_agree(measured):
    """Every figure of our cells at the quoted points is a Liberty number the bench
    checks, or derived from such numbers exactly; the VDDL plot at its checked point
    agrees with the bench (5 % delay, 10 % energy). (min_vddl_V, the minimum-VDDL
    sweep's, and area_ref_um2, the kit cell's area, are not the bench's:
    check.FIGURES_NOT_MEASURED.)"""
    texts = {q: _text(q) for q in conditions.quoted()}
    bad = C.compare_figures(_figures(), texts, measured)
    assert not bad, f"{len(bad)} disagreement(s):\n" + "\n".join(bad)


def test_calibration_against_the_foundry(measured):
    """The bench on hs buf_1 and clkbuf_2 against the foundry's tables: every entry within
    the calibration's tolerance except those reports/calibration.md lists (each a row of
    the unmet list, with its reason), and each listed one still outside it by about as
    much (a new miss, or a listed entry now met, fails)."""
    fresh = calibration.misses(measured)
    assert calibration.stale(fresh, calibration.read()) == []


_HS_TEXT = []


def _hs_name(name):
    return "sky130_fd_sc_hs__" + name[3:]


def _hs_cells_text():
    """The foundry's Liberty header and the two calibrated cells' groups alone (the
    whole file is large; the calibration reads nothing else)."""
    if not _HS_TEXT:
        text = B.hs_text()
        spans = [F._groups(text, (0, len(text)), "cell", _hs_name(n))[0]
                 for n in calibration.HS]
        first = re.search(r"\n\s*cell\s*\(", text).start()
        _HS_TEXT.append(text[:first] + "".join("\n" + text[a:b] for a, b in spans) + "\n}\n")
    return _HS_TEXT[0]


def _foundry_planted(measured, k):
    """(entry, the foundry's text with hs_buf_1's cell_rise at its middle point set k x
    CALIBRATION_TOL from the bench's)."""
    name = "hs_buf_1"
    m = measured[(name, "tt")]
    key = next(x for x in m["timing"] if x[2] == "rise" and
               (x[3], x[4]) == B.foundry_points(name)[1][:2])
    o, p, _, slew, load = key
    ours = m["timing"][key]["settled"]["delay"]
    text = _hs_cells_text()
    # the table's span and index found by the foundry's cell name (bench.dut, which the
    # faults' helpers call, reads the whole foundry file each time)
    cell = F._groups(text, (0, len(text)), "cell", _hs_name(name))[0]
    g = next(g for g in F._groups(text, F._groups(text, cell, "pin", o)[0], "timing")
             if F._has(text, g, "related_pin", p))
    tab = C.libtables.CellView(text, _hs_name(name)).tables[(o, p, "cell_rise")]
    want = ours * (1 + k * calibration.CALIBRATION_TOL)
    text = F._edit_values(text, F._groups(text, g, "cell_rise")[0], lambda i, j, v: want if (
        F._near(tab.index_1[i], slew) and F._near(tab.index_2[j], load)) else v)
    return f"{name} tt cell_rise {o}<-{p} at slew {slew} ns, load {load} pF", text


@pytest.mark.parametrize("sign", (1, -1), ids=("plus", "minus"))
def test_calibration_just_inside_its_tolerance_is_not_a_miss(measured, sign):
    entry, text = _foundry_planted(measured, sign * INSIDE)
    got = calibration.misses(measured, text)
    assert entry not in got and calibration.stale(got, calibration.read()) == []


@pytest.mark.parametrize("sign", (1, -1), ids=("plus", "minus"))
def test_calibration_just_past_its_tolerance_is_a_new_miss(measured, sign):
    entry, text = _foundry_planted(measured, sign * PAST)
    got = calibration.misses(measured, text)
    assert calibration.stale(got, calibration.read()) == [f"{entry}: not listed"]


def _listed_moved(k):
    """The committed list with one deviation moved k x DEV_PP points, as a fresh run."""
    listed = calibration.read()
    e = sorted(listed)[0]
    fresh = {x: ("", "", d) for x, d in listed.items()}
    fresh[e] = ("", "", f"{float(listed[e].rstrip('%')) + k * calibration.DEV_PP:+.2f}%")
    return fresh, listed


@pytest.mark.parametrize("garble, word", [
    (lambda t: t.replace(" | +17.5% |", " |"), "unreadable row"),
    (lambda t: t.replace(" | +17.5% |", " | +17.5% | x |"), "unreadable row"),
    (lambda t: t.replace("+17.5%", "17.5 percent"), "unreadable row"),
    (lambda t: t.replace(calibration.HEADER, "| entry | deviation |"), "no table headed"),
    (lambda t: "", "no table headed")],
    ids=["narrow", "wide", "deviation", "header", "empty"])
def test_a_garbled_calibration_report_is_an_error(tmp_path, garble, word):
    """The list of calibration misses read back: a row of the wrong width or whose
    deviation does not read, and a report without its table, are errors (never a row
    dropped, never an empty list); so is no report at all."""
    text = calibration.REPORT.read_text()
    assert "+17.5%" in text and calibration.read()
    bad = tmp_path / "calibration.md"
    bad.write_text(garble(text))
    with pytest.raises(ValueError, match=word):
        calibration.read(bad)
    with pytest.raises(ValueError, match="calibration.md missing"):
        calibration.read(tmp_path / "none" / "calibration.md")


def test_a_listed_deviation_moved_just_inside_passes():
    for s in (1, -1):
        assert calibration.stale(*_listed_moved(s * INSIDE)) == []


def test_a_listed_deviation_moved_just_past_fails():
    for s in (1, -1):
        assert len(calibration.stale(*_listed_moved(s * PAST))) == 1
    fresh, listed = _listed_moved(0)
    assert calibration.stale({}, listed) and calibration.stale({**fresh, "x": fresh[
        next(iter(fresh))]}, listed) == ["x: not listed"]


def test_state_nodes():
    """The state nodes of the latch shifter with an enable: the latch's two sides and
    the inverted enable, not a port's resistor subnode nor an unnamed net."""
    d = B.dut(FAULTY)
    assert d.nodes == ("OUT", "OUTB", "SB")
    assert "NS" in d.inner and not any(n.startswith(("VDDL.", "A.")) for n in d.inner)


def test_bin_trimmed_models_agree():
    """One deck with the library trimmed to the deck's bins and with the whole trimmed
    library: identical operating point and edge."""
    d, c = B.dut("ls_hl_1"), B.corner("ff_n40C_1v95_lv1v32")
    cases = B.main_cases(d, B.default_points("ff_n40C_1v95_lv1v32")[:1])
    text, opv, trv, _ = B.deck(d, c, cases, (5.0, 0.1), True)
    whole = text.replace(str(binlib.binned_lib([d.netlist])), str(trimmed_lib()))
    assert whole != text
    a = B.run(B.WORK / "bins" / "binned", text, opv, trv)
    b = B.run(B.WORK / "bins" / "whole", whole, opv, trv)
    assert a[0] == b[0]
    assert all(np.array_equal(a[1][1][n], b[1][1][n]) for n in trv)


# two runs of one job (the bench's time-step control against a tighter one) agree within
# this (relative), or the comparison's near-zero floor
STEP_REL = 0.02


def _close(a, b, what, rel=STEP_REL, floor=0.0):
    assert C._numbers(a, b), (what, "not a number", a, b)
    assert abs(a - b) <= max(rel * abs(b), floor), (what, a, b)


def _agree(a, b, j, rel=STEP_REL):
    """Two measurements of one job: timing, energies (within rel or the comparison's
    near-zero floor), pin capacitances, input-pin energies; an entry one of them lacks
    fails (never compared on what the two share)."""
    for part in ("timing", "energy", "cap", "pinpower"):
        odd = sorted(set(a[part]) ^ set(b[part]), key=str)
        assert not odd, (j, part, "entries of one run missing from the other", odd[:3])
    for k, e in a["timing"].items():
        for q in ("delay", "transition", "t90"):
            _close(e["settled"][q], b["timing"][k]["settled"][q], (j, k, q), rel)
    for k, e in a["energy"].items():
        big = max(abs(x) for x in b["energy"][k].values())
        for r, x in e.items():
            _close(x, b["energy"][k][r], (j, k, r), rel, C.ENERGY_FLOOR * big)
    for p, edges in a["cap"].items():
        for e, x in C.pin_caps(edges).items():
            _close(x, C.pin_caps(b["cap"][p])[e], (j, p, e), rel)
    for key, pp in a["pinpower"].items():
        floor = C.pin_power_floor(b["pinpower"][key])
        for e in pp:
            for s in pp[e]:
                for r, x in pp[e][s].items():
                    _close(x, b["pinpower"][key][e][s][r], (j, key, e, s, r), rel, floor)


def test_time_step(measured):
    """The main run's time-step control (truncation error, a largest step of JOIN_NS /
    50) against ten times tighter truncation error and a largest step of 2 ns, on a
    cell whose VPWR flows cancel and on an isolation cell with both inputs' own power
    (some of its windows go on in the long run): delays, transitions, t90,
    capacitances, arc and input-pin energies within 2 % (energies: or the comparison's
    near-zero floor)."""
    jobs = [("ls_hl_1", "ff_n40C_1v95_lv1v32"), ("isoandb_1", "tt")]
    ref = B.measure_all(jobs, job_root=B.WORK / "timestep",
                        sim={"options": "method=gear reltol=1e-5 trtol=0.1 klu",
                             "max_step_ns": 2.0})
    for j in jobs:
        _agree(measured[j], ref[j], j)


def test_long_window(measured):
    """The long run (edges not settled by JOIN_NS, continued from their state there)
    against one with a ten times smaller largest step, on the low-to-high shifter at
    ss -40 C: every window the same, energies, capacitances and input-pin energies
    within 2 % (or the near-zero floor)."""
    j = ("ls_lh_1", "ss")
    ref = B.measure_all([j], job_root=B.WORK / "longwindow",
                        sim={"long_max_step_ns": B.LONG_MAX_STEP_NS / 10})[j]
    assert max(measured[j]["window"].values()) > B.JOIN_NS        # a long run was tested
    assert measured[j]["window"] == ref["window"]
    _agree(measured[j], ref, j)


def _one_changed(m, k):
    """A copy of a measurement with one delay, one energy and one capacitance each k x
    STEP_REL off (a list: one copy per number)."""
    out = []
    key = next(iter(m["timing"]))
    for where in ("timing", "energy", "cap"):
        c = copy.deepcopy(m)
        if where == "timing":
            c["timing"][key]["settled"]["delay"] *= 1 + k * STEP_REL
        elif where == "energy":
            e = c["energy"][key]
            r = max(e, key=lambda r: abs(e[r]))
            e[r] *= 1 + k * STEP_REL
        else:
            p = next(iter(c["cap"]))
            edges = c["cap"][p]
            e = next(iter(edges))
            pt = min(edges[e], key=lambda sl: (sl[1], sl[0]))
            edges[e][pt] *= 1 + k * STEP_REL
        out.append((where, c))
    return out


@pytest.mark.parametrize("sign", (1, -1), ids=("plus", "minus"))
def test_time_step_agreement_just_inside_passes(measured, sign):
    m = measured[(FAULTY, "tt")]
    for where, c in _one_changed(m, sign * INSIDE):
        _agree(c, m, where)


@pytest.mark.parametrize("sign", (1, -1), ids=("plus", "minus"))
def test_time_step_agreement_just_past_fails(measured, sign):
    m = measured[(FAULTY, "tt")]
    for where, c in _one_changed(m, sign * PAST):
        with pytest.raises(AssertionError):
            _agree(c, m, where)


def _one_job(delay=1e-10):
    """A small synthetic measurement of one arc edge, one input's capacitance."""
    k = ("X", "A", "rise", 0.04, 0.008)
    return {"timing": {k: {"settled": {"delay": delay, "transition": 5e-11, "t90": 2e-10}}},
            "energy": {k: {"VPWR": 3e-14, "VDDL": 2e-16}},
            "cap": {"A": {"rise": {(0.04, 0.008): 2e-3}, "fall": {(0.04, 0.008): 2e-3}}},
            "pinpower": {}}


def test_time_step_agreement_with_an_entry_missing_or_unread_fails():
    """The tighter run's measurement lacking an entry the main run has (or the other way
    round), or holding one that did not read, fails: never a comparison of what the two
    happen to share."""
    a = _one_job()
    _agree(a, _one_job(), "synthetic")
    for part in ("timing", "energy", "cap"):
        b = _one_job()
        b[part].clear()
        for x, y in ((a, b), (b, a)):
            with pytest.raises(AssertionError, match="missing from the other"):
                _agree(x, y, "synthetic")
    with pytest.raises(AssertionError, match="not a number"):
        _agree(a, _one_job(delay=None), "synthetic")


@pytest.mark.parametrize("last", (1000.0, 1.0e4))
def test_an_edge_not_settled_is_a_named_error(monkeypatch, last):
    """The low-to-high shifter at ss -40 C with the probes cut to `last` ns (in the main
    run alone, and with one probe for the long run): its A edges settle later, a
    named error (cell, point, edge)."""
    st = dict(conditions.table()["settle"])
    st["probes_ns"] = [p for p in st["probes_ns"] if p <= last]
    monkeypatch.setattr(B, "settle", lambda: st)
    s, l = conditions.table()["slews"][0], conditions.table()["loads"][0]
    with pytest.raises(M.NotSettled, match=r"ls_lh_1 ss: arc edge A (rise|fall) .*not settled"):
        B.measure_all([("ls_lh_1", "ss", [(s, l, (0, 0))], ())],
                      job_root=B.WORK / "unsettled")


# ---- planted faults: each must fail the comparison, the near-misses must pass ----------

@pytest.fixture(scope="session")
def clean(measured):
    """{(cell, point): Liberty text whose entries for that cell are the bench's own}."""
    out = {}
    for c in (FAULTY, BALANCED):
        for p in POINTS:
            out[(c, p)] = F.with_measured(_text(p), c, p, measured[(c, p)])
    return out


def test_clean_baselines_agree(measured, clean):
    for (c, p), text in clean.items():
        assert B.compare(text, c, p, measured[(c, p)]) == [], (c, p)


def _mid():
    t = conditions.table()
    return t["slews"][2], t["loads"][2]


def _x2(pin, kind, rail=None):
    """A factor 2 on one whole table of FAULTY's arc pin -> X."""
    return lambda t: F.scale_table(t, FAULTY, "X", pin, kind, 2, rail)


def _x2_pin(pin, rail, when, kind):
    """A factor 2 on one whole table of FAULTY's input-pin power."""
    return lambda t: F.scale_pin_power(t, FAULTY, pin, rail, when, kind, 2)


# (name, cell, edit of the clean tt text, a word the failure must name)
FAULTS = [
    ("x2 cell_rise", FAULTY, _x2("A", "cell_rise"), "cell_rise"),
    ("x2 cell_fall", FAULTY, _x2("A", "cell_fall"), "cell_fall"),
    ("x2 rise_transition", FAULTY, _x2("SLEEP", "rise_transition"), "rise_transition"),
    ("x2 fall_transition", FAULTY, _x2("A", "fall_transition"), "fall_transition"),
    ("x2 rise_power VPWR", FAULTY, _x2("A", "rise_power", "VPWR"), "rise_power (VPWR)"),
    # the small rails: a factor 2 must not hide under the near-zero floor
    ("x2 fall_power VDDL", FAULTY, _x2("A", "fall_power", "VDDL"), "fall_power (VDDL)"),
    ("x2 rise_power VDDL of SLEEP", FAULTY, _x2("SLEEP", "rise_power", "VDDL"),
     "rise_power (VDDL)"),
    # the inputs' own power: each rail of A, and SLEEP's
    ("x2 input A rise_power VDDL", FAULTY, _x2_pin("A", "VDDL", "SLEEP", "rise_power"),
     "A rise_power (VDDL)"),
    ("x2 input A fall_power VPWR", FAULTY, _x2_pin("A", "VPWR", "SLEEP", "fall_power"),
     "A fall_power (VPWR)"),
    ("x2 input SLEEP rise_power VPWR", FAULTY,
     _x2_pin("SLEEP", "VPWR", "!A", "rise_power"), "SLEEP rise_power (VPWR)"),
    ("x2 rise_capacitance", FAULTY,
     lambda t: F.scale_attr(t, FAULTY, "rise_capacitance", 2, pin="A"), "rise_capacitance"),
    ("x2 fall_capacitance", FAULTY,
     lambda t: F.scale_attr(t, FAULTY, "fall_capacitance", 2, pin="SLEEP"), "fall_capacitance"),
    ("x2 leakage, every state", FAULTY, lambda t: _every_leakage(t, FAULTY, 2), "leakage_power"),
    ("x2 leakage, the smallest state", FAULTY,
     lambda t: F.scale_attr(t, FAULTY, "value", 2, when="A&!SLEEP"), "leakage_power"),
    ("x2 max_capacitance", FAULTY,
     lambda t: F.scale_attr(t, FAULTY, "max_capacitance", 2, pin="X"), "max_capacitance"),
    ("timing_sense flipped", FAULTY, lambda t: F.flip_sense(t, FAULTY, "X", "SLEEP"),
     "timing_sense"),
] + [
    (f"rise/fall swapped: {what} of {c}", c, fn, word)
    for c in (BALANCED, FAULTY)
    for what, fn, word in (
        ("delay and transition tables",
         lambda t, c=c: F.swap_tables(F.swap_tables(t, c, "X", "A", "cell_rise", "cell_fall"),
                                      c, "X", "A", "rise_transition", "fall_transition"),
         "cell_"),
        ("internal power tables",
         lambda t, c=c: F.swap_tables(t, c, "X", "A", "rise_power", "fall_power", "VPWR"),
         "_power"),
        ("pin capacitances",
         lambda t, c=c: _swap_caps(t, c, "A"), "_capacitance"))
]


def _every_leakage(t, cell, k):
    for w in ("!A&!SLEEP", "A&!SLEEP", "A&SLEEP", "!A&SLEEP"):
        t = F.scale_attr(t, cell, "value", k, when=w)
    return F.scale_attr(t, cell, "cell_leakage_power", k)


def _swap_caps(t, cell, pin):
    from indep.libtables import CellView
    cv = CellView(t, B.dut(cell).libname)
    r, f = cv.num(pin, "rise_capacitance"), cv.num(pin, "fall_capacitance")
    return F.set_attr(F.set_attr(t, cell, "rise_capacitance", f, pin=pin),
                      cell, "fall_capacitance", r, pin=pin)


@pytest.mark.parametrize("name,target,edit,word", FAULTS, ids=[f[0] for f in FAULTS])
def test_planted_fault_is_caught(measured, clean, name, target, edit, word):
    bad = B.compare(edit(clean[(target, "tt")]), target, "tt", measured[(target, "tt")])
    assert any(word in line for line in bad), bad


def test_max_capacitance_from_the_faster_edge_is_caught(measured, clean):
    m = measured[(FAULTY, "tt")]
    fast = B.max_cap_estimate(m, "X", faster=True)
    assert fast > 1.1 * B.max_cap_estimate(m, "X")        # the fault is a real change
    text = F.set_attr(clean[(FAULTY, "tt")], FAULTY, "max_capacitance", fast, pin="X")
    assert any("max_capacitance" in l for l in B.compare(text, FAULTY, "tt", m))


@pytest.mark.parametrize("target", (FAULTY, BALANCED))
def test_ss_and_ff_files_swapped_are_caught(measured, clean, target):
    ss, ff = "ss", "ff_n40C_1v95_lv1v32"
    assert B.compare(clean[(target, ff)], target, ss, measured[(target, ss)])
    assert B.compare(clean[(target, ss)], target, ff, measured[(target, ff)])
    # the history rule the wrong way round: the smaller history in the slow file, the
    # larger in the fast one
    wrong_ss = F.with_measured(_text(ss), target, ss, measured[(target, ss)], rule="min")
    wrong_ff = F.with_measured(_text(ff), target, ff, measured[(target, ff)], rule="max")
    assert any("cell_fall" in l for l in B.compare(wrong_ss, target, ss, measured[(target, ss)]))
    assert any("cell_fall" in l for l in B.compare(wrong_ff, target, ff, measured[(target, ff)]))


# each tolerance (check.TOL): a planted number PAST x the tolerance from the measured one,
# on either side, fails; INSIDE x passes (one entry at the table's middle point, or one
# attribute)
PAST, INSIDE = 1.1, 0.9


def _max_cap_at(t, k, m):
    """max_capacitance of FAULTY's X set where its slowest transition (at the largest
    slew, on the measured curves m) is k x the Liberty's max_transition."""
    curves = B.maxcap_curves(m)["X"].values()
    limit = C.libtables.CellView(t, m["libname"]).max_transition("X")
    load = min(B.crossing_load(cu, k * limit) for cu in curves)
    return F.set_attr(t, FAULTY, "max_capacitance", load, pin="X")


EDGES = [
    ("delay", "delay",
     lambda t, k, m: F.scale_table(t, FAULTY, "X", "A", "cell_fall", k, at=_mid())),
    ("delay of the second arc", "delay",
     lambda t, k, m: F.scale_table(t, FAULTY, "X", "SLEEP", "cell_rise", k, at=_mid())),
    ("transition", "transition",
     lambda t, k, m: F.scale_table(t, FAULTY, "X", "A", "rise_transition", k, at=_mid())),
    ("rise capacitance", "capacitance",
     lambda t, k, m: F.scale_attr(t, FAULTY, "rise_capacitance", k, pin="A")),
    ("fall capacitance", "capacitance",
     lambda t, k, m: F.scale_attr(t, FAULTY, "fall_capacitance", k, pin="SLEEP")),
    ("mean capacitance", "capacitance",
     lambda t, k, m: F.scale_attr(t, FAULTY, "capacitance", k, pin="A")),
    ("energy", "energy",
     lambda t, k, m: F.scale_table(t, FAULTY, "X", "A", "rise_power", k, "VPWR", at=_mid())),
    ("energy VDDL", "energy",
     lambda t, k, m: F.scale_table(t, FAULTY, "X", "A", "fall_power", k, "VDDL", at=_mid())),
    ("input-pin energy", "energy",
     lambda t, k, m: F.scale_pin_power(t, FAULTY, "A", "VDDL", "SLEEP", "fall_power", k,
                                    at=_mid()[0])),
    ("leakage", "leakage",
     lambda t, k, m: F.scale_attr(t, FAULTY, "value", k, when="!A&!SLEEP")),
    ("cell leakage", "leakage",
     lambda t, k, m: F.scale_attr(t, FAULTY, "cell_leakage_power", k)),
    ("max_capacitance", "max_transition", _max_cap_at),
]


def _edge(measured, clean, what, key, edit, k):
    m, base = measured[(FAULTY, "tt")], clean[(FAULTY, "tt")]
    text = edit(base, 1 + k * C.TOL[key], m)
    assert text != base, what
    return B.compare(text, FAULTY, "tt", m)


@pytest.mark.parametrize("what,key,edit", EDGES, ids=[e[0] for e in EDGES])
@pytest.mark.parametrize("sign", (1, -1), ids=("plus", "minus"))
def test_tolerance_just_inside_passes(measured, clean, what, key, edit, sign):
    assert _edge(measured, clean, what, key, edit, sign * INSIDE) == [], \
        f"{what} {sign * INSIDE * C.TOL[key]:+.1%}"


@pytest.mark.parametrize("what,key,edit", EDGES, ids=[e[0] for e in EDGES])
@pytest.mark.parametrize("sign", (1, -1), ids=("plus", "minus"))
def test_tolerance_just_past_fails(measured, clean, what, key, edit, sign):
    bad = _edge(measured, clean, what, key, edit, sign * PAST)
    assert len(bad) == 1 and f"tolerance {C.TOL[key]:.0%}" in bad[0], \
        (f"{what} {sign * PAST * C.TOL[key]:+.1%}", bad)


# the near-zero floors (check.ENERGY_FLOOR of the edge's largest rail energy,
# check.LEAK_FLOOR of the cell's largest state leakage): a measurement with one entry
# planted at zero, the Liberty's PAST x the floor from it fails, INSIDE x passes
def _floor_edit(measured, clean, what, k):
    m = copy.deepcopy(measured[(FAULTY, "tt")])
    text = clean[(FAULTY, "tt")]
    if what == "energy":
        key = ("X", "A", "fall", *_mid())
        m["energy"][key]["VDDL"] = 0.0
        floor = C.ENERGY_FLOOR * max(abs(x) for x in m["energy"][key].values())
        text = F._set_at(text, FAULTY, "X", "A", "fall_power", *_mid(), k * floor, "VDDL")
    else:
        (st,) = [s for s in m["leakage"] if B.evaluate("A&!SLEEP", dict(s))]
        m["leakage"][st] = {r: 0.0 for r in m["leakage"][st]}
        totals = [sum(r.values()) for r in m["leakage"].values()]
        floor = C.LEAK_FLOOR * max(abs(x) for x in totals)
        text = F.set_attr(text, FAULTY, "value", k * floor, when="A&!SLEEP")
        text = F.set_attr(text, FAULTY, "cell_leakage_power", sum(totals) / len(totals))
    return B.compare(text, FAULTY, "tt", m)


@pytest.mark.parametrize("what", ("energy", "leakage"))
def test_near_zero_floor_just_inside_passes(measured, clean, what):
    assert _floor_edit(measured, clean, what, INSIDE) == []


@pytest.mark.parametrize("what", ("energy", "leakage"))
def test_near_zero_floor_just_past_fails(measured, clean, what):
    bad = _floor_edit(measured, clean, what, PAST)
    assert len(bad) == 1 and ("fall_power (VDDL)" if what == "energy" else "leakage_power") \
        in bad[0], bad


# ---- figures.json: a clean copy for FAULTY at each quoted point, one number scaled ----

@pytest.fixture(scope="session")
def clean_figures(measured, clean):
    """(figures, Liberty texts): FAULTY's figures at the quoted points as the clean
    Liberty and the bench give them."""
    v = f"{C.vddl_plot_point():.1f}"
    figs = {q: {"quote": {"slew_ns": conditions.table()["slews"][1],
                          "load_pF": conditions.table()["loads"][2]},
                "cells": {FAULTY: F.figures_of(clean[(FAULTY, q)], FAULTY, q,
                                               measured[(FAULTY, q)],
                                               measured[(FAULTY, f"{q}@{v}")])}}
            for q in conditions.quoted()}
    return figs, {q: clean[(FAULTY, q)] for q in conditions.quoted()}


def test_clean_figures_agree(measured, clean_figures):
    figs, texts = clean_figures
    assert C.compare_figures(figs, texts, measured) == []


def _scale(path, k=2):
    def edit(figs):
        figs = copy.deepcopy(figs)
        d = figs
        for p in path[:-1]:
            d = d[p]
        d[path[-1]] *= k
        return figs
    return edit


FIGURE_FAULTS = [
    ("input_cap_pF", ("tt", "cells", FAULTY, "input_cap_pF", "SLEEP")),
    ("cell_rise_ns", ("tt", "cells", FAULTY, "arcs", "A->X", "cell_rise_ns")),
    ("cell_fall_ns", ("ss", "cells", FAULTY, "arcs", "SLEEP->X", "cell_fall_ns")),
    ("energy_per_cycle_pJ", ("ss", "cells", FAULTY, "arcs", "A->X", "energy_per_cycle_pJ")),
    ("leakage_nW", ("tt", "cells", FAULTY, "leakage_nW")),
    ("vs_vddl", ("tt", "cells", FAULTY, "vs_vddl", "1.0", "A->X", "cell_fall")),
    ("vs_vddl", ("ss", "cells", FAULTY, "vs_vddl", "1.0", "SLEEP->X", "energy")),
]


@pytest.mark.parametrize("word,path", FIGURE_FAULTS, ids=["/".join(p[:1] + p[3:])
                                                          for _, p in FIGURE_FAULTS])
def test_planted_figure_fault_is_caught(measured, clean_figures, word, path):
    figs, texts = clean_figures
    bad = C.compare_figures(_scale(path)(figs), texts, measured)
    assert any(word in l and path[-1] in l for l in bad), bad


# each limit of compare_figures: the VDDL plot against the bench (TOL's delay and
# energy), a Liberty number written with FIGURE_DIGITS digits (rounding_limit), swing_V
# against the DC levels (SWING_TOL of the rail); PAST x the limit fails, INSIDE x passes
FIGURE_EDGES = [
    ("vs_vddl cell_fall", ("tt", "cells", FAULTY, "vs_vddl", "1.0", "A->X", "cell_fall"),
     lambda fig, k: fig * (1 + k * C.TOL["delay"])),
    ("vs_vddl cell_rise", ("ss", "cells", FAULTY, "vs_vddl", "1.0", "SLEEP->X", "cell_rise"),
     lambda fig, k: fig * (1 + k * C.TOL["delay"])),
    ("vs_vddl energy", ("ss", "cells", FAULTY, "vs_vddl", "1.0", "A->X", "energy"),
     lambda fig, k: fig * (1 + k * C.TOL["energy"])),
    ("input_cap_pF", ("tt", "cells", FAULTY, "input_cap_pF", "A"),
     lambda fig, k: fig + k * C.rounding_limit(fig)),
    ("cell_rise_ns", ("ss", "cells", FAULTY, "arcs", "A->X", "cell_rise_ns"),
     lambda fig, k: fig + k * C.rounding_limit(fig)),
    ("energy_per_cycle_pJ", ("tt", "cells", FAULTY, "arcs", "SLEEP->X", "energy_per_cycle_pJ"),
     lambda fig, k: fig + k * C.rounding_limit(fig)),
    ("leakage_nW", ("tt", "cells", FAULTY, "leakage_nW"),
     lambda fig, k: fig + k * C.rounding_limit(fig)),
]


def _figure_edge(clean_figures, path, fn, k):
    figs, texts = clean_figures
    figs = copy.deepcopy(figs)
    d = figs
    for q in path[:-1]:
        d = d[q]
    d[path[-1]] = fn(d[path[-1]], k)
    return figs, texts


@pytest.mark.parametrize("what,path,fn", FIGURE_EDGES, ids=[e[0] for e in FIGURE_EDGES])
@pytest.mark.parametrize("sign", (1, -1), ids=("plus", "minus"))
def test_figure_just_inside_its_limit_passes(measured, clean_figures, what, path, fn, sign):
    figs, texts = _figure_edge(clean_figures, path, fn, sign * INSIDE)
    assert C.compare_figures(figs, texts, measured) == [], what


@pytest.mark.parametrize("what,path,fn", FIGURE_EDGES, ids=[e[0] for e in FIGURE_EDGES])
@pytest.mark.parametrize("sign", (1, -1), ids=("plus", "minus"))
def test_figure_just_past_its_limit_fails(measured, clean_figures, what, path, fn, sign):
    figs, texts = _figure_edge(clean_figures, path, fn, sign * PAST)
    bad = C.compare_figures(figs, texts, measured)
    assert len(bad) == 1 and path[-1] in bad[0], bad


def _quoted_figs(cells):
    t = conditions.table()
    si, li = B.quoted_index()
    quote = {"slew_ns": t["slews"][si], "load_pF": t["loads"][li]}
    return {q: {"quote": quote, "cells": dict(cells)} for q in conditions.quoted()}


def _plot_job(cell):
    """A synthetic bench measurement of a cell's arcs at a VDDL plot point (the quote;
    VPWR 1.8 V at every point)."""
    from ugdc.spec import spec as spec_of
    s = spec_of(cell)
    t = conditions.table()
    si, li = B.quoted_index()
    slew, load = t["slews"][si], t["loads"][li]
    d = B.Dut(cell, f"ugdc__{cell}", "", None, (), tuple(s.inputs), tuple(s.outputs),
              dict(s.function), dict(s.domain), (), ())
    sense = {(a.out, a.pin): a.sense for a in B.arcs(d)}
    keys = [(o, p, e, slew, load) for o, p in sense for e in ("rise", "fall")]
    return {"libname": f"ugdc__{cell}", "sense": sense, "volts": {"VPWR": 1.8, "VDDL": 1.0},
            "domain": dict(s.domain),
            "timing": {k: {"settled": {"delay": 0.3}} for k in keys},
            "energy": {k: {"VPWR": 0.01, "VDDL": 0.001} for k in keys}}


def test_figures_without_the_checked_plot_point_or_unread_are_caught():
    """compare_figures on a VDDL plot: the point the bench checks missing from a plot
    that has others, an arc missing at it, a figure there that did not read (null), and
    a swing whose DC levels or figures did not read: each a disagreement, never a
    point left unchecked."""
    v = f"{C.vddl_plot_point():.1f}"
    texts = {q: _text(q) for q in conditions.quoted()}
    measured = {(FAULTY, q): {"libname": f"ugdc__{FAULTY}"} for q in conditions.quoted()}
    measured.update({(FAULTY, f"{q}@{v}"): _plot_job(FAULTY)
                     for q in conditions.quoted()})
    good = {a: {"cell_rise": 0.3, "cell_fall": 0.3, "energy": 0.022 + 0.008 * 1.8 ** 2}
            for a in ("A->X", "SLEEP->X")}
    assert C.compare_figures(_quoted_figs({FAULTY: {"vs_vddl": {v: good}}}), texts,
                             measured) == []
    other = f"{float(v) + 0.2:.1f}"
    for plot, word in (({other: good}, f"no point at {v} V"),
                       ({v: {"A->X": good["A->X"]}}, "arcs ['A->X'], the bench checks"),
                       ({v: {**good, "A->X": {**good["A->X"], "cell_fall": None}}},
                        "cell_fall: None, not a number"),
                       ({v: {**good, "A->X": {"cell_rise": 0.3, "cell_fall": 0.3}}},
                        "['cell_fall', 'cell_rise'], the bench checks")):
        bad = C.compare_figures(_quoted_figs({FAULTY: {"vs_vddl": plot}}), texts, measured)
        assert len(bad) == len(conditions.quoted()) and all(word in b for b in bad), bad
    m = {"libname": "ugdc__ls_hl_1", "volts": {"VPWR": 1.8, "VDDL": 1.2},
         "domain": {"A": "VPWR", "X": "VDDL"}, "dc": {}}
    swing = {q: m for q in conditions.quoted()}
    for lo, dc in ((0.0, {}), (None, {(("A", 0),): {"nodes": {"v(X)": 0.0}}})):
        got = {k: {**x, "dc": dc} for k, x in swing.items()}
        bad = C.compare_figures(_quoted_figs({"ls_hl_1": {"swing_V": {"X": [lo, 1.2]}}}),
                                texts, {("ls_hl_1", q): x for q, x in got.items()})
        assert len(bad) == 2 and all("no numbers to compare" in b for b in bad), bad


SWING_CELL = "ls_hl_1"          # a reduced-swing output (X on VDDL)


def _swing(measured, end, k):
    """figures.json holding only SWING_CELL's swing at tt: its DC levels, one end moved
    k x SWING_TOL of the rail (outwards for k > 0)."""
    m = measured[(SWING_CELL, "tt")]
    (o,) = [o for o in m["domain"] if o in spec(SWING_CELL).outputs]
    rail = m["volts"][m["domain"][o]]
    assert m["domain"][o] == "VDDL"
    dc = [x["nodes"][f"v({o})"] for x in m["dc"].values()]
    lo, hi = min(dc), max(dc)
    if end == "low":
        lo -= k * C.SWING_TOL * rail
    else:
        hi += k * C.SWING_TOL * rail
    t = conditions.table()
    si, li = B.quoted_index()
    quote = {"slew_ns": t["slews"][si], "load_pF": t["loads"][li]}
    figs = {q: {"quote": quote, "cells": {}} for q in conditions.quoted()}
    figs["tt"]["cells"][SWING_CELL] = {"swing_V": {o: [lo, hi]}}
    return figs, {q: _text(q) for q in conditions.quoted()}


@pytest.mark.parametrize("end", ("low", "high"))
@pytest.mark.parametrize("sign", (1, -1), ids=("out", "in"))
def test_swing_just_inside_its_limit_passes(measured, end, sign):
    figs, texts = _swing(measured, end, sign * INSIDE)
    assert C.compare_figures(figs, texts, measured) == []


@pytest.mark.parametrize("end", ("low", "high"))
@pytest.mark.parametrize("sign", (1, -1), ids=("out", "in"))
def test_swing_just_past_its_limit_fails(measured, end, sign):
    figs, texts = _swing(measured, end, sign * PAST)
    bad = C.compare_figures(figs, texts, measured)
    assert len(bad) == 1 and "swing_V" in bad[0], bad


def test_a_truncated_or_garbled_liberty_is_an_error():
    """The bench's own Liberty reader: a file cut inside a cell, a table entry or an
    attribute that does not read, a leakage group without its value, and an attribute
    without a value are errors naming what; a cell not in the file is a disagreement."""
    text = _text("tt")
    name = f"ugdc__{FAULTY}"
    assert C.libtables.CellView(text, name).tables
    at = text.index(f'cell ("{name}")')
    first = re.compile(r'values \([\s\\]*"(-?[0-9.]+)').search(text, text.index("cell_rise", at))
    cap = re.compile(r"rise_capacitance : ([0-9.e-]+);").search(text, at)
    leak = re.compile(r"\n\s*value : [^;]*;").search(text, at)
    end = text.find('\n  cell ("', at)
    plants = [(text[:(at + end) // 2], "is not closed by the end of the text"),
              (text[:first.start(1)] + "0.1x" + text[first.end(1):], "does not read as numbers"),
              (text[:cap.start(1)] + "2e-3f" + text[cap.end(1):],
               "rise_capacitance '2e-3f' does not read as a number"),
              (text[:leak.start()] + text[leak.end():], "leakage_power value None"),
              (text[:cap.start(1)] + text[cap.end(1):], "no value of rise_capacitance")]
    for bad, word in plants:
        with pytest.raises(ValueError, match=re.escape(word)):
            cv = C.libtables.CellView(bad, name)
            cv.num("A", "rise_capacitance")
    m = {"libname": "ugdc__nothing"}
    assert B.compare(text, "nothing", "tt", m) == ["nothing tt: no cell ugdc__nothing in the "
                                                   "Liberty"]


def test_an_output_without_a_max_capacitance_curve_is_caught():
    """A measurement that holds no transition curve for an output (the max_capacitance
    probes missing): a disagreement naming it, never max_capacitance passed unchecked."""
    text = _text("tt")
    cv = C.libtables.CellView(text, f"ugdc__{FAULTY}")
    m = {"libname": f"ugdc__{FAULTY}", "sense": dict(cv.sense), "timing": {}, "energy": {},
         "cap": {}}
    assert B.compare(text, FAULTY, "tt", m, skip=("leakage", "pin_power")) == \
        [f"{FAULTY} tt X max_capacitance: no transition curve measured"]


def test_bench_without_ngspice_is_an_error(tmp_path, monkeypatch):
    """The bench's runs with no ngspice on PATH: an error naming the tool, before
    anything is read back."""
    from ugdc.errors import UgdcError
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(UgdcError, match="tool 'ngspice' not found on PATH"):
        B.run(tmp_path / "job", "* nothing\n.end\n", (), ())


# what the bench may not import: the characterization's stimulus and measurement code and
# the project's Liberty reader (a shared fault would hide itself)
FORBIDDEN = ("ugdc.char.deck", "ugdc.char.engine", "ugdc.char.metrics", "ugdc.char.stimulus",
             "ugdc.char.waves", "ugdc.char.figures", "ugdc.libread", "ugdc.liberty")


def _imports(source: str) -> set:
    import ast
    out = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            out |= {a.name for a in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module:
            out |= {node.module} | {f"{node.module}.{a.name}" for a in node.names}
    return out


def _forbidden(source: str) -> set:
    return {m for m in _imports(source) for f in FORBIDDEN if m == f or m.startswith(f + ".")}


def test_the_bench_shares_no_code_with_the_characterization():
    for path in sorted((REPO / "tests" / "indep").glob("*.py")):
        assert _forbidden(path.read_text()) == set(), path.name
    # the check bites: each way of importing the characterization is seen
    for planted in ("from ugdc.char import deck", "import ugdc.char.engine",
                    "from ugdc.char.waves import measure", "from ugdc import libread"):
        assert _forbidden(planted), planted


def test_bench_runs_read_the_projects_spiceinit():
    """Each bench run is in its own folder holding the project's .spiceinit (char/spiceinit:
    the kit's compatibility mode, one thread), HOME pointed there: an ngspice that read
    none echoes the two variables empty."""
    job = B.WORK / "spiceinit"
    text = "\n".join(["* spiceinit probe", "V1 a 0 1", "R1 a 0 1k", ".control",
                      'echo "SPICEINIT $num_threads $ngbehavior"', "quit", ".endc", ".end"])
    B.run(job, text + "\n", (), ())
    assert (job / ".spiceinit").read_text() == (REPO / "char" / "spiceinit").read_text()
    assert "SPICEINIT 1 hsa" in (job / "ngspice.log").read_text()
