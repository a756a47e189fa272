"""reports/figures.json: the figures the datasheets and the summary quote that a Liberty
file does not hold (minimum VDDL, delay and energy over VDDL, the kit's nearest cells
simulated in the same sessions), written from the characterization results. Committed
(small); the tests compare it with a fresh run."""
import json
import re

from .. import paths
from ..errors import UgdcError
from ..spec import spec
from . import conditions, metrics
from .deck import vddl_side
from .dut import kit_area, kit_table

DEST = paths.REPORTS / "figures.json"


def sig(x, n=4):
    return None if x is None else float(f"{x:.{n}g}")


def nearest(cell: str) -> dict:
    """{'kit': kit key or None, 'area_ref': hs cell or None} for our cell."""
    best = ""
    for prefix in kit_table().get("nearest", {}):
        if re.match(rf"{prefix}(_\d+|_en_\d+)?$", cell) and len(prefix) > len(best):
            best = prefix
    conf = kit_table()["nearest"].get(best, {})
    return {"kit": f"kit_{conf['kit']}" if conf.get("kit") else None,
            "area_ref": conf.get("area_ref")}


def hs_area(name: str) -> float:
    """SIZE of an hs cell from the kit's merged LEF, read in place."""
    from .. import template
    lef = paths.kit_file(template.load().source["cell_lef"]).read_text()
    m = re.search(rf"MACRO {name}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef, re.S)
    if m is None:
        raise UgdcError(f"{name}: no SIZE in the hs LEF")
    return round(float(m.group(1)) * float(m.group(2)), 4)


def _entry(res, key):
    d = metrics.entry(res, key)
    ins = sorted(d["pins"])
    arcs = {f"{a['related_pin']}->{a['pin']}": a for a in d["arcs"]}
    fig = {"input_cap_pF": {p: sig(metrics.input_cap(res, key, p)) for p in ins},
           "arcs": {k: {"cell_rise_ns": sig(metrics.delays(res, key, a["related_pin"])[0]),
                        "cell_fall_ns": sig(metrics.delays(res, key, a["related_pin"])[1]),
                        "energy_per_cycle_pJ": sig(metrics.energy_per_cycle(
                            res, key, a["related_pin"]))}
                    for k, a in arcs.items()},
           "leakage_nW": sig(metrics.leakage(res, key)),
           "vs_vddl": {vd: {k: {q: sig(v) for q, v in row.items()} for k, row in r.items()}
                       for vd, r in d["vs_vddl"].items()}}
    swing = metrics.vddl_swing(res, key)
    if swing:
        fig["swing_V"] = {o: [sig(lo), sig(hi)] for o, (lo, hi) in swing.items()}
    if res["corner"] == conditions.table()["vddl_sweep"]["corner"] and vddl_side(key):
        fig["min_vddl_V"] = metrics.lowest_vddl(res, key)
    return fig


def build(results: dict) -> dict:
    """results: {corner: the engine's results}."""
    t = conditions.table()
    out = {}
    for corner, res in results.items():
        c = conditions.corner(corner)
        cells = {}
        for cell in res["cells"]:
            f = _entry(res, cell)
            f.update(nearest(cell))
            f["area_um2"] = sig(spec(cell).area)
            if f["area_ref"]:
                f["area_ref_um2"] = hs_area(f["area_ref"])
            cells[cell] = f
        kit = {}
        for key in res.get("kit", {}):
            f = _entry(res, key)
            f["area_um2"] = kit_area(key)
            kit[key] = f
        out[corner] = {"vpwr": c.vpwr, "vddl": c.vddl, "temp": c.temp,
                       "quote": {"slew_ns": t["slews"][metrics.SLEW_I],
                                 "load_pF": t["loads"][metrics.LOAD_J]},
                       "cells": cells, "kit": kit}
    return out


def write(results: dict, dest=None):
    dest = dest or DEST
    dest.parent.mkdir(parents=True, exist_ok=True)
    tmp = dest.with_suffix(".tmp")
    tmp.write_text(json.dumps(build(results), indent=1, sort_keys=True) + "\n")
    tmp.replace(dest)
    return dest


def load(path=None) -> dict:
    p = path or DEST
    if not p.is_file():
        raise UgdcError(f"{p.name} missing: run make char")
    try:
        fig = json.loads(p.read_text())
    except ValueError as e:
        raise UgdcError(f"{p.name}: not valid JSON ({e})") from None
    if not isinstance(fig, dict):
        raise UgdcError(f"{p.name}: not a JSON object")
    return fig
