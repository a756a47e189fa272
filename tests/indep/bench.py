"""The independent bench: ngspice decks of its own for every Liberty entry type of a cell
at one characterization point, measured in Python (tests/indep/measure.py) and compared
with any Liberty text through a reader of its own (tests/indep/libtables.py).

Nothing here comes from ugdc.char's stimulus or measurement code: only the conditions
(ugdc.char.conditions), the model library path, the netlists, and the cells' specs.

Up to three decks per (cell, point), each holding one copy of the DUT per case, every
copy with its own supplies and input sources, so each current is one case's alone:
  settled  every arc, both input edges, at each index point: a single linear input ramp
           starting from the DC operating point of the pre-edge state (the transient's
           own initial point), simulated long enough for the slowest internal node to
           settle; also held copies for input states no edge starts from (leakage).
  recent   every timing case again after a recent history (the reverse edge shortly
           before, timed from the settled deck's t90), and the first max-capacitance
           probes (settled starts at the largest slew).
  maxcap   the second max-capacitance probes, 3 % either side of the load the first
           ones point to.
measure(cells, point) runs them all in a pool; compare(text, cell, point, measured)
lists every Liberty entry that disagrees with the measurement."""
import itertools
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from ugdc import paths
from ugdc.char import conditions
from ugdc.char.models import trimmed_lib
from ugdc.extract import pex_netlist
from ugdc.netlist import subckt_pins
from ugdc.spec import spec

from . import libtables, measure as M

WORK = paths.REPO / "build" / "indep"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# Time-step control: ngspice's truncation-error control alone (gear, tight reltol, KLU),
# no small maximum step: the settled deck runs for tens of microseconds so the
# low-to-high shifters' slow internal node settles, and a small maximum step would cost
# millions of steps there. Checked against runs with ten times tighter truncation error
# and steps of at most 20 ns (tests/test_indep.py::test_time_step), and, while this was
# written, against a 1 ps fixed-step run of ls_lh_1's edges (delays and transitions
# within 1 %).
OPTIONS = "method=gear reltol=1e-5 trtol=1 klu"
MAX_STEP_NS = 1000.0
T0_NS = 0.1                    # every input ramp starts here (after the initial point)
# The settled deck's length: long enough for the slowest settling seen (a low-to-high
# shifter's internal node at ss -40 C, tens of microseconds after A rises); whether
# every case has settled is checked in measure.py, not assumed.
SETTLED_NS = 100_000.0
HS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/sky130hs"
HS_LIB = HS / "lib/sky130_fd_sc_hs__tt_025C_1v80.lib"
HS_GDS = HS / "gds/sky130_fd_sc_hs.gds"
RAILS = ("VPWR", "VDDL")
PORT_NODE = {"VPWR": "vpwr", "VPB": "vpwr", "VDDL": "vddl", "VGND": "vgnd", "VNB": "vgnd"}


def recent_ns() -> float:
    """The recent history's gap after the previous edge's t90 (char/corners.yaml
    history: recent_ns once stated there; 1 ns until then)."""
    return float((conditions.table().get("history") or {}).get("recent_ns", 1.0))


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


@lru_cache(maxsize=None)
def hs_netlist(sub: str) -> Path:
    """A kit hs cell extracted by Magic from the hs GDS with its wiring capacitance
    (tests/indep/hs_extract.tcl), once per session into build/indep/hs/. Not ugdc's own
    hs netlists (ugdc.char.dut.hs_netlist): those are `ext2spice lvs` without any
    parasitic capacitance, which the foundry's zero-load entries and pin capacitances
    include (measured without them: 25-45 % faster at zero load, pin capacitance 30 %
    low)."""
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
                   {o: cv.pins[o]["function"] for o in outs}, {p: "VPWR" for p in ins + outs})
    s, net = spec(name), Path(pex_netlist(name))
    sub = "ugdc__" + name
    return Dut(name, sub, sub, net, tuple(subckt_pins(net, sub)), tuple(s.inputs),
               tuple(s.outputs), dict(s.function), dict(s.domain))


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


# ---- cases and decks -------------------------------------------------------------------

@dataclass
class Case:
    arc: Arc               # None for a held copy
    in_edge: str           # rise | fall (the input's)
    slew: float            # ns, 20-80
    load: float            # pF
    index: tuple           # (i, j) in the table's slews/loads, or a probe label
    kind: str = "settled"  # settled | recent | maxcap | held
    gap: float = 0.0       # recent: ns from the previous input edge to this one
    state: dict = field(default_factory=dict)   # held: the input state

    @property
    def out_edge(self):
        pos = self.arc.sense == "positive_unate"
        return self.in_edge if pos else {"rise": "fall", "fall": "rise"}[self.in_edge]

    def states(self):
        """(pre-edge, post-edge) input states."""
        side = dict(self.arc.side)
        a = 0 if self.in_edge == "rise" else 1
        return {**side, self.arc.pin: a}, {**side, self.arc.pin: 1 - a}


def volts(c) -> dict:
    return {"VPWR": c.vpwr, "VDDL": c.vddl}


def _ramp(v0, v1, slew, gap=None):
    """PWL text: v0 until T0, a linear ramp to v1 over slew/0.6 (the 20-80 slew is
    60 % of the full ramp); with a gap, back to v0 first and to v1 again gap later."""
    r = slew / 0.6
    pts = [(0, v0), (T0_NS, v0), (T0_NS + r, v1)]
    if gap is not None:        # the recent history: v1 is the pre-edge state here
        pts += [(T0_NS + gap, v1), (T0_NS + gap + r, v0)]
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts) + ")"


def deck(d: Dut, c, cases, tstop_ns, sim=None) -> tuple:
    """The deck text and the vector names wrdata writes (in that order); sim: the
    (options, largest step in ns) to use instead of OPTIONS and MAX_STEP_NS."""
    options, max_step = sim or (OPTIONS, MAX_STEP_NS)
    v = volts(c)
    lines = [f"* ugdc independent bench: {d.name} at {c.name}",
             f'.lib "{trimmed_lib()}" {c.models}', f'.include "{d.netlist}"',
             f".temp {c.temp}", f".options {options}"]
    vecs = []
    for k, cs in enumerate(cases):
        lines.append(f"* case {k}: held {cs.state}" if cs.kind == "held" else
                     f"* case {k}: {cs.kind} {cs.arc.pin}->{cs.arc.out} {cs.in_edge} "
                     f"slew {cs.slew} load {cs.load}")
        for r in ("vpwr", "vddl", "vgnd"):
            lines.append(f"V{r}_{k} {r}_{k} 0 {dict(vpwr=v['VPWR'], vddl=v['VDDL']).get(r, 0)}")
        if cs.kind == "held":
            s0 = cs.state
        else:
            s0, s1 = cs.states()
        for p in d.inputs:
            sw = v[d.domain[p]]
            if cs.kind != "held" and p == cs.arc.pin:
                if cs.kind == "recent":    # starts at the post-edge state, see _ramp
                    src = _ramp(sw * s1[p], sw * s0[p], cs.slew, cs.gap)
                else:
                    src = _ramp(sw * s0[p], sw * s1[p], cs.slew)
            else:
                src = f"DC {sw * s0[p]}"
            lines.append(f"V{p}_{k} {p}_{k} 0 {src}")
        nodes = [f"{p}_{k}" if p in d.inputs + d.outputs else f"{PORT_NODE[p]}_{k}"
                 for p in d.ports]
        lines.append(f"X{k} {' '.join(nodes)} {d.subckt}")
        for o in d.outputs:
            lines.append(f"C{o}_{k} {o}_{k} 0 {cs.load}p")
        vecs += [f"i(vvpwr_{k})", f"i(vvddl_{k})"]
        if cs.kind != "held":
            vecs += [f"v({cs.arc.pin}_{k})", f"i(v{cs.arc.pin}_{k})", f"v({cs.arc.out}_{k})"]
    step = min(max_step, tstop_ns / 50)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "save " + " ".join(vecs), f"tran {step:.6g}n {tstop_ns:.6g}n 0 {step:.6g}n",
              "wrdata out.txt " + " ".join(vecs), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", vecs


def run(job: Path, text: str, vecs) -> tuple:
    """One ngspice run in its own folder (its .spiceinit, no HOME), its wrdata read."""
    job.mkdir(parents=True, exist_ok=True)
    (job / ".spiceinit").write_text(SPICEINIT)
    (job / "deck.sp").write_text(text)
    (job / "out.txt").unlink(missing_ok=True)
    env = {k: x for k, x in os.environ.items() if not k.startswith("SPICE")}
    env["HOME"] = str(job)                         # nothing from the user's home
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=job, env=env, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    (job / "ngspice.log").write_text(p.stdout + p.stderr)
    bad = [l for l in (p.stdout + p.stderr).splitlines()
           if re.search(r"\berror\b|timestep too small|singular", l, re.I)]
    if p.returncode != 0 or bad or not (job / "out.txt").is_file():
        raise RuntimeError(f"ngspice in {job}: exit {p.returncode}: "
                           f"{bad[0] if bad else (p.stdout + p.stderr)[-300:]}")
    return M.read_wrdata(job / "out.txt", vecs)


# ---- measuring --------------------------------------------------------------------------

def default_points() -> list:
    """(slew, load, (i, j)): the table's two corners and its middle."""
    s, l = conditions.table()["slews"], conditions.table()["loads"]
    return [(s[i], l[j], (i, j)) for i, j in ((0, 0), (2, 2), (len(s) - 1, len(l) - 1))]


def state_key(state: dict) -> tuple:
    return tuple(sorted(state.items()))


def settled_cases(d: Dut, points) -> list:
    cases = [Case(a, e, s, l, ij) for a in arcs(d) for e in ("rise", "fall")
             for s, l, ij in points]
    starts = {state_key(c.states()[0]) for c in cases}
    for vals in itertools.product((0, 1), repeat=len(d.inputs)):
        st = dict(zip(d.inputs, vals))
        if state_key(st) not in starts:          # a state no edge starts from: leakage
            cases.append(Case(None, "rise", 0.0, points[0][1], None, "held", state=st))
    return cases


def _check_level(d, cs, v, where, got, state, frac):
    """The output sits at its FUNCTION's level of that state (within frac of its swing):
    a deck wired wrongly, or a cell that does not switch, stops here."""
    o = cs.arc.out if cs.arc else d.outputs[0]
    sw = v[d.domain[o]]
    want = evaluate(d.function[o], state) * sw
    if abs(got - want) > frac * sw:
        raise RuntimeError(f"{d.name}: output {o} at {got:.3f} V {where}, the function "
                           f"gives {want:.3f} V ({state})")


def _settled(d: Dut, c, cases, t, w) -> dict:
    v, th = volts(c), conditions.table()["thresholds"]
    out = {"timing": {}, "energy": {}, "cap": {}, "leakage": {}, "settled_ns": {}}
    t0 = T0_NS * 1e-9
    for k, cs in enumerate(cases):
        s0 = cs.state if cs.kind == "held" else cs.states()[0]
        # leakage: the transient's initial point is the DC operating point of s0
        out["leakage"].setdefault(state_key(s0), {
            r: -w[f"i(v{r.lower()}_{k})"][0] * v[r] * 1e9 for r in RAILS})
        if cs.kind == "held":
            continue
        a, s1 = cs.arc, cs.states()[1]
        vin, vout = w[f"v({a.pin}_{k})"], w[f"v({a.out}_{k})"]
        _check_level(d, cs, v, "at the start", vout[0], s0, 0.02)
        _check_level(d, cs, v, "at the end", vout[-1], s1, 0.01)
        in_sw, out_sw = v[d.domain[a.pin]], v[d.domain[a.out]]
        ed = M.edge(t, vin, vout, in_sw, out_sw, cs.in_edge == "rise", cs.out_edge == "rise",
                    t0, th)
        if ed is None:
            raise RuntimeError(f"{d.name} {c.name}: no output edge in case {k}")
        rails = {}
        for r in RAILS:
            tt, q, _ = M.excess(t, w[f"i(v{r.lower()}_{k})"], t0)
            rails[r] = q * v[r]
        tt, qin, _ = M.excess(t, w[f"i(v{a.pin}_{k})"], t0)
        ts = max(M.settled_at(tt, rails.values(), max(abs(q).max() for q in rails.values())),
                 M.settled_at(tt, [qin], abs(qin).max()))
        # the output too: within 1 % of its swing of its final level from ts on
        late = np.nonzero(np.abs(vout - vout[-1]) > 0.01 * out_sw)[0]
        ts = max(ts, t[late[-1]] if len(late) else 0.0)
        if ts > M.SETTLE_BY * t[-1]:
            raise M.NotSettled(f"{d.name} {c.name} case {k} ({a.pin} {cs.in_edge}, "
                               f"slew {cs.slew}, load {cs.load}): settled only at "
                               f"{ts * 1e9:.0f} ns of a {t[-1] * 1e9:.0f} ns run")
        energy = {r: q[-1] * 1e12 for r, q in rails.items()}          # pJ
        if cs.out_edge == "rise":       # the load's C*V^2, counted as switching power
            energy[d.domain[a.out]] -= cs.load * out_sw ** 2
        key = (a.out, a.pin, cs.out_edge, cs.slew, cs.load)
        out["timing"][key] = {"settled": {q: x * 1e9 for q, x in ed.items()}}
        out["energy"][key] = energy
        out["settled_ns"][key] = ts * 1e9
        out["cap"].setdefault(a.pin, {}).setdefault(cs.in_edge, {})[(cs.slew, cs.load)] = \
            qin[-1] / in_sw * 1e12
    return out


def _timing_of(key, res):
    return res["timing"][key]["settled"]


def recent_cases(d: Dut, res, points) -> list:
    """Each timing case after a recent history: from the post-edge state, the reverse
    edge (settled start) at T0, then this edge t90(reverse edge) + recent_ns later."""
    out = []
    for cs in settled_cases(d, points):
        if cs.kind != "settled":
            continue
        rev = Case(cs.arc, {"rise": "fall", "fall": "rise"}[cs.in_edge], cs.slew, cs.load,
                   cs.index)
        t90 = res["timing"][(cs.arc.out, cs.arc.pin, rev.out_edge, cs.slew, cs.load)] \
            ["settled"]["t90"]
        out.append(Case(cs.arc, cs.in_edge, cs.slew, cs.load, cs.index, "recent",
                        gap=t90 + recent_ns()))
    return out


def maxcap_cases(d: Dut, loads: dict) -> list:
    """Every arc and edge of each output at the largest slew, at that output's loads."""
    s = conditions.table()["slews"][-1]
    return [Case(a, e, s, round(float(cl), 6), "maxcap", "maxcap")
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


def max_cap_estimate(m: dict, out: str, faster=False) -> float:
    """The load where the output's slowest transition at the largest slew reaches the
    limit (over every arc and edge: the first to reach it); faster=True, the load
    where the last one does (what a max_capacitance taken from the faster edge is)."""
    lim = m["max_transition"]
    loads = [crossing_load(cu, lim) for cu in maxcap_curves(m)[out].values()]
    return max(loads) if faster else min(loads)


def _recent(d: Dut, c, cases, t, w, res):
    v, th = volts(c), conditions.table()["thresholds"]
    for k, cs in enumerate(cases):
        a = cs.arc
        after = (T0_NS + (cs.gap if cs.kind == "recent" else 0.0)) * 1e-9
        ed = M.edge(t, w[f"v({a.pin}_{k})"], w[f"v({a.out}_{k})"], v[d.domain[a.pin]],
                    v[d.domain[a.out]], cs.in_edge == "rise", cs.out_edge == "rise", after, th)
        if ed is None:
            raise RuntimeError(f"{d.name} {c.name}: no output edge in {cs.kind} case {k}")
        if cs.kind == "recent":
            res["timing"][(a.out, a.pin, cs.out_edge, cs.slew, cs.load)]["recent"] = \
                {q: x * 1e9 for q, x in ed.items()}
        else:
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
        base = res["timing"][(cs.arc.out, cs.arc.pin, cs.out_edge,
                              *(s_l if probe else (cs.slew, cs.load)))]["settled"]
        grow = max(cs.load / s_l[1], 1.0) if probe else 1.0
        ends.append(T0_NS + cs.gap + cs.slew / 0.6
                    + 3 * grow * (abs(base["delay"]) + base["transition"]) + 2.0)
    return max(ends)


def _cell_job(d: Dut, point, points, history, job_root, sim):
    name, c = d.name, conditions.corner(point)
    job = job_root / point / name
    cases = settled_cases(d, points)
    t, w = run(job / "settled", *deck(d, c, cases, SETTLED_NS, sim))
    res = _settled(d, c, cases, t, w)
    lim = conditions.table()["max_transition_ns"]
    res.update(cell=name, libname=d.libname, point=point, maxcap={}, max_transition=lim,
               sense={(a.out, a.pin): a.sense for a in arcs(d)},
               volts=volts(c), domain=dict(d.domain))
    s_l = (conditions.table()["slews"][-1], conditions.table()["loads"][-1])
    probe = any((s, l) == s_l for s, l, _ in points) and not name.startswith("hs_")
    # max capacitance, first round: loads guessed from the table's largest load by
    # proportion (a transition grows about linearly with the load) and twice that
    first = {}
    if probe:
        for o in d.outputs:
            slow = max(res["timing"][(o, a.pin, e, *s_l)]["settled"]["transition"]
                       for a in arcs(d) if a.out == o for e in ("rise", "fall"))
            first[o] = [s_l[1] * lim / slow, 2 * s_l[1] * lim / slow]
    # the foundry's hs tables state no history: its cells get settled edges only
    history = history and not name.startswith("hs_")
    later = (recent_cases(d, res, points) if history else []) + maxcap_cases(d, first)
    if later:
        t, w = run(job / "recent", *deck(d, c, later, _tstop(later, res), sim))
        _recent(d, c, later, t, w, res)
    if probe:   # second round: 3 % either side of where the curves now cross the limit
        est = {o: max_cap_estimate(res, o) for o in d.outputs}
        bad = [o for o, x in est.items() if not x > 0]
        if bad:
            raise RuntimeError(f"{name} {point}: no max capacitance found for {bad[0]}")
        again = maxcap_cases(d, {o: [0.97 * x, 1.03 * x] for o, x in est.items()})
        t, w = run(job / "maxcap", *deck(d, c, again, _tstop(again, res), sim))
        _recent(d, c, again, t, w, res)
    return res


def measure_all(jobs, history=True, job_root=WORK, sim=None) -> dict:
    """{(cell, point): measurement} for every job, (cell, point) at default_points() or
    (cell, point, points), in one pool of ngspice runs sized to the usable cores (each
    cell's second deck follows its first in the same worker)."""
    jobs = [tuple(j) + (default_points(),) if len(j) == 2 else tuple(j) for j in jobs]
    # netlists found (and extracted, when stale) here, once per cell, not in the workers
    duts = {j[0]: dut(j[0]) for j in jobs}
    order = sorted(jobs, key=lambda j: -len(duts[j[0]].inputs))   # the longest first
    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        futs = {j[:2]: pool.submit(_cell_job, duts[j[0]], j[1], j[2], history, job_root, sim)
                for j in order}
        return {j: f.result() for j, f in futs.items()}


def measure(cells, point, points=None, history=True) -> dict:
    """{cell: measurement} of the cells at one point (see measure_all)."""
    got = measure_all([(x, point, points or default_points()) for x in cells], history)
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


# ---- comparing -------------------------------------------------------------------------

# Tolerances, relative to the Liberty's entry (why each):
TOL = {
    # delays and transitions: two simulators of the same netlist and models differ by
    # their time-step control and threshold interpolation (about 1 % measured here
    # against a 20 ps-capped tight run), and the history choice adds up to 2 %
    "delay": 0.05, "transition": 0.05,
    # capacitance: a charge over a swing, the same integration error as the energies of
    # the input's own source, but no large subtraction in it
    "capacitance": 0.05,
    # internal energy: a difference of two large numbers on a rising output (the supply
    # energy less C*V^2) and a settled-current subtraction over a long window
    "energy": 0.10,
    # leakage: a DC operating point, the same in any simulator within its tolerances
    "leakage": 0.05,
    # the transition at max_capacitance against max_transition (the brief's 3 %)
    "max_transition": 0.03,
}
# Floors for near-zero entries, each a fraction of a quantity of the same arc or cell.
# ENERGY_FLOOR: of the arc's largest rail energy at that index point. An entry whose
# rail flows cancel (a VPWR energy of a high-to-low shifter's fast edge) has a net
# near zero that moves by up to 0.06 % of that between this bench and a run with ten
# times tighter tolerances (tests/test_indep.py::test_time_step on such cells); 0.2 %
# is three times that. The smallest real entries are above it (an enable edge's VDDL
# energy of ls_lh_en, 0.2-0.5 %), so a factor 2 on them still fails; below it are only
# rails an edge hardly touches (an isolation cell's VDDL strap, coupling).
# LEAK_FLOOR: of the cell's largest state leakage; a rail a state does not use (VDDL of
# an isolation cell) sits at the simulator's numerical floor.
ENERGY_FLOOR = 0.002
LEAK_FLOOR = 0.001
# the recent and the settled history count as different beyond this (the brief's 2 %)
HISTORY_SPREAD = 0.02
TIMING = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
          ("transition", "rise"): "rise_transition", ("transition", "fall"): "fall_transition"}


def slow_point(point) -> bool:
    """ss and tt files take the larger of two histories, ff files the smaller."""
    pvt = conditions.corner(point).pvt
    if pvt.startswith(("ss_", "tt_")):
        return True
    if pvt.startswith("ff_"):
        return False
    raise ValueError(f"{point}: neither a slow/typical nor a fast point")


def expected_timing(entry: dict, q: str, slow: bool) -> float:
    s, r = entry["settled"][q], entry.get("recent", {}).get(q)
    if r is None or abs(r - s) <= HISTORY_SPREAD * abs(s):
        return s
    return max(s, r) if slow else min(s, r)


def _differs(lib, ours, tol, floor=0.0):
    """Outside the tolerance, taken relative to the measured value (the reference),
    or outside the floor for entries near zero."""
    return abs(lib - ours) > max(tol * abs(ours), floor)


def _fmt(cell, point, entry, where, lib, ours, tol):
    dev = (lib - ours) / abs(ours) if ours else float("inf")
    return (f"{cell} {point} {entry} {where}: liberty {lib:.5g}, measured {ours:.5g} "
            f"(liberty {dev:+.1%} of measured; tolerance {tol:.0%})")


def interp_transition(curve, load):
    """The transition at a load, piecewise linear through the measured (load,
    transition) points, extended linearly beyond them."""
    pts = sorted(curve)
    k = 1
    while k < len(pts) - 1 and pts[k][0] < load:
        k += 1
    (c0, t0), (c1, t1) = pts[k - 1], pts[k]
    return t0 + (t1 - t0) * (load - c0) / (c1 - c0)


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


def pin_caps(edges: dict) -> dict:
    """{'rise': pF, 'fall': pF} of an input from its cases' charges over their swing:
    the smallest-load, smallest-slew case of its arc (the charge hardly depends on the
    point: within 0.5 % across the table). A falling input's charge flows out of it."""
    out = {}
    for e, pts in edges.items():
        k = min(pts, key=lambda sl: (sl[1], sl[0]))
        out[e] = pts[k] if e == "rise" else -pts[k]
    return out


def compare(liberty_text: str, cell: str, point: str, measured: dict, tol=None,
            skip=(), foundry_energy=False) -> list:
    """Every disagreement between a Liberty text and the measurement of cell at point
    (measured: measure()'s dict, or its entry for the cell); [] when they agree.
    tol overrides TOL; skip leaves out entry families ('leakage', 'max_capacitance');
    foundry_energy reads internal power the way the kit's hs Liberty states it (supply
    energy less half C*V^2 on both edges, one table for all rails)."""
    m = measured.get(cell, measured)
    tol = {**TOL, **(tol or {})}
    name = m["libname"]
    try:
        cv = libtables.CellView(liberty_text, name)
    except KeyError:
        return [f"{cell} {point}: no cell {name} in the Liberty"]
    slow = slow_point(point)
    out = []
    for (o, p), sense in m["sense"].items():
        got = cv.sense.get((o, p))
        if got != sense:
            out.append(f"{cell} {point} {o}<-{p} timing_sense: liberty {got}, function "
                       f"gives {sense}")
    for (o, p) in set(cv.sense) - set(m["sense"]):
        out.append(f"{cell} {point} {o}<-{p}: a timing arc the function does not have")
    for key, entry in m["timing"].items():
        o, p, edge, slew, load = key
        where = f"{o}<-{p} at slew {slew} ns, load {load} pF"
        for q in ("delay", "transition"):
            kind = TIMING[(q, edge)]
            tab = cv.tables.get((o, p, kind))
            lib = tab.at(slew, load) if tab else None
            ours = expected_timing(entry, q, slow)
            if lib is None:
                out.append(f"{cell} {point} {kind} {where}: no such entry in the Liberty")
            elif _differs(lib, ours, tol[q]):
                out.append(_fmt(cell, point, kind, where, lib, ours, tol[q]))
        # internal energy, per rail (or, the kit's way, one table for the cell)
        e = m["energy"][key]
        floor = ENERGY_FLOOR * max(abs(x) for x in e.values())
        kind = f"{edge}_power"
        if foundry_energy:
            half = 0.5 * load * m["volts"][m["domain"][o]] ** 2
            wants = {None: sum(e.values()) + (half if edge == "rise" else -half)}
        else:
            wants = dict(e)
        for rail in sorted(set(wants) | {r for (oo, pp, r, ee) in cv.power
                                          if (oo, pp, ee) == (o, p, edge)}, key=str):
            tab = cv.power.get((o, p, rail, edge))
            lib = tab.at(slew, load) if tab else None
            ours = wants.get(rail)
            label = f"{kind} ({rail})" if rail else kind
            if lib is None and ours is not None and abs(ours) > floor:
                out.append(f"{cell} {point} {label} {where}: no such entry in the Liberty "
                           f"(measured {ours:.5g})")
            elif ours is None and lib is not None:
                out.append(f"{cell} {point} {label} {where}: in the Liberty ({lib:.5g}), "
                           f"a rail this bench does not know")
            elif lib is not None and _differs(lib, ours, tol["energy"], floor):
                out.append(_fmt(cell, point, label, where, lib, ours, tol["energy"]))
    for p, edges in m["cap"].items():
        c = pin_caps(edges)
        attrs = [("rise_capacitance", c["rise"]), ("fall_capacitance", c["fall"])]
        if cv.num(p, "rise_capacitance") is None:       # only a mean (the kit's hs file)
            attrs = []
        attrs.append(("capacitance", (c["rise"] + c["fall"]) / 2))
        for a, ours in attrs:
            lib = cv.num(p, a)
            if lib is None:
                out.append(f"{cell} {point} {p} {a}: not in the Liberty")
            elif _differs(lib, ours, tol["capacitance"]):
                out.append(_fmt(cell, point, f"{p} {a}", "", lib, ours, tol["capacitance"]))
    if "leakage" not in skip:
        out += _leakage(cv, cell, point, m, tol["leakage"])
    if "max_capacitance" not in skip:
        for o, curves in maxcap_curves(m).items():
            lib = cv.num(o, "max_capacitance")
            if lib is None:
                out.append(f"{cell} {point} {o} max_capacitance: not in the Liberty")
                continue
            limit = cv.max_transition(o)
            worst = max(interp_transition(cu, lib) for cu in curves.values())
            if abs(worst - limit) > tol["max_transition"] * limit:
                out.append(f"{cell} {point} {o} max_capacitance: the slowest transition at "
                           f"liberty's {lib:.5g} pF is {worst:.4g} ns measured, the limit "
                           f"{limit:g} ns (tolerance {tol['max_transition']:.0%})")
    return out


def _leakage(cv, cell, point, m, tol):
    ins = sorted({p for s in m["leakage"] for p, _ in s})
    totals = {s: sum(r.values()) for s, r in m["leakage"].items()}
    floor = LEAK_FLOOR * max(abs(x) for x in totals.values())
    out = []
    for when, rail, lib in cv.leakage:
        states = [s for s in m["leakage"] if when is None or evaluate(when, dict(s))]
        if not states:
            out.append(f"{cell} {point} leakage when {when}: no state of {ins} matches")
            continue
        ours = sum(m["leakage"][s][rail] if rail else totals[s] for s in states) / len(states)
        if _differs(lib, ours, tol, floor):
            out.append(_fmt(cell, point, f"leakage_power ({rail or 'total'})",
                            f"when {when}", lib, ours, tol))
    whens = [w for w, _, _ in cv.leakage]
    if len(whens) and None not in whens:
        missing = [s for s in m["leakage"] if not any(evaluate(w, dict(s)) for w in whens)]
        if missing:
            out.append(f"{cell} {point} leakage_power: no group for state {dict(missing[0])}")
    lib = cv.attrs.get("cell_leakage_power")
    ours = sum(totals.values()) / len(totals)
    if lib is None:
        out.append(f"{cell} {point} cell_leakage_power: not in the Liberty")
    elif _differs(float(lib), ours, tol, floor):
        out.append(_fmt(cell, point, "cell_leakage_power", "", float(lib), ours, tol))
    return out
