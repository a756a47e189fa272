"""LEF of one cell, written from its GDS (pin shapes and their labels), never typed."""
import gdstk

from . import cell_name, paths, template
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


def pins_from_gds(cell_gds: gdstk.Cell) -> dict:
    """net -> [(lef layer, bbox)] from pin-purpose shapes under a same-layer label."""
    pins = {}
    shapes = [p for p in cell_gds.polygons if p.datatype == PIN_DT and p.layer in LEF_LAYER]
    for lab in cell_gds.labels:
        if lab.texttype != LABEL_DT or lab.layer not in LEF_LAYER:
            continue
        hit = [p for p in shapes if p.layer == lab.layer and p.contain(lab.origin)]
        for p in hit:   # a label on no pin shape names an internal net
            pins.setdefault(lab.text, []).append((LEF_LAYER[p.layer], p.bounding_box()))
    return pins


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
    out = [f"MACRO {name}", "  CLASS CORE ;" if not getattr(mod, "WELLTAP", False)
           else "  CLASS CORE WELLTAP ;",
           "  ORIGIN 0.000000 0.000000 ;", f"  SIZE {_f(w)} BY {_f(t.height)} ;",
           "  SYMMETRY X Y ;", f"  SITE {t.site_name} ;"]
    for net in sorted(set(pins) | set(body)):
        direction, use = POWER.get(net) or (mod.PINS[net], "SIGNAL")
        out += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        if net in BODY:
            y0 = 0.0 if BODY[net] == "bottom" else round(t.height - 0.25, 6)
            out += ["      LAYER met1 ;", f"        {_rect(((0, y0), (0.25, y0 + 0.25)))}"]
        else:
            for layer, bb in sorted(pins[net]):
                out += [f"      LAYER {layer} ;", f"        {_rect(bb)}"]
        out += ["    END", f"  END {net}"]
    obs = []
    pin_boxes = {(l, tuple(map(tuple, b))) for v in pins.values() for l, b in v}
    for gl, layer in LEF_LAYER.items():
        rects = sorted({tuple(map(tuple, p.bounding_box())) for p in top.polygons
                        if p.layer == gl and p.datatype == DRAW_DT}
                       - {b for l, b in pin_boxes if l == layer})
        if rects:
            obs.append(f"    LAYER {layer} ;")
            obs += [f"      {_rect(b)}" for b in rects]
    if obs:
        out += ["  OBS"] + obs + ["  END"]
    out.append(f"END {name}")
    text = "\n".join(out) + "\n"
    dest = paths.CELLS / cell / f"{name}.lef"
    tmp = paths.cell_build(cell) / f"{name}.lef"
    tmp.write_text(text)
    return tmp, dest
