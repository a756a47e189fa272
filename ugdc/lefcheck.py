"""LEF against GDS: every pin of the cell (its CDL's ports and its GDS's labelled pin
shapes) is a PIN of the LEF, and every PORT rectangle of the LEF lies on the GDS metal of
that pin: a pin shape of the same layer carrying the pin's label, or drawn metal joined
to it (a signal pin's whole net is pin geometry, so a router can reach it). VPB and VNB
are written the kit's way, as a 0.25 um met1 square in a corner that is not a shape (the
hs LEF does the same); for them the GDS must carry the body pin (labelled nwell / pwell
pin shape) and the LEF square must be the kit's. A LEF line the reader cannot read is an
error (ugdc.lefread). Independent of the LEF writer."""
import gdstk

from . import cell_name, lefread, paths, template, tech
from .cells import build_gds
from .errors import UgdcError
from .extract import cdl
from .lef import BODY, LEF_LAYER, pin_shapes, same_net_metal
from .netlist import subckt_pins

BODY_LAYER = {"VPB": "nwm", "VNB": "pwell"}     # where the GDS carries the body pins
GDS_LAYER = {v: k for k, v in LEF_LAYER.items()}


def body_square(pin):
    h = template.load().height
    y0 = 0.0 if BODY[pin] == "bottom" else round(h - 0.25, 6)
    return (0.0, y0, 0.25, y0 + 0.25)


class GdsPins:
    """What a cell's LEF is checked against, read from its GDS once (one check or many
    LEF texts of one cell): the labelled pin shapes, the metal joined to each pin (worked
    out on first use), the body pins the GDS carries, and every pin the cell has."""

    def __init__(self, cell: str):
        self.name = cell_name(cell)
        self.top = gdstk.read_gds(str(build_gds(cell))).top_level()[0]
        self.shapes = {}    # (pin, LEF layer) -> [pin-purpose polygons under its label]
        for pin, found in pin_shapes(self.top).items():
            for layer, p in found:
                self.shapes.setdefault((pin, layer), []).append(p)
        L = tech.layers()
        self.body = {pin for pin, lay in BODY_LAYER.items() if any(
            (lb.layer, lb.texttype) == L[lay + ".label"] and lb.text == pin and any(
                (p.layer, p.datatype) == L[lay + ".pin"] and p.contain(lb.origin)
                for p in self.top.polygons) for lb in self.top.labels)}
        self.pins = set(subckt_pins(cdl(cell), self.name)) | {p for p, _ in self.shapes} \
            | self.body
        self._joined = {}

    def joined(self, pin) -> dict:
        if pin not in self._joined:
            seeds = {gl: self.shapes.get((pin, layer), []) for gl, layer in LEF_LAYER.items()}
            self._joined[pin] = same_net_metal(self.top, seeds)
        return self._joined[pin]


def check(cell: str, lef_path=None, gds: GdsPins = None) -> list:
    """Problems, one line each; [] when every pin of the cell is in the LEF and every LEF
    port sits on its GDS pin. gds: the cell's GdsPins, when already read."""
    g = gds or GdsPins(cell)
    lef_path = lef_path or paths.CELLS / cell / f"{g.name}.lef"
    if not lef_path.is_file():
        raise UgdcError(f"{g.name}: no LEF at {lef_path}")
    ports = lefread.pins(lef_path.read_text(), g.name)
    bad = [f"{g.name}: pin {p} of the cell (CDL or GDS) is not in the LEF"
           for p in sorted(g.pins - set(ports))]
    for pin, port in ports.items():
        if not port.rects:
            bad.append(f"{g.name}: LEF pin {pin} has no RECT")
        elif pin in BODY:
            if pin not in g.body:
                bad.append(f"{g.name}: no labelled {BODY_LAYER[pin]} pin shape "
                           f"for {pin} in the GDS")
            if [r for _, r in port.rects] != [body_square(pin)]:
                bad.append(f"{g.name}: LEF pin {pin} is not the kit's corner square")
            continue
        for layer, r in port.rects:
            text = f"{g.name}: LEF pin {pin} {layer} RECT {' '.join(f'{v:g}' for v in r)}"
            if layer not in GDS_LAYER:
                bad.append(f"{text} is on no pin layer ({', '.join(GDS_LAYER)})")
                continue
            under = g.shapes.get((pin, layer), []) + g.joined(pin)[GDS_LAYER[layer]]
            box = gdstk.rectangle(r[:2], r[2:])
            if not under or gdstk.boolean([box], under, "not"):
                bad.append(f"{text} is not on GDS {layer} of {pin}")
    return bad
