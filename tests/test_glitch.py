"""Entering and leaving isolation makes no glitch (the specification, isoclk_2 above all): on
the PEX netlist of every cell with an enable pin, for each state of its other inputs in
which the output is the clamp value whether isolated or not (for isoclk_2: CLK low, the only
time SLEEP may change), the enable is switched on and off again with a fast edge, and the
output must stay within the rail fraction of its rail throughout. One ngspice session per
corner, in its own folder holding the project's .spiceinit with HOME pointed there
(ugdc.char.engine._run_ngspice). The limit (the rail fraction) has controls on planted
levels just inside and just past it, on each rail and clamp value, and each case past alone
while the others are inside; levels that do not read fail."""
import math
import re

import pytest

from ugdc import cell_name
from ugdc.cells import all_cells
from ugdc.char import conditions, engine
from ugdc.errors import UgdcError
from ugdc.extract import pex_netlist
from ugdc.netlist import subckt_pins
from ugdc.spec import assignments, evaluate, parse_function, spec

EDGE_NS = 0.02          # enable rise/fall time: faster than any slew of the tables
ON_NS, OFF_NS, STOP_NS = 2.0, 6.0, 10.0


def cases():
    """(cell, fixed inputs, output, clamp value) for every steady state worth switching."""
    out = []
    for cell in all_cells():
        s = spec(cell)
        if not s.enable_pin:
            continue
        others = [p for p in s.inputs if p != s.enable_pin]
        for o, expr in s.function.items():
            f = parse_function(expr, s.inputs)
            for a in assignments(others):
                vals = {evaluate(f, {**a, s.enable_pin: e}) for e in (0, 1)}
                if vals == {s.clamp}:
                    out.append((cell, a, o, s.clamp))
    return out


def deck(corner):
    c = conditions.corner(corner)
    level = {"VPWR": c.vpwr, "VDDL": c.vddl}
    lines = [f"* isolation glitch test, {corner}", f".lib {conditions.models_lib()} {c.models}",
             f".temp {c.temp}", f"VPWR vpwr 0 {c.vpwr}", f"VDDL vddl 0 {c.vddl}"]
    done, meas = set(), []
    for k, (cell, a, o, clamp) in enumerate(cases()):
        s = spec(cell)
        if cell not in done:
            lines.append(f".include {pex_netlist(cell)}")
            done.add(cell)
        pins = subckt_pins(pex_netlist(cell), cell_name(cell))
        nets = []
        for p in pins:
            if p in ("VPWR", "VPB"):
                nets.append("vpwr")
            elif p == "VDDL":
                nets.append("vddl")
            elif p in ("VGND", "VNB"):
                nets.append("0")
            elif p == s.enable_pin:
                v = level[s.domain[p]]
                lines.append(f"Ven{k} en{k} 0 PWL(0 0 {ON_NS}n 0 {ON_NS + EDGE_NS}n {v} "
                             f"{OFF_NS}n {v} {OFF_NS + EDGE_NS}n 0)")
                nets.append(f"en{k}")
            elif p in a:
                lines.append(f"Vin{k}_{p} in{k}_{p} 0 {level[s.domain[p]] * a[p]}")
                nets.append(f"in{k}_{p}")
            else:
                nets.append(f"out{k}_{p}")
                lines.append(f"C{k}_{p} out{k}_{p} 0 8f")
        lines.append(f"X{k} {' '.join(nets)} {cell_name(cell)}")
        meas.append((k, o))
    lines += [".control", "set num_threads=1", f"tran 5p {STOP_NS}n"]
    for k, o in meas:
        lines += [f"meas tran hi{k} max v(out{k}_{o}) from={ON_NS - 1}n to={STOP_NS}n",
                  f"meas tran lo{k} min v(out{k}_{o}) from={ON_NS - 1}n to={STOP_NS}n",
                  f'echo "G {k} $&hi{k} $&lo{k}"']
    return "\n".join(lines + ["echo UGDC-DONE", "quit", ".endc", ".end"]) + "\n"


def read_levels(out: str, n: int) -> dict:
    """{case: (max, min) of its output} from a run's 'G <case> <max> <min>' lines. A line
    that does not read (a failed meas echoes no number), a case echoed twice or unknown,
    and a case without its line are errors: a level not read is never 'no glitch'."""
    got = {}
    for line in out.splitlines():
        if not line.startswith("G "):
            continue
        f = line.split()
        try:
            if len(f) != 4:
                raise ValueError
            k, hi, lo = int(f[1]), float(f[2]), float(f[3])
            if k in got or not 0 <= k < n or not (math.isfinite(hi) and math.isfinite(lo)):
                raise ValueError
        except ValueError:
            raise UgdcError(f"glitch: unreadable line {line.strip()!r}") from None
        got[k] = (hi, lo)
    missing = [k for k in range(n) if k not in got]
    if missing:
        raise UgdcError(f"glitch: no levels of case {missing[0]} ({len(missing)} of {n} "
                        "missing)")
    return got


def _run(text, name):
    """{case: (max, min) of its output} from one ngspice run of a deck() (in its own
    folder with the project's .spiceinit; reused while nothing it reads changed)."""
    return read_levels(engine._run_ngspice(text, name), len(cases()))


def glitches(corner, got, cs):
    """The cases whose output left its clamp level: above the rail fraction of its rail
    (clamp 0) or below one less it (clamp 1), at any time."""
    c = conditions.corner(corner)
    frac = conditions.table()["vddl_sweep"]["rail_frac"]
    bad = []
    for k, (cell, a, o, clamp) in enumerate(cs):
        rail = c.vddl if spec(cell).domain[o] == "VDDL" else c.vpwr
        hi, lo = got[k]
        ok = hi <= frac * rail if clamp == 0 else lo >= (1 - frac) * rail
        if not ok:
            bad.append((cell, a, o, clamp, hi, lo))
    return bad


@pytest.mark.parametrize("corner", conditions.quoted())
def test_no_glitch_entering_or_leaving_isolation(corner):
    cs = cases()
    assert any(c[0] == "isoclk_2" for c in cs), "isoclk_2 has no clamp state to switch"
    got = _run(deck(corner), f"glitch_{corner}")
    assert sorted(got) == list(range(len(cs))), got
    bad = glitches(corner, got, cs)
    assert not bad, bad


# the controls of the rail fraction: planted levels this fraction of it past or inside
PAST, INSIDE = 1.1, 0.9


def _planted(k):
    """(cases, levels): one case per clamp value and output rail, its output's excursion
    k rail fractions from its clamp level (the other end at the level itself)."""
    c = conditions.corner("tt")
    frac = conditions.table()["vddl_sweep"]["rail_frac"]
    cs, got = [], {}
    for case in cases():
        cell, _, o, clamp = case
        dom = spec(cell).domain[o]
        if any((spec(x[0]).domain[x[2]], x[3]) == (dom, clamp) for x in cs):
            continue
        rail = c.vddl if dom == "VDDL" else c.vpwr
        got[len(cs)] = (k * frac * rail, 0.0) if clamp == 0 else (rail, (1 - k * frac) * rail)
        cs.append(case)
    return cs, got


def test_levels_just_inside_the_rail_fraction_pass():
    cs, got = _planted(INSIDE)
    assert {x[3] for x in cs} == {0, 1}, cs       # both clamp values
    assert glitches("tt", got, cs) == []


def test_levels_just_past_the_rail_fraction_fail():
    cs, got = _planted(PAST)
    assert len(glitches("tt", got, cs)) == len(cs) > 0


def _level(case, k):
    """(max, min) of a case's output k rail fractions from its clamp level, towards the
    other rail (the other end at the level itself)."""
    c = conditions.corner("tt")
    frac = conditions.table()["vddl_sweep"]["rail_frac"]
    cell, _, o, clamp = case
    rail = c.vddl if spec(cell).domain[o] == "VDDL" else c.vpwr
    return (k * frac * rail, 0.0) if clamp == 0 else (rail, (1 - k * frac) * rail)


CASES = cases()


@pytest.mark.parametrize("past", range(len(CASES)),
                         ids=[f"{c[0]}-{'-'.join(f'{p}{v}' for p, v in c[1].items())}"
                              for c in CASES])
def test_one_case_just_past_while_the_others_are_just_inside_fails(past):
    """One item past, the rest inside: every case of the real run's set INSIDE x the
    rail fraction from its clamp level, one PAST x it: that case alone is named (the
    check is one-sided per case: above the low rail's fraction for clamp 0, below the
    high rail's for clamp 1)."""
    got = {k: _level(c, INSIDE) for k, c in enumerate(CASES)}
    assert glitches("tt", got, CASES) == []
    got[past] = _level(CASES[past], PAST)
    (bad,) = glitches("tt", got, CASES)
    assert bad[:4] == CASES[past], bad


def test_a_garbled_or_missing_level_is_an_error():
    """The run's echoed levels: a healthy text reads; a case without its line, a line
    that does not read (a failed meas: nothing or a name after the case), a case
    echoed twice or out of range, and no lines at all are errors, never 'no glitch'."""
    n = 3
    good = "G 0 0.01 0.0\nG 1 1.8 1.79\nG 2 0.02 -0.01\nUGDC-DONE\n"
    assert read_levels(good, n) == {0: (0.01, 0.0), 1: (1.8, 1.79), 2: (0.02, -0.01)}
    for bad, word in ((good.replace("G 1 1.8 1.79\n", ""), "no levels of case 1"),
                      (good.replace("G 1 1.8 1.79", "G 1"), "unreadable line 'G 1'"),
                      (good.replace("G 1 1.8 1.79", "G 1 $&hi1 $&lo1"), "unreadable line"),
                      (good.replace("0.02 -0.01", "nan -0.01"), "unreadable line 'G 2"),
                      (good + "G 2 0.0 0.0\n", "unreadable line 'G 2 0.0 0.0'"),
                      (good.replace("G 2 ", "G 3 "), "unreadable line 'G 3"),
                      ("UGDC-DONE\n", "no levels of case 0 (3 of 3 missing)")):
        with pytest.raises(UgdcError, match=re.escape(word)):
            read_levels(bad, n)


def test_a_glitch_is_caught():
    """Negative control: the same measurement on an output that does switch (isoclk_2
    with CLK high, not a clamp state) must see it leave the rail."""
    cs = cases()
    k = next(i for i, c in enumerate(cs) if c[0] == "isoclk_2")
    text = deck("tt").replace(f"Vin{k}_CLK in{k}_CLK 0 0.0",
                              f"Vin{k}_CLK in{k}_CLK 0 {conditions.corner('tt').vpwr}")
    assert text != deck("tt")
    hi, _ = _run(text, "glitch_fault")[k]
    assert hi > 0.5 * conditions.corner("tt").vpwr


def test_runs_read_the_projects_spiceinit():
    """A run through engine._run_ngspice (as every deck here) reads the project's
    .spiceinit (char/spiceinit: the kit's compatibility mode, one thread), not whatever
    HOME holds: an ngspice that read none echoes the two variables empty."""
    text = "\n".join(["* spiceinit probe", "V1 a 0 1", "R1 a 0 1k", ".control",
                      'echo "SPICEINIT $num_threads $ngbehavior"', "echo UGDC-DONE", "quit",
                      ".endc", ".end"]) + "\n"
    out = engine._run_fresh(text, "glitch_spiceinit", "spiceinit probe")
    assert "SPICEINIT 1 hsa" in out, out[-300:]
