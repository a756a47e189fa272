"""What a cell's bench does: a sequence of input vectors, one per time slot, that visits
every input combination and toggles every input in both directions wherever that toggles
an output; and the arcs to measure on those toggles. Derived from the cell's FUNCTION."""
import itertools
from dataclasses import dataclass

from ..spec import evaluate, parse_function
from .dut import dut


@dataclass(frozen=True)
class Arc:
    related: str      # input pin
    pin: str          # output pin
    sense: str        # positive_unate / negative_unate
    when: dict        # the other inputs' values
    rise_slot: int    # slot whose input edge makes the output rise
    fall_slot: int


def inputs(key: str) -> list:
    return list(dut(key).inputs)


def outputs(key: str) -> list:
    return list(dut(key).outputs)


def plan(cell: str):
    """(vectors, arcs): vectors[k] is the input assignment of slot k (slot 0 the start)."""
    d = dut(cell)
    ins = list(d.inputs)
    fn = {o: parse_function(e, ins) for o, e in d.function.items()}
    vectors = [{p: 0 for p in ins}]
    arcs = []

    def go(v):
        if v != vectors[-1]:
            vectors.append(dict(v))

    for p in ins:
        others = [q for q in ins if q != p]
        for side in itertools.product((0, 1), repeat=len(others)):
            s = dict(zip(others, side))
            for o, expr in fn.items():
                lo, hi = evaluate(expr, {**s, p: 0}), evaluate(expr, {**s, p: 1})
                if lo == hi or any(a.related == p and a.pin == o for a in arcs):
                    continue
                go({**s, p: 0})
                go({**s, p: 1})
                up = len(vectors) - 1
                go({**s, p: 0})
                down = len(vectors) - 1
                arcs.append(Arc(p, o, "positive_unate" if hi else "negative_unate", s,
                                up if hi else down, down if hi else up))
    for combo in itertools.product((0, 1), repeat=len(ins)):
        v = dict(zip(ins, combo))
        if v not in vectors:
            go(v)
    # each input's own power: a rise and a fall of it in a state where no output
    # depends on it (an isolation cell's enable with the data input at its clamp side)
    for p in ins:
        others = [q for q in ins if q != p]
        for side in itertools.product((0, 1), repeat=len(others)):
            s = dict(zip(others, side))
            if all(evaluate(e, {**s, p: 0}) == evaluate(e, {**s, p: 1}) for e in fn.values()):
                go({**s, p: 0})
                go({**s, p: 1})
                go({**s, p: 0})
                break
    return vectors, arcs


@dataclass(frozen=True)
class Quiet:
    """An input edge that changes no output: its energy is the input pin's own power."""
    pin: str
    edge: str         # rise / fall (the input's)
    slot: int
    when: dict        # the other inputs' values


def quiet_toggles(cell: str) -> list:
    """The first slot of each (input, edge) that toggles only that input and no output."""
    d = dut(cell)
    ins = list(d.inputs)
    fn = {o: parse_function(e, ins) for o, e in d.function.items()}
    vectors, _ = plan(cell)
    out, seen = [], set()
    for k in range(1, len(vectors)):
        a, b = vectors[k - 1], vectors[k]
        moved = [p for p in ins if a[p] != b[p]]
        if len(moved) != 1 or any(evaluate(f, a) != evaluate(f, b) for f in fn.values()):
            continue
        p = moved[0]
        edge = "rise" if b[p] else "fall"
        if (p, edge) not in seen:
            seen.add((p, edge))
            out.append(Quiet(p, edge, k, {q: b[q] for q in ins if q != p}))
    return out


@dataclass(frozen=True)
class Edge:
    """One input edge measured from a settled start: the input `pin` moves from state
    `pre` to state `post`; `out` the output it moves ('' for an input's own edge, which
    moves none), `out_edge` that output's rise/fall."""
    pin: str
    in_edge: str
    pre: dict
    post: dict
    out: str
    out_edge: str

    @property
    def id(self) -> str:
        """The edge in echoed keys: <pin>.<output>.<output edge>, or <pin>.own.<edge>."""
        return f"{self.pin}.{self.out or 'own'}.{self.out_edge or self.in_edge}"


def edges(cell: str) -> list:
    """Every arc's rising and falling output edge (other inputs at the arc's `when`), then
    each input's own rise and fall where no output depends on it (quiet_toggles)."""
    out = []
    for a in plan(cell)[1]:
        for oe in ("rise", "fall"):
            ie = oe if a.sense == "positive_unate" else ("fall" if oe == "rise" else "rise")
            lo, hi = {**a.when, a.related: 0}, {**a.when, a.related: 1}
            pre, post = (lo, hi) if ie == "rise" else (hi, lo)
            out.append(Edge(a.related, ie, pre, post, a.pin, oe))
    for q in quiet_toggles(cell):
        lo, hi = {**q.when, q.pin: 0}, {**q.when, q.pin: 1}
        pre, post = (lo, hi) if q.edge == "rise" else (hi, lo)
        out.append(Edge(q.pin, q.edge, pre, post, "", ""))
    return out
