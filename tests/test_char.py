"""Characterization on the PEX netlists: the post-layout truth table at every corner
against the Verilog model run by Icarus, the minimum VDDL at ss against the stated one,
the committed Liberty against a fresh one, and OpenSTA timing a path through every cell."""
import json

import pytest

from ugdc import liberty, libread, paths, sta, verilog
from ugdc.char import conditions, engine, metrics
from ugdc.cells import all_cells
from ugdc.spec import spec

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
                for o, v in row["volts"].items()}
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


@pytest.mark.parametrize("corner", conditions.corners())
def test_post_layout_truth_table_matches_verilog(results, corner):
    checked = set()
    for cell in engine.cells_at(corner):
        model = {tuple(sorted(i.items())): o for i, o in verilog.truth_table(cell)}
        for key in ("truth", "dc"):       # after every edge, and at every operating point
            for ins, outs in _truth(results[corner], cell, corner, key):
                assert outs == model[tuple(sorted(ins.items()))], (cell, corner, key, ins, outs)
                checked.add((cell, key))
    # every cell rated there, both after its edges and at its operating points
    assert checked == {(c, k) for c in engine.cells_at(corner) for k in ("truth", "dc")}, \
        (corner, sorted(checked))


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


def untimed(got: dict, cells) -> list:
    """The cells OpenSTA gave no positive path delay through (or none at all)."""
    return [c for c in cells if not (got.get(c, {}).get("path_delay") or 0) > 0]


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
        currents = {l.split()[1]: float(l.split()[2]) for l in out.splitlines()
                    if l.startswith("I ")}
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
    if not r["max_capacitance"] > 0:
        return f"max_capacitance {r['max_capacitance']}"
    tr = r["transition_at_max_capacitance"]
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
        m = d.get("memory", {})
        if m.get("holds") in ("larger", "smaller"):
            seen += 1
            assert m["holds"] == ("smaller" if fast else "larger"), (cell, corner, m)
    if conditions.corner(corner).name == "tt":
        assert seen, "no cell with memory at tt: the recent history was not measured"
