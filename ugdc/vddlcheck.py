"""`ugdc check-vddl <odb>`: the VDDL check of the ORFS fragment (orfs/ugdc.tcl,
ugdc_vddl_problems) on any design database, for a user who built without the fragment or
wants to see a routed design's state: one line per instance whose VDDL pin no VDDL stripe
or via reaches, or that is a VPWR cell on a net that swings to VDDL."""
import os
import re
import subprocess
from pathlib import Path

from . import paths
from .errors import UgdcError
from .fsio import write_text_atomic

UGDC_TCL = paths.REPO / "orfs" / "ugdc.tcl"
# the Liberty whose VDDL-level pins the check reads (any point: the pins are the same)
LIB = paths.REPO / "lib" / "ugdc__tt_025C_1v80_lv1v20.lib"

SCRIPT = """read_db {odb}
source {tcl}
foreach p [ugdc_vddl_problems] {{ puts "UGDC-VDDL-PROBLEM $p" }}
puts "UGDC-VDDL-DONE"
"""


def openroad(script, cwd, env=None):
    """OpenROAD on a Tcl script (no init file, stdin closed), in cwd: the finished process."""
    return subprocess.run([paths.tool("openroad"), "-no_init", "-exit", str(script)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=cwd,
                          env=env)


def check_vddl(odb, lib=None, work=None) -> list:
    """The problems the check finds in odb (empty: none). work: the run folder (default
    build/check-vddl/<odb's stem>)."""
    odb = Path(odb).resolve()
    if not odb.is_file():
        raise UgdcError(f"{odb}: no such design database")
    lib = Path(lib or LIB).resolve()
    work = Path(work or paths.BUILD / "check-vddl" / odb.stem)
    work.mkdir(parents=True, exist_ok=True)
    script = work / "check_vddl.tcl"
    write_text_atomic(script, SCRIPT.format(odb=odb, tcl=UGDC_TCL))
    p = openroad(script, work, dict(os.environ, UGDC_LIB=str(lib)))
    out = p.stdout + p.stderr
    write_text_atomic(work / "check_vddl.log", out)
    if p.returncode != 0 or "UGDC-VDDL-DONE" not in out:
        why = [l for l in out.splitlines() if l.startswith(("Error", "[ERROR"))] \
            or out.strip().splitlines()[-1:] or [f"exit {p.returncode}, no output"]
        raise UgdcError(f"check-vddl on {odb} failed: {why[0].strip()} "
                        f"(log {work / 'check_vddl.log'})")
    return re.findall(r"^UGDC-VDDL-PROBLEM (.*)$", out, re.M)


def main(odb, lib=None) -> int:
    problems = check_vddl(odb, lib)
    for p in problems:
        print(p)
    if not problems:
        print(f"{odb}: every VDDL pin reached, no VPWR cell on a VDDL-swing net")
    return 1 if problems else 0
