# KLayout batch (klayout -b -r): is any of our cells equal to a kit cell?
# -rd ours=<gds>[,<gds>...] -rd kits=<gds>,<gds> -rd out=<report>
# For every top cell of ours and every kit cell of the same width, in R0, MX, MY and R180
# (about the cell's centre), XOR diffusion, poly, li1 and met1: all empty = equal.
import pya

LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]
BOUNDARY = [(235, 4), (236, 0)]


def load(path):
    ly = pya.Layout()
    ly.read(path)
    return ly


def width_box(ly, cell):
    for ln, dt in BOUNDARY:
        li = ly.find_layer(ln, dt)
        if li is not None:
            r = pya.Region(cell.begin_shapes_rec(li))
            if not r.is_empty():
                return r.bbox()
    return None


def regions(ly, cell):
    out = []
    for ln, dt in LAYERS:
        li = ly.find_layer(ln, dt)
        out.append(pya.Region(cell.begin_shapes_rec(li)).merged() if li is not None
                   else pya.Region())
    return out


ours = [load(p) for p in ours.split(",")]    # noqa: F821 (set by -rd)
kit = [load(p) for p in kits.split(",")]     # noqa: F821
ORIENT = (("R0", pya.Trans.R0), ("MX", pya.Trans.M0), ("MY", pya.Trans.M90),
          ("R180", pya.Trans.R180))
lines, compared = [], 0
for oly in ours:
    for oc in oly.top_cells():
        ob = width_box(oly, oc)
        if ob is None:
            lines.append(f"ERROR {oc.name}: no boundary")
            continue
        oregs = regions(oly, oc)
        for kly in kit:
            if abs(kly.dbu - oly.dbu) > 1e-12:
                lines.append(f"ERROR database units differ: {kly.dbu} vs {oly.dbu}")
                continue
            for kc in kly.each_cell():
                kb = width_box(kly, kc)
                if kb is None or kb.width() != ob.width():
                    continue
                kregs = regions(kly, kc)
                for name, code in ORIENT:
                    compared += 1
                    # the kit cell about its box centre, turned, then onto our box centre
                    c, oc_ = kb.center(), ob.center()
                    t = (pya.Trans(oc_.x, oc_.y) * code
                         * pya.Trans(-c.x, -c.y))
                    if all((o ^ k.transformed(t)).is_empty() for o, k in zip(oregs, kregs)):
                        lines.append(f"EQUAL {oc.name} {kc.name} {name}")
lines.append(f"COMPARED {compared}")
with open(out, "w") as f:                   # noqa: F821
    f.write("\n".join(lines) + "\n")
