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
