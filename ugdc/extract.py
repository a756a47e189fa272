"""Magic batch extraction (flow/magic_extract.tcl), one Magic run per cell: the
hierarchical LVS netlist and the flattened parasitic (PEX) netlist, both in build/."""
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


def extract(cell: str, gds=None):
    """Extract <lib>__<cell>.lvs.spice and .pex.spice beside the GDS (build/<cell>/ for the
    real cell, or beside a damaged copy). Returns (lvs, pex) paths."""
    name = cell_name(cell)
    gds = gds or build_gds(cell)
    out_dir = gds.parent
    outs = [out_dir / f"{name}.{k}.spice" for k in ("lvs", "pex")]
    pins = subckt_pins(cdl(cell), name)
    for o in outs:
        o.unlink(missing_ok=True)
    env = dict(os.environ, UGDC_GDS=str(gds), UGDC_TOP=name, UGDC_OUT=str(out_dir),
               UGDC_PORTS=" ".join(pins))
    try:
        p = subprocess.run([paths.tool("magic"), "-dnull", "-noconsole", "-rcfile",
                            str(paths.magicrc()), str(paths.FLOW / "magic_extract.tcl")],
                           env=env, cwd=out_dir, capture_output=True, text=True, timeout=600,
                           stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise UgdcError(f"{cell}: magic extraction timed out")
    log = p.stdout + p.stderr
    (out_dir / "ext").mkdir(exist_ok=True)
    (out_dir / "ext" / "magic_extract.log").write_text(log)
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
    if errs or p.returncode != 0 or missing:
        why = (errs[0] if errs else
               f"magic exit {p.returncode}" + (" (crashed)" if p.returncode < 0 else "")
               + (f", not written: {', '.join(missing)}" if missing else ""))
        for o in outs:       # never leave half the outputs behind
            o.unlink(missing_ok=True)
        raise UgdcError(f"{cell}: extraction failed: {why}")
    return tuple(outs)


def lvs_netlist(cell: str, gds=None):
    return extract(cell, gds)[0]


def pex_netlist(cell: str, gds=None):
    return extract(cell, gds)[1]
