"""Minimum-VDDL table of every level shifter (a cell whose spec KIND starts with
level_shifter), with its data inputs driven by a real gate (char/minvddl.yaml).

Each driven input (on VDDL for a low-to-high shifter, on VPWR for a high-to-low one) is
driven by an hs inverter on that input's rail, Magic-extracted from the kit's hs GDS; the
inverter's own input is an ideal edge, and time counts from that edge. Enable inputs are
held at the value under which the FUNCTION passes the data through. The bench is the
cell's PEX netlist at the smallest output load.

One ngspice job per (cell, process section), through engine.run_jobs and its job cache:
the deck loops the table's temperatures and VPWRs inside its .control block. A
temperature is set by `reset` then `option temp=T` before each transient: `reset` puts
back the netlist's `.temp` (tests/test_minvddl.py checks both against a deck per
temperature). At each condition VDDL descends from the table's start in its step to its
floor; the condition stops at its first failing step (a failure window need not be
monotonic, so no bisection). A step passes when every output is within rail_frac of the
rail its FUNCTION says, settle_ns after each driver input edge, both edges (the
criterion of metrics.lowest_vddl and deck.switched). The minimum at a condition is the
lowest VDDL down to which every step passes.

    python -m ugdc.char.minvddl       # build/char/minvddl.json and reports/minvddl.md

The report (ugdc.char.vddlreport) adds, per condition, the hs floor and the device bound
(ugdc.char.floors) and the mismatch searches of the stated minima (ugdc.char.mismatch).
"""
import itertools
import math
import re
import sys
from functools import lru_cache

import yaml

from .. import cell_name, paths
from ..cells import all_cells
from ..errors import UgdcError
from ..fsio import write_text_atomic
from ..spec import evaluate, parse_function, spec
from . import conditions, deck, engine
from .dut import HS_PREFIX, dut, kit_table

TABLE = paths.REPO / "char" / "minvddl.yaml"


@lru_cache(maxsize=None)
def table() -> dict:
    t = yaml.safe_load(TABLE.read_text())
    need = ("sections", "temps", "vpwr", "start", "step", "floor", "settle_ns",
            "rail_frac", "lead_ns", "slot_ns", "ramp_ns", "load_pf", "drivers")
    missing = [k for k in need if k not in t]
    if missing:
        raise UgdcError(f"{TABLE.name}: missing {', '.join(missing)}")
    if not t["floor"] < t["start"] or t["step"] <= 0:
        raise UgdcError(f"{TABLE.name}: need floor < start and step > 0")
    if t["settle_ns"] >= t["slot_ns"]:
        raise UgdcError(f"{TABLE.name}: settle_ns must be shorter than slot_ns")
    return t


def shifters(cells=None) -> list:
    """Every cell whose KIND starts with level_shifter (new cells included)."""
    return [c for c in (cells or all_cells()) if spec(c).kind.startswith("level_shifter")]


def steps() -> list:
    t = table()
    n = int(round((t["start"] - t["floor"]) / t["step"]))
    return [round(t["start"] - k * t["step"], 4) for k in range(n + 1)]


def driver_of(cell: str) -> str:
    """The hs inverter driving the cell's data inputs, by the table's rule on the drive
    strength (the number after the last '_' of the cell's name)."""
    m = re.search(r"_(\d+)$", cell)
    if not m:
        raise UgdcError(f"{cell}: no drive strength in its name (…_<n>) for the "
                        f"driver rule of {TABLE.name}")
    drive = int(m.group(1))
    rule = sorted((int(k), v) for k, v in table()["drivers"].items())
    fit = [v for k, v in rule if k <= drive]
    if not fit:
        raise UgdcError(f"{cell}: drive {drive} is below every driver of {TABLE.name}")
    return fit[-1]


@lru_cache(maxsize=None)
def drivers_netlist():
    """build/char/minvddl/hs/drivers.spice: the table's driver inverters, extracted by
    Magic from the kit's hs GDS (char/kit.yaml hs.gds, read in place)."""
    from ..kitextract import extract
    names = sorted({HS_PREFIX + v for v in table()["drivers"].values()})
    d = paths.BUILD / "char" / "minvddl" / "hs"
    nets = extract(paths.kit_file(kit_table()["hs"]["gds"]), names, d)
    dest = d / "drivers.spice"
    write_text_atomic(dest, "".join(n.read_text() for n in nets))
    return dest


def _ports(netlist, subckt):
    from ..netlist import subckt_pins
    return list(subckt_pins(netlist, subckt))


def stimulus(cell: str):
    """(driven inputs, held {pin: value}, vectors): the data inputs toggled one at a
    time, each up and down, with the enables held where the FUNCTION passes data; every
    toggle must move an output (else the bench would prove nothing)."""
    s = spec(cell)
    d = dut(cell)
    ins = list(d.inputs)
    held_pins = [s.enable_pin] if s.enable_pin else []
    driven = [p for p in ins if p not in held_pins]
    fns = {o: parse_function(e, ins) for o, e in d.function.items()}

    def moves(v, p):
        return any(evaluate(f, {**v, p: 0}) != evaluate(f, {**v, p: 1}) for f in fns.values())

    held = None
    for combo in itertools.product((0, 1), repeat=len(held_pins)):
        h = dict(zip(held_pins, combo))
        base = {**h, **{p: 0 for p in driven}}
        if all(moves(base, p) for p in driven):
            held = h
            break
    if held is None or not driven:
        raise UgdcError(f"{cell}: no enable value lets every data input move an output")
    base = {**held, **{p: 0 for p in driven}}
    vectors = [dict(base)]
    for p in driven:
        vectors += [{**base, p: 1}, dict(base)]
    return driven, held, vectors


def _node(pin):
    return pin.lower()


def _edges(vectors):
    """Time (s) of the edge into slot k (k >= 1): the first a lead after t = 0 (the
    operating point sets the start state), then one every slot."""
    t = table()
    return {k: (t["lead_ns"] + (k - 1) * t["slot_ns"]) * 1e-9 for k in range(1, len(vectors))}


def _bench(cell, ideal):
    """Netlist lines: supplies, the drivers (or ideal sources) and the cell. Supplies
    are plain DC sources that the control block `alter`s; each driven source is the
    supply times a 0/1 PWL, so no parameter (and no `reset`) is needed per step."""
    t = table()
    d = dut(cell)
    driven, held, vectors = stimulus(cell)
    edges = _edges(vectors)
    ramp = t["ramp_ns"] * 1e-9
    lines = [f"Vvpwr vpwr 0 DC {t['vpwr'][0]}", f"Vvddl vddl 0 DC {t['start']}"]
    sub = HS_PREFIX + driver_of(cell)
    ports = None if ideal else _ports(drivers_netlist(), sub)
    for p in driven:
        n = _node(p)
        dom = d.domain[p].lower()
        # the source is the driver's input (the complement of the pin), or the pin itself
        lvl = lambda b: str(int(b) ^ (not ideal))
        pts = [f"0 {lvl(vectors[0][p])}"]
        for k in range(1, len(vectors)):
            if vectors[k][p] != vectors[k - 1][p]:
                pts += [f"{edges[k]:.4e} {lvl(vectors[k - 1][p])}",
                        f"{edges[k] + ramp:.4e} {lvl(vectors[k][p])}"]
        src = n if ideal else f"in_{n}"
        lines += [f"Vu_{n} u_{n} 0 PWL({' '.join(pts)})",
                  f"Bin_{n} {src} 0 V=v({dom})*v(u_{n})"]
        if not ideal:
            conn = {"A": src, "Y": n, "VGND": "0", "VNB": "0", "VPWR": dom, "VPB": dom}
            miss = [q for q in ports if q not in conn]
            if miss:
                raise UgdcError(f"{sub}: unexpected port {miss[0]}")
            lines.append(f"Xdrv_{n} " + " ".join(conn[q] for q in ports) + f" {sub}")
    for p, v in held.items():
        lines.append(f"Vhold_{_node(p)} {_node(p)} {d.domain[p].lower() if v else 0} DC 0")
    for o in d.outputs:
        lines.append(f"Cload_{_node(o)} {_node(o)} 0 {t['load_pf'] * 1e-12:.4e}")
    node = {p: "0" if s == "VGND" else s.lower() for p, s in d.supplies.items()}
    lines.append("Xdut " + " ".join(node.get(p, _node(p)) for p in d.ports) + f" {d.subckt}")
    return lines


def _cond_tag(temp, vpwr):
    return f"{temp:g} {vpwr:.2f}"


def _stopvar(i):
    return f"stop{i}"


def _checks(cell, vectors, i, vpwr, vddl):
    """meas + echo of every output settle_ns after every edge, and the stop flag of
    condition i set on the first output off its rail."""
    t = table()
    d = dut(cell)
    settle = t["settle_ns"] * 1e-9
    frac = t["rail_frac"]
    fns = {o: parse_function(e, list(d.inputs)) for o, e in d.function.items()}
    out = []
    for k, tk in _edges(vectors).items():
        for o, f in fns.items():
            rail = vddl if d.domain[o] == "VDDL" else vpwr
            m = f"v_{_node(o)}_{k}"
            out.append(f"meas tran {m} FIND v({_node(o)}) AT={tk + settle:.4e}")
            out.append(f'echo "UGDC lvl {i} {vddl} {o} {k} = $&{m}"')
            bad = (f"{m} < {(1 - frac) * rail:.6g}" if evaluate(f, vectors[k])
                   else f"{m} > {frac * rail:.6g}")
            out += [f"if {bad}", f"let {_stopvar(i)} = 1", "end"]
    return out


def render(cell: str, section: str, pex=None, ideal=False, temps=None, vpwrs=None,
           netlist_temp=None, vddls=None) -> str:
    """The deck of one (cell, section): every (temperature, VPWR) of the table (or the
    given ones), each a descending VDDL scan with its own early stop. Temperatures are
    set by `option temp` in the control block; with netlist_temp, by a `.temp` line
    instead (one temperature: the control test's reference); vddls replaces the table's
    steps (a shorter deck for the tests)."""
    t = table()
    c = conditions.table()
    pex = pex or engine._pex(cell)
    temps = t["temps"] if temps is None else temps
    vpwrs = t["vpwr"] if vpwrs is None else vpwrs
    if netlist_temp is not None:
        temps = [netlist_temp]
    _, _, vectors = stimulus(cell)
    tstep = c["simulator"]["tstep_ns"] * 1e-9
    stop = max(_edges(vectors).values()) + t["settle_ns"] * 1e-9 + tstep
    # models_lib checks the netlists it is cut to
    lines = [f"* ugdc minimum VDDL: {cell}, section {section}, "
             + ("ideal sources" if ideal else f"driven by hs {driver_of(cell)}"),
             f".lib {conditions.models_lib([pex] if ideal else [pex, drivers_netlist()])} "
             f"{section}",
             f".temp {25 if netlist_temp is None else netlist_temp}",
             f".option {c['simulator']['options']}",
             f".include {pex}"]
    if not ideal:
        lines.append(f".include {drivers_netlist()}")
    lines += [f"* bench {cell}"] + _bench(cell, ideal)
    ctl = [".control", deck.THREADS, "set noaskquit"]
    conds = [(tp, vp) for tp in temps for vp in vpwrs]
    for i, (tp, vp) in enumerate(conds):
        ctl += [f'echo "UGDC cond {i} = {tp:g} {vp}"', f"let {_stopvar(i)} = 0"]
        for v in (steps() if vddls is None else vddls):
            # no `reset` (it would put back the netlist's .temp): `alter` moves the
            # supplies, `option temp` the temperature, both taken by the next analysis
            ctl += [f"if {_stopvar(i)} = 0", f"alter vvpwr dc={vp}", f"alter vvddl dc={v}"]
            if netlist_temp is None:
                ctl.append(f"option temp={tp:g}")
            ctl += [f"tran {tstep:.3e} {stop:.4e}"]
            ctl += _checks(cell, vectors, i, vp, v)
            ctl += ["destroy all", "end"]
    ctl += ["echo UGDC-DONE", "quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def parse(cell: str, out: str, ideal=False) -> dict:
    """{(temp, vpwr): {vddl: {(output, slot): volts}}} from a job's echoed lines. A level
    that does not read as a number is None (its step fails: minimum()); a line whose
    fields do not read, or that names a condition the job did not announce, is an error
    (a check that cannot run is never a pass)."""
    conds, lv = {}, {}
    for line in out.splitlines():
        if not line.startswith("UGDC "):
            continue
        left, sep, right = line.partition(" =")
        f, right = left.split(), right.strip()
        try:
            if not sep:
                raise ValueError
            if f[1] == "cond" and len(f) == 3:
                tp, vp = right.split()
                conds[int(f[2])] = (float(tp), float(vp))
            elif f[1] == "lvl" and len(f) == 6:
                i, v, o, k = int(f[2]), float(f[3]), f[4], int(f[5])
                if i not in conds:
                    raise ValueError
                try:
                    val = float(right)
                except ValueError:
                    val = None          # a failed meas: no level, the step fails
                lv.setdefault(i, {}).setdefault(v, {})[(o, k)] = \
                    val if val is not None and math.isfinite(val) else None
            else:
                raise ValueError
        except ValueError:
            raise UgdcError(f"minvddl {cell}: unreadable line in a job's output: "
                            f"{line.strip()[:120]!r}") from None
    return {conds[i]: lv.get(i, {}) for i in conds}


def reported(cell: str, section: str, got: dict, temps, vpwrs) -> dict:
    """parse()'s conditions, each one the deck ran: a condition the job did not report
    is an error, never left out."""
    want = [(float(tp), float(vp)) for tp in temps for vp in vpwrs]
    missing = [w for w in want if w not in got]
    if missing:
        raise UgdcError(f"minvddl {cell} {section}: the job reported no condition "
                        f"{_cond_tag(*missing[0])}")
    return {w: got[w] for w in want}


def minimum(cell: str, levels: dict, vpwr: float):
    """The lowest VDDL down to which every step passes (None: the start fails)."""
    t = table()
    d = dut(cell)
    _, _, vectors = stimulus(cell)
    fns = {o: parse_function(e, list(d.inputs)) for o, e in d.function.items()}
    frac = t["rail_frac"]
    low = None
    for v in steps():
        got = levels.get(v)
        if got is None:
            break
        ok = True
        for k in _edges(vectors):
            for o, f in fns.items():
                rail = v if d.domain[o] == "VDDL" else vpwr
                x = got.get((o, k))
                want = evaluate(f, vectors[k])
                if x is None or (x < (1 - frac) * rail if want else x > frac * rail):
                    ok = False
        if not ok:
            break
        low = v
    return low


def job_name(cell, section, ideal=False):
    return f"minvddl_{cell}_{section}" + ("_ideal" if ideal else "")


def measure(cells=None, sections=None, ideal=False, temps=None, vpwrs=None, pex=None,
            reuse=True) -> dict:
    """{cell: {section: {'temp vpwr': minimum}}} for the given cells (default: every
    shifter); pex maps a cell to another netlist."""
    cells = shifters() if cells is None else cells
    sections = table()["sections"] if sections is None else sections
    jobs = {(x, s): (render(x, s, (pex or {}).get(x), ideal, temps, vpwrs),
                     job_name(x, s, ideal) + ("_" + "_".join(f"{v:g}" for v in temps)
                                              if temps else ""))
            for x in cells for s in sections}
    outs = engine.run_jobs(jobs, reuse=reuse)
    res = {}
    t = table()
    for (x, s), out in outs.items():
        got = reported(x, s, parse(x, out, ideal), t["temps"] if temps is None else temps,
                       t["vpwr"] if vpwrs is None else vpwrs)
        for (tp, vp), lv in got.items():
            res.setdefault(x, {}).setdefault(s, {})[_cond_tag(tp, vp)] = minimum(x, lv, vp)
    return {x: {s: res[x][s] for s in sections} for x in cells}


def check_start(res: dict):
    """The table's start must pass everywhere: a condition failing there has no minimum."""
    for x, by in res.items():
        for s, conds in by.items():
            for k, v in conds.items():
                if v is None:
                    raise UgdcError(f"{x} at {s} {k}: fails already at the start VDDL "
                                    f"{table()['start']} V ({TABLE.name}: lower the start "
                                    "or fix the cell)")


def main(argv=None):
    """Measure every shifter, its references and its mismatch searches; write
    build/char/minvddl.json and reports/minvddl.md (ugdc.char.vddlreport)."""
    from . import vddlreport
    try:
        vddlreport.write()
    except UgdcError as e:
        sys.exit(f"ugdc: error: {e}")
    print(f"wrote {vddlreport.result_path()} and {vddlreport.REPORT}")


if __name__ == "__main__":
    main()
