"""The independent bench: ngspice decks of its own for every Liberty entry type of a cell
at one characterization point, measured in Python (tests/indep/measure.py); compared
with a Liberty text in tests/indep/check.py, through a reader of its own
(tests/indep/libtables.py).

Nothing here comes from ugdc.char's stimulus or measurement code: only the conditions
(ugdc.char.conditions: the points, the index, the thresholds, the `settle` and
`history` definitions), the model library (ugdc.char.models.trimmed_lib, cut to the
deck's bins by tests/indep/binlib.py), the netlists and the cells' specs.

Definitions (char/corners.yaml `settle`, `history`; README "Settled starts"):
  * every edge starts from the DC operating point of its pre-edge input state (the
    transient's own initial point) and moves one input once, a linear ramp from T0_NS;
  * its reference is the DC operating point (`op`) of its post-edge input state, from
    a held copy of the cell in that state in the same deck: every state node (a net
    inside the cell that drives a gate, not a port: state_nodes()), every output, each
    supply current and the moving input's current;
  * the edge is settled at the first probe time (settle.probes_ns after the ramp's
    start) where every state node and output is within node_frac x VPWR of its DC
    value and every supply current and the moving input's current within
    max(current_rel x |DC|, current_abs) of its DC value; not settled at the last probe
    is an error naming cell, point and edge;
  * a rail's internal energy is -(Q(W) - I_dc W) V_rail, Q the integral of ngspice's
    i(Vrail) from the ramp's start to the window's end W, I_dc the post-edge DC
    current; on a rising output less C_L V^2 on the output's rail; a pin's capacitance
    |Q_in(W) - I_in_dc W| / its swing;
  * the recent history, per arc and point: from the DC point of the state after the
    output rises, a settled fall of the output, then its rise h1 and its fall h2, each
    ramp starting recent_ns after the previous edge's output reached 10 % (90 %) of
    its rail (its input's 50 % point plus that edge's settled t90 at the same point)
    and after the previous ramp ended; h1 and h2 are the recent edges.

Long windows (up to 0.1 s at ss -40 C) and fast ramps: ngspice sets its smallest time
step to 1e-11 and the closest breakpoints it keeps apart to 5e-5 times the largest step,
so one transient long enough for the window cannot hold a 16.7 ps ramp. So each edge
runs in the main deck, with its own ramp, to 2 x JOIN_NS (a largest step of JOIN_NS /
50), and the main deck writes the voltage of every node of every copy at JOIN_NS. An
edge not settled by JOIN_NS goes on in the long deck: one copy per edge (input, edge,
other inputs; its post-edge inputs as DC sources) started from the state at JOIN_NS of
its case at the largest slew and smallest load (`.ic` on every node of the copy, so
the point ngspice starts from is the main run's state, its devices' internal nodes
solved to it), to the last probe, with a largest step of LONG_MAX_STEP_NS; its charges
are added to each case's main-run charges up to JOIN_NS, its probes after JOIN_NS read
from it, its currents taken against a held reference copy (see _long). Checked on the
overlap, for every case it stands for: from JOIN_NS to 2 x JOIN_NS the long run and the
case's own main run must agree on each source's charge (within OVERLAP_REL of the
case's largest rail charge) and, at its end, on every node (within JOIN_NODE x VPWR);
else an error. Measured on ls_lh_en_1 at ss (SLEEP rising): the restart run with a
largest step of 200 ns matches the main run's charge over the overlap within 0.1 %;
with 20 us, the VPWR and VDDL tail charges to 10 ms are within 0.3 % of the 200 ns run;
with 2 ms (ngspice's default, 1/50 of the run) the VDDL tail is 25 % off (too few
points): hence the explicit largest step. At tt the same edge's VDDL energy is
-1.20e-4 pJ with 20 us and 2 us, -2.66e-4 pJ with 2 ms. tests/test_indep.py::
test_long_window runs cells with long windows with a ten times smaller largest step.

Decks per (cell, point), each holding one copy of the DUT per case, every copy with its
own supplies and input sources, so each current is one case's alone:
  main    held copies (one per input state: `op` for the DC references and leakage),
          every arc edge at each index point, each input's own quiet edges (input-pin
          power) at the pin slews and the smallest load; transient to 2 x JOIN_NS;
  long    the edges not settled by JOIN_NS, continued (see above) to the last probe
          but one, or if need be the last;
  recent<n>  one per index point: the recent history of every arc there (and, with
          the largest slew's point, the first max-capacitance probes: settled starts);
  maxcap  the second max-capacitance probes, 3 % either side of the first estimate.
measure_all(jobs) runs them in a pool."""
import itertools
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np

from ugdc import paths
from ugdc.char import conditions
from ugdc.extract import pex_netlist
from ugdc.netlist import subckt_pins
from ugdc.spec import spec

from . import binlib, libtables, measure as M

WORK = paths.REPO / "build" / "indep"
# the project's ngspice start-up file (the kit's recommended settings, one thread),
# written into each job's folder
SPICEINIT = (paths.REPO / "char" / "spiceinit").read_text()
# Time-step control: ngspice's truncation-error control (gear, tight reltol, KLU) with
# a largest step of 1/50 of the transient. Checked against ten times tighter truncation
# error and smaller largest steps (tests/test_indep.py::test_time_step).
OPTIONS = "method=gear reltol=1e-5 trtol=1 klu"
T0_NS = 0.1                    # every input ramp starts here (after the initial point)
JOIN_NS = 1000.0               # where the long run takes over (a probe time)
LONG_MAX_STEP_NS = 20_000.0    # the long run's largest step (see above)
# the long run's truncation-error control ten times tighter than the main run's (whose
# steps its largest step holds to 20 ns): a latch node that regenerates slowly after
# the join (ls_lh_en_1 at ss, VDDL 1.0 V, SLEEP falling: OUT from 1.27 V to 1.56 V in
# the first microsecond) lags by 6 mV with trtol=1, by 0.5 mV with 0.1, not at all with
# a 20 ns largest step, for 6 % more time points
LONG_OPTIONS = "method=gear reltol=1e-5 trtol=0.1 klu"
# the main and the long run on their overlap (JOIN_NS to 2 x JOIN_NS): charges within
# OVERLAP_REL of the edge's largest rail charge, nodes within JOIN_NODE x VPWR
OVERLAP_REL = 0.002
JOIN_NODE = 0.001
HS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/sky130hs"
HS_LIB = HS / "lib/sky130_fd_sc_hs__tt_025C_1v80.lib"
HS_GDS = HS / "gds/sky130_fd_sc_hs.gds"
RAILS = ("VPWR", "VDDL")
PORT_NODE = {"VPWR": "vpwr", "VPB": "vpwr", "VDDL": "vddl", "VGND": "vgnd", "VNB": "vgnd"}
FLIP = {"rise": "fall", "fall": "rise"}


def settle() -> dict:
    return conditions.table()["settle"]


def history() -> dict:
    return conditions.table()["history"]


# ---- points ------------------------------------------------------------------------------

def corner(point: str):
    """A characterization point by name, or 'name@V': that point's PVT at VDDL V (the
    datasheets' VDDL plot points, most of which are no Liberty file)."""
    if "@" in point:
        base, v = point.split("@")
        return replace(conditions.corner(base), name=point, vddl=float(v), lib=None)
    return conditions.corner(point)


def quoted_index() -> tuple:
    """(slew, load) indices of the quoted figures: the table's entries at
    reports/figures.json's quote (slew index 1, load index 2)."""
    return (1, 2)


def default_points(point: str) -> list:
    """(slew, load, (i, j)): the table's two corners and its middle (the history's
    probe points), and at a quoted point also the figures' quote."""
    s, l = conditions.table()["slews"], conditions.table()["loads"]
    ij = [tuple(x) for x in history()["probe_points"]]
    if corner(point).quoted:
        ij.append(quoted_index())
    return [(s[i], l[j], (i, j)) for i, j in ij]


def pin_slews() -> list:
    """The slews of the input-pin power checks: the index's first, middle and last."""
    s = conditions.table()["slews"]
    return [s[0], s[len(s) // 2], s[-1]]


# ---- the device under test -------------------------------------------------------------

@dataclass(frozen=True)
class Dut:
    name: str              # our cell name, or hs_<name> for a kit hs cell
    libname: str           # its name in a Liberty file
    subckt: str
    netlist: Path
    ports: tuple
    inputs: tuple
    outputs: tuple
    function: dict         # output -> Liberty expression
    domain: dict           # signal pin -> VPWR | VDDL
    nodes: tuple           # state nodes (state_nodes())
    inner: tuple           # the nets inside the subckt that hold charge (inner_nodes())


def _logical(path: Path) -> list:
    """The netlist's lines with '+' continuations joined, comments left out."""
    out = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            out.append(line)
    return out


def state_nodes(path: Path, subckt: str) -> tuple:
    """The nets of the subckt that drive a transistor gate and are not its ports nor a
    port's resistor subnode ('VDDL.t0'): the nodes that hold its state. Unnamed nets
    ('a_1_2#') are left out (a labelled cell names its state nets). A transistor line:
    X or M, drain gate source body, then a sky130_fd_pr device."""
    ports, gates, inside = set(), set(), False
    for line in _logical(path):
        f = line.split()
        head = f[0].lower()
        if head == ".subckt":
            inside = f[1] == subckt
            ports = {x for x in f[2:] if "=" not in x} if inside else ports
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xm" and len(f) > 5 and \
                f[5].startswith("sky130_fd_pr__") and "fet" in f[5]:
            gates.add(f[2])
    return tuple(sorted(g for g in gates if g not in ports and
                        g.split(".")[0] not in ports and "#" not in g))


def inner_nodes(path: Path, subckt: str) -> tuple:
    """Every net of the subckt that is neither a port nor a port's resistor subnode
    ('VDDL.t0'), unnamed ones ('a_1_2#') included: what the long run's `.ic` sets (with
    the outputs). A port's subnodes follow from its source through the extracted
    resistors, so the starting point ngspice solves with these held is the state. Its
    elements: transistors (X, M: the nodes before the device name), R and C (two
    nodes)."""
    ports, nets, inside = set(), set(), False
    for line in _logical(path):
        f = line.split()
        head = f[0].lower()
        if head == ".subckt":
            inside = f[1] == subckt
            ports = {x for x in f[2:] if "=" not in x} if inside else ports
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xm":
            k = next(i for i, x in enumerate(f) if "=" in x or x.startswith("sky130_fd_pr__"))
            nets.update(f[1:k])
        elif inside and head[0] in "rc":
            nets.update(f[1:3])
        elif inside:
            raise ValueError(f"{path}: cannot read the nodes of '{line[:40]}'")
    return tuple(sorted(n for n in nets if n not in ports and n.split(".")[0] not in ports
                        and n != "0"))


@lru_cache(maxsize=None)
def hs_netlist(sub: str) -> Path:
    """A kit hs cell extracted by Magic from the hs GDS with its wiring capacitance
    (tests/indep/hs_extract.tcl), once per session into build/indep/hs/. Not ugdc's own
    hs netlists (ugdc.kitextract): those are `ext2spice lvs` without any parasitic
    capacitance."""
    out = WORK / "hs"
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{sub}.spice").unlink(missing_ok=True)
    env = dict(os.environ, GDS=str(HS_GDS), CELLS=sub, OUT=str(out))
    rc = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / \
        "libs.tech/magic/sky130A.magicrc"
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc),
                        str(Path(__file__).with_name("hs_extract.tcl"))], cwd=out, env=env,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if not (out / f"{sub}.spice").is_file():
        raise RuntimeError(f"magic wrote no netlist of {sub}: {(p.stdout + p.stderr)[-300:]}")
    return out / f"{sub}.spice"


def dut(name: str) -> Dut:
    if name.startswith("hs_"):
        sub = "sky130_fd_sc_hs__" + name[3:]
        net = hs_netlist(sub)
        cv = libtables.CellView(hs_text(), sub)
        ins = tuple(p for p, a in cv.pins.items() if a.get("direction") == "input")
        outs = tuple(p for p, a in cv.pins.items() if a.get("direction") == "output")
        return Dut(name, sub, sub, net, tuple(subckt_pins(net, sub)), ins, outs,
                   {o: cv.pins[o]["function"] for o in outs}, {p: "VPWR" for p in ins + outs},
                   state_nodes(net, sub), inner_nodes(net, sub))
    s, net = spec(name), Path(pex_netlist(name))
    sub = "ugdc__" + name
    return Dut(name, sub, sub, net, tuple(subckt_pins(net, sub)), tuple(s.inputs),
               tuple(s.outputs), dict(s.function), dict(s.domain), state_nodes(net, sub),
               inner_nodes(net, sub))


def evaluate(expr: str, state: dict) -> int:
    """A Liberty function (! & * | + and parentheses) at a state of the inputs."""
    toks = re.findall(r"[A-Za-z_]\w*|[!&*|+()]|\S", expr)
    py = []
    for t in toks:
        if t in state:
            py.append(f"s[{t!r}]")
        elif t in "!&*|+()":
            py.append({"!": " not ", "&": " and ", "*": " and ", "|": " or ", "+": " or "}
                      .get(t, t))
        else:
            raise ValueError(f"function '{expr}': cannot read '{t}'")
    return int(bool(eval("".join(py), {}, {"s": state})))


@dataclass(frozen=True)
class Arc:
    out: str
    pin: str
    sense: str             # positive_unate | negative_unate
    side: tuple            # ((other input, held value), ...): the sensitizing state


def arcs(d: Dut) -> list:
    """Every (output, input) pair whose output follows the input for some value of the
    other inputs; held at the first such value (others 0 before 1)."""
    out = []
    for o in d.outputs:
        for p in d.inputs:
            others = [q for q in d.inputs if q != p]
            for vals in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, vals))
                lo, hi = (evaluate(d.function[o], {**side, p: v}) for v in (0, 1))
                if lo != hi:
                    out.append(Arc(o, p, "positive_unate" if hi else "negative_unate",
                                   tuple(side.items())))
                    break
    return out


def quiet_states(d: Dut) -> list:
    """(input, side state) where no output depends on the input: its own edges there
    are the input-pin internal power."""
    out = []
    for p in d.inputs:
        others = [q for q in d.inputs if q != p]
        for vals in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, vals))
            if all(evaluate(d.function[o], {**side, p: 0}) ==
                   evaluate(d.function[o], {**side, p: 1}) for o in d.outputs):
                out.append((p, tuple(side.items())))
    return out


def state_key(state: dict) -> tuple:
    return tuple(sorted(state.items()))


# ---- cases -------------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    kind: str              # held | arc | pin | recent | maxcap | long (an arc or pin
                           # edge's continuation: its post-edge inputs held, from .ic) |
                           # ref (a held copy in a transient: the long run's reference)
    pin: str = None        # the moving input
    in_edge: str = None    # its (first) edge
    side: tuple = ()       # the other inputs' values
    slew: float = 0.0      # ns, 20-80
    load: float = 0.0      # pF on every output
    index: tuple = None    # (i, j) of the table, or a label
    arc: Arc = None        # arc, recent, maxcap, long of an arc
    state: tuple = ()      # held: the input state
    later: tuple = ()      # recent: start times (ns) of the second and third ramps
    of: object = None      # long: the Case it continues

    @property
    def ramp_ns(self):
        return self.slew / 0.6

    @property
    def out_edge(self):
        pos = self.arc.sense == "positive_unate"
        return self.in_edge if pos else FLIP[self.in_edge]

    def states(self):
        """(pre-edge, post-edge) input states (of the first edge)."""
        if self.kind in ("held", "ref"):
            return dict(self.state), dict(self.state)
        if self.kind == "long":
            post = self.of.states()[1]
            return post, post
        a = 0 if self.in_edge == "rise" else 1
        side = dict(self.side)
        return {**side, self.pin: a}, {**side, self.pin: 1 - a}


def arc_case(a: Arc, edge, slew, load, index, kind="arc") -> Case:
    return Case(kind, a.pin, edge, a.side, slew, load, index, a)


def volts(c) -> dict:
    return {"VPWR": c.vpwr, "VDDL": c.vddl}


def _pwl(v0, v1, cs: Case) -> str:
    """The moving input: v0 until T0, a linear ramp to v1 over ramp_ns (the 20-80 slew
    is 60 % of the full ramp); each later start, a ramp back the other way."""
    r = cs.ramp_ns
    pts, a, b = [(0, v0), (T0_NS, v0), (T0_NS + r, v1)], v0, v1
    for s in cs.later:
        a, b = b, a
        pts += [(s, a), (s + r, b)]
    return "PWL(" + " ".join(f"{t:.9g}n {v:.6g}" for t, v in pts) + ")"


def _vec_node(k, node):
    return f"v(x{k}.{node.lower()})"


def vectors(d: Dut, k: int, cs: Case) -> list:
    """What a copy's transient writes, and a held copy's operating point."""
    if cs.kind == "ref":
        return [f"i(vvpwr_{k})", f"i(vvddl_{k})"] + [f"i(v{p}_{k})" for p in d.inputs]
    if cs.kind == "held":
        return ([f"i(vvpwr_{k})", f"i(vvddl_{k})"] + [f"i(v{p}_{k})" for p in d.inputs]
                + [f"v({o}_{k})" for o in d.outputs] + [_vec_node(k, n) for n in d.nodes])
    if cs.kind in ("recent", "maxcap"):
        return [f"v({cs.pin}_{k})"] + [f"v({o}_{k})" for o in d.outputs]
    if cs.kind == "long":
        cs = cs.of
    return ([f"i(vvpwr_{k})", f"i(vvddl_{k})", f"v({cs.pin}_{k})", f"i(v{cs.pin}_{k})"]
            + [f"v({o}_{k})" for o in d.outputs] + [_vec_node(k, n) for n in d.nodes])


def state_vectors(d: Dut, k: int) -> list:
    """Every voltage that sets a copy's state: its inner nodes and its outputs."""
    return [_vec_node(k, n) for n in d.inner] + [f"v({o}_{k})" for o in d.outputs]


def _chunks(words, n=40):
    return [words[i:i + n] for i in range(0, len(words), n)]


def deck(d: Dut, c, cases, tran=None, op=False, options=None, dump_ns=None, ic=None):
    """(deck text, op vectors, tran vectors, dumped vectors). tran: (tstop, largest
    step) in ns; op: an operating point of the held copies first; dump_ns: the grid
    step of `linearize` (from 0): every arc and pin copy's state vectors at its points
    written to state.txt; ic: {copy: {vector: V}} set by `.ic`."""
    v = volts(c)
    lines = [f"* ugdc independent bench: {d.name} at {c.name}",
             f'.lib "{binlib.binned_lib([d.netlist])}" {c.models}', f'.include "{d.netlist}"',
             f".temp {c.temp}", f".options {options or OPTIONS}"]
    opv, trv, dumpv = [], [], []
    for k, cs in enumerate(cases):
        lines.append(f"* copy {k}: {cs.kind} {cs.pin or dict(cs.state)} {cs.in_edge or ''} "
                     f"side {dict(cs.side)} slew {cs.slew} load {cs.load} {cs.later or ''}")
        for r in ("vpwr", "vddl", "vgnd"):
            lines.append(f"V{r}_{k} {r}_{k} 0 {dict(vpwr=v['VPWR'], vddl=v['VDDL']).get(r, 0)}")
        s0 = cs.states()[0]
        for p in d.inputs:
            sw = v[d.domain[p]]
            moving = p == cs.pin and cs.kind != "long"
            src = _pwl(sw * s0[p], sw * (1 - s0[p]), cs) if moving else f"DC {sw * s0[p]}"
            lines.append(f"V{p}_{k} {p}_{k} 0 {src}")
        nodes = [f"{p}_{k}" if p in d.inputs + d.outputs else f"{PORT_NODE[p]}_{k}"
                 for p in d.ports]
        lines.append(f"X{k} {' '.join(nodes)} {d.subckt}")
        for o in d.outputs:
            lines.append(f"C{o}_{k} {o}_{k} 0 {cs.load}p")
        (opv if cs.kind == "held" else trv).extend(vectors(d, k, cs))
        if dump_ns and cs.kind in ("arc", "pin"):
            dumpv.extend(state_vectors(d, k))
        for ch in _chunks([f"{n}={x:.12g}" for n, x in (ic or {}).get(k, {}).items()]):
            lines.append(".ic " + " ".join(ch))
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    ctl += ["save " + " ".join(ch) for ch in _chunks(opv + trv + dumpv)]
    if op:
        ctl += ["op", "wrdata op.txt " + " ".join(opv)]
    if trv:
        tstop, step = tran
        # tstep: the linearize grid, or (a restart from .ic) small, as ngspice's first
        # step is a tenth of it (a first step of 2 us lets a creeping node lag)
        tstep = dump_ns or (1.0 if ic else step)
        ctl += [f"tran {tstep:.9g}n {tstop:.9g}n 0 {step:.6g}n",
                "wrdata tran.txt " + " ".join(trv)]
        if dumpv:
            ctl += ["linearize", "wrdata state.txt " + " ".join(dumpv)]
    lines += ctl + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", opv, trv, dumpv


def run(job: Path, text: str, opv, trv, dumpv=()) -> tuple:
    """One ngspice run in its own folder (its .spiceinit, no HOME): ({op vector: value},
    (time, {tran vector: column}) or None, (grid, {dumped vector: column}) or None)."""
    job.mkdir(parents=True, exist_ok=True)
    (job / ".spiceinit").write_text(SPICEINIT)
    (job / "deck.sp").write_text(text)
    for f in ("op.txt", "tran.txt", "state.txt"):
        (job / f).unlink(missing_ok=True)
    env = {k: x for k, x in os.environ.items() if not k.startswith("SPICE")}
    env["HOME"] = str(job)                         # nothing from the user's home
    # a bench that cannot run is an error naming the tool, never a pass
    p = subprocess.run([paths.tool("ngspice"), "-b", "deck.sp"], cwd=job, env=env,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (job / "ngspice.log").write_text(p.stdout + p.stderr)
    bad = [l for l in (p.stdout + p.stderr).splitlines()
           if re.search(r"\berror\b|timestep too small|singular|too many args", l, re.I)]
    want = (["op.txt"] if opv else []) + (["tran.txt"] if trv else []) + \
        (["state.txt"] if dumpv else [])
    if p.returncode != 0 or bad or not all((job / f).is_file() for f in want):
        raise RuntimeError(f"ngspice in {job}: exit {p.returncode}: "
                           f"{bad[0] if bad else (p.stdout + p.stderr)[-300:]}")
    ops = {}
    if opv:
        _, w = M.read_wrdata(job / "op.txt", opv)
        ops = {n: float(x[0]) for n, x in w.items()}
    return ops, (M.read_wrdata(job / "tran.txt", trv) if trv else None), \
        (M.read_wrdata(job / "state.txt", dumpv) if dumpv else None)


# ---- measuring ---------------------------------------------------------------------------

def _check_level(d, c, o, got, state, frac, where):
    """An output at its FUNCTION's level of that state (within frac of its swing): a deck
    wired wrongly, or a cell that does not switch, stops here."""
    sw = volts(c)[d.domain[o]]
    want = evaluate(d.function[o], state) * sw
    if abs(got - want) > frac * sw:
        raise RuntimeError(f"{d.name} {c.name}: output {o} at {got:.3f} V {where}, the "
                           f"function gives {want:.3f} V ({state})")


def dc_points(d: Dut, c, ops: dict, held: dict) -> dict:
    """{state key: {'nodes': {name: V}, 'rails': {rail: A}, 'inputs': {pin: A}}} from the
    held copies' operating points (ngspice's sign: a source delivering current reads
    negative); names as the transient copies' vectors, without the copy number."""
    out = {}
    for key, k in held.items():
        nodes = {f"v({o})": ops[f"v({o}_{k})"] for o in d.outputs}
        nodes.update({f"v(.{n.lower()})": ops[_vec_node(k, n)] for n in d.nodes})
        for o in d.outputs:
            _check_level(d, c, o, nodes[f"v({o})"], dict(key), 0.01, "at DC")
        out[key] = {"nodes": nodes,
                    "rails": {r: ops[f"i(v{r.lower()}_{k})"] for r in RAILS},
                    "inputs": {p: ops[f"i(v{p}_{k})"] for p in d.inputs}}
    return out


def _probe_values(d, k, cs, t, w, at_ns) -> dict:
    """A copy's settled-test quantities at a time (ns): nodes and outputs by the DC
    names, rail currents 'i(VPWR)' 'i(VDDL)', the moving input's 'i(in)'."""
    x = at_ns * 1e-9
    vals = {f"v({o})": M.at(t, w[f"v({o}_{k})"], x) for o in d.outputs}
    vals.update({f"v(.{n.lower()})": M.at(t, w[_vec_node(k, n)], x) for n in d.nodes})
    vals.update({f"i({r})": M.at(t, w[f"i(v{r.lower()}_{k})"], x) for r in RAILS})
    vals["i(in)"] = M.at(t, w[f"i(v{cs.pin}_{k})"], x)
    return vals


def _dc_values(dc, cs) -> dict:
    ref = dc[state_key(cs.states()[1])]
    vals = dict(ref["nodes"])
    vals.update({f"i({r})": x for r, x in ref["rails"].items()})
    vals["i(in)"] = ref["inputs"][cs.pin]
    return vals


def _first_settled(d, c, k, cs, t, w, dc, probes):
    """The first probe (ns after T0) at which the copy is settled, or None; with the
    last probe's failure (for the error)."""
    st, tol = settle(), settle()["node_frac"] * c.vpwr
    ref, why = _dc_values(dc, cs), None
    for p in probes:
        why = M.settled(_probe_values(d, k, cs, t, w, T0_NS + p), ref, tol,
                        st["current_rel"], st["current_abs"])
        if why is None:
            return p, None
    return None, why


def _charges(d, k, cs, t, w, a_ns, b_ns) -> dict:
    """Charges (C, ngspice's sign) of copy k's rails and of its current of cs's
    moving input from a to b."""
    a, b = a_ns * 1e-9, b_ns * 1e-9
    q = {r: M.integral(t, w[f"i(v{r.lower()}_{k})"], a, b) for r in RAILS}
    q["in"] = M.integral(t, w[f"i(v{cs.pin}_{k})"], a, b)
    return q


def _energies(d, c, cs, q, dc, window_ns) -> tuple:
    """({rail: pJ}, input charge less its DC share (C)) of an edge's window."""
    v, ref = volts(c), dc[state_key(cs.states()[1])]
    wnd = window_ns * 1e-9
    e = {r: -(q[r] - ref["rails"][r] * wnd) * v[r] * 1e12 for r in RAILS}
    if cs.kind == "arc" and cs.out_edge == "rise":   # the load's C*V^2: switching power
        o = cs.arc.out
        e[d.domain[o]] -= cs.load * v[d.domain[o]] ** 2
    return e, q["in"] - ref["inputs"][cs.pin] * wnd


def main_cases(d: Dut, points) -> list:
    cases = [Case("held", state=state_key(dict(zip(d.inputs, vals))))
             for vals in itertools.product((0, 1), repeat=len(d.inputs))]
    cases += [arc_case(a, e, s, l, ij) for a in arcs(d) for e in ("rise", "fall")
              for s, l, ij in points]
    return cases


def pin_cases(d: Dut) -> list:
    l0 = conditions.table()["loads"][0]
    return [Case("pin", p, e, side, s, l0, ("pin", s)) for p, side in quiet_states(d)
            for e in ("rise", "fall") for s in pin_slews()]


def _edge_error(d, c, cs, what) -> str:
    return (f"{d.name} {c.name}: {cs.kind} edge {cs.pin} {cs.in_edge} (side {dict(cs.side)}, "
            f"slew {cs.slew} ns, load {cs.load} pF) {what}")


def _main(d: Dut, c, cases, job: Path, sim) -> dict:
    """The main deck and, for edges not settled by JOIN_NS, the long deck: timing,
    windows, energies, input charges, DC points, leakage."""
    opts = sim.get("options")
    lopts = sim.get("long_options", LONG_OPTIONS)
    mstep = sim.get("max_step_ns") or JOIN_NS / 50
    lstep = sim.get("long_max_step_ns", LONG_MAX_STEP_NS)
    join = T0_NS + JOIN_NS                   # main-run time of the join
    ops, (t, w), (grid, state) = run(job / "main", *deck(
        d, c, cases, (2 * join, mstep), True, opts, dump_ns=join))
    jk = int(np.argmin(abs(grid - join * 1e-9)))
    if abs(grid[jk] - join * 1e-9) > 1e-15:
        raise RuntimeError(f"{job}: no state written at {join} ns ({grid})")
    held = {cs.state: k for k, cs in enumerate(cases) if cs.kind == "held"}
    dc = dc_points(d, c, ops, held)
    v, th, st = volts(c), conditions.table()["thresholds"], settle()
    probes = [p for p in st["probes_ns"] if p <= JOIN_NS]
    late = [p for p in st["probes_ns"] if p > JOIN_NS]
    out = {"dc": dc, "edges": {}}
    pending = {}
    for k, cs in enumerate(cases):
        if cs.kind == "held":
            continue
        for o in d.outputs:
            _check_level(d, c, o, w[f"v({o}_{k})"][0], cs.states()[0], 0.01, "at the start")
        got = {}
        if cs.kind == "arc":
            a = cs.arc
            ed = M.edge(t, w[f"v({a.pin}_{k})"], w[f"v({a.out}_{k})"], v[d.domain[a.pin]],
                        v[d.domain[a.out]], cs.in_edge == "rise", cs.out_edge == "rise",
                        T0_NS * 1e-9, th)
            if ed is None:
                raise RuntimeError(_edge_error(d, c, cs, "has no output edge"))
            got["timing"] = {q: x * 1e9 for q, x in ed.items()}
        p, why = _first_settled(d, c, k, cs, t, w, dc, probes)
        if p is not None:
            got["window"] = p
            got["q"] = _charges(d, k, cs, t, w, T0_NS, T0_NS + p)
        else:           # goes on in the long run
            got["q_join"] = _charges(d, k, cs, t, w, T0_NS, join)
            got["overlap"] = _charges(d, k, cs, t, w, join, 2 * join)
            got["end"] = _probe_values(d, k, cs, t, w, 2 * join)
            pending.setdefault((cs.kind, cs.pin, cs.in_edge, cs.side), []).append((k, cs))
        out["edges"][cs] = got
    if pending and not late:
        k, cs = next(iter(pending.values()))[0]
        n, x, refv, tol = _first_settled(d, c, k, cs, t, w, dc, probes)[1]
        raise M.NotSettled(_edge_error(d, c, cs, (
            f"not settled at {probes[-1]:g} ns, the last probe: {n} {x:.4g}, DC "
            f"{refv:.4g} (allowed {tol:.2g})")))
    if pending:
        _long(d, c, job, pending, state, jk, dc, late, lstep, lopts, out)
    for cs, got in out["edges"].items():
        got["energy"], got["q_in"] = _energies(d, c, cs, got["q"], dc, got["window"])
    return out


def _long(d, c, job, pending, state, jk, dc, late, lstep, opts, out):
    """The long deck. One copy per edge (input, its edge, the other inputs), from the
    state at JOIN_NS of its case at the largest slew and smallest load, for every case
    of that edge whose main run agrees with that one's over the overlap (charges and
    nodes, within OVERLAP_REL and JOIN_NODE), a copy of its own for any other (an
    input's own edge can leave a node in another state at other slews); each case's
    overlap with the copy it is continued by is checked again after the run. Beside
    them a reference copy of each post-edge state, held from its DC point: ngspice's
    transient settles each state's supply currents a little off its operating point,
    an offset that grows with the largest step (ls_lh_en_1 at tt, VPWR with A=1,
    SLEEP=1: 2.3e-14 A of 2.9e-10 A at 20 us, 5e-16 A at 2 us) and that an edge's copy
    in that state shares (2.29e-14 A against the reference's 2.28e-14 A). Over a 10 ms
    window that offset is a fifth of a small edge energy (an input's own edge on a
    leaking rail: A rising at tt, -1.55e-3 pJ at 20 us, -1.90e-3 pJ at 2 us), so a
    tail's charge is taken against the reference: the integral of (I - I_reference)
    plus I_dc times the time (-1.96e-3 pJ at 20 us, -1.90e-3 pJ at 2 us)."""
    join = T0_NS + JOIN_NS
    longs, ics, owners, refs = [], {}, [], {}

    def alike(a, b):
        """Two cases whose main runs agree over the overlap (charges, nodes at its end)
        share a long copy."""
        ga, gb = out["edges"][a], out["edges"][b]
        big = max(abs(x) for x in ga["q_join"].values())
        return (all(abs(ga["overlap"][n] - gb["overlap"][n]) <= OVERLAP_REL * big
                    for n in ga["overlap"]) and
                all(abs(ga["end"][n] - gb["end"][n]) <= JOIN_NODE * c.vpwr
                    for n in ga["end"] if n.startswith("v")))

    for key, members in pending.items():
        groups = []          # [(k, representative), [members]]
        for k, cs in sorted(members, key=lambda kc: (-kc[1].slew, kc[1].load)):
            g = next((g for g in groups if alike(cs, g[0][1])), None)
            if g is None:
                groups.append(((k, cs), [(k, cs)]))
            else:
                g[1].append((k, cs))
        for (k, rep), mem in groups:
            lk = len(longs)
            longs.append(Case("long", rep.pin, rep.in_edge, rep.side, rep.slew, rep.load,
                              rep.index, rep.arc, of=rep))
            ics[lk] = {_vec_node(lk, n): state[_vec_node(k, n)][jk] for n in d.inner}
            ics[lk].update({f"v({o}_{lk})": state[f"v({o}_{k})"][jk] for o in d.outputs})
            owners.append(mem)
    for lc in list(longs):
        post = state_key(lc.states()[1])
        if post not in refs:
            refs[post] = len(longs)
            longs.append(Case("ref", state=post, load=lc.load))
    # to the last probe but one first (the steps a largest-step-limited run takes grow
    # with its length: the last decade is nine tenths of them), on to the last only if
    # an edge has not settled by then
    for reach in (late[-2:-1] if len(late) > 1 else []) + [late[-1]]:
        _, (tl, wl), _ = run(job / "long", *deck(
            d, c, longs, (reach - JOIN_NS + 1.0, lstep), False, opts, ic=ics))
        upto = [x - join for x in late if x <= reach]
        if all(_first_settled(d, c, k, longs[k], tl, wl, dc, upto)[0] is not None
               for k in range(len(owners))):
            break
    for k, members in enumerate(owners):
        lc = longs[k]
        r = refs[state_key(lc.states()[1])]
        ref = dc[state_key(lc.states()[1])]
        dcq = {**ref["rails"], "in": ref["inputs"][lc.pin]}

        def tail(a_ns, b_ns):
            """Charges from a to b (long-run times), against the reference copy."""
            raw = _charges(d, k, lc, tl, wl, a_ns, b_ns)
            rq = _charges(d, r, lc, tl, wl, a_ns, b_ns)      # the same input's current
            return {n: raw[n] - rq[n] + dcq[n] * (b_ns - a_ns) * 1e-9 for n in raw}

        ov = tail(0.0, join)
        end = _probe_values(d, k, lc, tl, wl, join)
        # a probe x (ns after T0) is the long run's time x - JOIN_NS
        p, why = _first_settled(d, c, k, lc, tl, wl, dc, upto)
        for _, cs in members:
            got = out["edges"][cs]
            big = max(abs(x) for x in got["q_join"].values())
            for n, x in ov.items():
                if abs(x - got["overlap"][n]) > OVERLAP_REL * big:
                    raise RuntimeError(_edge_error(d, c, cs, (
                        f"continued from {JOIN_NS:g} ns: its {n} charge over the overlap "
                        f"{x:.4g} C, the main run's {got['overlap'][n]:.4g} C (allowed "
                        f"{OVERLAP_REL * big:.2g})")))
            for n, x in end.items():
                if n.startswith("v") and abs(x - got["end"][n]) > JOIN_NODE * c.vpwr:
                    raise RuntimeError(_edge_error(d, c, cs, (
                        f"continued from {JOIN_NS:g} ns: {n} {x:.5g} V at the overlap's "
                        f"end, the main run's {got['end'][n]:.5g} V")))
            if p is None:
                n, x, refv, tol = why
                raise M.NotSettled(_edge_error(d, c, cs, (
                    f"not settled at {reach:g} ns: {n} {x:.4g}, DC {refv:.4g} "
                    f"(allowed {tol:.2g})")))
            got["window"] = p + join
            tq = tail(0.0, got["window"] - JOIN_NS)
            got["q"] = {n: got["q_join"][n] + tq[n] for n in tq}


def _leakage(dc, c) -> dict:
    """{state key: {rail: nW}}: the DC power each rail delivers."""
    v = volts(c)
    return {s: {r: -x["rails"][r] * v[r] * 1e9 for r in RAILS} for s, x in dc.items()}


def recent_cases(d: Dut, res, points) -> list:
    """Per arc and point, the recent history: from the state after the output rises,
    the output falls (settled start), rises again (h1), falls again (h2); see the
    module's docstring for the times."""
    out, rn = [], history()["recent_ns"]
    for a in arcs(d):
        first = "fall" if a.sense == "positive_unate" else "rise"   # the output falls
        for s, l, ij in points:
            t90 = {e: res["timing"][(a.out, a.pin, e, s, l)]["settled"]["t90"]
                   for e in ("rise", "fall")}
            r = s / 0.6
            h1 = max(T0_NS + r / 2 + t90["fall"], T0_NS + r) + rn
            h2 = max(h1 + r / 2 + t90["rise"], h1 + r) + rn
            out.append(Case("recent", a.pin, first, a.side, s, l, ij, a, later=(h1, h2)))
    return out


def maxcap_cases(d: Dut, loads: dict) -> list:
    """Every arc and edge of each output at the largest slew, at that output's loads."""
    s = conditions.table()["slews"][-1]
    return [arc_case(a, e, s, round(float(cl), 6), "maxcap", "maxcap")
            for o, ls in loads.items() for a in arcs(d) if a.out == o
            for e in ("rise", "fall") for cl in ls]


def crossing_load(curve, limit) -> float:
    """The load where a (load, transition) curve reaches limit: piecewise linear
    through its points, extended linearly beyond them."""
    pts = sorted(curve)
    seg = next(((p, q) for p, q in zip(pts, pts[1:]) if (p[1] - limit) * (q[1] - limit) <= 0),
               pts[-2:] if pts[-1][1] < limit else pts[:2])
    (c0, t0), (c1, t1) = seg
    return c0 + (limit - t0) * (c1 - c0) / (t1 - t0)


def maxcap_curves(m: dict) -> dict:
    """{output: {(pin, edge): [(load, transition), ...]}} at the largest slew: the
    table's largest load and the probes."""
    s, l = conditions.table()["slews"][-1], conditions.table()["loads"][-1]
    out = {}
    for o, arcs_ in m.get("maxcap", {}).items():
        for k, pts in arcs_.items():
            cu = {}
            for c, tr in [(l, m["timing"][(o, k[0], k[1], s, l)]["settled"]["transition"])] + pts:
                cu[round(c, 4)] = (c, tr)     # a probe at the table's load: one point
            out.setdefault(o, {})[k] = sorted(cu.values())
    return out


def max_cap_estimate(m: dict, out: str, faster=False) -> float:
    """The load where the output's slowest transition at the largest slew reaches the
    limit (over every arc and edge: the first to reach it); faster=True, the load
    where the last one does (what a max_capacitance taken from the faster edge is)."""
    lim = m["max_transition"]
    loads = [crossing_load(cu, lim) for cu in maxcap_curves(m)[out].values()]
    return max(loads) if faster else min(loads)


def _later(d: Dut, c, cases, t, w, res):
    """Recent-history and max-capacitance copies: their edges' timing."""
    v, th = volts(c), conditions.table()["thresholds"]
    for k, cs in enumerate(cases):
        a = cs.arc
        vin, vout = w[f"v({a.pin}_{k})"], w[f"v({a.out}_{k})"]
        sw_in, sw_out = v[d.domain[a.pin]], v[d.domain[a.out]]
        if cs.kind == "recent":       # h1 the output's rise, h2 its fall
            for start, oe in zip(cs.later, ("rise", "fall")):
                ie = oe if a.sense == "positive_unate" else FLIP[oe]
                ed = M.edge(t, vin, vout, sw_in, sw_out, ie == "rise", oe == "rise",
                            start * 1e-9, th)
                if ed is None:
                    raise RuntimeError(f"{d.name} {c.name}: no output {oe} in {cs}")
                res["timing"][(a.out, a.pin, oe, cs.slew, cs.load)]["recent"] = \
                    {q: x * 1e9 for q, x in ed.items()}
        else:
            ed = M.edge(t, vin, vout, sw_in, sw_out, cs.in_edge == "rise",
                        cs.out_edge == "rise", T0_NS * 1e-9, th)
            if ed is None:
                raise RuntimeError(f"{d.name} {c.name}: no output edge in {cs}")
            res["maxcap"].setdefault(a.out, {}).setdefault((a.pin, cs.out_edge), []) \
                .append((cs.load, ed["transition"] * 1e9))


def _tstop(cases, res) -> float:
    """A deck's length: its latest edge, plus three times the settled delay and
    transition of that edge at its point (at the table's largest load for a
    max-capacitance probe, scaled up by the load), plus 2 ns."""
    s_l = (conditions.table()["slews"][-1], conditions.table()["loads"][-1])
    ends = []
    for cs in cases:
        probe = cs.kind == "maxcap"
        last = cs.later[-1] if cs.later else T0_NS
        grow = max(cs.load / s_l[1], 1.0) if probe else 1.0
        worst = max(abs(e["settled"]["delay"]) + e["settled"]["transition"]
                    for (o, p, _, s, l), e in res["timing"].items()
                    if (o, p) == (cs.arc.out, cs.arc.pin) and
                    (s, l) == (s_l if probe else (cs.slew, cs.load)))
        ends.append(last + cs.ramp_ns + 3 * grow * worst + 2.0)
    return max(ends)


def _cell_job(d: Dut, point, points, what, job_root, sim):
    """One (cell, point): what is a set of 'history', 'maxcap', 'pin' (the settled arcs,
    the DC points and leakage always)."""
    c = corner(point)
    job = job_root / point / d.name
    cases = main_cases(d, points) + (pin_cases(d) if "pin" in what else [])
    main = _main(d, c, cases, job, sim)
    res = {"cell": d.name, "libname": d.libname, "point": point, "timing": {},
           "energy": {}, "window": {}, "cap": {}, "pinpower": {}, "maxcap": {},
           "dc": main["dc"], "leakage": _leakage(main["dc"], c),
           "max_transition": conditions.table()["max_transition_ns"],
           "sense": {(a.out, a.pin): a.sense for a in arcs(d)}, "volts": volts(c),
           "domain": dict(d.domain), "nodes": d.nodes}
    for cs, got in main["edges"].items():
        sw = volts(c)[d.domain[cs.pin]]
        if cs.kind == "arc":
            key = (cs.arc.out, cs.pin, cs.out_edge, cs.slew, cs.load)
            res["timing"][key] = {"settled": got["timing"]}
            res["energy"][key] = got["energy"]
            res["window"][key] = got["window"]
            res["cap"].setdefault(cs.pin, {}).setdefault(cs.in_edge, {})[
                (cs.slew, cs.load)] = abs(got["q_in"]) / sw * 1e12
        else:
            res["pinpower"].setdefault((cs.pin, cs.side), {}).setdefault(
                cs.in_edge, {})[cs.slew] = got["energy"]
            res["window"][(cs.pin, cs.side, cs.in_edge, cs.slew)] = got["window"]
    lim = res["max_transition"]
    s_l = (conditions.table()["slews"][-1], conditions.table()["loads"][-1])
    probe = "maxcap" in what and any((s, l) == s_l for s, l, _ in points)
    first = {}
    if probe:   # first round: loads guessed by proportion from the table's largest load
        for o in d.outputs:
            slow = max(res["timing"][(o, a.pin, e, *s_l)]["settled"]["transition"]
                       for a in arcs(d) if a.out == o for e in ("rise", "fall"))
            first[o] = [s_l[1] * lim / slow, 2 * s_l[1] * lim / slow]
    # one deck per point (its copies' edges fall at about the same times, which the
    # shared time steps of one deck need to be cheap); the first max-capacitance
    # probes, at the largest slew, with the point of the largest slew
    later = {}
    for cs in (recent_cases(d, res, points) if "history" in what else []) + \
            maxcap_cases(d, first):
        later.setdefault(cs.slew if cs.kind == "maxcap" else (cs.slew, cs.load), []) \
            .append(cs)
    merged = {}
    for key, cases_ in later.items():
        if not isinstance(key, tuple):        # maxcap probes: with their slew's point
            key = next((k for k in later if isinstance(k, tuple) and k[0] == key), key)
        merged.setdefault(key, []).extend(cases_)
    for n, (key, cases_) in enumerate(sorted(merged.items(), key=str)):
        tstop = _tstop(cases_, res)
        _, (t, w), _ = run(job / f"recent{n}", *deck(
            d, c, cases_, (tstop, sim.get("max_step_ns") or tstop / 50), False,
            sim.get("options")))
        _later(d, c, cases_, t, w, res)
    if probe:   # second round: 3 % either side of where the curves now cross the limit
        est = {o: max_cap_estimate(res, o) for o in d.outputs}
        bad = [o for o, x in est.items() if not x > 0]
        if bad:
            raise RuntimeError(f"{d.name} {point}: no max capacitance found for {bad[0]}")
        again = maxcap_cases(d, {o: [0.97 * x, 1.03 * x] for o, x in est.items()})
        tstop = _tstop(again, res)
        _, (t, w), _ = run(job / "maxcap", *deck(
            d, c, again, (tstop, sim.get("max_step_ns") or tstop / 50), False,
            sim.get("options")))
        _later(d, c, again, t, w, res)
    return res


FULL = frozenset({"history", "maxcap", "pin"})


def measure_all(jobs, job_root=WORK, sim=None) -> dict:
    """{(cell, point): measurement} for every job: (cell, point), or (cell, point,
    points, what); points default to default_points(point), what to FULL for our cells
    at a Liberty point, to the settled arcs alone for a kit cell or a VDDL plot point
    ('name@V', whose points default to the quote alone). One pool of ngspice runs
    sized to the usable cores; each job's decks follow each other in the same worker.
    sim: {'options', 'max_step_ns',
    'long_options', 'long_max_step_ns'} instead of the bench's own (the time-step
    checks)."""
    def full(j):
        c, p = j[0], j[1]
        pts = j[2] if len(j) > 2 else [x for x in default_points(p)
                                           if "@" not in p or x[2] == quoted_index()]
        what = j[3] if len(j) > 3 else (frozenset() if c.startswith("hs_") or "@" in p
                                         else FULL)
        return (c, p, pts, frozenset(what))
    jobs = [full(tuple(j)) for j in jobs]
    # netlists found (and extracted, when stale) here, once per cell, not in the workers
    duts = {j[0]: dut(j[0]) for j in jobs}
    for d in duts.values():
        binlib.binned_lib([d.netlist])
    # the longest first: the cold slow point's low-to-high shifters (long windows),
    # cells with two inputs
    def cost(j):
        d = duts[j[0]]
        return (corner(j[1]).temp < 0 and corner(j[1]).models == "ss",
                len(d.inputs), len(j[2]), "history" in j[3])
    order = sorted(jobs, key=cost, reverse=True)
    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        futs = {j[:2]: pool.submit(_cell_job, duts[j[0]], j[1], j[2], j[3], job_root,
                                   sim or {}) for j in order}
        return {j: f.result() for j, f in futs.items()}


def measure(cells, point, points=None) -> dict:
    """{cell: measurement} of the cells at one point (see measure_all)."""
    got = measure_all([(x, point, points or default_points(point)) for x in cells])
    return {x: got[(x, point)] for x in cells}


@lru_cache(maxsize=None)
def hs_text() -> str:
    return HS_LIB.read_text()


def foundry_points(name: str) -> list:
    """Three index points of a kit hs cell's own delay table: its two corners and its
    middle."""
    cv = libtables.CellView(hs_text(), "sky130_fd_sc_hs__" + name[3:])
    tab = next(t for (o, p, k), t in cv.tables.items() if k == "cell_rise")
    n1, n2 = len(tab.index_1), len(tab.index_2)
    return [(tab.index_1[i], tab.index_2[j], (i, j))
            for i, j in ((0, 0), (n1 // 2, n2 // 2), (n1 - 1, n2 - 1))]


def compare(*args, **kw) -> list:
    """check.compare (here too: tests/test_char_faults.py calls bench.compare)."""
    from .check import compare as cmp
    return cmp(*args, **kw)
