"""Liberty of the library for one corner, from the characterization results. Multi-rail
conventions follow the kit's hd lpflow cells. (Reading and comparing: ugdc.libread.)"""
import json
import math
import os
import re
from pathlib import Path


from . import cell_name, paths
from .cells import all_cells
from .errors import UgdcError
from .fsio import write_text_atomic
from .libread import TABLES, fmt
from .spec import (Spec, isolates, isolation_enable_value, parse_function, power_down_rails, spec,
                   spec_arcs)

DELAY_T, POWER_T = "ugdc_delay_template", "ugdc_power_template"
PIN_POWER_T = "ugdc_pin_power_template"      # an input's own energy, by input slew


# ---- results --------------------------------------------------------------------------

def _num(x, where):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise UgdcError(f"results: {where} must be a finite number, not {x!r}")
    return float(x)


def _table(t, rows, cols, where):
    if not isinstance(t, list) or len(t) != rows or any(
            not isinstance(r, list) or len(r) != cols for r in t):
        raise UgdcError(f"results: {where} must be a {rows}x{cols} table")
    return [[_num(v, where) for v in r] for r in t]


def _list(d, key, where):
    v = _get(d, key, where)
    if not isinstance(v, list):
        raise UgdcError(f"results: {where} {key} must be a list")
    return v


def _get(d, key, where):
    if not isinstance(d, dict) or key not in d:
        raise UgdcError(f"results: {where} has no '{key}'")
    return d[key]


def _checked(results: dict, cells) -> dict:
    """The results, every field this module reads checked (one-line errors)."""
    r = {k: _get(results, k, "top level") for k in
         ("corner", "temp", "vpwr", "vddl", "lib", "slews", "loads", "thresholds",
          "max_transition", "cells")}
    for k in ("temp", "vpwr", "vddl", "max_transition"):
        r[k] = _num(r[k], k)
    for k in ("slews", "loads"):
        v = r[k]
        if not isinstance(v, list) or not v or [_num(x, k) for x in v] != sorted(set(v)):
            raise UgdcError(f"results: {k} must be a non-empty increasing list of numbers")
    th = r["thresholds"]
    r["thresholds"] = {k: _num(_get(th, k, "thresholds"), f"thresholds.{k}")
                       for k in ("delay", "slew_low", "slew_high")}
    if not isinstance(r["lib"], str) or not re.fullmatch(r"\w+", r["lib"]):
        raise UgdcError(f"results: lib must be a plain name, not {r['lib']!r}")
    if not isinstance(r["cells"], dict):
        raise UgdcError("results: cells must be an object")
    unknown = sorted(set(r["cells"]) - set(cells))
    if unknown:
        raise UgdcError(f"results: unknown cell(s) {', '.join(unknown)}")
    return r


def _cell_data(s: Spec, r: dict) -> dict:
    """The cell's results, checked against its spec: pins, arcs and senses, rails."""
    name, n, m = cell_name(s.cell), len(r["slews"]), len(r["loads"])
    c = r["cells"].get(s.cell)
    if c is None:
        raise UgdcError(f"results: no data for {name}")
    pins = _get(c, "pins", name)
    caps = {p: {k: _num(_get(_get(pins, p, f"{name} pins"), k, f"{name} pin {p}"),
                        f"{name} {p} {k}") for k in ("rise_capacitance", "fall_capacitance")}
            for p in s.inputs}
    pin_power = {}
    for p in s.inputs:
        ip = pins[p].get("internal_power")
        if ip is None:
            continue
        w = f"{name} pin {p} internal_power"
        when = _get(ip, "when", w)
        parse_function(when, s.inputs)
        rails = {k: v for k, v in ip.items() if k != "when"}
        if not rails or not set(rails) <= set(s.supplies):
            raise UgdcError(f"results: {w}: rails must be cell supplies")
        pin_power[p] = (when, {pg: {e: _table([_get(v, e, w)], 1, n, f"{w} {e}")[0]
                                     for e in ("rise", "fall")} for pg, v in sorted(rails.items())})
    arcs = []
    for a in _list(c, "arcs", name):
        w = f"{name} arc {a.get('related_pin')}->{a.get('pin')}" if isinstance(a, dict) else name
        key = (_get(a, "related_pin", w), _get(a, "pin", w), _get(a, "timing_sense", w))
        if key[0] not in s.inputs or key[1] not in s.outputs:
            raise UgdcError(f"results: {w}: not an input -> output of the cell")
        if a.get("when") is not None:
            parse_function(a["when"], s.inputs)
        ip = _get(a, "internal_power", w)
        if not isinstance(ip, dict) or not set(ip) <= set(s.supplies):
            raise UgdcError(f"results: {w}: internal_power rails must be cell supplies")
        arcs.append({"key": key, "when": a.get("when"), "timing_type": a.get("timing_type"),
                     **{t: _table(_get(a, t, w), n, m, f"{w} {t}") for t in TABLES},
                     "power": {pg: {e: _table(_get(v, e, f"{w} {pg}"), n, m, f"{w} {pg} {e}")
                                    for e in ("rise", "fall")} for pg, v in sorted(ip.items())}})
    want = set(spec_arcs(s))
    have = {a["key"] for a in arcs if a["when"] is None}
    if have != want:
        raise UgdcError(f"results: {name} unconditional arcs {sorted(have)} differ from the "
                        f"arcs of its FUNCTION {sorted(want)}")
    leak = []
    for e in _list(c, "leakage", name):
        when = _get(e, "when", f"{name} leakage")
        rails = {k: _num(v, f"{name} leakage {when} {k}") for k, v in e.items() if k != "when"}
        if not rails or not set(rails) <= set(s.supplies):
            raise UgdcError(f"results: {name} leakage '{when}': rails must be cell supplies")
        parse_function(when, s.inputs)
        leak.append((when, rails))
    if not leak:
        raise UgdcError(f"results: {name} has no leakage")
    for when, rails in leak:
        if sum(rails.values()) <= 0:
            raise UgdcError(f"results: {name} leakage '{when}' is not positive")
    max_cap = _num(_get(c, "max_capacitance", name), f"{name} max_capacitance")
    if max_cap <= 0:
        raise UgdcError(f"results: {name} max_capacitance is not positive")
    return {"caps": caps, "arcs": arcs, "leakage": leak, "max_cap": max_cap,
            "pin_power": pin_power}


# ---- rendering ------------------------------------------------------------------------

def _q(s) -> str:
    return f'"{s}"'


class _Out:
    def __init__(self):
        self.lines, self.depth = [], 0

    def __call__(self, s):
        self.lines.append("  " * self.depth + s)

    def group(self, head, body):
        self(head + " {")
        self.depth += 1
        body()
        self.depth -= 1
        self("}")

    def table(self, name, template, t):
        rows = [_q(", ".join(fmt(v) for v in row)) for row in t]

        def body():
            self("values ( \\")
            for k, row in enumerate(rows):
                self("  " + row + (", \\" if k < len(rows) - 1 else " \\"))
            self(");")
        self.group(f"{name} ({_q(template)})", body)


def _header(o, r):
    th, v = r["thresholds"], r
    o('technology ("cmos");')
    o('delay_model : "table_lookup";')
    for k, u in (("time_unit", "1ns"), ("voltage_unit", "1V"), ("leakage_power_unit", "1nW"),
                 ("current_unit", "1mA"), ("pulling_resistance_unit", "1kohm")):
        o(f"{k} : {_q(u)};")
    o('capacitive_load_unit (1, "pf");')
    o("default_cell_leakage_power : 0;")
    o("default_fanout_load : 1;")
    o(f"default_max_transition : {fmt(v['max_transition'])};")
    o("default_inout_pin_cap : 0;")
    o("default_input_pin_cap : 0;")
    o("default_output_pin_cap : 0;")
    for edge in ("rise", "fall"):
        o(f"input_threshold_pct_{edge} : {fmt(100 * th['delay'])};")
        o(f"output_threshold_pct_{edge} : {fmt(100 * th['delay'])};")
        o(f"slew_lower_threshold_pct_{edge} : {fmt(100 * th['slew_low'])};")
        o(f"slew_upper_threshold_pct_{edge} : {fmt(100 * th['slew_high'])};")
    o("slew_derate_from_library : 1;")
    o("nom_process : 1;")
    o(f"nom_temperature : {fmt(v['temp'])};")
    o(f"nom_voltage : {fmt(v['vpwr'])};")
    o(f"default_operating_conditions : {_q(v['lib'])};")
    o.group(f"operating_conditions ({_q(v['lib'])})", lambda: [
        o("process : 1;"), o(f"temperature : {fmt(v['temp'])};"),
        o(f"voltage : {fmt(v['vpwr'])};"), o('tree_type : "balanced_tree";')])
    # VDDL is the corner's, stated; the bodies sit at their rails
    for name, volt in (("VPWR", v["vpwr"]), ("VGND", 0), ("VDDL", v["vddl"]),
                       ("VPB", v["vpwr"]), ("VNB", 0)):
        o(f"voltage_map ({_q(name)}, {fmt(volt)});")
    idx = (lambda: [o(f"index_1 ({_q(', '.join(fmt(x) for x in v['slews']))});"),
                    o(f"index_2 ({_q(', '.join(fmt(x) for x in v['loads']))});")])
    o.group(f"lu_table_template ({_q(DELAY_T)})", lambda: [
        o('variable_1 : "input_net_transition";'),
        o('variable_2 : "total_output_net_capacitance";'), idx()])
    o.group(f"power_lut_template ({_q(POWER_T)})", lambda: [
        o('variable_1 : "input_transition_time";'),
        o('variable_2 : "total_output_net_capacitance";'), idx()])
    o.group(f"power_lut_template ({_q(PIN_POWER_T)})", lambda: [
        o('variable_1 : "input_transition_time";'),
        o(f"index_1 ({_q(', '.join(fmt(x) for x in v['slews']))});")])


def _pg_pins(o, s):
    bias = {"VPWR": "VPB", "VGND": "VNB"}
    kind = {"VPWR": "primary_power", "VDDL": "primary_power", "VGND": "primary_ground",
            "VPB": "nwell", "VNB": "pwell"}
    for pg in sorted(s.supplies):
        def body(pg=pg):
            o(f"pg_type : {_q(kind[pg])};")
            o(f"voltage_name : {_q(pg)};")
            if pg in ("VPB", "VNB"):
                o('physical_connection : "device_layer";')
            if bias.get(pg) in s.supplies:
                o(f"related_bias_pin : {_q(bias[pg])};")
        o.group(f"pg_pin ({_q(pg)})", body)


def _ranges(s, r):
    """(input, output) voltage ranges of a shifter. The VDDL side: from the cell's minimum
    at this file's PVT (ugdc.char.points.cell_min: the worst over the minimum-VDDL
    conditions the PVT covers, mismatch included) up to the corner's VPWR, since VDDL
    never exceeds VPWR. The VPWR side: only the corner's VPWR, the one VPWR this library
    was characterized at; a wider claim would be unmeasured."""
    from .char import conditions
    from .char.points import cell_min
    low = cell_min(s.cell, conditions.corner(r["corner"]).pvt)
    if r["vddl"] < low - 1e-9:
        raise UgdcError(f"{cell_name(s.cell)}: corner VDDL {fmt(r['vddl'])} V is below "
                        f"its minimum {fmt(low)} V at {conditions.corner(r['corner']).pvt}")
    rng = {"VDDL": (low, r["vpwr"]), "VPWR": (r["vpwr"], r["vpwr"])}
    lo, hi = ("VDDL", "VPWR") if s.kind == "level_shifter_lh" else ("VPWR", "VDDL")
    return rng[lo], rng[hi]


def _cell(o, s, r):
    shifter = s.kind in ("level_shifter_lh", "level_shifter_hl")
    # an isolation cell, or an enabled shifter: also an isolation cell, so a UPF flow
    # may take it as an enable level shifter
    iso = isolates(s)
    if not s.pins and s.cell in r["cells"]:
        raise UgdcError(f"results: {cell_name(s.cell)} has no signal pins, so no data")
    d = _cell_data(s, r) if s.pins else None

    def body():
        o(f"area : {fmt(s.area)};")
        # drives of one job share a footprint (same pins, function and row), so a flow
        # may resize between them, as the kit's cells do
        o(f"cell_footprint : {_q(cell_name(re.sub(r'_[0-9]+$', '', s.cell)))};")
        if d is None:
            # a well tap: physical only, like the kit's tapvpwrvgnd (no pins, no arcs)
            _pg_pins(o, s)
            return
        # synthesis never maps plain logic onto our cells (abc would take an isolation
        # cell for an AND/OR); a flow instantiates them or inserts them from UPF
        o("dont_use : true;")
        if shifter:
            (i0, i1), (o0, o1) = _ranges(s, r)
            o("is_level_shifter : true;")
            o(f'level_shifter_type : {_q("LH" if s.kind.endswith("lh") else "HL")};')
            o(f"input_voltage_range ({fmt(i0)}, {fmt(i1)});")
            o(f"output_voltage_range ({fmt(o0)}, {fmt(o1)});")
        if iso:
            isolation_enable_value(s)
            o("is_isolation_cell : true;")
            if s.clock_pins:
                # a flow keeps it for clocks: never on a data net
                o("is_clock_isolation_cell : true;")
        leak = d["leakage"]
        o(f"cell_leakage_power : {fmt(sum(sum(v.values()) for _, v in leak) / len(leak))};")
        # per state, the total over the rails, as the kit's lpflow cells state it (a
        # rail may take current back from another; the cell's total is what it draws)
        for when, rails in leak:
            o.group("leakage_power ()", lambda: [
                o(f"when : {_q(when)};"), o(f"value : {fmt(sum(rails.values()))};")])
        _pg_pins(o, s)
        for p in s.inputs:
            o.group(f"pin ({_q(p)})", lambda p=p: _input(o, s, r, d, p, shifter, iso))
        for p in s.outputs:
            o.group(f"pin ({_q(p)})", lambda p=p: _output(o, s, r, d, p))
    o.group(f"cell ({_q(cell_name(s.cell))})", body)


def _input(o, s, r, d, p, shifter, iso):
    c = d["caps"][p]
    o('direction : "input";')
    o(f"capacitance : {fmt((c['rise_capacitance'] + c['fall_capacitance']) / 2)};")
    o(f"rise_capacitance : {fmt(c['rise_capacitance'])};")
    o(f"fall_capacitance : {fmt(c['fall_capacitance'])};")
    o(f"clock : {'true' if p in s.clock_pins else 'false'};")
    o(f"max_transition : {fmt(r['max_transition'])};")
    o(f"related_power_pin : {_q(s.domain[p])};")
    o('related_ground_pin : "VGND";')
    o(f"input_signal_level : {_q(s.domain[p])};")
    if shifter:
        o("level_shifter_enable_pin : true;" if p == s.enable_pin
          else "level_shifter_data_pin : true;")
    if iso:
        o("isolation_cell_enable_pin : true;" if p == s.enable_pin
          else "isolation_cell_data_pin : true;")
        if s.clock_pins and p in s.clock_pins:
            # the clock-isolation cell's clock input (is_clock_isolation_cell)
            o("clock_isolation_cell_clock_pin : true;")
    if p in d["pin_power"]:
        when, rails = d["pin_power"][p]
        for pg, e in rails.items():
            o.group("internal_power ()", lambda pg=pg, e=e: [
                o(f"related_pg_pin : {_q(pg)};"), o(f"when : {_q(when)};"),
                o.table("rise_power", PIN_POWER_T, [e["rise"]]),
                o.table("fall_power", PIN_POWER_T, [e["fall"]])])


def _output(o, s, r, d, p):
    o('direction : "output";')
    o(f"function : {_q(s.function[p])};")
    # measured: the load where the slower transition reaches max_transition at the
    # largest input slew (ugdc.char.deck.max_cap)
    o(f"max_capacitance : {fmt(d['max_cap'])};")
    o(f"max_transition : {fmt(r['max_transition'])};")
    o(f"related_power_pin : {_q(s.domain[p])};")
    o('related_ground_pin : "VGND";')
    down = [f"!{x}" for x in power_down_rails(s, p)] + ["VGND"]
    o(f"power_down_function : {_q(' + '.join(down))};")
    for a in d["arcs"]:
        rel, pin, sense = a["key"]
        if pin != p:
            continue

        def timing(a=a, rel=rel, sense=sense):
            o(f"related_pin : {_q(rel)};")
            o(f"timing_sense : {_q(sense)};")
            o(f"timing_type : {_q(a['timing_type'] or 'combinational')};")
            if a["when"] is not None:
                o(f"when : {_q(a['when'])};")
            for t in TABLES:
                o.table(t, DELAY_T, a[t])
        o.group("timing ()", timing)
        for pg, e in a["power"].items():
            def power(a=a, rel=rel, pg=pg, e=e):
                o(f"related_pin : {_q(rel)};")
                o(f"related_pg_pin : {_q(pg)};")
                if a["when"] is not None:
                    o(f"when : {_q(a['when'])};")
                o.table("rise_power", POWER_T, e["rise"])
                o.table("fall_power", POWER_T, e["fall"])
            o.group("internal_power ()", power)


def mark_faults(text: str) -> list:
    """What a Liberty text gets wrong about the marks its cells' specs imply (empty: all
    right): is_level_shifter / is_isolation_cell / is_clock_isolation_cell, each input's
    level_shifter_* / isolation_cell_* / clock_isolation_cell_clock_pin, and each
    output's power_down_function (power_down_rails). Cells not of this library are left
    alone. Usable on a committed file as on a rendered one."""
    from .libread import parse
    from .cells import all_cells
    ours = {cell_name(c): c for c in all_cells()}
    out = []
    for c in parse(text).groups("cell"):
        name = c.args[0] if c.args else "?"
        if name not in ours:
            continue
        s = spec(ours[name])
        if not s.pins:
            continue
        shifter = s.kind.startswith("level_shifter")
        iso = isolates(s)
        clk = iso and bool(s.clock_pins)
        for attr, want in (("is_level_shifter", shifter), ("is_isolation_cell", iso),
                           ("is_clock_isolation_cell", clk)):
            if (c.attr(attr) == "true") != want:
                out.append(f"{name}: {attr} {'missing' if want else 'not wanted'}")
        pins = {g.args[0]: g for g in c.groups("pin")}
        for p in s.inputs:
            g = pins.get(p)
            if g is None:
                out.append(f"{name}: no pin {p}")
                continue
            want = set()
            if shifter:
                want.add("level_shifter_enable_pin" if p == s.enable_pin
                         else "level_shifter_data_pin")
            if iso:
                want.add("isolation_cell_enable_pin" if p == s.enable_pin
                         else "isolation_cell_data_pin")
            if clk and p in s.clock_pins:
                want.add("clock_isolation_cell_clock_pin")
            for attr in ("level_shifter_enable_pin", "level_shifter_data_pin",
                         "isolation_cell_enable_pin", "isolation_cell_data_pin",
                         "clock_isolation_cell_clock_pin"):
                if (g.attr(attr) == "true") != (attr in want):
                    out.append(f"{name} pin {p}: {attr} "
                               f"{'missing' if attr in want else 'not wanted'}")
        for p in s.outputs:
            g = pins.get(p)
            want = " + ".join([f"!{x}" for x in power_down_rails(s, p)] + ["VGND"])
            got = g.attr("power_down_function") if g is not None else None
            if got != want:
                out.append(f"{name} pin {p}: power_down_function {got!r}, want {want!r}")
    return out


def render(results: dict, specs=None) -> str:
    """The Liberty text for every cell of the library (or of specs, a list of Spec),
    from one corner's results."""
    if not isinstance(results, dict):
        raise UgdcError("results: not a JSON object")
    specs = specs if specs is not None else [spec(c) for c in all_cells()]
    r = _checked(results, [s.cell for s in specs])
    o = _Out()
    o(f"/* {cell_name(r['lib'])}: generated by ugdc.liberty from the characterization "
      f"results of corner {r['corner']} */")

    def body():
        _header(o, r)
        for s in specs:
            _cell(o, s, r)
    o.group(f"library ({_q(cell_name(r['lib']))})", body)
    return "\n".join(o.lines) + "\n"


def load_results(path) -> dict:
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise UgdcError(f"results file missing: {path}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise UgdcError(f"results file {path} is not valid JSON: {e}") from None


def corner_table(corner: str) -> dict:
    from .char import conditions
    return conditions.header(corner)


def _same(a, b) -> bool:
    if isinstance(a, dict) and isinstance(b, dict):
        return a.keys() == b.keys() and all(_same(a[k], b[k]) for k in a)
    if isinstance(a, list) and isinstance(b, list):
        return len(a) == len(b) and all(_same(x, y) for x, y in zip(a, b))
    if isinstance(a, (int, float)) and isinstance(b, (int, float)):
        return abs(a - b) <= 1e-9 * max(1, abs(a))
    return a == b


def write(corner: str, results_path=None, dest_dir=None, specs=None) -> Path:
    """lib/ugdc__<lib>.lib from build/char/<corner>.json (for every cell, or specs); the
    results must be of the conditions char/corners.yaml states for the corner."""
    want = corner_table(corner)
    results = load_results(results_path or paths.BUILD / "char" / f"{corner}.json")
    if not isinstance(results, dict):
        raise UgdcError("results: not a JSON object")
    for k, v in want.items():
        if not _same(results.get(k), v):
            raise UgdcError(f"results: {k} is {results.get(k)!r}, corners.yaml says {v!r} "
                            f"for corner {corner}")
    if specs is None:        # every cell rated at this corner's VDDL (engine.rated)
        from .char.engine import rated
        specs = [spec(c) for c in all_cells() if rated(c, corner)]
    text = render(results, specs)
    return write_text_atomic(Path(dest_dir or paths.REPO / "lib") / f"{cell_name(want['lib'])}.lib",
                             text)


