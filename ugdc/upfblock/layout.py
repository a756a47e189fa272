"""The routed second block as data (one OpenROAD run over 6_final.odb), and two checks on
it: the power domains (domains()) and VDDL on every crossing cell (vddl()). A dump that
cannot be read fails: OpenROAD missing or exiting non-zero, a line of ours it does not
parse, a count that disagrees with the lines read, or no closing line is an error."""
import re
from dataclasses import dataclass, field

from .. import paths
from ..block.common import _run, our_lines
from ..errors import UgdcError
from ..fsio import write_text_atomic
from .common import BASE, DESIGN as DESIGN_NAME

# the dump: one line per record, UGDC-<kind> first; the closing line counts each kind
DUMP_TCL = r"""
read_db {odb}
set block [ord::get_db_block]
proc strap {{i}} {{
  set m [$i getMaster]
  set out {{}}
  set mt [$m findMTerm VDDL]
  if {{ $mt eq "NULL" }} {{ return $out }}
  set bb [$i getBBox]
  set W [$m getWidth]; set H [$m getHeight]; set o [$i getOrient]
  foreach mp [$mt getMPins] {{
    foreach g [$mp getGeometry] {{
      if {{ [[$g getTechLayer] getName] ne "met2" }} {{ continue }}
      set x0 [$g xMin]; set x1 [$g xMax]; set y0 [$g yMin]; set y1 [$g yMax]
      if {{ $o in {{MY R180}} }} {{ lassign [list [expr {{$W - $x1}}] [expr {{$W - $x0}}]] x0 x1 }}
      if {{ $o in {{MX R180}} }} {{ lassign [list [expr {{$H - $y1}}] [expr {{$H - $y0}}]] y0 y1 }}
      lappend out [list [expr {{[$bb xMin] + $x0}}] [expr {{[$bb yMin] + $y0}}] \
                        [expr {{[$bb xMin] + $x1}}] [expr {{[$bb yMin] + $y1}}]]
    }}
  }}
  return $out
}}
set vddl [$block findNet VDDL]
if {{ $vddl eq "NULL" }} {{ puts "UGDC-ERROR no net VDDL"; exit }}
foreach k {{region inst strap port via m3}} {{ set n($k) 0 }}
set core [$block getCoreArea]
set h [[[lindex [$block getRows] 0] getSite] getHeight]
puts "UGDC-CORE [$core xMin] [$core yMin] [$core xMax] [$core yMax] $h"
foreach r [$block getRegions] {{
  foreach b [$r getBoundaries] {{
    puts "UGDC-REGION [$r getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]"
    incr n(region)
  }}
}}
foreach i [$block getInsts] {{
  set m [$i getMaster]
  set g [$i getGroup]
  set bb [$i getBBox]
  set sup {{}}
  set sig {{}}
  foreach it [$i getITerms] {{
    set net [$it getNet]
    set nn [expr {{$net eq "NULL" ? "-" : [$net getName]}}]
    if {{ [$it getSigType] in {{POWER GROUND}} }} {{
      lappend sup "[[$it getMTerm] getName]=$nn"
    }} else {{
      lappend sig "[[$it getMTerm] getName]:[expr {{[$it isOutputSignal] ? "O" : "I"}}]=$nn"
    }}
  }}
  puts "UGDC-INST [$i getName] [$m getName] [$m getType] [expr {{$g eq "NULL" ? "-" : [$g getName]}}]\
 [$bb xMin] [$bb yMin] [$bb xMax] [$bb yMax] [join $sup ,] [join $sig ,]"
  incr n(inst)
  foreach s [strap $i] {{ puts "UGDC-STRAP [$i getName] $s"; incr n(strap) }}
}}
foreach bt [$block getBTerms] {{
  set net [$bt getNet]
  puts "UGDC-PORT [$bt getName] [expr {{$net eq "NULL" ? "-" : [$net getName]}}] [$bt getIoType]"
  incr n(port)
}}
foreach sw [$vddl getSWires] {{
  foreach w [$sw getWires] {{
    if {{ [$w isVia] }} {{
      # a via of the kit's tech or one pdngen generated (a block via): both have boxes
      set v [$w getTechVia]
      if {{ $v eq "NULL" }} {{ set v [$w getBlockVia] }}
      if {{ $v eq "NULL" }} {{ puts "UGDC-ERROR a VDDL via of no via definition"; exit }}
      lassign [$w getViaXY] vx vy
      foreach b [$v getBoxes] {{
        puts "UGDC-VIA [$v getName] [[$b getTechLayer] getName] [expr {{$vx + [$b xMin]}}]\
 [expr {{$vy + [$b yMin]}}] [expr {{$vx + [$b xMax]}}] [expr {{$vy + [$b yMax]}}] $vx $vy"
        incr n(via)
      }}
    }} elseif {{ [[$w getTechLayer] getName] eq "met3" }} {{
      puts "UGDC-M3 [$w xMin] [$w yMin] [$w xMax] [$w yMax]"
      incr n(m3)
    }}
  }}
}}
puts "UGDC-VDDL-ROUTED [expr {{[$vddl getWire] ne "NULL"}}]"
puts "UGDC-DONE region=$n(region) inst=$n(inst) strap=$n(strap) port=$n(port) via=$n(via) m3=$n(m3)"
"""


@dataclass
class Inst:
    name: str
    master: str
    mtype: str
    group: str
    box: tuple
    supply: dict
    pins: dict                 # pin -> (direction, net)


@dataclass
class Layout:
    regions: dict
    insts: dict
    straps: dict               # inst -> [rect]
    ports: dict                # port -> net
    vias: list                 # (via name, layer, rect, (x, y))
    m3: list                   # VDDL met3 rects
    vddl_routed: bool
    log: str = ""
    core: tuple = ()           # core area and row height (dbu)
    nets: dict = field(default_factory=dict)   # net -> [(inst, pin, dir)]
    port_io: dict = field(default_factory=dict)  # port -> INPUT/OUTPUT/INOUT


# ---- the flat netlist ---------------------------------------------------------------------

SUPPLY_PORTS = ("VDD", "VSS", "VDDL")
NO_DEVICES = re.compile(r"sky130_fd_sc_hs__(fill|tapvpwrvgnd)_\d+$|ugdc__tap_vddl$")


def _esc(name: str) -> str:
    return "\\" + name + " "


def flat_verilog(lay: "Layout", power: bool = False) -> str:
    """The routed block as one flat Verilog module, from the odb's own connectivity.
    OpenROAD 26Q2's UPF insertion joins flat nets only: the hierarchical netlist the
    flow writes (6_final.v, and write_verilog of 6_final.odb, which stays hierarchical)
    leaves the inserted cells' nets undriven inside upf_lo/upf_hi, so simulation and LVS
    read this one. A net on a port is named by the port (q[3]), every other net n<k>
    (the odb's net names, escaped brackets and all, are not worth carrying). power: with
    the supply pins and ports (VDD, VSS, VDDL), for LVS; the device-less cells (fillers,
    taps) are left out either way."""
    buses = {}
    for p in lay.ports:
        if p in SUPPLY_PORTS and not power:
            continue
        m = re.fullmatch(r"(\w+)\[(\d+)\]", p)
        base, bit = (m.group(1), int(m.group(2))) if m else (p, None)
        buses.setdefault(base, []).append(bit)
    io = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
    decl = []
    for base, bits in sorted(buses.items()):
        d = io[lay.port_io[base if bits == [None] else f"{base}[{bits[0]}]"]]
        rng = "" if bits == [None] else f" [{max(bits)}:{min(bits)}]"
        decl.append(f"  {d}{rng} {base};")
    expr, assigns = {}, []
    for p, n in sorted(lay.ports.items()):
        if n == "-" or (p in SUPPLY_PORTS and not power):
            continue
        if n not in expr:
            expr[n] = p
        elif lay.port_io[p] == "OUTPUT":
            assigns.append(f"  assign {p} = {expr[n]};")
        else:
            raise UgdcError(f"ports {expr[n]} and {p} on one net {n}")
    body, wires = [], []
    for i in sorted(lay.insts.values(), key=lambda i: i.name):
        if NO_DEVICES.match(i.master):
            continue
        conns = [(p, n) for p, (_, n) in i.pins.items()]
        if power:
            conns += list(i.supply.items())
        conns = [(p, n) for p, n in conns if n != "-"]
        for _, n in conns:
            if n not in expr:
                expr[n] = f"n{len(wires)}"
                wires.append(f"  wire {expr[n]};  // {n}")
        body.append(f"  {i.master} {_esc(i.name)}(" +
                    ", ".join(f".{p}({expr[n]})" for p, n in sorted(conns)) + ");")
    return "\n".join([f"module {DESIGN_NAME} ({', '.join(sorted(buses))});"] + decl + wires
                      + assigns + body + ["endmodule", ""])


_INT = r"(-?\d+)"
_RECT = " ".join([_INT] * 4)
# every line of ours the dump prints, by its first word
LINES = {
    "UGDC-CORE": re.compile(rf"UGDC-CORE {_RECT} (\d+)"),
    "UGDC-REGION": re.compile(rf"UGDC-REGION (\S+) {_RECT}"),
    "UGDC-INST": re.compile(rf"UGDC-INST (\S+) (\S+) (\S+) (\S+) {_RECT} (\S*) (\S*)"),
    "UGDC-STRAP": re.compile(rf"UGDC-STRAP (\S+) {_RECT}"),
    "UGDC-PORT": re.compile(r"UGDC-PORT (\S+) (\S+) (INPUT|OUTPUT|INOUT)"),
    "UGDC-VIA": re.compile(rf"UGDC-VIA (\S+) (\S+) {_RECT} {_INT} {_INT}"),
    "UGDC-M3": re.compile(rf"UGDC-M3 {_RECT}"),
    "UGDC-VDDL-ROUTED": re.compile(r"UGDC-VDDL-ROUTED ([01])"),
    "UGDC-DONE": re.compile(r"UGDC-DONE region=(\d+) inst=(\d+) strap=(\d+) port=(\d+) "
                            r"via=(\d+) m3=(\d+)"),
    "UGDC-ERROR": re.compile(r"UGDC-ERROR (.*)"),
}
# the kinds the closing line counts, in its order
COUNTED = ("UGDC-REGION", "UGDC-INST", "UGDC-STRAP", "UGDC-PORT", "UGDC-VIA", "UGDC-M3")
_SUPPLY = re.compile(r"([^=,\s]+)=([^,\s]+)")
_PIN = re.compile(r"([^:=,\s]+):([IO])=([^,\s]+)")


def _items(text: str, rx, fail) -> list:
    """The comma-separated items of an INST field, each whole by rx (empty: none)."""
    out = []
    for x in text.split(",") if text else []:
        m = rx.fullmatch(x)
        if not m:
            fail(f"unparsed pin {x!r}")
        out.append(m.groups())
    return out


def read(out: str, exit_code: int, log="the log") -> Layout:
    """The Layout in the dump's output (our_lines): every line of ours one of LINES,
    whole; CORE, VDDL-ROUTED and DONE once each, DONE's counts those of the lines read;
    exit code 0. Anything else is a one-line error."""
    def fail(why):
        raise UgdcError(f"layout dump: {why} ({log})")
    got = our_lines(out, exit_code, LINES, fail,
                    once=("UGDC-CORE", "UGDC-VDDL-ROUTED", "UGDC-DONE"))
    for kind, printed in zip(COUNTED, map(int, got["UGDC-DONE"][0])):
        if len(got[kind]) != printed:
            fail(f"{len(got[kind])} {kind} lines read, the dump printed {printed}")
    regions = {}
    for n, *r in got["UGDC-REGION"]:
        if n in regions:
            fail(f"region {n} of more than one rectangle")
        regions[n] = tuple(map(int, r))
    insts, nets = {}, {}
    for name, master, mtype, group, *f in got["UGDC-INST"]:
        if name in insts:
            fail(f"instance {name} dumped twice")
        box = tuple(int(v) for v in f[:4])
        sup = dict(_items(f[4], _SUPPLY, fail))
        pins = {}
        for pin, dr, net in _items(f[5], _PIN, fail):
            pins[pin] = (dr, net)
            if net != "-":
                nets.setdefault(net, []).append((name, pin, dr))
        insts[name] = Inst(name, master, mtype, group, box, sup, pins)
    straps = {}
    for name, *r in got["UGDC-STRAP"]:
        if name not in insts:
            fail(f"a strap of {name}, no instance dumped")
        straps.setdefault(name, []).append(tuple(map(int, r)))
    port_io = {p: (n, io) for p, n, io in got["UGDC-PORT"]}
    ports = {p: n for p, (n, io) in port_io.items()}
    vias = [(v, l, tuple(map(int, r[:4])), (int(r[4]), int(r[5])))
            for v, l, *r in got["UGDC-VIA"]]
    m3 = [tuple(map(int, r)) for r in got["UGDC-M3"]]
    (routed,), = got["UGDC-VDDL-ROUTED"]
    core = tuple(map(int, got["UGDC-CORE"][0]))
    return Layout(regions, insts, straps, ports, vias, m3, routed == "1", out, core, nets,
                  {p: io for p, (n, io) in port_io.items()})


def dump(design=BASE) -> Layout:
    """6_final.odb of design as a Layout (DUMP_TCL, read())."""
    openroad = paths.tool("openroad")
    d = design.out_dir() / "checks"
    d.mkdir(parents=True, exist_ok=True)
    script = d / "dump.tcl"
    write_text_atomic(script, DUMP_TCL.format(odb=design.final("6_final.odb")))
    p = _run([openroad, "-no_init", "-exit", str(script)], "layout dump")
    out = p.stdout + p.stderr
    log = d / "dump.log"
    write_text_atomic(log, out)
    return read(out, p.returncode, log)


# ---- the power domains ------------------------------------------------------------------

PHYSICAL_HS = re.compile(r"sky130_fd_sc_hs__(fill|tapvpwrvgnd|decap)\w*$")
# the VDDL-level pin of each shifter kind: its input for low-to-high, output for high-to-low
VDDL_SIDE = ((re.compile(r"ugdc__(ls_lh|lsclk_lh)\w*$"), "A"),
             (re.compile(r"ugdc__(ls_hl|lsclk_hl)\w*$"), "X"))


def _inside(box, area) -> bool:
    return box[0] >= area[0] and box[1] >= area[1] and box[2] <= area[2] and box[3] <= area[3]


def _overlaps(a, b) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def domains(lay: Layout, vddl_ports=("clk_l", "rst_l")) -> list:
    """What is wrong with the domains (empty: right). Every domain's region edge lies on a
    VGND rail (an even row boundary). PD_L's rows hold u_l's cells (its
    group) and hs taps and fillers, nothing else, and every u_l cell lies in them; no
    crossing cell lies in them; VPWR/VPB are VDDL in those rows and VDD elsewhere, every
    VDDL pin on VDDL; and a net with a pin of u_l reaches outside u_l only through the
    VDDL side of a shifter or a VDDL port (no VPWR cell on a VDDL-level net)."""
    errs = []
    if "PD_L" not in lay.regions:
        return ["no region PD_L"]
    area = lay.regions["PD_L"]
    y0, h = lay.core[1], lay.core[4]
    for name, r in sorted(lay.regions.items()):
        for y in (r[1], r[3]):
            # rows alternate R0 (VGND at the bottom) and MX from the core's bottom: an
            # even row boundary is a VGND rail, where two domains' wells part
            if (y - y0) % (2 * h):
                errs.append(f"region {name}: edge y = {y} dbu is not on a VGND rail")
    in_l = {}
    for i in lay.insts.values():
        inside = _inside(i.box, area)
        touching = _overlaps(i.box, area)
        in_l[i.name] = inside
        if i.group == "PD_L" and not inside:
            errs.append(f"{i.name}: u_l's cell outside PD_L's rows")
        if touching and not inside:
            errs.append(f"{i.name}: straddles PD_L's edge")
        if inside and i.group != "PD_L" and not PHYSICAL_HS.match(i.master):
            errs.append(f"{i.name} ({i.master}): in PD_L's rows, not a cell of u_l")
        for pin, net in i.supply.items():
            want = {"VPWR": "VDDL" if inside else "VDD", "VPB": "VDDL" if inside else "VDD",
                    "VGND": "VSS", "VNB": "VSS", "VDDL": "VDDL"}.get(pin)
            if want and net != want:
                errs.append(f"{i.name}/{pin} on {net}, want {want}")
    for net, pins in lay.nets.items():
        if not any(lay.insts[n].group == "PD_L" for n, _, _ in pins):
            continue
        for n, pin, _ in pins:
            i = lay.insts[n]
            if i.group == "PD_L":
                continue
            if any(rx.match(i.master) and pin == p for rx, p in VDDL_SIDE):
                continue
            errs.append(f"net {net} of u_l reaches {n}/{pin} ({i.master}), not a shifter's VDDL side")
    for port in vddl_ports:
        net = lay.ports.get(port)
        for n, pin, _ in lay.nets.get(net, []):
            if lay.insts[n].group != "PD_L":
                errs.append(f"VDDL input {port} reaches {n}/{pin} outside u_l")
    return errs


# ---- VDDL on every crossing cell --------------------------------------------------------

CROSSING = re.compile(r"ugdc__(ls_|lsclk_|iso)\w+$")


@dataclass
class VddlVias:
    cells: dict                # crossing instance -> joined to a met3 stripe by a via2
    routed: bool

    @property
    def off(self) -> list:
        return sorted(i for i, ok in self.cells.items() if not ok)

    @property
    def ok(self) -> bool:
        return bool(self.cells) and not self.off and not self.routed


def vddl(lay: Layout) -> VddlVias:
    """Each crossing cell: a VDDL via2 whose met2 lies on the cell's met2 VDDL strap and
    whose met3 lies on a VDDL met3 stripe (the connection the rest of the grid carries
    up to met5 is pdngen's; LVS sees it whole). VDDL has no router-drawn wire."""
    by_xy = {}
    for name, layer, rect, xy in lay.vias:
        by_xy.setdefault((name, xy), {})[layer] = rect
    cells = {}
    for i in lay.insts.values():
        if not CROSSING.match(i.master):
            continue
        ok = False
        for v in by_xy.values():
            m2, m3 = v.get("met2"), v.get("met3")
            if not m2 or not m3 or "via2" not in v:
                continue
            on_strap = any(_inside(m2, s) for s in lay.straps.get(i.name, []))
            on_stripe = any(_inside(m3, s) for s in lay.m3)
            ok = ok or (on_strap and on_stripe)
        cells[i.name] = ok
    return VddlVias(cells, lay.vddl_routed)


def usage(lay: Layout) -> dict:
    out = {}
    for i in lay.insts.values():
        if i.master.startswith("ugdc__"):
            out[i.master] = out.get(i.master, 0) + 1
    return out
