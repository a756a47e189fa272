"""`make bench-char`: the same arcs (one cell of each family, CELLS; every slew x load
point, corner tt, no operating points or sweeps) measured three ways in one run, nothing
reused:

- pool: one ngspice job per cell, in the pool of engine.workers();
- single deck: every cell in one deck, one ngspice process (the former set-up);
- one process per point: one ngspice process per (cell, point), one after another.

Efficiency of the pool = the jobs' simulation seconds (each job's time less its model
load, measured by a deck that only loads the job's own library) / (wall seconds x
workers).
Writes reports/bench-char.md; the targets (char/targets.yaml `throughput`) are read from
it into the list of unmet figures."""
import os
import time

from .. import paths
from ..fsio import write_text_atomic
from ..errors import UgdcError
from . import conditions, deck, engine

DEST = paths.REPORTS / "bench-char.md"
# one cell of each family: a single deck of every cell takes tens of minutes (its time
# steps are the union of every bench's), which is the point of the pool
CELLS = ["ls_lh_1", "ls_lh_en_1", "ls_hl_1", "lsclk_lh_2", "isoand_1", "isoor_1"]


def _load_seconds(corner, deck_text, name):
    """Seconds of a process that only loads a deck's model library (its own, trimmed to
    its bins) and quits: the part of a job that is not simulation."""
    import re
    c = conditions.corner(corner)
    lib = re.search(r"^\.lib (\S+)", deck_text, re.M).group(1)
    text = "\n".join([f"* model load only, {corner}", f".lib {lib} {c.models}",
                      ".control", deck.THREADS, "echo UGDC-DONE", "quit", ".endc", ".end"]) + "\n"
    t0 = time.monotonic()
    engine._run_fresh(text, f"bench_{corner}_load_{name}", "model load")
    return time.monotonic() - t0


def measure(corner="tt", cells=None) -> dict:
    cells = cells or CELLS
    pex = {x: engine._pex(x) for x in cells}
    t = conditions.table()
    points = [(i, j) for i in range(len(t["slews"])) for j in range(len(t["loads"]))]
    jobs = {(corner, x): (deck.render(corner, [x], {x: pex[x]}, extras=False),
                          f"bench_{corner}_pool_{x}") for x in cells}
    loads = {jk: _load_seconds(corner, text, jk[1]) for jk, (text, _) in jobs.items()}
    load = max(loads.values())
    secs = {}
    t0 = time.monotonic()
    engine.run_jobs(jobs, reuse=False, progress=False, seconds=secs)
    pool = time.monotonic() - t0
    workers = min(engine.workers(), len(jobs))
    efficiency = sum(max(s - loads[jk], 0.0) for jk, s in secs.items()) / (pool * workers)

    t0 = time.monotonic()
    engine._run_fresh(deck.render(corner, cells, pex, extras=False), f"bench_{corner}_single",
                      "single deck")
    single = time.monotonic() - t0

    t0 = time.monotonic()
    for x in cells:
        for i, j in points:
            engine._run_fresh(deck.render(corner, [x], {x: pex[x]}, points=[(i, j)],
                                          extras=False), f"bench_{corner}_{x}_{i}_{j}",
                              f"{x} point {i} {j}")
    per_point = time.monotonic() - t0
    return {"corner": corner, "cells": len(cells), "points": len(points), "workers": workers,
            "cores": len(os.sched_getaffinity(0)), "model_load_s": load, "pool_s": pool,
            "single_s": single, "per_point_s": per_point,
            "speedup_vs_per_point": per_point / pool, "speedup_vs_single": single / pool,
            "efficiency": efficiency}


def report(m: dict) -> str:
    return "\n".join([
        "# Characterization throughput (`make bench-char`)", "",
        f"Written by ugdc.char.bench: {m['points']} slew x load points of each of "
        f"{m['cells']} cells at {m['corner']}, every arc, on {m['cores']} usable core(s), "
        f"pool of {m['workers']} worker(s); a job's model load (its deck's bins) at most "
        f"{m['model_load_s']:.2f} s.", "",
        "| set-up | wall s | pool faster by |", "|---|---|---|",
        f"| pool, one job per cell | {m['pool_s']:.1f} | 1 |",
        f"| single deck, every cell | {m['single_s']:.1f} | {m['speedup_vs_single']:.1f} |",
        f"| one process per (cell, point) | {m['per_point_s']:.1f} | "
        f"{m['speedup_vs_per_point']:.1f} |", "",
        f"Pool efficiency (simulation seconds less model loads / (wall x workers)): "
        f"{m['efficiency']:.2f}.", "",
        "<!-- " + " ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}"
                           for k, v in m.items()) + " -->", ""])


def main(corner="tt"):
    m = measure(corner)
    write_text_atomic(DEST, report(m))
    print(report(m))
    print(DEST.relative_to(paths.REPO))


def read(path=None) -> dict:
    """The figures a report states in its comment line `<!-- key=value ... -->` (this
    bench's by default; the times reports too), {} if none."""
    p = path or DEST
    if not p.is_file():
        return {}
    import re
    m = re.search(r"<!-- (.*) -->", p.read_text())
    out = {}
    for kv in (m.group(1).split() if m else []):
        if "=" not in kv:
            raise UgdcError(f"{p.name}: its figures line holds '{kv}', not key=value")
        k, v = kv.split("=", 1)
        try:
            out[k] = float(v)
        except ValueError:
            out[k] = v
    return out


if __name__ == "__main__":
    main()
