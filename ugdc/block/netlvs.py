"""netgen LVS of Magic's extraction of 6_final.gds against the routed netlist with
supply pins, and swap_nets() for its planted faults."""
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import kitextract, paths
from ..errors import UgdcError
from ..fsio import atomic, write_text_atomic
from ..lvs import audit_schematic, netgen_messages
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


def layout_netlist(design: Design = None) -> Path:
    """Magic's hierarchical extraction of 6_final.gds (<design's build folder>/lvs/layout/)."""
    design = design or FIRST
    return kitextract.extract(design.final("6_final.gds"), [design.name],
                              design.out_dir() / "lvs" / "layout", make_ports=[design.name])[0]


def swap_nets(src: Path, a: str, b: str, dest: Path) -> Path:
    """A copy of a Verilog netlist with every connection to nets a and b exchanged (a
    planted fault for the LVS and simulation checks)."""
    text = src.read_text()
    tok = "\0UGDC\0"
    for x, y in ((a, tok), (b, a), (tok, b)):
        text = text.replace(f"({x})", f"({y})")
    if text == src.read_text():
        raise UgdcError(f"no connection to {a} or {b} in {src.name}")
    write_text_atomic(dest, text)
    return dest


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
    layout = layout or layout_netlist(design)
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
    rep = report.read_text()
    # the top cell's verdict is the last one netgen prints
    finals = re.findall(r"Final result:\s*\n?\s*(.*)", rep)
    ok = bool(finals) and "Circuits match uniquely" in finals[-1] \
        and "property error" not in rep.lower()
    msgs = netgen_messages(rep, ok)        # no match line under a mismatch
    return BlockLvs(ok, report, msgs if ok else msgs + [f"report: {report}"])
