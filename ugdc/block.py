"""A small mixed-supply block (block/) built with OpenROAD-flow-scripts on sky130hs rows
with our cells, and its checks: STA through the clock shifter, the detailed router's DRC,
Magic and KLayout DRC of the merged GDS, netgen LVS of its Magic extraction against the
routed netlist, and a gate-level simulation of the routed netlist.

Everything is written under build/block/ (ORFS's WORK_HOME and our own lvs/, sim/, drc/),
never committed. Entry points: flow(), then sta(), router_drc(), gds_drc(), lvs(), sim();
`python -m ugdc.block all` runs them in that order and prints one line each.
"""
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import cell_name, paths
from .errors import UgdcError

DESIGN = "ugdc_block"
BLOCK = paths.REPO / "block"
CONFIG = BLOCK / "config.mk"
LIB = paths.REPO / "lib" / "ugdc__tt_025C_1v80.lib"
HS_LIB = "platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib"   # under $FLOW_HOME
HS_GDS = "platforms/sky130hs/gds/sky130_fd_sc_hs.gds"
FLOW_TIMEOUT = 15 * 60       # the budget issue 7 sets for the whole flow (2 cores)
NUM_CORES = 2
# the physical-only cells: no devices, nothing for LVS or simulation
PHYSICAL = re.compile(r"sky130_fd_sc_hs__(fill|tapvpwrvgnd)_\d+$|ugdc__(tap|fill)_vddl$")


def out_dir() -> Path:
    return paths.BUILD / "block"


def results() -> Path:
    return out_dir() / "results" / "sky130hs" / DESIGN / "base"


def logs() -> Path:
    return out_dir() / "logs" / "sky130hs" / DESIGN / "base"


def reports() -> Path:
    return out_dir() / "reports" / "sky130hs" / DESIGN / "base"


def _run(cmd, what, timeout=600, **kw):
    try:
        return subprocess.run(cmd, capture_output=True, text=True, timeout=timeout,
                              stdin=subprocess.DEVNULL, **kw)
    except subprocess.TimeoutExpired:
        raise UgdcError(f"{what}: timed out after {timeout} s")


# ---- the flow ---------------------------------------------------------------------------

def lib_cells() -> list:
    """The ugdc cells the flow reads: those in the tt Liberty (a cell still being drawn
    has no Liberty entry). Each must have its LEF in cells/."""
    found = re.findall(r'^  cell \("ugdc__(\w+)"\)', LIB.read_text(), re.M)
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


@dataclass
class FlowResult:
    ok: bool
    seconds: float
    log: Path
    tail: str


def flow(clean=True, lef_dir=None) -> FlowResult:
    """Run the whole ORFS flow (synth to 6_final.gds) for block/config.mk on NUM_CORES
    cores; GDS of our cells first (ugdc build). lef_dir (or $UGDC_BLOCK_LEF_DIR) puts
    other LEFs in place of the committed ones, for trying a LEF fix; never the default."""
    from .cells import build_gds
    lef_dir = lef_dir or os.environ.get("UGDC_BLOCK_LEF_DIR") or None
    cells = lib_cells()
    for c in cells:
        build_gds(c)
    work = out_dir()
    work.mkdir(parents=True, exist_ok=True)
    if clean:      # a rerun must not pick up an older stage's odb
        for d in ("results", "logs", "objects", "reports"):
            shutil.rmtree(work / d, ignore_errors=True)
    cmd = ["make", "-f", str(paths.flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
           f"UGDC_CELLS={' '.join(cells)}",
           f"UGDC_LEFS={' '.join(str(p) for p in lefs(cells, lef_dir))}",
           f"NUM_CORES={NUM_CORES}"]
    # PDK_ROOT for GDS_LAYER_MAP in block/config.mk
    env = dict(os.environ, FLOW_HOME=str(paths.flow_home()),
               PDK_ROOT=str(paths.pdk_root().parent), PDK=paths.pdk_root().name)
    log = work / "flow.log"
    t0 = time.monotonic()
    p = _run(cmd, "ORFS flow", timeout=FLOW_TIMEOUT, cwd=work, env=env)
    secs = time.monotonic() - t0
    log.write_text(p.stdout + p.stderr)
    errs = [l for l in (p.stdout + p.stderr).splitlines() if "[ERROR" in l or "Error" in l]
    return FlowResult(p.returncode == 0 and (results() / "6_final.gds").is_file(), secs, log,
                      "\n".join(errs[-6:] or (p.stdout + p.stderr).splitlines()[-6:]))


def final(name: str) -> Path:
    p = results() / name
    if not p.is_file():
        raise UgdcError(f"{p} missing: run the flow first (python -m ugdc.block flow)")
    return p


# ---- STA --------------------------------------------------------------------------------

@dataclass
class StaResult:
    report: str
    clock_path: list           # pins of the capture clock path to a flop
    setup_slack: float
    hold_slack: float

    @property
    def through_shifter(self) -> bool:
        """The clock reaches the flops through the clock shifter's A -> X."""
        return any(p.endswith("u_ls_clk/A") for p in self.clock_path) and \
            any(p.endswith("u_ls_clk/X") for p in self.clock_path)


def sta() -> StaResult:
    """OpenSTA on the routed netlist with its SPEF: worst setup and hold paths, clock
    paths expanded, and the path from a VDDL data input through its shifter."""
    script = out_dir() / "sta" / "sta.tcl"
    script.parent.mkdir(parents=True, exist_ok=True)
    script.write_text(
        f"read_liberty {paths.kit_file(HS_LIB)}\nread_liberty {LIB}\n"
        f"read_verilog {final('6_final.v')}\nlink_design {DESIGN}\n"
        f"read_sdc {final('6_final.sdc')}\nread_spef {final('6_final.spef')}\n"
        "puts \"=== setup\"\n"
        "report_checks -path_delay max -format full_clock_expanded -fields {input_pins} -digits 3\n"
        "puts \"=== hold\"\n"
        "report_checks -path_delay min -format full_clock_expanded -fields {input_pins} -digits 3\n"
        "puts \"=== data\"\n"
        "report_checks -from [get_ports {d_l[0]}] -format full_clock_expanded "
        "-fields {input_pins} -digits 3\n")
    p = _run([paths.tool("sta"), "-no_init", "-exit", str(script)], "sta")
    rep = p.stdout + p.stderr
    (script.parent / "sta.rpt").write_text(rep)
    if p.returncode != 0 or "=== data" not in rep:
        raise UgdcError(f"sta failed (exit {p.returncode}): {rep.strip().splitlines()[-1:]}")
    sec = dict(zip(("setup", "hold", "data"), re.split(r"^=== \w+$", rep, flags=re.M)[1:]))

    def slack(text):
        m = re.search(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", text, re.M)
        if not m:
            raise UgdcError("sta: no slack in the report")
        return float(m.group(1))

    # capture clock path of the data check: the lines after "data required"'s clock edge
    data = sec["data"]
    capture = data.split("data arrival time", 1)[1].split("library setup time")[0]
    pins = re.findall(r"[v^] (\S+) \(", capture)
    return StaResult(rep, pins, slack(sec["setup"]), slack(sec["hold"]))


# ---- router DRC -------------------------------------------------------------------------

def router_drc() -> int:
    """Violations the detailed router left: its last iteration's count, and the DRC report
    it writes (empty when clean) must agree."""
    log = logs() / "5_2_route.log"
    if not log.is_file():
        raise UgdcError(f"{log} missing: run the flow first")
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts or "Complete detail routing" not in log.read_text():
        raise UgdcError("detailed routing did not complete")
    n = int(counts[-1])
    rpt = reports() / "5_route_drc.rpt"
    listed = rpt.read_text().count("violation type") if rpt.is_file() else 0
    return max(n, listed)


# ---- GDS DRC ----------------------------------------------------------------------------

ROUTING = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def gds_layers(gds: Path) -> set:
    """(layer, datatype) pairs of the top cell's own shapes and the via cells (what ORFS
    wrote, not the library cells)."""
    import gdstk
    lib = gdstk.read_gds(str(gds))
    top = [c for c in lib.top_level() if c.name == DESIGN]
    if not top:
        raise UgdcError(f"{gds.name} has no top cell {DESIGN}")
    cells = [top[0]] + [c for c in lib.cells if c.name.startswith("VIA")]
    got = set()
    for c in cells:
        got |= {(p.layer, p.datatype) for p in c.polygons}
        got |= {(p.layers[0], p.datatypes[0]) for p in c.paths}
    return got


def check_layers(gds: Path):
    """ORFS must have written the routing on sky130 GDS layers: on any other layer (what
    the platform's own layer map gives, see block/config.mk) both decks pass it unread."""
    got = gds_layers(gds)
    odd = {ld for ld in got if ld[0] < 64}
    if odd or not (got & ROUTING):
        raise UgdcError(f"{gds.name} holds routing on non-sky130 layers {sorted(odd)}: "
                        "GDS_LAYER_MAP (block/config.mk) not applied")


def gds_drc() -> dict:
    """Magic drc(full) and the kit KLayout deck on a copy of 6_final.gds (reports beside
    the copy in build/block/drc/), after check_layers()."""
    from . import drc
    src = final("6_final.gds")
    check_layers(src)
    d = out_dir() / "drc"
    d.mkdir(parents=True, exist_ok=True)
    g = d / f"{DESIGN}.gds"
    shutil.copyfile(src, g)
    return {"magic": drc.magic(g, DESIGN), "klayout": drc.klayout(g, DESIGN)}


# ---- LVS --------------------------------------------------------------------------------

def _magic_extract(gds: Path, cells, out: Path, make_ports=()):
    out.mkdir(parents=True, exist_ok=True)
    for c in cells:
        (out / f"{c}.spice").unlink(missing_ok=True)
    env = dict(os.environ, UGDC_GDS=str(gds), UGDC_CELLS=" ".join(cells), UGDC_OUT=str(out),
               UGDC_MAKEPORTS=" ".join(make_ports))
    p = _run([paths.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(paths.magicrc()),
              str(BLOCK / "magic_extract.tcl")], "magic extraction", timeout=900,
             env=env, cwd=out)
    (out / "magic.log").write_text(p.stdout + p.stderr)
    errs = [l for l in (p.stdout + p.stderr).splitlines() if "UGDC-ERROR" in l]
    missing = [c for c in cells if not (out / f"{c}.spice").is_file()]
    if errs or missing:
        raise UgdcError(f"magic extraction of {gds.name}: "
                        f"{errs[0] if errs else 'no netlist for ' + ', '.join(missing)}")
    return [out / f"{c}.spice" for c in cells]


def power_netlist() -> Path:
    """The routed netlist with supply pins (write_verilog -include_pwr_gnd from
    6_final.odb), without the device-less cells (fill, taps): Magic's extraction has
    no subcircuit for them either."""
    d = out_dir() / "lvs"
    d.mkdir(parents=True, exist_ok=True)
    out = d / f"{DESIGN}.pwr.v"
    odb = final("6_final.odb")
    script = d / "write_verilog.tcl"
    script.write_text(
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


def layout_netlist() -> Path:
    """Magic's hierarchical extraction of 6_final.gds (build/block/lvs/layout/)."""
    return _magic_extract(final("6_final.gds"), [DESIGN], out_dir() / "lvs" / "layout",
                          make_ports=[DESIGN])[0]


def swap_nets(src: Path, a: str, b: str, dest: Path) -> Path:
    """A copy of a Verilog netlist with every connection to nets a and b exchanged (a
    planted fault for the LVS and simulation checks)."""
    text = src.read_text()
    tok = "\0UGDC\0"
    for x, y in ((a, tok), (b, a), (tok, b)):
        text = text.replace(f"({x})", f"({y})")
    if text == src.read_text():
        raise UgdcError(f"no connection to {a} or {b} in {src.name}")
    dest.write_text(text)
    return dest


def _masters(verilog: Path) -> list:
    return sorted(set(re.findall(r"^\s*((?:sky130_fd_sc_hs|ugdc)__\w+)\s", verilog.read_text(),
                                 re.M)))


@dataclass
class BlockLvs:
    match: bool
    report: Path
    messages: list = field(default_factory=list)


def lvs(verilog: Path = None, layout: Path = None) -> BlockLvs:
    """netgen (kit setup) of Magic's extraction of 6_final.gds against the routed netlist
    with supply pins: our cells from their hand-written CDL, the hs cells from netlists
    Magic extracts from the kit's hs GDS here (build/block/lvs/hs/)."""
    d = out_dir() / "lvs"
    verilog = verilog or power_netlist()
    layout = layout or layout_netlist()
    masters = _masters(verilog)
    hs = [m for m in masters if m.startswith("sky130_fd_sc_hs__")]
    ours = [m for m in masters if m.startswith("ugdc__")]
    schem = _magic_extract(paths.kit_file(HS_GDS), hs, d / "hs") if hs else []
    for m in ours:
        cdl = paths.CELLS / m.split("__", 1)[1] / f"{m}.cdl"
        if not cdl.is_file():
            raise UgdcError(f"no CDL for {m} at {cdl}")
        schem.append(cdl)
    report = d / f"{verilog.stem}.netgen.txt"
    report.unlink(missing_ok=True)
    env = dict(os.environ, UGDC_LAYOUT=str(layout), UGDC_SCHEM_SPICE=" ".join(map(str, schem)),
               UGDC_SCHEM_V=str(verilog), UGDC_TOP=DESIGN, UGDC_SETUP=str(paths.netgen_setup()),
               UGDC_REPORT=str(report))
    p = _run([paths.tool("netgen"), "-batch", "source", str(BLOCK / "netgen_lvs.tcl")],
             "netgen", timeout=900, env=env, cwd=d)
    (d / "netgen.log").write_text(p.stdout + p.stderr)
    if not report.is_file():
        raise UgdcError(f"netgen wrote no report: {(p.stdout + p.stderr).strip().splitlines()[-1:]}")
    rep = report.read_text()
    # the top cell's verdict is the last one netgen prints
    finals = re.findall(r"Final result:\s*\n?\s*(.*)", rep)
    ok = bool(finals) and "Circuits match uniquely" in finals[-1] \
        and "property error" not in rep.lower()
    msgs = [l.strip() for l in rep.splitlines()
            if l.startswith(("Net:", "Final result", "Netlists do not match"))
            or "mismatch" in l.lower()]
    return BlockLvs(ok, report, msgs + [f"final: {finals[-1] if finals else 'none'}"])


# ---- gate-level simulation --------------------------------------------------------------

def _vexpr(f: str) -> str:
    """A Liberty function as a Verilog expression (! * + ^ & | and juxtaposed AND)."""
    f = f.replace("!", "~").replace("*", "&").replace("+", "|")
    f = re.sub(r"(\w|\))\s+(?=[\w(~])", r"\1 & ", f.strip())
    return f


def liberty_models(masters, lib: Path) -> str:
    """Zero-delay functional Verilog models of kit cells, written from the kit Liberty's
    function and ff groups: the sky130 hs Verilog models are not installed here (only hd's
    under $PDK_ROOT/libs.ref), so these stand in for them."""
    from .libread import parse
    top = parse(lib.read_text())
    cells = {g.args[0]: g for g in top.groups("cell")}
    out = ["// Functional models from the kit Liberty; written by ugdc.block; do not edit.",
           "`timescale 1ns / 1ps"]
    for m in masters:
        g = cells.get(m)
        if g is None:
            raise UgdcError(f"{m} not in {lib.name}")
        pins = [(p.args[0], p.attr("direction")) for p in g.groups("pin")]
        body = []
        ffs = g.groups("ff")
        for ff in ffs:
            iq, iqn = ff.args[0], ff.args[1]
            clk = ff.attr("clocked_on")
            edge = "negedge" if clk.strip().startswith("!") else "posedge"
            clk = clk.strip().lstrip("!")
            if ff.attr("clear") or ff.attr("preset"):
                raise UgdcError(f"{m}: ff with clear/preset not modelled")
            body += [f"    reg {iq};", f"    wire {iqn} = ~{iq};",
                     f"    always @({edge} {clk}) {iq} <= {_vexpr(ff.attr('next_state'))};"]
        if g.groups("latch") or g.groups("statetable"):
            raise UgdcError(f"{m}: latch/statetable not modelled")
        for p in g.groups("pin"):
            fn = p.attr("function")
            if p.attr("direction") == "output":
                if fn is None:
                    raise UgdcError(f"{m}/{p.args[0]}: output with no function")
                body.append(f"    assign {p.args[0]} = {_vexpr(fn)};")
        ports = ", ".join(n for n, _ in pins)
        decl = [f"    {d} {n};" for n, d in pins]
        out += [f"module {m} ({ports});"] + decl + body + ["endmodule", ""]
    return "\n".join(out)


TESTBENCH = """\
`timescale 1ns / 1ps
// Drives the VDDL-side clock and data of ugdc_block and checks q against the pipeline
// d -> s1 -> s2 -> s3 = s2 ^ rotl(s2) -> s4 -> q, every cycle once it is full.
module tb;
    reg clk_l = 0;
    reg [7:0] d_l = 0;
    wire [7:0] q;
    ugdc_block dut (.clk_l(clk_l), .d_l(d_l), .q(q));
    reg [7:0] e1, e2, e3, e4;
    integer i, errors = 0, checked = 0, clk_edges = 0;
    always #5 clk_l = ~clk_l;
    always @(posedge dut.clk) clk_edges = clk_edges + 1;   // the shifted clock
    initial begin
        e1 = 0; e2 = 0; e3 = 0; e4 = 0;
        for (i = 0; i < 200; i = i + 1) begin
            @(negedge clk_l) d_l = $random;
            @(posedge clk_l) begin
                e4 = e3; e3 = e2 ^ {e2[6:0], e2[7]}; e2 = e1; e1 = d_l;
            end
            #1;
            if (i >= 4) begin
                checked = checked + 1;
                if (q !== e4) begin
                    errors = errors + 1;
                    if (errors < 5) $display("MISMATCH cycle %0d: q=%h expected %h", i, q, e4);
                end
            end
        end
        $display("UGDC-SIM checked=%0d errors=%0d clk_edges=%0d", checked, errors, clk_edges);
        $finish;
    end
endmodule
"""


@dataclass
class SimResult:
    checked: int
    errors: int
    clk_edges: int
    log: str

    @property
    def ok(self) -> bool:
        return self.checked > 0 and self.errors == 0 and self.clk_edges >= self.checked


def sim(netlist: Path = None) -> SimResult:
    """Icarus Verilog: the routed netlist (6_final.v), our cells' models (cells/*/ugdc__*.v)
    and Liberty-derived hs models, against TESTBENCH."""
    netlist = netlist or final("6_final.v")
    d = out_dir() / "sim"
    d.mkdir(parents=True, exist_ok=True)
    masters = _masters(netlist)
    hs = [m for m in masters if m.startswith("sky130_fd_sc_hs__")]
    models = d / "hs_models.v"
    models.write_text(liberty_models(hs, paths.kit_file(HS_LIB)))
    ours = []
    for m in masters:
        if m.startswith("ugdc__"):
            v = paths.CELLS / m.split("__", 1)[1] / f"{m}.v"
            if not v.is_file():
                raise UgdcError(f"no Verilog model for {m} at {v}")
            ours.append(v)
    tb = d / "tb.v"
    tb.write_text(TESTBENCH)
    vvp = d / f"{netlist.stem}.vvp"
    vvp.unlink(missing_ok=True)
    p = _run([paths.tool("iverilog"), "-g2005", "-o", str(vvp), str(tb), str(netlist),
              str(models)] + [str(v) for v in ours], "iverilog")
    if p.returncode != 0 or not vvp.is_file():
        raise UgdcError(f"iverilog failed: {(p.stdout + p.stderr).strip().splitlines()[:3]}")
    r = _run([paths.tool("vvp"), "-n", str(vvp)], "vvp", cwd=d)
    log = r.stdout + r.stderr
    (d / f"{netlist.stem}.sim.log").write_text(log)
    m = re.search(r"UGDC-SIM checked=(\d+) errors=(\d+) clk_edges=(\d+)", log)
    if not m:
        raise UgdcError(f"simulation gave no result: {log.strip().splitlines()[-3:]}")
    return SimResult(int(m.group(1)), int(m.group(2)), int(m.group(3)), log)


# ---- command line -----------------------------------------------------------------------

def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    steps = argv or ["all"]
    if steps == ["all"]:
        steps = ["flow", "sta", "router-drc", "gds-drc", "lvs", "sim"]
    bad = 0
    try:
        for s in steps:
            if s == "flow":
                r = flow()
                print(f"flow: {'ok' if r.ok else 'FAILED'} in {r.seconds:.0f} s (log {r.log})"
                      + ("" if r.ok else f"\n{r.tail}"))
                if not r.ok:
                    return 1
            elif s == "sta":
                r = sta()
                good = r.through_shifter and r.setup_slack >= 0 and r.hold_slack >= 0
                bad += not good
                print(f"sta: clock through u_ls_clk: {r.through_shifter}; setup slack "
                      f"{r.setup_slack:.3f} ns, hold slack {r.hold_slack:.3f} ns")
            elif s == "router-drc":
                n = router_drc()
                bad += n != 0
                print(f"router drc: {n} violations")
            elif s == "gds-drc":
                r = gds_drc()
                bad += r["magic"][0] != 0 or r["klayout"][0] != 0
                print(f"gds drc: magic {r['magic'][0]} {r['magic'][1]}, "
                      f"klayout {r['klayout'][0]} {r['klayout'][1]}")
            elif s == "lvs":
                r = lvs()
                bad += not r.match
                print(f"lvs: {'match' if r.match else 'MISMATCH'} ({r.report})")
            elif s == "sim":
                r = sim()
                bad += not r.ok
                print(f"sim: {r.checked} cycles checked, {r.errors} errors, "
                      f"{r.clk_edges} shifted-clock edges")
            else:
                print(f"unknown step {s}; steps: flow sta router-drc gds-drc lvs sim all")
                return 2
    except UgdcError as e:
        print(f"error: {e}")
        return 2
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
