"""The density case (issue 15 part 4): the block with a wider bus (UGDC_W = 24, block/upf/
config.mk), so that OpenROAD inserts many crossing cells and the global placer spreads
them among the hs logic, routed once with our cells and once with hs stand-ins in their
place (block/upf/standin.tcl: buf_1 for a shifter, and2b_1 for isoandb, clkbuf_4 for
the clock shifter; same floorplan, UPF, PDN and flow). report() runs both flows and writes
reports/upf-density.md: per run the crossing cells, the detailed router's violations and
its time (the flow's "Took N seconds: detailed_route"), and the ratio; read() reads it
back, with the hash of what the runs read, so a stale report is caught."""
import hashlib
import os
import re
import time

from .. import paths
from ..block import orfs
from ..block.gdsdrc import router_drc
from ..errors import UgdcError
from ..fsio import write_text_atomic
from .common import DENSE, DENSITY_MIN_CELLS, STANDIN, UPF_DIR

REPORT = paths.REPORTS / "upf-density.md"
CROSSING = re.compile(r"^ugdc-inserted \S+ (ugdc__(?:ls_|lsclk_|iso)\w+) ", re.M)
STANDINS = re.compile(r"ugdc: (\d+) crossing cells replaced by hs stand-ins")


# the cells the density runs instantiate (block/upf/: the UPF's and the netlist's)
USED = ("ls_lh_1", "ls_hl_1", "isoandb_1", "lsclk_lh_4")


def inputs() -> list:
    """The sources and settings the density runs rest on: block/upf/*, the ORFS fragment
    (orfs/*; not ugdc_sta.tcl, sign-off STA, which the runs do not read), the row
    template, the generator, the characterization settings, and the layout source and
    CDL of the cells they use (USED; a cell added elsewhere leaves the report current).
    Never generated LEF or Liberty bytes: a fresh `make` rewrites those with the last
    digits of a simulation, which would call the report stale with nothing changed."""
    fragment = [f for f in sorted((paths.REPO / "orfs").iterdir()) if f.name != "ugdc_sta.tcl"]
    cells = [paths.CELLS / c / f"ugdc__{c}.{ext}" for c in USED for ext in ("py", "cdl")]
    code = [paths.REPO / "ugdc" / n for n in ("canvas.py", "lef.py", "liberty.py")]
    code += sorted((paths.REPO / "ugdc" / "cellkit").glob("*.py"))
    settings = sorted((paths.REPO / "template").glob("*.yaml")) + [
        paths.REPO / "char" / n for n in ("corners.yaml", "spiceinit")]
    return [f for f in sorted(UPF_DIR.iterdir()) + fragment if f.is_file()] \
        + cells + code + settings


def inputs_hash() -> str:
    """Hash of inputs() (names relative to the checkout, and bytes)."""
    h = hashlib.sha256()
    for f in inputs():
        h.update(str(f.relative_to(paths.REPO)).encode())
        h.update(f.read_bytes())
    return h.hexdigest()[:16]


def ratio_goal() -> float:
    """The router-time ratio's goal (char/targets.yaml, flow: density_ratio): a speed
    figure, so a miss is a row of the unmet list, never a failed check."""
    from .. import targets
    return targets.table()["flow"]["density_ratio"]["max"]


def _log(design, name) -> str:
    log = design.logs() / name
    if not log.is_file():
        raise UgdcError(f"{log} missing: run the flow first")
    return log.read_text()


def router_seconds(design) -> float:
    m = re.findall(r"^Took (\d+(?:\.\d+)?) seconds: detailed_route",
                   _log(design, "5_2_route.log"), re.M)
    if not m:
        raise UgdcError(f"{design.logs() / '5_2_route.log'}: no detailed_route time")
    return float(m[-1])


def crossing_cells(design) -> int:
    return len(CROSSING.findall(_log(design, "2_1_floorplan.log")))


def standins(design) -> int:
    """The crossing cells block/upf/standin.tcl replaced: its line in the stand-in run's
    floorplan log (a stand-in run without it is an error), 0 in any other run."""
    m = STANDINS.findall(_log(design, "2_1_floorplan.log"))
    if design.make_vars == STANDIN.make_vars and len(m) != 1:
        raise UgdcError(f"{design.logs() / '2_1_floorplan.log'}: {len(m)} stand-in lines, want 1")
    return int(m[0]) if m else 0


def run(design) -> dict:
    r = orfs.flow(design=design)
    if not r.ok:
        raise UgdcError(f"density flow {design.work} failed after {r.seconds:.0f} s "
                        f"(log {r.log}):\n{r.tail}")
    return {"flow_s": r.seconds, "router_s": router_seconds(design),
            "violations": router_drc(design), "crossing": crossing_cells(design),
            "standins": standins(design)}


def report() -> dict:
    """Both flows, then reports/upf-density.md; the figures as a dict."""
    ours = run(DENSE)
    hs = run(STANDIN)
    cores = len(os.sched_getaffinity(0))
    ratio = ours["router_s"] / max(hs["router_s"], 1.0)
    verdict = (ours["crossing"] >= DENSITY_MIN_CELLS
               and hs["standins"] == hs["crossing"] == ours["crossing"]
               and ours["violations"] == 0 and hs["violations"] == 0)
    text = (
        "# Density case: router time with our cells and with hs stand-ins\n\n"
        f"Written by `python -m ugdc.upfblock density` on {time.strftime('%Y-%m-%d %H:%M')} "
        f"({cores} usable cores, ORFS NUM_CORES={orfs.NUM_CORES}); inputs "
        f"{inputs_hash()}. The block of block/upf/ with UGDC_W = 24: OpenROAD inserts the "
        "crossing cells from the UPF, the global placer spreads them among the hs logic. "
        "Stand-ins: hs buf_1 for a shifter, and2b_1 for isoandb, clkbuf_4 for the clock "
        "shifter (block/upf/standin.tcl).\n\n"
        "| run | crossing cells | replaced by hs stand-ins | router violations | "
        "detailed route s | flow s |\n|---|---|---|---|---|---|\n"
        f"| our cells | {ours['crossing']} | 0 | {ours['violations']} | {ours['router_s']:.0f} "
        f"| {ours['flow_s']:.0f} |\n"
        f"| hs stand-ins | {hs['crossing']} | {hs['standins']} | {hs['violations']} | "
        f"{hs['router_s']:.0f} | {hs['flow_s']:.0f} |\n\n"
        f"Router time ratio (ours / stand-ins): {ratio:.2f}, goal <= {ratio_goal():g} (a miss "
        f"is a row of reports/unmet.md). At least {DENSITY_MIN_CELLS} crossing cells, all "
        f"replaced by stand-ins, 0 violations: {'met' if verdict else 'NOT MET'}.\n\n"
        f"<!-- crossing={ours['crossing']} standins={hs['standins']} "
        f"violations={ours['violations']},{hs['violations']} router_s={ours['router_s']:.1f},"
        f"{hs['router_s']:.1f} ratio={ratio:.3f} cores={cores} inputs={inputs_hash()} -->\n")
    write_text_atomic(REPORT, text)
    return read()


def problems(d: dict) -> list:
    """What the figures of read() fall short of (empty: part 4 met); the router-time
    ratio is a speed figure, judged in the unmet list (ratio_goal), not here."""
    out = []
    if d["crossing"] < DENSITY_MIN_CELLS:
        out.append(f"{d['crossing']} crossing cells, want at least {DENSITY_MIN_CELLS}")
    if d["standins"] != d["crossing"]:
        out.append(f"{d['standins']} stand-ins for {d['crossing']} crossing cells")
    if d["violations"] != (0, 0):
        out.append(f"router violations {d['violations']}")
    if abs(d["ratio"] - d["router_s"][0] / max(d["router_s"][1], 1.0)) > 1e-3:
        out.append(f"ratio {d['ratio']} is not {d['router_s'][0]} / {d['router_s'][1]}")
    if d["inputs"] != inputs_hash():
        out.append("stale: written from other inputs (python -m ugdc.upfblock density)")
    return out


def read(path=REPORT) -> dict:
    """The figures of reports/upf-density.md (its closing comment)."""
    if not path.is_file():
        raise UgdcError(f"{path} missing: run python -m ugdc.upfblock density")
    m = re.search(r"<!-- crossing=(\d+) standins=(\d+) violations=(\d+),(\d+) "
                  r"router_s=([\d.]+),([\d.]+) ratio=([\d.]+) cores=(\d+) inputs=(\w+) -->",
                  path.read_text())
    if not m:
        raise UgdcError(f"{path}: no figures line")
    g = m.groups()
    return {"crossing": int(g[0]), "standins": int(g[1]), "violations": (int(g[2]), int(g[3])),
            "router_s": (float(g[4]), float(g[5])), "ratio": float(g[6]), "cores": int(g[7]),
            "inputs": g[8]}
