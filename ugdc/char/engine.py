"""Characterization jobs: one ngspice process per (corner, bench), each loading the
(trimmed) models once, run in a pool of workers sized to the machine; their UGDC lines are
read into build/char/<corner>.json in the contract ugdc.liberty reads.

Workers: the usable cores (os.sched_getaffinity), or $UGDC_JOBS. Every deck sets
ngspice's OpenMP threads to one (deck.THREADS): by default ngspice keeps a second thread
spinning beside the simulating one, and two such processes on two cores ran >10x slower
than either alone (measured here). A job has no time limit: each analysis is bounded by
ngspice's own counts (iterations per time point, smallest step) and an analysis that
gives up fails the job; a failed job names its corner and cell, stops the run, and
nothing is written from a partial run. A finished job's lines are kept under
build/char/jobs/, keyed by the hash of everything it reads (deck, netlists, models,
ngspice), and reused while that key holds."""
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

from .. import paths
from ..cells import all_cells
from ..errors import UgdcError
from ..fsio import write_text_atomic
from . import conditions, deck, waves
from .dut import dut, is_kit, kit_keys, kit_netlist
from .stimulus import edges, inputs, outputs, plan

# names of the jobs reused from build/char/jobs/ in this process (a timing is only a
# measurement when this is empty)
REUSED = []


def char_cells(cells=None) -> list:
    """Cells with signal inputs (a tap has nothing to characterize)."""
    return [c for c in (cells or all_cells()) if is_kit(c) or inputs(c)]


def rated(cell: str, corner: str) -> bool:
    """A cell is characterized at a corner whose VDDL is at or above its minimum at the
    corner's PVT (ugdc.char.points.cell_min: the worst over the minimum-VDDL conditions
    the PVT covers, mismatch included): below it the library states no behaviour, and
    its Liberty file leaves the cell out. Kit cells and cells that are not shifters:
    everywhere."""
    if is_kit(cell):
        return True
    from .points import cell_min
    c = conditions.corner(corner)
    low = cell_min(cell, c.pvt)
    return low is None or c.vddl >= low - 1e-9


def cells_at(corner: str, cells=None) -> list:
    """char_cells() rated at the corner."""
    return [x for x in char_cells(cells) if rated(x, corner)]


def result_path(corner: str):
    return paths.BUILD / "char" / f"{corner}.json"


def workers() -> int:
    """Pool size: $UGDC_JOBS, else the cores this process may run on."""
    env = os.environ.get("UGDC_JOBS")
    if env:
        if not env.isdigit() or int(env) < 1:
            raise UgdcError(f"UGDC_JOBS={env!r}: give a positive number of workers")
        return int(env)
    return len(os.sched_getaffinity(0))


def work(deck_text: str) -> int:
    """Analyses in a deck (transients and operating points), the pool's order: the
    longest first (a settled edge's transient runs on for decades in few steps, so its
    simulated time says little of its cost)."""
    return len(re.findall(r"^(?:tran|op)\b", deck_text, re.M))


SPICEINIT = paths.REPO / "char" / "spiceinit"


def _job_key(deck_text: str) -> str:
    """Hash of what a deck's result depends on: its text, the files it includes or
    loads, the simulator's start-up file, the waveform measurements, and the ngspice
    binary."""
    h = hashlib.sha256(deck_text.encode())
    for m in re.finditer(r"^\.(?:include|lib) (\S+)", deck_text, re.M):
        h.update(open(m.group(1), "rb").read())
    h.update(SPICEINIT.read_bytes())
    h.update(Path(waves.__file__).read_bytes())
    ng = paths.tool("ngspice")
    h.update(f"{ng} {os.stat(ng).st_mtime_ns}".encode())
    return h.hexdigest()[:16]


def run_folder(name: str) -> Path:
    """A job's own folder, holding the project's .spiceinit (the kit's recommended
    settings and one thread; nothing from HOME): ngspice reads .spiceinit from the
    folder it runs in."""
    d = paths.BUILD / "char" / "run" / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    shutil.copyfile(SPICEINIT, d / ".spiceinit")
    return d


def _run_ngspice(deck_text: str, name: str, what: str = None) -> str:
    """Run one deck (reused from build/char/jobs/ when nothing it reads has changed) in its
    own folder; a deck with captured transients (deck.Deck) gets their measurements
    appended (ugdc.char.waves). `what` names the job in errors (default: its name)."""
    what = what or name
    jobs = paths.BUILD / "char" / "jobs"
    jobs.mkdir(parents=True, exist_ok=True)
    cache = jobs / f"{name}.{_job_key(deck_text)}.out"
    if cache.is_file():
        REUSED.append(name)
        return cache.read_text()
    d = run_folder(name)
    sp = d / f"{name}.sp"
    write_text_atomic(sp, deck_text)
    env = {k: v for k, v in os.environ.items() if k != "HOME"}
    env["HOME"] = str(d)          # no ~/.spiceinit of whoever runs it
    # bounded by counts, not seconds: each analysis by ngspice's own iteration limit per
    # time point and smallest step, past which it gives up (a named failure below)
    p = subprocess.run([paths.tool("ngspice"), "-b", sp.name], cwd=d, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL, env=env)
    out = p.stdout + p.stderr
    write_text_atomic(d / f"{name}.log", out)
    if "UGDC-DONE" not in out:
        last = [l for l in out.splitlines() if l.strip()][-1:] or ["no output"]
        raise UgdcError(f"ngspice {what} stopped early (exit {p.returncode}): {last[0]}")
    why = [l for l in out.splitlines() if "Timestep too small" in l or "aborted" in l]
    if why:        # ngspice goes on after an analysis gives up: the job must not
        raise UgdcError(f"ngspice {what}: an analysis gave up: {why[0].strip()[:200]}")
    caps = getattr(deck_text, "captures", ())
    if caps:
        try:
            out += "\n".join(waves.measure(d, caps, deck_text.corner, deck_text.probes)) + "\n"
        except UgdcError as e:
            raise UgdcError(f"ngspice {what}: {e}")
    for old in jobs.glob(f"{name}.*.out"):
        old.unlink()
    write_text_atomic(cache, out)
    shutil.rmtree(d)          # the waveforms are large; the log is in the cached output
    return out


def _values(out: str) -> dict:
    """{(cell, quantity, *keys): float} from the echoed lines ('UGDC keys = value'); a
    failed meas echoes no value, and is a failure of that cell's characterization, named
    (ours; a kit cell outside its own rated range may leave points unmeasured)."""
    vals, bad = {}, []
    for line in out.splitlines():
        if not line.startswith("UGDC ") or line.startswith("UGDC-"):
            continue
        left, _, right = line.partition(" = ")
        key = tuple(left.split()[1:])
        try:
            vals[key] = float(right.strip())
        except ValueError:
            bad.append(" ".join(key))
            vals[key] = None
    return vals, bad


def _pex(x, pex=None):
    """The netlist a bench includes: a given copy, the kit's, or our cell's PEX."""
    if pex and x in pex:
        return pex[x]
    if is_kit(x):
        return kit_netlist(x)
    from ..extract import pex_netlist
    return pex_netlist(x)          # extracted again when older than the GDS or CDL


def _job_name(corner, key, tag=None):
    return f"char_{corner}_{key}" + (f"_{tag}" if tag else "")


def run_jobs(jobs, reuse=True, progress=True, seconds=None) -> dict:
    """jobs: {(corner, key): (deck text, name)} -> {(corner, key): ngspice output}, in a
    pool of workers(); the first failure cancels the rest and is raised, naming its job.
    `seconds`, a dict, receives each job's wall time."""
    total, done, outs = len(jobs), 0, {}

    def one(jk):
        text, name = jobs[jk]
        t0 = time.monotonic()
        out = _run_ngspice(text, name, f"{jk[0]} {jk[1]}") if reuse else \
            _run_fresh(text, name, f"{jk[0]} {jk[1]}")
        return out, time.monotonic() - t0

    with ThreadPoolExecutor(min(workers(), max(total, 1))) as ex:
        # longest first, so no long job starts last (order of work)
        order = sorted(jobs, key=lambda jk: -work(jobs[jk][0]))
        futs = {ex.submit(one, jk): jk for jk in order}
        pending = set(futs)
        while pending:
            fin, pending = wait(pending, return_when=FIRST_COMPLETED)
            for f in fin:
                if f.exception() is not None:
                    for p in pending:
                        p.cancel()
                    raise f.exception()
                jk = futs[f]
                outs[jk], secs = f.result()
                if seconds is not None:
                    seconds[jk] = secs
                done += 1
                if progress:
                    print(f"char: {jk[0]} {jk[1]} {secs:.1f} s ({done}/{total})",
                          file=sys.stderr, flush=True)
    return outs


def _run_fresh(deck_text, name, what):
    """_run_ngspice without reuse (bench-char times real runs)."""
    d = paths.BUILD / "char" / "jobs"
    for old in d.glob(f"{name}.*.out"):
        old.unlink()
    return _run_ngspice(deck_text, name, what)


def _dc_key(x, q, name, k, vtag=None):
    return (x, q, name, str(k)) + ((vtag,) if vtag else ())


class NotSettled(UgdcError):
    """An edge measured at every probe that never came within the settle limits."""


def settled(x, c, vals, e, tag: str, vtag=None) -> tuple:
    """(window s, {rail or moving input: charge delivered over the window less the
    settled current's share (C, as ngspice's source current)}, {output: volts at the
    window's end}) of a settled edge echoed under `tag`: the window ends at the first
    probe where every state node and output is within node_frac x VPWR of its DC value
    in the post-edge state and every current within current_rel of its DC value or
    current_abs (corners.yaml `settle`). None if the edge was not measured (a cell that
    does not switch at a VDDL plot point); a named error if it never settles."""
    st = conditions.table()["settle"]
    k_post = deck.states_of(x).index(e.post)
    ref = {nd: vals.get(_dc_key(x, "dcnode", nd, k_post, vtag)) for nd in deck.state_nodes(x)}
    ref.update({o: vals.get(_dc_key(x, "dc", o, k_post, vtag)) for o in outputs(x)})
    cur = {s: vals.get(_dc_key(x, "leak", s, k_post, vtag)) for s in deck.SUPPLIES}
    cur[e.pin] = vals.get(_dc_key(x, "dcin", e.pin, k_post, vtag))
    if None in ref.values() or None in cur.values():
        raise UgdcError(f"{x} ({c.name}): no DC point of state {e.post}")
    # probes up to fast_ns from the edge's own run; later ones from its tail run, whose
    # charge since fast_ns is added to the own run's up to there
    head = tag.split()
    # the tail run of the same edge at the same slew (vddl plot points: their own)
    tail = ["tail", head[0]] if len(head) == 2 and head[0].isdigit() else [head[0], "tail"]
    kf = st["probes_ns"].index(st["fast_ns"])
    for k, w in enumerate(st["probes_ns"]):
        pk = (x, "at", e.id, *(head if k <= kf else tail), str(k))
        v = {n: vals.get(pk + (f"v:{n}",)) for n in ref}
        i = {s: vals.get(pk + (f"i:{s}",)) for s in cur}
        if None in v.values() or None in i.values():
            return None
        if all(abs(v[n] - ref[n]) <= st["node_frac"] * c.vpwr for n in ref) and all(
                abs(i[s] - cur[s]) <= max(st["current_rel"] * abs(cur[s]), st["current_abs"])
                for s in cur):
            win = w * 1e-9
            if k <= kf:
                q = {s: vals[pk + (f"q:{s}",)] - cur[s] * win for s in cur}
            else:       # the own run's excess up to fast_ns, then the tail's against its
                fa = (x, "at", e.id, *head, str(kf))       # held copy's
                fb = (x, "at", e.id, *tail, str(kf))
                q = {s: vals[fa + (f"q:{s}",)] - cur[s] * st["fast_ns"] * 1e-9
                     + vals[pk + (f"d:{s}",)] - vals[fb + (f"d:{s}",)] for s in cur}
            return win, q, {o: v[o] for o in outputs(x)}
    raise NotSettled(f"{x} ({c.name}): edge {e.id} at {tag} not settled "
                     f"{st['probes_ns'][-1]:g} ns after it (corners.yaml settle)")


def _arc_edges(x, a):
    """The settled edges of arc a: {output edge: Edge} (deck.arc_edges' pair)."""
    r, f = next(rf for rf in deck.arc_edges(x) if (rf[0].pin, rf[0].out) == (a.related, a.pin))
    return {"rise": r, "fall": f}


def _grid(vals, cell, q, a, t, scale=1.0, f=None, prefix=""):
    rows = []
    for i in range(len(t["slews"])):
        row = []
        for j in range(len(t["loads"])):
            v = vals.get((cell, prefix + q, a.related, a.pin, str(i), str(j)))
            if v is None and (is_kit(cell) or prefix):
                row.append(None)     # a kit cell outside its range; a point not re-run
                continue
            if v is None:
                raise UgdcError(f"{cell}: {q} {a.related}->{a.pin} not measured at slew "
                                f"{t['slews'][i]} ns, load {t['loads'][j]} pF")
            row.append(f(v, i, j) if f else v * scale)
        rows.append(row)
    return rows


def _energy_grid(x, c, t, vals, a, e, s, points):
    """Internal energy (pJ) of arc edge e on rail s over the table, from settled windows:
    the rail's energy less, on a rising output, the load's C V^2 on its own rail (the
    switching power Liberty counts apart)."""
    volts = {"VPWR": c.vpwr, "VDDL": c.vddl}
    out_v = deck.swing(x, a.pin, c)
    rows = []
    for i in range(len(t["slews"])):
        row = []
        for j in range(len(t["loads"])):
            if (i, j) not in points:
                row.append(None)
                continue
            w = settled(x, c, vals, e, f"{i} {j}")
            if w is None:
                if is_kit(x):
                    row.append(None)
                    continue
                raise UgdcError(f"{x} ({c.name}): {e.id} not measured at {i} {j}")
            load_e = t["loads"][j] * 1e-12 * out_v ** 2 if (
                e.out_edge == "rise" and dut(x).domain[a.pin] == s) else 0.0
            row.append((-w[1][s] * volts[s] - load_e) * 1e12)
        rows.append(row)
    return rows


def _points(x, t):
    n, m = len(t["slews"]), len(t["loads"])
    return kit_points() if is_kit(x) else [(i, j) for i in range(n) for j in range(m)]


def _cell(x, c, t, vals, bad):
    """One bench's results from its settled job's values."""
    _, arcs = plan(x)
    # the sweeps may fail by design (a cell stops switching at low VDDL): not here
    mine = [b for b in bad if b.split()[0] == x and "vddl=" not in b and not is_kit(x)]
    if mine:
        raise UgdcError(f"{x} ({c.name}): measurement failed: {mine[0]}")
    volts = {"VPWR": c.vpwr, "VDDL": c.vddl}
    pts = _points(x, t)
    cell = {"pins": {}, "arcs": [], "leakage": [], "dc": [], "truth": [], "vddl_sweep": {}}
    for a in arcs:
        arc = {"related_pin": a.related, "pin": a.pin, "timing_sense": a.sense,
               "when": None}
        for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            arc[q] = _grid(vals, x, q, a, t, 1e9)
        eds = _arc_edges(x, a)
        arc["internal_power"] = {s: {oe: _energy_grid(x, c, t, vals, a, e, s, pts)
                                     for oe, e in eds.items()} for s in deck.SUPPLIES}
        cell["arcs"].append(arc)
        # input capacitance: the charge into the pin over its edge's settled window less
        # the settled current's share, over its swing, at the second slew and the
        # smallest load
        vin = deck.swing(x, a.related, c)
        pin = cell["pins"].setdefault(a.related, {})
        for e in eds.values():
            w = settled(x, c, vals, e, "1 0")
            pin.setdefault(f"{e.in_edge}_capacitance", abs(w[1][a.related]) / vin * 1e12)
    if not is_kit(x):        # the comparison quotes no pin power of a kit cell
        _pin_power(x, c, t, vals, cell, volts)
    for k, v in enumerate(deck.states_of(x)):
        lk = {"when": "&".join(p if v[p] else f"!{p}" for p in inputs(x))}
        floor = t["leakage_floor_nW"]
        for s in deck.SUPPLIES:   # current out of the supply's + terminal, as power
            p = -vals[(x, "leak", s, str(k))] * volts[s] * 1e9
            if abs(p) < floor:
                continue          # no path from this rail: numerical noise, not leakage
            # a rail may take current back (a VDDL p+ drain in the VPWR nwell leaks from
            # the well into VDDL): kept, the state's total is what must be positive
            lk[s] = p
        if not is_kit(x) and sum(v for q, v in lk.items() if q != "when") <= 0:
            raise UgdcError(f"{x} ({c.name}): no leakage in state {lk['when']} "
                            "(a leakage <= 0 is a measurement error)")
        cell["leakage"].append(lk)
        cell["dc"].append({"inputs": v, "volts": {o: vals[(x, "dc", o, str(k))]
                                                   for o in outputs(x)}})
    # the truth table after every edge: the outputs at the end of its settled window
    for e in edges(x):
        w = settled(x, c, vals, e, "0 0")
        cell["truth"].append({"inputs": e.post, "volts": w[2]})
    cell["vddl_sweep"] = _sweep(x, vals)
    cell["vs_vddl"] = _vs_vddl(x, c, t, vals, arcs)
    return cell


def _pin_power(x, c, t, vals, cell, volts):
    """An input's own energy (pJ) per rail and input slew, from its settled edges that
    change no output (stimulus.edges with no output): the supply's energy over the
    window less the settled current's, at the smallest load. Only rails whose energy
    passes the table's floor somewhere."""
    by_pin = {}
    for e in edges(x):
        if not e.out:
            by_pin.setdefault(e.pin, {})[e.in_edge] = e
    for p, eds in by_pin.items():
        if set(eds) != {"rise", "fall"}:
            continue
        when = {q: v for q, v in eds["rise"].post.items() if q != p}
        rails = {}
        for s in deck.SUPPLIES:
            en = {edge: [-settled(x, c, vals, e, f"{i} 0")[1][s] * volts[s] * 1e12
                         for i in range(len(t["slews"]))] for edge, e in eds.items()}
            if any(abs(v) > t["pin_power_floor_pJ"] for r in en.values() for v in r):
                rails[s] = en
        if rails:
            cell["pins"].setdefault(p, {})["internal_power"] = {
                "when": "&".join(q if v else f"!{q}" for q, v in when.items()), **rails}


def _vs_vddl(x, c, t, vals, arcs):
    """{vddl: {arc 'A->X': {cell_rise, cell_fall (ns), energy (pJ per cycle)}}} at the
    quoted slew and load, each edge settled; None where the cell did not switch; {} for
    a bench that does not depend on VDDL (deck.vddl_side) or a corner not quoted."""
    if not deck.vddl_side(x) or not c.quoted:
        return {}
    out = {}
    for vd in t["vddl_points"]:
        volts = {"VPWR": c.vpwr, "VDDL": vd}
        row = {}
        for a in arcs:
            k = (a.related, a.pin, f"vddl={vd}", "_")
            d = {q: vals.get((x, q) + k) for q in ("cell_rise", "cell_fall")}
            try:
                ws = [settled(x, c, vals, e, f"vddl={vd} _", f"vddl={vd}")
                      for e in _arc_edges(x, a).values()]
            except NotSettled:       # switched but never settled there: not a point
                ws = [None]          # (any other error, a missing DC point, is raised)
            ok = None not in ws and None not in d.values()
            row[f"{a.related}->{a.pin}"] = {
                "cell_rise": d["cell_rise"] * 1e9 if ok else None,
                "cell_fall": d["cell_fall"] * 1e9 if ok else None,
                # supply energy over a rise and a fall; the load's C V^2 is in it
                "energy": sum(-w[1][s] * volts[s] for w in ws for s in deck.SUPPLIES) * 1e12
                if ok else None}
        out[str(vd)] = row
    return out


def _sweep(x, vals) -> dict:
    """{vddl: [[output volts per slot]]} from the ss sweep lines (None where unmeasured)."""
    sweep = {}
    for key, v in vals.items():
        if len(key) == 5 and key[0] == x and key[1] == "level" and key[4].startswith("vddl="):
            vd = key[4].split("=")[1]
            sweep.setdefault(vd, {}).setdefault(key[2], {})[int(key[3])] = v
    return sweep


# ---- histories and max_capacitance (the rounds after the settled one) -----------------

def _spacing(x, c, t, vals, points) -> dict:
    """{(cell, arc 'A.X', i, j): (h1, h2, tail)} of the recent runs at `points`: after a
    settled fall, the rise's ramp starts recent_ns after the fall's output reached 10 % of
    its rail (its settled t90 at the same point, counted from the input's 50 %) and
    after the fall's own ramp ended; the fall again likewise after the rise; the run
    lasts `tail` past the last ramp (two of the fall's settled t90 and a nanosecond)."""
    rec = t["history"]["recent_ns"] * 1e-9
    out = {}
    for r, f in deck.arc_edges(x):
        for i, j in points:
            ramp = deck.ramp_of(t["slews"][i])
            t9 = {q: vals.get((x, f"t90_{q}", r.pin, r.out, str(i), str(j)))
                  for q in ("rise", "fall")}
            if None in t9.values():
                raise UgdcError(f"{x} ({c.name}): no t90 of {r.pin}->{r.out} at {i} {j}")
            gap = {q: max(ramp, ramp / 2 + v) + rec for q, v in t9.items()}
            out[(x, f"{r.pin}.{r.out}", i, j)] = (gap["fall"], gap["rise"],
                                                  2 * t9["fall"] + 1e-9)
    return out


def _bracket(x, c, t, vals) -> tuple:
    """Two (load F, worst transition s) pairs at the largest slew from the settled table:
    those either side of max_transition where the table crosses it, else its last two."""
    lim, loads, i = t["max_transition_ns"] * 1e-9, t["loads"], len(t["slews"]) - 1
    worst = []
    for j in range(len(loads)):
        w = [vals.get((x, f"{oe}_transition", a.related, a.pin, str(i), str(j)))
             for a in plan(x)[1] for oe in ("rise", "fall")]
        if None in w:
            raise UgdcError(f"{x} ({c.name}): transition not measured at {i} {j}")
        worst.append(max(w))
    if worst[0] >= lim:
        raise UgdcError(f"{x} ({c.name}): output transition above {t['max_transition_ns']} ns "
                        f"at the smallest load {loads[0]} pF")
    j = next((j for j in range(1, len(loads)) if worst[j] >= lim), len(loads) - 1)
    return (loads[j - 1] * 1e-12, worst[j - 1]), (loads[j] * 1e-12, worst[j])


def memory(x, c, t, vals, recent, points) -> dict:
    """The largest relative difference between a cell's two histories over the delay and
    transition entries at `points`, and where: {'rel', 'where'}."""
    worst = {"rel": 0.0, "where": ""}
    for a in plan(x)[1]:
        for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            for i, j in points:
                k = (a.related, a.pin, str(i), str(j))
                s, r = vals.get((x, q) + k), recent.get((x, "recent_" + q) + k)
                if s is None or r is None:
                    raise UgdcError(f"{x} ({c.name}): {q} {a.related}->{a.pin} at {i} {j} "
                                    "not measured in both histories")
                rel = abs(r - s) / s
                if rel > worst["rel"]:
                    worst = {"rel": rel, "where": f"{a.related}->{a.pin} {q} [{i}][{j}]"}
    return worst


def apply_history(x, c, t, cell, vals, recent):
    """Where the two histories differ by more than memory_rel, the slow and typical files
    hold the larger delay and transition, the fast files the smaller; else the settled
    value. Records the cell's memory in cell['memory']."""
    h = t["history"]
    fast = c.pvt in h["fast_pvts"]
    n, m = len(t["slews"]), len(t["loads"])
    worst = memory(x, c, t, vals, recent, [(i, j) for i in range(n) for j in range(m)])
    for arc, a in zip(cell["arcs"], plan(x)[1]):
        for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            r = _grid(recent, x, q, a, t, 1e9, prefix="recent_")
            for i in range(n):
                for j in range(m):
                    s = arc[q][i][j]
                    if abs(r[i][j] - s) > h["memory_rel"] * s:
                        arc[q][i][j] = min(s, r[i][j]) if fast else max(s, r[i][j])
    cell["memory"] = {**worst, "holds": "smaller" if fast else "larger"}


def _names(at, x, what):
    return f"char_{at}_{x}" + (f"_{what}" if what else "")


def plan_jobs(cells=None, corners=None) -> tuple:
    """({job key: (deck, name)}, {(corner, bench): job key}) of the settled round. A bench
    with a VDDL-domain pin gets a job per corner; one without (isolation cells, hs
    buffers) one per PVT, shared by the PVT's VDDL points. The kit's cells run at the
    quoted corners only, at kit_points()."""
    ours = char_cells(cells)
    jobs, use = {}, {}
    for n in corners or conditions.corners():
        c = conditions.corner(n)
        for x in [x for x in ours if rated(x, n)] + (kit_keys() if c.quoted else []):
            at = n if deck.vddl_side(x) else _shared_name(c.pvt)
            if (at, x) not in jobs:
                pts = kit_points() if is_kit(x) else None
                jobs.update(_settled_jobs(at, x, {x: _pex(x)}, _names(at, x, None), pts))
            use[(n, x)] = (at, x)
    return jobs, use


def settled_values(corner, cell, points=None, extras=True, name=None) -> dict:
    """The echoed values of one cell's settled round at a corner (its edges' runs and
    their tails joined): what engine.settled reads."""
    pex = {cell: _pex(cell)}
    jobs = _settled_jobs(corner, cell, pex, name or _names(corner, cell, "values"), points,
                         extras)
    vals = {}
    for o in run_jobs(jobs, progress=False).values():
        v, bad = _values(o)
        if bad:
            raise UgdcError(f"{cell} ({corner}): measurement failed: {bad[0]}")
        vals.update(v)
    return vals


def _settled_jobs(at, x, pex, name, points=None, extras=True) -> dict:
    """The settled round of a bench: its edges (render) and their tails (render_tail),
    two jobs, run side by side; characterize() joins their values."""
    return {(at, x): (deck.render(at, [x], pex, points=points, extras=extras), name),
            (at, f"{x} tail"): (deck.render_tail(at, [x], pex), name + "_tail")}


def characterize(jobs, reuse=True, pex=None) -> dict:
    """Every round for the settled jobs {(corner, bench): (deck, name)}: the settled one;
    then, for our cells, the recent history at the probe points and the max_capacitance
    search; then the recent history over the whole table of every bench with memory.
    {(corner, bench): results of the bench (engine._cell)}."""
    t = conditions.table()
    h = t["history"]
    probe = [tuple(p) for p in h["probe_points"]]
    n, m = len(t["slews"]), len(t["loads"])
    net = lambda x: {x: _pex(x, pex)}
    outs = run_jobs(jobs, reuse)
    vals = {}
    for (at, x), o in outs.items():          # an edge's run and its tail, joined
        v, bad = _values(o)
        key = (at, x[:-len(" tail")] if x.endswith(" tail") else x)
        old = vals.setdefault(key, ({}, []))
        old[0].update(v)
        old[1].extend(bad)
    cells = {}
    for (at, x), (v, bad) in vals.items():
        cells[(at, x)] = _cell(x, conditions.corner(at), t, v, bad)
    ours = [jk for jk in vals if not is_kit(jk[1])]
    r2 = {}
    for at, x in ours:
        c, v = conditions.corner(at), vals[(at, x)][0]
        r2[(at, f"{x} second")] = (
            deck.render_second(at, x, net(x), _spacing(x, c, t, v, probe), _bracket(x, c, t, v)),
            jobs[(at, x)][1] + "_second")
    outs2 = {jk: _values(o)[0] for jk, o in run_jobs(r2, reuse).items()}
    r3 = {}
    for at, x in ours:
        c, v = conditions.corner(at), vals[(at, x)][0]
        cell = cells[(at, x)]
        rec = outs2[(at, f"{x} second")]
        cell.update(_max_cap(x, c, t, rec))
        if memory(x, c, t, v, rec, probe)["rel"] > h["memory_rel"]:
            rest = [(i, j) for i in range(n) for j in range(m) if (i, j) not in probe]
            r3[(at, f"{x} recent table")] = (
                deck.render_recent(at, [x], net(x), _spacing(x, c, t, v, rest)),
                jobs[(at, x)][1] + "_recent_table")
        else:
            cell["memory"] = {**memory(x, c, t, v, rec, probe), "holds": "settled"}
    outs3 = {jk: _values(o)[0] for jk, o in run_jobs(r3, reuse).items()}
    for at, x in ours:
        if (at, f"{x} recent table") in outs3:
            rec = {**outs2[(at, f"{x} second")], **outs3[(at, f"{x} recent table")]}
            apply_history(x, conditions.corner(at), t, cells[(at, x)], vals[(at, x)][0], rec)
    return cells


def _max_cap(x, c, t, v) -> dict:
    """max_capacitance (pF) and the transition simulated there (ns), from the search;
    it must have reached max_transition within MAX_CAP_REL."""
    lim = t["max_transition_ns"]
    mc, tr = v.get((x, "max_capacitance")), v.get((x, "transition_at_max_capacitance"))
    if mc is None or tr is None or mc <= 0:
        raise UgdcError(f"{x} ({c.name}): max_capacitance not measured")
    if abs(tr * 1e9 - lim) > MAX_CAP_REL * lim:
        raise UgdcError(f"{x} ({c.name}): max_capacitance search ended {tr * 1e9:.4g} ns "
                        f"from a {lim} ns limit (more than {MAX_CAP_REL:.0%})")
    return {"max_capacitance": mc * 1e12, "transition_at_max_capacitance": tr * 1e9}


# the max_capacitance search must end this close to max_transition (relative)
MAX_CAP_REL = 0.01


def _shared_name(pvt: str) -> str:
    """The corner a VDDL-independent bench of a PVT is simulated at, once for all its
    VDDL points: the quoted one if the PVT has one, else its lowest listed point above
    the floor point (the floor point follows the kit's logic as it is measured; a shared
    bench keeps its point where the table lists it)."""
    names = conditions.pvts()[pvt]
    q = next((n for n in names if conditions.corner(n).quoted), None)
    if q:
        return q
    listed = [float(v) for v in conditions.table()["pvts"][pvt]["vddl"] if v != "floor"]
    if not listed:
        return names[0]
    low = min(listed)
    return next(n for n in names if abs(conditions.corner(n).vddl - low) < 1e-9)


def kit_points() -> list:
    """The (slew, load) points a kit cell is simulated at: only what the comparison
    quotes (its truth table at the first point, its pin capacitance at the second slew
    and smallest load, its delay and energy at the quoted point, ugdc.char.metrics); no
    Liberty is written for a kit cell, so the rest of the table would go unread."""
    from .metrics import LOAD_J, SLEW_I
    return [(0, 0), (SLEW_I, 0), (SLEW_I, LOAD_J)]


def _results(corner, cells: dict) -> dict:
    res = {**conditions.header(corner), "cells": dict(sorted(cells.items()))}
    res["kit"] = {k: res["cells"].pop(k) for k in kit_keys() if k in res["cells"]}
    return res


def run(corner: str, cells=None, pex=None, name=None, reuse=True) -> dict:
    """Characterize cells at one corner, every round; pex maps a cell to another netlist
    (a damaged copy), run under job names tagged with `name`."""
    cells = [x for x in char_cells(cells) if not is_kit(x)]
    jobs = {}
    for x in cells:
        jobs.update(_settled_jobs(corner, x, {x: _pex(x, pex)}, _names(corner, x, name)))
    got = characterize(jobs, reuse, pex)
    return _results(corner, {x: got[(corner, x)] for x in cells})


def truth(corner: str, cell: str, pex, name: str) -> list:
    """Only the post-layout truth table of one cell's netlist (e.g. a damaged copy, whose
    arcs may not switch at all): the outputs at every DC point and after every edge
    from a settled start (at the end of the edge's own run, fast_ns after it)."""
    d = deck.render(corner, [cell], {cell: pex}, points=[(0, 0)], extras=False)
    out = _run_ngspice(d, name, f"{corner} {cell} (truth table)")
    vals, _ = _values(out)
    c = conditions.corner(corner)
    rows = [{"inputs": v, "volts": {o: vals[(cell, "dc", o, str(k))] for o in outputs(cell)}}
            for k, v in enumerate(deck.states_of(cell))]
    st = conditions.table()["settle"]
    last = st["probes_ns"].index(st["fast_ns"])       # the edge's own run ends there
    for e in edges(cell):
        volts = {o: vals.get((cell, "at", e.id, "0", "0", str(last), f"v:{o}"))
                 for o in outputs(cell)}
        if None in volts.values():
            raise UgdcError(f"{cell} ({c.name}): no output level after {e.id}")
        rows.append({"inputs": e.post, "volts": volts})
    return rows


def write_all(cells=None, reuse=True):
    """Every corner x every bench, every round, in one pool; the corner files are written
    only once every job has succeeded."""
    jobs, use = plan_jobs(cells)
    got = characterize(jobs, reuse)
    out = []
    for n in conditions.corners():
        keys = [x for (m, x) in use if m == n]
        res = _results(n, {x: got[use[(n, x)]] for x in keys})
        out.append(write_text_atomic(result_path(n), json.dumps(res, indent=1, sort_keys=True)))
    return out
