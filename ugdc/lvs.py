"""netgen LVS of the extracted, hierarchical netlist against the hand-written CDL.

The CDL is audited (ugdc.audit) before netgen sees it: a CDL the auditor rejects stops
LVS in one line. netgen's report is written beside the layout netlist (whole or not at
all) and read back while it is no older than both netlists and the kit's setup. The
messages of a mismatch name netgen's property errors with both values (netgen prints
them only as `w circuit1: 1.12 circuit2: 4.48`) and its device-class mismatches (only
in its summary table); they never include a line saying the circuits match. netgen
matches pins by name, so the `.subckt` port order of the two netlists is compared here
(a cell is placed by position in a netlist)."""
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import audit, cell_name, paths
from .errors import UgdcError
from .extract import cdl, lvs_netlist
from .fsio import atomic, fresh


@dataclass
class LvsResult:
    match: bool
    report: str
    messages: list = field(default_factory=list)
    path: Path = None          # netgen's report file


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


def property_errors(report: str) -> list:
    """netgen's property errors, one line each with the two devices and both values:
    'property error: <dev1> vs. <dev2>: w circuit1: 1.12 circuit2: 4.48 (delta=...)'."""
    out, dev = [], None
    for line in report.splitlines():
        s = " ".join(line.split())
        if re.match(r"^\S+ vs\. \S+:$", s):
            dev = s[:-1]
        elif dev and re.search(r"circuit1:.*circuit2:", s):
            out.append(f"property error: {dev}: {s}")
        elif dev and s and "circuit" in s.lower() and "property" in s.lower():
            out.append(f"property error: {dev}: {s}")
        elif not s:
            dev = None
    if not out and "property error" in report.lower():
        out.append("netgen found property errors (none listed in its report)")
    return out


def netgen_messages(report: str, matched: bool) -> list:
    """What a reader needs from a netgen report: for a mismatch, the class mismatches,
    the property errors, nets and pin lists that differ, and the verdict lines that do
    not say 'match'; for a match, only the verdict."""
    finals = [" ".join(l.split()) for l in report.splitlines() if l.startswith("Final result")]
    if matched:
        return finals[-1:]
    msgs = summary_class_mismatches(report) + property_errors(report)
    for line in report.splitlines():
        s = " ".join(line.split())
        if "match uniquely" in s.lower() or "equivalent" in s.lower():
            continue           # a match line has no place under a mismatch
        if (s.startswith(("Net:", "Final result", "Cell pin lists", "Netlists do not match"))
                or "mismatch" in s.lower()) and s not in msgs:
            msgs.append(s)
    return msgs


def audit_schematic(cell: str, schematic: Path):
    """The auditor on the CDL before netgen reads it; its first problem as the error."""
    try:
        problems = audit.audit_file(schematic)
    except UgdcError as e:                     # an unparsable CDL
        raise UgdcError(f"{cell}: LVS not run, the CDL fails the audit: {e}")
    if problems:
        more = f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""
        raise UgdcError(f"{cell}: LVS not run, the CDL fails the audit: {problems[0]}{more}")


def _deviceless_match(layout, schematic, name) -> bool:
    from .netlist import logical_lines, subckt_pins
    devices = [s for f in (layout, schematic) for _, s in logical_lines(f)
               if s[0].upper() in "XMRCD" and not s.startswith(".")]
    return not devices and subckt_pins(layout, name) == subckt_pins(schematic, name)


def port_order(layout, schematic, name) -> list:
    """netgen matches pins by name, so a `.subckt` line with two ports swapped passes it;
    a block that places the cell by position is then wired wrong. The two orders must be
    equal: [] or one message naming both."""
    from .netlist import subckt_pins
    return order_differs(name, subckt_pins(layout, name), subckt_pins(schematic, name))


def order_differs(name, layout_pins, schematic_pins) -> list:
    """[] for equal pin orders, else one message naming both."""
    if list(layout_pins) == list(schematic_pins):
        return []
    return [f"port order differs: layout .subckt {name} {' '.join(layout_pins)}; "
            f"schematic {' '.join(schematic_pins)}"]


def _netgen(cell, name, layout, schematic, out):
    with atomic(out) as tmp:      # a netgen that stops half-way leaves no report
        cmd = [paths.tool("netgen"), "-batch", "lvs", f"{layout} {name}",
               f"{schematic} {name}", str(paths.netgen_setup()), str(tmp)]
        p = subprocess.run(cmd, cwd=layout.parent, capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
        if p.returncode != 0:     # a crash after a whole report is still no verdict
            raise UgdcError(f"{cell}: netgen exit {p.returncode}: "
                            f"{(p.stderr or p.stdout).strip().splitlines()[-1:]}")
        if not tmp.is_file():
            raise UgdcError(f"{cell}: netgen wrote no report")
        verdict(cell, tmp.read_text(), out)


def verdict(cell, text, out):
    """A report without netgen's verdict (a netgen stopped half-way, a truncated or
    garbled file) is an error, never a mismatch or a match."""
    if "Final result" not in text and "has no elements and/or nodes" not in text:
        raise UgdcError(f"{cell}: netgen's report has no verdict ({out})")


def run(cell: str, layout=None, schematic=None) -> LvsResult:
    """LVS of layout (default: the cell's extraction, redone when stale) against
    schematic (default: the CDL), the schematic audited first. With both defaults a
    report no older than its inputs is read instead of running netgen again."""
    name = cell_name(cell)
    own = layout is None and schematic is None
    # the report of another schematic goes beside it, never over the cell's own report
    where = Path(schematic).parent if schematic and not layout else None
    schematic = Path(schematic or cdl(cell))
    audit_schematic(cell, schematic)
    layout = Path(layout or lvs_netlist(cell))
    out = (where or layout.parent) / f"{layout.stem}.netgen.txt"
    if not (own and fresh([out], [layout, schematic, paths.netgen_setup()])):
        out.unlink(missing_ok=True)
        _netgen(cell, name, layout, schematic, out)
    rep = out.read_text()
    verdict(cell, rep, out)          # a report read back is held to the same
    order = port_order(layout, schematic, name)
    if "has no elements and/or nodes" in rep:
        # netgen does not compare device-less cells (a tap): compare pins and devices here
        ok = _deviceless_match(layout, schematic, name)
        return LvsResult(ok, rep, order + ["device-less cell: pin lists and zero devices "
                                           "compared" + ("" if ok else ": they differ")], out)
    ok = "Final result: Circuits match uniquely." in rep and "property error" not in rep.lower()
    msgs = netgen_messages(rep, ok and not order)
    if not ok and not msgs:
        msgs = [f"netgen did not report a unique match; see {out}"]
    return LvsResult(ok and not order, rep, order + msgs, out)
