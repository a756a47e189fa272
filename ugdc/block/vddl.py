"""Every VDDL pin on pdngen's met2 VDDL stripes in 6_final.odb: the fragment's VDDL check
(orfs/ugdc.tcl) per instance, with the stripes counted and VDDL's routed wire. A check
that cannot run fails: OpenROAD missing or exiting non-zero, a line of ours it does not
parse, a count that disagrees with the lines read, or no closing line is an error."""
import os
import re
from dataclasses import dataclass

from .. import paths, vddlcheck
from ..errors import UgdcError
from ..fsio import write_text_atomic
from .common import _run, final, our_lines, out_dir

VDDL_TCL = r"""
read_db {odb}
source {ugdc_tcl}
set block [ord::get_db_block]
set net [$block findNet VDDL]
if {{ $net eq "NULL" }} {{ puts "UGDC-VDDL-ERROR no net VDDL"; exit }}
# the fragment's check (orfs/ugdc.tcl): a problem line starts with the instance's name
set bad {{}}
set nprob 0
foreach p [ugdc_vddl_problems] {{
  dict set bad [lindex $p 0] 1
  puts "UGDC-VDDL-PROBLEM $p"
  incr nprob
}}
set nstripes [llength [ugdc_swire_rects $net met2]]
set ncells 0
foreach i [ugdc_vddl_insts] {{
  set v [expr {{[dict exists $bad [$i getName]] ? "off" : "on"}}]
  set it [$i findITerm VDDL]
  set lnet [expr {{[$it getNet] eq "NULL" ? "-" : [[$it getNet] getName]}}]
  puts "UGDC-VDDL [$i getName] [[$i getMaster] getName] $v $lnet"
  incr ncells
}}
puts "UGDC-VDDL-NET stripes=$nstripes routed_wire=[expr {{[$net getWire] ne "NULL"}}]"
puts "UGDC-VDDL-DONE cells=$ncells problems=$nprob"
"""

# every line of ours the script prints, by its first word
LINES = {
    "UGDC-VDDL": re.compile(r"UGDC-VDDL (\S+) (\S+) (on|off) (\S+)"),
    "UGDC-VDDL-PROBLEM": re.compile(r"UGDC-VDDL-PROBLEM (\S.*)"),
    "UGDC-VDDL-NET": re.compile(r"UGDC-VDDL-NET stripes=(\d+) routed_wire=([01])"),
    "UGDC-VDDL-DONE": re.compile(r"UGDC-VDDL-DONE cells=(\d+) problems=(\d+)"),
    "UGDC-VDDL-ERROR": re.compile(r"UGDC-VDDL-ERROR (.*)"),
}


@dataclass
class VddlReach:
    cells: dict               # instance -> (master, reached by the stripes, logical net)
    stripes: int              # met2 VDDL stripes pdngen drew
    routed: bool              # the VDDL net has router-drawn (non-pdngen) wiring
    problems: list = ()       # every line of the fragment's check (VPWR cells too)

    @property
    def off(self) -> list:
        return sorted(i for i, (m, on, net) in self.cells.items() if not on or net != "VDDL")

    @property
    def ok(self) -> bool:
        return (self.stripes > 0 and not self.routed and bool(self.cells) and not self.off
                and not self.problems)


def read(out: str, exit_code: int, log="the log") -> VddlReach:
    """The check's result from OpenROAD's output (our_lines): every line of ours one of
    LINES, whole; NET and DONE once each, DONE's counts those of the cell and problem
    lines read; exit code 0. Anything else is a one-line error."""
    def fail(why):
        raise UgdcError(f"vddl check: {why} ({log})")
    got = our_lines(out, exit_code, LINES, fail, once=("UGDC-VDDL-NET", "UGDC-VDDL-DONE"))
    cells = {}
    for i, m, v, n in got["UGDC-VDDL"]:
        if i in cells:
            fail(f"instance {i} reported twice")
        cells[i] = (m, v == "on", n)
    problems = [p for (p,) in got["UGDC-VDDL-PROBLEM"]]
    (ncells, nprob), = got["UGDC-VDDL-DONE"]
    if (len(cells), len(problems)) != (int(ncells), int(nprob)):
        fail(f"{len(cells)} cells and {len(problems)} problems read, the script printed "
             f"{ncells} and {nprob}")
    (stripes, routed), = got["UGDC-VDDL-NET"]
    return VddlReach(cells, int(stripes), routed == "1", problems)


def vddl_reach() -> VddlReach:
    """Which instances with a VDDL pin (shifters, isolation cells, tap_vddl, fill_vddl) pass
    the fragment's VDDL check in 6_final.odb (here: the pin's met2 strap joined to
    pdngen's met2 VDDL stripes through touching met2 alone, stripe on tap strap, strap on
    strap by abutment); and that VDDL has no router-drawn wire. LVS sees only cells with
    devices; this sees the taps too."""
    openroad = paths.tool("openroad")
    d = out_dir() / "vddl"
    d.mkdir(parents=True, exist_ok=True)
    script = d / "vddl_reach.tcl"
    write_text_atomic(script, VDDL_TCL.format(odb=final("6_final.odb"),
                                              ugdc_tcl=vddlcheck.UGDC_TCL))
    p = _run([openroad, "-no_init", "-exit", str(script)], "vddl check",
             env=dict(os.environ, UGDC_LIB=str(vddlcheck.LIB)))
    out = p.stdout + p.stderr
    log = d / "vddl_reach.log"
    write_text_atomic(log, out)
    return read(out, p.returncode, log)
