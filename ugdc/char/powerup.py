"""Power-up check of every low-to-high shifter (a cell whose spec KIND is
level_shifter_lh): VDDL comes up last, passing through levels below the cell's stated
minimum (VDDL_MIN) while its output rail is on; the cell must come out of that working
and drawing no more than its leakage (char/powerup.yaml).

The bench is the minimum-VDDL bench (ugdc.char.minvddl: the cell's PEX netlist, each data
input driven by the table's hs inverter on VDDL, extracted from the kit's GDS, enables
held where data passes, the smallest load) with VPWR at its DC value and VDDL, the
drivers' supply too, ramping from 0 to the end VDDL while the drivers' inputs toggle every
slot; a few edges follow at the end VDDL, the last returning the data inputs to 0; then
the inputs stop and the cell is held. One transient per condition (minvddl.yaml's
sections x temperatures x VPWRs), one ngspice job per (cell, section) looping its
temperatures (`option temp`) and VPWRs (`alter`), without `reset` (it would put back the
netlist's `.temp`). Zero-volt sources in series with the cell's VPWR (and VPB), VDDL and
input pins measure what the cell itself draws, apart from its driver. Checks:

1. every driver edge at or after the point where VDDL has reached VDDL_MIN ends in the
   right state: each output within rail_frac of the rail its FUNCTION says, settle_ns
   after the driver's input edge (minvddl.yaml's criterion) -- failure "edge";
2. after the last edge, at corners.yaml's settle.probes_ns, each current into the cell
   (VPWR, VDDL, every input) against its own value at the same bench's DC operating
   point at the end VDDL and the final inputs (each apart: a sum could hide one
   current's excess behind another's deficit, such as a fight current from VPWR
   leaving through A): within current_rel of it or within current_abs. The first probe
   where all are within is the settled one; none by the last probe -- failure
   "current";
3. an output off its FUNCTION's rail at the last probe -- failure "lock".

A value the deck did not echo, or echoed garbled, fails its condition ("missing"); the DC
reference must itself be in the right state ("reference"); a cell rated above the end
VDDL has no judged edge ("rated"). Never a pass by default.

    python -m ugdc.char.powerup      # build/char/powerup.json and reports/powerup.md
"""
import json
import sys
from functools import lru_cache

import yaml

from .. import paths
from ..errors import UgdcError
from ..fsio import write_text_atomic
from ..netlist import subckt_pins
from ..spec import evaluate, parse_function, spec
from . import conditions, deck, engine, minvddl
from .dut import HS_PREFIX, dut

TABLE = paths.REPO / "char" / "powerup.yaml"
REPORT = paths.REPORTS / "powerup.md"
COMMAND = "python -m ugdc.char.powerup"
KIND = "level_shifter_lh"
# ngspice keeps breakpoints this fraction of the largest step apart (CKTminBreak)
BREAK = 5e-5
# the ideal input ramp must span at least this many of those
RAMP_BREAKS = 4
# relative slack of the tolerance comparisons: float rounding, no more
ROUND = 1e-12


def result_path():
    return paths.BUILD / "char" / "powerup.json"


@lru_cache(maxsize=None)
def table() -> dict:
    t = yaml.safe_load(TABLE.read_text())
    need = ("end_quoted", "ramp_ns", "lead_ns", "slot_ns", "after_edges", "in_ramp_ns",
            "max_step_ns", "options")
    missing = [k for k in need if k not in t]
    if missing:
        raise UgdcError(f"{TABLE.name}: missing {', '.join(missing)}")
    if t["slot_ns"] <= minvddl.table()["settle_ns"] + t["in_ramp_ns"] / 2:
        raise UgdcError(f"{TABLE.name}: slot_ns must exceed minvddl.yaml settle_ns plus "
                        "half in_ramp_ns (each edge is judged before the next)")
    if t["in_ramp_ns"] < RAMP_BREAKS * BREAK * t["max_step_ns"]:
        raise UgdcError(f"{TABLE.name}: in_ramp_ns below {RAMP_BREAKS} x {BREAK:g} x "
                        "max_step_ns (ngspice would merge the ramp's corners)")
    if not 0 < t["lead_ns"] <= t["ramp_ns"]:
        raise UgdcError(f"{TABLE.name}: need 0 < lead_ns <= ramp_ns")
    return t


def end_vddl() -> float:
    """The ramp's end: the VDDL of the quoted point the table names (corners.yaml)."""
    q = conditions.table()["quoted"]
    name = table()["end_quoted"]
    if name not in q:
        raise UgdcError(f"{TABLE.name}: end_quoted {name!r} is not a quoted point of "
                        f"{conditions.TABLE.name} ({', '.join(q)})")
    return float(q[name]["vddl"])


def lh_cells(cells=None) -> list:
    """Every cell whose KIND is level_shifter_lh (new cells included)."""
    return [c for c in minvddl.shifters(cells) if spec(c).kind == KIND]


def cond_tag(temp, vpwr) -> str:
    return f"{temp:g} {vpwr:.2f}"


def job_name(cell, section, tag=None):
    return f"powerup_{cell}_{section}" + (f"_{tag}" if tag else "")


# ---- the stimulus -------------------------------------------------------------------

def schedule(cell) -> list:
    """[(time s, input state after the edge)]: the drivers' input edges (the start of
    each ideal ramp), every slot from lead through the ramp, then after_edges more,
    rounded up so the last returns to the start state (minvddl.stimulus's vectors,
    cycled)."""
    t = table()
    _, _, vectors = minvddl.stimulus(cell)
    cycle = vectors[1:]
    n = int((t["ramp_ns"] - t["lead_ns"]) // t["slot_ns"]) + 1 + t["after_edges"]
    n += -n % len(cycle)
    return [((t["lead_ns"] + k * t["slot_ns"]) * 1e-9, cycle[k % len(cycle)])
            for k in range(n)]


def mid(ts: float) -> float:
    """An edge's time: the 50 % point of the driver's ideal input ramp."""
    return ts + table()["in_ramp_ns"] * 0.5e-9


def vddl_at(ts: float) -> float:
    t = table()
    return end_vddl() * min(ts / (t["ramp_ns"] * 1e-9), 1.0)


def judged(cell) -> list:
    """Indices of the edges at or after the point where VDDL reaches VDDL_MIN."""
    low = spec(cell).vddl_min
    if low is None:
        return []
    return [k for k, (ts, _) in enumerate(schedule(cell))
            if vddl_at(mid(ts)) >= low - 1e-9]


def currents(cell) -> list:
    """The currents into the cell that are compared with its leakage: its VPWR (with
    VPB) and VDDL pins and every input."""
    return ["VPWR", "VDDL"] + list(dut(cell).inputs)


def _n(pin):
    return pin.lower()


def _bench(cell) -> list:
    """Netlist lines: minvddl's bench (driven inputs, held enables, load, the cell) with
    VDDL a ramp, the drivers' inputs this schedule, and ammeters into the cell. Each
    source's DC value is its final one, for the operating point of the final state;
    a transient starts from its waveform's value at 0."""
    t = table()
    d = dut(cell)
    driven, held, vectors = minvddl.stimulus(cell)
    ev = schedule(cell)
    final = ev[-1][1]
    vend = end_vddl()
    ramp = t["in_ramp_ns"] * 1e-9
    lines = [f"Vvpwr vpwr 0 DC {minvddl.table()['vpwr'][0]}",
             f"Vvddl vddl 0 DC {vend} PWL(0 0 {t['ramp_ns'] * 1e-9:.6e} {vend})",
             # ammeters: current into the cell's supply pins (driver and holds apart)
             "Vi_vpwr vpwr c_vpwr DC 0", "Vi_vddl vddl c_vddl DC 0"]
    sub = HS_PREFIX + minvddl.driver_of(cell)
    ports = subckt_pins(minvddl.drivers_netlist(), sub)
    for p in driven:
        n = _n(p)
        dom = d.domain[p].lower()
        lvl = lambda b: str(1 - int(b))          # the driver's input: the complement
        pts = [f"0 {lvl(vectors[0][p])}"]
        prev = vectors[0][p]
        for ts, v in ev:
            if v[p] != prev:
                pts += [f"{ts:.6e} {lvl(prev)}", f"{ts + ramp:.6e} {lvl(v[p])}"]
            prev = v[p]
        lines += [f"Vu_{n} u_{n} 0 DC {lvl(final[p])} PWL({' '.join(pts)})",
                  f"Bin_{n} in_{n} 0 V=v({dom})*v(u_{n})",
                  f"Vi_{n} d_{n} {n} DC 0"]
        conn = {"A": f"in_{n}", "Y": f"d_{n}", "VGND": "0", "VNB": "0", "VPWR": dom,
                "VPB": dom}
        miss = [q for q in ports if q not in conn]
        if miss:
            raise UgdcError(f"{sub}: unexpected port {miss[0]}")
        lines.append(f"Xdrv_{n} " + " ".join(conn[q] for q in ports) + f" {sub}")
    for p, v in held.items():        # + at the rail: the current into the pin
        lines.append(f"Vi_{_n(p)} {d.domain[p].lower() if v else 0} {_n(p)} DC 0")
    for o in d.outputs:
        lines.append(f"Cload_{_n(o)} {_n(o)} 0 {minvddl.table()['load_pf'] * 1e-12:.4e}")
    node = {p: "0" if s == "VGND" else "c_" + s.lower() for p, s in d.supplies.items()}
    lines.append("Xdut " + " ".join(node.get(p, _n(p)) for p in d.ports) + f" {d.subckt}")
    return lines


def _probe_times(cell) -> list:
    last = mid(schedule(cell)[-1][0])
    return [last + p * 1e-9 for p in conditions.table()["settle"]["probes_ns"]]


def _meas(i, what, keys, vec, at) -> list:
    """A measurement of condition i and its echo; the name is unique in the deck, so a
    measurement that fails leaves nothing of another behind."""
    m = f"{what[0]}{i}_" + "_".join(str(k) for k in keys).lower().replace(":", "")
    return [f"meas tran {m} FIND {vec} AT={at:.9e}",
            f'echo "UGDC pu {what} {i} {" ".join(str(k) for k in keys)} = $&{m}"']


def render(cell: str, section: str, netlist=None, temps=None, vpwrs=None) -> str:
    """The deck of one (cell, section): one transient per (temperature, VPWR) of
    minvddl.yaml (or the given ones), each after the DC operating point of the final
    state. netlist: another netlist of the same subckt (a control's copy)."""
    mt = minvddl.table()
    c = conditions.table()
    netlist = netlist or engine._pex(cell)
    temps = mt["temps"] if temps is None else temps
    vpwrs = mt["vpwr"] if vpwrs is None else vpwrs
    d = dut(cell)
    t = table()
    settle = mt["settle_ns"] * 1e-9
    ev = schedule(cell)
    probes = _probe_times(cell)
    stop = probes[-1] + c["simulator"]["tstep_ns"] * 1e-9
    drv = minvddl.drivers_netlist()
    lines = [f"* ugdc power-up: {cell}, section {section}, driven by hs "
             f"{minvddl.driver_of(cell)}, VDDL 0 -> {end_vddl()} V",
             f".lib {conditions.models_lib([netlist, drv])} {section}",
             ".temp 25", f".option {c['simulator']['options']}", f".option {t['options']}",
             f".include {netlist}", f".include {drv}", f"* bench {cell}"] + _bench(cell)
    ctl = [".control", deck.THREADS, "set noaskquit"]
    cur = currents(cell)
    for i, (tp, vp) in enumerate((tp, vp) for tp in temps for vp in vpwrs):
        # no `reset`: `alter` and `option temp` are taken by the next analysis
        ctl += [f'echo "UGDC pu cond {i} = {tp:g} {vp}"', f"alter vvpwr dc={vp}",
                f"option temp={tp:g}", "op"]
        ctl += [f'echo "UGDC pu dc {i} i:{s} = $&i(vi_{_n(s)})"' for s in cur]
        ctl += [f'echo "UGDC pu dc {i} v:{o} = $&v({_n(o)})"' for o in d.outputs]
        ctl += ["destroy all",
                f"tran {c['simulator']['tstep_ns'] * 1e-9:.3e} {stop:.9e} 0 "
                f"{t['max_step_ns'] * 1e-9:.6e}"]
        for k in judged(cell):
            for o in d.outputs:
                ctl += _meas(i, "edge", (k, o), f"v({_n(o)})", mid(ev[k][0]) + settle)
        for j, at in enumerate(probes):
            for s in cur:
                ctl += _meas(i, "probe", (j, f"i:{s}"), f"i(vi_{_n(s)})", at)
            for o in d.outputs:
                ctl += _meas(i, "probe", (j, f"v:{o}"), f"v({_n(o)})", at)
        ctl.append("destroy all")
    ctl += ["echo UGDC-DONE", "quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


# ---- reading and judging ------------------------------------------------------------

def _float(s):
    try:
        return float(s)
    except ValueError:
        return None


def parse(out: str) -> dict:
    """{(temp, vpwr): {'dc': {name: value}, 'edge': {(k, output): volts},
    'probe': {(j, name): value}}} from a job's echoed lines; a garbled value is None, a
    line that cannot be read is left out (judge() then names what is missing)."""
    conds, got = {}, {}
    for line in out.splitlines():
        if not line.startswith("UGDC pu "):
            continue
        left, _, right = line.partition(" = ")
        f = left.split()[2:]
        try:
            i = int(f[1])
            if f[0] == "cond":
                tp, vp = right.split()
                conds[i] = (float(tp), float(vp))
                continue
            key = f[2] if f[0] == "dc" else (int(f[2]), f[3])
        except (IndexError, ValueError):
            continue
        if f[0] in ("dc", "edge", "probe"):
            g = got.setdefault(i, {"dc": {}, "edge": {}, "probe": {}})
            g[f[0]][key] = _float(right.strip())
    return {conds[i]: got.get(i, {"dc": {}, "edge": {}, "probe": {}}) for i in conds}


def in_rail(v: float, want: int, rail: float) -> bool:
    """minvddl's criterion: within rail_frac of the rail the function says."""
    frac = minvddl.table()["rail_frac"]
    return v >= (1 - frac) * rail if want else v <= frac * rail


def current_ok(i: float, ref: float) -> bool:
    """corners.yaml settle: within current_rel of the DC value or within current_abs (a
    current exactly at the limit passes: the limit carries a slack of float rounding)."""
    st = conditions.table()["settle"]
    return abs(i - ref) <= max(st["current_rel"] * abs(ref), st["current_abs"]) * (1 + ROUND)


def _want(cell, state):
    d = dut(cell)
    return {o: evaluate(parse_function(e, list(d.inputs)), state)
            for o, e in d.function.items()}


def _rail(cell, o, vpwr):
    return end_vddl() if dut(cell).domain[o] == "VDDL" else vpwr


def _edge_name(cell, k):
    ev = schedule(cell)
    prev = ev[k - 1][1] if k else minvddl.stimulus(cell)[2][0]
    moved = [f"{p} {'rise' if ev[k][1][p] else 'fall'}" for p in ev[k][1]
             if ev[k][1][p] != prev[p]]
    return f"edge {k} ({', '.join(moved)} at {mid(ev[k][0]) * 1e9:g} ns, VDDL " \
           f"{vddl_at(mid(ev[k][0])):.3f} V)"


def expected(cell) -> dict:
    """The keys a condition's echo must hold: {'dc': names, 'edge': (edge, output),
    'probe': (probe index, name)}."""
    d = dut(cell)
    names = [f"i:{s}" for s in currents(cell)] + [f"v:{o}" for o in d.outputs]
    n = len(conditions.table()["settle"]["probes_ns"])
    return {"dc": names, "edge": [(k, o) for k in judged(cell) for o in d.outputs],
            "probe": [(j, m) for j in range(n) for m in names]}


def _key_text(kind, key):
    probes = conditions.table()["settle"]["probes_ns"]
    if kind == "dc":
        return f"DC {key}"
    if kind == "edge":
        return f"edge {key[0]} {key[1]}"
    return f"probe {probes[key[0]]:g} ns {key[1]}"


def judge(cell: str, got: dict, vpwr: float) -> dict:
    """One condition's verdict from its echoed values: {'ok', 'why' ('' when ok),
    'kinds' (the failures' names, in order), 'judged' (edges), 'settled_ns' (the first
    settled probe after the last edge, None), 'leak_A' (DC sum of the currents into the
    cell), 'settled_A' (their sum at the settled probe, else at the last)}. Every value
    the deck measures must be there: one not echoed or garbled fails ('missing')."""
    d = dut(cell)
    st = conditions.table()["settle"]
    probes = st["probes_ns"]
    ev = schedule(cell)
    want = _want(cell, ev[-1][1])
    cur = currents(cell)
    rail = {o: _rail(cell, o, vpwr) for o in d.outputs}
    why = []

    def fail(kind, text):
        why.append((kind, text))

    miss = [_key_text(kind, key) for kind, keys in expected(cell).items() for key in keys
            if got.get(kind, {}).get(key) is None]
    if miss:
        fail("missing", f"{len(miss)} value(s) not echoed or garbled: "
                        + ", ".join(miss[:4]) + (", ..." if len(miss) > 4 else ""))
    ks = judged(cell)
    if not ks:
        fail("rated", f"no edge at or above VDDL_MIN {spec(cell).vddl_min} V "
                      f"(the ramp ends at {end_vddl()} V)")
    for k in ks:
        w = _want(cell, ev[k][1])
        for o in d.outputs:
            v = got["edge"].get((k, o))
            if v is not None and not in_rail(v, w[o], rail[o]):
                fail("edge", f"{_edge_name(cell, k)}: {o} = {v:.4g} V "
                             f"{minvddl.table()['settle_ns']:g} ns after, want "
                             + _bound(w[o], rail[o]))
    ref = {s: got["dc"].get(f"i:{s}") for s in cur}
    for o in d.outputs:
        v = got["dc"].get(f"v:{o}")
        if v is not None and not in_rail(v, want[o], rail[o]):
            fail("reference", f"DC point of the final state: {o} = {v:.4g} V, want "
                              + _bound(want[o], rail[o]))
    settled_ns, at = None, None
    if None not in ref.values():
        for j, p in enumerate(probes):
            i = {s: got["probe"].get((j, f"i:{s}")) for s in cur}
            if None in i.values():
                continue
            at = (j, i)
            if all(current_ok(i[s], ref[s]) for s in cur):
                settled_ns = p
                break
    if settled_ns is None and at is not None and at[0] == len(probes) - 1:
        i = at[1]
        fail("current", f"not settled at the last probe ({probes[-1]:g} ns after the "
                        "last edge): " + ", ".join(
                            f"{s} {i[s]:.4g} A vs DC {ref[s]:.4g} A" for s in cur
                            if not current_ok(i[s], ref[s]))
                        + f" (within {st['current_rel']:g} of DC or "
                        f"{st['current_abs']:g} A)")
    for o in d.outputs:
        v = got["probe"].get((len(probes) - 1, f"v:{o}"))
        if v is not None and not in_rail(v, want[o], rail[o]):
            fail("lock", f"{o} = {v:.4g} V at the last probe ({probes[-1]:g} ns after "
                         "the last edge), want " + _bound(want[o], rail[o]))
    leak = sum(ref.values()) if None not in ref.values() else None
    kinds = list(dict.fromkeys(k for k, _ in why))
    return {"ok": not why, "why": "; ".join(f"{k}: {t}" for k, t in why),
            "kinds": kinds, "judged": len(ks), "settled_ns": settled_ns,
            "leak_A": leak, "settled_A": sum(at[1].values()) if at else None}


def _bound(want, rail):
    frac = minvddl.table()["rail_frac"]
    return (f">= {(1 - frac) * rail:.4g} V" if want else f"<= {frac * rail:.4g} V")


def results_of(cell: str, out: str) -> dict:
    """{'temp vpwr': verdict} of one job's output."""
    return {cond_tag(tp, vp): judge(cell, got, vp) for (tp, vp), got in parse(out).items()}


def _expected(temps=None, vpwrs=None) -> list:
    mt = minvddl.table()
    return [cond_tag(tp, vp) for tp in (mt["temps"] if temps is None else temps)
            for vp in (mt["vpwr"] if vpwrs is None else vpwrs)]


def _complete(conds: dict, temps=None, vpwrs=None) -> dict:
    """Every expected condition present: one the job did not report fails (never a
    pass by absence)."""
    out = {}
    for k in _expected(temps, vpwrs):
        out[k] = conds.get(k) or {"ok": False, "kinds": ["missing"], "judged": 0,
                                  "why": "missing: the condition was not reported",
                                  "settled_ns": None, "leak_A": None, "settled_A": None}
    return out


def output(cell: str, section: str, netlist=None, temps=None, vpwrs=None, tag=None,
           reuse=True) -> str:
    """The ngspice output of one (cell, section) job (engine.run_jobs: its own folder,
    the project's .spiceinit, one thread; reused while nothing it reads has changed)."""
    jobs = {(cell, section): (render(cell, section, netlist, temps, vpwrs),
                              job_name(cell, section, tag))}
    return engine.run_jobs(jobs, reuse=reuse, progress=False)[(cell, section)]


def verdicts(cell: str, out: str, temps=None, vpwrs=None) -> dict:
    """{'temp vpwr': verdict} of a job's output, every expected condition present."""
    return _complete(results_of(cell, out), temps, vpwrs)


def check(cell: str, section: str, netlist=None, temps=None, vpwrs=None, tag=None,
          reuse=True) -> dict:
    """{'temp vpwr': verdict} of one (cell, section), optionally of another netlist of
    the cell's subckt (tag names its job): the code path measure() takes."""
    return verdicts(cell, output(cell, section, netlist, temps, vpwrs, tag, reuse),
                    temps, vpwrs)


def measure(cells=None, sections=None, reuse=True) -> dict:
    """{cell: {section: {'temp vpwr': verdict}}} for the given cells (default: every
    low-to-high shifter) at minvddl.yaml's conditions."""
    cells = lh_cells() if cells is None else cells
    sections = minvddl.table()["sections"] if sections is None else sections
    for x in cells:
        if spec(x).kind != KIND:
            raise UgdcError(f"{x}: not a {KIND} (KIND {spec(x).kind})")
    jobs = {(x, s): (render(x, s), job_name(x, s)) for x in cells for s in sections}
    outs = engine.run_jobs(jobs, reuse=reuse)
    return {x: {s: verdicts(x, outs[(x, s)]) for s in sections} for x in cells}


def failures(res: dict) -> list:
    """One line per failing condition: cell, section, temperature, VPWR and why."""
    return [f"{x} {s} {k.split()[0]} C VPWR {k.split()[1]} V: {v['why']}"
            for x, by in res.items() for s, conds in by.items()
            for k, v in conds.items() if not v["ok"]]


# ---- reports ------------------------------------------------------------------------

def _criterion() -> str:
    t, mt, st = table(), minvddl.table(), conditions.table()["settle"]
    return (f"VPWR up; VDDL (the driver's supply too) ramps linearly from 0 to "
            f"{end_vddl():.2f} V (the lowest quoted VDDL, {t['end_quoted']}) in "
            f"{t['ramp_ns']:g} ns while the driver's input toggles every {t['slot_ns']:g} ns "
            f"(ideal input ramp {t['in_ramp_ns']:g} ns), {t['after_edges']} or more edges "
            "after the ramp, the last a fall of the data inputs; then held; each current "
            "into the cell measured apart from its driver. "
            f"(1) every edge from VDDL = VDDL_MIN on: outputs within "
            f"{mt['rail_frac'] * 100:g} % of their rail {mt['settle_ns']:g} ns after the "
            f"driver's input edge (its 50 % point); (2) each current into the cell (VPWR, "
            f"VDDL, each input, each against its own DC value) "
            f"at corners.yaml's settle probes ({', '.join(f'{p:g}' for p in st['probes_ns'])} "
            f"ns after the last edge) within {st['current_rel'] * 100:g} % or "
            f"{st['current_abs']:g} A of the DC operating point of the final state, by the "
            f"last probe; (3) no output off its rail at the last probe (a lock)")


def _cell_mark(v) -> str:
    if not v["ok"]:
        return "FAIL " + "/".join(v["kinds"])
    return f"pass ({v['settled_ns']:g} ns)"


def _worst(by: dict):
    """(ratio, section, cond, settled A, leak A): the condition whose settled current
    (the sum into the cell at the settled probe) is highest against its DC leakage."""
    rows = [(v["settled_A"] / v["leak_A"], s, k, v["settled_A"], v["leak_A"])
            for s, conds in by.items() for k, v in conds.items()
            if v["settled_A"] is not None and v["leak_A"]]
    return max(rows) if rows else None


def table_lines(cell: str, res: dict) -> list:
    by = res[cell]
    mt = minvddl.table()
    L = ["| process | T (C) | " + " | ".join(f"VPWR {v:.2f} V" for v in mt["vpwr"]) + " |",
         "|---|---|" + "---|" * len(mt["vpwr"])]
    for s in by:
        for tp in mt["temps"]:
            L.append(f"| {s} | {tp:g} | " + " | ".join(
                _cell_mark(by[s][cond_tag(tp, vp)]) for vp in mt["vpwr"]) + " |")
    return L


def _summary(cell, res) -> str:
    by = res[cell]
    vs = [v for c in by.values() for v in c.values()]
    bad = sum(1 for v in vs if not v["ok"])
    s = f"{len(vs) - bad} of {len(vs)} conditions pass"
    late = [v["settled_ns"] for v in vs if v["settled_ns"] is not None]
    if late:
        s += f"; settled by {max(late):g} ns after the last edge everywhere it settled"
    w = _worst(by)
    if w:
        s += (f"; highest settled current against leakage: {w[3]:.4g} A vs {w[4]:.4g} A "
              f"(x{w[0]:.4f}) at {w[1]} {w[2].split()[0]} C VPWR {w[2].split()[1]} V")
    return s + "."


def markdown(cell: str, res: dict) -> list:
    """Datasheet lines for a low-to-high shifter ([] for another cell)."""
    if cell not in res:
        return []
    lines = [f"### Power-up ({TABLE.relative_to(paths.REPO)})", "",
             f"{_criterion()}. Each entry: pass (the first settled probe) or the failures "
             f"named. {_summary(cell, res)}", ""] + table_lines(cell, res) + [""]
    bad = [f for f in failures({cell: res[cell]})]
    return lines + ([f"- {f}" for f in bad] + [""] if bad else [])


def report(res: dict) -> str:
    L = ["# Power-up of the low-to-high shifters", "",
         f"Written by `{COMMAND}` from `{TABLE.relative_to(paths.REPO)}` (conditions, driver "
         f"rule, load and edge criterion of `char/minvddl.yaml`; settle probes and "
         f"tolerances of `char/corners.yaml`; PEX netlists). {_criterion()}. Each entry: "
         "pass (the first settled probe, ns after the last edge) or the failures named.", ""]
    for x in res:
        L += [f"## {x}", "", f"Driver hs {minvddl.driver_of(x)}; stated VDDL_MIN "
              f"{spec(x).vddl_min:.2f} V; {_summary(x, res)}", ""]
        L += table_lines(x, res) + [""]
        bad = failures({x: res[x]})
        if bad:
            L += [f"- {f}" for f in bad] + [""]
    return "\n".join(L)


def write(cells=None, reuse=True) -> dict:
    res = measure(cells, reuse=reuse)
    write_text_atomic(result_path(), json.dumps(res, indent=1, sort_keys=True))
    write_text_atomic(REPORT, report(res))
    return res


def main(argv=None):
    try:
        res = write()
    except UgdcError as e:
        sys.exit(f"ugdc: error: {e}")
    print(f"wrote {result_path()} and {REPORT}")
    bad = failures(res)
    for f in bad:
        print(f)
    if bad:
        sys.exit(1)


if __name__ == "__main__":
    main()
