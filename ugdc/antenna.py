"""Antenna data of a cell's pins, computed from its GDS: the gate area (poly over diffusion)
and the diffusion area (source/drain: diffusion not under poly) electrically joined to
each labelled pin through poly, li1, met1, met2 and their contacts (licon, mcon, via).
The same function reads our cells and the kit's, so the method is checked against the
hs LEF's ANTENNAGATEAREA / ANTENNADIFFAREA (tests/test_antenna.py). Layers come from
ugdc.tech, never typed here."""
import re
import subprocess
from pathlib import Path

import gdstk

from . import cell_name, lefread, paths, tech, template
from .errors import UgdcError

# conductors in the order a net climbs them, and the cut joining each pair
# (licon joins li to poly and to source/drain diffusion)
CONDUCTORS = ("poly", "sd", "li", "m1", "m2")
CUTS = (("licon", "li", ("poly", "sd")), ("mcon", "li", ("m1",)), ("via", "m1", ("m2",)))
LABELS = ("li", "m1", "m2")     # the routing layers a pin label sits on


def _on(polys, key):
    ln, dt = tech.layers()[key]
    return [p for p in polys if (p.layer, p.datatype) == (ln, dt)]


def _merged(polys):
    return gdstk.boolean(polys, [], "or") if polys else []


def _area(polys) -> float:
    return sum(p.area() for p in polys)


def _touch(a, b) -> bool:
    (ax0, ay0), (ax1, ay1) = a.bounding_box()
    (bx0, by0), (bx1, by1) = b.bounding_box()
    if ax1 < bx0 or bx1 < ax0 or ay1 < by0 or by1 < ay0:
        return False
    return bool(gdstk.boolean([a], [b], "and"))


def areas(cell: gdstk.Cell) -> dict:
    """label -> {'gate': um^2, 'diff': um^2} for every labelled net of the cell."""
    every = cell.get_polygons()          # flat, paths as polygons
    poly = _merged(_on(every, "poly"))
    diff = _merged(_on(every, "difftap"))
    gates = gdstk.boolean(diff, poly, "and") if diff and poly else []
    shapes = {"poly": poly, "sd": gdstk.boolean(diff, poly, "not") if diff else [],
              "li": _merged(_on(every, "li")), "m1": _merged(_on(every, "m1")),
              "m2": _merged(_on(every, "m2"))}
    nodes = [(k, i) for k in CONDUCTORS for i in range(len(shapes[k]))]
    parent = {n: n for n in nodes}

    def find(n):
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for cut, low, highs in CUTS:
        for c in _on(every, cut):
            joined = [(low, i) for i, p in enumerate(shapes[low]) if _touch(c, p)]
            joined += [(h, i) for h in highs for i, p in enumerate(shapes[h]) if _touch(c, p)]
            for n in joined[1:]:
                parent[find(n)] = find(joined[0])
    nets = {}
    for lab in cell.get_labels():
        layer = next((k for k in LABELS if (lab.layer, lab.texttype)
                      == tech.layers()[k + ".label"]), None)
        if layer is None:
            continue
        hit = [i for i, p in enumerate(shapes[layer]) if p.contain(lab.origin)]
        if hit:
            nets.setdefault(lab.text, set()).add(find((layer, hit[0])))
    out = {}
    for net, roots in nets.items():
        polys = [i for i in range(len(poly)) if find(("poly", i)) in roots]
        gate = sum(g.area() for g in gates
                   if any(_touch(g, poly[i]) for i in polys))
        sd = _area(p for i, p in enumerate(shapes["sd"]) if find(("sd", i)) in roots)
        out[net] = {"gate": gate, "diff": sd}
    return out


def pin_antenna(cell: gdstk.Cell, pins: dict) -> dict:
    """pin -> {'gate': um^2, 'diff': um^2} for the signal pins (name -> INPUT/OUTPUT);
    a pin with no labelled net in the GDS is an error."""
    got = areas(cell)
    missing = [p for p in pins if p not in got]
    if missing:
        raise UgdcError(f"{cell.name}: no labelled net for pin(s) {', '.join(missing)}")
    return {p: got[p] for p in pins}


# the hs LEF states some antenna areas to 3 decimals (buf_1 A: 0.208): our method on a kit
# cell's GDS must give its LEF's value within this rounding
LEF_ROUND = 0.0005


def lef_lines(a: dict, direction: str) -> list:
    """The LEF antenna statements of one pin, in the hs LEF's form (no LAYER: the area
    holds on every layer): an input's gate area, and the diffusion area of any pin that
    touches source/drain (an output's drains; an input wired to a source, as ls_lh's A).
    As in the hs LEF, an output carries no gate area (its drains protect it)."""
    out = []
    if a["gate"] > 0 and direction == "INPUT":
        out.append(f"    ANTENNAGATEAREA {a['gate']:.6f} ;")
    if a["diff"] > 0:
        out.append(f"    ANTENNADIFFAREA {a['diff']:.6f} ;")
    return out


# ---- the kit's LEF values, for the comparison ------------------------------------------

def lef_antenna(lef_text: str, macro: str) -> dict:
    """pin -> (direction, {'gate': um^2, 'diff': um^2}) as a LEF MACRO states them (an
    absent statement is no area: 0). A pin without a DIRECTION, or a line the reader
    cannot read (ugdc.lefread), is an error."""
    out = {}
    for pin, p in lefread.pins(lef_text, macro).items():
        if p.direction is None:
            raise UgdcError(f"{macro} PIN {pin}: no DIRECTION in the LEF")
        out[pin] = (p.direction, {k: p.areas.get(k, 0.0) for k in ("gate", "diff")})
    return out


def mismatches(gds_cell: gdstk.Cell, lef_text: str, macro: str) -> list:
    """Every signal pin's area where our method on gds_cell and the LEF's statement differ
    by more than the LEF's rounding, one line each; a signal pin of the LEF with no
    labelled net in the GDS is named too (its areas would be unknown, not zero)."""
    got = areas(gds_cell)
    bad = []
    for pin, (direction, want) in lef_antenna(lef_text, macro).items():
        if direction not in ("INPUT", "OUTPUT"):
            continue
        if pin not in got:
            bad.append(f"{macro}/{pin}: no labelled net in the GDS")
            continue
        mine = as_lef(got[pin], direction)
        for k in ("gate", "diff"):
            if abs(mine[k] - want[k]) > LEF_ROUND + 1e-9:
                bad.append(f"{macro}/{pin} {k}: GDS {mine[k]:.4f} LEF {want[k]:.4f}")
    return bad


def stated_problems(cell: str, lef_path=None) -> list:
    """Every way the cell's LEF (cells/<cell>/ by default) fails to state its own GDS's
    antenna areas, one line each: each input a gate area above zero, each output a
    diffusion area above zero and no gate area, every signal pin its GDS's areas (to the
    LEF's 6 decimals); a signal pin missing from the LEF is named."""
    from .cells import build_gds, source
    name = cell_name(cell)
    lef_path = Path(lef_path or paths.CELLS / cell / f"{name}.lef")
    if not lef_path.is_file():
        raise UgdcError(f"{name}: no LEF at {lef_path}")
    stated = lef_antenna(lef_path.read_text(), name)
    signal = source(cell).PINS
    got = pin_antenna(gdstk.read_gds(str(build_gds(cell))).top_level()[0], signal)
    bad = []
    for pin, direction in signal.items():
        if pin not in stated:
            bad.append(f"{name}: signal pin {pin} is not in the LEF")
            continue
        a = stated[pin][1]
        if direction == "INPUT" and not a["gate"] > 0:
            bad.append(f"{name}/{pin}: input without an ANTENNAGATEAREA")
        if direction == "OUTPUT" and not (a["diff"] > 0 and a["gate"] == 0):
            bad.append(f"{name}/{pin}: output without an ANTENNADIFFAREA or with a gate area")
        want = as_lef(got[pin], direction)
        for k in ("gate", "diff"):
            if abs(a[k] - want[k]) > 1e-6:
                bad.append(f"{name}/{pin} {k}: LEF {a[k]:.6f}, GDS {want[k]:.6f}")
    return bad


def as_lef(a: dict, direction: str) -> dict:
    """What lef_lines() states for a pin, as numbers (0 where it states nothing)."""
    return {"gate": a["gate"] if direction == "INPUT" else 0.0, "diff": a["diff"]}


# ---- OpenROAD check_antennas on a long net into a pin ---------------------------------

NET_LENGTH = 700.0        # um from the pin to the net's end, the last of it met3
STUB = 1.0                # um of met1 and of met2 between the vias up to met3
VIA_UP = {"li1": "L1M1_PR", "met1": "M1M2_PR", "met2": "M2M3_PR"}
ROUTE_UP = ("li1", "met1", "met2", "met3")


def _pin_point(lef_text: str, macro: str, pin: str):
    """(layer, x, y) of the centre of the pin's first RECT."""
    p = lefread.pins(lef_text, macro).get(pin)
    if p is None or not p.rects:
        raise UgdcError(f"no pin {pin} of {macro} with a RECT in the LEF")
    layer, (x0, y0, x1, y1) = p.rects[0]
    return layer, (x0 + x1) / 2, (y0 + y1) / 2


def long_net_def(targets, lef_texts, length=NET_LENGTH) -> str:
    """A DEF with one instance per (macro, pin) in targets, each pin the only sink of its
    own net: a via stack from the pin's layer to met3 (STUB um of each metal between the
    vias) and met3 on to an IO pin length um from the pin (no driver, so no diffusion
    but the cell's own). length: one for every target, or a list of one per target."""
    lengths = list(length) if isinstance(length, (list, tuple)) else [length] * len(targets)
    comps, pins, nets = [], [], []
    for k, ((macro, pin), ln) in enumerate(zip(targets, lengths, strict=True)):
        L = round(ln * 1000)
        text = next((t for t in lef_texts if f"\nMACRO {macro}\n" in t), None)
        if text is None:
            raise UgdcError(f"no LEF holds MACRO {macro}")
        layer, px, py = _pin_point(text, macro, pin)
        if layer not in VIA_UP:
            raise UgdcError(f"{macro}/{pin}: pin on {layer}, not li1/met1/met2")
        ox, oy = 10000, 10000 + k * 6660
        cx, cy = ox + round(px * 200) * 5, oy + round(py * 200) * 5
        net = f"n{k}"
        comps.append(f" - u{k} {macro} + PLACED ( {ox} {oy} ) N ;")
        pins.append(f" - p{k} + NET {net} + DIRECTION INPUT + USE SIGNAL\n"
                    f"   + LAYER met3 ( -150 -150 ) ( 150 150 ) + PLACED ( {cx + L} {cy} ) N ;")
        route, x = [], cx
        for lo in ROUTE_UP[ROUTE_UP.index(layer):-1]:   # up to met3: li1 a via, metal 1 um
            if lo == "li1":
                route.append(f"li1 ( {x} {cy} ) {VIA_UP[lo]}")
            else:
                route.append(f"{lo} ( {x} {cy} ) ( {x + round(STUB * 1000)} * ) {VIA_UP[lo]}")
                x += round(STUB * 1000)
        route.append(f"met3 ( {x} {cy} ) ( {cx + L} * )")
        nets.append(f" - {net} ( PIN p{k} ) ( u{k} {pin} )\n   + ROUTED "
                    + "\n     NEW ".join(route) + " ;")
    n = len(targets)
    return "\n".join([
        "VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN ugdc_antenna ;",
        "UNITS DISTANCE MICRONS 1000 ;",
        f"DIEAREA ( 0 0 ) ( {round(max(lengths) * 1000) + 60000} {20000 + n * 6660} ) ;",
        f"COMPONENTS {n} ;", *comps, "END COMPONENTS", f"PINS {n} ;", *pins, "END PINS",
        f"NETS {n} ;", *nets, "END NETS", "END DESIGN", ""])


def check_long_nets(targets, lefs, out_dir: Path, length=NET_LENGTH) -> dict:
    """(macro, pin) -> number of antenna violations OpenROAD's check_antennas reports on
    a net of length um (met3) into that pin alone. lefs: our cell LEFs (the hs tech and cell
    LEF are read first)."""
    t = template.load().source
    out_dir.mkdir(parents=True, exist_ok=True)
    texts = [Path(p).read_text() for p in lefs] + [paths.kit_file(t["cell_lef"]).read_text()]
    deff = out_dir / "long_nets.def"
    deff.write_text(long_net_def(targets, texts, length))
    tcl = out_dir / "check.tcl"
    reads = [paths.kit_file(t["tech_lef"]), paths.kit_file(t["cell_lef"])] + [Path(p) for p in lefs]
    tcl.write_text("\n".join(
        [f"read_lef {{{p}}}" for p in reads] + [f"read_def {{{deff}}}"]
        + [f"puts \"UGDC-ANT n{k} [check_antennas -net n{k}]\"" for k in range(len(targets))]
        + ["exit", ""]))
    p = subprocess.run([paths.tool("openroad"), "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, cwd=out_dir, stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    (out_dir / "openroad.log").write_text(log)
    got = dict(re.findall(r"^UGDC-ANT (n\d+) (\d+)$", log, re.M))
    errs = [l for l in log.splitlines() if re.match(r"\[ERROR|Error", l)]
    if p.returncode != 0 or errs or len(got) != len(targets):
        raise UgdcError(f"openroad check_antennas failed: "
                        f"{(errs or log.strip().splitlines()[-1:] or ['no output'])[0]}")
    return {tgt: int(got[f"n{k}"]) for k, tgt in enumerate(targets)}


def compare_kit() -> tuple:
    """(pins compared, [mismatch lines]) over every hs cell of the hs GDS that the hs
    LEF holds: our method on the kit's GDS against the hs LEF's statements."""
    t = template.load().source
    lef = paths.kit_file(t["cell_lef"]).read_text()
    lib = gdstk.read_gds(str(paths.kit_file(t["gds"])))
    n, bad = 0, []
    for c in sorted(lib.cells, key=lambda c: c.name):
        if f"\nMACRO {c.name}\n" not in lef:
            continue
        n += sum(d in ("INPUT", "OUTPUT") for d, _ in lef_antenna(lef, c.name).values())
        bad += mismatches(c, lef, c.name)
    return n, bad


if __name__ == "__main__":     # python -m ugdc.antenna: the method over the whole hs library
    n, bad = compare_kit()
    print("\n".join(bad))
    print(f"{n} hs signal pins compared, {len(bad)} values differ by more than 0.0005 um^2")
