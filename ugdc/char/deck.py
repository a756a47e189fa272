"""The ngspice decks of one bench at one corner. Every measured edge starts from a settled
state: each transient begins at the DC operating point of its pre-edge input state (the
transient's own initial point) and moves one input once (stimulus.edges), so no edge
inherits the history of an earlier one. Its window lasts until it is settled
(`settle` in char/corners.yaml): the transient runs on to the last probe time, and at
each probe the state nodes, the outputs and the supply currents are echoed beside the
charges drawn so far; ugdc.char.engine takes the first probe where everything is within
the stated tolerance of the post-edge DC point (a named error if none is).

Three decks per bench, each a job of its own (ugdc.char.engine runs them in rounds):
- `render` (settled): DC operating points per input state (leakage, output levels,
  state nodes), every arc edge at every (slew, load) point, each input's own edges
  (pin power), the VDDL points of the datasheet plots at the quoted corners, and the
  ideal-source minimum-VDDL sweep at its corner;
- `render_recent`: the same arc edges after a recent one (`history` in the table), at
  the given points, with the spacing computed from the settled run;
- `render_max_cap`: secant steps to the load where the slower output transition reaches
  max_transition at the largest slew, starting from the settled table's bracket.
Every measured number is echoed as `UGDC <cell> <quantity> <keys...> = <value>`."""
from dataclasses import dataclass
from functools import lru_cache

from ..errors import UgdcError
from . import conditions
from .dut import dut
from .stimulus import edges, inputs, outputs, plan

SUPPLIES = ("VPWR", "VDDL")
# first control line of every deck: one OpenMP thread (ngspice's default of two keeps a
# thread spinning; a pool of one-thread jobs uses the cores better)
THREADS = "set num_threads=1"


def _n(cell, pin):
    """A bench node: ngspice folds case, so keep it lower-case and unique per cell."""
    return f"{pin.lower()}_{cell}"


def _inode(cell, node):
    """A node inside the cell's instance."""
    return f"x{cell}.{node}".lower()


def _start(cell, pin):
    """The parameter holding an input's level at the start (0/1): the DC state the
    operating point sees, set per input state for the leakage."""
    return f"s_{pin}_{cell}".lower()


def vddl_side(cell) -> bool:
    """A bench whose behaviour depends on VDDL: a signal pin (input, or the output of a
    high-to-low shifter) in the VDDL domain. Only these get the minimum-VDDL sweep and
    the VDDL points; the others (isolation cells, the hs buffers) draw nothing from VDDL."""
    return "VDDL" in dut(cell).domain.values()


def swing(cell, pin, c, vddl=None):
    return (c.vddl if vddl is None else vddl) if dut(cell).domain[pin] == "VDDL" else c.vpwr


# the netlist each cell's decks are being built from (set by _header, which every deck
# calls first; decks are built one at a time): a damaged copy may lack a state net
_NETLIST = {}


def state_nodes(cell) -> list:
    """Nets inside the cell that drive a gate (its state), from the netlist its decks are
    built from (the cell's own PEX netlist unless a deck named another)."""
    from .engine import _pex
    return _state_nodes(_NETLIST.get(cell) or str(_pex(cell)), dut(cell).subckt)


@lru_cache(maxsize=None)
def _state_nodes(path, subckt):
    from ..netlist import state_nodes as nodes
    return nodes(path, subckt)


def _hn(cell, pin):
    """A node of the cell's held copy (tail decks)."""
    return f"{pin.lower()}_{cell}_held"


def bench(cell, c, held=False):
    """Netlist lines of one cell's bench: own supplies, each input a PWL source (its
    waveform set by `alter` before each analysis), a load capacitor per output. With
    `held`, a copy of the cell held in one input state (DC inputs, set by `alter`), with
    supplies of its own and no loads: beside a tail run, its supply currents are the
    settled ones under the same time steps, taken off the moving copy's."""
    d = dut(cell)
    n = _hn if held else _n
    lines = [f"* {'held copy' if held else 'bench'} {cell}"]
    lines += [f"V{n(cell, s)} {n(cell, s)} 0 {{{s.lower()}}}" for s in SUPPLIES]
    for p in inputs(cell):
        dom = d.domain[p].lower()
        lines.append(f"V{n(cell, p)} {n(cell, p)} 0 0" if held else
                     f"V{n(cell, p)} {n(cell, p)} 0 PWL(0 {{{_start(cell, p)}*{dom}}} "
                     f"1 {{{_start(cell, p)}*{dom}}})")
    if not held:
        lines += [f"C{n(cell, o)} {n(cell, o)} 0 {{cload}}" for o in outputs(cell)]
    node = {p: "0" if s == "VGND" else n(cell, s) for p, s in d.supplies.items()}
    lines.append(f"X{cell}{'_held' if held else ''} "
                 + " ".join(node.get(p, n(cell, p)) for p in d.ports) + f" {d.subckt}")
    return lines


def _header(corner, cells, pex, held=False) -> list:
    c = conditions.corner(corner)
    t = conditions.table()
    _NETLIST.update({x: str(pex[x]) for x in cells})
    nets = list(dict.fromkeys(str(pex[x]) for x in cells))     # kit cells share one file
    lines = [f"* ugdc characterization, corner {corner}",
             f".lib {conditions.models_lib(nets)} {c.models}",
             f".temp {c.temp}",
             f".param vpwr={c.vpwr} vddl={c.vddl} cload=1e-15",
             ".param " + " ".join(f"{_start(x, p)}={plan(x)[0][0][p]}"
                                  for x in cells for p in inputs(x)),
             f".option {t['simulator']['options']}"]
    lines += [f".include {f}" for f in nets]     # checked by models_lib(nets)
    for x in cells:
        lines += bench(x, c) + (bench(x, c, held=True) if held else [])
    return lines


def _end() -> list:
    return ["echo UGDC-DONE", "quit", ".endc", ".end"]


# ---- waveforms ------------------------------------------------------------------------

RAMP_POINTS = (0.0, 0.01, 0.03, 0.1, 0.3, 1.0)
TAIL_STEPS = 100


def _waves(cell, states, starts, ramp, volts) -> list:
    """`alter` lines giving every input of the cell the levels of `states`, moving from
    states[k] to states[k + 1] in a linear ramp (s, 0-100 %) starting at starts[k]."""
    out = []
    for p in inputs(cell):
        v = volts[dut(cell).domain[p]]
        pts = [(0.0, v * states[0][p])]
        for k, t in enumerate(starts):
            if states[k + 1][p] != states[k][p]:
                a, b = v * states[k][p], v * states[k + 1][p]
                # the ramp's own corners, and collinear points near its start: each is a
                # breakpoint after which ngspice takes a step a tenth of the gap to the
                # next, so the first picoseconds of the edge, where the input current
                # jumps, get steps fine enough for the charge integrated from them
                pts += [(t + f * ramp, a + f * (b - a)) for f in RAMP_POINTS]
        if len(pts) == 1:
            pts.append((1.0, pts[0][1]))
        out.append(f"alter @v{_n(cell, p)}[pwl] = [ "
                   + " ".join(f"{t:.6e} {x:.6g}" for t, x in pts) + " ]")
    return out


def _loads(cells, value: str) -> list:
    return [f"alter @c{_n(x, o)}[capacitance] = {value}" for x in cells for o in outputs(x)]


def _volts(c, vddl=None) -> dict:
    return {"VPWR": c.vpwr, "VDDL": c.vddl if vddl is None else vddl}


def ramp_of(slew_ns: float) -> float:
    """The 0-100 % ramp (s) of a linear input whose 20-80 % time is the table's slew."""
    th = conditions.table()["thresholds"]
    return slew_ns * 1e-9 / (th["slew_high"] - th["slew_low"])


# ---- measurements ---------------------------------------------------------------------

@dataclass(frozen=True)
class Capture:
    """One transient's waveforms, written by `wrdata` into the job's folder: `vectors` in
    column order, and the edges measured on them: (cell, Edge, start of its input ramp
    (s), echo tag, what: 'settled' or 'recent', VDDL (V))."""
    file: str
    vectors: tuple
    edges: tuple
    stop: float       # the transient's stop time (s)
    probes: tuple = ()   # (index, ns) of the table's probe times this transient covers
    nodes: tuple = ()    # (cell, its state nodes) of the cells it holds


class Deck(str):
    """A deck's text, with the transients whose waveforms ugdc.char.waves measures."""
    captures: tuple = ()

    corner: str = ""
    probes: list = None       # the probe times measured (ns), when not the table's

    @staticmethod
    def of(text, captures, corner, probes=None):
        d = Deck(text)
        d.captures, d.corner, d.probes = tuple(captures), corner, probes
        return d


def _vectors(cell, e) -> list:
    """What a capture holds of one edge: the moving input, the outputs, the state nodes,
    and the currents of the supplies and of the moving input."""
    vs = [f"v({_n(cell, e.pin)})"] + [f"v({_n(cell, o)})" for o in outputs(cell)]
    vs += [f"v({_inode(cell, nd)})" for nd in state_nodes(cell)]
    return vs + [f"i(v{_n(cell, s)})" for s in list(SUPPLIES) + [e.pin]]


def _capture(caps, moving, what, vddl, stop, probes=(), held=False) -> list:
    """The wrdata line of the transient just run, and its Capture in caps (with `held`,
    the held copies' supply and input currents too)."""
    name = f"tr{len(caps)}.txt"
    vecs, eds = [], []
    for x, e, ts, tag in moving:
        vecs += [v for v in _vectors(x, e) if v not in vecs]
        if held:
            vecs += [f"i(v{_hn(x, s)})" for s in list(SUPPLIES) + [e.pin]]
        eds.append((x, e, ts, tag, what, vddl))
    nodes = tuple((x, tuple(state_nodes(x))) for x in dict.fromkeys(m[0] for m in moving))
    caps.append(Capture(name, tuple(vecs), tuple(eds), stop, tuple(probes), nodes))
    return ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
            f"wrdata {name} " + " ".join(vecs)]


def _tran(stop, steps=50) -> str:
    """A transient to `stop` (s): the print step is the table's; the largest time step a
    fraction of the run (the error control sets the step, tight while anything moves).
    ngspice derives its smallest step (1e-11 x) and the closest two breakpoints it keeps
    apart (5e-5 x) from the largest step: a run that long would merge the fastest
    ramp's corners, which is why an edge runs to `fast_ns` and only its tail on."""
    sim = conditions.table()["simulator"]
    return f"tran {sim['tstep_ns'] * 1e-9:.3e} {stop:.12e} 0 {stop / steps:.6e}"


def _t0():
    return conditions.table()["settle"]["t0_ns"] * 1e-9


def settled_edges(caps, cells, c, i, j, vddl=None, arcs_only=False, tag=None,
                  tail=False) -> list:
    """Control lines: every cell's edges at slew i, load j, one transient per edge index
    (the k-th edge of every cell moves in the k-th transient), each from the DC point of
    its pre-edge state, run to the probe times up to `fast_ns`; `tag` keys the echoes
    (default 'i j'). With `tail`, the same edges run on to the last probe instead, with a
    largest step to match, for the probes after `fast_ns` (ugdc.char.engine.settled)."""
    t = conditions.table()
    st = t["settle"]
    ramp = ramp_of(t["slews"][i])
    volts = _volts(c, vddl)
    tag = tag or f"{i} {j}"
    t0 = _t0()
    pr = [(k, w) for k, w in enumerate(st["probes_ns"])
          if (w >= st["fast_ns"] if tail else w <= st["fast_ns"])]
    stop = t0 + pr[-1][1] * 1e-9 + 1e-9
    out = _loads(cells, f"{t['loads'][j] * 1e-12:.6e}")
    todo = {x: [e for e in edges(x) if e.out or not arcs_only] for x in cells}
    for k in range(max(len(v) for v in todo.values())):
        moving = []
        for x in cells:
            if k < len(todo[x]):
                e = todo[x][k]
                out += _waves(x, [e.pre, e.post], [t0], ramp, volts)
                if tail:        # the held copy in the post-edge state
                    out += [f"alter @v{_hn(x, p)}[dc] = "
                            f"{volts[dut(x).domain[p]] * e.post[p]:.6g}" for p in inputs(x)]
                moving.append((x, e, t0, tag))
            else:       # idle: held at its first state
                out += _waves(x, [plan(x)[0][0]], [], ramp, volts)
        # a tail's largest step: the error control alone does not hold the charges of a
        # slow creep (nanoamperes over milliseconds are below ngspice's charge tolerance),
        # so the run is cut into TAIL_STEPS at most; its charges are taken against the
        # held copy's under the same steps (render_tail)
        out.append(_tran(stop, TAIL_STEPS if tail else 50))
        out += _capture(caps, moving, "settled", volts["VDDL"], stop, pr, held=tail)
        out.append("destroy all")
    return out


def dc_points(cells, c, vddl=None, tag=None) -> list:
    """Operating points, one round per input state (cells with fewer states repeat their
    last): supply and input currents, output levels and state nodes, settled by
    definition. Ends with the circuit reset to its first states (the transients after it
    move the benches by `alter`, which a later reset would undo)."""
    out = []
    sfx = f" {tag}" if tag else ""
    if vddl is not None:
        out += [f"alterparam vddl={vddl}"]
    n = max(len(states_of(x)) for x in cells)
    for r in range(n):
        for x in cells:
            st = states_of(x)
            v = st[min(r, len(st) - 1)]
            out += [f"alterparam {_start(x, p)}={v[p]}" for p in inputs(x)]
        out += ["reset", "op"]
        for x in cells:
            k = min(r, len(states_of(x)) - 1)
            for s in list(SUPPLIES) + list(inputs(x)):
                q = "leak" if s in SUPPLIES else "dcin"
                out.append(f'echo "UGDC {x} {q} {s} {k}{sfx} = $&i(v{_n(x, s)})"')
            for o in outputs(x):
                out.append(f'echo "UGDC {x} dc {o} {k}{sfx} = $&v({_n(x, o)})"')
            for nd in state_nodes(x):
                out.append(f'echo "UGDC {x} dcnode {nd} {k}{sfx} = $&v({_inode(x, nd)})"')
        out.append("destroy all")
    for x in cells:
        out += [f"alterparam {_start(x, p)}={plan(x)[0][0][p]}" for p in inputs(x)]
    if vddl is not None:
        out += [f"alterparam vddl={c.vddl}"]
    return out + ["reset"]


def states_of(cell):
    """The distinct input states, in the order the plan visits them."""
    seen = []
    for v in plan(cell)[0]:
        if v not in seen:
            seen.append(v)
    return seen


# ---- the ideal-source minimum-VDDL sweep (a functional criterion, not a Liberty value)

def states(cell, slot, key, after):
    """Output levels in every slot of the plan, `after` s past its input edge."""
    vectors, _ = plan(cell)
    out = []
    for k in range(len(vectors)):
        t = k * slot + after
        for o in outputs(cell):
            m = f"v_{cell}_{o}_{k}".lower()
            out.append(f"meas tran {m} FIND v({_n(cell, o)}) AT={t:.4e}")
            out.append(f'echo "UGDC {cell} level {o} {k} {key} = $&{m}"')
    return out


def _stop(cell):
    return f"stop_{cell}".lower()


def switched(cell, c, vddl, frac):
    """Control lines after a sweep step's `states`: set the bench's stop flag unless every
    output in every slot is within frac of the rail the cell's function says (the
    criterion of metrics.lowest_vddl)."""
    from ..spec import evaluate, parse_function
    d = dut(cell)
    vectors, _ = plan(cell)
    out = []
    for o, e in d.function.items():
        f = parse_function(e, list(d.inputs))
        rail = vddl if d.domain[o] == "VDDL" else c.vpwr
        for k, v in enumerate(vectors):
            m = f"v_{cell}_{o}_{k}".lower()
            bad = (f"{m} < {(1 - frac) * rail:.6g}" if evaluate(f, v)
                   else f"{m} > {frac * rail:.6g}")
            out += [f"if {bad}", f"let {_stop(cell)} = 1", "end"]
    return out


def sweep(cells, c) -> list:
    """The minimum-VDDL sweep with ideal sources: VDDL down in steps from the corner's,
    the plan's vectors one slot each (`vddl_sweep` in the table), outputs read settle_ns
    after each edge; a bench stops at its first failing step (lower steps cannot change
    its minimum, the lowest VDDL down to which every step switches)."""
    t = conditions.table()
    sw = t["vddl_sweep"]
    slot = sw["slot_ns"] * 1e-9
    side = [x for x in cells if vddl_side(x)]
    if not side:
        return []
    ctl = [f"let {_stop(x)} = 0" for x in side]
    ctl += _loads(cells, f"{t['loads'][0] * 1e-12:.6e}")
    n = int(round((c.vddl - sw["floor"]) / sw["step"]))
    stop = max(len(plan(x)[0]) for x in side) * slot + t["simulator"]["tstep_ns"] * 1e-9
    sim = t["simulator"]
    for k in range(n + 1):
        v = round(c.vddl - k * sw["step"], 4)
        alive = " | ".join(f"{_stop(x)} = 0" for x in side)
        ctl += [f"if {alive}"]
        for x in side:
            ctl.append(f"alter @v{_n(x, 'VDDL')}[dc] = {v:.6g}")
            vectors = plan(x)[0]
            ctl += _waves(x, vectors, [k * slot for k in range(1, len(vectors))],
                          ramp_of(t["slews"][0]), _volts(c, v))
        ctl.append(f"tran {sim['tstep_ns'] * 1e-9:.3e} {stop:.4e} 0 {sim['tstep_ns'] * 1e-9:.3e}")
        for x in side:
            ctl += states(x, slot, f"vddl={v}", sw["settle_ns"] * 1e-9)
            ctl += switched(x, c, v, sw["rail_frac"])
        ctl += ["destroy all", "end"]
    return ctl + [f"alter @v{_n(x, 'VDDL')}[dc] = {c.vddl:.6g}" for x in side]


# ---- the decks ------------------------------------------------------------------------

def render(corner: str, cells: list, pex: dict, points=None, extras=True) -> Deck:
    """The settled deck of one corner for cells (pex[cell] their netlists): every (slew,
    load) point, or only `points` [(i, j)]; with extras, the pins' own edges, and (where
    they apply) the VDDL plot points and the minimum-VDDL sweep."""
    c = conditions.corner(corner)
    t = check_table()
    caps = []
    lines = _header(corner, cells, pex)
    ctl = [".control", THREADS, "set noaskquit"] + dc_points(cells, c)
    for i in range(len(t["slews"])):
        for j in range(len(t["loads"])):
            if points is not None and (i, j) not in points:
                continue
            # the pins' own edges (no output moves) at the smallest load
            ctl += settled_edges(caps, cells, c, i, j, arcs_only=not (extras and j == 0))
    side = [x for x in cells if vddl_side(x)]
    if extras and side and c.quoted:
        from .metrics import LOAD_J, SLEW_I
        for vd in t["vddl_points"]:
            # a cell that does not switch (or settle) at some VDDL leaves that point empty
            ctl += dc_points(side, c, vddl=vd, tag=f"vddl={vd}")
            ctl += [f"alter @v{_n(x, 'VDDL')}[dc] = {vd:.6g}" for x in side]
            ctl += settled_edges(caps, side, c, SLEW_I, LOAD_J, vddl=vd, arcs_only=True,
                                 tag=f"vddl={vd} _")
            ctl += [f"alter @v{_n(x, 'VDDL')}[dc] = {c.vddl:.6g}" for x in side]
    if extras and corner == t["vddl_sweep"]["corner"]:
        ctl += sweep(cells, c)
    return Deck.of("\n".join(lines + ctl + _end()) + "\n", caps, corner)


def render_tail(corner: str, cells: list, pex: dict, extras=True) -> Deck:
    """The tails of render's edges, a job of its own: each edge once more at each slew
    (at the smallest load: what happens past fast_ns depends on the input's edge rate, a
    fast edge kicks a slow node further, but not on the load the output has long since
    charged) run on to the last probe, beside a copy of the cell held in the post-edge
    state whose supply currents, under the same time steps, are taken off (the settled
    current over a window of milliseconds is far larger than the creep measured)."""
    c = conditions.corner(corner)
    t = check_table()
    caps = []
    lines = _header(corner, cells, pex, held=True)
    ctl = [".control", THREADS, "set noaskquit"]
    for i in range(len(t["slews"])):
        ctl += settled_edges(caps, cells, c, i, 0, arcs_only=not extras, tag=f"tail {i}",
                             tail=True)
    side = [x for x in cells if vddl_side(x)]
    if extras and side and c.quoted:
        from .metrics import SLEW_I
        for vd in t["vddl_points"]:
            sup = [f"alter @v{f(x, 'VDDL')}[dc] = {{}}" for x in side for f in (_n, _hn)]
            ctl += [a.format(f"{vd:.6g}") for a in sup]
            ctl += settled_edges(caps, side, c, SLEW_I, 0, vddl=vd, arcs_only=True,
                                 tag=f"vddl={vd} tail", tail=True)
            ctl += [a.format(f"{c.vddl:.6g}") for a in sup]
    return Deck.of("\n".join(lines + ctl + _end()) + "\n", caps, corner)


def arc_edges(cell) -> list:
    """(rise, fall): each arc's two settled edges, by the output's edge."""
    out = {}
    for e in edges(cell):
        if e.out:
            out.setdefault((e.pin, e.out), {})[e.out_edge] = e
    return [(d["rise"], d["fall"]) for d in out.values()]


def _recent_lines(caps, cells, c, spacing) -> list:
    """Control lines of the recent history: per arc and point one transient from the DC
    point of the rising edge's post-edge state: a settled fall, then the rise and the
    fall again, each spacing[(cell, arc, i, j)] = (h1, h2, tail) s after the one before;
    the last two are measured (delay and transition)."""
    t = conditions.table()
    t0 = _t0()
    ctl = []
    for i, j in sorted({(i, j) for (_, _, i, j) in spacing}):
        ramp = ramp_of(t["slews"][i])
        ctl += _loads(cells, f"{t['loads'][j] * 1e-12:.6e}")
        todo = {x: [rf for rf in arc_edges(x) if (x, rf[0].pin + "." + rf[0].out, i, j)
                    in spacing] for x in cells}
        for k in range(max(len(v) for v in todo.values())):
            moving, stop = [], 0.0
            for x in cells:
                if k < len(todo[x]):
                    r, f = todo[x][k]
                    h1, h2, tail = spacing[(x, f"{r.pin}.{r.out}", i, j)]
                    ctl += _waves(x, [r.post, f.post, r.post, f.post],
                                  [t0, t0 + h1, t0 + h1 + h2], ramp, _volts(c))
                    moving += [(x, r, t0 + h1, f"{i} {j}"), (x, f, t0 + h1 + h2, f"{i} {j}")]
                    stop = max(stop, t0 + h1 + h2 + ramp + tail)
                else:
                    ctl += _waves(x, [plan(x)[0][0]], [], ramp, _volts(c))
            if moving:
                ctl.append(_tran(stop))
                ctl += _capture(caps, moving, "recent", c.vddl, stop)
                ctl.append("destroy all")
    return ctl


def render_recent(corner: str, cells: list, pex: dict, spacing: dict) -> Deck:
    """The recent history at the points spacing names (_recent_lines)."""
    c = conditions.corner(corner)
    caps = []
    ctl = [".control", THREADS, "set noaskquit"] + _recent_lines(caps, cells, c, spacing)
    return Deck.of("\n".join(_header(corner, cells, pex) + ctl + _end()) + "\n", caps,
                   corner)


MAX_CAP_STEPS = 4     # secant steps from the starting bracket


def _cross(node, val, td, edge):
    return f"v({node}) VAL={val:.6g} TD={td:.4e} {edge.upper()}=1"


def _max_cap_lines(cell, c, bracket) -> list:
    """The load where the slower output transition of the cell's arcs, each edge from its
    settled start at the largest slew, reaches max_transition: secant steps from
    bracket = ((load, worst transition), (load, worst transition)) (F, s), each step
    simulated; the last load and the transition simulated there are echoed."""
    t = conditions.table()
    th = t["thresholds"]
    lim = t["max_transition_ns"] * 1e-9
    t0 = _t0()
    ramp = ramp_of(t["slews"][-1])
    arcs = [e for e in edges(cell) if e.out]
    (ca, wa), (cb, wb) = bracket
    ctl = [f'set ca = "{ca:.6e}"', f'set cb = "{cb:.6e}"', f'set wa = "{wa:.6e}"',
           f'set wb = "{wb:.6e}"']
    # long enough for the slowest transition this search can meet (a few times the limit)
    stop = t0 + ramp + 20 * lim
    for k in range(MAX_CAP_STEPS):
        ctl += [f"let cmax = $cb + ($cb - $ca) * ({lim:.6e} - $wb) / ($wb - $wa)",
                'set cmaxv = "$&cmax"'] + _loads([cell], "$cmaxv")
        names = []
        for n, e in enumerate(arcs):
            ctl += _waves(cell, [e.pre, e.post], [t0], ramp, _volts(c))
            ctl.append(_tran(stop))
            vout = swing(cell, e.out, c)
            lo, hi = th["slew_low"] * vout, th["slew_high"] * vout
            a, b = (lo, hi) if e.out_edge == "rise" else (hi, lo)
            m = f"x{n}"
            ctl += [f"meas tran {m} TRIG {_cross(_n(cell, e.out), a, t0, e.out_edge)} "
                    f"TARG {_cross(_n(cell, e.out), b, t0, e.out_edge)}",
                    f'set v{m} = "$&{m}"', "destroy all"]
            names.append(m)
        ctl.append(f"let w_{k} = $v{names[0]}")
        for m in names[1:]:
            ctl += [f"if $v{m} > w_{k}", f"let w_{k} = $v{m}", "end"]
        ctl += ['set ca = "$cb"', 'set wa = "$wb"', 'set cb = "$cmaxv"',
                f'set wb = "$&w_{k}"']
    return ctl + [f'echo "UGDC {cell} max_capacitance = $cb"',
                  f'echo "UGDC {cell} transition_at_max_capacitance = $wb"']


def render_second(corner: str, cell: str, pex: dict, spacing: dict, bracket) -> Deck:
    """The round after the settled one, in one job: the recent history at the points
    spacing names, and the max_capacitance search."""
    c = conditions.corner(corner)
    caps = []
    ctl = [".control", THREADS, "set noaskquit"] + _recent_lines(caps, [cell], c, spacing)
    ctl += _max_cap_lines(cell, c, bracket)
    return Deck.of("\n".join(_header(corner, [cell], pex) + ctl + _end()) + "\n", caps,
                   corner)


def check_table():
    """The table's settle section, checked where the decks read it."""
    t = conditions.table()
    pr = t["settle"]["probes_ns"]
    if sorted(pr) != pr or pr[0] <= 0:
        raise UgdcError("corners.yaml: settle probes_ns must rise from above 0")
    if t["settle"]["fast_ns"] not in pr:
        raise UgdcError("corners.yaml: settle fast_ns must be one of the probe times")
    if pr[-1] * 1e-9 <= ramp_of(t["slews"][-1]):
        raise UgdcError("corners.yaml: the last settle probe must lie past the slowest ramp")
    return t
