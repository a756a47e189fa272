"""Waveform post-processing in Python, from ngspice `wrdata` files (one time column,
then one column per vector): threshold crossings, edge timing, and charges.

Charges are integrated by the trapezoid rule over the points ngspice accepted (the
deck saves every accepted point, not an interpolated grid), and a supply's charge is
taken less its settled DC current times the window, so the DC draw of the final
state is not counted as switching energy."""
import numpy as np

# Settled: a source's cumulative excess charge (its charge less the settled DC current
# times the time) has stopped moving: from the settled time on it stays within
# SETTLE_FRAC of the case's largest rail energy (or input charge) of its final value.
# 0.5 %: well inside the 10 % energy and 5 % capacitance tolerances. The run must last
# at least twice as long as the settled time (SETTLE_BY), so a tail that is still
# creeping shows up as movement, and the DC current is taken from a stretch where it
# is flat: the mean over the last TAIL_FRAC of the run.
SETTLE_FRAC = 5e-3
SETTLE_BY = 0.5
TAIL_FRAC = 0.1


class NotSettled(Exception):
    pass


def read_wrdata(path, names):
    """(time, {name: column}) from a `wrdata` file written with wr_singlescale and
    wr_vecnames: a header line, then time and one column per vector, in the order the
    deck asked for them (names)."""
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


def excess(t, i, start):
    """Cumulative charge a source delivers from `start` (ngspice's source current flows
    into its + terminal, so delivered = -current), less its settled DC current times the
    time: (times, cumulative excess charge, settled current). The settled current is
    the mean over the last TAIL_FRAC of the run."""
    k = np.searchsorted(t, start)
    tt, ii = t[k:], -i[k:]
    tail = tt >= tt[-1] - TAIL_FRAC * (tt[-1] - tt[0])
    final = np.trapezoid(ii[tail], tt[tail]) / (tt[tail][-1] - tt[tail][0])
    d = ii - final
    q = np.concatenate(([0.0], np.cumsum((d[1:] + d[:-1]) / 2 * np.diff(tt))))
    return tt, q, final


def settled_at(tt, curves, scale):
    """The time from which every cumulative curve stays within SETTLE_FRAC * scale of
    its final value: after it, no more than that fraction of the edge's energy (or
    charge) is still to come or still moving."""
    ts = tt[0]
    for q in curves:
        over = np.nonzero(np.abs(q - q[-1]) > SETTLE_FRAC * scale)[0]
        if len(over):
            ts = max(ts, tt[min(over[-1] + 1, len(tt) - 1)])
    return ts
