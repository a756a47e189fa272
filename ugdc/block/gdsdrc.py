"""The detailed router's DRC count, and Magic and KLayout DRC of the merged GDS (after a
check that ORFS wrote the routing on sky130 layers)."""
import re
import shutil
from pathlib import Path

from ..errors import UgdcError
from ..fsio import atomic
from .common import FIRST, Design

def router_drc(design: Design = None) -> int:
    """Violations the detailed router left: its last iteration's count, and the DRC report
    it writes (empty when clean) must agree. A log or report missing, cut short or with a
    line this does not read is an error, never a count of 0."""
    design = design or FIRST
    log = design.logs() / "5_2_route.log"
    if not log.is_file():
        raise UgdcError(f"{log} missing: run the flow first")
    text = log.read_text()
    lines = [l for l in text.splitlines() if "Number of violations" in l]
    counts = [re.search(r"Number of violations = (\d+)\.?$", l) for l in lines]
    if None in counts:
        raise UgdcError(f"{log}: unread line {lines[counts.index(None)].strip()!r}")
    if not counts or "Complete detail routing" not in text:
        raise UgdcError(f"{log}: detailed routing did not complete")
    n = int(counts[-1].group(1))
    return max(n, report_violations(design.reports() / "5_route_drc.rpt"))


def report_violations(rpt: Path) -> int:
    """The violations the router's DRC report lists: an entry is a "violation type:" line
    and its tab-indented lines (srcs, bbox). ORFS writes the report even when it is empty."""
    if not rpt.is_file():
        raise UgdcError(f"{rpt} missing: the detailed router writes it even when clean")
    n = 0
    for k, line in enumerate(rpt.read_text().splitlines(), 1):
        if line.startswith("violation type:"):
            n += 1
        elif line.strip() and not (n and line.startswith(("\t", " "))):
            raise UgdcError(f"{rpt}:{k}: unread line {line.strip()!r}")
    return n


# ---- GDS DRC ----------------------------------------------------------------------------

ROUTING = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}
SKY130_FIRST_LAYER = 64      # sky130's GDS layer numbers start here (nwell 64/20)


def read_top(gds: Path, top_cell: str):
    """(the gdstk library of gds, its top cell top_cell); a file missing, cut short or
    not a GDS, or without that top cell, is an error."""
    import gdstk
    try:
        lib = gdstk.read_gds(str(gds))
    except (OSError, RuntimeError) as e:
        raise UgdcError(f"{gds}: not a readable GDS ({e})") from None
    top = [c for c in lib.top_level() if c.name == top_cell]
    if not top:
        raise UgdcError(f"{gds.name} has no top cell {top_cell}")
    return lib, top[0]


def gds_layers(gds: Path, top_cell: str = FIRST.name) -> set:
    """(layer, datatype) pairs of the top cell's own shapes and the via cells (what ORFS
    wrote, not the library cells)."""
    lib, top = read_top(gds, top_cell)
    cells = [top] + [c for c in lib.cells if c.name.startswith("VIA")]
    got = set()
    for c in cells:
        got |= {(p.layer, p.datatype) for p in c.polygons}
        got |= {(p.layers[0], p.datatypes[0]) for p in c.paths}
    return got


def check_layers(gds: Path, top_cell: str = FIRST.name):
    """ORFS must have written the routing on sky130 GDS layers: on any other layer (what
    the platform's own layer map gives, see block/config.mk) both decks pass it unread."""
    got = gds_layers(gds, top_cell)
    odd = {ld for ld in got if ld[0] < SKY130_FIRST_LAYER}
    if odd or not (got & ROUTING):
        raise UgdcError(f"{gds.name} holds routing on non-sky130 layers {sorted(odd)}: "
                        "GDS_LAYER_MAP (block/config.mk) not applied")


def gds_drc(design: Design = None) -> dict:
    """Magic drc(full) and the kit KLayout deck on a copy of 6_final.gds (reports beside
    the copy in <design's build folder>/drc/), after check_layers()."""
    from .. import drc
    design = design or FIRST
    src = design.final("6_final.gds")
    check_layers(src, design.name)
    d = design.out_dir() / "drc"
    d.mkdir(parents=True, exist_ok=True)
    g = d / f"{design.name}.gds"
    with atomic(g, keep_if_same=True) as tmp:
        shutil.copyfile(src, tmp)
    return {"magic": drc.magic(g, design.name), "klayout": drc.klayout(g, design.name)}
