"""Run one ngspice session per corner (corners in parallel), read its UGDC lines and write
build/char/<corner>.json in the contract ugdc.liberty reads."""
import json
import subprocess
from concurrent.futures import ThreadPoolExecutor

from .. import paths
from ..cells import all_cells
from ..errors import UgdcError
from . import conditions, deck
from .dut import dut, is_kit, kit_keys, kit_netlist
from .stimulus import inputs, outputs, plan

TIMEOUT = 1800


def char_cells(cells=None) -> list:
    """Cells with signal inputs (a tap has nothing to characterize)."""
    return [c for c in (cells or all_cells()) if is_kit(c) or inputs(c)]


def result_path(corner: str):
    return paths.BUILD / "char" / f"{corner}.json"


def _run_ngspice(deck_text: str, name: str) -> str:
    d = paths.BUILD / "char"
    d.mkdir(parents=True, exist_ok=True)
    sp = d / f"{name}.sp"
    sp.write_text(deck_text)
    try:
        p = subprocess.run([paths.tool("ngspice"), "-b", str(sp)], cwd=d, capture_output=True,
                           text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise UgdcError(f"ngspice {name}: timed out after {TIMEOUT} s")
    out = p.stdout + p.stderr
    (d / f"{name}.log").write_text(out)
    if "UGDC-DONE" not in out:
        last = [l for l in out.splitlines() if l.strip()][-1:] or ["no output"]
        raise UgdcError(f"ngspice {name} stopped early (exit {p.returncode}): {last[0]}")
    return out


def _values(out: str) -> dict:
    """{(cell, quantity, *keys): float} from the echoed lines ('UGDC keys = value'); a
    failed meas echoes no value, and is a failure of that cell's characterization, named
    (ours; a kit cell outside its own rated range may leave points unmeasured)."""
    vals, bad = {}, []
    for line in out.splitlines():
        if not line.startswith("UGDC ") or line.startswith("UGDC-"):
            continue
        left, _, right = line.partition(" = ")
        key = tuple(left.split()[1:])
        try:
            vals[key] = float(right.strip())
        except ValueError:
            bad.append(" ".join(key))
            vals[key] = None
    return vals, bad


def run(corner: str, cells=None, pex=None, name=None) -> dict:
    """Characterize cells at corner; pex maps a cell to another PEX netlist (a damaged
    copy), run as a deck of its own name."""
    c = conditions.corner(corner)
    t = conditions.table()
    cells = char_cells(cells)
    from ..extract import pex_netlist
    from .. import cell_name
    pex = dict(pex or {})
    for x in cells:
        if is_kit(x):
            pex[x] = kit_netlist(x)
        elif x not in pex:
            p = paths.BUILD / x / f"{cell_name(x)}.pex.spice"
            pex[x] = p if p.is_file() else pex_netlist(x)
    out = _run_ngspice(deck.render(corner, cells, pex), name or f"char_{corner}")
    vals, bad = _values(out)
    res = {"corner": corner, "models": c.models, "temp": c.temp, "vpwr": c.vpwr,
           "vddl": c.vddl, "lib": c.lib, "slews": t["slews"], "loads": t["loads"],
           "thresholds": t["thresholds"], "cells": {}}
    for x in cells:
        res["cells"][x] = _cell(x, c, t, vals, bad)
    return res


def truth(corner: str, cell: str, pex, name: str) -> list:
    """Only the post-layout truth table of one cell's PEX netlist (e.g. a damaged copy,
    whose arcs may not switch at all): output volts at the end of every slot."""
    c = conditions.corner(corner)
    out = _run_ngspice(deck.render(corner, [cell], {cell: pex}, points=[(0, 0)]), name)
    vals, _ = _values(out)
    rows = []
    for k, v in enumerate(plan(cell)[0]):
        volts = {o: vals.get((cell, "level", o, str(k), "nom")) for o in outputs(cell)}
        if any(x is None for x in volts.values()):
            raise UgdcError(f"{cell} ({c.name}): no output level in slot {k}")
        rows.append({"inputs": v, "volts": volts})
    return rows


def _grid(vals, cell, q, a, t, scale=1.0, f=None):
    rows = []
    for i in range(len(t["slews"])):
        row = []
        for j in range(len(t["loads"])):
            v = vals.get((cell, q, a.related, a.pin, str(i), str(j)))
            if v is None and is_kit(cell):
                row.append(None)     # the kit cell did not switch here (outside its range)
                continue
            if v is None:
                raise UgdcError(f"{cell}: {q} {a.related}->{a.pin} not measured at slew "
                                f"{t['slews'][i]} ns, load {t['loads'][j]} pF")
            row.append(f(v, i, j) if f else v * scale)
        rows.append(row)
    return rows


def _cell(x, c, t, vals, bad):
    vectors, arcs = plan(x)
    # the sweeps may fail by design (a cell stops switching at low VDDL): not here
    mine = [b for b in bad if b.split()[0] == x and "vddl=" not in b and not is_kit(x)]
    if mine:
        raise UgdcError(f"{x} ({c.name}): measurement failed: {mine[0]}")
    volts = {"VPWR": c.vpwr, "VDDL": c.vddl}
    loads = t["loads"]
    cell = {"pins": {}, "arcs": [], "leakage": [], "dc": [], "truth": [], "vddl_sweep": {}}
    for a in arcs:
        arc = {"related_pin": a.related, "pin": a.pin, "timing_sense": a.sense,
               "when": None}
        for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            arc[q] = _grid(vals, x, q, a, t, 1e9)
        ip = {}
        for s in deck.SUPPLIES:
            ip[s] = {}
            for edge in ("rise", "fall"):
                out_v = deck.swing(x, a.pin, c)
                # energy drawn from the supply (its current flows out of +) less, on a
                # rising output, the load's C*V^2 that Liberty counts as switching power
                load_e = (lambda j: loads[j] * 1e-12 * out_v ** 2) if (
                    edge == "rise" and dut(x).domain[a.pin] == s) else (lambda j: 0.0)
                ip[s][edge] = _grid(vals, x, f"charge_{edge}_{s}", a, t,
                                    f=lambda v, i, j: (-v * volts[s] - load_e(j)) * 1e12)
        arc["internal_power"] = ip
        cell["arcs"].append(arc)
        # input capacitance: charge into the pin on its edge over its swing, at the
        # second slew and the smallest load
        vin = deck.swing(x, a.related, c)
        pin = cell["pins"].setdefault(a.related, {})
        for edge, cap in (("rise", "rise_capacitance"), ("fall", "fall_capacitance")):
            # the input's own edge: rise_slot is the output's rise; for a negative-unate
            # arc that is the input's fall
            in_edge = edge if a.sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
            q = vals[(x, f"input_charge_{edge}", a.related, a.pin, "1", "0")]
            pin.setdefault({"rise": "rise_capacitance", "fall": "fall_capacitance"}[in_edge],
                           abs(q) / vin * 1e12)
    for k, v in enumerate(deck.states_of(x)):
        lk = {"when": "&".join(p if v[p] else f"!{p}" for p in inputs(x))}
        for s in deck.SUPPLIES:   # current out of the supply's + terminal, as power
            lk[s] = -vals[(x, "leak", s, str(k))] * volts[s] * 1e9
        cell["leakage"].append(lk)
        cell["dc"].append({"inputs": v, "volts": {o: vals[(x, "dc", o, str(k))]
                                                   for o in outputs(x)}})
    for k, v in enumerate(vectors):
        outs = {o: vals[(x, "level", o, str(k), "nom")] for o in outputs(x)}
        cell["truth"].append({"inputs": v, "volts": outs})
    cell["vddl_sweep"] = _sweep(x, vals)
    cell["vs_vddl"] = _vs_vddl(x, c, t, vals, arcs)
    return cell


def _vs_vddl(x, c, t, vals, arcs):
    """{vddl: {arc 'A->X': {cell_rise, cell_fall (ns), energy (pJ per cycle)}}} at the
    quoted slew and load; None where the cell did not switch."""
    load = t["loads"][2] * 1e-12
    out = {}
    for vd in t["vddl_points"]:
        volts = {"VPWR": c.vpwr, "VDDL": vd}
        row = {}
        for a in arcs:
            k = (a.related, a.pin, f"vddl={vd}", "_")
            d = {q: vals.get((x, q) + k) for q in ("cell_rise", "cell_fall")}
            q = [vals.get((x, f"charge_{e}_{s}") + k) for e in ("rise", "fall")
                 for s in deck.SUPPLIES]
            # a delay past the slot is a later edge's crossing: it did not switch in time
            ok = all(v is not None for v in list(d.values()) + q) and all(
                v < t["slot_ns"] * 1e-9 for v in d.values())
            v_out = volts[dut(x).domain[a.pin]]
            row[f"{a.related}->{a.pin}"] = {
                "cell_rise": d["cell_rise"] * 1e9 if ok else None,
                "cell_fall": d["cell_fall"] * 1e9 if ok else None,
                # supply energy over a rise and a fall; the load's C V^2 is in it
                "energy": sum(-v * volts[s] for v, s in zip(q, deck.SUPPLIES * 2)) * 1e12
                if ok else None}
        out[str(vd)] = row
    return out


def _sweep(x, vals) -> dict:
    """{vddl: [[output volts per slot]]} from the ss sweep lines (None where unmeasured)."""
    sweep = {}
    for key, v in vals.items():
        if len(key) == 5 and key[0] == x and key[1] == "level" and key[4].startswith("vddl="):
            vd = key[4].split("=")[1]
            sweep.setdefault(vd, {}).setdefault(key[2], {})[int(key[3])] = v
    return sweep


def write(corner: str, cells=None):
    """build/char/<corner>.json: our cells under "cells", the kit's nearest cells
    (char/kit.yaml), simulated in the same session, under "kit"."""
    res = run(corner, char_cells(cells) + kit_keys())
    res["kit"] = {k: res["cells"].pop(k) for k in kit_keys()}
    out = result_path(corner)
    tmp = out.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(res, indent=1, sort_keys=True))
    tmp.replace(out)
    return out


def write_all(cells=None):
    """Every corner, one ngspice process each, in parallel (extracted first, once)."""
    from ..extract import pex_netlist
    for x in char_cells(cells):
        pex_netlist(x)
    for k in kit_keys():
        kit_netlist(k)
    names = conditions.corners()
    with ThreadPoolExecutor(len(names)) as ex:
        return list(ex.map(lambda n: write(n, cells), names))
