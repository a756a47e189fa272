"""Device mismatch at the minimum VDDL: Monte Carlo samples of the minimum-VDDL bench
(ugdc.char.minvddl: the cell's PEX netlist, its data inputs driven by an hs inverter on
VDDL, the same criterion) under the kit's `<section>_mm` model sections.

The `_mm` sections switch on a per-instance AGAUSS in each device's model subckt, so a
deck holding n copies of the bench (each a subckt instance: the driver, the cell, the
load) is n samples; each deck has one fixed `.option seed` (char/minvddl.yaml
`mismatch`), so a sample is repeatable and no two decks of a condition repeat a draw.
One deck per (cell, condition, VDDL, seed), through engine.run_jobs and its job cache.

A stated minimum must hold for the parts, not the nominal device (hold()): the cell's
VDDL_MIN starts at its worst nominal minimum over the table's conditions; at every
condition whose nominal minimum lies within `near` of that worst, `samples` samples must
pass; where any fails, it rises one scan step and the same conditions run again, until
all pass.
The same search over the conditions a Liberty PVT covers gives the cell's minimum at
that PVT (ugdc.char.points)."""
import re

from ..errors import UgdcError
from ..spec import evaluate, parse_function
from . import conditions, deck, engine, minvddl
from .dut import HS_PREFIX, dut

SUB = "ugdc_mc_bench"


def table() -> dict:
    t = minvddl.table().get("mismatch")
    need = ("samples", "per_deck", "seeds", "near", "ci_samples")
    if not t or any(k not in t for k in need):
        raise UgdcError(f"{minvddl.TABLE.name}: `mismatch` needs {', '.join(need)}")
    if t["samples"] != t["per_deck"] * len(t["seeds"]):
        raise UgdcError(f"{minvddl.TABLE.name}: mismatch samples must be per_deck x "
                        "the number of seeds (one seed per deck)")
    return t


def decks(n=None) -> list:
    """[(seed, copies)] of a run of n samples (default: the table's samples): the
    table's seeds in order, per_deck copies each, the last deck cut to what is left."""
    t = table()
    n = t["samples"] if n is None else n
    if not 0 < n <= t["samples"]:
        raise UgdcError(f"mismatch: {n} samples: between 1 and {t['samples']}")
    out, left = [], n
    for s in t["seeds"]:
        if left <= 0:
            break
        out.append((s, min(t["per_deck"], left)))
        left -= t["per_deck"]
    return out


def _subckt(cell: str) -> list:
    """The minimum-VDDL bench as one subckt on (vpwr, vddl): its supplies become ports."""
    body = [l for l in minvddl._bench(cell, ideal=False)
            if not l.startswith(("Vvpwr ", "Vvddl "))]
    return [f".subckt {SUB} vpwr vddl"] + body + [f".ends {SUB}"]


def render(cell: str, section: str, temp: float, vpwr: float, vddl: float, seed: int,
           copies: int, pex=None) -> str:
    """One deck: `copies` samples of the bench at one condition and VDDL, `.option seed`
    fixed; each sample's verdict echoed as `UGDC mc <k> = 0|1` (1: every output on its
    rail settle_ns after every edge), with the failing output and edge."""
    t = minvddl.table()
    c = conditions.table()
    pex = pex or engine._pex(cell)
    d = dut(cell)
    _, _, vectors = minvddl.stimulus(cell)
    edges = minvddl._edges(vectors)
    tstep = c["simulator"]["tstep_ns"] * 1e-9
    stop = max(edges.values()) + t["settle_ns"] * 1e-9 + tstep
    lines = [f"* ugdc mismatch: {cell}, {section}_mm {temp:g} C, VPWR {vpwr:.2f} V, "
             f"VDDL {vddl:.2f} V, seed {seed}, {copies} samples, driven by hs "
             f"{minvddl.driver_of(cell)}",
             f".lib {conditions.models_lib([pex, minvddl.drivers_netlist()])} {section}_mm",
             f".temp {temp:g}",
             f".option {c['simulator']['options']} seed={seed}",
             f".include {pex}", f".include {minvddl.drivers_netlist()}"]
    lines += _subckt(cell)
    lines += [f"Vvpwr vpwr 0 DC {vpwr}", f"Vvddl vddl 0 DC {vddl}"]
    lines += [f"Xmc{k} vpwr vddl {SUB}" for k in range(copies)]
    fns = {o: parse_function(e, list(d.inputs)) for o, e in d.function.items()}
    frac = t["rail_frac"]
    ctl = [".control", deck.THREADS, "set noaskquit", f"tran {tstep:.3e} {stop:.4e}"]
    for k in range(copies):
        ctl.append("let ok = 1")
        for j, tj in edges.items():
            for o, f in fns.items():
                rail = vddl if d.domain[o] == "VDDL" else vpwr
                m = f"v{k}_{minvddl._node(o)}_{j}"
                ctl.append(f"meas tran {m} FIND v(xmc{k}.{minvddl._node(o)}) "
                           f"AT={tj + t['settle_ns'] * 1e-9:.4e}")
                bad = (f"{m} < {(1 - frac) * rail:.6g}" if evaluate(f, vectors[j])
                       else f"{m} > {frac * rail:.6g}")
                ctl += [f"if {bad}", "let ok = 0", f'echo "UGDC mcfail {k} {o} {j} = $&{m}"',
                        "end"]
        ctl.append(f'echo "UGDC mc {k} = $&ok"')
    ctl += ["echo UGDC-DONE", "quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


_LINE = re.compile(r"^UGDC mc (\d+) = (\S+)\s*$")


def parse(out: str, copies: int) -> list:
    """[True/False per sample]; a sample with no verdict, or one that does not read as
    0 or 1, is a named error (a check that cannot run is never a pass)."""
    got = {}
    for line in out.splitlines():
        m = _LINE.match(line)
        if m:
            if m.group(2) not in ("0", "1"):
                raise UgdcError(f"mismatch: sample {m.group(1)}: unreadable verdict "
                                f"{m.group(2)!r}")
            got[int(m.group(1))] = m.group(2) == "1"
    missing = [k for k in range(copies) if k not in got]
    if missing:
        raise UgdcError(f"mismatch: no verdict for sample {missing[0]} "
                        f"({len(missing)} of {copies} missing)")
    return [got[k] for k in range(copies)]


def cond(tag: str):
    """'temp vpwr' (minvddl._cond_tag) -> (temp, vpwr)."""
    tp, vp = tag.split()
    return float(tp), float(vp)


def job_name(cell, section, tag, vddl, seed, copies):
    tp, vp = cond(tag)
    return f"mc_{cell}_{section}_{tp:g}_{vp:.2f}_{vddl:.2f}_s{seed}_n{copies}"


def run(points, n=None, reuse=True, pex=None) -> dict:
    """points: [(cell, section, 'temp vpwr', vddl)] -> {point: failing sample count of
    n samples (default: the table's)}, every point's decks in one pool."""
    jobs = {}
    for p in points:
        x, s, tag, v = p
        tp, vp = cond(tag)
        for seed, k in decks(n):
            jobs[(p, seed)] = (render(x, s, tp, vp, v, seed, k, (pex or {}).get(x)),
                               job_name(x, s, tag, v, seed, k))
    outs = engine.run_jobs(jobs, reuse=reuse, progress=False)
    fails = {p: 0 for p in points}
    for (p, seed), out in outs.items():
        k = dict(decks(n))[seed]
        fails[p] += sum(1 for ok in parse(out, k) if not ok)
    return fails


def near(nominal: dict, vddl: float = None) -> list:
    """(section, 'temp vpwr') of the conditions whose nominal minimum lies within the
    table's `near` of vddl (default: of the worst nominal minimum, where a search
    starts), in table order. A search runs this set at the worst at every trial: a
    stated minimum above the worst still covers every condition within `near` of it, and
    a condition that failed lower down is never dropped as the minimum rises."""
    w = table()["near"]
    gone = [(s, k) for s, by in nominal.items() for k, v in by.items()
            if not isinstance(v, (int, float))]
    if gone or not any(nominal.values()):
        # a condition without a minimum is never left out of the search
        raise UgdcError("mismatch: no nominal minimum at "
                        + (" ".join(gone[0]) if gone else "any condition"))
    if vddl is None:
        vddl = max(v for by in nominal.values() for v in by.values())
    return [(s, k) for s, by in nominal.items() for k, v in by.items()
            if v >= vddl - w - 1e-9]


def hold(searches: dict, n=None, reuse=True, ahead=2) -> dict:
    """Searches of stated minima, run side by side: searches {key: (cell, nominal)},
    nominal {section: {'temp vpwr': V}} (all the table's conditions, or a PVT's). Each
    starts at its worst nominal minimum, runs n samples at every condition near that
    worst (near()) and rises one step while any sample fails. Each round also runs the next `ahead` steps
    of every open search in the same pool (the jobs are cached; the trials recorded are
    those the one-step search visits, in order), so a search that climbs several steps
    does not wait a round per step. Returns {key: {'vddl': V, 'nominal': worst,
    'trials': [{'vddl', 'fails': {'section temp vpwr': count}}]}}."""
    step = minvddl.table()["step"]
    top = max(minvddl.steps())
    state = {}
    for key, (cell, nominal) in searches.items():
        vals = [v for by in nominal.values() for v in by.values()]
        if not vals or any(v is None for v in vals):
            raise UgdcError(f"{cell}: a nominal minimum is missing (the start VDDL fails)")
        state[key] = {"vddl": max(vals), "nominal": max(vals), "trials": []}

    def level_points(key, v):
        return [(searches[key][0], s, k, v) for s, k in near(searches[key][1])]

    open_ = set(searches)
    while open_:
        todo = set()
        for key in open_:
            for j in range(ahead + 1):
                v = round(state[key]["vddl"] + j * step, 4)
                if v <= top + 1e-9:
                    todo.update(level_points(key, v))
        fails = run(sorted(todo), n, reuse)
        for key in sorted(open_):
            st = state[key]
            for _ in range(ahead + 1):
                pts = level_points(key, st["vddl"])
                st["trials"].append({"vddl": st["vddl"],
                                     "fails": {f"{s} {k}": fails[(x, s, k, v)]
                                               for x, s, k, v in pts}})
                if not any(st["trials"][-1]["fails"].values()):
                    open_.discard(key)
                    break
                st["vddl"] = round(st["vddl"] + step, 4)
                if st["vddl"] > top + 1e-9:
                    raise UgdcError(f"{searches[key][0]}: mismatch samples still fail at "
                                    f"the table's start {top:.2f} V")
    return state
