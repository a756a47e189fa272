"""A small Liberty reader of its own (no ugdc.libread / ugdc.liberty): the independent
bench must not share a reader that could, say, swap rise and fall without anyone noticing.

parse() turns Liberty text into Group trees; cell() finds one cell's group without
parsing the rest (the foundry's hs file is 72 MB). CellView gives what the bench
compares: timing and internal-power tables by (output, related pin, [rail,] kind),
pin capacitances, leakage groups, max_capacitance, max_transition."""
import re
from dataclasses import dataclass, field

_TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\s*\n|"((?:[^"\\]|\\.)*)"|([(){}:;,])|([^\s(){}:;,"]+)',
                    re.S)


@dataclass
class Group:
    kind: str                      # cell, pin, timing, ...
    args: list
    attrs: dict = field(default_factory=dict)     # simple (a : v;) and complex (a (v, ...);)
    groups: list = field(default_factory=list)

    def sub(self, kind):
        return [g for g in self.groups if g.kind == kind]


def _tokens(text):
    pos = 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise ValueError(f"Liberty: cannot read at {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1) is not None:
            yield ("str", m.group(1))
        elif m.group(2):
            yield ("p", m.group(2))
        elif m.group(3):
            yield ("w", m.group(3))


def parse(text: str) -> Group:
    """The whole text as one root Group (its groups: the library, or a bare cell)."""
    toks = list(_tokens(text))
    i = 0

    def tok(what):
        """The next token; the text ending here is an error naming what was due."""
        if i >= len(toks):
            raise ValueError(f"Liberty: the text ends where {what} was due")
        return toks[i]

    def body(g, closing):
        nonlocal i
        while i < len(toks):
            t = toks[i]
            if t == ("p", "}"):
                if not closing:
                    raise ValueError("Liberty: '}' closes no group")
                i += 1
                return
            if t == ("p", ";"):
                i += 1
                continue
            name = t[1]
            i += 1
            if tok(f"':' or '(' after {name}") == ("p", ":"):     # simple attribute
                i += 1
                if tok(f"the value of {name}")[0] == "p":
                    raise ValueError(f"Liberty: no value of {name}")
                g.attrs[name] = toks[i][1]
                i += 1
                continue
            if toks[i] != ("p", "("):
                raise ValueError(f"Liberty: '(' expected after {name}, got {toks[i][1]!r}")
            i += 1
            args = []
            while tok(f"')' closing {name}") != ("p", ")"):
                if toks[i] != ("p", ","):
                    args.append(toks[i][1])
                i += 1
            i += 1
            if i < len(toks) and toks[i] == ("p", "{"):     # a group
                i += 1
                child = Group(name, args)
                body(child, True)
                g.groups.append(child)
            else:                                            # complex attribute
                g.attrs[name] = args
        if closing:
            raise ValueError("Liberty: unbalanced braces")

    root = Group("root", [])
    body(root, False)
    return root


def _floats(args):
    """'0.1, 0.2' strings (one per row) -> list of rows of floats; an entry that does not
    read is an error naming it."""
    try:
        return [[float(x) for x in a.replace("\\", " ").split(",") if x.strip()]
                for a in args]
    except ValueError:
        raise ValueError(f"Liberty: a table row that does not read as numbers: {args}") \
            from None


def library(text: str) -> Group:
    """The library group with its attributes and templates, its cells left out (cut
    before the first cell so the reader never walks a whole foundry file)."""
    m = re.search(r"\n\s*cell\s*\(", text)
    head = text[:m.start()] + "\n}" if m else text
    return parse(head).groups[0]


def cell_text(text: str, name: str):
    """The text of cell (name) { ... }, or None; quoted or bare name."""
    m = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
    if not m:
        return None
    depth, j = 0, m.end() - 1
    while j < len(text):
        c = text[j]
        depth += (c == "{") - (c == "}")
        j += 1
        if depth == 0:
            return text[m.start():j]
    raise ValueError(f"Liberty: cell {name} is not closed by the end of the text")


def _number(v, what) -> float:
    """An attribute's number; one missing or that does not read is an error naming it."""
    try:
        return float(v)
    except (TypeError, ValueError):
        raise ValueError(f"Liberty: {what} {v!r} does not read as a number") from None


@dataclass
class Table:
    index_1: list                  # input transition (ns)
    index_2: list                  # output load (pF)
    values: list                   # rows over index_1, columns over index_2

    def at(self, slew, load=None):
        """The entry at exactly these index values (relative 1e-6), or None; a table of
        one variable (an input pin's power) by its index_1 alone."""
        def find(idx, v):
            return next((k for k, x in enumerate(idx)
                         if abs(x - v) <= 1e-6 * max(abs(v), 1e-12)), None)
        if load is None:
            if self.index_2 or len(self.values) != 1:
                raise ValueError("a table of two variables needs both indices")
            i = find(self.index_1, slew)
            return None if i is None else self.values[0][i]
        i, j = find(self.index_1, slew), find(self.index_2, load)
        return None if i is None or j is None else self.values[i][j]


class CellView:
    """One cell of a Liberty text. Keys:
    tables[(out, related_pin, kind)]            kind: cell_rise cell_fall rise_transition
                                                fall_transition (the output's edge)
    power[(out, related_pin, rail, edge)]       arc internal energy, edge of the output;
                                                rail None when the group names none
    sense[(out, related_pin)]                   timing_sense
    pins[pin]                                   that pin's simple attributes
    pin_power[(pin, rail, when, edge)]          an input's own internal power, edge of
                                                the input; rail, when None if not stated
    leakage                                     [(when, rail or None, value)]"""

    def __init__(self, text: str, name: str, lib: Group = None):
        lib = lib or library(text)
        ct = cell_text(text, name)
        if ct is None:
            raise KeyError(name)
        self.name = name
        self.lib_attrs = lib.attrs
        templates = {g.args[0]: g for g in lib.groups if g.kind.endswith("template")}
        g = parse(ct).groups[0]
        self.attrs = g.attrs
        self.leakage = [(lg.attrs.get("when"), lg.attrs.get("related_pg_pin"),
                         _number(lg.attrs.get("value"), f"{name} leakage_power value"))
                        for lg in g.sub("leakage_power")]
        self.pins, self.tables, self.power, self.sense, self.pin_power = {}, {}, {}, {}, {}
        for p in g.sub("pin"):
            pin = p.args[0]
            self.pins[pin] = p.attrs
            for t in p.sub("timing"):
                rel = t.attrs["related_pin"]
                self.sense[(pin, rel)] = t.attrs.get("timing_sense")
                for tab in t.groups:
                    self.tables[(pin, rel, tab.kind)] = self._table(tab, templates)
            for ip in p.sub("internal_power"):
                rel = ip.attrs.get("related_pin")
                if rel is None:        # an input pin's own power (its quiet edges)
                    for tab in ip.groups:
                        edge = {"rise_power": "rise", "fall_power": "fall"}.get(tab.kind)
                        if edge:
                            key = (pin, ip.attrs.get("related_pg_pin"), ip.attrs.get("when"),
                                   edge)
                            if key in self.pin_power:
                                raise ValueError(f"{name}: two input power tables {key}")
                            self.pin_power[key] = self._table(tab, templates)
                    continue
                for tab in ip.groups:
                    edge = {"rise_power": "rise", "fall_power": "fall"}.get(tab.kind)
                    if edge:
                        self.power[(pin, rel, ip.attrs.get("related_pg_pin"), edge)] = \
                            self._table(tab, templates)

    @staticmethod
    def _table(tab, templates):
        tpl = templates.get(tab.args[0]) if tab.args else None
        idx = {k: (tab.attrs.get(k) or (tpl.attrs.get(k) if tpl else None))
               for k in ("index_1", "index_2")}
        i1 = _floats(idx["index_1"])[0] if idx["index_1"] else []
        i2 = _floats(idx["index_2"])[0] if idx["index_2"] else []
        return Table(i1, i2, _floats(tab.attrs["values"]))

    def num(self, pin, attr):
        v = self.pins.get(pin, {}).get(attr)
        return None if v is None else _number(v, f"{self.name} pin {pin} {attr}")

    def max_transition(self, pin):
        v = self.num(pin, "max_transition")
        return v if v is not None else float(self.lib_attrs["default_max_transition"])

