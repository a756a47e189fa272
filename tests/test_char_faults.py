"""Planted faults in the characterization code itself, each caught by the independent
bench (tests/indep, which shares no stimulus or measurement code with ugdc.char): the
former fixed 10 ns slot (each edge 10 ns after the opposite one, not from a settled
start) and an energy window cut to half that slot. The unfaulted characterization of
the same cell at the same point agrees with the bench (the control)."""
import copy

import pytest

from indep import bench
from ugdc import liberty
from ugdc.char import conditions, deck, engine
from ugdc.spec import spec

# a clock shifter: its latch node creeps after A rises (cell_fall depends on the history)
# and its supply current has a tail (internal energy depends on the window)
CELL, POINT = "lsclk_lh_2", "tt"
SLOT = 10e-9          # the former characterization's fixed slot (s)


@pytest.fixture(scope="module")
def measured():
    return bench.measure([CELL], POINT)


def _compare(res, measured):
    return bench.compare(liberty.render(res, [spec(CELL)]), CELL, POINT, measured)


def test_the_unfaulted_characterization_agrees_with_the_bench(measured):
    assert _compare(engine.run(POINT, [CELL], name="fault_none"), measured) == []


def test_a_fixed_10ns_slot_is_caught(measured, monkeypatch):
    """Every edge 10 ns after the opposite one: its cell_fall is the former, optimistic
    one."""
    orig = deck.settled_edges
    monkeypatch.setattr(deck, "settled_edges",
                        lambda *a, **k: orig(*a, **{**k, "before": SLOT}))
    fails = _compare(engine.run(POINT, [CELL], name="fault_slot"), measured)
    assert any("cell_fall" in f for f in fails), fails


def test_an_energy_window_cut_to_half_the_slot_is_caught(measured, monkeypatch):
    """Every edge's energy and input charge taken over half the former slot after the
    edge, whether settled or not."""
    t = copy.deepcopy(conditions.table())
    half = SLOT / 2 * 1e9
    t["settle"]["probes_ns"] = sorted(set(t["settle"]["probes_ns"]) | {half})
    monkeypatch.setattr(conditions, "table", lambda: t)
    orig = engine.settled

    def cut(x, c, vals, e, tag, vtag=None):
        got = orig(x, c, vals, e, tag, vtag)
        if got is None:
            return None
        win, q, outs = got
        pr = t["settle"]["probes_ns"]
        k_w = min(range(len(pr)), key=lambda k: abs(pr[k] * 1e-9 - win))
        k_h = pr.index(half)
        head = tag.split()
        tail = ["tail", head[0]] if head[0].isdigit() else [head[0], "tail"]
        kf = pr.index(t["settle"]["fast_ns"])
        raw = lambda k, s: vals[(x, "at", e.id, *(head if k <= kf else tail), str(k), f"q:{s}")]
        # the settled current from the unfaulted window's charge and its raw one
        cur = {s: (raw(k_w, s) - q[s]) / win for s in q} if k_w <= kf else None
        if cur is None:          # a tail window: the DC current from the DC points
            k_post = deck.states_of(x).index(e.post)
            cur = {s: vals[(x, "leak" if s in deck.SUPPLIES else "dcin", s, str(k_post))]
                   for s in q}
        return half * 1e-9, {s: raw(k_h, s) - cur[s] * half * 1e-9 for s in q}, outs

    monkeypatch.setattr(engine, "settled", cut)
    fails = _compare(engine.run(POINT, [CELL], name="fault_window"), measured)
    assert any("power" in f for f in fails), fails
