"""Waveform post-processing in Python, from ngspice `wrdata` files (a scale column, then
one column per vector): threshold crossings, edge timing, values at a time, charges,
and the settled test of an edge against its post-edge DC operating point.

Charges are integrated by the trapezoid rule over the points ngspice accepted (the deck
saves every accepted point, not an interpolated grid); a value between two points is
interpolated linearly, as the trapezoid rule assumes."""
import numpy as np


class NotSettled(Exception):
    pass


def read_wrdata(path, names):
    """(scale, {name: column}) from a `wrdata` file written with wr_singlescale and
    wr_vecnames: a header line, then the scale (time; for an operating point, a copy of
    the plot's first vector) and one column per vector, in the order the deck asked for
    them (names)."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise ValueError(f"{path}: {data.shape[1] - 1} columns, {len(names)} vectors asked")
    return data[:, 0], {n: data[:, k + 1] for k, n in enumerate(names)}


def crossing(t, v, level, rising, after):
    """First time after `after` where v crosses level in the given direction (linear
    interpolation between the two points around it), or None."""
    s = v - level
    k0 = max(int(np.searchsorted(t, after)), 1)
    a, b = s[k0 - 1:-1], s[k0:]
    hit = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    if not len(hit):
        return None
    k = k0 + hit[0]
    return t[k - 1] + (t[k] - t[k - 1]) * (s[k - 1] / (s[k - 1] - s[k]))


def edge(t, vin, vout, in_swing, out_swing, in_rising, out_rising, after, th):
    """Delay (input 50 % to output 50 %), 20-80 transition and t90 (input 50 % to
    output 90 % of its rail rising, 10 % falling) of the first edge after `after`."""
    tin = crossing(t, vin, th["delay"] * in_swing, in_rising, after)
    lvl = {k: (f if out_rising else 1 - f) * out_swing for k, f in
           (("d", th["delay"]), ("a", th["slew_low"]), ("b", th["slew_high"]), ("n", 0.9))}
    got = {k: crossing(t, vout, x, out_rising, after) for k, x in lvl.items()}
    if tin is None or None in got.values():
        return None
    return {"delay": got["d"] - tin, "transition": abs(got["b"] - got["a"]),
            "t90": got["n"] - tin}


def cumulative(t, y, start):
    """(times from `start` on, the trapezoid integral of y from `start` to each)."""
    k = int(np.searchsorted(t, start))
    tt = np.concatenate(([start], t[k:]))
    yy = np.concatenate(([np.interp(start, t, y)], y[k:]))
    return tt, np.concatenate(([0.0], np.cumsum((yy[1:] + yy[:-1]) / 2 * np.diff(tt))))


def integral(t, y, a, b):
    """The trapezoid integral of y from a to b (a value between points interpolated)."""
    tt, q = cumulative(t, y, a)
    return float(np.interp(b, tt, q))


def at(t, y, x):
    return float(np.interp(x, t, y))


def settled(values: dict, dc: dict, node_tol: float, cur_rel: float, cur_abs: float):
    """None when every value is settled against its DC value, else the first that is
    not, as (name, value, dc value, allowed). values/dc: {name: number}; a name starting
    with 'v' is a node (within node_tol), 'i' a current (within max(cur_rel x |dc|,
    cur_abs))."""
    for n, x in values.items():
        d = dc[n]
        tol = node_tol if n.startswith("v") else max(cur_rel * abs(d), cur_abs)
        if abs(x - d) > tol:
            return n, x, d, tol
    return None
