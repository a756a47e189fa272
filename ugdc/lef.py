"""LEF of one cell, written from its GDS (pin shapes and their labels), never typed."""
from pathlib import Path

import gdstk

from . import antenna, cell_name, paths, template
from .cells import build_gds, source
from .errors import UgdcError

LEF_LAYER = {67: "li1", 68: "met1", 69: "met2"}   # GDS layer -> tech LEF routing layer
PIN_DT, LABEL_DT, DRAW_DT = 16, 5, 20
POWER = {"VPWR": ("INOUT", "POWER"), "VGND": ("INOUT", "GROUND"),
         "VDDL": ("INOUT", "POWER"), "VPB": ("INOUT", "POWER"), "VNB": ("INOUT", "GROUND")}
BODY = {"VPB": "top", "VNB": "bottom"}  # the kit's convention: a 0.25 um met1 corner square


def _f(v):
    return f"{v:.6f}"


def _rect(b):
    (x0, y0), (x1, y1) = b
    return f"RECT {_f(x0)} {_f(y0)} {_f(x1)} {_f(y1)} ;"


def pin_shapes(cell_gds: gdstk.Cell) -> dict:
    """net -> [(lef layer, polygon)]: the pin-purpose shapes under a same-layer label."""
    pins = {}
    shapes = [p for p in cell_gds.polygons if p.datatype == PIN_DT and p.layer in LEF_LAYER]
    for lab in cell_gds.labels:
        if lab.texttype != LABEL_DT or lab.layer not in LEF_LAYER:
            continue
        hit = [p for p in shapes if p.layer == lab.layer and p.contain(lab.origin)]
        for p in hit:   # a label on no pin shape names an internal net
            pins.setdefault(lab.text, []).append((LEF_LAYER[p.layer], p))
    return pins


def pins_from_gds(cell_gds: gdstk.Cell) -> dict:
    """net -> [(lef layer, bbox)] of its pin shapes (pin_shapes())."""
    return {net: [(layer, p.bounding_box()) for layer, p in found]
            for net, found in pin_shapes(cell_gds).items()}


CUT = {67: (67, 44), 68: (68, 44)}   # the cut from a routing layer up to the next: mcon, via


def same_net_metal(top: gdstk.Cell, seeds: dict) -> dict:
    """GDS layer -> drawn shapes electrically joined to the seed pin shapes of one net,
    through li1/met1/met2 overlaps and mcon/via cuts: the metal a router may land on
    (written as pin geometry, not OBS, or it would hide the pin)."""
    draw = {gl: [p for p in top.polygons if p.layer == gl and p.datatype == DRAW_DT]
            for gl in LEF_LAYER}
    cuts = {gl: [p for p in top.polygons if (p.layer, p.datatype) == c] for gl, c in CUT.items()}
    got = {gl: [] for gl in LEF_LAYER}
    frontier = [(gl, s) for gl, ss in seeds.items() for s in ss]
    while frontier:
        gl, shape = frontier.pop()
        for q in draw[gl]:
            if q not in got[gl] and gdstk.boolean([shape], [q], "and"):
                got[gl].append(q)
                frontier.append((gl, q))
        for up, down in ((gl, gl + 1), (gl - 1, gl)):   # cuts above and below this layer
            if up not in cuts or down not in draw:
                continue
            for c in cuts[up]:
                if gdstk.boolean([shape], [c], "and"):
                    for other in (up, down):
                        if other != gl:
                            for q in draw[other]:
                                if q not in got[other] and gdstk.boolean([c], [q], "and"):
                                    got[other].append(q)
                                    frontier.append((other, q))
    return got


def macro_class(mod) -> str:
    """The LEF CLASS: a well tap CORE WELLTAP, a filler CORE SPACER (as the hs fill_N
    cells), else CORE."""
    if getattr(mod, "WELLTAP", False):
        return "CORE WELLTAP"
    if getattr(mod, "KIND", "") == "fill":
        return "CORE SPACER"
    return "CORE"


def write(cell: str):
    t = template.load()
    lib = gdstk.read_gds(str(build_gds(cell)))
    top = lib.top_level()[0]
    mod = source(cell)
    w = round(mod.SITES * t.site_w, 6)
    name = cell_name(cell)
    pins = pins_from_gds(top)
    missing = [n for n in list(mod.PINS) + ["VGND", "VPWR"] if n not in pins]
    if missing:
        raise UgdcError(f"{name}: no pin shape for {', '.join(missing)}")
    body = [n for n in BODY if any(l.text == n for l in top.labels)]
    ant = antenna.pin_antenna(top, mod.PINS)
    pin_metal = set()
    out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {name}",
           f"  CLASS {macro_class(mod)} ;",
           "  ORIGIN 0.000000 0.000000 ;", f"  SIZE {_f(w)} BY {_f(t.height)} ;",
           "  SYMMETRY X Y ;", f"  SITE {t.site_name} ;"]
    for net in sorted(set(pins) | set(body)):
        direction, use = POWER.get(net) or (mod.PINS[net], "SIGNAL")
        out += [f"  PIN {net}"] + (antenna.lef_lines(ant[net], direction) if net in ant else [])
        out += [f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        if net in BODY:
            y0 = 0.0 if BODY[net] == "bottom" else round(t.height - 0.25, 6)
            out += ["      LAYER met1 ;", f"        {_rect(((0, y0), (0.25, y0 + 0.25)))}"]
        else:
            geom = set((layer, tuple(map(tuple, bb))) for layer, bb in pins[net])
            if net in mod.PINS:      # a signal pin: all its metal is pin geometry
                seeds = {gl: [p for p in top.polygons if p.layer == gl and p.datatype == PIN_DT
                              and any(tuple(map(tuple, p.bounding_box())) == b
                                      for l, b in geom if l == LEF_LAYER[gl])]
                         for gl in LEF_LAYER}
                for gl, shapes in same_net_metal(top, seeds).items():
                    geom |= {(LEF_LAYER[gl], tuple(map(tuple, q.bounding_box()))) for q in shapes}
                pin_metal.update(geom)
            for layer, bb in sorted(geom):
                out += [f"      LAYER {layer} ;", f"        {_rect(bb)}"]
        out += ["    END", f"  END {net}"]
    obs = []
    pin_boxes = {(l, tuple(map(tuple, b))) for v in pins.values() for l, b in v} | pin_metal
    for gl, layer in LEF_LAYER.items():
        rects = sorted({tuple(map(tuple, p.bounding_box())) for p in top.polygons
                        if p.layer == gl and p.datatype == DRAW_DT}
                       - {b for l, b in pin_boxes if l == layer})
        if rects:
            obs.append(f"    LAYER {layer} ;")
            obs += [f"      {_rect(b)}" for b in rects]
    if obs:
        out += ["  OBS"] + obs + ["  END"]
    out += [f"END {name}", "", "END LIBRARY"]
    text = "\n".join(out) + "\n"
    dest = paths.CELLS / cell / f"{name}.lef"
    tmp = paths.cell_build(cell) / f"{name}.lef"
    tmp.write_text(text)
    return tmp, dest


def differences(cell: str, committed=None) -> list:
    """The lines where the LEF written now (into build/<cell>/, never cells/) and the
    committed one (cells/<cell>/ by default) differ: (line number, regenerated,
    committed), a differing length as its own entry. No committed LEF is an error."""
    tmp, dest = write(cell)
    committed = Path(committed or dest)
    if not committed.is_file():
        raise UgdcError(f"{cell_name(cell)}: no committed LEF at {committed}; run make build")
    new, old = tmp.read_text().splitlines(), committed.read_text().splitlines()
    out = [(i, a, b) for i, (a, b) in enumerate(zip(new, old), 1) if a != b]
    if len(new) != len(old):
        out.append((min(len(new), len(old)) + 1, f"{len(new)} lines", f"{len(old)} lines"))
    return out
