"""Netlist auditor (`ugdc audit`).

Audit. Every SPICE/CDL file is parsed ('+' continuations, '*' comments, '$'/';' inline
comments, .subckt/.ends, X and M devices, SI suffixes, parameters in any case) and checked:

* every MOSFET (an M card, or an X card whose subckt is a sky130_fd_pr__*fet* model) has
  w and l, each a number and neither zero nor negative ("w=0u", "W=0.0", "l=0p" ... are 0);
* every .subckt port is named (not a bare SPICE node number) and carries no '#';
* every labelled net (a port, or a text label in the cell's GDS) carries no '#' in the
  netlist, where pex split names NET.t0 / NET.n1 count as NET; and, in an extracted
  netlist, every layout label names some net: a label that names none came out under a
  Magic auto-name (a_123_45#), i.e. unnamed. Auto-names are fine on unlabelled nodes.
* kind by file name: *.pex.spice is parasitic and must be flat: one .subckt and no X
  instance of anything but a sky130_fd_pr__ device. *.lvs.spice must not be flattened,
  which for our flat cells means it must not look like a parasitic extraction: no bare
  R/C/L elements, no split net names (NET.t0, NET.n1) and no flattened instance paths
  ('inst/net'); and when the layout has subcells, the netlist must instantiate some
  non-primitive subckt. Anything else (*.cdl, *.spice) is a schematic: the MOSFET and
  port checks only.

Bad input (no file, a missing or unreadable file, an unparsable line, an empty netlist)
raises UgdcError with a one-line message; main() prints it and returns 2.

The extracted-resistor report is in ugdc.resistors.
"""
from __future__ import annotations

import argparse
import fnmatch
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import cell_name, paths
from .errors import UgdcError

# --------------------------------------------------------------------------- values

# SPICE scale suffixes; 'meg' and 'mil' must be tried before 'm'.
_SUFFIXES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
             ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")


def spice_number(text: str):
    """Value of a SPICE number ('0u', '0.0e-6', '1.5meg', '10pF'), or None if it is not
    one (an expression, a name). Letters after the scale suffix are units, ignored."""
    m = _NUMBER.match(text.strip().lower())
    if not m:
        return None
    value, letters = float(m.group(1)), m.group(2)
    for suffix, mult in _SUFFIXES:
        if letters.startswith(suffix):
            return value * mult
    return value


# --------------------------------------------------------------------------- parsing

@dataclass(frozen=True)
class Problem:
    path: Path
    line: int
    message: str

    def __str__(self):
        return f"{self.path}:{self.line}: {self.message}"


@dataclass
class Element:
    name: str
    line: int
    nodes: list
    model: str | None                 # subckt/model name for X, M, D, Q, else None
    value: str | None                 # R/C/L value token, if positional
    params: dict = field(default_factory=dict)   # lower key -> (key, raw value, line)

    @property
    def letter(self):
        return self.name[0].upper()


@dataclass
class Subckt:
    name: str
    line: int
    ports: list                       # [(name, line)]
    elements: list = field(default_factory=list)


@dataclass
class Netlist:
    path: Path
    subckts: list
    top: list                         # elements outside any .subckt

    def elements(self):
        for s in self.subckts:
            yield from s.elements
        yield from self.top


# node count of each element letter (X and M are handled apart); K couples inductors.
_NODES = {"R": 2, "C": 2, "L": 2, "D": 2, "V": 2, "I": 2, "E": 4, "G": 4, "F": 2, "H": 2,
          "B": 2, "Q": 3, "J": 3, "K": 0, "S": 4, "W": 2, "T": 4, "U": 3, "Z": 3, "O": 4}
_IGNORED_DIRECTIVES = {".end", ".param", ".include", ".inc", ".lib", ".endl", ".global",
                       ".option", ".options", ".model", ".temp", ".func", ".save", ".print",
                       ".probe", ".op", ".tran", ".dc", ".ac", ".ic", ".nodeset", ".meas",
                       ".measure", ".csparam", ".data", ".enddata"}


def _cards(path: Path, text: str):
    """[(tokens, token lines)]: logical cards with continuations joined, comments dropped.
    Each token keeps its physical line so a problem names the line it is on."""
    cards = []
    in_control = False
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if in_control:                 # ngspice .control blocks are scripts, not cards
            in_control = not low.startswith(".endc")
            continue
        if low.startswith(".control"):
            in_control = True
            continue
        s = re.split(r"\s[$;]|^[$;]", s, maxsplit=1)[0]   # inline comment
        s = re.sub(r"\s*=\s*", "=", s)                      # 'W = 1' -> 'W=1'
        toks = s.split()
        if not toks:
            continue
        if toks[0].startswith("+"):
            if not cards:
                raise UgdcError(f"{path}:{n}: unparsable line: continuation with nothing to continue")
            toks[0] = toks[0][1:]
            toks = [t for t in toks if t]
            cards[-1][0].extend(toks)
            cards[-1][1].extend([n] * len(toks))
        else:
            cards.append((toks, [n] * len(toks)))
    if in_control:
        raise UgdcError(f"{path}: unparsable: .control without .endc")
    return cards


def _split_params(path, toks, lines, what):
    """Positional tokens, and key=value parameters (which must come last)."""
    pos, params = [], {}
    for t, n in zip(toks, lines):
        if "=" in t:
            k, _, v = t.partition("=")
            if not k or not v or "=" in v:
                raise UgdcError(f"{path}:{n}: unparsable line: bad parameter '{t}' in {what}")
            params[k.lower()] = (k, v, n)
        elif params:
            raise UgdcError(f"{path}:{n}: unparsable line: '{t}' after the parameters of {what}")
        else:
            pos.append(t)
    return pos, params


def _element(path, toks, lines):
    name, n = toks[0], lines[0]
    letter = name[0].upper()
    if letter == "X":            # CDL may put '/' before the subckt name
        kept = [(t, l) for t, l in zip(toks, lines) if t != "/"]
        toks, lines = [t for t, _ in kept], [l for _, l in kept]
    pos, params = _split_params(path, toks, lines, name)
    if letter in ("X", "M"):
        need = 2 if letter == "X" else 5      # X name sub; M name d g s [b] model
        if len(pos) < need:
            raise UgdcError(f"{path}:{n}: unparsable line: {name} has too few nodes or no model")
        return Element(name, n, pos[1:-1], pos[-1], None, params)
    if letter not in _NODES:
        raise UgdcError(f"{path}:{n}: unparsable line: unknown element '{name}'")
    k = _NODES[letter]
    if len(pos) < 1 + k:
        raise UgdcError(f"{path}:{n}: unparsable line: {name} needs {k} nodes")
    rest = pos[1 + k:]
    model = rest[-1] if letter in "DQJ" and rest else None
    value = rest[0] if letter in "RCL" and rest else None
    if letter in "RCL" and value is None and letter.lower() not in params:
        raise UgdcError(f"{path}:{n}: unparsable line: {name} has no value")
    return Element(name, n, pos[1:1 + k], model, value, params)


def parse(path) -> Netlist:
    """Read a SPICE/CDL netlist; UgdcError (one line) on anything it cannot read."""
    path = Path(path)
    if not path.exists():
        raise UgdcError(f"{path}: no such file")
    if not path.is_file():
        raise UgdcError(f"{path}: not a file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise UgdcError(f"{path}: not a text netlist (undecodable bytes)")
    except OSError as e:
        raise UgdcError(f"{path}: cannot read: {e.strerror}")
    subckts, top, cur = [], [], None
    for toks, lines in _cards(path, text):
        head, n = toks[0], lines[0]
        low = head.lower()
        if low == ".subckt":
            if cur is not None:
                raise UgdcError(f"{path}:{n}: unparsable line: .subckt inside .subckt {cur.name}")
            pos, _ = _split_params(path, toks[1:], lines[1:], ".subckt")
            if not pos:
                raise UgdcError(f"{path}:{n}: unparsable line: .subckt without a name")
            cur = Subckt(pos[0], n, list(zip(pos[1:], lines[2:])))
            subckts.append(cur)
        elif low == ".ends":
            if cur is None:
                raise UgdcError(f"{path}:{n}: unparsable line: .ends without .subckt")
            cur = None
        elif low.startswith("."):
            if low not in _IGNORED_DIRECTIVES:
                raise UgdcError(f"{path}:{n}: unparsable line: unknown directive '{head}'")
        elif re.match(r"^[A-Za-z]\w*", head) is None or head[0].upper() not in set(_NODES) | {"X", "M"}:
            raise UgdcError(f"{path}:{n}: unparsable line: '{head}' is not a SPICE element")
        else:
            (cur.elements if cur is not None else top).append(_element(path, toks, lines))
    if cur is not None:
        raise UgdcError(f"{path}:{cur.line}: unparsable: .subckt {cur.name} has no .ends")
    if not subckts and not top:
        raise UgdcError(f"{path}: empty netlist (no .subckt and no devices)")
    return Netlist(path, subckts, top)


# --------------------------------------------------------------------------- checks

def file_kind(path) -> str:
    name = Path(path).name.lower()
    if name.endswith(".pex.spice"):
        return "pex"
    if name.endswith(".lvs.spice"):
        return "lvs"
    return "schematic"


def _is_primitive(model: str) -> bool:
    return model.lower().startswith("sky130_fd_pr__")


def _is_mosfet(e: Element) -> bool:
    if e.letter == "M":
        return True
    return e.letter == "X" and fnmatch.fnmatchcase(e.model.lower(), "sky130_fd_pr__*fet*")


_SPLIT = re.compile(r"^(.*)\.[tn]\d+$")      # pex: NET.t0 (terminal), NET.n1 (internal)


def _base(node: str) -> str:
    m = _SPLIT.match(node)
    return m.group(1) if m else node


def _check_mosfet(path, e, out):
    what = f"{e.name} ({e.model})"
    for key in ("w", "l"):
        if key not in e.params:
            out.append(Problem(path, e.line, f"MOSFET {what}: no {key} parameter"))
            continue
        k, raw, n = e.params[key]
        v = spice_number(raw)
        if v is None:
            out.append(Problem(path, n, f"MOSFET {what}: {k}={raw} is not a number"))
        elif v == 0:
            out.append(Problem(path, n, f"MOSFET {what}: {k}={raw} is zero"))
        elif v < 0:
            out.append(Problem(path, n, f"MOSFET {what}: {k}={raw} is negative"))


def _check_ports(path, nl, out):
    for s in nl.subckts:
        for p, n in s.ports:
            if "#" in p:
                out.append(Problem(path, n, f"port '{p}' of {s.name} carries '#'"))
            elif re.fullmatch(r"\d+", p):
                out.append(Problem(path, n, f"port '{p}' of {s.name} is unnamed (a node number)"))


def _check_labels(path, nl, labels, out):
    ports = {p for s in nl.subckts for p, _ in s.ports}
    labelled = ports | set(labels)
    seen = set(ports)
    for e in nl.elements():
        for node in e.nodes:
            seen.add(_base(node))
            if "#" not in node:
                continue
            # 'OUT#1', 'OUT.t0#' ...: the part before '#' names a labelled net
            stem = _base(node.split("#")[0])
            if _base(node) in labelled or stem in labelled:
                out.append(Problem(path, e.line, f"labelled net '{node}' (of {e.name}) carries '#'"))
    line = nl.subckts[0].line if nl.subckts else 1
    for lab in sorted(set(labels) - seen):
        out.append(Problem(path, line, f"labelled net '{lab}' is unnamed in the netlist "
                                       "(no net carries the layout label)"))


def _check_pex_flat(path, nl, out):
    if len(nl.subckts) > 1:
        names = ", ".join(s.name for s in nl.subckts)
        out.append(Problem(path, nl.subckts[1].line,
                           f"parasitic netlist is hierarchical: {len(nl.subckts)} subckts ({names})"))
    for e in nl.elements():
        if e.letter == "X" and not _is_primitive(e.model):
            out.append(Problem(path, e.line, f"parasitic netlist is hierarchical: {e.name} "
                                             f"instantiates subckt '{e.model}'"))


def _check_lvs_unflattened(path, nl, layout_hierarchical, out):
    els = list(nl.elements())
    rcl = [e for e in els if e.letter in "RCL"]
    if rcl:
        out.append(Problem(path, rcl[0].line, f"LVS netlist is flattened: {rcl[0].name} is a "
                                              f"parasitic element ({len(rcl)} R/C/L in all)"))
    split = [(e, n) for e in els for n in e.nodes if _SPLIT.match(n)]
    if split:
        e, n = split[0]
        out.append(Problem(path, e.line, f"LVS netlist is flattened: net '{n}' of {e.name} is a "
                                         f"split parasitic name ({len(split)} in all)"))
    paths_ = [(e, n) for e in els for n in [e.name, *e.nodes] if "/" in n]
    if paths_:
        e, n = paths_[0]
        out.append(Problem(path, e.line, f"LVS netlist is flattened: '{n}' is a flattened "
                                         "instance path"))
    if layout_hierarchical and not any(e.letter == "X" and not _is_primitive(e.model) for e in els):
        line = nl.subckts[0].line if nl.subckts else 1
        out.append(Problem(path, line, "LVS netlist is flattened: the layout has subcells but "
                                       "the netlist instantiates none"))


def audit_file(path, labels=None, layout_hierarchical: bool = False) -> list:
    """Problems in one netlist, by line. labels: the cell's layout labels (None: no layout
    label checks). Raises UgdcError on bad input."""
    path = Path(path)
    nl = parse(path)
    kind = file_kind(path)
    out = []
    for e in nl.elements():
        if (e.letter in ("M", "X")) and _is_mosfet(e):
            _check_mosfet(path, e, out)
    _check_ports(path, nl, out)
    if kind in ("lvs", "pex"):
        _check_labels(path, nl, labels or (), out)
    if kind == "pex":
        _check_pex_flat(path, nl, out)
    if kind == "lvs":
        _check_lvs_unflattened(path, nl, layout_hierarchical, out)
    return sorted(out, key=lambda p: (p.line, p.message))


# --------------------------------------------------------------------------- layout

def _gds(cell: str) -> Path:
    # not cells.gds_path: that creates build/<cell>/, an audit must not
    p = paths.BUILD / cell / f"{cell_name(cell)}.gds"
    if not p.is_file():
        raise UgdcError(f"{cell}: no layout at {p}; build and extract the cell first")
    return p


def _top(gds: Path):
    import gdstk
    try:
        lib = gdstk.read_gds(str(gds))
    except Exception as e:       # gdstk raises bare RuntimeError/OSError on bad files
        raise UgdcError(f"{gds}: unreadable GDS ({e})")
    tops = lib.top_level()
    if len(tops) != 1:
        raise UgdcError(f"{gds}: expected one top cell, found {len(tops)}")
    return tops[0]


def layout_labels(cell: str):
    """(text labels of the cell's GDS, whether the layout has subcells)."""
    top = _top(_gds(cell))
    return sorted({lab.text for lab in top.get_labels()}), bool(top.references)


def _infer_cell(path: Path):
    m = re.fullmatch(re.escape(cell_name("")) + r"(.+?)\.(lvs\.spice|pex\.spice|cdl)", path.name)
    if not m:
        return None
    from .cells import all_cells
    return m.group(1) if m.group(1) in all_cells() else None


# --------------------------------------------------------------------------- CLI

class _ArgError(Exception):
    pass


class _Parser(argparse.ArgumentParser):
    def error(self, message):        # one line, not argparse's usage block
        raise _ArgError(message)


def main(argv: list) -> int:
    """`ugdc audit PATH... [--cell NAME]`: one `FILE:LINE: message` line per problem on
    stdout; 0 clean, 1 problems, 2 bad input (one-line error on stderr). An extracted
    netlist of a known cell, named by --cell or by its file name, also gets the label
    checks against the cell's built GDS, which must then exist."""
    ap = _Parser(prog="ugdc audit", description="Audit SPICE/CDL netlists: MOSFET w/l, "
                 "port and labelled-net names, parasitic/LVS hierarchy.")
    ap.add_argument("paths", nargs="*", metavar="PATH", help="netlist files")
    ap.add_argument("--cell", help="cell whose layout labels apply (default: from file name)")
    try:
        a = ap.parse_args(argv)
        if not a.paths:
            raise _ArgError("no netlist files given")
    except _ArgError as e:
        print(f"ugdc audit: error: {e}", file=sys.stderr)
        return 2
    try:
        if a.cell:
            from .cells import check
            check(a.cell)
    except UgdcError as e:
        print(f"ugdc audit: error: {e}", file=sys.stderr)
        return 2
    bad = found = 0
    for p in map(Path, a.paths):
        try:
            labels, hier = None, False
            cell = a.cell or _infer_cell(p)
            if cell and file_kind(p) != "schematic":
                labels, hier = layout_labels(cell)
            problems = audit_file(p, labels, hier)
        except UgdcError as e:
            print(f"ugdc audit: error: {e}", file=sys.stderr)
            bad += 1
            continue
        for prob in problems:
            print(prob)
        found += len(problems)
    if bad:
        return 2
    if found:
        return 1
    print(f"ugdc audit: {len(a.paths)} file(s) clean")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
