"""reports/minvddl.md: per shifter and per condition of char/minvddl.yaml, the cell's
nominal minimum VDDL (ugdc.char.minvddl), the hs floor and the device bound of its driver
(ugdc.char.floors) and the gaps; the mismatch searches of its stated minimum and of its
minimum per Liberty PVT (ugdc.char.mismatch, ugdc.char.points); and each PVT's hs floor
and lowest Liberty point.

The report is where the rest of the library reads these numbers (spec.vddl_min, the
Liberty points and files, the targets, the datasheets), as it reads reports/figures.json;
tests/test_minvddl.py holds it to a fresh run. `make` runs the mismatch searches in
full; a test run reads their trials from the committed report (check_trials holds them
to the fresh nominal minima) and runs the table's smaller CI sample at each stated
minimum (tests/test_minvddl.py)."""
import json
import re

from .. import paths
from ..errors import UgdcError
from ..fsio import write_text_atomic
from ..spec import spec
from . import conditions, floors, minvddl, mismatch, points

REPORT = paths.REPORTS / "minvddl.md"
COMMAND = "python -m ugdc.char.minvddl"
STATED = "VDDL_MIN"        # the name of the search that sets the stated minimum


def result_path():
    return paths.BUILD / "char" / "minvddl.json"


def low_to_high(cell: str) -> bool:
    return spec(cell).kind == "level_shifter_lh"


def searches(cells, nominal) -> dict:
    """{(cell, search): (cell, nominal minima it runs over)}: each low-to-high cell's
    stated minimum (all conditions) and its minimum at each PVT (the covered ones)."""
    out = {}
    for x in cells:
        if not low_to_high(x):
            continue
        out[(x, STATED)] = (x, nominal[x])
        for pvt in conditions.table()["pvts"]:
            out[(x, pvt)] = (x, points.restrict(nominal[x], pvt))
    return out


def check_trials(key, trials, nominal, n):
    """A search read back must be the search the nominal minima give: it starts at their
    worst, each trial runs n samples at exactly the conditions near that worst, one step
    above the last, every trial but the last has a failing sample and the last none."""
    step = minvddl.table()["step"]
    worst = max(v for by in nominal.values() for v in by.values())
    if not trials:
        raise UgdcError(f"{key}: no mismatch trial")
    for i, tr in enumerate(trials):
        want_v = round(worst + i * step, 4)
        if abs(tr["vddl"] - want_v) > 1e-9:
            raise UgdcError(f"{key}: trial {i} at {tr['vddl']:.2f} V, the search gives "
                            f"{want_v:.2f} V")
        want = {f"{s} {k}" for s, k in mismatch.near(nominal)}
        if set(tr["fails"]) != want:
            raise UgdcError(f"{key}: trial at {tr['vddl']:.2f} V ran "
                            f"{sorted(tr['fails'])}, the near conditions are {sorted(want)}")
        if tr.get("n", n) != n:
            raise UgdcError(f"{key}: trial at {tr['vddl']:.2f} V ran {tr['n']} samples, "
                            f"not {n}")
        last = i == len(trials) - 1
        if last == any(tr["fails"].values()):
            raise UgdcError(f"{key}: trial at {tr['vddl']:.2f} V "
                            + ("is the last but has failing samples" if last else
                               "has no failing sample but the search went on"))


def collect(cells=None, reuse=True, mc="run", n=None) -> dict:
    """Everything the report states. mc='run': the mismatch searches simulated (n
    samples, default the table's) and every reference stage of the width list;
    mc='report': the trials read from the committed report and checked against the
    fresh nominal minima (check_trials), and of the reference stages the floor and the
    best width of each edge the report names, simulated again (reference())."""
    cells = minvddl.shifters() if cells is None else cells
    nominal = minvddl.measure(cells, reuse=reuse)
    minvddl.check_start(nominal)
    nominal = json.loads(json.dumps(nominal))
    drivers = {x: minvddl.driver_of(x) for x in cells}
    ref = json.loads(json.dumps(reference(sorted(set(drivers.values())), mc, reuse)))
    todo = searches(cells, nominal)
    n_mc = mismatch.table()["samples"] if n is None else n
    if mc == "run":
        held = mismatch.hold(todo, n_mc, reuse)
    elif mc == "report":
        held = {}
        got = reported_trials()
        for key, (x, nom) in todo.items():
            tr = got.get(key)
            if tr is None:
                raise UgdcError(f"{REPORT.name}: no mismatch trials of {key[0]} {key[1]}")
            check_trials(key, tr, nom, n_mc)
            held[key] = {"vddl": tr[-1]["vddl"], "trials": tr}
    else:
        raise UgdcError(f"mc={mc!r}: 'run' or 'report'")
    stated, pvt_min, search = {}, {}, {}
    for x in cells:
        pvt_min[x] = {}
        for pvt in conditions.table()["pvts"]:
            nom = points.restrict(nominal[x], pvt)
            worst = max(v for by in nom.values() for v in by.values())
            pvt_min[x][pvt] = held[(x, pvt)]["vddl"] if (x, pvt) in held else worst
        worst = max(v for by in nominal[x].values() for v in by.values())
        if (x, STATED) in held:
            # the stated minimum holds at every PVT too
            stated[x] = max([held[(x, STATED)]["vddl"]] + list(pvt_min[x].values()))
        else:
            stated[x] = worst
        search[x] = {k: [dict(tr, n=n_mc) for tr in held[(x, k)]["trials"]]
                     for (y, k) in held if y == x}
    pvt_floor = {}
    for pvt in conditions.table()["pvts"]:
        f = points.floor_at(pvt, ref)
        pvt_floor[pvt] = {"floor": f, "point": points.point_above(f)}
    res = {"table": minvddl.table(), "drivers": drivers, "cells": nominal,
           "reference": ref, "search": search, "stated": stated, "pvt_min": pvt_min,
           "pvt_floor": pvt_floor, "samples": n_mc}
    return json.loads(json.dumps(res, sort_keys=True))


def reference(drivers, mode="run", reuse=True) -> dict:
    """The hs floor and device bound per driver, section and condition. mode='run': every
    element of the width list (ugdc.char.floors.measure). mode='report': the floor and,
    per condition, the rise stage and the fall stage at the best width (and way) the
    committed report names, each its own job as in a full run, so each figure comes out
    exactly as the full run gave it; that no other width is better is the full run's
    (`make minvddl`), not re-run here."""
    if mode == "run":
        return floors.measure(drivers, reuse=reuse)
    rows = reported_reference()
    pick = {}
    for d in drivers:
        for s, by in rows.get(d, {}).items():
            for tag, r in by.items():
                pick[(d, s, tag)] = (floors.element("rise", r["width_rise"]),
                                     floors.element(r["fall_way"], r["width_fall"]))
    if not pick:
        raise UgdcError(f"{REPORT.name}: no reference stages (run `{COMMAND}`)")
    names = {}
    for (d, s, _), es in pick.items():
        names.setdefault((d, s), {floors.FLOOR}).update(es)
    got = floors.run(drivers, names={k: sorted(v) for k, v in names.items()}, reuse=reuse)
    out = {}
    for (d, s, tag), (er, ef) in pick.items():
        m = got[d][s][tag]
        way, wf = ef.split(":")
        out.setdefault(d, {}).setdefault(s, {})[tag] = {
            "floor": m[floors.FLOOR], "bound": max(m[er], m[ef]), "bound_rise": m[er],
            "bound_fall": m[ef], "fall_way": way, "width_rise": float(er.split(":")[1]),
            "width_fall": float(wf)}
    want = {(d, s, minvddl._cond_tag(tp, vp)) for d in drivers
            for s in minvddl.table()["sections"] for tp in minvddl.table()["temps"]
            for vp in minvddl.table()["vpwr"]}
    if set(pick) != want:
        miss = sorted(want - set(pick))
        raise UgdcError(f"{REPORT.name}: no reference row for {' '.join(miss[0]) if miss else 'some'}"
                        " condition")
    return out


# ---- per-condition figures ---------------------------------------------------------

def rows(cell: str, res: dict) -> list:
    """[(section, temp, vpwr, floor, bound, minimum)] in table order."""
    t = res["table"]
    ref = res["reference"][res["drivers"][cell]]
    out = []
    for s in t["sections"]:
        for tp in t["temps"]:
            for vp in t["vpwr"]:
                k = minvddl._cond_tag(tp, vp)
                r = ref[s][k]
                out.append((s, tp, vp, r["floor"], r["bound"], res["cells"][cell][s][k]))
    return out


def gap(cell: str, res: dict):
    """(worst gap to the larger of floor and bound (V), where)."""
    g = [(m - max(f, b), s, tp, vp) for s, tp, vp, f, b, m in rows(cell, res)]
    w = max(x[0] for x in g)
    return round(w, 4), [(s, tp, vp) for x, s, tp, vp in g if abs(x - w) < 1e-9]


def _criterion(t) -> str:
    return (f"outputs within {t['rail_frac'] * 100:g} % of their rail "
            f"({100 - t['rail_frac'] * 100:g} %/{t['rail_frac'] * 100:g} %) {t['settle_ns']:g} ns "
            f"after the driver's input edge, both edges; VDDL from {t['start']:.2f} V down in "
            f"{t['step']:.2f} V steps to {t['floor']:.2f} V, stopping at the first failing "
            "step; minimum = the lowest VDDL down to which every step passes (the floor: "
            "every step passed)")


def _where(ws) -> str:
    t = minvddl.table()
    if len(ws) == len(t["sections"]) * len(t["temps"]) * len(t["vpwr"]):
        return "every condition"
    return ", ".join(f"{s} {tp:g} C VPWR {vp:.2f} V" for s, tp, vp in ws)


def cell_lines(cell: str, res: dict) -> list:
    """The cell's section of the report (also its datasheet's)."""
    t = res["table"]
    nom = res["cells"][cell]
    worst = max(v for by in nom.values() for v in by.values())
    wat = [(s, *map(float, k.split())) for s, by in nom.items() for k, v in by.items()
           if v == worst]
    g, gat = gap(cell, res)
    n = res["samples"]
    seeds = [s for s, _ in mismatch.decks(n)]
    stated = res["stated"][cell]
    how = (f"stated VDDL_MIN {stated:.2f} V: the worst nominal minimum, raised in "
           f"{t['step']:.2f} V steps until all {n} mismatch samples pass at every condition "
           f"whose nominal minimum lies within {mismatch.table()['near']:.2f} V of the worst (kit "
           f"`_mm` sections, seeds {', '.join(map(str, seeds))}, "
           f"{mismatch.table()['per_deck']} a deck) and at or above its minimum at every "
           "PVT" if low_to_high(cell) else
           f"stated VDDL_MIN {stated:.2f} V: the worst nominal minimum (a high-to-low "
           f"shifter's VDDL is its output rail; measured from {t['start']:.2f} V down to "
           f"{t['floor']:.2f} V, the table's range)")
    L = [f"Driver hs {res['drivers'][cell]}; worst nominal {worst:.2f} V at {_where(wat)}; "
         f"{how}; worst gap to the larger of hs floor and device bound {g:+.2f} V at "
         f"{_where(gat)}.", "",
         "| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | "
         "cell - bound |", "|---|---|---|---|---|---|---|---|"]
    for s, tp, vp, f, b, m in rows(cell, res):
        cm = f"**{m:.2f}**" if m == worst else f"{m:.2f}"
        L.append(f"| {s} | {tp:g} | {vp:.2f} | {f:.2f} | {b:.2f} | {cm} | {m - f:+.2f} | "
                 f"{m - b:+.2f} |")
    L.append("")
    search = res["search"].get(cell, {})
    if search:
        L += [f"Mismatch trials ({n} samples each; search {STATED}: the stated minimum, "
              "a PVT: the cell's minimum there):", "",
              _TRIAL_HEAD, "|---|---|---|---|"]
        for k in [STATED] + [p for p in conditions.table()["pvts"] if p in search]:
            for tr in search[k]:
                for c, f in sorted(tr["fails"].items()):
                    s, tp, vp = c.split()
                    L.append(f"| {k} | {tr['vddl']:.2f} | {s} {float(tp):g} C VPWR "
                             f"{float(vp):.2f} V | {f}/{tr['n']} |")
        L.append("")
    L += ["Minimum per Liberty PVT (the table's conditions it covers"
          + ("; raised where mismatch samples fail" if search else "") + "):", "",
          "| PVT | covers | minimum |", "|---|---|---|"]
    for pvt in conditions.table()["pvts"]:
        cov = ", ".join(f"{s} {k.split()[0]} C {float(k.split()[1]):.2f} V"
                        for s, k in points.covered(pvt))
        L.append(f"| {pvt} | {cov} | {res['pvt_min'][cell][pvt]:.2f} |")
    return L + [""]


def report(res: dict) -> str:
    t = res["table"]
    L = ["# Minimum VDDL of the level shifters, driven inputs", "",
         f"Written by `{COMMAND}` from `{minvddl.TABLE.relative_to(paths.REPO)}` (PEX "
         "netlists; kit models, trimmed). Each data input is driven by an hs inverter on "
         "its own rail, extracted by Magic from the kit's hs GDS (the table's driver rule); "
         f"enables held at the value that passes data; load {t['load_pf'] * 1000:g} fF. "
         f"Criterion: {_criterion(t)}. In the same bench, table and criterion "
         "(ugdc.char.floors): the hs floor, the driver into an hs inv_1 on VDDL loaded as "
         "the shifter is (what the kit's own VDDL logic does), and the device bound, the "
         "best ideal contention-free stage of our devices (an nfet_01v8 of the best "
         "width of the table's list discharging a node nothing pulls up, then one VPWR "
         "inverter; A's fall through the better of the two ways of making A's "
         "complement). Bold: the cell's worst nominal condition.", "",
         "## Liberty points", "",
         "Each PVT's hs floor is the highest over the conditions it covers and the "
         "drivers; its lowest Liberty point is the floor rounded up to the next "
         f"{conditions.table()['floor_point_step']:.2f} V.", "",
         "| PVT | covers | hs floor (V) | lowest point (V) |", "|---|---|---|---|"]
    for pvt in conditions.table()["pvts"]:
        f = res["pvt_floor"][pvt]
        cov = ", ".join(f"{s} {k.split()[0]} C {float(k.split()[1]):.2f} V"
                        for s, k in points.covered(pvt))
        L.append(f"| {pvt} | {cov} | {f['floor']:.2f} | {f['point']:.2f} |")
    L.append("")
    for d in sorted(res["reference"]):
        L += [f"## Reference stages, driver hs {d}", "", _REF_HEAD,
              "|---|---|---|---|---|---|---|"]
        for s in t["sections"]:
            for tp in t["temps"]:
                for vp in t["vpwr"]:
                    r = res["reference"][d][s][minvddl._cond_tag(tp, vp)]
                    L.append(f"| {s} | {tp:g} | {vp:.2f} | {r['floor']:.2f} | "
                             f"{r['bound']:.2f} | {r['width_rise']:g} | {r['fall_way']}, "
                             f"{r['width_fall']:g} |")
        L.append("")
    for x in res["cells"]:
        L += [f"## {x}", ""] + cell_lines(x, res)
    return "\n".join(L)


def write(cells=None, reuse=True):
    """Measure and search in full; write build/char/minvddl.json and reports/minvddl.md
    (only once every job has succeeded)."""
    res = collect(cells, reuse)
    write_text_atomic(result_path(), json.dumps(res, indent=1, sort_keys=True))
    write_text_atomic(REPORT, report(res))
    return res


# ---- reading the committed report --------------------------------------------------

_CACHE = {}


def _text(path=None) -> str:
    """The report's text, read again only when the file changed (spec.vddl_min reads it
    for every shifter)."""
    p = path or REPORT
    if not p.is_file():
        raise UgdcError(f"{p} missing: run `{COMMAND}`")
    st = p.stat()
    key = (str(p), st.st_mtime_ns, st.st_size)
    if key not in _CACHE:
        _CACHE.clear()
        _CACHE[key] = p.read_text()
    return _CACHE[key]


def _section(cell, text):
    m = re.search(rf"^## {re.escape(cell)}\n\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    return m.group(1) if m else None


def reported_section(cell: str, path=None) -> list:
    """The cell's section of the committed report, for its datasheet ([] for a cell the
    report has no section of; the report itself missing is an error, never no section)."""
    p = path or REPORT
    if not p.is_file():
        raise UgdcError(f"{p} missing: the datasheets read it")
    s = _section(cell, p.read_text())
    return s.rstrip("\n").splitlines() if s else []


def reported_stated(cell: str, path=None):
    """The stated minimum VDDL (V) the report gives the cell; None if it has no section
    (a cell that is not a shifter); a section without the figure is an error."""
    s = _section(cell, _text(path))
    if s is None:
        return None
    m = re.search(r"stated VDDL_MIN ([0-9.]+) V", s)
    if not m:
        raise UgdcError(f"{REPORT.name}: section {cell} states no VDDL_MIN")
    return float(m.group(1))


def reported_gap(cell: str, path=None):
    s = _section(cell, _text(path))
    if s is None:
        return None
    m = re.search(r"worst gap to the larger of hs floor and device bound ([-+][0-9.]+) V", s)
    if not m:
        raise UgdcError(f"{REPORT.name}: section {cell} states no worst gap")
    return float(m.group(1))


def reported_pvt_min(cell: str, pvt: str, path=None):
    """The cell's minimum at the PVT (V), None for a cell with no section."""
    s = _section(cell, _text(path))
    if s is None:
        return None
    m = re.search(rf"^\| {re.escape(pvt)} \| [^|]* \| ([0-9.]+) \|$", s, re.M)
    if not m:
        raise UgdcError(f"{REPORT.name}: section {cell} has no minimum at {pvt}")
    return float(m.group(1))


def reported_point(pvt: str, path=None) -> float:
    """The PVT's lowest Liberty point (V)."""
    s = _section("Liberty points", _text(path))
    m = s and re.search(rf"^\| {re.escape(pvt)} \| [^|]* \| [0-9.]+ \| ([0-9.]+) \|$", s, re.M)
    if not m:
        raise UgdcError(f"{REPORT.name}: no lowest Liberty point of {pvt} (run `{COMMAND}`)")
    return float(m.group(1))


def _rows(text: str, header: str, row: re.Pattern, what: str) -> list:
    """The matches of every row of each table headed `header` in text: a row that does
    not read is an error naming it (a garbled row is never left out)."""
    out, lines = [], text.splitlines()
    for i, line in enumerate(lines):
        if line != header:
            continue
        for r in lines[i + 2:]:
            if not r.startswith("|"):
                break
            m = row.match(r)
            if not m:
                raise UgdcError(f"{REPORT.name}: unreadable {what} row {r.strip()[:120]!r}")
            out.append(m)
    return out


_REF_HEAD = ("| process | T (C) | VPWR (V) | hs floor | device bound | rise: best W (um) | "
             "fall: way, best W (um) |")
_REF = re.compile(r"^\| (\w+) \| ([-0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \| "
                  r"([0-9.]+) \| (\w+), ([0-9.]+) \|$")


def reported_reference(path=None) -> dict:
    """{driver: {section: {'temp vpwr': {floor, bound, width_rise, fall_way,
    width_fall}}}} from the report's reference tables."""
    text = _text(path)
    out = {}
    for d in re.findall(r"^## Reference stages, driver hs (\S+)$", text, re.M):
        sec = _section(f"Reference stages, driver hs {d}", text) or ""
        for m in _rows(sec, _REF_HEAD, _REF, "reference"):
            s, tp, vp, f, b, wr, way, wf = m.groups()
            out.setdefault(d, {}).setdefault(s, {})[
                minvddl._cond_tag(float(tp), float(vp))] = {
                "floor": float(f), "bound": float(b), "width_rise": float(wr),
                "fall_way": way, "width_fall": float(wf)}
    return out


_TRIAL_HEAD = "| search | VDDL (V) | condition | failing samples |"
_TRIAL = re.compile(r"^\| (\S+) \| ([0-9.]+) \| (\w+) ([-0-9.]+) C VPWR ([0-9.]+) V \| "
                    r"(\d+)/(\d+) \|$")


def reported_trials(path=None) -> dict:
    """{(cell, search): [{'vddl', 'n', 'fails': {'section temp vpwr': count}}]} from the
    report's mismatch tables, in order."""
    text = _text(path)
    out = {}
    for cell in re.findall(r"^## (\S+)$", text, re.M):
        s = _section(cell, text)
        for m in _rows(s, _TRIAL_HEAD, _TRIAL, "mismatch trial"):
            k, v, sec, tp, vp, f, n = m.groups()
            trs = out.setdefault((cell, k), [])
            if not trs or abs(trs[-1]["vddl"] - float(v)) > 1e-9:
                trs.append({"vddl": float(v), "n": int(n), "fails": {}})
            trs[-1]["fails"][f"{sec} {minvddl._cond_tag(float(tp), float(vp))}"] = int(f)
    return out


def above_stated(res: dict, cell: str, stated=None) -> list:
    """The conditions (section, 'temp vpwr', minimum) whose nominal minimum is above the
    cell's stated VDDL_MIN (or the given value)."""
    stated = res["stated"][cell] if stated is None else stated
    return [(s, k, v) for s, conds in res["cells"][cell].items() for k, v in conds.items()
            if v > stated + 1e-9]
