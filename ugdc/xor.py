"""No cell of ours equals, contains or lies inside a kit cell: a KLayout XOR
(flow/xor_kit.py) of diffusion, poly, li1 and met1 of every cell against every
sky130_fd_sc_hs and sky130_fd_sc_hd cell whatever the widths, the kit cell in R0, MX, MY
and R180: equal boxes in place, and where one box fits in the other, the smaller at every
placement inside the larger where its interior shapes can match."""
import subprocess

from . import paths, template, tech
from .cells import build_gds
from .errors import UgdcError

HD_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"     # under $PDK_ROOT/$PDK
LAYERS = ("difftap", "poly", "li", "m1")         # compared (ugdc.tech names)
BOXES = ("areaid_sc", "prBoundary")              # a cell's box: the first one drawn


def kit_gds() -> list:
    return [paths.kit_file(template.load().source["gds"]), paths.kit_file(HD_GDS, "pdk")]


def _ld(names):
    L = tech.layers()
    return ",".join("%d/%d" % L[n] for n in names)


def run_full(gds_files, kits=None) -> tuple:
    """([(ours, kit, orientation, kind, dx, dy)] matches, {statistic: count}); kind is
    equal_size, kit_in_ours or ours_in_kit, (dx, dy) the smaller's place in the larger
    (database units)."""
    out = paths.BUILD / "xor" / "xor_kit.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    kits = kits or kit_gds()
    p = subprocess.run([paths.tool("klayout"), "-b", "-r", str(paths.FLOW / "xor_kit.py"),
                        "-rd", "ours=" + ",".join(str(g) for g in gds_files),
                        "-rd", "kits=" + ",".join(str(k) for k in kits), "-rd", f"out={out}",
                        "-rd", f"layers={_ld(LAYERS)}", "-rd", f"boxes={_ld(BOXES)}"],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if p.returncode != 0 or not out.is_file():
        raise UgdcError(f"klayout xor failed (exit {p.returncode}): "
                        f"{(p.stderr or p.stdout).strip()[-200:]}")
    lines = out.read_text().splitlines()
    errs = [l for l in lines if l.startswith("ERROR")]
    if errs:
        raise UgdcError(f"klayout xor: {errs[0]}")
    matches = [(*f[1:5], int(f[5]), int(f[6])) for f in (l.split() for l in lines)
               if f[0] == "EQUAL"]
    stats = next({k: int(v) for k, v in (kv.split("=") for kv in l.split()[1:])}
                 for l in lines if l.startswith("STATS"))
    return matches, stats


def run(gds_files, kits=None) -> tuple:
    """(matches [(ours, kit, orientation)], number of pairs compared)."""
    matches, stats = run_full(gds_files, kits)
    return [m[:3] for m in matches], stats["pairs"]


def check_all(cells) -> tuple:
    return run([build_gds(c) for c in cells])


if __name__ == "__main__":     # python -m ugdc.xor: every cell against the kits, with counts
    from .cells import all_cells
    matches, stats = run_full([build_gds(c) for c in all_cells()])
    print("\n".join(" ".join(map(str, m)) for m in matches) or "no match")
    print(" ".join(f"{k}={v}" for k, v in stats.items()))
