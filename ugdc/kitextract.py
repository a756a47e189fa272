"""Magic's hierarchical `ext2spice lvs` netlist of whole cells of a GDS read in place:
the kit's hs cells (no hs schematic ships here) and the block's routed GDS."""
import subprocess
from pathlib import Path

from . import paths
from .errors import UgdcError

SCRIPT = paths.FLOW / "magic_extract_kit.tcl"


def extract(gds: Path, cells, out: Path, make_ports=()) -> list:
    """out/<cell>.spice for each cell (labels made ports in make_ports); a Magic error or a
    missing netlist fails naming it, and no stale netlist is left to be read."""
    rc, magic = paths.magicrc(), paths.tool("magic")    # named before any output goes
    out.mkdir(parents=True, exist_ok=True)
    for c in cells:
        (out / f"{c}.spice").unlink(missing_ok=True)
    env = paths.magic_env(UGDC_GDS=str(gds), UGDC_CELLS=" ".join(cells), UGDC_OUT=str(out),
               UGDC_MAKEPORTS=" ".join(make_ports))
    p = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(SCRIPT)],
                       env=env, cwd=out,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (out / "magic.log").write_text(p.stdout + p.stderr)
    errs = [l for l in (p.stdout + p.stderr).splitlines() if "UGDC-ERROR" in l]
    missing = [c for c in cells if not (out / f"{c}.spice").is_file()]
    if errs or missing:
        raise UgdcError(f"magic extraction of {gds.name}: "
                        f"{errs[0] if errs else 'no netlist for ' + ', '.join(missing)}")
    return [out / f"{c}.spice" for c in cells]
