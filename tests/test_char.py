"""Characterization on the PEX netlists: the post-layout truth table at every corner
against the Verilog model run by Icarus, the minimum VDDL at ss against the stated one,
the committed Liberty against a fresh one, and OpenSTA timing a path through every cell."""
import json
import re

import pytest

from ugdc import liberty, libread, paths, sta, verilog
from ugdc.char import conditions, engine, metrics
from ugdc.cells import all_cells
from ugdc.errors import UgdcError
from ugdc.spec import spec, spec_arcs

# committed Liberty vs regenerated: table values, capacitances and leakage may differ by
# this much (relative); everything else must be equal. Stated once, never raised.
LIB_REL_TOL = 0.01
# the controls of each limit: a planted number this fraction of the limit's tolerance
# away from it (just past: the check must fail) or inside it (just inside: it must pass)
PAST, INSIDE = 1.1, 0.9


@pytest.fixture(scope="session")
def results():
    """Every corner characterized once for the session."""
    return {p.stem: json.loads(p.read_text()) for p in engine.write_all()}


def _truth(res, cell, corner, key="truth"):
    c = conditions.corner(corner)
    frac = conditions.table()["vddl_sweep"]["rail_frac"]
    s = spec(cell)
    rows = []
    for row in res["cells"][cell][key]:
        outs = {o: metrics.logic(v, c.vddl if s.domain[o] == "VDDL" else c.vpwr, frac)
                for o, v in row.get("volts", {}).items()}
        rows.append((row["inputs"], outs))
    return rows


def test_logic_levels_just_inside_the_rail_fraction():
    """The truth table's reading of a level (metrics.logic, vddl_sweep.rail_frac): a
    level INSIDE x the fraction from a rail is that rail's value."""
    frac = conditions.table()["vddl_sweep"]["rail_frac"]
    rail = conditions.corner("tt").vpwr
    assert metrics.logic(INSIDE * frac * rail, rail) == 0
    assert metrics.logic((1 - INSIDE * frac) * rail, rail) == 1


def test_logic_levels_just_past_the_rail_fraction():
    """PAST x the fraction from either rail is no logic value (a truth table row with it
    fails)."""
    frac = conditions.table()["vddl_sweep"]["rail_frac"]
    rail = conditions.corner("tt").vpwr
    assert metrics.logic(PAST * frac * rail, rail) is None
    assert metrics.logic((1 - PAST * frac) * rail, rail) is None


def truth_faults(res, cell, corner, key, model) -> list:
    """What a cell's post-layout table (key 'truth': after every edge, 'dc': at every
    operating point) misses of the Verilog model's: a row that differs (an unread level
    is no logic value), and an input state without a row; [] when every state is there
    and agrees."""
    if cell not in res["cells"]:
        return [f"{cell} ({corner}): not in the results"]
    out, seen = [], set()
    for ins, outs in _truth(res, cell, corner, key):
        k = tuple(sorted(ins.items()))
        seen.add(k)
        if outs != model.get(k):
            out.append(f"{cell} ({corner}) {key} {ins}: {outs}, the model gives {model.get(k)}")
    out += [f"{cell} ({corner}) {key}: no row for inputs {dict(k)}"
            for k in sorted(set(model) - seen)]
    return out


@pytest.mark.parametrize("corner", conditions.corners())
def test_post_layout_truth_table_matches_verilog(results, corner):
    checked = 0
    for cell in engine.cells_at(corner):
        model = {tuple(sorted(i.items())): o for i, o in verilog.truth_table(cell)}
        for key in ("truth", "dc"):       # after every edge, and at every operating point
            assert truth_faults(results[corner], cell, corner, key, model) == []
            checked += 1
    assert checked, corner


def _synthetic_truth(cell="ls_lh_en_1", corner="tt"):
    """(results, model) of one cell whose tables are the model's levels on their rails."""
    c = conditions.corner(corner)
    s = spec(cell)
    model = {tuple(sorted(i.items())): o for i, o in verilog.truth_table(cell)}
    rows = [{"inputs": dict(k), "volts": {o: v * (c.vddl if s.domain[o] == "VDDL" else c.vpwr)
                                          for o, v in outs.items()}} for k, outs in model.items()]
    res = {"corner": corner, "cells": {cell: {"truth": rows, "dc": json.loads(json.dumps(rows))}}}
    return res, model


def test_a_truth_table_row_missing_or_unread_is_caught():
    """The table read from the results: a healthy synthetic one agrees; one row dropped,
    one level not read (null), a row without its levels, and the cell missing from the
    results are each named, never passed."""
    res, model = _synthetic_truth()
    assert truth_faults(res, "ls_lh_en_1", "tt", "truth", model) == []
    for key in ("truth", "dc"):
        for garble, word in ((lambda rows: rows.pop(), "no row for inputs"),
                             (lambda rows: rows[0]["volts"].update(X=None), "the model gives"),
                             (lambda rows: rows[1].pop("volts"), "the model gives")):
            bad, _ = _synthetic_truth()
            garble(bad["cells"]["ls_lh_en_1"][key])
            (f,) = truth_faults(bad, "ls_lh_en_1", "tt", key, model)
            assert word in f, (key, f)
    assert truth_faults({"cells": {}}, "ls_lh_en_1", "tt", "truth", model) == \
        ["ls_lh_en_1 (tt): not in the results"]


def vddl_min_fault(low, stated):
    """None if the lowest working VDDL of the sweep is at or below the stated VDDL_MIN,
    else why not."""
    if low is None:
        return "fails already at the nominal VDDL"
    return None if low <= stated else f"works down to {low} V only, stated {stated} V"


def test_minimum_vddl_at_ss(results):
    corner = conditions.table()["vddl_sweep"]["corner"]
    checked = 0
    for cell in engine.char_cells():
        s = spec(cell)
        if not s.kind.startswith("level_shifter"):
            continue
        low = metrics.lowest_vddl(results[corner], cell)
        assert vddl_min_fault(low, s.vddl_min) is None, (cell, low, s.vddl_min)
        checked += 1
    assert checked, "no level shifter was checked"


def test_vddl_min_at_the_stated_value_passes():
    """Control just inside: a sweep that works down to the stated VDDL_MIN itself."""
    stated = spec("ls_lh_1").vddl_min
    assert vddl_min_fault(stated, stated) is None


def test_vddl_min_one_sweep_step_above_the_stated_value_fails():
    """Control just past: the sweep's last working point one step (vddl_sweep.step)
    above the stated VDDL_MIN; and a sweep that fails at once."""
    stated = spec("ls_lh_1").vddl_min
    step = conditions.table()["vddl_sweep"]["step"]
    assert vddl_min_fault(stated + step, stated)
    assert vddl_min_fault(None, stated)


def _sweep(cell="ls_lh_1"):
    """Synthetic results at the sweep's corner: every output of every slot on its rail
    from VDDL_MIN up, nothing below it."""
    from ugdc.char.stimulus import plan
    t = conditions.table()["vddl_sweep"]
    c = conditions.corner(t["corner"])
    s = spec(cell)
    vectors, _ = plan(cell)
    model = metrics.model_table(cell)
    sweep = {}
    for k in range(3):
        vd = round(s.vddl_min + (k - 1) * t["step"], 4)
        ok = vd >= s.vddl_min - 1e-9
        sweep[str(vd)] = {o: {str(j): (model[tuple(sorted(v.items()))][o] if ok else 0.5)
                              * (vd if s.domain[o] == "VDDL" else c.vpwr)
                              for j, v in enumerate(vectors)} for o in s.outputs}
    return {"corner": t["corner"], "cells": {cell: {"vddl_sweep": sweep}}}


def test_a_sweep_missing_a_level_or_unread_is_not_a_pass():
    """The sweep read from the results: a healthy one works down to VDDL_MIN; a level
    not read (null) stops it there; a slot or the whole sweep missing is an error."""
    stated = spec("ls_lh_1").vddl_min
    res = _sweep()
    assert metrics.lowest_vddl(res, "ls_lh_1") == pytest.approx(stated)
    top = max(res["cells"]["ls_lh_1"]["vddl_sweep"], key=float)
    res["cells"]["ls_lh_1"]["vddl_sweep"][top]["X"]["1"] = None
    assert vddl_min_fault(metrics.lowest_vddl(res, "ls_lh_1"), stated)
    res = _sweep()
    res["cells"]["ls_lh_1"]["vddl_sweep"][top]["X"].pop("1")
    with pytest.raises(UgdcError, match=f"sweep at {top} V has no level of X in slot 1"):
        metrics.lowest_vddl(res, "ls_lh_1")
    res["cells"]["ls_lh_1"]["vddl_sweep"] = {}
    with pytest.raises(UgdcError, match="no VDDL sweep"):
        metrics.lowest_vddl(res, "ls_lh_1")


# a reduced-swing output's stated swing is 0 to VDDL; at the operating points it must
# reach both within this fraction of VDDL
SWING_FRAC = 0.01


def swing_faults(lo, hi, vddl):
    """What a reduced-swing output's range (lo, hi) over the operating points misses of
    0 to VDDL within SWING_FRAC of VDDL; [] when it reaches both and stays below its rail."""
    out = []
    if lo > SWING_FRAC * vddl:
        out.append(f"low {lo:.4g} V above {SWING_FRAC:.0%} of VDDL")
    if hi < (1 - SWING_FRAC) * vddl:
        out.append(f"high {hi:.4g} V below {1 - SWING_FRAC:.0%} of VDDL")
    if hi > (1 + SWING_FRAC) * vddl:
        out.append(f"high {hi:.4g} V above its rail")     # never above its rail
    return out


@pytest.mark.parametrize("corner", conditions.corners())
def test_reduced_swing_outputs_reach_the_stated_swing(results, corner):
    vddl = conditions.corner(corner).vddl
    checked = 0
    for cell in engine.cells_at(corner):
        for o, (lo, hi) in metrics.vddl_swing(results[corner], cell).items():
            checked += 1
            assert swing_faults(lo, hi, vddl) == [], (cell, o, lo, hi)
    assert checked, "no reduced-swing output was checked"


def _swings(k):
    """(lo, hi) pairs k x SWING_FRAC of VDDL from each limit, towards its outside."""
    v = conditions.corner("tt").vddl
    return v, [(k * SWING_FRAC * v, v), (0.0, (1 - k * SWING_FRAC) * v),
               (0.0, (1 + k * SWING_FRAC) * v)]


def test_swing_just_inside_each_limit_passes():
    v, cases = _swings(INSIDE)
    for lo, hi in cases:
        assert swing_faults(lo, hi, v) == [], (lo, hi)


def test_swing_just_past_each_limit_fails():
    v, cases = _swings(PAST)
    for lo, hi in cases:
        assert len(swing_faults(lo, hi, v)) == 1, (lo, hi)


def test_an_operating_point_missing_or_unread_is_no_swing():
    """The swing read from the results (ls_hl_1, X on VDDL): an operating point without
    X's level, an unread (null) level, or no operating points at all is an error."""
    v = conditions.corner("tt").vddl
    dc = [{"inputs": {"A": 0}, "volts": {"X": 0.0}}, {"inputs": {"A": 1}, "volts": {"X": v}}]
    res = {"corner": "tt", "cells": {"ls_hl_1": {"dc": dc}}}
    assert metrics.vddl_swing(res, "ls_hl_1") == {"X": (0.0, v)}
    for garble in (lambda d: d[1]["volts"].pop("X"), lambda d: d[0]["volts"].update(X=None),
                   lambda d: d.clear()):
        bad = json.loads(json.dumps(res))
        garble(bad["cells"]["ls_hl_1"]["dc"])
        with pytest.raises(UgdcError, match="no level of X at every operating point"):
            metrics.vddl_swing(bad, "ls_hl_1")
    del res["cells"]["ls_hl_1"]["dc"]
    with pytest.raises(UgdcError, match="no level of X"):
        metrics.vddl_swing(res, "ls_hl_1")


def _rated_with(low, monkeypatch):
    """engine.rated for ls_lh_1 with its minimum at the corner's PVT (points.cell_min)
    planted, at the corner of the lowest VDDL."""
    from ugdc.char import points
    real = points.cell_min
    monkeypatch.setattr(points, "cell_min",
                        lambda c, p: low if c == "ls_lh_1" else real(c, p))
    low_c = min(conditions.corners(), key=lambda n: conditions.corner(n).vddl)
    return conditions.corner(low_c).vddl, lambda: engine.rated("ls_lh_1", low_c)


def test_a_cell_rated_at_exactly_a_corners_vddl_is_kept(monkeypatch):
    vddl, rated = _rated_with(None, monkeypatch)
    _, rated = _rated_with(vddl, monkeypatch)
    assert rated()


def test_a_cell_rated_one_sweep_step_above_a_corners_vddl_is_left_out(monkeypatch):
    vddl, _ = _rated_with(None, monkeypatch)
    _, rated = _rated_with(vddl + conditions.table()["vddl_sweep"]["step"], monkeypatch)
    assert not rated()


def test_a_report_without_a_cells_minimum_is_an_error(tmp_path, monkeypatch):
    """Where a cell is rated comes from reports/minvddl.md: a copy without ls_lh_1's
    minimum at the tt PVT, and no report at all, are one-line errors, never 'rated'."""
    from ugdc.char import vddlreport
    pvt = conditions.corner("tt").pvt
    text = vddlreport.REPORT.read_text()
    at = text.index("\n## ls_lh_1\n")
    end = text.find("\n## ", at + 1)
    row = re.compile(rf"^\| {pvt} \| [^|]* \| [0-9.]+ \|\n", re.M)    # its minimum there
    assert row.search(text, at, end)
    bad = tmp_path / "minvddl.md"
    bad.write_text(text[:at] + row.sub("", text[at:end], 1) + text[end:])
    monkeypatch.setattr(vddlreport, "REPORT", bad)
    with pytest.raises(UgdcError, match=f"section ls_lh_1 has no minimum at {pvt}"):
        engine.rated("ls_lh_1", "tt")
    bad.unlink()
    with pytest.raises(UgdcError, match="minvddl.md missing"):
        engine.rated("ls_lh_1", "tt")


@pytest.mark.parametrize("corner", conditions.corners())
def test_cells_below_their_stated_vddl_are_left_out(results, corner):
    """A corner holds every characterized cell rated at its VDDL, and no other."""
    assert sorted(results[corner]["cells"]) == sorted(engine.cells_at(corner))
    lib = (paths.REPO / "lib" / f"ugdc__{conditions.corner(corner).lib}.lib").read_text()
    for cell in engine.char_cells():
        assert (f'cell ("ugdc__{cell}")' in lib) == engine.rated(cell, corner), (cell, corner)


@pytest.mark.parametrize("corner", conditions.corners())
def test_committed_liberty_equals_regenerated(results, corner, tmp_path):
    src = tmp_path / f"{corner}.json"
    src.write_text(json.dumps(results[corner]))
    fresh = liberty.write(corner, results_path=src, dest_dir=tmp_path)
    committed = paths.REPO / "lib" / fresh.name
    diffs = libread.compare(committed.read_text(), fresh.read_text(), LIB_REL_TOL)
    assert diffs == [], diffs[:5]


# ---- the regeneration tolerance on each kind of measured number (planted in a copy of
# the committed tt file; compare() is what holds test_committed_liberty_equals_regenerated)

TT_LIB = paths.REPO / "lib" / f"ugdc__{conditions.corner('tt').lib}.lib"
# (kind, the statement a number is planted in): a table's values or an attribute
LIB_KINDS = [("delay", "cell_rise"), ("transition", "rise_transition"),
             ("power", "rise_power"), ("capacitance", "rise_capacitance"),
             ("capacitance", "capacitance"), ("leakage", "value"),
             ("leakage", "cell_leakage_power"), ("max_capacitance", "max_capacitance")]


def plant(text, name, factor, cell="ls_lh_1"):
    """(A copy of a Liberty text with one number of the cell scaled by factor, the number
    before): the first number of at least 1e-3 in the cell's first `name` table, or the
    value of its first `name` attribute."""
    import re
    at = text.index(f'cell ("ugdc__{cell}")')
    m = re.compile(r"\n\s*" + name + r' (?:\("\w+"\) \{|: )').search(text, at)
    end = text.index("}" if m.group().endswith("{") else ";", m.end())
    num = re.compile(r"-?\d+(?:\.\d*)?(?:e[-+]?\d+)?")
    n = next(n for n in num.finditer(text, m.end(), end) if abs(float(n.group())) >= 1e-3)
    old = float(n.group())
    return text[:n.start()] + libread.fmt(old * factor) + text[n.end():], old


def _one_cell(text, cell="ls_lh_1"):
    """The library's header and one cell's group: a small text of every kind of number
    (compare() reads it as it reads the whole file)."""
    first = text.index('\n  cell ("')
    at = text.index(f'\n  cell ("ugdc__{cell}")')
    end = text.find('\n  cell ("', at + 1)
    return text[:first] + text[at:end if end > 0 else text.rindex("}")] + "\n}\n"


def _planted(name, sign, k):
    text = _one_cell(TT_LIB.read_text())
    bad, old = plant(text, name, 1 + sign * k * LIB_REL_TOL)
    return text, bad, old


@pytest.mark.parametrize("sign", [1, -1], ids=["plus", "minus"])
@pytest.mark.parametrize("kind, name", LIB_KINDS, ids=[n for _, n in LIB_KINDS])
def test_regenerated_liberty_just_inside_the_tolerance_passes(kind, name, sign):
    text, near, _ = _planted(name, sign, INSIDE)
    assert near != text
    assert libread.compare(text, near, LIB_REL_TOL) == []


@pytest.mark.parametrize("sign", [1, -1], ids=["plus", "minus"])
@pytest.mark.parametrize("kind, name", LIB_KINDS, ids=[n for _, n in LIB_KINDS])
def test_regenerated_liberty_just_past_the_tolerance_fails(kind, name, sign):
    text, bad, old = _planted(name, sign, PAST)
    (d,) = libread.compare(text, bad, LIB_REL_TOL)
    assert f"/{name}" in d, d
    assert libread.fmt(old) in d


def test_a_halved_delay_of_each_cell_is_caught(cell):
    """The specification's planted fault on every cell: the committed tt file with one
    delay entry of that cell halved, every other entry untouched, fails the comparison
    that holds the committed Liberty to the regenerated one, naming the cell (a cell
    without a timing arc is a row of tests/README.md's faults without a site)."""
    from test_faults import sited
    if not sited(cell, "Liberty delay halved", spec_arcs(spec(cell)) or None):
        return
    timed_cell = cell
    text = TT_LIB.read_text()
    bad, old = plant(text, "cell_rise", 0.5, cell=timed_cell)
    (d,) = libread.compare(text, bad, LIB_REL_TOL)
    assert f"/cell(ugdc__{timed_cell})/" in d and "/cell_rise(" in d, d
    assert f"{libread.fmt(old)} vs {libread.fmt(old / 2)}" in d, d


def test_a_truncated_or_garbled_committed_liberty_is_an_error():
    """The comparison cannot run on a committed file cut short, or one whose measured
    number does not read: a one-line error, never a pass."""
    text = _one_cell(TT_LIB.read_text())
    cut = text[:text.rindex("}\n", 0, len(text) // 2) + 2]     # after a group's end
    with pytest.raises(UgdcError, match="not closed") as e:
        libread.compare(cut, text, LIB_REL_TOL)
    assert "\n" not in str(e.value)
    bad, old = plant(text, "cell_rise", 1.0)
    at = bad.index(libread.fmt(old), bad.index("cell_rise"))
    garbled = bad[:at] + "0.1x" + bad[at + len(libread.fmt(old)):]
    for a, b in ((garbled, text), (text, garbled)):
        with pytest.raises(UgdcError, match="'.*0.1x.*', not a number"):
            libread.compare(a, b, LIB_REL_TOL)


def untimed(got: dict, cells) -> list:
    """The cells OpenSTA gave no positive path delay through (none at all, or a delay
    that is no number)."""
    def timed(c):
        d = got.get(c)
        x = d.get("path_delay") if isinstance(d, dict) else None
        return isinstance(x, (int, float)) and not isinstance(x, bool) and x > 0
    return [c for c in cells if not timed(c)]


def test_sta_times_every_cell_in_the_committed_liberty():
    checked = 0
    for lib in sorted((paths.REPO / "lib").glob("ugdc__*.lib")):
        got = sta.check([lib])
        corner = next(n for n in conditions.corners()
                      if lib.name == f"ugdc__{conditions.corner(n).lib}.lib")
        cells = engine.cells_at(corner)
        assert cells and untimed(got, cells) == [], (lib.name, untimed(got, cells))
        checked += len(cells)
    assert checked, "no cell was timed"


def test_a_path_just_above_zero_is_timed():
    """Control just inside: the smallest positive delay OpenSTA reports (its last digit)."""
    assert untimed({"a": {"path_delay": 1e-6}}, ["a"]) == []


def test_a_zero_or_missing_path_is_untimed():
    assert untimed({"a": {"path_delay": 0.0}, "b": {}}, ["a", "b", "c"]) == ["a", "b", "c"]


def test_an_unread_path_delay_is_untimed():
    """A delay that did not read (null, NaN, text) or a cell's entry that is no record:
    untimed, never timed."""
    got = {"a": {"path_delay": None}, "b": {"path_delay": float("nan")},
           "c": {"path_delay": "0.2x"}, "d": None, "e": {"path_delay": True}}
    assert untimed(got, list(got)) == list(got)


# a supply of a cell without logic "passes no DC current": below this (A), stated once
DC_CURRENT_MAX = 1e-12


def dc_faults(currents: dict) -> dict:
    """The supplies whose current is not below DC_CURRENT_MAX."""
    return {p: i for p, i in currents.items() if not abs(i) < DC_CURRENT_MAX}


def test_dc_current_just_inside_the_limit_passes():
    assert dc_faults({"VPWR": INSIDE * DC_CURRENT_MAX, "VDDL": -INSIDE * DC_CURRENT_MAX}) == {}


def test_dc_current_just_past_the_limit_fails():
    got = dc_faults({"VPWR": PAST * DC_CURRENT_MAX, "VDDL": -PAST * DC_CURRENT_MAX,
                     "VGND": 0.0})
    assert sorted(got) == ["VDDL", "VPWR"]


# every supply of the cells without logic
NO_LOGIC_SUPPLIES = sorted({p for x in all_cells() if spec(x).kind in ("tap", "fill")
                            for p in spec(x).supplies})


@pytest.mark.parametrize("sign", [1, -1], ids=["sourced", "sunk"])
@pytest.mark.parametrize("supply", NO_LOGIC_SUPPLIES)
def test_one_supply_just_past_while_the_others_are_just_inside_fails(supply, sign):
    """One item past, the rest inside: each supply in turn PAST x the limit (either
    direction) while every other one is INSIDE x it (alternating directions) is named
    alone."""
    currents = {p: (-1) ** k * INSIDE * DC_CURRENT_MAX for k, p in enumerate(NO_LOGIC_SUPPLIES)}
    assert dc_faults(currents) == {}
    currents[supply] = sign * PAST * DC_CURRENT_MAX
    assert dc_faults(currents) == {supply: sign * PAST * DC_CURRENT_MAX}


def dc_currents(out: str, pins) -> dict:
    """{supply: A} from a DC run's 'I <supply> <value>' lines; a supply without its line,
    or a line that does not read as a finite number, is an error (a current not read is
    never 'no current')."""
    import math
    got = {}
    for line in out.splitlines():
        if not line.startswith("I "):
            continue
        f = line.split()
        try:
            v = float(f[2]) if len(f) == 3 else None
        except ValueError:
            v = None
        if v is None or not math.isfinite(v):
            raise UgdcError(f"DC current: unreadable line {line.strip()!r}")
        got[f[1]] = v
    missing = [p for p in pins if p not in got]
    if missing:
        raise UgdcError(f"DC current: no current of {missing[0]} in the run's output")
    return got


def test_an_unread_or_missing_dc_current_is_an_error():
    pins = ["VDDL", "VGND", "VPWR"]
    out = "I VDDL 1e-15\nI VGND -2e-15\nI VPWR 3e-16\nUGDC-DONE\n"
    assert dc_currents(out, pins) == {"VDDL": 1e-15, "VGND": -2e-15, "VPWR": 3e-16}
    for bad, word in ((out.replace("I VGND -2e-15\n", ""), "no current of VGND"),
                      (out.replace("3e-16", "$&i(vvpwr)"), "unreadable line 'I VPWR"),
                      (out.replace("3e-16", "nan"), "unreadable line 'I VPWR"),
                      (out.replace("I VDDL 1e-15", "I VDDL"), "unreadable line 'I VDDL'"),
                      ("", "no current of VDDL")):
        with pytest.raises(UgdcError, match=re.escape(word)):
            dc_currents(bad, pins)


def test_cells_without_logic_pass_no_dc_current():
    """The stated DC test of the tap and the filler: on their PEX netlists, with VPWR,
    VDDL and VGND at the tt corner's voltages, no supply sources or sinks current (the
    VDDL strap is its own net, the rails and wells draw nothing, the filler's VDDL
    decoupling gate passes no DC). One ngspice run each, in its own folder with the
    project's .spiceinit (engine._run_ngspice)."""
    from ugdc import cell_name
    from ugdc.extract import pex_netlist
    from ugdc.netlist import subckt_pins
    c = conditions.corner("tt")
    level = {"VPWR": c.vpwr, "VPB": c.vpwr, "VDDL": c.vddl, "VGND": 0.0, "VNB": 0.0}
    checked = 0
    for cell in (x for x in all_cells() if spec(x).kind in ("tap", "fill")):
        pex = pex_netlist(cell)
        pins = subckt_pins(pex, cell_name(cell))
        deck = [f"* dc {cell}", f".lib {conditions.models_lib()} {c.models}",
                f".include {pex}"]
        deck += [f"V{p} n{p} 0 {level[p]}" for p in pins]
        deck += [f"X1 {' '.join('n' + p for p in pins)} {cell_name(cell)}",
                 ".control", "op"] + [f'echo "I {p} $&i(v{p.lower()})"' for p in pins] + [
                 "echo UGDC-DONE", "quit", ".endc", ".end"]
        out = engine._run_ngspice("\n".join(deck) + "\n", f"dc_current_{cell}")
        currents = dc_currents(out, pins)
        assert set(currents) == set(pins), (cell, out[-500:])
        assert dc_faults(currents) == {}, (cell, currents)
        checked += 1
    assert checked, "no tap or filler was checked"


def _close_tree(a, b, path=""):
    """Differences between two JSON trees: numbers within LIB_REL_TOL (or ABS_FLOOR absolute,
    the Liberty's last digit), all else equal."""
    if isinstance(a, dict) and isinstance(b, dict):
        out = [f"{path}: keys {sorted(set(a) ^ set(b))}"] if set(a) != set(b) else []
        return out + [d for k in set(a) & set(b) for d in _close_tree(a[k], b[k], f"{path}/{k}")]
    if isinstance(a, (int, float)) and isinstance(b, (int, float)) and not isinstance(a, bool):
        ok = abs(a - b) <= max(LIB_REL_TOL * max(abs(a), abs(b)), libread.ABS_FLOOR)
        return [] if ok else [f"{path}: {a} vs {b}"]
    return [] if a == b else [f"{path}: {a!r} vs {b!r}"]


def test_committed_figures_equal_regenerated(results):
    from ugdc.char import figures
    fresh = json.loads(json.dumps(figures.build({n: results[n] for n in conditions.quoted()})))
    diffs = _close_tree(figures.load(), fresh)
    assert diffs == [], diffs[:5]


# each kind of number of reports/figures.json (a path to one of ls_lh_1's at tt)
FIGURE_KINDS = [("arcs", "A->X", "cell_rise_ns"), ("arcs", "A->X", "energy_per_cycle_pJ"),
                ("input_cap_pF", "A"), ("leakage_nW",), ("area_um2",),
                ("vs_vddl", "1.0", "A->X", "cell_fall")]


def _figure_planted(path, factor=None, value=None, cell="ls_lh_1"):
    """(the committed figures, a copy with the one number at path scaled or set)."""
    import copy
    from ugdc.char import figures
    a = figures.load()
    b = copy.deepcopy(a)
    d = b["tt"]["cells"][cell]
    for k in path[:-1]:
        d = d[k]
    d[path[-1]] = d[path[-1]] * factor if value is None else value
    return a, b


@pytest.mark.parametrize("sign", [1, -1], ids=["plus", "minus"])
@pytest.mark.parametrize("path", FIGURE_KINDS, ids=[p[-1] for p in FIGURE_KINDS])
def test_figures_just_inside_the_tolerance_pass(path, sign):
    a, b = _figure_planted(path, 1 + sign * INSIDE * LIB_REL_TOL)
    assert a != b and _close_tree(a, b) == []


@pytest.mark.parametrize("sign", [1, -1], ids=["plus", "minus"])
@pytest.mark.parametrize("path", FIGURE_KINDS, ids=[p[-1] for p in FIGURE_KINDS])
def test_figures_just_past_the_tolerance_fail(path, sign):
    a, b = _figure_planted(path, 1 + sign * PAST * LIB_REL_TOL)
    (d,) = _close_tree(a, b)
    assert d.startswith("/tt/cells/ls_lh_1/" + "/".join(path) + ":"), d


def test_a_missing_or_truncated_figures_file_is_an_error(tmp_path):
    """reports/figures.json that is missing, cut short or not an object: a one-line
    error naming it, never an empty comparison."""
    from ugdc.char import figures
    text = figures.DEST.read_text()
    p = tmp_path / "figures.json"
    for content, word in ((None, "figures.json missing"),
                          (text[:len(text) // 2], "figures.json: not valid JSON"),
                          ("[1, 2]", "figures.json: not a JSON object")):
        if content is not None:
            p.write_text(content)
        with pytest.raises(UgdcError, match=word) as e:
            figures.load(p)
        assert "\n" not in str(e.value)


def test_a_garbled_figure_is_a_difference():
    """A number that did not read (null, text) or a key dropped: a difference."""
    for value in (None, "0.2x"):
        a, b = _figure_planted(("leakage_nW",), factor=1.0)
        b["tt"]["cells"]["ls_lh_1"]["arcs"]["A->X"]["cell_rise_ns"] = value
        (d,) = _close_tree(a, b)
        assert d.startswith("/tt/cells/ls_lh_1/arcs/A->X/cell_rise_ns:"), d
    a, b = _figure_planted(("leakage_nW",), factor=1.0)
    del b["tt"]["cells"]["ls_lh_1"]["leakage_nW"]
    (d,) = _close_tree(a, b)
    assert "keys ['leakage_nW']" in d, d


def test_figures_near_zero_floor():
    """A number near zero is held to the absolute floor (the Liberty's last digit,
    libread.ABS_FLOOR): just inside passes, just past fails."""
    for k, n in ((INSIDE, 0), (PAST, 1)):
        a, b = _figure_planted(("leakage_nW",), value=k * libread.ABS_FLOOR)
        a["tt"]["cells"]["ls_lh_1"]["leakage_nW"] = 0.0
        assert len(_close_tree(a, b)) == n, k


# the transition simulated at a probed max_capacitance must be this close to the limit
# (the probes interpolate linearly; stated once, never raised)
MAX_CAP_REL = 0.05


def max_cap_fault(r: dict):
    """None if a cell's max_capacitance is positive and the transition simulated there
    within MAX_CAP_REL of max_transition, else why not."""
    lim = conditions.table()["max_transition_ns"]
    num = lambda x: isinstance(x, (int, float)) and not isinstance(x, bool)   # noqa: E731
    mc, tr = r.get("max_capacitance"), r.get("transition_at_max_capacitance")
    if not (num(mc) and mc > 0):         # missing or unread: no max_capacitance
        return f"max_capacitance {mc}"
    if not num(tr) or tr != tr:
        return f"no transition read at max_capacitance ({tr})"
    return None if abs(tr - lim) <= MAX_CAP_REL * lim else \
        f"transition {tr:.4g} ns there, limit {lim} ns"


@pytest.mark.parametrize("corner", conditions.corners())
def test_max_capacitance_is_where_the_transition_reaches_the_limit(results, corner):
    checked = 0
    for cell in engine.cells_at(corner):
        r = results[corner]["cells"][cell]
        assert max_cap_fault(r) is None, (cell, corner, r["max_capacitance"],
                                          r["transition_at_max_capacitance"])
        checked += 1
    assert checked, corner


def _at_max_cap(k):
    lim = conditions.table()["max_transition_ns"]
    return [{"max_capacitance": 0.1, "transition_at_max_capacitance": lim * (1 + s * k * MAX_CAP_REL)}
            for s in (1, -1)]


def test_max_capacitance_just_inside_the_tolerance_passes():
    assert [max_cap_fault(r) for r in _at_max_cap(INSIDE)] == [None, None]


def test_max_capacitance_just_past_the_tolerance_fails():
    assert all(max_cap_fault(r) for r in _at_max_cap(PAST))
    assert max_cap_fault({"max_capacitance": 0.0, "transition_at_max_capacitance": 1.5})


def test_a_missing_or_unread_max_capacitance_is_a_fault():
    """A results entry without either number, or with one that did not read (null,
    NaN, text), is a fault, never a pass."""
    (good, _) = _at_max_cap(INSIDE)
    assert max_cap_fault(good) is None
    for key in ("max_capacitance", "transition_at_max_capacitance"):
        for bad in (None, float("nan"), "0.1x", "drop"):
            r = dict(good)
            if bad == "drop":
                r.pop(key)
            else:
                r[key] = bad
            assert max_cap_fault(r), (key, bad)


def test_committed_memory_report_equals_regenerated(results):
    """reports/memory.md names the cells with memory as a fresh run does, and the low-to-high
    latch (whose OUT creeps after A rises) is among them at the typical point."""
    from ugdc.char import memory
    fresh = memory.render(results)
    assert memory.DEST.read_text() == fresh
    assert "| lsclk_lh_2 | tt_025C_1v80_lv1v20 |" in fresh


@pytest.mark.parametrize("corner", conditions.corners())
def test_files_hold_the_history_their_use_needs(results, corner):
    """Where a cell has memory, a slow or typical file's delay is never below the settled
    one and a fast file's never above it (the history rule, corners.yaml `history`)."""
    fast = conditions.corner(corner).pvt in conditions.table()["history"]["fast_pvts"]
    seen = 0
    for cell, d in results[corner]["cells"].items():
        assert history_fault(d, fast) is None, (cell, corner, d.get("memory"))
        seen += d["memory"]["holds"] != "settled"
    if conditions.corner(corner).name == "tt":
        assert seen, "no cell with memory at tt: the recent history was not measured"


def history_fault(d: dict, fast: bool):
    """None if a cell's results record which history its file holds as the rule says
    (a cell with memory: the smaller in a fast file, the larger in the others; without:
    the settled one), else why not. A record missing or unread is a fault: the history
    was then never compared."""
    m = d.get("memory")
    holds = m.get("holds") if isinstance(m, dict) else None
    if holds not in ("larger", "smaller", "settled"):
        return f"no history record ({m!r})"
    if holds != "settled" and holds != ("smaller" if fast else "larger"):
        return f"holds the {holds} history in a {'fast' if fast else 'slow or typical'} file"
    return None


def test_a_missing_or_garbled_history_record_is_a_fault():
    assert history_fault({"memory": {"holds": "larger"}}, fast=False) is None
    assert history_fault({"memory": {"holds": "settled"}}, fast=True) is None
    assert history_fault({"memory": {"holds": "larger"}}, fast=True)
    for d in ({}, {"memory": None}, {"memory": {}}, {"memory": {"holds": "larg"}}):
        assert history_fault(d, fast=False).startswith("no history record"), d
