"""The minimum-VDDL table with driven inputs (ugdc.char.minvddl, char/minvddl.yaml) and its
report (ugdc.char.vddlreport): the committed report equals a fresh run (the mismatch
trials read back from it and held to the fresh nominal minima), no shifter's nominal
minimum is above its stated VDDL_MIN, and the controls that make those checks mean
something (a planted VDDL_MIN below the measured worst is caught; the bench is really
driven; `option temp` really sets the temperature; the trimmed model library gives the
full one's numbers at ff, sf, fs). The mismatch samples themselves: tests/test_mismatch.py."""
import re

import pytest

from ugdc.char import engine, minvddl, models, vddlreport
from ugdc.errors import UgdcError
from ugdc.spec import spec

SHIFTERS = minvddl.shifters()
# a short scan for the control decks (both steps pass at every condition used)
SHORT = [1.00, 0.96]


@pytest.fixture(scope="module")
def fresh():
    """Every shifter measured now (jobs reused only while nothing they read changed); the
    mismatch trials read from the committed report and checked against these minima."""
    return vddlreport.collect(mc="report")


def test_committed_report_equals_a_fresh_run(fresh):
    assert vddlreport.REPORT.read_text() == vddlreport.report(fresh)


def test_every_shifter_is_in_the_table(fresh):
    assert SHIFTERS and sorted(fresh["cells"]) == sorted(SHIFTERS)
    kinds = {spec(x).kind for x in SHIFTERS}
    assert kinds == {"level_shifter_lh", "level_shifter_hl"}


@pytest.mark.parametrize("shifter", SHIFTERS)
def test_no_minimum_is_above_the_stated_vddl_min(fresh, shifter):
    cell = shifter
    assert spec(cell).vddl_min == fresh["stated"][cell]
    assert vddlreport.above_stated(fresh, cell) == [], (cell, fresh["stated"][cell])


@pytest.mark.parametrize("shifter", SHIFTERS)
def test_a_planted_vddl_min_below_the_worst_is_caught(fresh, shifter):
    """Negative control of the check above: a VDDL_MIN one step below the measured worst
    names the worst condition; at the worst itself, nothing."""
    cell = shifter
    w = max(v for by in fresh["cells"][cell].values() for v in by.values())
    step = minvddl.table()["step"]
    bad = vddlreport.above_stated(fresh, cell, w - step)
    assert bad and all(v == w for _, _, v in bad)
    assert vddlreport.above_stated(fresh, cell, w) == []


def not_lower(ideal: dict, driven: dict) -> list:
    """The conditions where the ideal-source minimum is not strictly below the driven
    one (or failed)."""
    return [(k, v, driven[k]) for k, v in ideal.items() if v is None or not v < driven[k]]


def test_the_bench_is_really_driven(fresh):
    """The same cell at ss -40 C from ideal sources: a strictly lower minimum at each
    VPWR (the hs inverter on VDDL is slow there; a bench whose driver did nothing would
    give the same minimum)."""
    cell = "ls_lh_1"
    ideal = minvddl.measure([cell], ["ss"], ideal=True, temps=[-40])[cell]["ss"]
    driven = fresh["cells"][cell]["ss"]
    assert ideal
    assert not_lower(ideal, driven) == []


def _driven_minus(fresh, steps):
    driven = fresh["cells"]["ls_lh_1"]["ss"]
    step = minvddl.table()["step"]
    return {k: v - steps * step for k, v in driven.items() if k.startswith("-40 ")}, driven


def test_an_ideal_minimum_one_step_lower_passes(fresh):
    """Control just inside: the ideal-source minimum one scan step (minvddl.yaml `step`)
    below the driven one at each VPWR."""
    ideal, driven = _driven_minus(fresh, 1)
    assert ideal and not_lower(ideal, driven) == []


def test_an_ideal_minimum_equal_to_the_driven_one_fails(fresh):
    """Control just past: the scan's next value up, the driven minimum itself (a driver
    that did nothing), at one VPWR; and a failed ideal run."""
    ideal, driven = _driven_minus(fresh, 1)
    k = next(iter(ideal))
    assert not_lower({**ideal, k: driven[k]}, driven) == [(k, driven[k], driven[k])]
    assert len(not_lower({**ideal, k: None}, driven)) == 1


def test_driven_and_ideal_decks_differ_only_in_the_driver():
    d = minvddl.render("ls_lh_4", "ss", vddls=SHORT)
    i = minvddl.render("ls_lh_4", "ss", vddls=SHORT, ideal=True)
    assert "sky130_fd_sc_hs__inv_4" in d and "Xdrv_a " in d
    assert "sky130_fd_sc_hs__inv" not in i and "Xdrv_" not in i


def test_driver_rule():
    assert [minvddl.driver_of(x) for x in ("ls_lh_1", "ls_lh_2", "ls_lh_4", "ls_hl_2")] == \
        ["inv_1", "inv_1", "inv_4", "inv_1"]
    with pytest.raises(UgdcError, match="drive strength"):
        minvddl.driver_of("ls_lh")


def test_enable_is_held_at_its_passing_value():
    driven, held, vectors = minvddl.stimulus("ls_lh_en_1")
    assert driven == ["A"] and held == {"SLEEP": 0}
    assert [v["A"] for v in vectors] == [0, 1, 0]


def _levels(out):
    return minvddl.parse("ls_lh_1", out)


def test_option_temp_sets_the_temperature():
    """One deck looping -40 and 125 C by `option temp` gives exactly the numbers of a
    deck per temperature set by `.temp`; negative controls: the 25 C deck differs from
    the -40 C one, and `option temp` followed by `reset` falls back to the netlist's
    `.temp` and DC values (why the decks never `reset`)."""
    kw = dict(vpwrs=[1.60], vddls=SHORT)
    loop = minvddl.render("ls_lh_1", "ss", temps=[-40, 125], **kw)
    jobs = {("loop", 0): (loop, "minvddl_temp_loop")}
    for t in (-40, 125, 25):
        jobs[("temp", t)] = (minvddl.render("ls_lh_1", "ss", netlist_temp=t, **kw),
                             f"minvddl_temp_{t}")
    with_reset = minvddl.render("ls_lh_1", "ss", temps=[-40], **kw).replace(
        "option temp=-40\n", "option temp=-40\nreset\n")
    assert with_reset.count("reset\n") == len(SHORT)
    jobs[("reset", -40)] = (with_reset, "minvddl_temp_reset")
    start = minvddl.table()["start"]
    jobs[("netlist", 25)] = (minvddl.render("ls_lh_1", "ss", netlist_temp=25, vpwrs=[1.60],
                                            vddls=[start]), "minvddl_temp_netlist")
    out = engine.run_jobs(jobs, progress=False)
    got = _levels(out[("loop", 0)])
    one = {t: next(iter(_levels(out[("temp", t)]).values())) for t in (-40, 125, 25)}
    assert got[(-40.0, 1.6)] == one[-40] and got[(125.0, 1.6)] == one[125]
    assert one[25] != one[-40]
    after_reset = next(iter(_levels(out[("reset", -40)]).values()))
    as_netlist = next(iter(_levels(out[("netlist", 25)]).values()))[start]
    assert after_reset != one[-40]
    assert all(v == as_netlist for v in after_reset.values())


@pytest.mark.parametrize("section", ["ff", "sf", "fs"])
def test_trimmed_library_gives_the_full_librarys_numbers(section):
    """The driven deck (our PEX cell and the hs inverter's nfet_01v8_lvt) at the sections
    the sign-off corners do not cover: every echoed number equal to the last digit."""
    text = minvddl.render("ls_lh_1", section, temps=[-40], vpwrs=[1.95], vddls=SHORT)
    lib = re.search(r"^\.lib (\S+)", text, re.M).group(1)
    assert "bins" in lib                      # trimmed to the deck's model bins
    full = text.replace(lib, str(models.full_lib()))
    a = engine._run_fresh(text, f"minvddl_trim_{section}", "trimmed library")
    b = engine._run_fresh(full, f"minvddl_full_{section}", "full library")
    lines = lambda o: sorted(l for l in o.splitlines() if l.startswith("UGDC "))
    assert lines(a) and lines(a) == lines(b)


def test_datasheet_section_shows_every_condition(fresh):
    """The cell's section (the datasheet's too): a row per condition with floor, bound,
    minimum and both gaps; a cell that is not a shifter has none."""
    cell = "ls_lh_1"
    lines = vddlreport.cell_lines(cell, fresh)
    t = minvddl.table()
    n = len(t["sections"]) * len(t["temps"]) * len(t["vpwr"])
    rows = [l for l in lines if re.match(r"^\| (tt|ss|ff|sf|fs) \| ", l)]
    assert len(rows) == n and all(l.count("|") == 9 for l in rows)
    assert vddlreport.reported_section("isoand_1") == []


def test_a_failing_start_is_an_error():
    res = {"ls_lh_1": {"ss": {"-40 1.60": None}}}
    with pytest.raises(UgdcError, match="fails already at the start"):
        minvddl.check_start(res)


def test_a_bad_table_is_a_one_line_error(tmp_path, monkeypatch):
    bad = tmp_path / "minvddl.yaml"
    bad.write_text(minvddl.TABLE.read_text().replace("floor: 0.30", "floor: 1.50"))
    monkeypatch.setattr(minvddl, "TABLE", bad)
    minvddl.table.cache_clear()
    try:
        with pytest.raises(UgdcError, match="floor < start"):
            minvddl.table()
        bad.write_text(minvddl.TABLE.read_text().replace("settle_ns: 5", "settle: 5"))
        minvddl.table.cache_clear()
        with pytest.raises(UgdcError, match="missing settle_ns"):
            minvddl.table()
    finally:
        minvddl.table.cache_clear()


# ---- a check that cannot run fails ------------------------------------------------------

def _echo(levels):
    """A job's echo of one condition (ss -40 C, 1.60 V) of ls_lh_1: {vddl: X per slot}."""
    lines = ["UGDC cond 0 = -40 1.6"]
    for v, xs in levels.items():
        lines += [f"UGDC lvl 0 {v} X {k} = {x}" for k, x in enumerate(xs, 1)]
    return "\n".join(lines + ["UGDC-DONE"]) + "\n"


def test_a_garbled_minvddl_line_is_an_error():
    """A line whose fields do not read, or that names a condition the job did not
    announce, is a one-line error; a level that does not read (a failed meas) fails its
    step, so the minimum stops above it; never a pass."""
    start, step = minvddl.table()["start"], minvddl.table()["step"]
    low = round(start - step, 4)
    ok = _echo({start: [1.6, 0.0], low: [1.6, 0.0]})
    assert minvddl.minimum("ls_lh_1", minvddl.parse("ls_lh_1", ok)[(-40.0, 1.6)], 1.6) == low
    unread = ok.replace(f"UGDC lvl 0 {low} X 2 = 0.0", f"UGDC lvl 0 {low} X 2 =")
    assert minvddl.minimum("ls_lh_1", minvddl.parse("ls_lh_1", unread)[(-40.0, 1.6)],
                           1.6) == start
    for bad in (ok.replace(f"UGDC lvl 0 {low} X 2 =", f"UGDC lvl 0 {low} X ="),
                ok.replace("UGDC cond 0 = -40 1.6", "UGDC cond 0 = -40"),
                ok.replace(f"UGDC lvl 0 {low} X 2", f"UGDC lvl 1 {low} X 2"),
                ok.replace(f"UGDC lvl 0 {low} X 2 = 0.0", f"UGDC lvel 0 {low} X 2 = 0.0"),
                ok.replace(f"UGDC lvl 0 {low} X 2 = 0.0", f"UGDC lvl 0 {low} X 2 0.0")):
        assert bad != ok
        with pytest.raises(UgdcError, match="unreadable line in a job's output") as e:
            minvddl.parse("ls_lh_1", bad)
        assert "\n" not in str(e.value)


def test_a_condition_not_reported_is_an_error():
    """Every condition the deck ran must be in its output: one missing is named."""
    got = minvddl.parse("ls_lh_1", _echo({minvddl.table()["start"]: [1.6, 0.0]}))
    assert list(minvddl.reported("ls_lh_1", "ss", got, [-40], [1.60])) == [(-40.0, 1.6)]
    with pytest.raises(UgdcError, match="ls_lh_1 ss: the job reported no condition 125 1.60"):
        minvddl.reported("ls_lh_1", "ss", got, [-40, 125], [1.60])
    with pytest.raises(UgdcError, match="no condition -40 1.60"):
        minvddl.reported("ls_lh_1", "ss", {}, [-40], [1.60])


def test_a_report_without_a_stated_minimum_is_an_error(tmp_path):
    """The stated VDDL_MIN is read from reports/minvddl.md: a cell's section without it,
    or no report at all, is a one-line error; a cell with no section (not a shifter)
    has none."""
    text = vddlreport.REPORT.read_text()
    stated = vddlreport.reported_stated("ls_lh_1")
    assert stated == spec("ls_lh_1").vddl_min
    at = text.index("\n## ls_lh_1\n")
    end = text.find("\n## ", at + 1)
    sect = re.sub(r"stated VDDL_MIN [0-9.]+ V", "stated VDDL_MIN ? V", text[at:end])
    bad = tmp_path / "minvddl.md"
    bad.write_text(text[:at] + sect + text[end:])
    with pytest.raises(UgdcError, match="section ls_lh_1 states no VDDL_MIN"):
        vddlreport.reported_stated("ls_lh_1", bad)
    assert vddlreport.reported_stated("isoand_1", bad) is None
    with pytest.raises(UgdcError, match="missing: run"):
        vddlreport.reported_stated("ls_lh_1", tmp_path / "none.md")
    # the datasheet's section: no report is an error, never a page without it
    assert vddlreport.reported_section("ls_lh_1", bad)
    with pytest.raises(UgdcError, match="none.md missing"):
        vddlreport.reported_section("ls_lh_1", tmp_path / "none.md")
