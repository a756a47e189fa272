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
