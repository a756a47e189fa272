"""The specification's targets (char/targets.yaml), measured: each a Verdict with the measured
value, the limit, met or missed, and for a miss the reason the cell's source gives
(TARGET_NOTES). Read by the datasheets and reports/summary.md."""
from dataclasses import dataclass

import yaml

from . import paths
from .cells import source
from .char import figures as figs
from .errors import UgdcError

TABLE = paths.REPO / "char" / "targets.yaml"

WORDS = {"area_vs_kit": "area / kit cell's", "area_vs_ref": "area / hs cell's",
         "delay_vs_kit": "worse-edge delay / kit cell's (tt)",
         "energy_vs_kit": "energy per cycle / kit cell's (tt)",
         "clock_pin_cap": "clock pin capacitance, tt (fF)",
         "edge_balance": "|rise - fall| / slower edge (tt)",
         "duty": "duty-cycle error of a 50 % clock, VDDL points at tt and ss (% points)",
         "min_vddl_gap": "minimum VDDL above the larger of hs floor and device bound, "
                         "worst condition, driven input (V)",
         "leakage_vs_hs": "leakage / hs buffer's (tt)"}


@dataclass(frozen=True)
class Verdict:
    target: str
    what: str
    measured: float
    limit: float
    met: bool
    note: str          # the reason for a miss, from the cell's TARGET_NOTES ('' if met)


def table() -> dict:
    return yaml.safe_load(TABLE.read_text())


def _arc(f):
    return next(iter(f["arcs"].values()))


def duty_points(cell, fig, period) -> dict:
    """{corner: {VDDL: duty %}} of a 50 % clock of the given period through the cell's
    arc at the quoted slew and load: the output is high from the rising edge's delay to
    half a period plus the falling edge's, so duty = 50 % + (fall - rise) / period; a
    point that did not switch is a duty of 0 %."""
    out = {}
    for corner in ("tt", "ss"):
        pts = {}
        for vd, row in sorted(fig[corner]["cells"][cell]["vs_vddl"].items(), key=lambda x: float(x[0])):
            (r,) = row.values()
            ok = r["cell_rise"] is not None and r["cell_fall"] is not None
            pts[vd] = 50.0 + (r["cell_fall"] - r["cell_rise"]) / period * 100 if ok else 0.0
        out[corner] = pts
    return out


def _measure(name, arg, cell, fig, period):
    tt = fig["tt"]["cells"][cell]
    kit = fig["tt"]["kit"].get(tt.get("kit")) if tt.get("kit") else None
    if name.endswith("_vs_kit") and kit is None:
        raise UgdcError(f"{cell}: target {name} needs a kit cell (char/kit.yaml)")

    def num(d, key, whose="its"):
        """A figure the target needs: one missing or unread is an error, never a guess."""
        x = d.get(key) if isinstance(d, dict) else None
        if not isinstance(x, (int, float)) or isinstance(x, bool) or not x == x:
            raise UgdcError(f"{cell}: target {name} needs {whose} {key}, figures.json "
                            f"holds {x!r}")
        return x

    a = _arc(tt)
    if name == "area_vs_kit":
        return num(tt, "area_um2") / num(kit, "area_um2", "the kit cell's")
    if name == "area_vs_ref":
        return num(tt, "area_um2") / num(tt, "area_ref_um2")
    if name == "delay_vs_kit":
        k = _arc(kit)
        return (max(num(a, "cell_rise_ns"), num(a, "cell_fall_ns"))
                / max(num(k, "cell_rise_ns", "the kit cell's"),
                      num(k, "cell_fall_ns", "the kit cell's")))
    if name == "energy_vs_kit":
        return num(a, "energy_per_cycle_pJ") / num(_arc(kit), "energy_per_cycle_pJ",
                                                   "the kit cell's")
    if name == "clock_pin_cap":
        (pin,) = source(cell).CLOCK_PINS
        return num(tt["input_cap_pF"], pin, "its input_cap_pF of") * 1000
    if name == "edge_balance":
        r, f = num(a, "cell_rise_ns"), num(a, "cell_fall_ns")
        return abs(r - f) / max(r, f)
    if name == "duty":
        return max(abs(d - 50.0) for pts in duty_points(cell, fig, period).values()
                   for d in pts.values())
    if name == "min_vddl_gap":
        # per condition: the cell's nominal minimum less the larger of the hs floor and
        # the device bound, the worst condition (reports/minvddl.md)
        from .char.vddlreport import reported_gap
        g = reported_gap(cell)
        if g is None:
            raise UgdcError(f"{cell}: no minimum-VDDL section in reports/minvddl.md")
        return g
    if name == "leakage_vs_hs":
        ref = fig["tt"]["kit"].get(f"kit_hs_{arg}")
        if ref is None:
            raise UgdcError(f"{cell}: hs cell {arg} is not simulated (char/kit.yaml hs cells)")
        return num(tt, "leakage_nW") / num(ref, "leakage_nW", f"hs {arg}'s")
    raise UgdcError(f"char/targets.yaml: unknown target '{name}'")


def verdicts(cell: str, fig=None) -> list:
    """Every target the table sets for the cell; [] for a cell with none. A missed
    target whose reason the cell's source does not give is an error."""
    t = table()
    conf = t["cells"].get(cell)
    if not conf:
        return []
    fig = fig or figs.load()
    if cell not in fig["tt"]["cells"]:
        raise UgdcError(f"{cell}: no figures (reports/figures.json); run make char")
    notes = getattr(source(cell), "TARGET_NOTES", {})
    out = []
    for name, v in conf.items():
        limit, arg = (v[0], v[1]) if isinstance(v, list) else (v, None)
        what = WORDS[name] + (f" {arg}" if arg else "")
        m = _measure(name, arg, cell, fig, t["clock_period_ns"])
        met = m <= limit
        if not met and not notes.get(name):
            raise UgdcError(f"{cell}: target {name} missed ({m:.3g} > {limit}) and "
                            f"TARGET_NOTES in its source gives no reason")
        out.append(Verdict(name, what, m, limit, met, "" if met else notes[name]))
    return out


def markdown(cell: str, fig=None) -> list:
    """The datasheet's targets section (lines)."""
    vs = verdicts(cell, fig)
    if not vs:
        return []
    out = ["## Targets (the library's; char/targets.yaml)", "",
           "| target | measured | limit | verdict |", "|---|---|---|---|"]
    for v in vs:
        verdict = "met" if v.met else f"missed by {v.measured - v.limit:.3g}"
        out.append(f"| {v.what} | {v.measured:.3g} | {v.limit:g} | {verdict} |")
    if any(v.target == "duty" for v in vs):
        period = table()["clock_period_ns"]
        pts = duty_points(cell, fig or figs.load(), period)
        vds = list(pts["tt"])
        out += ["", f"Duty cycle (%) of a 50 % clock at {1000 / period:g} MHz, quoted slew and "
                "load:", "", "| corner | " + " | ".join(f"VDDL {v} V" for v in vds) + " |",
                "|---|" + "---|" * len(vds)]
        out += [f"| {c} | " + " | ".join(f"{pts[c][v]:.1f}" for v in vds) + " |" for c in pts]
    misses = [v for v in vs if not v.met]
    if misses:
        out.append("")
        out += [f"- {v.target}: {v.note}" for v in misses]
    return out + [""]
