"""UPF with OpenROAD 26Q2 (issue 15): isolation inserted from a UPF on a small two-domain
design (tests/cases/upf/two_domain.v) for each of the four strategies (clamp 0/1, enable
active high/low), and the checks that every crossing got one ugdc isolation cell of the
right polarity, that nothing else was added (OpenROAD patches a missing polarity with an
hs inverter on the cell's output) and that no clock-isolation cell sits on a data net;
and the synthesis check: Yosys/abc, with the hs AND/OR cells dont_use, must not map
plain logic onto our cells (they are dont_use in our Liberty).

OpenROAD 26Q2 picks, for a strategy, the smallest cell of use_interface_cell's
-lib_cells whose function fits (the first listed on a tie); it ignores dont_use and
is_clock_isolation_cell (tests/test_upf.py shows isoclk_2 chosen over isoandb_2, of equal
area). So the recipe's list for data strategies holds the data cells only (DATA_ISO);
isoclk_2 belongs in no data strategy. Everything is written under build/upf/.
"""
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import cell_name, paths
from .errors import UgdcError

CASES = paths.REPO / "tests" / "cases" / "upf"
TWO_DOMAIN = CASES / "two_domain.v"
PLAIN_LOGIC = CASES / "plain_logic.v"
LIB = paths.REPO / "lib" / "ugdc__tt_025C_1v80_lv1v20.lib"   # the quoted tt point
HS_LIB = "platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib"
HS_TLEF = "platforms/sky130hs/lef/sky130_fd_sc_hs.tlef"
HS_LEF = "platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef"
# the recipe: the data isolation cells (OpenROAD takes the smallest that fits: the x1)
DATA_ISO = ("ugdc__isoand_1", "ugdc__isoandb_1", "ugdc__isoor_1", "ugdc__isoorb_1")
STRATEGIES = ((0, "high"), (0, "low"), (1, "high"), (1, "low"))
# hs cells made dont_use for the synthesis check: every AND/OR (and the 2-input gates
# with an inverted input, a21*/o21*) whose job an isolation cell could do
HS_ANDOR = re.compile(r"sky130_fd_sc_hs__(and|or|nand2b|nor2b|a21|o21)[0-9a-z]*_\d+$")


def out_dir() -> Path:
    d = paths.BUILD / "upf"
    d.mkdir(parents=True, exist_ok=True)
    return d


def _run(cmd, what, **kw):
    # no time limit (a hang is CI's to catch); `what` names the step in the caller's errors
    return subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL, **kw)


def lib_cells(lib: Path = LIB) -> list:
    found = re.findall(r'^  cell \("ugdc__(\w+)"\)', lib.read_text(), re.M)
    if not found:
        raise UgdcError(f"{lib}: no ugdc cells")
    return found


def iso_upf(clamp: int, sense: str, cells) -> str:
    """The UPF of the two-domain case: OpenROAD 26Q2's subset only (no supply commands,
    no set_scope or upf_version: read_upf rejects them)."""
    if clamp not in (0, 1) or sense not in ("high", "low"):
        raise UgdcError(f"isolation strategy clamp {clamp!r} sense {sense!r}: want 0/1, high/low")
    return ("create_power_domain PD_TOP -elements {.}\n"
            "create_power_domain PD_L -elements {u_l}\n"
            f"set_isolation iso_l -domain PD_L -applies_to outputs -clamp_value {clamp} "
            f"-isolation_signal iso -isolation_sense {sense} -location parent\n"
            f"use_interface_cell iso_cells -domain PD_L -strategy iso_l "
            f"-lib_cells {{{' '.join(cells)}}}\n"
            "set_domain_area PD_L -area {10 10 40 30}\n")


def read_design_tcl(verilog: Path, top: str, lib: Path = LIB) -> str:
    """Tech and cell LEFs (hs, ours), both Liberties, the netlist linked hierarchically."""
    lefs = [paths.CELLS / c / f"{cell_name(c)}.lef" for c in lib_cells(lib)]
    missing = [str(p) for p in lefs if not p.is_file()]
    if missing:
        raise UgdcError(f"no LEF for {missing[0]}")
    lines = [f"read_lef {paths.kit_file(HS_TLEF)}", f"read_lef {paths.kit_file(HS_LEF)}"]
    lines += [f"read_lef {p}" for p in lefs]
    lines += [f"read_liberty {paths.kit_file(HS_LIB)}", f"read_liberty {lib}",
              f"read_verilog {verilog}", f"link_design -hier {top}"]
    return "\n".join(lines) + "\n"


DUMP_TCL = r"""
foreach i [[ord::get_db_block] getInsts] {
  set pins {}
  foreach it [$i getITerms] {
    if { [$it getSigType] ne "SIGNAL" } { continue }
    set n [$it getNet]
    set d [expr {[$it isOutputSignal] ? "O" : "I"}]
    lappend pins "[[$it getMTerm] getName]:$d=[expr {$n eq "NULL" ? "-" : [$n getName]}]"
  }
  puts "UGDC-INST [$i getName] [[$i getMaster] getName] [join $pins ,]"
}
"""


@dataclass
class Insertion:
    clamp: int
    sense: str
    cells: tuple
    before: dict = field(default_factory=dict)   # instance -> (master, {pin: net}, outputs)
    after: dict = field(default_factory=dict)
    log: str = ""

    @property
    def added(self) -> dict:
        return {i: v for i, v in self.after.items() if i not in self.before}


PIN = re.compile(r"([^:=,\s]+):([IO])=([^=,\s]+)")


def _dump(out: str) -> dict:
    """DUMP_TCL's lines as {instance: (master, {pin: net}, output pins)}; a line cut
    short or of another shape is an error, never an instance without its pins."""
    insts = {}
    for line in re.findall(r"^UGDC-INST\b.*$", out, re.M):
        m = re.fullmatch(r"UGDC-INST (\S+) (\S+) ?(.*)", line)
        pins = m.group(3).split(",") if m and m.group(3) else []
        pd = [PIN.fullmatch(p) for p in pins]
        if not m or None in pd:
            raise UgdcError(f"openroad UPF: unread line {line!r}")
        insts[m.group(1)] = (m.group(2), {x.group(1): x.group(3) for x in pd},
                             {x.group(1) for x in pd if x.group(2) == "O"})
    return insts


def insert(clamp: int, sense: str, cells=DATA_ISO, lib: Path = LIB) -> Insertion:
    """OpenROAD: read the two-domain case and the UPF, dump the instances, run
    initialize_floorplan (where the insertion happens), dump them again."""
    d = out_dir() / f"iso_{clamp}_{sense}"
    d.mkdir(parents=True, exist_ok=True)
    (d / "iso.upf").write_text(iso_upf(clamp, sense, cells))
    script = d / "insert.tcl"
    script.write_text(read_design_tcl(TWO_DOMAIN, "top", lib)
                      + f"read_upf -file {d / 'iso.upf'}\n"
                      + "puts UGDC-BEFORE\n" + DUMP_TCL
                      + "initialize_floorplan -die_area {0 0 60 50} -core_area {5 5 55 45} "
                        "-site unit\n"
                      + "puts UGDC-AFTER\n" + DUMP_TCL
                      + f"write_verilog {d / 'inserted.v'}\n")
    p = _run([paths.tool("openroad"), "-no_init", "-exit", str(script)], "openroad UPF")
    out = p.stdout + p.stderr
    (d / "insert.log").write_text(out)
    if p.returncode != 0 or "UGDC-BEFORE" not in out or "UGDC-AFTER" not in out \
            or "[ERROR" in out:
        err = [l for l in out.splitlines() if "ERROR" in l] or out.strip().splitlines()[-1:]
        raise UgdcError(f"openroad UPF insertion (clamp {clamp}, {sense}): {err[0]}")
    before, after = out.split("UGDC-AFTER", 1)
    return Insertion(clamp, sense, tuple(cells), _dump(before.split("UGDC-BEFORE", 1)[1]),
                     _dump(after), out)


def _iso_spec(master: str):
    """The spec of a ugdc cell that isolates: an isolation cell, or an enabled shifter
    (marked is_isolation_cell too, so OpenROAD may insert one for a strategy that lists
    it); None for anything else."""
    from .spec import isolates, spec
    if not master.startswith("ugdc__"):
        return None
    s = spec(master[len("ugdc__"):])
    return s if isolates(s) else None


def check_insertion(ins: Insertion, crossings=("ql[0]", "ql[1]"), enable="iso") -> list:
    """What is wrong with an insertion (empty: right): every crossing net (driven in
    PD_L, read in the top domain) reaches its top-domain sink through exactly one ugdc
    isolation cell whose enable is the isolation signal at the strategy's active level
    and whose clamp is the strategy's; no other instance added (an hs inverter patching
    a polarity); no clock-isolation cell on a data net."""
    from .spec import isolation_enable_value
    errs = []
    want_enable = 1 if ins.sense == "high" else 0
    for name, (master, pins, _) in sorted(ins.added.items()):
        s = _iso_spec(master)
        if s is None:
            errs.append(f"{name}: added {master}, not a ugdc isolation cell")
            continue
        if s.clock_pins:
            errs.append(f"{name}: clock-isolation cell {master} on a data net")
        if s.clamp != ins.clamp:
            errs.append(f"{name}: {master} clamps to {s.clamp}, the strategy to {ins.clamp}")
        if isolation_enable_value(s) != want_enable:
            errs.append(f"{name}: {master} isolates at {s.enable_pin}={isolation_enable_value(s)}, "
                        f"the strategy at {want_enable}")
        if pins.get(s.enable_pin) != enable:
            errs.append(f"{name}: enable {s.enable_pin} on {pins.get(s.enable_pin)}, not {enable}")
    # each crossing: its original driver -> one added isolation cell -> its original sink
    for net in crossings:
        drv = [(i, p) for i, (m, pins, outs) in ins.before.items() for p, n in pins.items()
               if n == net and p in outs and i.startswith("u_l/")]
        snk = [(i, p) for i, (m, pins, outs) in ins.before.items() for p, n in pins.items()
               if n == net and p not in outs and not i.startswith("u_l/")]
        if len(drv) != 1 or not snk:
            raise UgdcError(f"crossing {net}: no single driver in u_l and sink outside it")
        (di, dp), = drv
        dnet = ins.after[di][1].get(dp)
        for si, sp in snk:
            snet = ins.after[si][1].get(sp)
            isos = [i for i, (m, pins, _) in ins.added.items() if _iso_spec(m)
                    and pins.get(_iso_spec(m).outputs[0]) == snet
                    and any(pins.get(x) == dnet for x in _iso_spec(m).inputs
                            if x != _iso_spec(m).enable_pin)]
            if snet == dnet:
                errs.append(f"crossing {net}: {si}/{sp} still on the driver's net (no isolation)")
            elif len(isos) != 1:
                errs.append(f"crossing {net}: {si}/{sp} reached through {len(isos)} isolation "
                            "cells from the driver (want 1, nothing between)")
    return errs


# ---- synthesis --------------------------------------------------------------------------

def strip_dont_use(lib: Path, out: Path) -> Path:
    """A copy of our Liberty without its dont_use lines (the negative control)."""
    text = lib.read_text()
    n = text.count("dont_use : true;")
    if n == 0:
        raise UgdcError(f"{lib.name}: no dont_use to strip")
    out.write_text(text.replace("    dont_use : true;\n", ""))
    return out


def synth_cells(lib: Path = LIB, tag: str = "synth") -> dict:
    """Yosys (synth, abc) of tests/cases/upf/plain_logic.v onto the hs Liberty and ours,
    with every hs AND/OR (HS_ANDOR) dont_use: {cell: count} of the mapped netlist."""
    hs = paths.kit_file(HS_LIB)
    du = sorted(set(n for n in re.findall(r'^\s*cell \("([^"]+)"\)', hs.read_text(), re.M)
                    if HS_ANDOR.match(n)))
    if not du:
        raise UgdcError("no hs AND/OR cells found to dont_use")
    d = out_dir()
    script = d / f"{tag}.ys"
    script.write_text(f"read_verilog {PLAIN_LOGIC}\nsynth -top logic -flatten\n"
                      f"abc -liberty {hs} -liberty {lib} "
                      + " ".join(f"-dont_use {c}" for c in du) + "\n"
                      f"tee -o {d / (tag + '.stat')} stat\n")
    p = _run([paths.tool("yosys"), "-q", "-s", str(script)], "yosys")
    (d / f"{tag}.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise UgdcError(f"yosys: {(p.stdout + p.stderr).strip().splitlines()[-1:]}")
    return stat_cells(d / f"{tag}.stat")


def stat_cells(stat: Path) -> dict:
    """{cell: count} of Yosys's stat report, whose cells must add up to its "N cells"
    line (a report cut short, or a line of cells this does not read, is an error)."""
    text = stat.read_text() if stat.is_file() else ""
    total = re.findall(r"^\s+(\d+) cells$", text, re.M)
    got = {c: int(n) for n, c in re.findall(r"^\s+(\d+)\s+(?:\S+\s+)?((?:ugdc|sky130)\w+)\s*$",
                                          text, re.M)}
    if len(total) != 1 or int(total[0]) == 0 or sum(got.values()) != int(total[0]):
        raise UgdcError(f"yosys stat {stat}: {sum(got.values())} cells read, its total line "
                        f"says {total or 'nothing'}")
    return got


# ---- which UPF commands read_upf takes ----------------------------------------------------

# one line each, after the two create_power_domain lines of the two-domain case
UPF_PROBES = {
    "create_power_domain": "create_power_domain PD_X -elements {u_l/r0}",
    "set_domain_voltage": "set_domain_voltage -domain PD_L -voltage 1.2",
    "set_domain_area": "set_domain_area PD_L -area {10 10 40 30}",
    "set_isolation": "set_isolation iso_l -domain PD_L -applies_to outputs -clamp_value 0 "
                     "-isolation_signal iso -isolation_sense high -location parent",
    "set_level_shifter": "set_level_shifter ls_l -domain PD_L -applies_to outputs "
                         "-rule low_to_high -location self",
    "use_interface_cell": "set_isolation iso_l -domain PD_L -clamp_value 0 "
                          "-isolation_signal iso -isolation_sense high\n"
                          "use_interface_cell iso_c -domain PD_L -strategy iso_l "
                          "-lib_cells {ugdc__isoand_1}",
    "set_level_shifter_cell": "set_level_shifter ls_l -domain PD_L -applies_to outputs\n"
                              "set_level_shifter_cell -level_shifter ls_l -cell_name "
                              "ugdc__ls_lh_1 -input_port A -output_port X",
    "create_logic_port": "create_logic_port iso2",
    "create_power_switch": "create_power_switch sw -domain PD_L",
    "upf_version": "upf_version 2.1",
    "set_scope": "set_scope .",
    "set_design_top": "set_design_top top",
    "load_upf": "load_upf other.upf",
    "create_supply_port": "create_supply_port VDDL",
    "create_supply_net": "create_supply_net VDDL",
    "create_supply_set": "create_supply_set SS_L",
    "connect_supply_net": "connect_supply_net VDDL -ports VDDL",
    "set_domain_supply_net": "set_domain_supply_net PD_L -primary_power_net VDDL "
                             "-primary_ground_net VGND",
    "add_power_state": "add_power_state PD_L -state ON {-supply_expr {1}}",
    "set_isolation_control": "set_isolation_control iso_l -domain PD_L "
                             "-isolation_signal iso -isolation_sense high",
    "map_isolation_cell": "map_isolation_cell iso_l -domain PD_L -lib_cells ugdc__isoand_1",
    "map_level_shifter_cell": "map_level_shifter_cell ls_l -domain PD_L "
                              "-lib_cells ugdc__ls_lh_1",
    "set_retention": "set_retention ret -domain PD_L",
    "set_port_attributes": "set_port_attributes -ports q -clamp_value 0",
    "create_logic_net": "create_logic_net n2",
    "connect_logic_net": "connect_logic_net n2 -ports iso2",
}


def upf_commands(probes: dict = None) -> dict:
    """{command: read_upf knows it}: one OpenROAD run reading the two-domain case and one
    small UPF per command (the two domains, then that command's line), each read_upf
    caught on its own; rejected means read_upf stopped with "invalid command name" for
    that command (the whole file is then refused)."""
    probes = probes or UPF_PROBES
    d = out_dir() / "commands"
    d.mkdir(parents=True, exist_ok=True)
    lines = [read_design_tcl(TWO_DOMAIN, "top")]
    for k, (cmd, line) in enumerate(probes.items()):
        f = d / f"{k:02d}_{cmd}.upf"
        f.write_text("create_power_domain PD_TOP -elements {.}\n"
                     "create_power_domain PD_L -elements {u_l}\n" + line + "\n")
        lines.append(f"if {{[catch {{read_upf -file {f}}} msg] && [string match "
                     f"{{*invalid command name*{cmd}*}} $msg]}} "
                     f"{{puts \"UGDC-UPF {cmd} rejected\"}} else {{puts \"UGDC-UPF {cmd} accepted\"}}")
    script = d / "commands.tcl"
    script.write_text("\n".join(lines) + "\n")
    p = _run([paths.tool("openroad"), "-no_init", "-exit", str(script)], "openroad read_upf")
    out = p.stdout + p.stderr
    (d / "commands.log").write_text(out)
    return probe_verdicts(out, probes)


def probe_verdicts(out: str, probes) -> dict:
    """{command: accepted} from the probe run's UGDC-UPF lines: one verdict for each
    probe, none for another command (a run cut short is an error, never a rejection)."""
    lines = re.findall(r"^UGDC-UPF (\S+) (accepted|rejected)$", out, re.M)
    got = dict(lines)
    if sorted(got) != sorted(probes) or len(lines) != len(probes):
        raise UgdcError(f"read_upf probes: {len(lines)} verdicts for {len(probes)} probes; "
                        f"none for {sorted(set(probes) - set(got))[:3]}")
    return {c: v == "accepted" for c, v in got.items()}
