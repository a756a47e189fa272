"""Edits of a copy of a Liberty text, for the planted faults: scale or set one table,
one entry or one attribute of one cell, swap two tables, and build a "clean" text whose
entries at the bench's index points are the bench's own values (so that a planted fault
is the only disagreement left). Never applied to the committed files."""
import re

from ugdc.char import conditions

from . import bench, check, libtables

NUM = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def _close(text, i):
    """Index after the brace that closes the one at text[i]."""
    depth = 0
    for j in range(i, len(text)):
        depth += (text[j] == "{") - (text[j] == "}")
        if depth == 0:
            return j + 1
    raise ValueError("unbalanced braces")


def _groups(text, span, kind, name=None):
    """Spans of the groups `kind (...) {...}` inside span (name: its argument)."""
    a, b = span
    arg = r'\(\s*"?' + re.escape(name) + r'"?\s*\)' if name else r"\([^)]*\)"
    out, pos = [], a
    pat = re.compile(r"\b" + kind + r"\s*" + arg + r"\s*\{")
    while True:
        m = pat.search(text, pos, b)
        if not m:
            return out
        e = _close(text, m.end() - 1)
        out.append((m.start(), e))
        pos = e


def _cell(text, cell):
    return _groups(text, (0, len(text)), "cell", bench.dut(cell).libname)[0]


def _has(text, span, attr, value):
    return re.search(r"\b" + attr + r'\s*:\s*"?' + re.escape(value) + r'"?\s*;',
                     text[span[0]:span[1]]) is not None


def _table_span(text, cell, out, pin, kind, rail=None):
    """The span of one table: timing kinds (cell_rise ...) or rise_power/fall_power of
    the arc pin -> out (on rail, when given)."""
    p = _groups(text, _cell(text, cell), "pin", out)[0]
    group = "internal_power" if kind.endswith("_power") else "timing"
    for g in _groups(text, p, group):
        if _has(text, g, "related_pin", pin) and (rail is None or
                                                  _has(text, g, "related_pg_pin", rail)):
            return _groups(text, g, kind)[0]
    raise KeyError(f"{cell}: no {kind} of {pin}->{out}" + (f" on {rail}" if rail else ""))


def _edit_values(text, span, fn):
    """Rewrite each number of the values ( ... ) in span as fn(row, col, value)."""
    a, b = span
    m = re.search(r"\bvalues\s*\((.*?)\)\s*;", text[a:b], re.S)
    s, e = a + m.start(1), a + m.end(1)
    rows = []
    for r, q in enumerate(re.finditer(r'"([^"]*)"', text[s:e])):
        nums = [fn(r, c, float(x)) for c, x in enumerate(NUM.findall(q.group(1)))]
        rows.append('"' + ", ".join(f"{x:.6g}" for x in nums) + '"')
    body = " \\\n            " + ", \\\n            ".join(rows) + " \\\n          "
    return text[:s] + body + text[e:]


def edit_table(text, cell, out, pin, kind, fn, rail=None):
    return _edit_values(text, _table_span(text, cell, out, pin, kind, rail), fn)


def scale_table(text, cell, out, pin, kind, factor, rail=None, at=None):
    """Scale a whole table, or only its entry at (slew, load)."""
    idx = _index(text, cell, out, pin, kind, rail)
    def fn(i, j, v):
        hit = at is None or (_near(idx[0][i], at[0]) and _near(idx[1][j], at[1]))
        return v * factor if hit else v
    return edit_table(text, cell, out, pin, kind, fn, rail)


def _near(a, b):
    return abs(a - b) <= 1e-6 * max(abs(b), 1e-12)


def _index(text, cell, out, pin, kind, rail=None):
    cv = libtables.CellView(text, bench.dut(cell).libname)
    t = cv.power[(out, pin, rail, kind[:-6])] if kind.endswith("_power") else \
        cv.tables[(out, pin, kind)]
    return t.index_1, t.index_2


def swap_tables(text, cell, out, pin, a, b, rail=None):
    """Exchange the values of two tables of one arc (e.g. cell_rise and cell_fall)."""
    va = _values_of(text, cell, out, pin, a, rail)
    vb = _values_of(text, cell, out, pin, b, rail)
    text = edit_table(text, cell, out, pin, a, lambda i, j, v: vb[i][j], rail)
    return edit_table(text, cell, out, pin, b, lambda i, j, v: va[i][j], rail)


def _values_of(text, cell, out, pin, kind, rail=None):
    got = {}
    edit_table(text, cell, out, pin, kind,
               lambda i, j, v: got.setdefault(i, {}).setdefault(j, v), rail)
    return got


def edit_attr(text, cell, attr, fn, pin=None, when=None):
    """Rewrite a simple attribute as fn(old text value): of the cell itself (outside its
    pins), of one pin, or the value of the leakage_power group with that when."""
    c = _cell(text, cell)
    if pin:
        spans = _groups(text, c, "pin", pin)
    elif when is not None:
        spans = [g for g in _groups(text, c, "leakage_power") if _has(text, g, "when", when)]
    else:
        spans = [c]
    a, b = spans[0]
    if not pin and when is None:            # the cell's own attribute: before any group
        b = text.index("{", text.index("{", a) + 1)
    m = re.search(r"(\b" + attr + r'\s*:\s*"?)([^";]*)("?\s*;)', text[a:b])
    if not m:
        raise KeyError(f"{cell}: no {attr}" + (f" on pin {pin}" if pin else ""))
    s, e = a + m.start(2), a + m.end(2)
    return text[:s] + fn(text[s:e]) + text[e:]


def flip_sense(text, cell, out, pin):
    """The arc's timing_sense the other way (positive <-> negative unate)."""
    p = _groups(text, _cell(text, cell), "pin", out)[0]
    g = next(g for g in _groups(text, p, "timing") if _has(text, g, "related_pin", pin))
    seg = text[g[0]:g[1]]
    flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    seg = re.sub(r"(timing_sense\s*:\s*\"?)(\w+)", lambda m: m.group(1) + flip[m.group(2)], seg)
    return text[:g[0]] + seg + text[g[1]:]


def scale_attr(text, cell, attr, factor, pin=None, when=None):
    return edit_attr(text, cell, attr, lambda v: f"{float(v) * factor:.6g}", pin, when)


def set_attr(text, cell, attr, value, pin=None, when=None):
    return edit_attr(text, cell, attr, lambda v: value if isinstance(value, str)
                     else f"{value:.6g}", pin, when)


def _pin_power_span(text, cell, pin, rail, when, kind):
    """The span of an input's own rise_power/fall_power table (its internal_power group
    of that related_pg_pin and when)."""
    p = _groups(text, _cell(text, cell), "pin", pin)[0]
    for g in _groups(text, p, "internal_power"):
        if _has(text, g, "related_pg_pin", rail) and _has(text, g, "when", when) and \
                not re.search(r"\brelated_pin\s*:", text[g[0]:g[1]]):
            return _groups(text, g, kind)[0]
    raise KeyError(f"{cell}: no {kind} of input {pin} on {rail} when {when}")


def scale_pin_power(text, cell, pin, rail, when, kind, factor, at=None):
    """Scale an input's own power table, or only its entry at slew `at`."""
    idx = libtables.CellView(text, bench.dut(cell).libname) \
        .pin_power[(pin, rail, when, kind[:-6])].index_1
    return _edit_values(text, _pin_power_span(text, cell, pin, rail, when, kind),
                        lambda i, j, v: v * factor if at is None or _near(idx[j], at) else v)


def _set_pin_power_at(text, cell, pin, rail, when, kind, slew, value):
    idx = libtables.CellView(text, bench.dut(cell).libname) \
        .pin_power[(pin, rail, when, kind[:-6])].index_1
    return _edit_values(text, _pin_power_span(text, cell, pin, rail, when, kind),
                        lambda i, j, v: value if _near(idx[j], slew) else v)


def with_measured(text, cell, point, m, rule=None):
    """The text with the cell's entries at the bench's index points, its capacitances,
    leakage and max_capacitance set to the bench's own values (the history choice by
    the point's rule, or rule='max'/'min' forced): the clean base a planted fault is
    put into."""
    slow = check.slow_point(point) if rule is None else rule == "max"
    cv = libtables.CellView(text, m["libname"])
    for (o, p, edge, slew, load), entry in m["timing"].items():
        for q in ("delay", "transition"):
            kind = check.TIMING[(q, edge)]
            want = check.expected_timing(entry, q, slow)
            text = _set_at(text, cell, o, p, kind, slew, load, want)
        for rail, e in m["energy"][(o, p, edge, slew, load)].items():
            if (o, p, rail, edge) in cv.power:
                text = _set_at(text, cell, o, p, f"{edge}_power", slew, load, e, rail)
    for pin, edges in m["cap"].items():
        c = check.pin_caps(edges)
        for a, v in (("rise_capacitance", c["rise"]), ("fall_capacitance", c["fall"]),
                     ("capacitance", (c["rise"] + c["fall"]) / 2)):
            text = set_attr(text, cell, a, v, pin=pin)
    for (pin, side), pp in m["pinpower"].items():
        for (pn, rail, when, edge) in cv.pin_power:
            if pn == pin and (when is None or bench.evaluate(when, {**dict(side), pin: 0})):
                for slew, e in pp[edge].items():
                    text = _set_pin_power_at(text, cell, pin, rail, when, f"{edge}_power",
                                             slew, e[rail])
    totals = {s: sum(r.values()) for s, r in m["leakage"].items()}
    for when, rail, _ in cv.leakage:
        states = [s for s in totals if bench.evaluate(when, dict(s))]
        text = set_attr(text, cell, "value", sum(totals[s] for s in states) / len(states),
                        when=when)
    text = set_attr(text, cell, "cell_leakage_power", sum(totals.values()) / len(totals))
    for o in m["maxcap"]:
        text = set_attr(text, cell, "max_capacitance", bench.max_cap_estimate(m, o), pin=o)
    return text


def _set_at(text, cell, out, pin, kind, slew, load, value, rail=None):
    idx = _index(text, cell, out, pin, kind, rail)
    return edit_table(text, cell, out, pin, kind,
                      lambda i, j, v: value if _near(idx[0][i], slew) and
                      _near(idx[1][j], load) else v, rail)


def figures_of(text, cell, point, m, mv=None) -> dict:
    """The figures.json entry of a cell at a quoted point as the Liberty text and the
    bench give it (the check's own derivations; the clean base a planted figure fault
    is put into): input_cap_pF, arcs at the quote, leakage_nW, and the VDDL plot point
    mv measured (the bench's settled numbers)."""
    cv = libtables.CellView(text, m["libname"])
    t = conditions.table()
    si, li = bench.quoted_index()
    slew, load = t["slews"][si], t["loads"][li]
    f = {"input_cap_pF": {p: (cv.num(p, "rise_capacitance") + cv.num(p, "fall_capacitance"))
                          / 2 for p in m["cap"]}, "arcs": {}}
    for (o, p) in m["sense"]:
        v_out = m["volts"][m["domain"][o]]
        e = {k: {r: tab.at(slew, load) for (oo, pp, r, ee), tab in cv.power.items()
                 if (oo, pp, ee) == (o, p, k)} for k in ("rise", "fall")}
        f["arcs"][f"{p}->{o}"] = {
            "cell_rise_ns": cv.tables[(o, p, "cell_rise")].at(slew, load),
            "cell_fall_ns": cv.tables[(o, p, "cell_fall")].at(slew, load),
            "energy_per_cycle_pJ": check.cycle_energy(e, "rise", "fall", load, v_out)}
    per = [sum(v for w, _, v in cv.leakage if w is None or bench.evaluate(w, dict(s)))
           for s in m["leakage"]]
    f["leakage_nW"] = sum(per) / len(per)
    if mv is not None:
        v = f"{check.vddl_plot_point():.1f}"
        f["vs_vddl"] = {v: {}}
        for (o, p) in mv["sense"]:
            keys = {e: (o, p, e, slew, load) for e in ("rise", "fall")}
            f["vs_vddl"][v][f"{p}->{o}"] = {
                "cell_rise": mv["timing"][keys["rise"]]["settled"]["delay"],
                "cell_fall": mv["timing"][keys["fall"]]["settled"]["delay"],
                "energy": check.cycle_energy(mv["energy"], keys["rise"], keys["fall"], load,
                                             mv["volts"][mv["domain"][o]])}
    return f
