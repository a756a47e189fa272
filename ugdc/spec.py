"""A cell's spec: the constants of its source module (SITES, PINS, KIND, FUNCTION,
DOMAIN, ...), checked, with the measured VDDL_MIN of a shifter; and the Liberty boolean functions it states."""
import re
from dataclasses import dataclass

from . import cell_name, paths, template
from .cells import check, source
from .errors import UgdcError
from .netlist import subckt_pins

SUPPLIES = ("VDDL", "VGND", "VNB", "VPB", "VPWR")
RAILS = ("VDDL", "VPWR")                      # what a signal pin may swing to


# ---- the cell spec -------------------------------------------------------------------

@dataclass(frozen=True)
class Spec:
    cell: str
    kind: str
    sites: int
    pins: dict
    function: dict
    domain: dict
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
    def vddl_min(self):
        """A shifter's stated lowest VDDL (V): measured, read from reports/minvddl.md
        (ugdc.char.vddlreport; the worst nominal minimum over the table's conditions,
        raised by the mismatch search for a low-to-high shifter). None for other cells
        and for a shifter the report does not hold yet."""
        if not self.kind.startswith("level_shifter"):
            return None
        from .char.vddlreport import reported_stated
        return reported_stated(self.cell)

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
             dict(getattr(mod, "DOMAIN", {})),
             getattr(mod, "ENABLE_PIN", None), getattr(mod, "CLAMP", None),
             tuple(getattr(mod, "CLOCK_PINS", ())),
             tuple(p for p in subckt_pins(paths.CELLS / cell / f"{name}.cdl", name)
                   if p not in pins))
    if hasattr(mod, "VDDL_MIN"):
        raise UgdcError(f"{name}: VDDL_MIN is measured (reports/minvddl.md), not typed in "
                        "the cell's source")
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


def isolates(s: Spec) -> bool:
    """The cell holds its outputs at CLAMP while its enable says so: every isolation
    cell, and a level shifter with ENABLE_PIN and CLAMP (the enabled shifters ls_lh_en),
    which a UPF flow may then use as an enable level shifter (isolation and shifting in
    one cell)."""
    return s.kind == "isolation" or (s.kind.startswith("level_shifter")
                                     and s.enable_pin is not None and s.clamp is not None)


def power_down_rails(s: Spec, out: str) -> list:
    """Rails whose loss leaves the output unknown. An isolation cell exists to hold its
    output while the input's domain is off, so only its output rail counts. So does an
    enabled shifter whose enable is on its output's rail: its enable and clamp devices
    run on that rail alone, so the clamp holds the output with VDDL off (ls_lh_en:
    SLEEP = 1 holds X at VGND whatever A does, VDDL off included); with VDDL off and
    the enable not clamping, it is the data input that is unknown (the power-aware
    Verilog model: input_rails). Any other cell needs every rail its pins swing to."""
    if s.kind == "isolation":
        return [s.domain[out]]
    if isolates(s) and s.domain[s.enable_pin] == s.domain[out]:
        return [s.domain[out]]
    return sorted(set(s.domain.values()))


def input_rails(s: Spec, out: str) -> dict:
    """{input: its rail} for the inputs the output depends on whose rail is not among
    power_down_rails(s, out): while that rail is off the input is unknown, and the
    output is what FUNCTION makes of an unknown there (a clamping enable still holds
    it). Empty for every cell but an enabled shifter (A on VDDL)."""
    down = set(power_down_rails(s, out))
    used = {rel for rel, pin, _ in spec_arcs(s) if pin == out}
    return {p: s.domain[p] for p in s.inputs
            if p in used and s.domain[p] not in down and s.domain[p] in s.supplies}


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
