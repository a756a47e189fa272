"""The ORFS flow (synth to 6_final.gds) of a design whose config includes the library's
fragment (orfs/ugdc.mk): block/config.mk with every cell of the library by default."""
import os
import re
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from .. import cell_name, paths
from ..errors import UgdcError
from ..fsio import write_text_atomic
from .common import FIRST, LIB, NUM_CORES, Design, _run

def lib_cells() -> list:
    """The ugdc cells the flow reads: those in the tt Liberty (a cell still being drawn
    has no Liberty entry). Each must have its LEF in cells/."""
    found = re.findall(r'^  cell \("ugdc__(\w+)"\)', LIB.read_text(), re.M)
    if not found:
        raise UgdcError(f"{LIB.name} holds no ugdc cell (cut short, or not our Liberty)")
    missing = [c for c in found if not (paths.CELLS / c / f"{cell_name(c)}.lef").is_file()]
    if missing:
        raise UgdcError(f"{LIB.name} has cells with no LEF in cells/: {', '.join(missing)}")
    return found


def lefs(cells, lef_dir=None) -> list:
    """Committed LEFs, or for a cell with a LEF in lef_dir (an experiment, see flow())
    that one instead."""
    out = []
    for c in cells:
        alt = Path(lef_dir) / f"{cell_name(c)}.lef" if lef_dir else None
        out.append(alt if alt and alt.is_file() else paths.CELLS / c / f"{cell_name(c)}.lef")
    return out


def flow_env() -> dict:
    """The environment an ORFS make run needs: FLOW_HOME, and PDK_ROOT/PDK for the
    fragment's GDS_LAYER_MAP."""
    return dict(os.environ, FLOW_HOME=str(paths.flow_home()),
                PDK_ROOT=str(paths.pdk_root().parent), PDK=paths.pdk_root().name)


@dataclass
class FlowResult:
    ok: bool
    seconds: float
    log: Path
    tail: str


def flow(clean=True, lef_dir=None, design: Design = None) -> FlowResult:
    """Run the whole ORFS flow (synth to 6_final.gds) for design's config.mk (the first
    block's by default) on NUM_CORES cores; GDS of our cells first (ugdc build). lef_dir
    (or $UGDC_BLOCK_LEF_DIR) puts other LEFs in place of the committed ones, for trying
    a LEF fix; never the default."""
    from ..cells import build_gds
    design = design or FIRST
    lef_dir = lef_dir or os.environ.get("UGDC_BLOCK_LEF_DIR") or None
    cells = lib_cells()
    for c in cells:
        build_gds(c)
    work = design.out_dir()
    work.mkdir(parents=True, exist_ok=True)
    if clean:      # a rerun must not pick up an older stage's odb
        for d in ("results", "logs", "objects", "reports"):
            shutil.rmtree(work / d, ignore_errors=True)
    # the design's config includes the fragment (orfs/ugdc.mk), which names the cells,
    # LEFs, Liberty and GDS itself; only a LEF experiment overrides its LEFs
    cmd = ["make", "-f", str(paths.flow_home() / "Makefile"), f"DESIGN_CONFIG={design.config}",
           f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"] + list(design.make_vars)
    if lef_dir:
        cmd.append(f"UGDC_LEFS={' '.join(str(p) for p in lefs(cells, lef_dir))}")
    log = work / "flow.log"
    t0 = time.monotonic()
    p = _run(cmd, "ORFS flow", cwd=work, env=flow_env())
    secs = time.monotonic() - t0
    write_text_atomic(log, p.stdout + p.stderr)
    errs = [l for l in (p.stdout + p.stderr).splitlines()
            if "[ERROR" in l or "Error" in l or "UGDC-VDDL-PROBLEM" in l]
    return FlowResult(p.returncode == 0 and (design.results() / "6_final.gds").is_file(), secs,
                      log, "\n".join(errs[-6:] or (p.stdout + p.stderr).splitlines()[-6:]))
