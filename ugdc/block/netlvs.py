"""netgen LVS of Magic's extraction of 6_final.gds against the routed netlist with
supply pins. netgen matches a top cell's pins by name, so the top cell's port order is
compared here: the extraction is asked for the schematic's order (the Verilog module's
ports, a bus bit by bit in its declared range, as netgen reads it), and a layout
`.subckt` line in another order is a mismatch naming both (a netlist that places the
block by position would be wired wrong)."""
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import kitextract, paths
from ..errors import UgdcError
from ..fsio import atomic, write_text_atomic
from ..lvs import audit_schematic, netgen_messages
from ..netlist import subckt_pins
from .common import BLOCK, FIRST, HS_GDS, PHYSICAL, Design, _masters, _run

def power_netlist(design: Design = None) -> Path:
    """The routed netlist with supply pins (write_verilog -include_pwr_gnd from
    6_final.odb, read flat), without the device-less cells (fill, taps): Magic's
    extraction has no subcircuit for them either."""
    design = design or FIRST
    d = design.out_dir() / "lvs"
    d.mkdir(parents=True, exist_ok=True)
    out = d / f"{design.name}.pwr.v"
    odb = design.final("6_final.odb")
    script = d / "write_verilog.tcl"
    write_text_atomic(script,
        f"read_db {odb}\nset rm {{}}\n"
        "foreach m [[ord::get_db] getLibs] { foreach c [$m getMasters] {\n"
        f"  if {{[regexp {{{PHYSICAL.pattern}}} [$c getName]]}} {{ lappend rm [$c getName] }}\n"
        "}}\n"
        f"write_verilog -include_pwr_gnd -remove_cells $rm {out}\n")
    out.unlink(missing_ok=True)
    p = _run([paths.tool("openroad"), "-no_init", "-exit", str(script)], "write_verilog")
    if not out.is_file():
        raise UgdcError(f"write_verilog failed: {(p.stdout + p.stderr).strip().splitlines()[-1:]}")
    return out


def layout_netlist(design: Design = None, ports=()) -> Path:
    """Magic's hierarchical extraction of 6_final.gds (<design's build folder>/lvs/layout/),
    its top cell's ports in the order `ports` gives (Magic's own, if none)."""
    design = design or FIRST
    out = design.out_dir() / "lvs" / "layout"
    out.mkdir(parents=True, exist_ok=True)
    order = out / f"{design.name}.ports"        # read by flow/magic_extract_kit.tcl
    order.unlink(missing_ok=True)
    if ports:
        write_text_atomic(order, " ".join(ports) + "\n")
    return kitextract.extract(design.final("6_final.gds"), [design.name], out,
                              make_ports=[design.name])[0]


def verilog_ports(verilog: Path, top: str) -> list:
    """Module top's pins as netgen reads them: the header's order, a bus bit by bit in
    its declared range ([7:0]: bit 7 first). A port without a direction is an error."""
    text = re.sub(r"/\*.*?\*/", " ", Path(verilog).read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    m = re.search(rf"^\s*module\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)^\s*endmodule\b",
                  text, re.S | re.M)
    if not m:
        raise UgdcError(f"{verilog}: no module {top}")
    ranges = {}
    for rng, names in re.findall(r"^\s*(?:input|output|inout)\s*(\[\s*\d+\s*:\s*\d+\s*\])?"
                                 r"\s*([^;]+);", m.group(2), re.M):
        for n in names.split(","):
            ranges[n.strip()] = [int(b) for b in re.findall(r"\d+", rng)]
    pins = []
    for n in (x.strip() for x in m.group(1).split(",")):
        if n not in ranges:
            raise UgdcError(f"{verilog}: port {n!r} of {top} has no input, output or inout line")
        if ranges[n]:
            a, b = ranges[n]
            step = 1 if b >= a else -1
            pins += [f"{n}[{i}]" for i in range(a, b + step, step)]
        else:
            pins.append(n)
    return pins


def port_order(layout: Path, ports: list, top: str) -> list:
    """[] when the layout's `.subckt top` line lists `ports` in that order, else one
    message naming both orders."""
    from ..lvs import order_differs
    return order_differs(top, subckt_pins(layout, top), ports)


@dataclass
class BlockLvs:
    match: bool
    report: Path
    messages: list = field(default_factory=list)


def lvs(verilog: Path = None, layout: Path = None, design: Design = None) -> BlockLvs:
    """netgen (kit setup) of Magic's extraction of 6_final.gds against the routed netlist
    with supply pins: our cells from their hand-written CDL, the hs cells from netlists
    Magic extracts from the kit's hs GDS here (<design's build folder>/lvs/hs/)."""
    design = design or FIRST
    d = design.out_dir() / "lvs"
    verilog = verilog or power_netlist(design)
    ports = verilog_ports(verilog, design.name)
    layout = layout or layout_netlist(design, ports)
    masters = _masters(verilog)
    hs = [m for m in masters if m.startswith("sky130_fd_sc_hs__")]
    ours = [m for m in masters if m.startswith("ugdc__")]
    schem = kitextract.extract(paths.kit_file(HS_GDS), hs, d / "hs") if hs else []
    for m in ours:
        cdl = paths.CELLS / m.split("__", 1)[1] / f"{m}.cdl"
        if not cdl.is_file():
            raise UgdcError(f"no CDL for {m} at {cdl}")
        audit_schematic(m, cdl)            # one line before netgen, as for a cell
        schem.append(cdl)
    report = d / f"{verilog.stem}.netgen.txt"
    report.unlink(missing_ok=True)
    with atomic(report) as tmp:            # a netgen that stops leaves no report
        env = dict(os.environ, UGDC_LAYOUT=str(layout),
                   UGDC_SCHEM_SPICE=" ".join(map(str, schem)), UGDC_SCHEM_V=str(verilog),
                   UGDC_TOP=design.name, UGDC_SETUP=str(paths.netgen_setup()), UGDC_REPORT=str(tmp))
        p = _run([paths.tool("netgen"), "-batch", "source", str(BLOCK / "netgen_lvs.tcl")],
                 "netgen", env=env, cwd=d)
        write_text_atomic(d / "netgen.log", p.stdout + p.stderr)
        if not tmp.is_file():
            raise UgdcError("netgen wrote no report: "
                            f"{(p.stdout + p.stderr).strip().splitlines()[-1:]}")
    ok = verdict(report)
    order = port_order(layout, ports, design.name)
    msgs = netgen_messages(report.read_text(), ok and not order)  # no match line under a mismatch
    return BlockLvs(ok and not order, report,
                    msgs if ok and not order else order + msgs + [f"report: {report}"])


def verdict(report: Path) -> bool:
    """netgen's verdict on the top cell (the last one it prints): a unique match without
    a property error. A report without a verdict is an error, never a mismatch alone."""
    rep = report.read_text()
    finals = re.findall(r"Final result:\s*\n?\s*(.*)", rep)
    if not finals:
        raise UgdcError(f"{report}: netgen's report has no final result (netgen stopped "
                        "before its verdict)")
    return "Circuits match uniquely" in finals[-1] and "property error" not in rep.lower()
