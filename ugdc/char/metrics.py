"""Figures read from the characterization results (build/char/<corner>.json), for the
tests, the summary and the datasheets: one definition of each."""
import json
import math

from ..errors import UgdcError
from . import conditions, engine
from .dut import dut
from .stimulus import plan

# the point the one-line figures are quoted at: second slew (0.04 ns), third load (8 fF)
SLEW_I, LOAD_J = 1, 2


def results(corner: str) -> dict:
    return json.loads(engine.result_path(corner).read_text())


def entry(res: dict, key: str) -> dict:
    return (res["kit"] if key.startswith("kit_") else res["cells"])[key]


def logic(v, rail, frac=None):
    """1, 0, or None (neither within frac of a rail)."""
    frac = conditions.table()["vddl_sweep"]["rail_frac"] if frac is None else frac
    if v is None:
        return None
    if v >= (1 - frac) * rail:
        return 1
    if v <= frac * rail:
        return 0
    return None


def model_table(key: str) -> dict:
    """inputs (sorted tuple) -> expected outputs, from the FUNCTION (ours or the kit's)."""
    from ..spec import assignments, evaluate, parse_function
    d = dut(key)
    fns = {o: parse_function(e, list(d.inputs)) for o, e in d.function.items()}
    return {tuple(sorted(a.items())): {o: evaluate(f, a) for o, f in fns.items()}
            for a in assignments(list(d.inputs))}


def lowest_vddl(res: dict, key: str):
    """The lowest VDDL down to which, from the nominal, every output in every slot
    reaches its rail (10 %/90 %) within the sweep's settle time; None if it fails at once."""
    c = conditions.corner(res["corner"])
    d = dut(key)
    want = model_table(key)
    vectors, _ = plan(key)
    sweep = entry(res, key).get("vddl_sweep")
    if not sweep:
        raise UgdcError(f"{key} ({res['corner']}): no VDDL sweep in the results")
    low = None
    for vd in sorted(sweep, key=float, reverse=True):
        # every output in every slot: one the sweep did not echo is no pass
        slots = {o: {int(k) for k in sweep[vd].get(o, {})} for o in d.outputs}
        gone = [(o, k) for o in d.outputs for k in range(len(vectors)) if k not in slots[o]]
        if gone:
            raise UgdcError(f"{key} ({res['corner']}): VDDL sweep at {vd} V has no level "
                            f"of {gone[0][0]} in slot {gone[0][1]}")
        for o, by_slot in sweep[vd].items():
            rail = float(vd) if d.domain[o] == "VDDL" else c.vpwr
            for k, v in by_slot.items():
                if logic(v, rail) != want[tuple(sorted(vectors[int(k)].items()))][o]:
                    return low
        low = float(vd)
    return low


def arc(res, key, related=None):
    arcs = entry(res, key)["arcs"]
    return next(a for a in arcs if related in (None, a["related_pin"]))


def delays(res, key, related=None, i=SLEW_I, j=LOAD_J):
    a = arc(res, key, related)
    return a["cell_rise"][i][j], a["cell_fall"][i][j]


def input_cap(res, key, pin):
    p = entry(res, key)["pins"][pin]
    return (p["rise_capacitance"] + p["fall_capacitance"]) / 2


def energy_per_cycle(res, key, related=None, i=SLEW_I, j=LOAD_J):
    """pJ drawn from all supplies over one rise and one fall of the output driven by
    `related`: internal energies plus the load's C V^2."""
    a = arc(res, key, related)
    c = conditions.corner(res["corner"])
    v_out = c.vddl if dut(key).domain[a["pin"]] == "VDDL" else c.vpwr
    parts = [a["internal_power"][s][edge][i][j] for s in a["internal_power"]
             for edge in ("rise", "fall")]
    if None in parts:        # a kit cell that did not switch at this point
        return None
    return sum(parts) + res["loads"][j] * v_out ** 2


def leakage(res, key):
    """nW, mean over the input states of the sum over supplies."""
    lk = entry(res, key)["leakage"]
    return sum(sum(v for k, v in l.items() if k != "when") for l in lk) / len(lk)


def vddl_swing(res, key) -> dict:
    """{output: (lowest, highest) volts over the operating points} for each output in
    the VDDL domain (a reduced-swing output); {} for a cell without one."""
    d = dut(key)
    outs = [o for o in d.outputs if d.domain[o] == "VDDL"]
    if not outs:
        return {}
    dc = entry(res, key).get("dc")
    levels = {o: [r.get("volts", {}).get(o) for r in dc or []] for o in outs}
    bad = [o for o, vs in levels.items()
           if not vs or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in vs)]
    if bad:     # a missing or unread operating point is no swing
        raise UgdcError(f"{key} ({res.get('corner')}): no level of {bad[0]} at every "
                        "operating point in the results")
    return {o: (min(vs), max(vs)) for o, vs in levels.items()}
