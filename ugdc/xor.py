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


def read_report(path) -> tuple:
    """([(ours, kit, orientation, kind, dx, dy)] matches, {statistic: count}) from
    flow/xor_kit.py's report. An ERROR line, a line of no known kind, a report without
    its one STATS line or whose COMPARED count is not its pairs, and a run that compared
    no pair are errors: a report that says less is never read as no match."""
    if not path.is_file():
        raise UgdcError(f"klayout xor wrote no report at {path}")
    matches, stats, compared = [], [], []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        f = line.split()
        try:
            if f[0] == "ERROR":
                raise UgdcError(f"klayout xor: {line}")
            if f[0] == "EQUAL" and len(f) == 7:
                matches.append((*f[1:5], int(f[5]), int(f[6])))
            elif f[0] == "STATS":
                stats.append({k: int(v) for k, v in (kv.split("=") for kv in f[1:])})
            elif f[0] == "COMPARED" and len(f) == 2:
                compared.append(int(f[1]))
            elif f[0] != "NOINTERIOR" or len(f) != 2:
                raise ValueError
        except (IndexError, ValueError):
            raise UgdcError(f"{path.name}:{n}: unparsed xor report line "
                            f"'{line[:60]}'") from None
    if len(stats) != 1 or compared != [stats[0].get("pairs")]:
        raise UgdcError(f"{path.name}: no STATS line with its COMPARED count (a cut-short "
                        "report)")
    if not stats[0]["pairs"]:
        raise UgdcError(f"{path.name}: no pair of cells compared")
    return matches, stats[0]


def run_full(gds_files, kits=None) -> tuple:
    """([(ours, kit, orientation, kind, dx, dy)] matches, {statistic: count}); kind is
    equal_size, kit_in_ours or ours_in_kit, (dx, dy) the smaller's place in the larger
    (database units)."""
    kits = kits or kit_gds()
    klayout = paths.tool("klayout")
    out = paths.BUILD / "xor" / "xor_kit.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    p = subprocess.run([klayout, "-b", "-r", str(paths.FLOW / "xor_kit.py"),
                        "-rd", "ours=" + ",".join(str(g) for g in gds_files),
                        "-rd", "kits=" + ",".join(str(k) for k in kits), "-rd", f"out={out}",
                        "-rd", f"layers={_ld(LAYERS)}", "-rd", f"boxes={_ld(BOXES)}"],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if p.returncode != 0 or not out.is_file():
        last = (p.stderr or p.stdout).strip().splitlines()[-1:] or ["no output"]
        raise UgdcError(f"klayout xor failed (exit {p.returncode}): {last[0][-200:]}")
    return read_report(out)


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
