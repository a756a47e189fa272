"""The settled plan of characterization (char/corners.yaml `settle`, `history`): an edge's
window ends at the first probe where the cell is within the stated tolerances of its
post-edge DC point, a run that never settles is a named error, the two histories are
combined by the stated rule, and the max_capacitance search must end at the limit.
Each limit has a case just inside it (passes) and just past it, on each side (fails)."""
import copy

import pytest

from ugdc.char import conditions, deck, engine
from ugdc.char.stimulus import edges
from ugdc.errors import UgdcError

CELL = "ls_lh_1"


def _table():
    return conditions.table()


def _edge(out_edge="rise"):
    return next(e for e in edges(CELL) if e.out and e.out_edge == out_edge)


def _vals(node_off=0.0, cur_off=0.0, cur_dc=-1e-10, settle_at=1):
    """Synthetic echoes of one settled edge of ls_lh_1 at point '0 0': DC points of both
    states, and probes that sit `node_off` (V) and `cur_off` (A) from the DC point from
    probe `settle_at` on (far from it before)."""
    st = _table()["settle"]
    e = _edge()
    k_post = deck.states_of(CELL).index(e.post)
    vals = {}
    nodes = deck.state_nodes(CELL)
    for k in range(len(deck.states_of(CELL))):
        for nd in nodes:
            vals[(CELL, "dcnode", nd, str(k))] = 1.0
        vals[(CELL, "dc", "X", str(k))] = 1.8
        for s in deck.SUPPLIES:
            vals[(CELL, "leak", s, str(k))] = cur_dc
        vals[(CELL, "dcin", "A", str(k))] = cur_dc
    kf = st["probes_ns"].index(st["fast_ns"])
    for k, w in enumerate(st["probes_ns"]):
        far = k < settle_at
        for tag in (("0", "0"), ("tail", "0")):
            if (k > kf and tag[0] == "0") or (k < kf and tag[0] == "tail"):
                continue
            pk = (CELL, "at", e.id, *tag, str(k))
            for nd in nodes:
                vals[pk + (f"v:{nd}",)] = 1.0 + (0.5 if far else node_off)
            vals[pk + ("v:X",)] = 1.8
            for s in list(deck.SUPPLIES) + ["A"]:
                vals[pk + (f"i:{s}",)] = cur_dc + (1e-6 if far else cur_off)
                vals[pk + (f"q:{s}",)] = -1e-14 * (k + 1)
                if tag[0] == "tail":     # the tail's charge against its held copy's
                    vals[pk + (f"d:{s}",)] = -1e-15 * (k + 1)
    assert k_post is not None
    return vals


def _window(**kw):
    c = conditions.corner("tt")
    got = engine.settled(CELL, c, _vals(**kw), _edge(), "0 0")
    return got[0]


def test_window_ends_at_the_first_settled_probe():
    pr = _table()["settle"]["probes_ns"]
    assert _window(settle_at=2) == pytest.approx(pr[2] * 1e-9)
    assert _window(settle_at=6) == pytest.approx(pr[6] * 1e-9)   # from the tail run


@pytest.mark.parametrize("sign", [1, -1])
def test_node_tolerance_bites_on_each_side(sign):
    st = _table()["settle"]
    tol = st["node_frac"] * conditions.corner("tt").vpwr
    pr = st["probes_ns"]
    assert _window(node_off=sign * 0.99 * tol, settle_at=1) == pytest.approx(pr[1] * 1e-9)
    with pytest.raises(UgdcError, match="not settled"):
        _window(node_off=sign * 1.01 * tol, settle_at=1)


@pytest.mark.parametrize("sign", [1, -1])
def test_current_tolerances_bite_on_each_side(sign):
    st = _table()["settle"]
    pr = st["probes_ns"]
    # a large DC current: the relative tolerance
    big = -1e-6
    rel = st["current_rel"] * abs(big)
    assert _window(cur_dc=big, cur_off=sign * 0.99 * rel) == pytest.approx(pr[1] * 1e-9)
    with pytest.raises(UgdcError, match="not settled"):
        _window(cur_dc=big, cur_off=sign * 1.01 * rel)
    # a DC current below the absolute floor: ABSTOL
    small = -1e-14
    ab = st["current_abs"]
    assert _window(cur_dc=small, cur_off=sign * 0.99 * ab) == pytest.approx(pr[1] * 1e-9)
    with pytest.raises(UgdcError, match="not settled"):
        _window(cur_dc=small, cur_off=sign * 1.01 * ab)


def test_window_charge_takes_off_the_settled_current():
    c = conditions.corner("tt")
    vals = _vals(cur_dc=-2e-9, settle_at=2)
    win, q, _ = engine.settled(CELL, c, vals, _edge(), "0 0")
    assert q["VPWR"] == pytest.approx(-1e-14 * 3 - (-2e-9) * win)
    # past fast_ns: the own run's excess up to there, then the tail's against its held
    # copy (no settled current taken off again)
    st = _table()["settle"]
    kf = st["probes_ns"].index(st["fast_ns"])
    win, q, _ = engine.settled(CELL, c, _vals(cur_dc=-2e-9, settle_at=kf + 2), _edge(), "0 0")
    want = (-1e-14 * (kf + 1) - (-2e-9) * st["fast_ns"] * 1e-9) + (-1e-15 * (kf + 3)
                                                                  + 1e-15 * (kf + 1))
    assert q["VPWR"] == pytest.approx(want)


def test_an_edge_that_never_settles_is_named_in_a_real_run(monkeypatch):
    """ls_lh_1's rising output at ss -40 C: OUT creeps towards its DC value for far
    longer than a microsecond. With the probes cut to the first microsecond the edge is
    reported not settled, naming cell, corner and edge; with the table's probes it
    settles."""
    t = copy.deepcopy(_table())
    cut = [w for w in t["settle"]["probes_ns"] if w <= t["settle"]["fast_ns"]]
    c = conditions.corner("ss")
    vals = engine.settled_values("ss", CELL, points=[(0, 0)], extras=False,
                                 name="settled_gate_ss")
    e = _edge("rise")
    assert engine.settled(CELL, c, vals, e, "0 0") is not None
    t["settle"]["probes_ns"] = cut
    monkeypatch.setattr(conditions, "table", lambda: t)
    with pytest.raises(UgdcError, match=rf"{CELL} \(ss\): edge {e.id} at 0 0 not settled"):
        engine.settled(CELL, c, vals, e, "0 0")


# ---- histories --------------------------------------------------------------------------

def _history(rel, corner):
    """ls_lh_1's results with every settled entry 1.0 (ns) and every recent one 1 + rel."""
    t = _table()
    c = conditions.corner(corner)
    n, m = len(t["slews"]), len(t["loads"])
    qs = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    cell = {"arcs": [{q: [[1.0] * m for _ in range(n)] for q in qs}]}
    vals, recent = {}, {}
    for q in qs:
        for i in range(n):
            for j in range(m):
                vals[(CELL, q, "A", "X", str(i), str(j))] = 1e-9
                recent[(CELL, "recent_" + q, "A", "X", str(i), str(j))] = (1 + rel) * 1e-9
    engine.apply_history(CELL, c, t, cell, vals, recent)
    return cell["arcs"][0]["cell_fall"][2][2], cell["memory"]


@pytest.mark.parametrize("corner,fast", [("ss", False), ("tt", False),
                                         ("ff_n40C_1v95_lv1v32", True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_history_rule_bites_just_past_memory_rel(corner, fast, sign):
    lim = _table()["history"]["memory_rel"]
    inside, _ = _history(sign * 0.95 * lim, corner)
    assert inside == pytest.approx(1.0)                 # within: the settled value
    past, mem = _history(sign * 1.05 * lim, corner)
    recent = 1 + sign * 1.05 * lim
    want = min(1.0, recent) if fast else max(1.0, recent)
    assert past == pytest.approx(want)
    assert mem["holds"] == ("smaller" if fast else "larger")


# ---- max_capacitance ----------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_max_capacitance_search_must_end_at_the_limit(sign):
    t = _table()
    c = conditions.corner("tt")
    lim = t["max_transition_ns"]
    ok = {(CELL, "max_capacitance"): 0.1e-12,
          (CELL, "transition_at_max_capacitance"): lim * (1 + sign * 0.99 * engine.MAX_CAP_REL) * 1e-9}
    assert engine._max_cap(CELL, c, t, ok)["max_capacitance"] == pytest.approx(0.1)
    bad = dict(ok)
    bad[(CELL, "transition_at_max_capacitance")] = lim * (1 + sign * 1.01 * engine.MAX_CAP_REL) * 1e-9
    with pytest.raises(UgdcError, match="max_capacitance search ended"):
        engine._max_cap(CELL, c, t, bad)


# ---- a check that cannot run fails ------------------------------------------------------

@pytest.mark.parametrize("name", ["dcnode", "leak", "dcin", "dc"])
def test_a_missing_or_unread_dc_point_is_an_error(name):
    """The window is judged against the post-edge DC point: a DC value the run did not
    echo (absent) or echoed unread (None, as engine._values keeps it) is a named error,
    never a window."""
    e = _edge()
    k_post = str(deck.states_of(CELL).index(e.post))
    for unread in (False, True):
        vals = _vals()
        key = next(k for k in vals if k[1] == name and k[3] == k_post)
        if unread:
            vals[key] = None
        else:
            del vals[key]
        with pytest.raises(UgdcError, match=rf"{CELL} \(tt\): no DC point of state"):
            engine.settled(CELL, conditions.corner("tt"), vals, e, "0 0")


def test_a_history_not_measured_is_an_error():
    """The history rule compares two measurements of each entry: one the recent run did
    not give (absent or unread) is a named error, never the settled value."""
    t = _table()
    c = conditions.corner("tt")
    cell = {"arcs": [{q: [[1.0] * len(t["loads"]) for _ in t["slews"]]
                      for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}]}
    for unread in (False, True):
        vals, recent = {}, {}
        for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            for i in range(len(t["slews"])):
                for j in range(len(t["loads"])):
                    vals[(CELL, q, "A", "X", str(i), str(j))] = 1e-9
                    recent[(CELL, "recent_" + q, "A", "X", str(i), str(j))] = 1e-9
        key = (CELL, "recent_cell_fall", "A", "X", "2", "2")
        if unread:
            recent[key] = None
        else:
            del recent[key]
        with pytest.raises(UgdcError, match="cell_fall A->X at 2 2 not measured in both"):
            engine.apply_history(CELL, c, t, cell, vals, recent)


@pytest.mark.parametrize("key", ["max_capacitance", "transition_at_max_capacitance"])
def test_a_max_capacitance_search_not_measured_is_an_error(key):
    """Either number of the search missing (or unread): a named error, never a limit."""
    t = _table()
    c = conditions.corner("tt")
    lim = t["max_transition_ns"]
    v = {(CELL, "max_capacitance"): 0.1e-12,
         (CELL, "transition_at_max_capacitance"): lim * 1e-9}
    for unread in (False, True):
        bad = dict(v)
        if unread:
            bad[(CELL, key)] = None
        else:
            del bad[(CELL, key)]
        with pytest.raises(UgdcError, match=rf"{CELL} \(tt\): max_capacitance not measured"):
            engine._max_cap(CELL, c, t, bad)
