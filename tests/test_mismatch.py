"""Device mismatch at the stated minimum VDDL (ugdc.char.mismatch) and the Liberty points
and per-PVT minima built on it (ugdc.char.points, ugdc.char.vddlreport).

The committed report holds the full searches (char/minvddl.yaml `mismatch`: `samples`
per condition, `make minvddl`). CI runs a smaller fixed sample (`ci_samples`, the first
deck's seed and first copies): every low-to-high shifter at its stated VDDL_MIN, at every
condition whose nominal minimum lies within `near` of it. Controls: the same bench one
trial below where the report shows failures fails in that smaller sample too; a missing
or garbled verdict is an error; the report's trials must be the search the nominal
minima give."""
import copy
import re

import pytest

from ugdc.char import conditions, minvddl, mismatch, points, vddlreport
from ugdc.errors import UgdcError
from ugdc.spec import spec

LH = [x for x in minvddl.shifters() if spec(x).kind == "level_shifter_lh"]
CI_N = mismatch.table()["ci_samples"]


@pytest.fixture(scope="module")
def nominal():
    return minvddl.measure(LH)


def ci_conditions(nominal: dict, trials: list, stated: float) -> list:
    """Where the smaller CI sample runs at a cell's stated minimum: every condition whose
    nominal minimum lies within `near` of the stated one, and the conditions that set it
    (those failing in the search's last failing trial; with none, those at the worst
    nominal minimum)."""
    out = set(mismatch.near(nominal, stated))
    failing = [t for t in trials if any(t["fails"].values())]
    if failing:
        out |= {tuple(c.split(" ", 1)) for c, f in failing[-1]["fails"].items() if f}
    else:
        w = max(v for by in nominal.values() for v in by.values())
        out |= {(s, k) for s, by in nominal.items() for k, v in by.items() if v == w}
    return sorted(out)


@pytest.fixture(scope="module")
def at_stated(nominal):
    """The smaller CI sample at each cell's stated minimum, at ci_conditions(), one
    pool."""
    trials = vddlreport.reported_trials()
    pts = [(x, s, k, spec(x).vddl_min) for x in LH
           for s, k in ci_conditions(nominal[x], trials[(x, vddlreport.STATED)],
                                     spec(x).vddl_min)]
    return pts, mismatch.run(pts, CI_N)


def test_ci_conditions_hold_the_setting_and_the_near_ones():
    nom = {"fs": {"-40 1.95": 0.92, "25 1.95": 0.86}, "ss": {"-40 1.60": 0.98}}
    trials = [{"vddl": 0.98, "fails": {"fs -40 1.95": 3, "ss -40 1.60": 0}},
              {"vddl": 1.00, "fails": {"fs -40 1.95": 0, "ss -40 1.60": 0}}]
    assert ci_conditions(nom, trials, 1.00) == [("fs", "-40 1.95"), ("ss", "-40 1.60")]
    assert ci_conditions(nom, trials[1:], 0.98) == [("fs", "-40 1.95"), ("ss", "-40 1.60")]


@pytest.mark.parametrize("shifter", LH)
def test_stated_minimum_holds_in_the_smaller_ci_sample(at_stated, shifter):
    """A smaller sample than the report's (ci_samples, not samples): no failure at the
    stated VDDL_MIN at the conditions near it and those that set it."""
    pts, fails = at_stated
    mine = {p: f for p, f in fails.items() if p[0] == shifter}
    assert mine, shifter
    assert {f for f in mine.values()} == {0}, {p: f for p, f in mine.items() if f}


def _failing_trial():
    """The reported trial with the most failing samples of all (a point where mismatch
    certainly bites)."""
    best = None
    for (cell, k), trials in vddlreport.reported_trials().items():
        for tr in trials:
            for c, f in tr["fails"].items():
                if best is None or f > best[0]:
                    best = (f, cell, c, tr["vddl"], tr["n"])
    return best


def test_the_smaller_sample_catches_a_reported_failure():
    """Control just past: where the report counts the most failures, the CI sample fails
    too (the samples differ, and the criterion catches a failing one)."""
    f, cell, c, v, n = _failing_trial()
    assert f > 0
    s, tp, vp = c.split()
    p = (cell, s, f"{tp} {vp}", v)
    assert mismatch.run([p], CI_N)[p] > 0


def test_samples_differ_and_seeds_are_fixed():
    d = mismatch.render("ls_lh_1", "sf", -40, 1.95, 1.0, 11, 3)
    assert "seed=11" in d and " sf_mm" in d
    assert len(re.findall(rf"^Xmc\d+ vpwr vddl {mismatch.SUB}$", d, re.M)) == 3
    assert mismatch.decks() == [(s, mismatch.table()["per_deck"])
                                for s in mismatch.table()["seeds"]]
    assert mismatch.decks(CI_N) == [(mismatch.table()["seeds"][0], CI_N)]


def test_a_missing_or_garbled_verdict_is_an_error():
    ok = "UGDC mc 0 = 1\nUGDC mc 1 = 0\n"
    assert mismatch.parse(ok, 2) == [True, False]
    with pytest.raises(UgdcError, match="no verdict for sample 1"):
        mismatch.parse("UGDC mc 0 = 1\n", 2)
    with pytest.raises(UgdcError, match="unreadable verdict"):
        mismatch.parse("UGDC mc 0 = 1\nUGDC mc 1 = nan\n", 2)


def test_near_conditions_at_the_limit():
    """`near` (V): a nominal minimum exactly near below the stated one is in, one scan
    step further down is out."""
    w, step = mismatch.table()["near"], minvddl.table()["step"]
    nom = {"ss": {"-40 1.60": round(1.0 - w, 4), "25 1.60": round(1.0 - w - step, 4)}}
    assert mismatch.near(nom, 1.0) == [("ss", "-40 1.60")]


def _search(trials):
    return [dict(t, n=200) for t in trials]


def test_report_trials_must_be_the_search():
    """check_trials: the search the nominal minima give passes; a trial dropped, a
    condition missing, a last trial with a failure, a sample count changed: each named."""
    nom = {"sf": {"-40 1.95": 0.98, "25 1.95": 0.90}, "fs": {"-40 1.95": 0.94}}
    good = _search([{"vddl": 0.98, "fails": {"sf -40 1.95": 5, "fs -40 1.95": 0}},
                    {"vddl": 1.00, "fails": {"sf -40 1.95": 0, "fs -40 1.95": 0}}])
    vddlreport.check_trials("x", good, nom, 200)
    bad = copy.deepcopy(good)
    bad[0]["fails"].pop("fs -40 1.95")
    with pytest.raises(UgdcError, match="near conditions"):
        vddlreport.check_trials("x", bad, nom, 200)
    with pytest.raises(UgdcError, match="search gives"):
        vddlreport.check_trials("x", good[1:], nom, 200)
    bad = copy.deepcopy(good)
    bad[1]["fails"]["sf -40 1.95"] = 1
    with pytest.raises(UgdcError, match="is the last but has failing samples"):
        vddlreport.check_trials("x", bad, nom, 200)
    bad = copy.deepcopy(good)
    bad[0]["fails"]["sf -40 1.95"] = 0
    with pytest.raises(UgdcError, match="no failing sample"):
        vddlreport.check_trials("x", bad, nom, 200)
    with pytest.raises(UgdcError, match="samples"):
        vddlreport.check_trials("x", good, nom, 50)


# ---- PVT coverage, floors, points ----------------------------------------------------

def test_coverage_brackets_temperature_and_vpwr():
    assert points.covered("ss_100C_1v60") == [("ss", "25 1.60"), ("ss", "125 1.60")]
    assert points.covered("tt_025C_1v80") == [("tt", "25 1.60"), ("tt", "25 1.95")]
    assert points.covered("ss_n40C_1v60") == [("ss", "-40 1.60")]
    with pytest.raises(UgdcError, match="unknown PVT"):
        points.covered("nokit_pvt")


def test_coverage_outside_the_table_is_an_error(monkeypatch):
    t = copy.deepcopy(conditions.table())
    t["pvts"]["hot"] = {"models": "ss", "temp": 150, "vpwr": 1.60, "vddl": ["floor"]}
    monkeypatch.setattr(conditions, "table", lambda: t)
    with pytest.raises(UgdcError, match="temperature 150 lies outside"):
        points.covered("hot")


@pytest.mark.parametrize("order", [0, 1])
def test_pvt_floor_is_the_highest_covered(order):
    """Unequal floors at the two conditions ss 100 C covers, in both orders, and a higher
    one at a condition it does not cover: the highest covered one."""
    lo, hi = (0.60, 0.72) if order else (0.72, 0.60)
    ref = {"inv_1": {"ss": {"25 1.60": {"floor": lo}, "125 1.60": {"floor": hi},
                            "-40 1.60": {"floor": 0.90}}}}
    assert points.floor_at("ss_100C_1v60", ref) == 0.72


def test_point_above_the_floor():
    step = conditions.table()["floor_point_step"]
    assert points.point_above(0.90) == 0.90
    assert points.point_above(0.90 + 0.001) == round(0.90 + step, 2)
    assert points.point_above(0.90 - 0.001) == 0.90


def test_no_liberty_point_below_its_pvt_floor():
    for pvt in conditions.table()["pvts"]:
        low = vddlreport.reported_point(pvt)
        vs = conditions.vddl_points(pvt)
        assert vs[0] == low and all(v >= low - 1e-9 for v in vs), (pvt, vs)


def test_a_listed_point_below_the_floor_is_an_error(monkeypatch):
    """A point one floor_point_step below the floor point is named; at it, it merges."""
    pvt = "ss_n40C_1v60"
    low = vddlreport.reported_point(pvt)
    step = conditions.table()["floor_point_step"]
    t = copy.deepcopy(conditions.table())
    t["pvts"][pvt]["vddl"] = ["floor", low]
    monkeypatch.setattr(conditions, "table", lambda: t)
    assert conditions.vddl_points(pvt)[0] == low
    t["pvts"][pvt]["vddl"] = ["floor", round(low - step, 2)]
    with pytest.raises(UgdcError, match="lies below its hs floor point"):
        conditions.vddl_points(pvt)


@pytest.mark.parametrize("shifter", LH)
def test_stated_minimum_covers_every_pvt(shifter):
    """The stated VDDL_MIN is at or above the cell's minimum at every PVT (max, not min)."""
    ms = [points.cell_min(shifter, p) for p in conditions.table()["pvts"]]
    assert spec(shifter).vddl_min >= max(ms) - 1e-9


def _hold_with(fails_at, monkeypatch):
    """mismatch.hold with run() planted: fails_at(vddl, condition) failing samples."""
    def run(pts, n=None, reuse=True):
        return {p: fails_at(p[3], f"{p[1]} {p[2]}") for p in pts}
    monkeypatch.setattr(mismatch, "run", run)
    nom = {"sf": {"-40 1.95": 0.98, "25 1.95": 0.80}}
    return mismatch.hold({"x": ("ls_lh_1", nom)}, 200)["x"]


def test_no_failing_sample_stops_the_search(monkeypatch):
    """Just inside the limit (0 failing samples): the stated minimum is the nominal
    worst, one trial."""
    got = _hold_with(lambda v, c: 0, monkeypatch)
    assert got["vddl"] == 0.98 and len(got["trials"]) == 1


def test_one_failing_sample_raises_the_minimum_one_step(monkeypatch):
    """Just past it (1 failing sample at the nominal worst, at one near condition while
    the rest pass): one step up."""
    step = minvddl.table()["step"]
    got = _hold_with(lambda v, c: 1 if v < 0.98 + step / 2 and c == "sf -40 1.95" else 0,
                     monkeypatch)
    assert got["vddl"] == round(0.98 + step, 4) and len(got["trials"]) == 2
    assert got["trials"][0]["fails"] == {"sf -40 1.95": 1}


# ---- a check that cannot run fails ------------------------------------------------------

def test_a_missing_nominal_minimum_is_an_error():
    """A condition without a nominal minimum (its start failed, or it was not read) is
    never left out of the near set: a named error; so is a cell with none at all."""
    nom = {"ss": {"-40 1.60": 0.98, "25 1.60": None}}
    with pytest.raises(UgdcError, match="no nominal minimum at ss 25 1.60"):
        mismatch.near(nom, 1.0)
    with pytest.raises(UgdcError, match="no nominal minimum at ss 25 1.60"):
        mismatch.near(nom)
    with pytest.raises(UgdcError, match="no nominal minimum at any condition"):
        mismatch.near({"ss": {}})


def _garbled_report(tmp_path, header, pick, edit):
    """A copy of reports/minvddl.md with the first row of a table headed `header` that
    `pick` selects changed by `edit`."""
    text = vddlreport.REPORT.read_text()
    lines = text.splitlines(keepends=True)
    at = next(i for i, l in enumerate(lines) if l.rstrip("\n") == header)
    k = next(i for i in range(at + 2, len(lines)) if pick(lines[i]))
    lines[k] = edit(lines[k])
    bad = tmp_path / "minvddl.md"
    bad.write_text("".join(lines))
    return bad


@pytest.mark.parametrize("edit", [lambda l: l.replace("/", " of ", 1),
                                  lambda l: l.replace(" C VPWR ", " C ", 1),
                                  lambda l: l.replace(" |\n", "\n", 1)],
                         ids=["count", "condition", "cut"])
def test_a_garbled_trial_row_is_an_error(tmp_path, edit):
    """The trials read back from the report: a row of the trial table that does not
    read is named, never left out of the search it belongs to."""
    assert vddlreport.reported_trials()
    bad = _garbled_report(tmp_path, vddlreport._TRIAL_HEAD, lambda l: "/" in l, edit)
    with pytest.raises(UgdcError,
                       match=re.escape("unreadable mismatch trial row '| VDDL_MIN |")):
        vddlreport.reported_trials(bad)


def test_a_garbled_reference_row_is_an_error(tmp_path):
    """The reference stages read back from the report (the floors and bounds a test run
    re-simulates): a row that does not read is named."""
    assert vddlreport.reported_reference()
    bad = _garbled_report(tmp_path, vddlreport._REF_HEAD, lambda l: l.startswith("| ss "),
                          lambda l: l.replace(" | ", " | x", 4))
    with pytest.raises(UgdcError, match=re.escape("unreadable reference row '| ss |")):
        vddlreport.reported_reference(bad)


def test_a_report_without_a_pvts_point_is_an_error(tmp_path):
    """Each PVT's lowest Liberty point comes from the report's Liberty points table: a
    PVT's row garbled, and the section missing, are one-line errors."""
    pvt = "ss_n40C_1v60"
    header = "| PVT | covers | hs floor (V) | lowest point (V) |"
    bad = _garbled_report(tmp_path, header, lambda l: l.startswith(f"| {pvt} |"),
                          lambda l: l.replace(" |\n", " V |\n"))
    with pytest.raises(UgdcError, match=f"no lowest Liberty point of {pvt}"):
        vddlreport.reported_point(pvt, bad)
    bad.write_text(vddlreport.REPORT.read_text().replace("## Liberty points", "## Points"))
    with pytest.raises(UgdcError, match=f"no lowest Liberty point of {pvt}"):
        vddlreport.reported_point(pvt, bad)


def test_a_floor_or_minimum_missing_at_a_covered_condition_is_an_error():
    """A PVT's floor and a cell's minimum there need every condition it covers: one
    missing, or a floor not read, is a named error, never the highest of the rest."""
    ref = {"inv_1": {"ss": {"25 1.60": {"floor": 0.60}, "125 1.60": {"floor": 0.72}}}}
    assert points.floor_at("ss_100C_1v60", ref) == 0.72
    for garble in (lambda r: r["inv_1"]["ss"].pop("125 1.60"),
                   lambda r: r["inv_1"]["ss"]["25 1.60"].update(floor=None),
                   lambda r: r["inv_1"].pop("ss")):
        bad = copy.deepcopy(ref)
        garble(bad)
        with pytest.raises(UgdcError, match="ss_100C_1v60: an hs floor is missing"):
            points.floor_at("ss_100C_1v60", bad)
    with pytest.raises(UgdcError, match="ss_100C_1v60: no value at ss 125 1.60"):
        points.restrict({"ss": {"25 1.60": 0.9}}, "ss_100C_1v60")
