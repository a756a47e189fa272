"""Extracted li1/diffusion resistors against squares x sheet resistance (report-only).

Resistor report. The pex netlist's R cards carry no layer, so each one is matched (by its
node pair) to the `resist` record of ext/<cell>.res.ext, whose `rnode` records give each
end's position (Magic units; um per unit = lscale / (extract-style lambda * 100), both read
from files). The layer is the one modelled conductor (li1, n/p diffusion and taps, poly,
met1, met2, nwell) with a single polygon of the cell's GDS holding both ends and the
straight segment between them; none or several such layers give layer '?' (the path
crosses a contact, or e.g. li1 and met1 rails overlap). A zero-length resistor inside a
contact cut is reported as that contact. Squares are the length along the flow axis over
the conductor's width across it at the segment's midpoint; the flow axis is perpendicular
to the gate edge when a diffusion end sits on one (how Magic places device terminals),
else the axis of the longer displacement (tie: the conductor's long side). Sheet
resistances come from the `resist` lines of the default style and variant of the Magic
tech file's extract section. Report-only: a ratio far from 1 points at a resistor whose
path is not one straight run of one layer (it may include contact resistance or bends).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import cell_name, paths
from .audit import _gds, _top, parse, spice_number
from .errors import UgdcError
from .fsio import write_text_atomic


# --------------------------------------------------------------------------- Magic tech

class MagicTech:
    """The parts of a Magic tech file the resistor report needs: type names, aliases and
    the default extract style/variant's lambda and sheet resistances."""

    def __init__(self, path=None):
        self.path = Path(path) if path else paths.magic_tech()
        self.canon = {}        # any type name -> first name on its types line
        self.aliases = {}      # alias -> [names]
        self.resist = []       # [(type tokens, milliohm per square)]
        self.lam = None
        try:
            self._read()
        except OSError as e:
            raise UgdcError(f"{self.path}: cannot read the Magic tech file: {e.strerror}")

    def _read(self):
        section, style_seen, variants_ok = None, 0, True
        for raw in self.path.read_text().splitlines():
            s = raw.split("#")[0].strip()
            if not s:
                continue
            f = s.split()
            if section is None:
                section = f[0]
                style_seen, variants_ok = 0, True
                continue
            if f[0] == "end":
                section = None
                continue
            if section == "types" and len(f) >= 2:
                names = f[1].split(",")
                for nm in names:
                    self.canon.setdefault(nm, names[0])
            elif section == "aliases" and len(f) >= 2:
                self.aliases[f[0]] = f[1].split(",")
            elif section == "extract":
                if f[0] == "style":
                    style_seen += 1            # only the first (default) style counts
                    variants_ok = True
                    continue
                if style_seen != 1:
                    continue
                if f[0] == "variants":
                    # default variant is '()': lines apply under '*' or a list holding '()'
                    spec = "".join(f[1:])
                    variants_ok = spec == "*" or "()" in spec.split(",")
                    continue
                if not variants_ok:
                    continue
                if f[0] == "lambda" and self.lam is None:
                    self.lam = float(f[1])
                elif f[0] == "resist" and len(f) >= 3 and spice_number(f[2]) is not None:
                    # 'resist comment None' marks non-electrical types: no sheet value
                    types = f[1].split("/")[0].strip("()").split(",")
                    self.resist.append((types, float(f[2])))
        if self.lam is None or not self.resist:
            raise UgdcError(f"{self.path}: no extract style with lambda and resist lines")

    def _expand(self, tok, depth=0):
        tok = tok.lstrip("*")            # '*x': x and the contacts stacked on it
        if tok in self.aliases and depth < 20:
            return {t for a in self.aliases[tok] for t in self._expand(a, depth + 1)}
        return {self.canon.get(tok, tok)}

    def sheet(self, typename: str):
        """Ohms per square of a Magic type (e.g. 'li', 'ndiff'), or None if no line has it."""
        want = self.canon.get(typename, typename)
        for types, mohm in self.resist:
            if any(want in self._expand(t) for t in types):
                return mohm / 1000.0
        return None


# --------------------------------------------------------------------------- resistors

# report layer -> Magic type whose sheet resistance applies
_MAGIC_TYPE = {"li1": "li", "met1": "m1", "met2": "m2", "poly": "poly", "nwell": "nwell",
               "ndiff": "ndiff", "pdiff": "pdiff", "nsd": "nsd", "psd": "psd",
               "mvndiff": "mvndiff", "mvpdiff": "mvpdiff", "mvnsd": "mvnsd", "mvpsd": "mvpsd"}
_DIFF = {"ndiff", "pdiff", "nsd", "psd", "mvndiff", "mvpdiff", "mvnsd", "mvpsd"}
_EPS = 1e-4      # um; GDS coordinates are floats on a 5 nm grid


@dataclass
class ResRow:
    name: str
    a: str
    b: str
    ohms: float
    layer: str = "?"
    squares: float | None = None
    expected: float | None = None
    note: str = ""

    @property
    def ratio(self):
        return self.ohms / self.expected if self.expected else None


def _layout_regions(gds: Path):
    """report layer -> merged polygons (um), and contact cut layer -> polygons."""
    import gdstk
    from . import tech
    L = tech.layers()
    top = _top(gds).copy("flat").flatten()

    def get(name):
        shapes = [p for p in top.polygons if (p.layer, p.datatype) == L[name]]
        return gdstk.boolean(shapes, [], "or") if shapes else []

    def op(a, b, how):
        return gdstk.boolean(a, b, how) if a else []

    poly, nwell, hvi = get("poly"), get("nwm"), get("hvi")
    sd = op(get("difftap"), poly, "not")        # channel is not diffusion
    regions = {"li1": get("li"), "met1": get("m1"), "met2": get("m2"), "poly": poly,
               "nwell": nwell}
    for impl, inside, outside in (("nsdm", "nsd", "ndiff"), ("psdm", "pdiff", "psd")):
        d = op(sd, get(impl), "and")
        for name, part in ((inside, op(d, nwell, "and")), (outside, op(d, nwell, "not"))):
            regions[name] = op(part, hvi, "not")
            regions["mv" + name] = op(part, hvi, "and")
    cuts = {c: get(c) for c in ("licon", "mcon", "via")}
    return regions, cuts, poly


def _holds(poly, pts):
    import gdstk
    grown = gdstk.offset(poly, _EPS)
    return all(gdstk.inside(pts, grown))


def _chord(poly, axis, at, mid):
    """Width of poly across `axis` (0: x, 1: y) through the point whose `axis` coordinate
    is `at` and other coordinate is `mid`: the interval of the cut line holding mid."""
    o = 1 - axis
    cuts = []
    pts = poly.points
    for i in range(len(pts)):
        p, q = pts[i], pts[(i + 1) % len(pts)]
        lo, hi = sorted((p[axis], q[axis]))
        if lo <= at < hi and p[axis] != q[axis]:
            t = (at - p[axis]) / (q[axis] - p[axis])
            cuts.append(p[o] + t * (q[o] - p[o]))
    cuts.sort()
    best = None
    for lo, hi in zip(cuts[0::2], cuts[1::2]):
        if lo - _EPS <= mid <= hi + _EPS:
            best = max(best or 0, hi - lo)
    return best


def _gate_edge_axis(poly, gates, pt):
    """Flow axis forced by a diffusion end lying on an edge shared with poly (a gate
    edge): current leaves perpendicular to it. None if pt is on no such edge."""
    import gdstk
    pts = poly.points
    for i in range(len(pts)):
        p, q = pts[i], pts[(i + 1) % len(pts)]
        for axis in (0, 1):                   # edge constant in `axis` => flow along it
            o = 1 - axis
            if abs(p[axis] - q[axis]) > _EPS or abs(pt[axis] - p[axis]) > _EPS:
                continue
            if not min(p[o], q[o]) + _EPS < pt[o] < max(p[o], q[o]) - _EPS:
                continue
            for side in (-1, 1):
                probe = list(pt)
                probe[axis] += side * 2 * _EPS
                if gates and gdstk.inside([probe], gates)[0] and \
                        not gdstk.inside([probe], [poly])[0]:
                    return axis
    return None


def _classify(row, pa, pb, allowed, regions, cuts, gates, sheet_of):
    """Fill in row's layer, squares and expected ohms. allowed: the layers both ends may
    be on, from what Magic says of them (device terminal role, label layer)."""
    import gdstk
    if math.dist(pa, pb) < _EPS:
        hit = [c for c, ps in cuts.items() if ps and gdstk.inside([pa], ps)[0]]
        row.layer = hit[0] if len(hit) == 1 else "?"
        row.note = "zero length: contact resistance" if len(hit) == 1 else "zero length"
        return
    seg = [(pa[0] + (pb[0] - pa[0]) * k / 32, pa[1] + (pb[1] - pa[1]) * k / 32)
           for k in range(33)]
    found = []
    for layer in sorted(allowed & set(regions)):
        for poly in regions[layer]:
            if _holds(poly, seg):
                found.append((layer, poly))
                break
    if len(found) != 1:
        if found:
            row.note = "ambiguous: " + "/".join(l for l, _ in found)
        elif "pwell" in allowed:
            row.note = "pwell/substrate resistor: not modelled"
        else:
            ends = []
            for pt in (pa, pb):
                on = [l for l in sorted(regions) if any(_holds(p, [pt]) for p in regions[l])]
                ends.append("/".join(on) or "-")
            row.note = f"no single layer: ends on {ends[0]} and {ends[1]}"
        return
    row.layer, poly = found[0]
    on_cut = sorted({c for c, ps in cuts.items() for pt in (pa, pb)
                     if ps and gdstk.inside([pt], ps)[0]})
    if on_cut:
        row.note = f"end on {'/'.join(on_cut)} cut (contact R may be included)"
    d = (abs(pb[0] - pa[0]), abs(pb[1] - pa[1]))
    axis = None
    if row.layer in _DIFF:
        for pt in (pa, pb):
            axis = _gate_edge_axis(poly, gates, pt)
            if axis is not None:
                break
    if axis is None:
        if abs(d[0] - d[1]) > _EPS:
            axis = 0 if d[0] > d[1] else 1
        else:
            (x0, y0), (x1, y1) = poly.bounding_box()
            axis = 0 if x1 - x0 >= y1 - y0 else 1
    mid = ((pa[0] + pb[0]) / 2, (pa[1] + pb[1]) / 2)
    # the chord across the flow: the cut line is constant in the flow axis
    width = _chord(poly, axis, mid[axis], mid[1 - axis])
    if not width or d[axis] < _EPS:
        row.note = "no width or length across the layer"
        return
    row.squares = d[axis] / width
    sheet = sheet_of(row.layer)
    if sheet is None:
        row.note = f"no sheet resistance for {row.layer} in the tech file"
        return
    row.expected = row.squares * sheet



def _read_res_ext(path: Path, tech: MagicTech):
    """(rnode name -> (x, y) um, [(a, b, ohms)], terminal name -> 'body'|'gate'|'sd')
    from a Magic .res.ext file: its scale line first, then rnode, resist and device
    records; any other line, or a position before the scale, is an error."""
    if not path.is_file():
        raise UgdcError(f"{path}: missing; run extraction first")
    unit, nodes, res, roles = None, {}, [], {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        f = re.findall(r'"[^"]*"|\S+', line)
        if not f:
            continue
        try:
            if f[0] == "scale":
                unit = float(f[3]) / (tech.lam * 100)   # lscale: centimicrons * lambda
            elif f[0] == "rnode":        # rnode "name" R C x y type
                if unit is None:
                    raise UgdcError(f"{path}:{n}: no scale line before this rnode")
                nodes[f[1].strip('"')] = (int(f[4]) * unit, int(f[5]) * unit)
            elif f[0] == "resist":       # resist "a" "b" ohms
                res.append((f[1].strip('"'), f[2].strip('"'), float(f[3])))
            elif f[0] == "device":       # device class model box.. "body" "gate" .. "sd" ..
                terms = [t.strip('"') for t in f if t.startswith('"')]
                for i, t in enumerate(terms):
                    roles[t] = ("body", "gate")[i] if i < 2 else "sd"
            else:
                raise ValueError
        except (IndexError, ValueError):
            raise UgdcError(f"{path}:{n}: unparsable res.ext line") from None
    if unit is None:
        raise UgdcError(f"{path}: no scale line")
    return nodes, res, roles


def _read_node_types(path: Path):
    """net name -> Magic type of its label point, from ext2sim's .nodes file."""
    if not path.is_file():
        raise UgdcError(f"{path}: missing; run extraction first")
    out = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        f = line.split()
        if not f:
            continue
        if len(f) != 4:
            raise UgdcError(f"{path}:{n}: unparsable .nodes line")
        out[f[0]] = f[3]
    return out


def resistor_rows(pex, res_ext, gds, tech_path=None, nodes_file=None) -> list:
    """Every R card of the pex netlist with its layer, squares and expected ohms.
    nodes_file: ext2sim's .nodes (default: beside res_ext)."""
    tech = MagicTech(tech_path)
    res_ext = Path(res_ext)

    def sheet_of(layer):
        return tech.sheet(_MAGIC_TYPE[layer]) if layer in _MAGIC_TYPE else None

    nodes, res, roles = _read_res_ext(res_ext, tech)
    label_types = _read_node_types(Path(nodes_file) if nodes_file else
                                   res_ext.with_name(res_ext.name[:-len(".res.ext")] + ".nodes"))
    by_canon = {tech.canon.get(t, t): lay for lay, t in _MAGIC_TYPE.items()}
    wells = {"nwell", "pwell"}

    def allowed(end):
        # what Magic knows of an end: its device terminal role or its label's layer
        role = roles.get(end)
        if role == "body":
            return {"nwell", "pwell"}
        if role == "gate":
            return {"poly"}
        if role == "sd":
            return set(_DIFF)
        if end in label_types:
            t = tech.canon.get(label_types[end], label_types[end])
            return {by_canon.get(t, t)}
        return set(_MAGIC_TYPE) | wells

    def layers_for(a, b):
        both = allowed(a) & allowed(b)
        # a well resistor runs between well nodes: without one, an end inside the nwell
        # is on something above it
        if not any(allowed(e) <= wells for e in (a, b)):
            both -= wells
        return both
    regions, cuts, gates = _layout_regions(Path(gds))
    nl = parse(pex)
    rows = []
    for e in nl.elements():
        if e.letter != "R":
            continue
        v = spice_number(e.value or e.params.get("r", ("", "", 0))[1])
        if v is None:
            raise UgdcError(f"{pex}:{e.line}: resistor {e.name} has no numeric value")
        row = ResRow(e.name, e.nodes[0], e.nodes[1], v)
        rows.append(row)
        pair = {row.a, row.b}
        cand = [r for r in res if {r[0], r[1]} == pair]
        if not cand:
            row.note = "no res.ext record for this node pair"
            continue
        match = min(cand, key=lambda r: abs(r[2] - v))     # parallel pairs: nearest value
        res.remove(match)
        if row.a not in nodes or row.b not in nodes:
            row.note = "no rnode position"
            continue
        _classify(row, nodes[row.a], nodes[row.b], layers_for(row.a, row.b),
                  regions, cuts, gates, sheet_of)
    rows.sort(key=lambda r: (int(m.group()) if (m := re.search(r"\d+", r.name)) else -1, r.name))
    return rows


def _fmt(v, spec):
    return "-" if v is None else format(v, spec)


def format_report(cell: str, rows: list, tech: MagicTech) -> str:
    name = cell_name(cell)
    out = [f"# Extracted resistors: {name}", "",
           f"From build/{cell}/{name}.pex.spice (values), ext/{name}.res.ext (end positions) "
           f"and {name}.gds (layers). Expected = squares x sheet resistance of the default "
           f"extract style of {tech.path.name}. Report only; layer '?' means it could not be "
           "told from the geometry (see the note).", ""]
    sheets = [f"{lay} {tech.sheet(t):g}" for lay, t in sorted(_MAGIC_TYPE.items())
              if tech.sheet(t) is not None and any(r.layer == lay for r in rows)]
    if sheets:
        out += ["Sheet resistance (ohm/sq): " + ", ".join(sheets) + ".", ""]
    if not rows:
        return "\n".join(out + ["No extracted resistors.", ""])
    out += ["| resistor | nodes | layer | extracted ohm | squares | expected ohm | ratio | note |",
            "|---|---|---|---:|---:|---:|---:|---|"]
    for r in rows:
        out.append(f"| {r.name} | {r.a} - {r.b} | {r.layer} | {r.ohms:.4g} | "
                   f"{_fmt(r.squares, '.4g')} | {_fmt(r.expected, '.4g')} | "
                   f"{_fmt(r.ratio, '.2f')} | {r.note} |")
    return "\n".join(out + [""])


def write_resistor_report(cell: str, out_dir=None) -> Path:
    """reports/resistors/<cell>.md from the already-extracted files of the cell."""
    name = cell_name(cell)
    d = paths.BUILD / cell
    pex = d / f"{name}.pex.spice"
    if not pex.is_file():
        raise UgdcError(f"{cell}: no {pex}; run extraction first")
    tech = MagicTech()
    rows = resistor_rows(pex, d / "ext" / f"{name}.res.ext", _gds(cell), tech.path)
    out_dir = Path(out_dir) if out_dir else paths.REPORTS / "resistors"
    out_dir.mkdir(parents=True, exist_ok=True)
    return write_text_atomic(out_dir / f"{cell}.md", format_report(cell, rows, tech))
