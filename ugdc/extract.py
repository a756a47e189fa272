"""Magic batch extraction (flow/magic_extract.tcl), one Magic run per cell: the
hierarchical LVS netlist and the flattened parasitic (PEX) netlist, both in build/<cell>/.

extract() always runs Magic. lvs_netlist(cell) / pex_netlist(cell), what every consumer
of build/<cell>/*.lvs.spice / *.pex.spice calls, bring the GDS up to date (gds()) and
extract again only when the netlists are older than the GDS, the CDL or the extraction
script; otherwise they return the netlists on disk. gds(cell) does the same for the GDS
against its sources."""
import re
import subprocess
from pathlib import Path

from . import cell_name, paths
from .cells import build_gds, gds_path
from .errors import UgdcError
from .fsio import fresh, write_text_atomic
from .netlist import subckt_pins

SCRIPT = paths.FLOW / "magic_extract.tcl"


def cdl(cell):
    p = paths.CELLS / cell / f"{cell_name(cell)}.cdl"
    if not p.is_file():
        raise UgdcError(f"{cell}: no hand-written CDL at {p}")
    return p


def extract(cell: str, gds=None):
    """Extract <lib>__<cell>.lvs.spice and .pex.spice beside the GDS (build/<cell>/ for the
    real cell, or beside a damaged copy). Returns (lvs, pex) paths."""
    name = cell_name(cell)
    gds = gds or build_gds(cell)   # always drawn: extract() is the forced step
    out_dir = gds.parent
    outs = [out_dir / f"{name}.{k}.spice" for k in ("lvs", "pex")]
    pins = subckt_pins(cdl(cell), name)
    rc, magic = paths.magicrc(), paths.tool("magic")    # named before any output goes
    for o in outs:
        o.unlink(missing_ok=True)
    env = paths.magic_env(UGDC_GDS=str(gds), UGDC_TOP=name, UGDC_OUT=str(out_dir),
               UGDC_PORTS=" ".join(pins))
    p = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(SCRIPT)],
                       env=env, cwd=out_dir, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    write_text_atomic(out_dir / "ext" / "magic_extract.log", log)
    # Magic reports a missing port only as a message, not a Tcl error
    errs = [l for l in log.splitlines() if "UGDC-ERROR" in l]
    errs += [f"no port '{l.split()[-1].rstrip('.')}' in the layout (a CDL pin with no pin label)"
             for l in log.splitlines() if l.startswith("No port found with name")]
    missing = [o.name for o in outs if not o.is_file() or o.stat().st_size == 0]
    if not errs and not missing:
        for o in outs:   # the ports must come out in the CDL's order in both netlists
            got = subckt_pins(o, name)
            if got != pins:
                errs.append(f"{o.name} has ports {' '.join(got)}, the CDL {' '.join(pins)}")
    if not errs and not missing:
        _canonical_caps(outs[1])
    if errs or p.returncode != 0 or missing:
        why = (errs[0] if errs else
               f"magic exit {p.returncode}" + (" (crashed)" if p.returncode < 0 else "")
               + (f", not written: {', '.join(missing)}" if missing else ""))
        for o in outs:       # never leave half the outputs behind
            o.unlink(missing_ok=True)
        raise UgdcError(f"{cell}: extraction failed: {why}")
    return tuple(outs)


def _canonical_caps(path):
    """Magic writes the parasitic capacitors in an order that changes from run to run
    (the same set each time): sorted by their nodes and value and numbered afresh, so
    that one layout gives one netlist, byte for byte, and the simulator the same
    numbers (element order reaches its last digits, and a small difference of large
    charges magnifies them)."""
    lines = path.read_text().splitlines(keepends=True)
    caps = [k for k, l in enumerate(lines) if re.match(r"C\d+ ", l)]
    if not caps:
        return
    if caps != list(range(caps[0], caps[-1] + 1)):
        raise UgdcError(f"{path.name}: capacitors not in one block")
    body = sorted(l.split()[1:] for l in (lines[k] for k in caps))
    lines[caps[0]:caps[-1] + 1] = [f"C{n} {' '.join(f)}\n" for n, f in enumerate(body)]
    write_text_atomic(path, "".join(lines))


# what a cell's GDS is drawn from besides its own folder's Python source
DRAW_SOURCES = [paths.REPO / "ugdc" / f for f in ("__init__.py", "canvas.py", "cells.py",
                                                  "tech.py", "template.py")] + [paths.TEMPLATE]


def gds_sources(cell: str) -> list:
    return (sorted((paths.CELLS / cell).glob("*.py")) + DRAW_SOURCES
            + sorted((paths.REPO / "ugdc" / "cellkit").glob("*.py")))


def gds(cell: str):
    """The cell's GDS, drawn again only when a source is newer than the last drawing
    (build/<cell>/.drawn); a drawing with the same geometry keeps the GDS's file time."""
    out, stamp = gds_path(cell), paths.cell_build(cell) / ".drawn"
    if out.is_file() and fresh([stamp], gds_sources(cell)):
        return out
    build_gds(cell)
    stamp.touch()
    return out


def netlist_paths(cell: str) -> tuple:
    """(lvs, pex) netlist paths of the real cell in build/<cell>/."""
    d = paths.cell_build(cell)
    return tuple(d / f"{cell_name(cell)}.{k}.spice" for k in ("lvs", "pex"))


def inputs(cell: str) -> list:
    """What the netlists depend on: the GDS, the CDL (its port order), the script, and
    this module (it puts the capacitors in their canonical order)."""
    return [gds_path(cell), cdl(cell), SCRIPT, Path(__file__)]


def up_to_date(cell: str) -> bool:
    """The netlists on disk are no older than the GDS, the CDL and the script (the GDS
    is not drawn again here: see netlists())."""
    return fresh(netlist_paths(cell), inputs(cell))


def netlists(cell: str) -> tuple:
    """(lvs, pex) of the real cell, extracted again only when stale: the GDS is drawn
    again first when its sources changed (its time changes only with its geometry)."""
    gds(cell)
    if up_to_date(cell):
        return netlist_paths(cell)
    return extract(cell)


def lvs_netlist(cell: str, gds=None):
    """The LVS netlist: of a damaged copy (gds) always extracted, of the cell itself
    extracted again only when stale."""
    return extract(cell, gds)[0] if gds else netlists(cell)[0]


def pex_netlist(cell: str, gds=None):
    """The PEX netlist, as lvs_netlist(): what char and the resistor report read."""
    return extract(cell, gds)[1] if gds else netlists(cell)[1]
