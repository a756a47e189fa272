"""A Liberty reader for structural comparison (committed vs regenerated) and a lint
for the faults OpenSTA reads without a word."""
import re
from dataclasses import dataclass

from .errors import UgdcError

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def fmt(x) -> str:
    """Numbers as the Liberty writer prints them: 6 significant digits, no '-0'."""
    s = f"{float(x):.6g}"
    return "0" if s == "-0" else s

# compare(): below this absolute difference (in the file's units: ns, pF, pJ, nW) two
# numbers are equal whatever their ratio; 1e-6 is the last digit a 6-decimal table holds
ABS_FLOOR = 1e-6
# numbers compare() lets differ by rel_tol: the simulator's outputs; all else is exact
MEASURED = {"values", "capacitance", "rise_capacitance", "fall_capacitance", "value",
            "cell_leakage_power", "max_capacitance"}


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


def _numbers(path, n: Node, which):
    """A measured statement's arguments must read as numbers: a garbled one is an error,
    never a text the other file might hold the same."""
    for x in n.args:
        v = _value(x)
        if not isinstance(v, (float, tuple)):
            raise UgdcError(f"Liberty ({which} text) line {n.line}: {path} holds "
                            f"{x!r}, not a number")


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
            if x.name in MEASURED:
                _numbers(f"{path}/{k}", x, "first")
                _numbers(f"{path}/{k}", y, "second")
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
            # a one-dimensional table is one row of index_1's length
            templates[g.args[0]] = ((idx.get("index_1", 1), idx["index_2"]) if "index_2" in idx
                                    else (1, idx.get("index_1", 1)))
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
