"""LEF against GDS: every PORT rectangle of a committed LEF lies on the GDS metal of that
pin: a pin shape of the same layer carrying the pin's label, or drawn metal joined to it
(a signal pin's whole net is pin geometry, so a router can reach it). VPB and VNB are written the kit's way, as a
0.25 um met1 square in a corner that is not a shape (the hs LEF does the same); for
them the GDS must carry the body pin (labelled nwell / pwell pin shape) and the LEF
square must be the kit's. Independent of the LEF writer."""
import re

import gdstk

from . import cell_name, paths, template, tech
from .cells import build_gds
from .lef import BODY, LABEL_DT, LEF_LAYER, PIN_DT, same_net_metal

BODY_LAYER = {"VPB": "nwm", "VNB": "pwell"}     # where the GDS carries the body pins


def body_square(pin):
    h = template.load().height
    y0 = 0.0 if BODY[pin] == "bottom" else round(h - 0.25, 6)
    return (0.0, y0, 0.25, y0 + 0.25)


def lef_ports(text: str) -> dict:
    """pin -> [(layer, (x0, y0, x1, y1))] from a LEF MACRO."""
    out = {}
    for m in re.finditer(r"\n  PIN (\w+)\n(.*?)\n  END \1", text, re.S):
        layer = None
        for line in m.group(2).splitlines():
            f = line.split()
            if f[:1] == ["LAYER"]:
                layer = f[1]
            elif f[:1] == ["RECT"]:
                out.setdefault(m.group(1), []).append((layer, tuple(map(float, f[1:5]))))
    return out


def check(cell: str, lef_path=None) -> list:
    """Problems, one line each; [] when every LEF port sits on its GDS pin."""
    lef_path = lef_path or paths.CELLS / cell / f"{cell_name(cell)}.lef"
    top = gdstk.read_gds(str(build_gds(cell))).top_level()[0]
    shapes = {}
    for lab in top.labels:
        if lab.texttype != LABEL_DT or lab.layer not in LEF_LAYER:
            continue
        for p in top.polygons:
            if p.layer == lab.layer and p.datatype == PIN_DT and p.contain(lab.origin):
                shapes.setdefault((lab.text, LEF_LAYER[p.layer]), []).append(p)
    L = tech.layers()
    bad = []
    for pin, rects in lef_ports(lef_path.read_text()).items():
        if pin in BODY:
            lab = L[BODY_LAYER[pin] + ".label"]
            pin_l = L[BODY_LAYER[pin] + ".pin"]
            on = any((lb.layer, lb.texttype) == lab and lb.text == pin and any(
                (p.layer, p.datatype) == pin_l and p.contain(lb.origin) for p in top.polygons)
                for lb in top.labels)
            if not on:
                bad.append(f"{cell_name(cell)}: no labelled {BODY_LAYER[pin]} pin shape "
                           f"for {pin} in the GDS")
            if [r for _, r in rects] != [body_square(pin)]:
                bad.append(f"{cell_name(cell)}: LEF pin {pin} is not the kit's corner square")
            continue
        seeds = {gl: shapes.get((pin, LEF_LAYER[gl]), []) for gl in LEF_LAYER}
        joined = same_net_metal(top, seeds)
        for layer, r in rects:
            net = pin
            gl = {v: k for k, v in LEF_LAYER.items()}[layer]
            under = shapes.get((net, layer), []) + joined[gl]
            box = gdstk.rectangle(r[:2], r[2:])
            if not under or gdstk.boolean([box], under, "not"):
                bad.append(f"{cell_name(cell)}: LEF pin {pin} {layer} RECT "
                           f"{' '.join(f'{v:g}' for v in r)} is not on GDS {layer} of {net}")
    return bad
