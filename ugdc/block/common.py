"""What every job of the block shares: names, the ORFS folders under build/block/, running
a tool, the routed results and the masters a netlist instantiates."""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import paths
from ..errors import UgdcError

DESIGN = "ugdc_block"
BLOCK = paths.REPO / "block"
CONFIG = BLOCK / "config.mk"
LIB = paths.REPO / "lib" / "ugdc__tt_025C_1v80_lv1v20.lib"   # the quoted tt point
HS_LIB = "platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib"   # under $FLOW_HOME
HS_GDS = "platforms/sky130hs/gds/sky130_fd_sc_hs.gds"
NUM_CORES = 2
# the physical-only cells without devices: nothing for LVS or simulation (fill_vddl is
# not one: it holds the VDDL decoupling nfet, which LVS compares)
PHYSICAL = re.compile(r"sky130_fd_sc_hs__(fill|tapvpwrvgnd)_\d+$|ugdc__tap_vddl$")


@dataclass(frozen=True)
class Design:
    """An ORFS design these jobs run on: its top cell, its config.mk, where ORFS writes
    (WORK_HOME, relative to build/) and further make variables. FIRST is the block of
    issue 7 (block/); ugdc.upfblock describes the second (block/upf/)."""
    name: str
    config: Path
    work: str
    make_vars: tuple = ()

    def out_dir(self) -> Path:
        return paths.BUILD / self.work

    def _stage(self, kind: str) -> Path:
        return self.out_dir() / kind / "sky130hs" / self.name / "base"

    def results(self) -> Path:
        return self._stage("results")

    def logs(self) -> Path:
        return self._stage("logs")

    def reports(self) -> Path:
        return self._stage("reports")

    def final(self, name: str) -> Path:
        p = self.results() / name
        if not p.is_file():
            raise UgdcError(f"{p} missing: run the flow first")
        return p


FIRST = Design(DESIGN, CONFIG, "block")


def out_dir() -> Path:
    return FIRST.out_dir()


def results() -> Path:
    return FIRST.results()


def logs() -> Path:
    return FIRST.logs()


def reports() -> Path:
    return FIRST.reports()


def _run(cmd, what, **kw):
    # no time limit: each tool is bounded by its own counts (router iterations, simulation
    # cycles); a hang is CI's to catch. `what` names the step in the caller's errors.
    return subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL, **kw)


def final(name: str) -> Path:
    p = results() / name
    if not p.is_file():
        raise UgdcError(f"{p} missing: run the flow first (python -m ugdc.block flow)")
    return p


def _masters(verilog: Path) -> list:
    return sorted(set(re.findall(r"^\s*((?:sky130_fd_sc_hs|ugdc)__\w+)\s", verilog.read_text(),
                                 re.M)))


def our_lines(out: str, exit_code: int, forms: dict, fail, once=()) -> dict:
    """{first word: [fields of each such line]} of the lines of ours (starting UGDC-) in
    an OpenROAD run's output, each whole by its form in `forms` (OpenROAD's own lines are
    passed over). A line of no form, an ...-ERROR line (its text), an exit code other than
    0, or a kind in `once` not there exactly once: fail(why), which raises."""
    got = {k: [] for k in forms}
    for line in out.splitlines():
        if not line.startswith("UGDC-"):
            continue
        kind = line.split(" ", 1)[0]
        m = forms[kind].fullmatch(line) if kind in forms else None
        if not m:
            fail(f"unparsed line {line[:120]!r}")
        got[kind].append(m.groups())
    errors = [g[0] for k, v in got.items() if k.endswith("-ERROR") for g in v]
    if errors:
        fail(errors[0])
    if exit_code != 0:
        last = [l.strip() for l in out.splitlines() if l.strip()][-1:] or ["no output"]
        fail(f"openroad exited {exit_code}, its last line {last[0][:120]!r}")
    for kind in once:
        if len(got[kind]) != 1:
            fail(f"{len(got[kind])} {kind} lines, want 1")
    return got
