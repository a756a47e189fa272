"""Every VDDL pin on pdngen's met2 VDDL stripes in 6_final.odb: the fragment's VDDL check
(orfs/ugdc.tcl) per instance, with the stripes counted and VDDL's routed wire."""
import os
import re
from dataclasses import dataclass

from .. import paths, vddlcheck
from ..errors import UgdcError
from ..fsio import write_text_atomic
from .common import _run, final, out_dir

VDDL_TCL = r"""
read_db {odb}
source {ugdc_tcl}
set block [ord::get_db_block]
set net [$block findNet VDDL]
if {{ $net eq "NULL" }} {{ puts "UGDC-VDDL-ERROR no net VDDL"; exit }}
foreach {{name dx}} {{{shift}}} {{
  set i [$block findInst $name]
  if {{ $i eq "NULL" }} {{ puts "UGDC-VDDL-ERROR no instance $name to shift"; exit }}
  set loc [$i getLocation]
  $i setPlacementStatus PLACED
  $i setLocation [expr {{[lindex $loc 0] + $dx}}] [lindex $loc 1]
}}
# the fragment's check (orfs/ugdc.tcl): a problem line starts with the instance's name
set bad {{}}
foreach p [ugdc_vddl_problems] {{ dict set bad [lindex $p 0] 1; puts "UGDC-VDDL-PROBLEM $p" }}
set nstripes [llength [ugdc_swire_rects $net met2]]
foreach i [ugdc_vddl_insts] {{
  set v [expr {{[dict exists $bad [$i getName]] ? "off" : "on"}}]
  set it [$i findITerm VDDL]
  set lnet [expr {{[$it getNet] eq "NULL" ? "-" : [[$it getNet] getName]}}]
  puts "UGDC-VDDL [$i getName] [[$i getMaster] getName] $v $lnet"
}}
puts "UGDC-VDDL-NET stripes=$nstripes routed_wire=[expr {{[$net getWire] ne "NULL"}}]"
"""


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


def vddl_reach(shift: dict = None) -> VddlReach:
    """Which instances with a VDDL pin (shifters, isolation cells, tap_vddl, fill_vddl) pass
    the fragment's VDDL check in 6_final.odb (here: the pin's met2 strap joined to
    pdngen's met2 VDDL stripes through touching met2 alone, stripe on tap strap, strap on
    strap by abutment); and that VDDL has no router-drawn wire. LVS sees only cells with
    devices; this sees the taps too. shift ({instance: dbu}) moves instances first, in memory (a planted fault)."""
    d = out_dir() / "vddl"
    d.mkdir(parents=True, exist_ok=True)
    script = d / "vddl_reach.tcl"
    pairs = " ".join(f"{{{k}}} {int(v)}" for k, v in (shift or {}).items())
    write_text_atomic(script, VDDL_TCL.format(odb=final("6_final.odb"), shift=pairs,
                                              ugdc_tcl=vddlcheck.UGDC_TCL))
    p = _run([paths.tool("openroad"), "-no_init", "-exit", str(script)], "vddl check",
             env=dict(os.environ, UGDC_LIB=str(vddlcheck.LIB)))
    out = p.stdout + p.stderr
    write_text_atomic(d / "vddl_reach.log", out)
    err = re.findall(r"UGDC-VDDL-ERROR (.*)", out)
    net = re.search(r"UGDC-VDDL-NET stripes=(\d+) routed_wire=(\d)", out)
    if err or not net:
        raise UgdcError(f"vddl check: {err[0] if err else out.strip().splitlines()[-1:]}")
    cells = {i: (m, v == "on", n) for i, m, v, n in
             re.findall(r"^UGDC-VDDL (\S+) (\S+) (on|off) (\S+)$", out, re.M)}
    return VddlReach(cells, int(net.group(1)), net.group(2) == "1",
                     re.findall(r"^UGDC-VDDL-PROBLEM (.*)$", out, re.M))
