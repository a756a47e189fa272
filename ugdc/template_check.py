"""Re-read the kit's LEF and GDS and list every way a template table disagrees with them."""
import re

from . import paths
from .benches import kit_lib
from .errors import UgdcError
from .tech import layers


def _boxes(cell, layer):
    ln, dt = layers()[layer]
    return [tuple(round(v, 3) for xy in p.bounding_box() for v in xy)
            for p in cell.get_polygons() if (p.layer, p.datatype) == (ln, dt)]


def _kit_cell(name):
    found = [c for c in kit_lib().cells if c.name == name]
    if not found:
        raise UgdcError(f"the kit's GDS has no cell {name}")
    return found[0]


def _find(pattern, text, what, path):
    """The match of pattern in a kit file's text; a file without it is an error, never
    a value left unchecked."""
    m = re.search(pattern, text, re.S)
    if m is None:
        raise UgdcError(f"{path}: no {what}")
    return m


def disagreements(T) -> list:
    bad = []

    def want(what, got, table):
        if got != table:
            bad.append(f"{what}: kit {got}, table {table}")

    tlp = paths.kit_file(T.source["tech_lef"])
    tl = tlp.read_text()
    m = _find(rf"SITE {T.site_name}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", tl,
              f"SITE {T.site_name} with its SIZE", tlp)
    want("site", (float(m.group(1)), float(m.group(2))), (T.site_w, T.height))
    want("met1 pitch", float(_find(r"LAYER met1\b.*?PITCH\s+([\d.]+)", tl,
                                   "met1 PITCH", tlp).group(1)), T.m1_pitch)
    want("met1 tracks", round(T.height / T.m1_pitch, 6), T.m1_tracks)
    clp = paths.kit_file(T.source["cell_lef"])
    cl = clp.read_text()
    tap = T.source["tap_cell"]
    macro = _find(rf"MACRO {tap}\n(.*?)END {tap}", cl, f"MACRO {tap}", clp).group(1)
    for net, table in (("VGND", T.m1_vgnd), ("VPWR", T.m1_vpwr)):
        r = _find(rf"PIN {net}\n.*?LAYER met1 ;\s*RECT\s+\S+\s+(\S+)\s+\S+\s+(\S+)",
                  macro, f"met1 RECT of {tap} {net}", clp)
        want(f"met1 {net} rail", (float(r.group(1)), float(r.group(2))), table)
    tapc, fill = _kit_cell(tap), _kit_cell(T.source["fill_cell"])
    li = _boxes(tapc, "li")
    want("li1 VGND rail", (li[0][1], T.li_vgnd[1]) if any(b[1] == T.li_vgnd[0] for b in li)
         else None, T.li_vgnd)
    want("li1 VPWR rail", (T.li_vpwr[0], T.li_vpwr[1]) if any(b[3] == T.li_vpwr[1] for b in li)
         else None, T.li_vpwr)
    # the tap's li1 runs on into its ties; the fill's li1 is the two rails alone, so it
    # holds both edges of each
    want("fill li1 rails", sorted((b[1], b[3]) for b in _boxes(fill, "li")),
         sorted([tuple(T.li_vgnd), tuple(T.li_vpwr)]))
    for cell in (tapc, fill):
        nws = _boxes(cell, "nwm")
        if len(nws) != 1:
            raise UgdcError(f"the kit's {cell.name} has {len(nws)} nwell shapes, not one")
        nw = nws[0]
        want(f"{cell.name} nwell rows", (nw[1], nw[3]), (T.nwell_bottom, T.nwell_top))
        want(f"{cell.name} nwell overhang", round(-nw[0], 3), T.nwell_overhang)
    # the layers the kit draws its boundary and taps on (not PDKMaster's)
    def on(cell, lt):
        return [tuple(round(v, 3) for xy in p.bounding_box() for v in xy)
                for p in cell.get_polygons() if (p.layer, p.datatype) == tuple(lt)]
    bnd = on(tapc, T.layers["boundary"])
    want("boundary layer (tap cell's boundary shape)",
         len(bnd) == 1 and bnd[0][:2] == (0, 0) and bnd[0][3] == T.height, True)
    want("tap layer (tap cell's taps)", bool(on(tapc, T.layers["tap"]))
         and not on(tapc, layers()["difftap"]), True)
    want("fill nsdm", [(b[1], b[3]) for b in _boxes(fill, "nsdm")], [T.nsdm])
    want("fill psdm", [(b[1], b[3]) for b in _boxes(fill, "psdm")], [T.psdm])
    return bad


def floorplan_errors(T, r=None) -> list:
    """Every way the table's floorplan rows (our own choice) break a design rule (r:
    ugdc.tech.rules()): the gate-contact band clear of both diffusions and their contacts'
    li, the pfets inside the nwell, the nfets clear of it, the contacts' li clear of the
    rails, the devices inside their implant bands."""
    if r is None:
        from .tech import rules
        r = rules()
    bad = []

    def need(what, got, least):
        if got < least - 1e-9:
            bad.append(f"{what}: {got:.3f} < {least} um")

    h, e = r.licon_w / 2, r.licon_li_enc[1]
    enc_y = r.licon_diff_enc[1]
    mid = T.gate_contacts
    # nfets standing on nfet_bottom are no wider than the band allows
    n_top_max = mid - h - r.polylicon_diff_sp
    need("gate contacts over the hanging nfets (licon to diff)", mid - h - T.nfet_top,
         r.polylicon_diff_sp)
    need("gate contacts under the pfets (licon to diff)", T.pfet_bottom - (mid + h),
         r.polylicon_diff_sp)
    need("gate contacts' li over the hanging nfets' contact li",
         (mid - h - e) - (T.nfet_top - enc_y + e), r.li_sp)
    need("gate contacts' li under the pfets' contact li",
         (T.pfet_bottom + enc_y - e) - (mid + h + e), r.li_sp)
    need("pfets inside the nwell (diff/tap.8)", T.pfet_bottom - T.nwell_bottom, r.well_enc)
    need("nfets clear of the nwell (diff/tap.9)", T.nwell_bottom - max(T.nfet_top, n_top_max),
         r.nwell_ndiff_sp)
    need("standing nfets' contact li over the VGND li rail",
         (T.nfet_bottom + enc_y - e) - T.li_vgnd[1], r.li_sp)
    need("low gate contacts' li over the VGND li rail", (T.low_contacts - h - e) - T.li_vgnd[1],
         r.li_sp)
    need("top gate contacts over minimum pfets (licon to diff)",
         (T.top_contacts - h) - (T.pfet_bottom + r.min_w), r.polylicon_diff_sp)
    need("top gate contacts' li under the VPWR li rail", T.li_vpwr[0] - (T.top_contacts + h + e),
         r.li_sp)
    need("nfets inside the nsdm band (implant enclosure)",
         T.nsdm[1] - max(T.nfet_top, n_top_max), r.impl_enc)
    need("pfets inside the psdm band (implant enclosure)", T.pfet_bottom - T.psdm[0], r.impl_enc)
    return bad
