"""Measurements on a transient's waveforms, written by ngspice's `wrdata` into the job's
folder (one file per transient, one time column): crossings, values at a time, and
charges, each with linear interpolation between ngspice's own time points (what its
`meas` does), then echoed in the `UGDC <cell> <quantity> <keys> = <value>` form the
engine reads. One pass over a file serves every probe time of every edge it holds,
where a `meas` line per number rescanned the vectors each time."""
from pathlib import Path

import numpy as np

from ..errors import UgdcError


def read(path: Path, columns: int, stop: float) -> np.ndarray:
    """The file's rows (time first, then the vectors in wrdata order); a transient that
    ended before its stop time (ngspice gave up) is an error."""
    try:
        a = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        raise UgdcError(f"{path.name}: cannot read the transient's waveforms ({e})")
    if a.shape[1] != columns + 1 or len(a) < 2:
        raise UgdcError(f"{path.name}: {a.shape[1] - 1} vectors, expected {columns}")
    if a[-1, 0] < stop * (1 - 1e-9):
        raise UgdcError(f"{path.name}: the transient stopped at {a[-1, 0]:.4g} s of "
                        f"{stop:.4g} s (see the job's log)")
    return a


def cross(t, y, level, after, rising):
    """The first time after `after` where y crosses `level` upwards (rising) or
    downwards, interpolated; None if it never does."""
    k0 = np.searchsorted(t, after)
    k0 = max(k0, 1)
    a, b = y[k0 - 1:-1] - level, y[k0:] - level
    hit = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    for k in hit:
        i = k0 - 1 + k
        # the crossing must lie after `after` (the segment may start before it)
        x = t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])
        if x >= after:
            return float(x)
    return None


def at(t, y, x):
    if x > t[-1] or x < t[0]:
        raise UgdcError(f"probe at {x:.4g} s lies outside the transient (0..{t[-1]:.4g} s)")
    return float(np.interp(x, t, y))


def integ(t, y, a, b):
    """Trapezoidal integral of y from a to b, the ends interpolated."""
    inside = (t > a) & (t < b)
    ts = np.concatenate(([a], t[inside], [b]))
    ys = np.concatenate(([at(t, y, a)], y[inside], [at(t, y, b)]))
    return float(np.sum((ys[1:] + ys[:-1]) * np.diff(ts)) / 2)


def measure(folder: Path, captures, corner: str, probes=None) -> list:
    """UGDC lines of every edge of every capture: an arc edge's delay (50 %-50 %), 20-80 %
    transition and t90 (input 50 % to the output's 90 % / 10 %); a settled edge's probes
    (state nodes and outputs, supply and input currents, and the charge each delivered
    since the edge's start) at every probe time. A crossing that does not happen is
    echoed without a value (the engine names it)."""
    from . import conditions
    from .deck import SUPPLIES, _inode, _n, state_nodes
    from .dut import dut
    from .stimulus import outputs
    c = conditions.corner(corner)
    t_ = conditions.table()
    th = t_["thresholds"]
    lines = []

    def put(cell, key, v):
        lines.append(f"UGDC {cell} {key} = " + ("" if v is None else f"{v:.9e}"))

    for cap in captures:
        a = read(folder / cap.file, len(cap.vectors), cap.stop)
        t = a[:, 0]
        col = dict(zip(cap.vectors, a[:, 1:].T))
        for x, e, ts, tag, what, vddl in cap.edges:
            sw = lambda p: vddl if dut(x).domain[p] == "VDDL" else c.vpwr
            pre = "recent_" if what == "recent" else ""
            if e.out:
                vi, vo = col[f"v({_n(x, e.pin)})"], col[f"v({_n(x, e.out)})"]
                up_i, up_o = e.in_edge == "rise", e.out_edge == "rise"
                key = f"{e.pin} {e.out} {tag}"
                t_in = cross(t, vi, th["delay"] * sw(e.pin), ts, up_i)
                t_out = cross(t, vo, th["delay"] * sw(e.out), ts, up_o)
                put(x, f"{pre}cell_{e.out_edge} {key}",
                    None if None in (t_in, t_out) else t_out - t_in)
                lo, hi = th["slew_low"] * sw(e.out), th["slew_high"] * sw(e.out)
                ta = cross(t, vo, lo if up_o else hi, ts, up_o)
                tb = cross(t, vo, hi if up_o else lo, ts, up_o)
                put(x, f"{pre}{e.out_edge}_transition {key}",
                    None if None in (ta, tb) else tb - ta)
                if what == "settled":
                    t9 = cross(t, vo, (0.9 if up_o else 0.1) * sw(e.out), ts, up_o)
                    put(x, f"t90_{e.out_edge} {key}",
                        None if None in (t_in, t9) else t9 - t_in)
            if what != "settled":
                continue
            for k, w in cap.probes:
                if probes is not None and w not in probes:
                    continue
                x_at = ts + w * 1e-9
                pk = f"at {e.id} {tag} {k}"
                for nd in state_nodes(x):
                    put(x, f"{pk} v:{nd}", at(t, col[f"v({_inode(x, nd)})"], x_at))
                for o in outputs(x):
                    put(x, f"{pk} v:{o}", at(t, col[f"v({_n(x, o)})"], x_at))
                for s in list(SUPPLIES) + [e.pin]:
                    i = col[f"i(v{_n(x, s)})"]
                    put(x, f"{pk} i:{s}", at(t, i, x_at))
                    put(x, f"{pk} q:{s}", integ(t, i, ts, x_at))
    return lines
