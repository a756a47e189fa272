"""Comparing the independent bench's measurements (tests/indep/bench.py) with a Liberty
text (every entry type) and with reports/figures.json: lists of disagreements, one line
each, [] when everything agrees."""
import json

from ugdc.char import conditions

from . import bench, libtables

# Tolerances, relative to the measured value (why each):
TOL = {
    # delays and transitions: two simulators of the same netlist and models differ by
    # their time-step control and threshold interpolation (about 1 % measured here
    # against tighter runs), and the history choice adds up to 2 %
    "delay": 0.05, "transition": 0.05,
    # capacitance: a charge over a swing, the same integration error as the energies of
    # the input's own source, but no large subtraction in it
    "capacitance": 0.05,
    # internal energy (arcs and input pins): a difference of two large numbers on a
    # rising output (the supply energy less C*V^2) and a settled-current subtraction
    # over a long window
    "energy": 0.10,
    # leakage: a DC operating point, the same in any simulator within its tolerances
    "leakage": 0.05,
    # the transition at max_capacitance against max_transition
    "max_transition": 0.03,
}
# Floors for near-zero entries, each a fraction of a quantity of the same arc or cell.
# ENERGY_FLOOR: of the edge's largest rail energy at that index point. An entry whose
# rail flows cancel (a VPWR energy of a high-to-low shifter's fast edge) has a net near
# zero that moves by a small fraction of that between this bench and a run with ten
# times tighter tolerances (tests/test_indep.py::test_time_step); 0.2 % of the largest
# rail. The smallest real entries are above it (an enable edge's VDDL energy of
# ls_lh_en, 0.2-0.5 %), so a factor 2 on them still fails; below it are only rails an
# edge hardly touches (an isolation cell's VDDL strap, coupling).
# LEAK_FLOOR: of the cell's largest state leakage; a rail a state does not use (VDDL of
# an isolation cell) sits at the simulator's numerical floor.
ENERGY_FLOOR = 0.002
LEAK_FLOOR = 0.001
# figures.json's swing_V of a reduced-swing output against the bench's DC levels: each
# end within this fraction of the output's rail
SWING_TOL = 0.01
# figures.json's numbers from the Liberty: written with this many significant digits
FIGURE_DIGITS = 4
TIMING = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
          ("transition", "rise"): "rise_transition", ("transition", "fall"): "fall_transition"}


def memory_rel() -> float:
    return float(conditions.table()["history"]["memory_rel"])


def slow_point(point) -> bool:
    """The history rule of a point's file: the fast PVTs (history.fast_pvts) hold the
    smaller of two histories, the others (slow, typical) the larger."""
    return bench.corner(point).pvt not in conditions.table()["history"]["fast_pvts"]


def expected_timing(entry: dict, q: str, slow: bool) -> float:
    """The value a file holds: the settled one, unless the recent history differs by
    more than memory_rel (then the larger in a slow file, the smaller in a fast one)."""
    s, r = entry["settled"][q], entry.get("recent", {}).get(q)
    if r is None or abs(r / s - 1) <= memory_rel():
        return s
    return max(s, r) if slow else min(s, r)


def _differs(lib, ours, tol, floor=0.0):
    """Outside the tolerance, taken relative to the measured value (the reference),
    or outside the floor for entries near zero."""
    return abs(lib - ours) > max(tol * abs(ours), floor)


def _fmt(cell, point, entry, where, lib, ours, tol):
    dev = (lib - ours) / abs(ours) if ours else float("inf")
    return (f"{cell} {point} {entry} {where}: liberty {lib:.5g}, measured {ours:.5g} "
            f"(liberty {dev:+.1%} of measured; tolerance {tol:.0%})")


def interp_transition(curve, load):
    """The transition at a load, piecewise linear through the measured (load,
    transition) points, extended linearly beyond them."""
    pts = sorted(curve)
    k = 1
    while k < len(pts) - 1 and pts[k][0] < load:
        k += 1
    (c0, t0), (c1, t1) = pts[k - 1], pts[k]
    return t0 + (t1 - t0) * (load - c0) / (c1 - c0)


def pin_caps(edges: dict) -> dict:
    """{'rise': pF, 'fall': pF} of an input: its arc's smallest-load, smallest-slew
    edge (the charge hardly depends on the point: within 0.5 % across the table)."""
    out = {}
    for e, pts in edges.items():
        out[e] = pts[min(pts, key=lambda sl: (sl[1], sl[0]))]
    return out


def pin_power_floor(pp: dict) -> float:
    """The near-zero floor of an input's own energies: ENERGY_FLOOR of its largest
    rail energy over its edges and slews (its rails cancel too: an input edge moves
    charge from one rail to another through coupling)."""
    return ENERGY_FLOOR * max(abs(x) for e in pp.values() for r in e.values()
                              for x in r.values())


def compare(liberty_text: str, cell: str, point: str, measured: dict, tol=None,
            skip=(), foundry_energy=False) -> list:
    """Every disagreement between a Liberty text and the measurement of cell at point
    (measured: bench.measure()'s dict, or its entry for the cell); [] when they agree.
    tol overrides TOL; skip leaves out entry families ('leakage', 'max_capacitance',
    'pin_power'); foundry_energy reads internal power the way the kit's hs Liberty
    states it (supply energy less half C*V^2 on both edges, one table for all rails)."""
    m = measured.get(cell, measured)
    tol = {**TOL, **(tol or {})}
    name = m["libname"]
    try:
        cv = libtables.CellView(liberty_text, name)
    except KeyError:
        return [f"{cell} {point}: no cell {name} in the Liberty"]
    slow = slow_point(point)
    out = []
    for (o, p), sense in m["sense"].items():
        got = cv.sense.get((o, p))
        if got != sense:
            out.append(f"{cell} {point} {o}<-{p} timing_sense: liberty {got}, function "
                       f"gives {sense}")
    for (o, p) in set(cv.sense) - set(m["sense"]):
        out.append(f"{cell} {point} {o}<-{p}: a timing arc the function does not have")
    for key, entry in m["timing"].items():
        o, p, edge, slew, load = key
        where = f"{o}<-{p} at slew {slew} ns, load {load} pF"
        for q in ("delay", "transition"):
            kind = TIMING[(q, edge)]
            tab = cv.tables.get((o, p, kind))
            lib = tab.at(slew, load) if tab else None
            ours = expected_timing(entry, q, slow)
            if lib is None:
                out.append(f"{cell} {point} {kind} {where}: no such entry in the Liberty")
            elif _differs(lib, ours, tol[q]):
                out.append(_fmt(cell, point, kind, where, lib, ours, tol[q]))
        # internal energy, per rail (or, the kit's way, one table for the cell)
        e = m["energy"][key]
        floor = ENERGY_FLOOR * max(abs(x) for x in e.values())
        kind = f"{edge}_power"
        if foundry_energy:
            half = 0.5 * load * m["volts"][m["domain"][o]] ** 2
            wants = {None: sum(e.values()) + (half if edge == "rise" else -half)}
        else:
            wants = dict(e)
        for rail in sorted(set(wants) | {r for (oo, pp, r, ee) in cv.power
                                          if (oo, pp, ee) == (o, p, edge)}, key=str):
            tab = cv.power.get((o, p, rail, edge))
            lib = tab.at(slew, load) if tab else None
            ours = wants.get(rail)
            label = f"{kind} ({rail})" if rail else kind
            if lib is None and ours is not None and abs(ours) > floor:
                out.append(f"{cell} {point} {label} {where}: no such entry in the Liberty "
                           f"(measured {ours:.5g})")
            elif ours is None and lib is not None:
                out.append(f"{cell} {point} {label} {where}: in the Liberty ({lib:.5g}), "
                           f"a rail this bench does not know")
            elif lib is not None and _differs(lib, ours, tol["energy"], floor):
                out.append(_fmt(cell, point, label, where, lib, ours, tol["energy"]))
    for p, edges in m["cap"].items():
        c = pin_caps(edges)
        attrs = [("rise_capacitance", c["rise"]), ("fall_capacitance", c["fall"])]
        if cv.num(p, "rise_capacitance") is None:       # only a mean (the kit's hs file)
            attrs = []
        attrs.append(("capacitance", (c["rise"] + c["fall"]) / 2))
        for a, ours in attrs:
            lib = cv.num(p, a)
            if lib is None:
                out.append(f"{cell} {point} {p} {a}: not in the Liberty")
            elif _differs(lib, ours, tol["capacitance"]):
                out.append(_fmt(cell, point, f"{p} {a}", "", lib, ours, tol["capacitance"]))
    if "pin_power" not in skip:
        out += _pin_power(cv, cell, point, m, tol["energy"])
    if "leakage" not in skip:
        out += _leakage(cv, cell, point, m, tol["leakage"])
    if "max_capacitance" not in skip:
        curves_of = bench.maxcap_curves(m)
        # an output the bench has no curve of is never passed unchecked
        for o in sorted({o for o, _ in m["sense"]} - set(curves_of)):
            out.append(f"{cell} {point} {o} max_capacitance: no transition curve measured")
        for o, curves in curves_of.items():
            lib = cv.num(o, "max_capacitance")
            if lib is None:
                out.append(f"{cell} {point} {o} max_capacitance: not in the Liberty")
                continue
            limit = cv.max_transition(o)
            worst = max(interp_transition(cu, lib) for cu in curves.values())
            if abs(worst - limit) > tol["max_transition"] * limit:
                out.append(f"{cell} {point} {o} max_capacitance: the slowest transition at "
                           f"liberty's {lib:.5g} pF is {worst:.4g} ns measured, the limit "
                           f"{limit:g} ns (tolerance {tol['max_transition']:.0%})")
    return out


def _pin_power(cv, cell, point, m, tol) -> list:
    """The inputs' own internal power: each Liberty group (pin, related_pg_pin, when)
    against the bench's edges of that pin in the quiet state its `when` holds, at the
    bench's slews; and every rail the bench measures above the floor must have a group.
    The floor for a missing group is the characterization's own (pin_power_floor_pJ:
    an input's energy below it everywhere is left out), within the tolerance."""
    out = []
    measured = m.get("pinpower", {})
    lead_floor = float(conditions.table()["pin_power_floor_pJ"])
    for (pin, side), pp in measured.items():
        floor = pin_power_floor(pp)
        state = dict(side)
        groups = {(r, w) for (pn, r, w, e) in cv.pin_power if pn == pin and
                  (w is None or bench.evaluate(w, {**state, pin: 0}))}
        rails = {r for e in pp.values() for x in e.values() for r in x}
        for rail in sorted(rails | {r for r, _ in groups}, key=str):
            mine = {(e, s): pp[e][s].get(rail) for e in pp for s in pp[e]}
            big = max(abs(x) for x in mine.values() if x is not None) if rail in rails else 0
            ws = [w for r, w in groups if r == rail]
            if not ws:
                if big > lead_floor * (1 + tol):
                    out.append(f"{cell} {point} {pin} internal_power ({rail}) when "
                               f"{state}: no group in the Liberty (measured up to "
                               f"{big:.4g} pJ)")
                continue
            if len(ws) > 1:
                out.append(f"{cell} {point} {pin} internal_power ({rail}): groups "
                           f"{ws} all hold in state {state}")
                continue
            if rail not in rails:
                out.append(f"{cell} {point} {pin} internal_power ({rail}) when {ws[0]}: "
                           f"a rail this bench does not know")
                continue
            for (e, s), ours in sorted(mine.items()):
                tab = cv.pin_power.get((pin, rail, ws[0], e))
                lib = tab.at(s) if tab else None
                label = f"{pin} {e}_power ({rail}) when {ws[0]}"
                if lib is None:
                    out.append(f"{cell} {point} {label} at slew {s} ns: no such entry in "
                               f"the Liberty (measured {ours:.5g})")
                elif _differs(lib, ours, tol, floor):
                    out.append(_fmt(cell, point, label, f"at slew {s} ns", lib, ours, tol))
    for (pin, rail, w, e) in cv.pin_power:
        if not any(p == pin and (w is None or bench.evaluate(w, {**dict(side), pin: 0}))
                   for p, side in measured):
            out.append(f"{cell} {point} {pin} {e}_power ({rail}) when {w}: no quiet state "
                       f"of the function matches")
    return out


def _leakage(cv, cell, point, m, tol):
    ins = sorted({p for s in m["leakage"] for p, _ in s})
    totals = {s: sum(r.values()) for s, r in m["leakage"].items()}
    floor = LEAK_FLOOR * max(abs(x) for x in totals.values())
    out = []
    for when, rail, lib in cv.leakage:
        states = [s for s in m["leakage"] if when is None or bench.evaluate(when, dict(s))]
        if not states:
            out.append(f"{cell} {point} leakage when {when}: no state of {ins} matches")
            continue
        ours = sum(m["leakage"][s][rail] if rail else totals[s] for s in states) / len(states)
        if _differs(lib, ours, tol, floor):
            out.append(_fmt(cell, point, f"leakage_power ({rail or 'total'})",
                            f"when {when}", lib, ours, tol))
    whens = [w for w, _, _ in cv.leakage]
    if len(whens) and None not in whens:
        missing = [s for s in m["leakage"] if not any(bench.evaluate(w, dict(s)) for w in whens)]
        if missing:
            out.append(f"{cell} {point} leakage_power: no group for state {dict(missing[0])}")
    lib = cv.attrs.get("cell_leakage_power")
    ours = sum(totals.values()) / len(totals)
    if lib is None:
        out.append(f"{cell} {point} cell_leakage_power: not in the Liberty")
        return out
    lib = libtables._number(lib, f"{cell} cell_leakage_power")
    if _differs(lib, ours, tol, floor):
        out.append(_fmt(cell, point, "cell_leakage_power", "", lib, ours, tol))
    return out


# ---- reports/figures.json ------------------------------------------------------------------

# Numbers of a cell's figures that are not the bench's: the minimum VDDL (a functional
# sweep with its own criterion, tests/test_minvddl.py) and the area of the kit cell it
# is compared with (area_ref_um2; not our cell).
FIGURES_NOT_MEASURED = ("min_vddl_V", "area_ref_um2")
FIGURES_TEXT = ("area_ref", "kit")


def rounding_limit(exact, digits=FIGURE_DIGITS):
    """How far a figure may be from the exact number it writes with `digits`
    significant digits: half a unit of the last digit, and a little more for the
    Liberty's own 6 digits that exact is summed from."""
    unit = 10 ** (int(f"{abs(exact):e}".split("e")[1]) - digits + 1)
    return 0.5 * unit + 1e-5 * abs(exact)


def _rounded_equal(fig, exact, digits=FIGURE_DIGITS):
    """fig is exact written with `digits` significant digits (rounding_limit)."""
    if exact == 0:
        return fig == 0
    return abs(fig - exact) <= rounding_limit(exact, digits)


def arc_of(name: str) -> tuple:
    """'A->X' -> (pin, output)."""
    p, o = name.split("->")
    return p, o


def cycle_energy(energies: dict, rise_key, fall_key, load, v_out) -> float:
    """A cycle's energy of an arc: its rising and falling output's internal energies on
    every rail, plus the load's C V^2."""
    return sum(energies[rise_key].values()) + sum(energies[fall_key].values()) + \
        load * v_out ** 2


def compare_figures(figs: dict, lib_texts: dict, measured: dict) -> list:
    """Every figure of our cells at the quoted points that is not the Liberty's number
    the bench checks (or derived from such numbers exactly), or, for the VDDL plot,
    not the bench's own measurement at one VDDL point; [] when all agree.
    figs: reports/figures.json; lib_texts: {quoted point: Liberty text}; measured:
    {(cell, point): measurement} holding every cell at each quoted point and at
    '<point>@<VDDL>' for the plot point checked (VDDL_PLOT_POINT)."""
    t = conditions.table()
    si, li = bench.quoted_index()
    out = []
    for q in conditions.quoted():
        if q not in figs:
            out.append(f"figures.json: no quoted point {q}")
            continue
        quote = figs[q].get("quote", {})
        slew, load = t["slews"][si], t["loads"][li]
        if (quote.get("slew_ns"), quote.get("load_pF")) != (slew, load):
            out.append(f"figures.json {q}: quote {quote}, the bench checks slew {slew} ns, "
                       f"load {load} pF (index {si}, {li})")
        for cell, f in figs[q].get("cells", {}).items():
            m = measured.get((cell, q))
            where = f"figures.json {q} {cell}"
            if m is None:
                out.append(f"{where}: a cell the bench did not measure at {q}")
                continue
            cv = libtables.CellView(lib_texts[q], m["libname"])
            for key in f:
                if key not in ("arcs", "input_cap_pF", "leakage_nW", "vs_vddl", "area_um2",
                               "swing_V") + FIGURES_NOT_MEASURED + FIGURES_TEXT:
                    out.append(f"{where}: '{key}', a number this check does not know")
            for pin, fig in f.get("input_cap_pF", {}).items():
                r, fl = cv.num(pin, "rise_capacitance"), cv.num(pin, "fall_capacitance")
                if pin not in m["cap"] or r is None or fl is None:
                    out.append(f"{where} input_cap_pF {pin}: not a capacitance the bench "
                               f"checks")
                elif not _rounded_equal(fig, (r + fl) / 2):
                    out.append(f"{where} input_cap_pF {pin}: {fig}, the Liberty's mean of "
                               f"rise and fall capacitance {(r + fl) / 2:.6g}")
            for arc, nums in f.get("arcs", {}).items():
                pin, o = arc_of(arc)
                v_out = m["volts"][m["domain"][o]]
                keys = {e: (o, pin, e, slew, load) for e in ("rise", "fall")}
                if any(k not in m["timing"] for k in keys.values()):
                    out.append(f"{where} {arc}: the bench does not check slew {slew}, load "
                               f"{load}")
                    continue
                for name, fig in nums.items():
                    if name in ("cell_rise_ns", "cell_fall_ns"):
                        tab = cv.tables.get((o, pin, name[:-3]))
                        lib = tab.at(slew, load) if tab else None
                    elif name == "energy_per_cycle_pJ":
                        e = {k: {r: tab.at(slew, load) for (oo, pp, r, ee), tab in
                                 cv.power.items() if (oo, pp, ee) == (o, pin, k)}
                             for k in ("rise", "fall")}
                        lib = cycle_energy(e, "rise", "fall", load, v_out)
                    else:
                        out.append(f"{where} {arc} {name}: a number this check does not "
                                   f"know")
                        continue
                    if lib is None or not _rounded_equal(fig, lib):
                        out.append(f"{where} {arc} {name}: {fig}, from the Liberty "
                                   f"{lib if lib is None else f'{lib:.6g}'}")
            if "leakage_nW" in f:
                states = list(m["leakage"])
                per = [sum(v for w, _, v in cv.leakage
                           if w is None or bench.evaluate(w, dict(s))) for s in states]
                lib = sum(per) / len(per)
                if not _rounded_equal(f["leakage_nW"], lib):
                    out.append(f"{where} leakage_nW: {f['leakage_nW']}, from the Liberty's "
                               f"states {lib:.6g}")
            if "area_um2" in f:
                a = cv.attrs.get("area")
                if a is None or not _rounded_equal(f["area_um2"], float(a)):
                    out.append(f"{where} area_um2: {f['area_um2']}, the Liberty's area {a}")
            for o, (lo, hi) in f.get("swing_V", {}).items():
                rail = m["volts"][m["domain"][o]]
                dc = [x["nodes"][f"v({o})"] for x in m["dc"].values()]
                if not (dc and _numbers(lo, hi)):
                    out.append(f"{where} swing_V {o}: [{lo}, {hi}], measured at DC {dc}: "
                               "no numbers to compare")
                elif abs(min(dc) - lo) > SWING_TOL * rail or abs(max(dc) - hi) > SWING_TOL * rail:
                    out.append(f"{where} swing_V {o}: [{lo}, {hi}], measured at DC "
                               f"[{min(dc):.4g}, {max(dc):.4g}] ({SWING_TOL:.0%} of {rail} V)")
            plot = f.get("vs_vddl", {})
            checked = f"{vddl_plot_point():.1f}"
            if plot and checked not in plot and (cell, f"{q}@{checked}") in measured:
                out.append(f"{where} vs_vddl: no point at {checked} V, the one the bench "
                           "checks")
            for v, arcs in plot.items():
                mv = measured.get((cell, f"{q}@{v}"))
                if mv is None:
                    continue              # a VDDL plot point the bench does not check
                want = {f"{p}->{o}" for o, p in mv["sense"]}
                if set(arcs) != want:
                    out.append(f"{where} vs_vddl {v} V: arcs {sorted(arcs)}, the bench "
                               f"checks {sorted(want)}")
                for arc, nums in arcs.items():
                    pin, o = arc_of(arc)
                    keys = {e: (o, pin, e, slew, load) for e in ("rise", "fall")}
                    ours = {"cell_rise": mv["timing"][keys["rise"]]["settled"]["delay"],
                            "cell_fall": mv["timing"][keys["fall"]]["settled"]["delay"],
                            "energy": cycle_energy(mv["energy"], keys["rise"], keys["fall"],
                                                   load, mv["volts"][mv["domain"][o]])}
                    if set(nums) != set(ours):
                        out.append(f"{where} vs_vddl {v} V {arc}: {sorted(nums)}, the "
                                   f"bench checks {sorted(ours)}")
                    for name, fig in nums.items():
                        tl = TOL["energy"] if name == "energy" else TOL["delay"]
                        if name not in ours:
                            out.append(f"{where} vs_vddl {v} {arc} {name}: a number this "
                                       f"check does not know")
                        elif not _numbers(fig):
                            out.append(f"{where} vs_vddl {v} V {arc} {name}: {fig!r}, "
                                       "not a number")
                        elif _differs(fig, ours[name], tl):
                            out.append(f"{where} vs_vddl {v} V {arc} {name}: figure {fig:.5g}, "
                                       f"measured {ours[name]:.5g} (figure "
                                       f"{(fig - ours[name]) / abs(ours[name]):+.1%} of "
                                       f"measured; tolerance {tl:.0%})")
    return out


def _numbers(*xs) -> bool:
    """Every x a finite number (a figure that did not read is never compared)."""
    return all(isinstance(x, (int, float)) and not isinstance(x, bool) and abs(x) < float("inf")
               for x in xs)


def vddl_plot_point() -> float:
    """The VDDL plot point checked against the bench: 1.0 V (in every quoted corner's
    plot range, conditions' vddl_points, and not the quoted point itself)."""
    pts = conditions.table()["vddl_points"]
    return min(pts, key=lambda v: abs(v - 1.0))


def load_figures(path) -> dict:
    return json.loads(open(path).read())
