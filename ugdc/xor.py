"""No cell of ours equals a kit cell: a KLayout XOR (flow/xor_kit.py) of diffusion, poly,
li1 and met1 of every cell against every sky130_fd_sc_hs and sky130_fd_sc_hd cell of the
same width, in R0, MX, MY and R180."""
import subprocess

from . import paths, template
from .cells import build_gds
from .errors import UgdcError

HD_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"     # under $PDK_ROOT/$PDK


def kit_gds() -> list:
    return [paths.kit_file(template.load().source["gds"]), paths.kit_file(HD_GDS, "pdk")]


def run(gds_files, kits=None) -> tuple:
    """(equal pairs [(ours, kit, orientation)], number of comparisons)."""
    out = paths.BUILD / "xor" / "xor_kit.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    kits = kits or kit_gds()
    p = subprocess.run([paths.tool("klayout"), "-b", "-r", str(paths.FLOW / "xor_kit.py"),
                        "-rd", "ours=" + ",".join(str(g) for g in gds_files),
                        "-rd", "kits=" + ",".join(str(k) for k in kits), "-rd", f"out={out}"],
                       capture_output=True, text=True, timeout=1800)
    if p.returncode != 0 or not out.is_file():
        raise UgdcError(f"klayout xor failed (exit {p.returncode}): "
                        f"{(p.stderr or p.stdout).strip()[-200:]}")
    lines = out.read_text().splitlines()
    errs = [l for l in lines if l.startswith("ERROR")]
    if errs:
        raise UgdcError(f"klayout xor: {errs[0]}")
    equal = [tuple(l.split()[1:]) for l in lines if l.startswith("EQUAL")]
    compared = int(lines[-1].split()[1])
    return equal, compared


def check_all(cells) -> tuple:
    return run([build_gds(c) for c in cells])
