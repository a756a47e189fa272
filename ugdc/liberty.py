"""Liberty of the library for one corner, from the characterization results; a Liberty
reader for structural comparison. Multi-rail conventions follow the kit's hd lpflow cells."""
import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import cell_name, paths, template
from .cells import all_cells, check, source
from .errors import UgdcError
from .netlist import subckt_pins

SUPPLIES = ("VDDL", "VGND", "VNB", "VPB", "VPWR")
RAILS = ("VDDL", "VPWR")                      # what a signal pin may swing to
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DELAY_T, POWER_T = "ugdc_delay_template", "ugdc_power_template"
# compare(): below this absolute difference (in the file's units: ns, pF, pJ, nW) two
# numbers are equal whatever their ratio; 1e-6 is the last digit a 6-decimal table holds
ABS_FLOOR = 1e-6
# numbers compare() lets differ by rel_tol: the simulator's outputs; all else is exact
MEASURED = {"values", "capacitance", "rise_capacitance", "fall_capacitance", "value",
            "cell_leakage_power"}


# ---- the cell spec -------------------------------------------------------------------

@dataclass(frozen=True)
class Spec:
    cell: str
    kind: str
    sites: int
    pins: dict
    function: dict
    domain: dict
    vddl_min: float
    enable_pin: str
    clamp: int
    clock_pins: tuple
    supplies: tuple

    @property
    def inputs(self):
        return [p for p, d in self.pins.items() if d == "INPUT"]

    @property
    def outputs(self):
        return [p for p, d in self.pins.items() if d == "OUTPUT"]

    @property
    def area(self):
        t = template.load()
        return self.sites * t.site_w * t.height


def spec(cell: str) -> Spec:
    """The cell's constants, checked; supplies are the CDL's non-signal ports."""
    mod = source(check(cell))
    name = cell_name(cell)
    pins = dict(getattr(mod, "PINS", {}))
    s = Spec(cell, getattr(mod, "KIND", ""), mod.SITES, pins, dict(getattr(mod, "FUNCTION", {})),
             dict(getattr(mod, "DOMAIN", {})), getattr(mod, "VDDL_MIN", None),
             getattr(mod, "ENABLE_PIN", None), getattr(mod, "CLAMP", None),
             tuple(getattr(mod, "CLOCK_PINS", ())),
             tuple(p for p in subckt_pins(paths.CELLS / cell / f"{name}.cdl", name)
                   if p not in pins))
    bad = [p for p in s.supplies if p not in SUPPLIES]
    if bad:
        raise UgdcError(f"{name}: CDL port(s) {', '.join(bad)} are neither in PINS nor supplies")
    if any(d not in ("INPUT", "OUTPUT") for d in pins.values()):
        raise UgdcError(f"{name}: PINS directions must be INPUT or OUTPUT")
    if sorted(s.function) != sorted(s.outputs):
        raise UgdcError(f"{name}: FUNCTION must give each output ({', '.join(s.outputs)})")
    for p in pins:
        if s.domain.get(p) not in RAILS:
            raise UgdcError(f"{name}: DOMAIN of pin {p} must be one of {', '.join(RAILS)}")
    for p in (s.enable_pin, *s.clock_pins):
        if p is not None and p not in s.inputs:
            raise UgdcError(f"{name}: {p} (ENABLE_PIN/CLOCK_PINS) is not an input")
    return s


# ---- Liberty boolean functions --------------------------------------------------------

_FTOK = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|([!'&*|+^()]))")


def parse_function(expr: str, names) -> tuple:
    """AST of a Liberty function: ('var', n) ('const', v) ('not', x) ('and'|'or'|'xor', a, b).
    Precedence as in Liberty: inversion, then ^, then AND (& * or a space), then OR (| +)."""
    toks, pos = [], 0
    expr = expr.strip()
    while pos < len(expr):
        m = _FTOK.match(expr, pos)
        if not m or m.end() == pos:
            raise UgdcError(f"function '{expr}': cannot read at '{expr[pos:]}'")
        toks.append(m.group(1) and ("var", m.group(1)) or m.group(2) and ("const", int(m.group(2)))
                    or ("op", m.group(3)))
        pos = m.end()
    i = 0

    def peek():
        return toks[i] if i < len(toks) else ("end", None)

    def take():
        nonlocal i
        t = peek()
        i += 1
        return t

    def orexp():
        a = andexp()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            a = ("or", a, andexp())
        return a

    def andexp():
        a = xorexp()
        while True:
            t = peek()
            if t in (("op", "&"), ("op", "*")):
                take()
            elif not (t[0] in ("var", "const") or t in (("op", "("), ("op", "!"))):
                return a
            a = ("and", a, xorexp())

    def xorexp():
        a = unary()
        while peek() == ("op", "^"):
            take()
            a = ("xor", a, unary())
        return a

    def unary():
        if peek() == ("op", "!"):
            take()
            return ("not", unary())
        t = take()
        if t[0] == "var":
            if t[1] not in names:
                raise UgdcError(f"function '{expr}': '{t[1]}' is not an input pin")
            a = t
        elif t[0] == "const":
            a = t
        elif t == ("op", "("):
            a = orexp()
            if take() != ("op", ")"):
                raise UgdcError(f"function '{expr}': missing ')'")
        else:
            raise UgdcError(f"function '{expr}': unexpected '{t[1] or 'end'}'")
        while peek() == ("op", "'"):
            take()
            a = ("not", a)
        return a

    ast = orexp()
    if i != len(toks):
        raise UgdcError(f"function '{expr}': unexpected '{toks[i][1]}'")
    return ast


def evaluate(ast, env: dict) -> int:
    op = ast[0]
    if op == "var":
        return env[ast[1]]
    if op == "const":
        return ast[1]
    if op == "not":
        return 1 - evaluate(ast[1], env)
    a, b = evaluate(ast[1], env), evaluate(ast[2], env)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[op]


def assignments(names):
    """Every 0/1 assignment of names, the first name the most significant bit."""
    n = len(names)
    return [{p: (k >> (n - 1 - j)) & 1 for j, p in enumerate(names)} for k in range(2 ** n)]


def spec_arcs(s: Spec) -> list:
    """(related_pin, pin, sense) for every input an output depends on, from FUNCTION."""
    arcs = []
    for out, expr in s.function.items():
        ast = parse_function(expr, s.inputs)
        for p in s.inputs:
            up = down = False
            for env in assignments([q for q in s.inputs if q != p]):
                lo, hi = evaluate(ast, {**env, p: 0}), evaluate(ast, {**env, p: 1})
                up, down = up or hi > lo, down or hi < lo
            if up or down:
                arcs.append((p, out, "non_unate" if up and down
                             else "positive_unate" if up else "negative_unate"))
    return arcs


def power_down_rails(s: Spec, out: str) -> list:
    """Rails whose loss leaves the output unknown. An isolation cell exists to hold its
    output while the input's domain is off, so only its output rail counts; a shifter
    (and any other cell) needs every rail its pins swing to."""
    if s.kind == "isolation":
        return [s.domain[out]]
    return sorted(set(s.domain.values()))


def isolation_enable_value(s: Spec) -> int:
    """The enable value that clamps every output to CLAMP for all data inputs."""
    if s.enable_pin is None or s.clamp not in (0, 1):
        raise UgdcError(f"{cell_name(s.cell)}: an isolation cell needs ENABLE_PIN and CLAMP 0/1")
    data = [p for p in s.inputs if p != s.enable_pin]
    for e in (0, 1):
        if all(evaluate(parse_function(f, s.inputs), {**env, s.enable_pin: e}) == s.clamp
               for f in s.function.values() for env in assignments(data)):
            return e
    raise UgdcError(f"{cell_name(s.cell)}: no value of {s.enable_pin} clamps the outputs "
                    f"to {s.clamp}")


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
         ("corner", "temp", "vpwr", "vddl", "lib", "slews", "loads", "thresholds", "cells")}
    for k in ("temp", "vpwr", "vddl"):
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
    return {"caps": caps, "arcs": arcs, "leakage": leak}


# ---- rendering ------------------------------------------------------------------------

def fmt(x) -> str:
    s = f"{float(x):.6g}"
    return "0" if s == "-0" else s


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
    """(input, output) voltage ranges of a shifter. The VDDL side: from VDDL_MIN (the
    stated lowest VDDL it switches at) up to the corner's VPWR, since VDDL never exceeds
    VPWR. The VPWR side: only the corner's VPWR, the one VPWR this library was
    characterized at; a wider claim would be unmeasured."""
    if s.vddl_min is None:
        raise UgdcError(f"{cell_name(s.cell)}: a level shifter needs VDDL_MIN")
    if r["vddl"] < s.vddl_min - 1e-9:
        raise UgdcError(f"{cell_name(s.cell)}: corner VDDL {fmt(r['vddl'])} V is below "
                        f"its VDDL_MIN {fmt(s.vddl_min)} V")
    rng = {"VDDL": (s.vddl_min, r["vpwr"]), "VPWR": (r["vpwr"], r["vpwr"])}
    lo, hi = ("VDDL", "VPWR") if s.kind == "level_shifter_lh" else ("VPWR", "VDDL")
    return rng[lo], rng[hi]


def _cell(o, s, r):
    shifter = s.kind in ("level_shifter_lh", "level_shifter_hl")
    iso = s.kind == "isolation"
    if not s.pins and s.cell in r["cells"]:
        raise UgdcError(f"results: {cell_name(s.cell)} has no signal pins, so no data")
    d = _cell_data(s, r) if s.pins else None

    def body():
        o(f"area : {fmt(s.area)};")
        if d is None:
            # a well tap: physical only, like the kit's tapvpwrvgnd (no pins, no arcs)
            _pg_pins(o, s)
            return
        if shifter:
            (i0, i1), (o0, o1) = _ranges(s, r)
            o("is_level_shifter : true;")
            o(f'level_shifter_type : {_q("LH" if s.kind.endswith("lh") else "HL")};')
            o(f"input_voltage_range ({fmt(i0)}, {fmt(i1)});")
            o(f"output_voltage_range ({fmt(o0)}, {fmt(o1)});")
        if iso:
            isolation_enable_value(s)
            o("is_isolation_cell : true;")
        leak = d["leakage"]
        o(f"cell_leakage_power : {fmt(sum(sum(v.values()) for _, v in leak) / len(leak))};")
        for when, rails in leak:
            for pg in sorted(rails):
                o.group("leakage_power ()", lambda: [
                    o(f"related_pg_pin : {_q(pg)};"), o(f"when : {_q(when)};"),
                    o(f"value : {fmt(rails[pg])};")])
        _pg_pins(o, s)
        for p in s.inputs:
            o.group(f"pin ({_q(p)})", lambda p=p: _input(o, s, r, d, p, shifter))
        for p in s.outputs:
            o.group(f"pin ({_q(p)})", lambda p=p: _output(o, s, r, d, p))
    o.group(f"cell ({_q(cell_name(s.cell))})", body)


def _input(o, s, r, d, p, shifter):
    c = d["caps"][p]
    o('direction : "input";')
    o(f"capacitance : {fmt((c['rise_capacitance'] + c['fall_capacitance']) / 2)};")
    o(f"rise_capacitance : {fmt(c['rise_capacitance'])};")
    o(f"fall_capacitance : {fmt(c['fall_capacitance'])};")
    o(f"clock : {'true' if p in s.clock_pins else 'false'};")
    o(f"max_transition : {fmt(r['slews'][-1])};")   # the characterized range
    o(f"related_power_pin : {_q(s.domain[p])};")
    o('related_ground_pin : "VGND";')
    o(f"input_signal_level : {_q(s.domain[p])};")
    if shifter:
        o("level_shifter_enable_pin : true;" if p == s.enable_pin
          else "level_shifter_data_pin : true;")
    if s.kind == "isolation":
        o("isolation_cell_enable_pin : true;" if p == s.enable_pin
          else "isolation_cell_data_pin : true;")


def _output(o, s, r, d, p):
    o('direction : "output";')
    o(f"function : {_q(s.function[p])};")
    o(f"max_capacitance : {fmt(r['loads'][-1])};")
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
    with open(paths.REPO / "char" / "corners.yaml") as f:
        t = yaml.safe_load(f)
    if corner not in t["corners"]:
        raise UgdcError(f"unknown corner '{corner}'; corners are: {', '.join(t['corners'])}")
    return {"corner": corner, **t["corners"][corner], "slews": t["slews"], "loads": t["loads"],
            "thresholds": t["thresholds"]}


def _same(a, b) -> bool:
    if isinstance(a, dict) and isinstance(b, dict):
        return a.keys() == b.keys() and all(_same(a[k], b[k]) for k in a)
    if isinstance(a, list) and isinstance(b, list):
        return len(a) == len(b) and all(_same(x, y) for x, y in zip(a, b))
    if isinstance(a, (int, float)) and isinstance(b, (int, float)):
        return abs(a - b) <= 1e-9 * max(1, abs(a))
    return a == b


def write_text_atomic(path: Path, text: str) -> Path:
    """Write through a temp file in the same folder: never a half-written file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        tmp.write_text(text)
        tmp.replace(path)
    finally:
        tmp.unlink(missing_ok=True)
    return path


def write(corner: str, results_path=None, dest_dir=None) -> Path:
    """lib/ugdc__<lib>.lib from build/char/<corner>.json; the results must be of the
    conditions char/corners.yaml states for the corner."""
    want = corner_table(corner)
    results = load_results(results_path or paths.BUILD / "char" / f"{corner}.json")
    if not isinstance(results, dict):
        raise UgdcError("results: not a JSON object")
    for k, v in want.items():
        if not _same(results.get(k), v):
            raise UgdcError(f"results: {k} is {results.get(k)!r}, corners.yaml says {v!r} "
                            f"for corner {corner}")
    text = render(results)
    return write_text_atomic(Path(dest_dir or paths.REPO / "lib") / f"{cell_name(want['lib'])}.lib",
                             text)


# ---- reading and comparing ------------------------------------------------------------

_LTOK = re.compile(r'\s+|/\*.*?\*/|\\\n|("(?:[^"\\\n]|\\.)*")|([{}():;,])|([^\s{}():;,"\\]+)',
                   re.S)


@dataclass
class Node:
    kind: str        # "attr" (name : value), "complex" (name (args);), "group"
    name: str
    args: list
    line: int
    children: list = None

    def attr(self, name):
        for c in self.children or []:
            if c.kind == "attr" and c.name == name:
                return c.args[0]
        return None

    def groups(self, name):
        return [c for c in self.children or [] if c.kind == "group" and c.name == name]


def _tokens(text):
    out, pos, line = [], 0, 1
    while pos < len(text):
        m = _LTOK.match(text, pos)
        if not m:
            raise UgdcError(f"Liberty line {line}: cannot read '{text[pos:pos + 20].strip()}'")
        if m.group(1) is not None:
            out.append(("str", m.group(1)[1:-1], line))
        elif m.group(2) is not None:
            out.append(("p", m.group(2), line))
        elif m.group(3) is not None:
            out.append(("word", m.group(3), line))
        line += m.group(0).count("\n")
        pos = m.end()
    return out


def parse(text: str) -> Node:
    """The top group of a Liberty text (a one-line UgdcError on a syntax error)."""
    toks, i = _tokens(text), 0
    end = ("end", None, toks[-1][2] if toks else 1)

    def peek(k=0):
        return toks[i + k] if i + k < len(toks) else end

    def take(kind=None, val=None, what=""):
        nonlocal i
        t = peek()
        if (kind and t[0] != kind) or (val and t[1] != val):
            got = "end of file" if t[0] == "end" else repr(t[1])
            raise UgdcError(f"Liberty line {t[2]}: expected {what or repr(val)}, got {got}")
        i += 1
        return t

    def stmts(closing):
        out = []
        while peek()[1] != "}":
            if peek()[0] == "end":
                if closing is None:
                    return out
                raise UgdcError(f"Liberty: group '{closing.name}' (line {closing.line}) "
                                f"is not closed at the end of the file")
            name = take("word", what="an attribute or group name")
            if peek()[1] == ":":
                take()
                t = peek()
                if t[0] not in ("str", "word"):
                    raise UgdcError(f"Liberty line {t[2]}: no value for '{name[1]}'")
                take()
                if peek()[1] == ";":
                    take()
                out.append(Node("attr", name[1], [t[1]], name[2]))
            else:
                take("p", "(", f"':' or '(' after '{name[1]}'")
                args = []
                while peek()[1] != ")":
                    t = peek()
                    if t[0] not in ("str", "word"):
                        raise UgdcError(f"Liberty line {t[2]}: bad argument of '{name[1]}'")
                    take()
                    args.append(t[1])
                    if peek()[1] == ",":
                        take()
                take("p", ")")
                if peek()[1] == "{":
                    take()
                    g = Node("group", name[1], args, name[2], [])
                    g.children = stmts(g)
                    take("p", "}")
                    out.append(g)
                else:
                    if peek()[1] == ";":
                        take()
                    out.append(Node("complex", name[1], args, name[2]))
        if closing is None:
            raise UgdcError(f"Liberty line {peek()[2]}: '}}' closes no group")
        return out

    top = stmts(None)
    groups = [n for n in top if n.kind == "group"]
    if len(groups) != 1 or groups[0].name != "library":
        raise UgdcError("Liberty: the file must hold one library group")
    return groups[0]


def _value(s):
    """A number, a tuple of numbers (a quoted comma list), or the text itself."""
    parts = [x.strip() for x in s.split(",")]
    try:
        nums = tuple(float(x) for x in parts)
    except ValueError:
        return s
    return nums[0] if len(nums) == 1 and "," not in s else nums


def _label(n: Node) -> str:
    ids = [f"{k}={n.attr(k)}" for k in ("related_pin", "related_pg_pin", "when")
           if n.kind == "group" and n.attr(k) is not None]
    return f"{n.name}({', '.join(n.args)})" + (f"[{' '.join(ids)}]" if ids else "")


def _keyed(children) -> dict:
    """Children keyed by label and occurrence: repeated complex attributes (values rows,
    voltage_map) and same-label groups match by order."""
    out, seen = {}, {}
    for c in children or []:
        base = c.name if c.kind != "group" else _label(c)
        if c.name == "voltage_map" and c.args:
            base = f"voltage_map({c.args[0]})"
        seen[base] = seen.get(base, 0) + 1
        out[base if seen[base] == 1 else f"{base}#{seen[base]}"] = c
    return out


def _close(x, y, rel_tol):
    return abs(x - y) <= max(rel_tol * max(abs(x), abs(y)), ABS_FLOOR)


def _cmp_values(path, a, b, tol, diffs):
    if len(a) != len(b):
        diffs.append(f"{path}: {len(a)} vs {len(b)} values")
        return
    for k, (x, y) in enumerate(zip(a, b)):
        vx, vy = _value(x), _value(y)
        if isinstance(vx, (float, tuple)) and isinstance(vy, (float, tuple)):
            vx, vy = (vx,) if isinstance(vx, float) else vx, (vy,) if isinstance(vy, float) else vy
            if len(vx) != len(vy):
                diffs.append(f"{path}[{k}]: {len(vx)} vs {len(vy)} numbers")
                continue
            for j, (u, v) in enumerate(zip(vx, vy)):
                if (tol is None and u != v) or (tol is not None and not _close(u, v, tol)):
                    at = (path + (f"[{k}]" if len(a) > 1 else "")
                          + (f"[{j}]" if len(vx) > 1 else ""))
                    rel = abs(u - v) / max(abs(u), abs(v))
                    diffs.append(f"{at}: {fmt(u)} vs {fmt(v)} (relative difference {rel:.3g}"
                                 + (f" > {tol})" if tol is not None else ", must be equal)"))
        elif vx != vy:
            diffs.append(path + (f"[{k}]" if len(a) > 1 else "") + f": {x!r} vs {y!r}")


def _cmp(path, a: Node, b: Node, rel_tol, diffs):
    ka, kb = _keyed(a.children), _keyed(b.children)
    for k in ka:
        if k not in kb:
            diffs.append(f"{path}/{k}: only in the first (line {ka[k].line})")
    for k in kb:
        if k not in ka:
            diffs.append(f"{path}/{k}: only in the second (line {kb[k].line})")
    for k in ka:
        if k not in kb:
            continue
        x, y = ka[k], kb[k]
        if x.kind != y.kind:
            diffs.append(f"{path}/{k}: a {x.kind} vs a {y.kind}")
        elif x.kind == "group":
            if x.args != y.args:
                diffs.append(f"{path}/{k}: arguments {x.args} vs {y.args}")
            else:
                _cmp(f"{path}/{k}", x, y, rel_tol, diffs)
        else:
            _cmp_values(f"{path}/{k}", x.args, y.args,
                        rel_tol if x.name in MEASURED else None, diffs)
    common = [k for k in ka if k in kb]
    if [k for k in kb if k in ka] != common:
        diffs.append(f"{path}: the statements are in a different order")


def compare(a_text: str, b_text: str, rel_tol: float) -> list:
    """Differences between two Liberty texts: they must be equal statement for statement,
    except measured numbers (tables, capacitances, leakages), which must agree within
    rel_tol relative to the larger, or within ABS_FLOOR absolute near zero."""
    if not (isinstance(rel_tol, (int, float)) and 0 <= rel_tol < 1):
        raise UgdcError(f"compare: rel_tol must be in [0, 1), not {rel_tol!r}")
    a, b = parse(a_text), parse(b_text)
    diffs = []
    if a.args != b.args:
        diffs.append(f"library: name {a.args} vs {b.args}")
    _cmp(f"library({', '.join(a.args)})", a, b, rel_tol, diffs)
    return diffs


# ---- lint: what OpenSTA reads silently -------------------------------------------------

def _walk(n: Node):
    yield n
    for c in n.children or []:
        if c.kind == "group":
            yield from _walk(c)


def lint(text: str) -> list:
    """Faults OpenSTA reads without a word: an unclosed group (a parse error), a supply
    name that is no pg_pin of its cell or has no voltage_map, a table of an undeclared
    template or of the wrong size; and pins a function or arc names that the cell lacks."""
    lib = parse(text)
    vmap = {c.args[0] for c in lib.children if c.kind == "complex" and c.name == "voltage_map"}
    templates = {}
    for g in lib.children:
        if g.kind == "group" and g.name in ("lu_table_template", "power_lut_template"):
            idx = {c.name: len(_value(c.args[0])) if isinstance(_value(c.args[0]), tuple) else 1
                   for c in g.children if c.kind == "complex" and c.name.startswith("index_")}
            templates[g.args[0]] = (idx.get("index_1", 1), idx.get("index_2", 1))
    out = []
    for cell in lib.groups("cell"):
        at = f"cell {cell.args[0] if cell.args else '?'}"
        pgs = {g.args[0] for g in cell.groups("pg_pin")}
        for g in cell.groups("pg_pin"):
            if g.attr("voltage_name") not in vmap:
                out.append(f"{at} pg_pin {g.args[0]} (line {g.line}): voltage_name "
                           f"{g.attr('voltage_name')} has no voltage_map")
        pins = {g.args[0] for g in cell.groups("pin")}
        for n in _walk(cell):
            for k in ("related_power_pin", "related_ground_pin", "related_pg_pin",
                      "input_signal_level", "related_bias_pin"):
                v = n.attr(k)
                if v is not None and v not in pgs:
                    out.append(f"{at} line {n.line}: {k} {v} is not a pg_pin of the cell")
            pdf = n.attr("power_down_function")
            for v in re.findall(r"[A-Za-z_]\w*", pdf or ""):
                if v not in pgs:
                    out.append(f"{at} line {n.line}: power_down_function names {v}, "
                               f"not a pg_pin of the cell")
            for v in re.findall(r"[A-Za-z_]\w*", n.attr("function") or ""):
                if v not in pins:
                    out.append(f"{at} line {n.line}: function names {v}, not a pin of the cell")
            rel = n.attr("related_pin") if n.name in ("timing", "internal_power") else None
            for v in (rel or "").split():
                if v not in pins:
                    out.append(f"{at} line {n.line}: related_pin {v} is not a pin of the cell")
            for c in n.children or []:
                if c.kind == "group" and c.name in TABLES + ("rise_power", "fall_power"):
                    t = c.args[0] if c.args else None
                    rows = [v if isinstance(v, tuple) else (v,) for v in
                            (_value(x) for c2 in c.children if c2.name == "values"
                             for x in c2.args)]
                    if t not in templates:
                        out.append(f"{at} line {c.line}: {c.name} uses undeclared template {t}")
                    elif len(rows) != templates[t][0] or any(len(r) != templates[t][1]
                                                             for r in rows):
                        out.append(f"{at} line {c.line}: {c.name} is not "
                                   f"{templates[t][0]}x{templates[t][1]} like template {t}")
    return out
