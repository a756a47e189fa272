"""Retention (issue 19): on the PEX netlist of every cell that states RETENTION, at each
quoted corner, X is set to v (0 and 1) with SLEEP = 0, SLEEP rises, A toggles with VDDL
on, VDDL ramps to 0 with A at 0, A is moved to VPWR / 2 and to VPWR and back to 0 (a
floating A may sit anywhere), VDDL ramps back with A at r (the opposite of v, and v
itself), SLEEP falls. X must stay within the rail fraction of v's rail from SLEEP's edge
to the release, and then either stay there (r = v) or cross half VPWR exactly once,
within the switching limit of the VDDL sweep, and end within the fraction of r's rail
(r != v): no glitch either way. Negative control in the same run: ls_lh_en_1, which
clamps X to 0 while SLEEP = 1, must fail the hold check for v = 1. One ngspice session
per corner.

Staged with the cells of studies/ret/cells/ (see studies/README.md), and named so that no
one takes it for a test: pytest collects tests/ only, so here it could never fail a run.
It becomes tests/test_retention.py when the cells join the library (they are rows of the
unmet list until then, brief.yaml), and reads their PEX netlists from build/ then."""
import os
import subprocess
import tempfile
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

from ugdc import cell_name
from ugdc.paths import REPO
from ugdc.cells import all_cells, source
from ugdc.char import conditions
from ugdc.extract import pex_netlist
from ugdc.netlist import subckt_pins

CONTROL = "ls_lh_en_1"          # clamps instead of holding
EDGE = 0.02                     # SLEEP and A edges (ns)
RAMP = 1.0                      # VDDL ramps (ns)
T_SLEEP, T_A1, T_A2, T_DOWN, T_MID, T_HIGH, T_ZERO, T_UP, T_REL, T_END = (
    3, 6, 9, 12, 16, 18, 20, 22, 27, 35)
LOAD_F = "8f"


def retention_cells():
    return [c for c in all_cells() if getattr(source(c), "RETENTION", False)]


def cases():
    """(cell, held v, A at the release r) per copy; the control holds v = 1 only."""
    out = [(c, v, r) for c in retention_cells() for v in (0, 1) for r in (1 - v, v)]
    return out + [(CONTROL, 1, 0), (CONTROL, 1, 1)]


def _pwl(points):
    return "PWL(" + " ".join(f"{t}n {v:.4g}" for t, v in points) + ")"


def deck(corner, raw):
    c = conditions.corner(corner)
    vp, vl = c.vpwr, c.vddl
    lines = [f"* retention test, {corner}", f".lib {conditions.models_lib()} {c.models}",
             f".temp {c.temp}", f"VPWR vpwr 0 {vp}",
             "VDDL vddl 0 " + _pwl([(0, vl), (T_DOWN, vl), (T_DOWN + RAMP, 0), (T_UP, 0),
                                    (T_UP + RAMP, vl)])]
    done = set()
    for k, (cell, v, r) in enumerate(cases()):
        if cell not in done:
            lines.append(f".include {pex_netlist(cell)}")
            done.add(cell)
        a = [(0, v * vl), (T_A1, v * vl), (T_A1 + EDGE, (1 - v) * vl), (T_A2, (1 - v) * vl),
             (T_A2 + EDGE, v * vl), (T_DOWN, v * vl), (T_DOWN + RAMP, 0), (T_MID, 0),
             (T_MID + EDGE, vp / 2), (T_HIGH, vp / 2), (T_HIGH + EDGE, vp), (T_ZERO, vp),
             (T_ZERO + EDGE, 0), (T_UP, 0), (T_UP + RAMP, r * vl)]
        lines += [f"Va{k} a{k} 0 {_pwl(a)}",
                  f"Vs{k} s{k} 0 " + _pwl([(0, 0), (T_SLEEP, 0), (T_SLEEP + EDGE, vp),
                                           (T_REL, vp), (T_REL + EDGE, 0)]),
                  f"C{k} x{k} 0 {LOAD_F}"]
        nets = {"A": f"a{k}", "SLEEP": f"s{k}", "X": f"x{k}", "VPWR": "vpwr", "VPB": "vpwr",
                "VDDL": "vddl", "VGND": "0", "VNB": "0"}
        pins = subckt_pins(pex_netlist(cell), cell_name(cell))
        lines.append(f"X{k} {' '.join(nets[p] for p in pins)} {cell_name(cell)}")
    vecs = " ".join(f"v(x{k})" for k in range(len(cases())))
    lines += [".control", "set wr_singlescale", f"tran 5p {T_END}n 0 20p",
              f"wrdata {raw} {vecs}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@lru_cache(maxsize=None)
def waves(corner):
    """(t in ns, [X per case]) from one ngspice run of deck(corner)."""
    d = Path(tempfile.mkdtemp(prefix=f"ugdc_ret_{corner}_"))
    raw = d / "x.data"
    sp = d / "ret.sp"
    sp.write_text(deck(corner, raw))
    (d / ".spiceinit").write_text((REPO / "char" / "spiceinit").read_text())
    p = subprocess.run(["ngspice", "-b", str(sp)], capture_output=True, text=True, cwd=d,
                       env=dict(os.environ, HOME=str(d)), stdin=subprocess.DEVNULL)
    assert raw.is_file(), p.stdout[-2000:] + p.stderr[-2000:]
    a = np.loadtxt(raw)
    return a[:, 0] * 1e9, [a[:, 1 + k] for k in range(len(cases()))]


def verdict(t, x, v, r, vp):
    """(hold ok, release ok, why) for one copy."""
    frac = conditions.table()["vddl_sweep"]["rail_frac"]
    limit = conditions.table()["vddl_sweep"]["settle_ns"]
    near = (lambda y, b: y >= (1 - frac) * vp if b else y <= frac * vp)
    hold = (t >= T_SLEEP + EDGE) & (t <= T_REL)
    after = t >= T_REL
    why = []
    hold_ok = bool(np.all(near(x[hold], v)))
    if not hold_ok:
        why.append(f"hold: X between {x[hold].min():.3f} and {x[hold].max():.3f} V")
    xa = x[after]
    if r == v:
        rel_ok = bool(np.all(near(xa, v)))
        if not rel_ok:
            why.append(f"release: X left its rail ({xa.min():.3f}..{xa.max():.3f} V)")
    else:
        s = np.sign(xa - vp / 2)
        crossings = int(np.count_nonzero(s[1:] != s[:-1]))
        k = np.nonzero(s != s[0])[0]
        t_cross = t[after][k[0]] - T_REL if len(k) else None
        rel_ok = bool(crossings == 1 and near(xa[-1], r) and t_cross is not None
                      and t_cross <= limit)
        if not rel_ok:
            why.append(f"release: {crossings} crossings of half VPWR, after {t_cross} ns, "
                       f"X ends at {xa[-1]:.3f} V")
    return hold_ok, rel_ok, "; ".join(why)


def test_there_is_a_retention_cell():
    assert retention_cells(), "no cell states RETENTION"
    assert CONTROL not in retention_cells()


@pytest.mark.parametrize("corner", conditions.quoted())
def test_output_holds_through_sleep_and_vddl_off_then_follows_a(corner):
    t, xs = waves(corner)
    vp = conditions.corner(corner).vpwr
    bad = []
    for (cell, v, r), x in zip(cases(), xs):
        if cell == CONTROL:
            continue
        hold_ok, rel_ok, why = verdict(t, x, v, r, vp)
        if not (hold_ok and rel_ok):
            bad.append((cell, f"held {v}", f"A {r} at release", why))
    assert not bad, bad


@pytest.mark.parametrize("corner", conditions.quoted())
def test_a_clamping_cell_fails_the_hold_check(corner):
    """Negative control: ls_lh_en_1 clamps X to 0 while SLEEP = 1, so holding 1 fails."""
    t, xs = waves(corner)
    vp = conditions.corner(corner).vpwr
    got = [verdict(t, x, v, r, vp) for (cell, v, r), x in zip(cases(), xs)
           if cell == CONTROL]
    assert got and all(not hold_ok for hold_ok, _, _ in got), got
