"""Magic batch extraction (flow/magic_extract.tcl): the hierarchical LVS netlist."""
import os
import subprocess

from . import cell_name, paths
from .cells import build_gds
from .errors import UgdcError
from .netlist import subckt_pins


def cdl(cell):
    p = paths.CELLS / cell / f"{cell_name(cell)}.cdl"
    if not p.is_file():
        raise UgdcError(f"{cell}: no hand-written CDL at {p}")
    return p


def lvs_netlist(cell: str, gds=None):
    """Extract build/<cell>/<lib>__<cell>.lvs.spice (or from another GDS, e.g. a damaged copy)."""
    name = cell_name(cell)
    gds = gds or build_gds(cell)
    out_dir = gds.parent / "ext"
    out_dir.mkdir(exist_ok=True)
    out = out_dir / f"{name}.lvs.spice"
    out.unlink(missing_ok=True)
    env = dict(os.environ, UGDC_GDS=str(gds), UGDC_TOP=name, UGDC_DIR=str(out_dir),
               UGDC_PORTS=" ".join(subckt_pins(cdl(cell), name)))
    try:
        p = subprocess.run([paths.tool("magic"), "-dnull", "-noconsole", "-rcfile",
                            str(paths.magicrc()), str(paths.FLOW / "magic_extract.tcl")],
                           env=env, cwd=out_dir, capture_output=True, text=True, timeout=600,
                           stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise UgdcError(f"{cell}: magic extraction timed out")
    errs = [l for l in (p.stdout + p.stderr).splitlines() if "UGDC-ERROR" in l]
    if errs or p.returncode != 0 or not out.is_file():
        why = errs[0] if errs else f"exit {p.returncode}, no netlist written"
        raise UgdcError(f"{cell}: extraction failed: {why}")
    return out
