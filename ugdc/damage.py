"""Damaged copies of a cell's GDS for the planted-fault tests: each takes the built GDS,
changes one thing in a copy and writes it elsewhere; the real source is never touched."""
from pathlib import Path

import gdstk

from . import cell_name, paths, tech
from .cells import build_gds, source
from .errors import UgdcError


def _copy(cell: str):
    lib = gdstk.read_gds(str(build_gds(cell)))
    top = next(c for c in lib.cells if c.name == cell_name(cell))
    return lib, top


def _write(lib, cell: str, dest_dir: Path) -> Path:
    dest_dir.mkdir(parents=True, exist_ok=True)
    out = Path(dest_dir) / f"{cell_name(cell)}.gds"
    lib.write_gds(str(out))
    return out


def label_at(cell: str, net: str):
    """(x, y) of the text label naming net in the built cell."""
    _, top = _copy(cell)
    for lb in top.labels:
        if lb.text == net:
            return tuple(lb.origin)
    raise UgdcError(f"{cell}: no label {net}")


def cut(cell: str, layer: str, box, dest_dir: Path) -> Path:
    """Remove box (x0, y0, x1, y1) from every shape of layer; fails if nothing was there."""
    lib, top = _copy(cell)
    ln, dt = tech.layers()[layer]
    hole = gdstk.rectangle(box[:2], box[2:])
    mine = [p for p in top.polygons if (p.layer, p.datatype) == (ln, dt)]
    if not gdstk.boolean(mine, [hole], "and"):
        raise UgdcError(f"{cell}: no {layer} inside {box} to cut")
    for p in mine:
        top.remove(p)
    for p in gdstk.boolean(mine, [hole], "not", layer=ln, datatype=dt):
        top.add(p)
    return _write(lib, cell, dest_dir)


def layer_bbox(cell: str, layer: str, index: int = 0):
    """Bounding box of the index-th shape of layer in the built cell."""
    _, top = _copy(cell)
    ln, dt = tech.layers()[layer]
    shapes = [p for p in top.polygons if (p.layer, p.datatype) == (ln, dt)]
    if len(shapes) <= index:
        raise UgdcError(f"{cell}: fewer than {index + 1} {layer} shapes")
    (x0, y0), (x1, y1) = shapes[index].bounding_box()
    return x0, y0, x1, y1


def drop_label(cell: str, net: str, dest_dir: Path) -> Path:
    """A copy with the text label (pin name) of net removed."""
    lib, top = _copy(cell)
    gone = [lb for lb in top.labels if lb.text == net]
    if not gone:
        raise UgdcError(f"{cell}: no label {net}")
    for lb in gone:
        top.remove(lb)
    return _write(lib, cell, dest_dir)


def from_source(cell: str, edits, dest_dir: Path) -> Path:
    """The GDS of a copy of the cell's source with each (old, new) of edits applied; each
    old must appear exactly once."""
    text = (paths.CELLS / cell / f"{cell_name(cell)}.py").read_text()
    for old, new in edits:
        if text.count(old) != 1:
            raise UgdcError(f"{cell}: '{old}' is not in its source exactly once")
        text = text.replace(old, new)
    dest_dir = Path(dest_dir)
    dest_dir.mkdir(parents=True, exist_ok=True)
    copy = dest_dir / f"damaged_{cell}.py"
    copy.write_text(text)
    return build_gds(cell, source(cell, copy), dest_dir / f"{cell_name(cell)}.gds")


# ------------------------------------------------------------------ connectivity, for
# choosing a fault's site by a fixed geometric rule (never by trying until LVS fails)

CONTACTS = {"mcon": ("li", "m1"), "via": ("m1", "m2"), "licon": ("poly", "sd", "li")}
PIN_LAYERS = {"li.label": "li", "m1.label": "m1", "m2.label": "m2"}


def _box(p):
    (x0, y0), (x1, y1) = p.bounding_box()
    return x0, y0, x1, y1


def _touch(a, b, eps=1e-6):
    """Two shapes of one layer join: they overlap or share an edge of some length."""
    dx = min(a[2], b[2]) - max(a[0], b[0])
    dy = min(a[3], b[3]) - max(a[1], b[1])
    return dx > -eps and dy > -eps and max(dx, dy) > eps


def _overlap(a, b, eps=1e-6):
    return min(a[2], b[2]) - max(a[0], b[0]) > eps and min(a[3], b[3]) - max(a[1], b[1]) > eps


class Nets:
    """The drawn conductors of a cell (poly, li, met1, met2 as their rectangles, and
    source/drain diffusion: diffusion less poly) joined by touching shapes of one layer
    and by contacts (licon, mcon, via). Terminals are what a node must reach: a gate
    (poly over diffusion), a source/drain region and a port's label."""

    def __init__(self, cell: str, ports, copy=None):
        lib, top = copy or _copy(cell)
        self.lib, self.top, L = lib, top, tech.layers()
        by = {k: [p for p in top.polygons if (p.layer, p.datatype) == L[k]]
              for k in ("poly", "li", "m1", "m2", "difftap", *CONTACTS)}
        sd = gdstk.boolean(by["difftap"], by["poly"], "not")
        self.pieces = [(k, p, _box(p)) for k in ("poly", "li", "m1", "m2") for p in by[k]]
        self.pieces += [("sd", p, _box(p)) for p in sd]
        self.contacts = [(k, p, _box(p)) for k in CONTACTS for p in by[k]]
        diff = [_box(p) for p in by["difftap"]]
        self.terminal = set()
        for i, (k, p, b) in enumerate(self.pieces):
            if k == "sd" or (k == "poly" and any(_overlap(b, d) for d in diff)):
                self.terminal.add(i)
        self.port_of = {}
        for lb in top.labels:
            k = next((PIN_LAYERS[n] for n, ld in L.items()
                      if n in PIN_LAYERS and ld == (lb.layer, lb.texttype)), None)
            if k and lb.text in ports:
                for i, (kk, p, b) in enumerate(self.pieces):
                    if kk == k and p.contain(lb.origin):
                        self.port_of[i] = lb.text
                        self.terminal.add(i)
        n = len(self.pieces)
        self.edges = {i: set() for i in range(n + len(self.contacts))}
        for i in range(n):
            for j in range(i + 1, n):
                if self.pieces[i][0] == self.pieces[j][0] != "sd" and \
                        _touch(self.pieces[i][2], self.pieces[j][2]):
                    self._join(i, j)
        for c, (k, p, b) in enumerate(self.contacts):
            for i, (kk, pp, bb) in enumerate(self.pieces):
                if kk in CONTACTS[k] and _overlap(b, bb) and \
                        (kk != "sd" or gdstk.boolean([p], [pp], "and")):
                    self._join(n + c, i)

    def _join(self, a, b):
        self.edges[a].add(b)
        self.edges[b].add(a)

    def parts(self, start, without):
        """The shapes reached from each of start, never passing through without."""
        seen, out = {without}, []
        for s in start:
            if s in seen:
                continue
            group, todo = set(), [s]
            while todo:
                v = todo.pop()
                if v in seen:
                    continue
                seen.add(v)
                group.add(v)
                todo.extend(self.edges[v] - seen)
            out.append(group)
        return out

    def splits(self, node) -> bool:
        """Taking node away leaves its neighbours in two or more parts that each hold a
        terminal: the node is all that joins them."""
        parts = self.parts(sorted(self.edges[node]), node)
        return sum(1 for g in parts if g & self.terminal) >= 2

    def ports_reached(self, node) -> set:
        return {self.port_of[v] for g in self.parts([node], None) for v in g
                if v in self.port_of}

    def write(self, dest_dir: Path, cell: str, remove) -> Path:
        self.top.remove(remove)
        return _write(self.lib, cell, dest_dir)


def _order(b):
    return round(b[0], 3), round(b[1], 3)


def only_contact(cell: str, ports, dest_dir: Path):
    """A copy without the first contact (mcon, then via, then licon; each kind left to
    right, bottom to top) that is the only one joining two parts of a node, each reaching
    a device or a pin. Returns (GDS, (kind, centre)); None for a cell with no such
    contact."""
    g = Nets(cell, ports)
    n = len(g.pieces)
    for c in sorted(range(len(g.contacts)),
                    key=lambda c: (list(CONTACTS).index(g.contacts[c][0]),
                                   _order(g.contacts[c][2]))):
        if g.splits(n + c):
            k, p, b = g.contacts[c]
            return g.write(dest_dir, cell, p), (k, ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2))
    return None


def _slit(top, layer, b, contacts):
    """Cut every shape of layer across b's middle (across its long side), the slit as
    wide as the layer's spacing rule (the copy stays DRC-clean there); False, nothing
    cut, where the slit would cross a contact (a contact joins its layers by itself)."""
    ln, dt = tech.layers()[layer]
    s = {"li": tech.rules().li_sp, "m1": tech.rules().m1_sp}[layer] / 2
    if b[2] - b[0] >= b[3] - b[1]:
        xm = round((b[0] + b[2]) / 2 / tech.rules().grid) * tech.rules().grid
        hole = gdstk.rectangle((xm - s, b[1]), (xm + s, b[3]))
    else:
        ym = round((b[1] + b[3]) / 2 / tech.rules().grid) * tech.rules().grid
        hole = gdstk.rectangle((b[0], ym - s), (b[2], ym + s))
    if any(_touch(_box(hole), c[2]) for c in contacts):
        return False
    for p in [p for p in top.polygons if (p.layer, p.datatype) == (ln, dt)]:
        if gdstk.boolean([p], [hole], "and"):
            top.remove(p)
            for q in gdstk.boolean([p], [hole], "not", layer=ln, datatype=dt):
                top.add(q)
    return True


def _driven_parts(g) -> int:
    return sum(1 for part in g.parts(range(len(g.pieces)), None) if part & g.terminal)


def inner_cut(cell: str, ports, dest_dir: Path):
    """A copy with an inner node (one no port reaches) cut: the first li, then met1 shape
    of such a node (left to right, bottom to top) across whose middle a slit as wide as
    the layer's spacing parts the node into pieces that each reach a device. Returns
    (GDS, (layer, box)); None for a cell with no such shape."""
    g = Nets(cell, ports)
    before = _driven_parts(g)
    for i in sorted(range(len(g.pieces)),
                    key=lambda i: (("li", "m1", "poly", "m2", "sd").index(g.pieces[i][0]),
                                   _order(g.pieces[i][2]))):
        k, p, b = g.pieces[i]
        if k not in ("li", "m1") or i in g.port_of or g.ports_reached(i):
            continue
        lib, top = _copy(cell)
        if _slit(top, k, b, g.contacts) and _driven_parts(Nets(cell, ports, (lib, top))) > before:
            return _write(lib, cell, dest_dir), (k, tuple(round(v, 3) for v in b))
    return None


def swap_labels(cell: str, a: str, b: str, dest_dir: Path) -> Path:
    """A copy whose pin labels a and b trade places (two inputs swapped at the pins)."""
    lib, top = _copy(cell)
    la = [lb for lb in top.labels if lb.text == a]
    lb_ = [lb for lb in top.labels if lb.text == b]
    if not la or not lb_:
        raise UgdcError(f"{cell}: no label {a if not la else b}")
    for lb in la:
        lb.text = b
    for lb in lb_:
        lb.text = a
    return _write(lib, cell, dest_dir)
