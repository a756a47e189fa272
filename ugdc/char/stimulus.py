"""What a cell's bench does: a sequence of input vectors, one per time slot, that visits
every input combination and toggles every input in both directions wherever that toggles
an output; and the arcs to measure on those toggles. Derived from the cell's FUNCTION."""
import itertools
import re
from dataclasses import dataclass

from ..cells import source


@dataclass(frozen=True)
class Arc:
    related: str      # input pin
    pin: str          # output pin
    sense: str        # positive_unate / negative_unate
    when: dict        # the other inputs' values
    rise_slot: int    # slot whose input edge makes the output rise
    fall_slot: int


def evaluate(expr: str, values: dict) -> int:
    """A Liberty boolean expression (!, &, |, *, +, ^, parentheses) on 0/1 values."""
    py = expr.replace("!", " not ").replace("&", " and ").replace("*", " and ")
    py = py.replace("|", " or ").replace("+", " or ").replace("^", " != ")
    names = sorted(set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expr)), key=len, reverse=True)
    for n in names:
        py = re.sub(rf"\b{n}\b", str(int(values[n])), py)
    return int(bool(eval(py, {"__builtins__": {}})))


def inputs(cell: str) -> list:
    return [p for p, d in source(cell).PINS.items() if d == "INPUT"]


def outputs(cell: str) -> list:
    return [p for p, d in source(cell).PINS.items() if d == "OUTPUT"]


def function(cell: str) -> dict:
    return dict(getattr(source(cell), "FUNCTION", {}))


def plan(cell: str):
    """(vectors, arcs): vectors[k] is the input assignment of slot k (slot 0 the start)."""
    ins, fn = inputs(cell), function(cell)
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
    return vectors, arcs
