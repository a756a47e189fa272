"""netgen LVS of the extracted, hierarchical netlist against the hand-written CDL."""
import re
import subprocess
from dataclasses import dataclass, field

from . import cell_name, paths
from .errors import UgdcError
from .extract import cdl, lvs_netlist


@dataclass
class LvsResult:
    match: bool
    report: str
    messages: list = field(default_factory=list)


def summary_class_mismatches(report: str) -> list:
    """netgen shows a device-class mismatch only in its subcircuit summary table, as
    device counts that differ per class; name them in words."""
    msgs = []
    for block in report.split("Subcircuit summary:")[1:]:
        left, right = {}, {}
        for line in block.splitlines():
            if "|" not in line:
                continue
            a, b = (s.strip() for s in line.split("|", 1))
            for side, cell in ((left, a), (right, b)):
                m = re.match(r"^(\S+) \((\d+)\)", cell)
                if m:
                    side[m.group(1)] = int(m.group(2))
            if line.startswith("Number of devices"):
                break
        # a class the layout has more of, against one the schematic has more of
        more_l = [k for k in left if left[k] > right.get(k, 0)]
        more_r = [k for k in right if right[k] > left.get(k, 0)]
        for a in more_l:
            for b in more_r:
                msgs.append(f"device class mismatch: layout {a} vs schematic {b}")
    return msgs


def _deviceless_match(layout, schematic, name) -> bool:
    from .netlist import logical_lines, subckt_pins
    devices = [s for f in (layout, schematic) for _, s in logical_lines(f)
               if s[0].upper() in "XMRCD" and not s.startswith(".")]
    return not devices and sorted(subckt_pins(layout, name)) == sorted(subckt_pins(schematic, name))


def run(cell: str, layout=None, schematic=None) -> LvsResult:
    """LVS of layout (default: a fresh extraction) against schematic (default: the CDL)."""
    name = cell_name(cell)
    layout = layout or lvs_netlist(cell)
    schematic = schematic or cdl(cell)
    out = layout.with_suffix(".netgen.txt")
    out.unlink(missing_ok=True)
    cmd = [paths.tool("netgen"), "-batch", "lvs", f"{layout} {name}", f"{schematic} {name}",
           str(paths.netgen_setup()), str(out)]
    try:
        subprocess.run(cmd, cwd=layout.parent, capture_output=True, text=True, timeout=600,
                       stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise UgdcError(f"{cell}: netgen timed out")
    if not out.is_file():
        raise UgdcError(f"{cell}: netgen wrote no report")
    rep = out.read_text()
    ok = "Final result: Circuits match uniquely." in rep and "property error" not in rep.lower()
    if "has no elements and/or nodes" in rep:
        # netgen does not compare device-less cells (a tap): compare pins and devices here
        ok = _deviceless_match(layout, schematic, name)
        return LvsResult(ok, rep, ["device-less cell: pin lists and zero devices compared"
                                   + ("" if ok else ": they differ")])
    msgs = summary_class_mismatches(rep)
    for line in rep.splitlines():
        if line.startswith(("Net:", "Final result", "Cell pin lists")) or "mismatch" in line.lower():
            msgs.append(line.strip())
    return LvsResult(ok, rep, msgs)
