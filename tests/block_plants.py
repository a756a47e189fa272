"""Planted copies of a routed design's results, shared by the block tests (test_block,
test_block_upf, test_orfs): the router's log and DRC report with one violation, and the
final GDS with shapes just past and just inside two rules. Every copy goes under the
test's tmp_path; the design's own results are only read."""
import re
import shutil

import gdstk

from ugdc import drc, tech
from ugdc.block.common import Design

# A DRC report entry as the detailed router writes it (one violation)
DRC_ENTRY = ("violation type: Short\n"
             "\tsrcs: net_a net_b\n"
             "\tbbox = ( 10.0, 10.0 ) - ( 10.1, 10.1 ) on Layer met1\n")


def grid_dbu(design: Design) -> int:
    """The manufacturing grid (ugdc.tech) in the routed design's database units (its
    6_final.def's UNITS line)."""
    head = design.final("6_final.def").read_text()[:2000]
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", head).group(1))
    return round(tech.rules().grid * dbu)


def _where(design: Design, tmp_path) -> Design:
    # an absolute WORK_HOME: Design.out_dir() is paths.BUILD / work, which is work itself
    return Design(design.name, design.config, str(tmp_path / "planted"), design.make_vars)


def route_copy(design: Design, tmp_path, last: int = None, listed: int = 0) -> Design:
    """A Design whose router log and DRC report are copies of design's, the log's last
    iteration count set to `last` (None: as routed) and `listed` violations added to the
    report."""
    dest = _where(design, tmp_path)
    log = design.logs() / "5_2_route.log"
    rpt = design.reports() / "5_route_drc.rpt"
    dest.logs().mkdir(parents=True, exist_ok=True)
    dest.reports().mkdir(parents=True, exist_ok=True)
    text = log.read_text()
    if last is not None:
        counts = list(re.finditer(r"Number of violations = (\d+)", text))
        m = counts[-1]
        text = text[:m.start(1)] + str(last) + text[m.end(1):]
    (dest.logs() / "5_2_route.log").write_text(text)
    (dest.reports() / "5_route_drc.rpt").write_text(
        (rpt.read_text() if rpt.is_file() else "") + DRC_ENTRY * listed)
    return dest


def router_controls(design: Design, tmp_path):
    """(copy as routed, last iteration 1, one violation listed): three Designs."""
    return (route_copy(design, tmp_path / "as_routed"),
            route_copy(design, tmp_path / "last_one", last=1),
            route_copy(design, tmp_path / "listed_one", listed=1))


# ---- the final GDS with planted shapes ---------------------------------------------------

# (rule as the decks name it: Magic's text ends "(met1.2)", KLayout's category "m1.2")
PLANTED_RULES = {"met1 spacing": r"\bm(et)?1\.2\b", "met2 spacing": r"\bm(et)?2\.2\b"}


def _plant(cell, x, y, inside=True):
    """Into cell at (x, y), 20 um apart: for met1 and for met2, two 1 um squares one grid
    step closer than the layer's spacing rule and (inside) two exactly at the rule (rules
    and grid from ugdc.tech, PDKMaster's sky130)."""
    r, lay = tech.rules(), tech.layers()
    g = r.grid
    for j, (layer, space) in enumerate(((lay["m1"], r.m1_sp), (lay["m2"], r.m2_sp))):
        for k, s in enumerate((space - g, space)[:2 if inside else 1]):
            ax = x + 40 * j + 20 * k
            for bx in (ax, ax + 1.0 + s):
                cell.add(gdstk.rectangle((bx, y), (bx + 1.0, y + 1.0), layer=layer[0],
                                         datatype=layer[1]))


def gds_copy(design: Design, tmp_path):
    """(a copy of design's 6_final.gds whose top cell also holds _plant()'s shapes, 20 um
    below the block; a small GDS of the just-past shapes alone, cell "plant")."""
    g = tech.rules().grid
    lib = gdstk.read_gds(str(design.final("6_final.gds")))
    top = next(c for c in lib.top_level() if c.name == design.name)
    (x0, y0), _ = top.bounding_box()
    _plant(top, round(x0 / g) * g, round((y0 - 20) / g) * g)
    d = tmp_path / "planted_gds"
    d.mkdir(parents=True, exist_ok=True)
    out = d / f"{design.name}.gds"
    lib.write_gds(str(out))
    ref = gdstk.Library()
    _plant(ref.new_cell("plant"), 0, 0, inside=False)
    (d / "ref").mkdir(exist_ok=True)
    ref.write_gds(str(d / "ref" / "plant.gds"))
    return out, d / "ref" / "plant.gds"


def _counts(total, rules) -> tuple:
    return total, {name: sum(n for why, n in rules.items() if re.search(rx, why))
                   for name, rx in PLANTED_RULES.items()}


def assert_planted_gds_caught(design: Design, tmp_path):
    """In the copy of the routed GDS each deck finds each rule's just-past pair (so the
    gate, count == 0, fails) and nothing else; the just-inside pairs add nothing: KLayout
    counts one per violation, so exactly one a rule; Magic counts error boxes (two for
    one spacing violation), so exactly what it counts in the just-past pairs alone (a
    small GDS; Magic only, KLayout's start-up alone costs seconds)."""
    gds, ref = gds_copy(design, tmp_path)
    m_total, m_rules = drc.magic(gds, design.name)
    k_total, k_rules = drc.klayout(gds, design.name)
    alone = _counts(*drc.magic(ref, "plant"))
    assert min(alone[1].values()) > 0 and alone[0] == sum(alone[1].values()), alone
    assert _counts(m_total, m_rules) == alone, (m_rules, alone)
    assert _counts(k_total, k_rules) == (len(PLANTED_RULES), {n: 1 for n in PLANTED_RULES}), \
        k_rules
