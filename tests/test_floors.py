"""The reference minima on the minimum-VDDL bench (ugdc.char.floors, char/minvddl.yaml
`reference`): the hs floor and the device bound at every condition, and the controls
that make them mean something: the deck's floor element is the hs logic alone and really
driven; the width sweep's bound is what one width gives at best; a level that cannot be
read never passes; `option temp` really sets the temperature. The control decks are
short (one section, one temperature, one VPWR, few elements)."""
import re

import pytest

from ugdc import cells
from ugdc.char import conditions, deck, engine, floors, minvddl
from ugdc.errors import UgdcError

STEP = minvddl.table()["step"]
EPS = 1e-9
# the control decks' condition: cold slow, where the hs inverter on VDDL is slowest
SECTION, TEMP, VPWR = "ss", -40, 1.60
TAG = minvddl._cond_tag(TEMP, VPWR)
# a short scan for the temperature test, about the hs floor at ss -40 C (where the floor
# element stops switching, and not at 125 C): the two temperatures echo different levels
SHORT = [0.92, 0.88]


@pytest.fixture(scope="module")
def full():
    """Every driver and section: the floor and the best stages the committed report names,
    simulated now, one job per element (vddlreport.reference: the smaller set a test run
    holds the report to; `make minvddl` runs every width)."""
    from ugdc.char import vddlreport
    return vddlreport.reference(floors.driver_names(), "report")


def _one(names, name, ideal=False):
    """The job (deck, name) of the given elements at the control condition."""
    text = floors.render("inv_1", SECTION, temps=[TEMP], vpwrs=[VPWR], names=names,
                         ideal=ideal)
    return text, name


def _run(jobs):
    outs = engine.run_jobs(jobs, progress=False)
    return {k: next(iter(floors.parse(o).values())) for k, o in outs.items()}


def test_every_condition_has_both_figures(full):
    t = minvddl.table()
    widths = floors.ref()["widths_um"]
    assert sorted(full) == floors.driver_names() == ["inv_1", "inv_4"]
    for d, by in full.items():
        assert list(by) == t["sections"]
        for s, conds in by.items():
            assert sorted(conds) == sorted(minvddl._cond_tag(tp, vp)
                                           for tp in t["temps"] for vp in t["vpwr"])
            for k, r in conds.items():
                assert r["bound"] == max(r["bound_rise"], r["bound_fall"]), (d, s, k)
                assert r["fall_way"] in ("source", "inverter")
                assert r["width_rise"] in widths and r["width_fall"] in widths
                assert t["floor"] - EPS <= r["floor"] <= t["start"] + EPS


# (i) the floor element is the hs logic, alone, and driven

def differs(alone: dict, full_deck: dict) -> list:
    """The conditions where a deck's floor element alone does not give the full deck's
    floor (or failed)."""
    return [(k, v, full_deck[k]) for k, v in alone.items()
            if v is None or abs(v - full_deck[k]) > EPS]


def not_lower(ideal: dict, driven: dict) -> list:
    """The conditions where the floor from an ideal edge is not strictly below the
    driven one (or failed)."""
    return [(k, v, driven[k]) for k, v in ideal.items()
            if v is None or not v < driven[k] - EPS]


@pytest.fixture(scope="module")
def floor_alone():
    got = _run({("floor", "alone"): _one(["floor"], "floors_test_alone"),
                ("floor", "ideal"): _one(["floor"], "floors_test_ideal", ideal=True)})
    return {k[1]: {TAG: v["floor"]} for k, v in got.items()}


def _driven(full):
    return {TAG: full["inv_1"][SECTION][TAG]["floor"]}


def test_the_floor_is_the_floor_element_alone(full, floor_alone):
    """The full deck's floor equals a deck holding only the floor element (the stages
    beside it change nothing)."""
    assert differs(floor_alone["alone"], _driven(full)) == []


def test_a_floor_one_step_off_is_caught(full):
    """Controls of the equality: the same value passes, one step off either way fails."""
    d = _driven(full)
    assert differs(dict(d), d) == []
    for off in (-STEP, STEP):
        assert len(differs({TAG: d[TAG] + off}, d)) == 1
    assert len(differs({TAG: None}, d)) == 1


def test_the_floor_is_really_driven(full, floor_alone):
    """The receiver's input from an ideal edge: a strictly lower floor (a floor element
    whose driver did nothing would give the same)."""
    assert not_lower(floor_alone["ideal"], _driven(full)) == []


def test_an_ideal_floor_one_step_lower_passes(full):
    """Control just inside: an ideal-edge floor one scan step below the driven one."""
    d = _driven(full)
    assert not_lower({TAG: d[TAG] - STEP}, d) == []


def test_an_ideal_floor_equal_to_the_driven_one_fails(full):
    """Control just past: the driven floor itself (a driver that did nothing), and a
    failed ideal run."""
    d = _driven(full)
    assert not_lower(dict(d), d) == [(TAG, d[TAG], d[TAG])]
    assert len(not_lower({TAG: None}, d)) == 1


# (ii) the width sweep's bound is the best width's minimum

def below_bound(one: dict, row: dict) -> list:
    """The edges whose minimum at one width is below the sweep's bound (or failed)."""
    return [(e, v, row[f"bound_{e}"]) for e, v in one.items()
            if v is None or v < row[f"bound_{e}"] - EPS]


def _edges_at(mins, w):
    return {"rise": mins[floors.element("rise", w)],
            "fall": min(mins[floors.element(k, w)] for k in ("source", "inverter"))}


@pytest.fixture(scope="module")
def one_width(full):
    """Decks each restricted to one width (the best widths of the rise and the fall):
    every stage kind at that width."""
    row = full["inv_1"][SECTION][TAG]
    ws = sorted({row["width_rise"], row["width_fall"]})
    got = _run({("width", w): _one([floors.element(k, w) for k in floors.KINDS],
                                   f"floors_test_w{w:.2f}".replace(".", "p")) for w in ws})
    return row, {w: _edges_at(m, w) for (_, w), m in got.items()}


def test_one_width_is_never_below_the_bound(one_width):
    row, by = one_width
    for w, one in by.items():
        assert below_bound(one, row) == [], w


def test_the_best_width_alone_gives_the_bound(one_width):
    """The sweep reads its best element: the deck of that width alone gives the bound
    itself, and the fall at its way."""
    row, by = one_width
    assert by[row["width_rise"]]["rise"] == pytest.approx(row["bound_rise"], abs=EPS)
    assert by[row["width_fall"]]["fall"] == pytest.approx(row["bound_fall"], abs=EPS)


def test_one_width_at_the_bound_passes_one_step_below_fails(full):
    """Controls: a width whose minimum equals the bound passes; one scan step below it
    (a better width the sweep missed), or a failed run, is caught."""
    row = full["inv_1"][SECTION][TAG]
    at = {"rise": row["bound_rise"], "fall": row["bound_fall"]}
    assert below_bound(at, row) == []
    for e in at:
        assert len(below_bound({**at, e: at[e] - STEP}, row)) == 1
        assert len(below_bound({**at, e: None}, row)) == 1


def test_summary_takes_the_best_width_and_the_better_way():
    w = floors.ref()["widths_um"]
    mins = {n: 0.80 for n in floors.elements()}
    mins.update({floors.FLOOR: 0.70, floors.element("rise", w[2]): 0.60,
                 floors.element("rise", w[5]): 0.60, floors.element("inverter", w[1]): 0.64,
                 floors.element("source", w[3]): 0.66})
    got = floors.summary(mins)
    assert got == {"floor": 0.70, "bound": 0.64, "bound_rise": 0.60, "bound_fall": 0.64,
                   "fall_way": "inverter", "width_rise": w[2], "width_fall": w[1]}
    # a tie between the ways: ours (source) counts
    mins[floors.element("source", w[3])] = 0.64
    assert floors.summary(mins)["fall_way"] == "source"


def test_summary_without_an_element_is_an_error():
    """A condition's figures need the floor and every kind of stage with its minimum:
    one missing from the job, or without a minimum, is a named error, never a bound
    taken from the rest."""
    w = floors.ref()["widths_um"]
    mins = {n: 0.80 for n in floors.elements()}
    assert floors.summary(mins)["bound"] == 0.80
    for kind, word in ((floors.FLOOR, "no floor element"), ("rise", "no rise element"),
                       ("source", "no source element"), ("inverter", "no inverter element")):
        bad = {n: v for n, v in mins.items() if n != kind and not n.startswith(kind + ":")}
        with pytest.raises(UgdcError, match=word):
            floors.summary(bad)
    with pytest.raises(UgdcError, match="a rise element without a minimum"):
        floors.summary({**mins, floors.element("rise", w[0]): None})
    with pytest.raises(UgdcError, match="no floor element"):
        floors.summary({**mins, floors.FLOOR: None})


# (iii) the parse: a level that cannot be read is never a pass

def _text(levels=None):
    """A job's output: the floor and one stage, VPWR 1.60, VDDL 1.00, 0.98, 0.96 (the floor
    fails at 0.96, as the deck echoes, the stage passes everywhere)."""
    ok = {1.0: (0.0, 1.0, 1.6), 0.98: (0.01, 0.97, 1.6), 0.96: (0.5, 0.9, 1.6)}
    ok.update(levels or {})
    lines = ["UGDC elem floor = 1 2", "UGDC elem rise:0.42 = 1", "UGDC cond 0 = -40 1.6"]
    for v, (y1, y2, x) in ok.items():
        lines += [f"UGDC step 0 = {v}", f"UGDC lvl 0 {v} floor 1 = {y1}",
                  f"UGDC lvl 0 {v} floor 2 = {y2}", f"UGDC lvl 0 {v} rise:0.42 1 = {x}"]
    return "\n".join(lines + ["UGDC fail 0 0.96 floor = 1", "UGDC-DONE"]) + "\n"


def _mins(text):
    return floors.parse(text)[(-40.0, 1.6)]


def test_parse_reads_each_elements_minimum():
    assert _mins(_text()) == {"floor": 0.98, "rise:0.42": 0.96}


@pytest.mark.parametrize("value", ["", "1.6x", "nan", "inf", "-"])
def test_an_unread_level_fails_its_step(value):
    """A failed meas echoes nothing after '='; a garbled number: the step fails."""
    text = _text().replace("UGDC lvl 0 0.98 rise:0.42 1 = 1.6",
                           f"UGDC lvl 0 0.98 rise:0.42 1 = {value}")
    assert _mins(text) == {"floor": 0.98, "rise:0.42": 1.0}
    assert _mins(text.replace(" = \n", " =\n")) == {"floor": 0.98, "rise:0.42": 1.0}
    start = _text().replace("UGDC lvl 0 1.0 floor 2 = 1.0", f"UGDC lvl 0 1.0 floor 2 = {value}")
    assert _mins(start)["floor"] is None


def test_a_missing_check_line_fails_its_step():
    """A line missing in a step the element had not failed; control: the lines after an
    element's failure are not needed."""
    gone = _text().replace("UGDC lvl 0 0.98 floor 2 = 0.97\n", "")
    assert _mins(gone) == {"floor": 1.0, "rise:0.42": 0.96}
    after = _text().replace("UGDC lvl 0 0.96 floor 2 = 0.9\n", "")
    assert _mins(after) == {"floor": 0.98, "rise:0.42": 0.96}


def test_a_step_the_deck_failed_fails():
    """The deck's own test (on the unrounded level) failed the stage at 0.98: the step
    fails though the echoed level reads as passing; control: without that line, not."""
    assert _mins(_text())["rise:0.42"] == 0.96
    failed = _text().replace("UGDC-DONE", "UGDC fail 0 0.98 rise:0.42 = 0\nUGDC-DONE")
    assert _mins(failed) == {"floor": 0.98, "rise:0.42": 1.0}


def test_levels_at_the_rail_fraction_pass_just_past_fail():
    """The criterion's limit (rail_frac of the rail): exactly at 90 % / 10 % passes, 1 uV
    past fails; the floor against VDDL on both edges, the stage against VPWR."""
    f = minvddl.table()["rail_frac"]
    lo, hi, x = f * 0.98, (1 - f) * 0.98, (1 - f) * 1.6
    assert _mins(_text({0.98: (lo, hi, x)})) == {"floor": 0.98, "rise:0.42": 0.96}
    for past, want in [((lo + 1e-6, hi, x), {"floor": 1.0, "rise:0.42": 0.96}),
                       ((lo, hi - 1e-6, x), {"floor": 1.0, "rise:0.42": 0.96}),
                       ((lo, hi, x - 1e-6), {"floor": 0.98, "rise:0.42": 1.0})]:
        assert _mins(_text({0.98: past})) == want, past


@pytest.mark.parametrize("line, bad", [
    ("UGDC lvl 0 0.98 floor 2 = 0.97", "UGDC lvl 0 0.98 floor = 0.97"),
    ("UGDC lvl 0 0.98 floor 2 = 0.97", "UGDC lvl 0 0.98 floors 2 = 0.97"),
    ("UGDC lvl 0 0.98 floor 2 = 0.97", "UGDC lvl 0 0.97 floor 2 = 0.97"),
    ("UGDC step 0 = 0.98", "UGDC step 1 = 0.98"),
    ("UGDC cond 0 = -40 1.6", "UGDC cond 0 = -40"),
    ("UGDC elem floor = 1 2", "UGDC elem floor ="),
    ("UGDC fail 0 0.96 floor = 1", "UGDC fail 0 0.94 floor = 1"),
    ("UGDC fail 0 0.96 floor = 1", "UGDC fail 0 floor = 1"),
])
def test_a_garbled_line_is_an_error(line, bad):
    assert line in _text()
    with pytest.raises(UgdcError, match="unreadable line"):
        floors.parse(_text().replace(line, bad))


def test_a_failing_start_is_an_error():
    mins = {"floor": 0.9, "rise:0.42": None}
    with pytest.raises(UgdcError, match="rise:0.42 fails already at the start"):
        floors.check_start("inv_1", "ss", TAG, mins)
    floors.check_start("inv_1", "ss", TAG, {**mins, "rise:0.42": minvddl.table()["start"]})


# (iv) `option temp` sets the temperature in these decks

def _levels(out, i=0):
    return {m.group(2, 3, 4): m.group(5) for m in
            re.finditer(r"^UGDC lvl (\d+) (\S+) (\S+) (\d+) = (.*)$", out, re.M)
            if int(m.group(1)) == i}


def test_option_temp_sets_the_temperature():
    """One deck looping -40 and 125 C by `option temp` echoes exactly the levels of a deck
    per temperature set by `.temp`; control: the two temperatures' levels differ."""
    kw = dict(vpwrs=[VPWR], vddls=SHORT, names=["floor", floors.element("source", 0.42)])
    jobs = {("loop", 0): (floors.render("inv_1", SECTION, temps=[-40, 125], **kw),
                          "floors_test_temp_loop")}
    for t in (-40, 125):
        jobs[("temp", t)] = (floors.render("inv_1", SECTION, netlist_temp=t, **kw),
                             f"floors_test_temp_{t}")
    out = engine.run_jobs(jobs, progress=False)
    loop = {t: _levels(out[("loop", 0)], i) for i, t in enumerate((-40, 125))}
    one = {t: _levels(out[("temp", t)]) for t in (-40, 125)}
    assert len(loop[-40]) == 2 * 3 and loop[-40] == one[-40] and loop[125] == one[125]
    assert one[-40] != one[125]


# the bench's conventions are minvddl's

def test_the_decks_keep_minvddls_conventions():
    t, c = minvddl.table(), conditions.table()
    text = floors.render("inv_4", "ff", vddls=SHORT)
    edges = minvddl._edges(minvddl.stimulus("ls_lh_1")[2])
    assert floors.VECTORS == minvddl.stimulus("ls_lh_1")[2]
    assert f".option {c['simulator']['options']}\n" in text and deck.THREADS in text
    assert re.search(r"^\.lib \S+/bins/\S+ ff$", text, re.M)
    assert not re.search(r"^reset$", text, re.M)
    n = len(t["temps"]) * len(t["vpwr"]) * len(SHORT)
    assert text.count("\noption temp=") == n
    stop = max(edges.values()) + (t["settle_ns"] + c["simulator"]["tstep_ns"]) * 1e-9
    assert text.count(f"\ntran {c['simulator']['tstep_ns'] * 1e-9:.3e} {stop:.4e}\n") == n
    ramp = t["ramp_ns"] * 1e-9
    # the floor's driver input: A's complement, both edges
    assert (f"{edges[1]:.4e} 1 {edges[1] + ramp:.4e} 0 "
            f"{edges[2]:.4e} 0 {edges[2] + ramp:.4e} 1") in text
    assert text.count("Cload_") == len(floors.elements())
    assert f" {t['load_pf'] * 1e-12:.4e}\n" in text
    assert text.count(" sky130_fd_sc_hs__inv_4\n") == len(floors.elements())
    assert text.count(" sky130_fd_sc_hs__inv_1\n") == 1          # the floor's receiver
    assert [float(x) for x in re.findall(r"alter vvddl dc=(\S+)", text)[:2]] == SHORT


def test_the_stage_sizes_are_our_cells():
    r = floors.ref()
    m = cells.source("ls_lh_1")
    assert (r["out_inverter"]["p_um"], r["out_inverter"]["n_um"]) == (m.W_OUT_P, m.W_OUT_N)
    w = r["widths_um"]
    assert len(w) == 8 and w[0] == 0.42 and w[-1] == 4.0


def test_the_drivers_are_minvddls():
    """The same Magic extraction of the kit's hs GDS as minvddl's drivers."""
    def subckts(path):
        return {m.group(2): m.group(1) for m in
                re.finditer(r"^(\.subckt (\S+).*?^\.ends)", path.read_text(), re.M | re.S)}
    ours, theirs = subckts(floors.hs_netlist()), subckts(minvddl.drivers_netlist())
    assert theirs and all(ours[k] == v for k, v in theirs.items())
    assert "sky130_fd_sc_hs__" + floors.RECEIVER in ours


def test_a_precharge_ending_at_the_edge_is_rejected(tmp_path, monkeypatch):
    """The precharge must be off before the driver's edge: ending one ps before lead_ns
    passes, at lead_ns fails."""
    t = minvddl.table()
    off = t["lead_ns"] - t["ramp_ns"]
    good = minvddl.TABLE.read_text()
    bad = tmp_path / "minvddl.yaml"
    monkeypatch.setattr(minvddl, "TABLE", bad)
    try:
        for value, ok in ((off - 0.001, True), (off, False)):
            bad.write_text(re.sub(r"off_ns: \S+}", f"off_ns: {value:.4f}}}", good))
            minvddl.table.cache_clear()
            if ok:
                assert floors.ref()["precharge"]["off_ns"] == pytest.approx(value)
            else:
                with pytest.raises(UgdcError, match="before lead_ns"):
                    floors.ref()
    finally:
        minvddl.table.cache_clear()
