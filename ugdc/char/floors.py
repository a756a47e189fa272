"""Two reference minima on the minimum-VDDL bench (ugdc.char.minvddl, char/minvddl.yaml
`reference`), per driver of the table and process section, at every (temperature, VPWR):

- the hs floor: a copy of the driver (hs inv_1 or inv_4 on VDDL, as minvddl drives a
  shifter) into an hs inv_1 on VDDL, both Magic-extracted from the kit's hs GDS; its
  output Y carries the load and must be within rail_frac of VDDL's rails settle_ns after
  each driver input edge, A rising then falling (minvddl's vectors of a one-input cell).
  Where the kit's own VDDL logic stops, on this bench.
- the device bound: contention-free stages of the devices our cells may use, each
  behind its own copy of the driver. A node N, precharged to VPWR by a pfet that an
  ideal VPWR-level edge turns off before the driver's edge (so the operating point holds
  N at VPWR and nothing fights the discharge), is pulled down by an nfet_01v8; a VPWR
  inverter of our cells' output sizes reads N, carries the load and must reach
  1 - rail_frac of VPWR settle_ns after the driver's edge. A's rise: the nfet's gate on
  A ("rise"). A's fall, two ways: the nfet's gate on VDDL, its source on A (our ls_lh
  cells' MN2: "source"), or a VDDL inverter (pfet body on VDDL) making AB for the nfet's
  gate ("inverter"). Each stage sees only the edge it measures (the first), from the
  state in which its nfet is off. The nfet width is swept over the table's list; an
  edge's bound is its best width's minimum, the better way counts for the fall, and
  the bound is the larger of the rise's and the fall's.

One ngspice job per (driver, section), `floors_<driver>_<section>`, through
engine.run_jobs and its job cache, with minvddl's conventions: the model library of
conditions.models_lib, char/corners.yaml's .option line, deck.THREADS, `option temp` and
`alter` without `reset`, minvddl.steps(), its edge times, ramp and load. Every element
(the floor, each stage and width) has its own early-stop flag: a step checks only the
elements still passing, and a condition's descent ends when every element has failed
or at the table's floor. A minimum is the lowest VDDL down to which every step passes.
"""
import hashlib
import math
from functools import lru_cache

from .. import paths
from ..errors import UgdcError
from ..fsio import write_text_atomic
from ..netlist import subckt_pins
from . import conditions, deck, engine
from .dut import HS_PREFIX, kit_table
from .minvddl import TABLE, _cond_tag, _edges, steps, table

FLOOR = "floor"
KINDS = ("rise", "source", "inverter")
# the hs floor's receiver
RECEIVER = "inv_1"
# minvddl.stimulus's vectors for a one-input cell: A rises at the first edge, falls at
# the second
VECTORS = [{"A": 0}, {"A": 1}, {"A": 0}]
DEVICE = "sky130_fd_pr__"


def ref() -> dict:
    """The table's `reference` key, checked."""
    t = table()
    r = t.get("reference")
    if not isinstance(r, dict):
        raise UgdcError(f"{TABLE.name}: missing reference (ugdc.char.floors)")
    need = ("widths_um", "l_um", "out_inverter", "vddl_inverter", "precharge")
    missing = [k for k in need if k not in r]
    if missing:
        raise UgdcError(f"{TABLE.name}: reference: missing {', '.join(missing)}")
    w = r["widths_um"]
    if not w or sorted(set(w)) != list(w) or w[0] <= 0 or \
            len({element("", x) for x in w}) != len(w):
        # an element is named by its width to 0.01 um
        raise UgdcError(f"{TABLE.name}: reference.widths_um must rise in steps of at "
                        "least 0.01 um, all above zero")
    if round(r["precharge"]["off_ns"] + t["ramp_ns"], 6) >= t["lead_ns"]:
        raise UgdcError(f"{TABLE.name}: reference.precharge.off_ns + ramp_ns must end "
                        "before lead_ns (the precharge is off before the driver's edge)")
    return r


def driver_names() -> list:
    return sorted(set(table()["drivers"].values()))


def element(kind: str, w: float) -> str:
    return f"{kind}:{w:.2f}"


def elements() -> list:
    """Every element of a full deck: the floor, then each stage at each width."""
    return [FLOOR] + [element(k, w) for k in KINDS for w in ref()["widths_um"]]


def _split(name):
    if name == FLOOR:
        return FLOOR, None
    kind, _, w = name.partition(":")
    if kind not in KINDS:
        raise UgdcError(f"floors: unknown element {name!r}")
    return kind, float(w)


def _edges_of(name) -> list:
    """The driver input edges an element is checked after: the floor both, a stage its
    first only."""
    e = sorted(_edges(VECTORS))
    return e if name == FLOOR else e[:1]


@lru_cache(maxsize=None)
def hs_netlist():
    """build/char/floors/hs/hs.spice: the table's drivers and the floor's receiver (the
    same Magic extraction of the kit's hs GDS as minvddl.drivers_netlist, one folder of
    our own so a concurrent minvddl run never rewrites what this one reads)."""
    from ..kitextract import extract
    names = sorted({HS_PREFIX + v for v in driver_names()} | {HS_PREFIX + RECEIVER})
    d = paths.BUILD / "char" / "floors" / "hs"
    nets = extract(paths.kit_file(kit_table()["hs"]["gds"]), names, d)
    return write_text_atomic(d / "hs.spice", "".join(n.read_text() for n in nets),
                             keep_if_same=True)


def _fet(name, d, g, s, b, dev, w):
    return f"X{name} {d} {g} {s} {b} {DEVICE}{dev} w={w:.2f} l={ref()['l_um']:.2f}"


def _stage_subckt(kind, w) -> tuple:
    """(name, netlist lines) of one stage: ports a (the driver's output), x (the VPWR
    inverter's output), vpwr, vddl, pre (the precharge pfet's gate), vgnd."""
    r = ref()
    out, pre = r["out_inverter"], r["precharge"]
    name = f"ugdc_ref_{kind}_{w:.2f}".replace(".", "p")
    body = [f".subckt {name} a x vpwr vddl pre vgnd"]
    if kind == "rise":
        body.append(_fet("mn", "n", "a", "vgnd", "vgnd", "nfet_01v8", w))
    elif kind == "source":
        body.append(_fet("mn", "n", "vddl", "a", "vgnd", "nfet_01v8", w))
    else:
        inv = r["vddl_inverter"]
        body += [_fet("mpi", "ab", "a", "vddl", "vddl", "pfet_01v8", inv["p_um"]),
                 _fet("mni", "ab", "a", "vgnd", "vgnd", "nfet_01v8", inv["n_um"]),
                 _fet("mn", "n", "ab", "vgnd", "vgnd", "nfet_01v8", w)]
    body += [_fet("mpre", "n", "pre", "vpwr", "vpwr", "pfet_01v8", pre["w_um"]),
             _fet("mpo", "x", "n", "vpwr", "vpwr", "pfet_01v8", out["p_um"]),
             _fet("mno", "x", "n", "vgnd", "vgnd", "nfet_01v8", out["n_um"]),
             ".ends", ""]
    return name, body


def stages_netlist():
    """build/char/floors/stages_<hash>.spice: a subckt per stage kind and width of the
    table (a file the model library is cut to; named by its content, so decks rendered
    from another table never overwrite one another's)."""
    lines = ["* ugdc reference stages (ugdc.char.floors): our devices, nothing fighting "
             "the nfet", ""]
    for k in KINDS:
        for w in ref()["widths_um"]:
            lines += _stage_subckt(k, w)[1]
    text = "\n".join(lines)
    d = paths.BUILD / "char" / "floors"
    dest = d / f"stages_{hashlib.sha256(text.encode()).hexdigest()[:12]}.spice"
    if not dest.is_file():
        d.mkdir(parents=True, exist_ok=True)
        write_text_atomic(dest, text)
    return dest


def _pwl(levels, name):
    """A 0/1 PWL source from the level at t = 0 and the level after each edge."""
    t = table()
    edges = _edges(VECTORS)
    ramp = t["ramp_ns"] * 1e-9
    pts = [f"0 {levels[0]}"]
    for k in sorted(edges):
        if levels[k] != levels[k - 1]:
            pts += [f"{edges[k]:.4e} {levels[k - 1]}", f"{edges[k] + ramp:.4e} {levels[k]}"]
    return f"Vu_{name} u_{name} 0 PWL({' '.join(pts)})"


def _inv(inst, sub, ports, a, y, rail):
    conn = {"A": a, "Y": y, "VGND": "0", "VNB": "0", "VPWR": rail, "VPB": rail}
    miss = [q for q in ports if q not in conn]
    if miss:
        raise UgdcError(f"{sub}: unexpected port {miss[0]}")
    return f"X{inst} " + " ".join(conn[q] for q in ports) + f" {sub}"


def _bench(driver, names, ideal) -> list:
    """Netlist lines: supplies, the precharge gate, the ideal edges (each the supply times
    a 0/1 PWL, so `alter` alone moves them), and every element with its own driver copy.
    ideal: the floor's receiver driven by an ideal edge instead of the driver."""
    t = table()
    hs = hs_netlist()
    sub, rcv = HS_PREFIX + driver, HS_PREFIX + RECEIVER
    ports = {s: subckt_pins(hs, s) for s in (sub, rcv)}
    a = [v["A"] for v in VECTORS]
    pre = ref()["precharge"]["off_ns"] * 1e-9
    lines = [f"Vvpwr vpwr 0 DC {t['vpwr'][0]}", f"Vvddl vddl 0 DC {t['start']}",
             # the precharge gate: on in the operating point, off before the first edge
             f"Vu_pre u_pre 0 PWL(0 0 {pre:.4e} 0 {pre + t['ramp_ns'] * 1e-9:.4e} 1)",
             "Bpre pre 0 V=v(vpwr)*v(u_pre)",
             # the drivers' inputs (A's complement): the floor's both edges; A rising, and
             # A falling, at the first edge only for the stages
             _pwl([1 - x for x in a], "fl"), "Bin_fl in_fl 0 V=v(vddl)*v(u_fl)",
             _pwl([1, 0, 0], "r"), "Bin_r in_r 0 V=v(vddl)*v(u_r)",
             _pwl([0, 1, 1], "c"), "Bin_c in_c 0 V=v(vddl)*v(u_c)"]
    load = f"{t['load_pf'] * 1e-12:.4e}"
    for j, name in enumerate(names):
        kind, w = _split(name)
        if kind == FLOOR:
            if ideal:
                lines += [_pwl(a, "fla"), f"Ba_{j} a_{j} 0 V=v(vddl)*v(u_fla)"]
            else:
                lines.append(_inv(f"drv_{j}", sub, ports[sub], "in_fl", f"a_{j}", "vddl"))
            lines += [_inv(f"rcv_{j}", rcv, ports[rcv], f"a_{j}", f"y_{j}", "vddl"),
                      f"Cload_{j} y_{j} 0 {load}"]
            continue
        src = "in_r" if kind == "rise" else "in_c"
        lines += [_inv(f"drv_{j}", sub, ports[sub], src, f"a_{j}", "vddl"),
                  f"Xst_{j} a_{j} y_{j} vpwr vddl pre 0 {_stage_subckt(kind, w)[0]}",
                  f"Cload_{j} y_{j} 0 {load}"]
    return lines


def _passes(name, k, vpwr, vddl):
    """(ngspice comparison, threshold) a level at edge k must meet: the floor's Y is the
    complement of A within rail_frac of VDDL; a stage's output reaches 1 - rail_frac of
    VPWR."""
    frac = table()["rail_frac"]
    if name != FLOOR:
        return ">=", (1 - frac) * vpwr
    return (">=", (1 - frac) * vddl) if not VECTORS[k]["A"] else ("<=", frac * vddl)


def _checks(i, names, vpwr, vddl) -> list:
    """For each element still passing at condition i: meas + echo of its output settle_ns
    after each of its edges; a level not measured (a failed meas) counts as off its rail;
    the first failing step is echoed, sets the element's flag and takes it off the alive
    count."""
    settle = table()["settle_ns"] * 1e-9
    edges = _edges(VECTORS)
    out = []
    for j, name in enumerate(names):
        ks = _edges_of(name)
        out += [f"if s{j} = 0", "let ok = 0"]
        for k in ks:
            m = f"m{j}_{k}"
            op, thr = _passes(name, k, vpwr, vddl)
            out += [f"meas tran {m} FIND v(y_{j}) AT={edges[k] + settle:.4e}",
                    f'echo "UGDC lvl {i} {vddl} {name} {k} = $&{m}"',
                    f"if {m} {op} {thr:.6g}", "let ok = ok + 1", "end"]
        out += [f"if ok < {len(ks)}", f'echo "UGDC fail {i} {vddl} {name} = $&ok"',
                f"let s{j} = 1", "let alive = alive - 1", "end", "end"]
    return out


def render(driver: str, section: str, temps=None, vpwrs=None, vddls=None, names=None,
           ideal=False, netlist_temp=None) -> str:
    """The deck of one (driver, section): every (temperature, VPWR) of the table (or the
    given ones), each a descending VDDL scan (minvddl.steps(), or vddls) with an early
    stop per element. names: a subset of elements() (the tests' decks); ideal: the
    floor's receiver driven by an ideal edge; netlist_temp: one temperature set by
    `.temp` instead of `option temp` (the control test's reference)."""
    t = table()
    c = conditions.table()
    if driver not in driver_names():
        raise UgdcError(f"floors: {driver} is not a driver of {TABLE.name} "
                        f"({', '.join(driver_names())})")
    names = elements() if names is None else list(names)
    for n in names:
        _split(n)
    temps = t["temps"] if temps is None else temps
    vpwrs = t["vpwr"] if vpwrs is None else vpwrs
    if netlist_temp is not None:
        temps = [netlist_temp]
    hs, st = hs_netlist(), stages_netlist()
    tstep = c["simulator"]["tstep_ns"] * 1e-9
    stop = max(_edges(VECTORS).values()) + t["settle_ns"] * 1e-9 + tstep
    lines = [f"* ugdc reference minima (hs floor, device bound): driver hs {driver}, "
             f"section {section}" + (", floor from an ideal edge" if ideal else ""),
             f".lib {conditions.models_lib([hs, st])} {section}",
             f".temp {25 if netlist_temp is None else netlist_temp}",
             f".option {c['simulator']['options']}",
             f".include {hs}", f".include {st}"]
    lines += _bench(driver, names, ideal)
    # ok: created before any analysis, so every `let` of it updates this one vector
    ctl = [".control", deck.THREADS, "set noaskquit", "let ok = 0"]
    ctl += [f'echo "UGDC elem {n} = {" ".join(map(str, _edges_of(n)))}"' for n in names]
    for i, (tp, vp) in enumerate((tp, vp) for tp in temps for vp in vpwrs):
        ctl += [f'echo "UGDC cond {i} = {tp:g} {vp}"', f"let alive = {len(names)}"]
        ctl += [f"let s{j} = 0" for j in range(len(names))]
        for v in (steps() if vddls is None else vddls):
            # no `reset` (it would put back the netlist's .temp): `alter` moves the
            # supplies, `option temp` the temperature, both taken by the next analysis
            ctl += ["if alive > 0", f'echo "UGDC step {i} = {v}"',
                    f"alter vvpwr dc={vp}", f"alter vvddl dc={v}"]
            if netlist_temp is None:
                ctl.append(f"option temp={tp:g}")
            ctl += [f"tran {tstep:.3e} {stop:.4e}"]
            ctl += _checks(i, names, vp, v)
            ctl += ["destroy all", "end"]
    ctl += ["echo UGDC-DONE", "quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def _bad(line):
    return UgdcError(f"floors: unreadable line in a job's output: {line.strip()[:120]!r}")


def parse(out: str) -> dict:
    """{(temp, vpwr): {element: minimum or None}} from a job's echoed lines. A step
    passes for an element when each of its levels reads as a number within the criterion
    and the deck did not fail it (its own test, on the unrounded level); a level that
    does not read as a finite number, or a check line missing in a step the element had
    not yet failed, fails that step (a check that cannot run is never a pass); a line
    whose fields do not read, or that names an element, condition or step the job did
    not announce, is an error."""
    elems, conds, stepped, lv, failed = {}, {}, {}, {}, set()
    for line in out.splitlines():
        if not line.startswith("UGDC "):
            continue
        # a failed meas echoes nothing after the '='
        left, sep, right = line.partition(" =")
        f, right = left.split(), right.strip()
        try:
            if not sep:
                raise ValueError
            if f[1] == "elem" and len(f) == 3:
                _split(f[2])
                elems[f[2]] = [int(k) for k in right.split()]
                if not elems[f[2]]:
                    raise ValueError
            elif f[1] == "cond" and len(f) == 3:
                tp, vp = right.split()
                conds[int(f[2])] = (float(tp), float(vp))
            elif f[1] == "step" and len(f) == 3:
                i = int(f[2])
                if i not in conds:
                    raise ValueError
                stepped.setdefault(i, []).append(float(right))
            elif f[1] == "lvl" and len(f) == 6:
                i, v, name, k = int(f[2]), float(f[3]), f[4], int(f[5])
                if name not in elems or k not in elems[name] or v not in stepped.get(i, ()):
                    raise ValueError
                try:
                    val = float(right)
                except ValueError:
                    val = None
                lv[(i, v, name, k)] = val if val is not None and math.isfinite(val) else None
            elif f[1] == "fail" and len(f) == 5:
                i, v, name = int(f[2]), float(f[3]), f[4]
                if name not in elems or v not in stepped.get(i, ()):
                    raise ValueError
                failed.add((i, v, name))
            else:
                raise ValueError
        except (ValueError, IndexError, UgdcError):
            raise _bad(line) from None
    res = {}
    for i, (tp, vp) in conds.items():
        vs = stepped.get(i, [])
        if any(b >= a for a, b in zip(vs, vs[1:])):
            raise UgdcError(f"floors: condition {tp:g} C {vp} V: VDDL steps out of order")
        res[(tp, vp)] = {n: _minimum(n, ks, vs, vp, lambda v, k, n=n: lv.get((i, v, n, k)),
                                     lambda v, n=n: (i, v, n) in failed)
                         for n, ks in elems.items()}
    return res


def _minimum(name, ks, vs, vpwr, level, failed):
    """The lowest VDDL of vs down to which every step passes (None: the first fails)."""
    low = None
    for v in vs:
        if failed(v):
            return low
        for k in ks:
            x = level(v, k)
            op, thr = _passes(name, k, vpwr, v)
            if x is None or not (x >= thr if op == ">=" else x <= thr):
                return low
        low = v
    return low


def check_start(driver, section, tag, mins: dict):
    """The table's start must pass for every element: one failing there has no minimum."""
    for n, v in mins.items():
        if v is None:
            raise UgdcError(f"floors {driver} at {section} {tag}: {n} fails already at the "
                            f"start VDDL {table()['start']} V ({TABLE.name}: lower the start "
                            "or change reference)")


def best(mins: dict, kind: str):
    """(lowest minimum, its width) of one stage kind over the widths it was run at (the
    narrower width on a tie)."""
    got = [(v, _split(n)[1]) for n, v in mins.items() if n != FLOOR and _split(n)[0] == kind]
    if not got:
        raise UgdcError(f"floors: no {kind} element in the job")
    if any(v is None for v, _ in got):
        raise UgdcError(f"floors: a {kind} element without a minimum")
    return sorted(got)[0]


def summary(mins: dict) -> dict:
    """A condition's figures from its elements' minima."""
    if mins.get(FLOOR) is None:
        raise UgdcError("floors: no floor element in the job")
    rise, w_rise = best(mins, "rise")
    fall, way, w_fall = _fall(mins)
    return {"floor": mins[FLOOR], "bound": max(rise, fall), "bound_rise": rise,
            "bound_fall": fall, "fall_way": way, "width_rise": w_rise, "width_fall": w_fall}


def _fall(mins):
    """(bound, way, width) of A's fall: the better way; ours (source) wins a tie."""
    (v, _, way, w) = min((best(mins, k)[0], i, k, best(mins, k)[1])
                         for i, k in enumerate(("source", "inverter")))
    return v, way, w


def job_name(driver, section, name=None):
    tag = f"_{name.replace(':', '_').replace('.', 'p')}" if name else ""
    return f"floors_{driver}_{section}{tag}"


def run(drivers=None, sections=None, names=None, reuse=True) -> dict:
    """{driver: {section: {'temp vpwr': {element: minimum}}}} of the given elements
    (default: all; or {(driver, section): [elements]}), one job per (driver, section,
    element) in one pool. An element has a deck of its own: its scan stops when it
    fails, its time steps are its own (a deck of many stages takes the smallest step any
    of them needs, at every step), and its minimum is the same whichever other elements
    are run (a subset reproduces the full run's figures exactly)."""
    drivers = driver_names() if drivers is None else drivers
    sections = table()["sections"] if sections is None else sections
    want = {(d, s): (elements() if names is None else
                     names if isinstance(names, list) else names.get((d, s), []))
            for d in drivers for s in sections}
    jobs = {(f"{d} {s}", n): (render(d, s, names=[n]), job_name(d, s, n))
            for (d, s), ns in want.items() for n in ns}
    outs = engine.run_jobs(jobs, reuse=reuse, progress=False)
    res = {}
    for (ds, n), out in outs.items():
        d, s = ds.split()
        got = parse(out)
        if not got:
            raise UgdcError(f"floors {d} {s} {n}: the job's output names no condition")
        for (tp, vp), mins in got.items():
            tag = _cond_tag(tp, vp)
            if n not in mins:
                raise UgdcError(f"floors {d} at {s} {tag}: no lines of {n}")
            check_start(d, s, tag, {n: mins[n]})
            res.setdefault(d, {}).setdefault(s, {}).setdefault(tag, {})[n] = mins[n]
    return {d: {s: res[d][s] for s in sections if s in res.get(d, {})} for d in drivers
            if d in res}


def measure(drivers=None, sections=None, reuse=True) -> dict:
    """{driver: {section: {'temp vpwr': {floor, bound, bound_rise, bound_fall, fall_way,
    width_rise, width_fall}}}} (volts, um), every driver of the table by default."""
    got = run(drivers, sections, reuse=reuse)
    return {d: {s: {k: summary(m) for k, m in by.items()} for s, by in ss.items()}
            for d, ss in got.items()}
