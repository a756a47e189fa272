"""Liberty points and a cell's minimum VDDL per PVT, from the minimum-VDDL table.

A PVT of the sign-off set (char/corners.yaml `pvts`) covers the minimum-VDDL table's
conditions (char/minvddl.yaml) of its process section whose temperature and VPWR bracket
its own: the table's value itself where the PVT's is one, else the nearest below and the
nearest above (ss 100 C covers 25 and 125 C; tt 1.80 V covers 1.60 and 1.95 V). Anything
judged at a PVT is the worst over what it covers.

- The PVT's hs floor: the highest floor (the kit's own VDDL logic, ugdc.char.floors)
  over the conditions it covers and the table's drivers. Its lowest Liberty point is
  that floor rounded up to the next `floor_point_step` (char/corners.yaml): no point lies
  below what the kit's logic does there.
- A cell's minimum at the PVT: its worst nominal minimum over the covered conditions,
  raised (low-to-high shifters) by the mismatch search (ugdc.char.mismatch.hold) over
  them. A cell is in a PVT's Liberty file at a VDDL at or above it.

The figures are read from the committed reports/minvddl.md (ugdc.char.vddlreport), which
a test holds to a fresh run, as the targets read reports/figures.json."""
import math

from ..errors import UgdcError
from . import conditions, minvddl


def _bracket(value: float, grid, what: str, pvt: str) -> list:
    grid = sorted(float(g) for g in grid)
    if any(abs(value - g) < 1e-9 for g in grid):
        return [next(g for g in grid if abs(value - g) < 1e-9)]
    lo = [g for g in grid if g < value]
    hi = [g for g in grid if g > value]
    if not lo or not hi:
        raise UgdcError(f"{pvt}: {what} {value:g} lies outside the minimum-VDDL table's "
                        f"{what}s {grid[0]:g}..{grid[-1]:g} ({minvddl.TABLE.name})")
    return [lo[-1], hi[0]]


def covered(pvt: str) -> list:
    """[(section, 'temp vpwr')] of the table's conditions the PVT covers."""
    p = conditions.table()["pvts"].get(pvt)
    if p is None:
        raise UgdcError(f"unknown PVT '{pvt}'; PVTs are: "
                        f"{', '.join(conditions.table()['pvts'])}")
    t = minvddl.table()
    if p["models"] not in t["sections"]:
        raise UgdcError(f"{pvt}: process section {p['models']} is not in "
                        f"{minvddl.TABLE.name} sections")
    temps = _bracket(float(p["temp"]), t["temps"], "temperature", pvt)
    vpwrs = _bracket(float(p["vpwr"]), t["vpwr"], "VPWR", pvt)
    return [(p["models"], minvddl._cond_tag(tp, vp)) for tp in temps for vp in vpwrs]


def restrict(by_section: dict, pvt: str) -> dict:
    """{section: {'temp vpwr': v}} cut to the conditions the PVT covers."""
    out = {}
    for s, k in covered(pvt):
        if k not in by_section.get(s, {}):
            raise UgdcError(f"{pvt}: no value at {s} {k}")
        out.setdefault(s, {})[k] = by_section[s][k]
    return out


def floor_at(pvt: str, reference: dict) -> float:
    """The PVT's hs floor: the highest floor over the covered conditions and the drivers
    (reference: ugdc.char.floors.measure's {driver: {section: {tag: {'floor': V}}}})."""
    vals = [reference[d].get(s, {}).get(k, {}).get("floor") for d in reference
            for s, k in covered(pvt)]
    if not vals or not all(isinstance(v, (int, float)) for v in vals):
        raise UgdcError(f"{pvt}: an hs floor is missing")
    return max(vals)


def point_above(floor: float) -> float:
    """The floor rounded up to the next floor_point_step (a floor on the step is kept)."""
    step = conditions.table()["floor_point_step"]
    return round(math.ceil(round(floor / step, 6)) * step, 2)


def cell_min(cell: str, pvt: str):
    """A shifter's minimum VDDL at the PVT (V), from the committed report; None for a
    cell that is not a shifter. A shifter the report does not hold is an error: a Liberty
    file cannot place it."""
    from ..spec import spec
    if not spec(cell).kind.startswith("level_shifter"):
        return None
    from .vddlreport import REPORT, reported_pvt_min
    v = reported_pvt_min(cell, pvt)
    if v is None:
        raise UgdcError(f"{cell}: no minimum VDDL at {pvt} in {REPORT.name}: run "
                        "`make minvddl`")
    return v
