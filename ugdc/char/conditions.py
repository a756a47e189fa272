"""The corner table char/corners.yaml, read once."""
from dataclasses import dataclass
from functools import lru_cache

import yaml

from .. import paths
from ..errors import UgdcError

TABLE = paths.REPO / "char" / "corners.yaml"


@dataclass(frozen=True)
class Corner:
    """One characterization point: a PVT (process section, temperature, VPWR) at one VDDL.
    `lib`: the Liberty file's corner, named the kit's way with the VDDL as _lv<volts>."""
    name: str
    models: str
    temp: float
    vpwr: float
    vddl: float
    lib: str
    pvt: str
    quoted: bool        # a point the datasheets, figures and the kit comparison use


def lv(v: float) -> str:
    """VDDL in the kit's file-name form: 1.08 -> 'lv1v08'."""
    return "lv" + f"{v:.2f}".replace(".", "v")


@lru_cache(maxsize=None)
def table() -> dict:
    return yaml.safe_load(TABLE.read_text())


@lru_cache(maxsize=None)
def _all() -> dict:
    t = table()
    quoted = {(q["pvt"], float(q["vddl"])): n for n, q in t["quoted"].items()}
    out = {}
    for pvt, p in t["pvts"].items():
        for v in vddl_points(pvt):
            lib = f"{pvt}_{lv(v)}"
            name = quoted.get((pvt, float(v)), lib)
            out[name] = Corner(name, p["models"], p["temp"], p["vpwr"], float(v), lib, pvt,
                               name in t["quoted"])
    missing = set(t["quoted"]) - set(out)
    if missing:
        raise UgdcError(f"{TABLE.name}: quoted corner {sorted(missing)[0]} is not a point "
                        "of its PVT")
    return out


def vddl_points(pvt: str) -> list:
    """The PVT's VDDL points, ascending: `floor` in its list is its lowest point, the
    PVT's hs floor rounded up (ugdc.char.points, read from reports/minvddl.md); every
    other point must lie at or above it (no Liberty point below what the kit's own VDDL
    logic does at that PVT)."""
    vals = table()["pvts"][pvt]["vddl"]
    if "floor" not in vals:
        raise UgdcError(f"{TABLE.name}: {pvt} has no `floor` point")
    from .vddlreport import reported_point
    low = reported_point(pvt)
    below = [v for v in vals if v != "floor" and float(v) < low - 1e-9]
    if below:
        raise UgdcError(f"{TABLE.name}: {pvt} point {below[0]} V lies below its hs "
                        f"floor point {low:.2f} V (reports/minvddl.md)")
    return sorted({low} | {float(v) for v in vals if v != "floor"})


def corner(name: str) -> Corner:
    c = _all().get(name)
    if c is None:
        raise UgdcError(f"unknown corner '{name}'; corners are: {', '.join(corners())}")
    return c


def header(name: str) -> dict:
    """What a corner's results state of their conditions (ugdc.char.engine writes it,
    ugdc.liberty checks the results against it)."""
    c, t = corner(name), table()
    return {"corner": name, "models": c.models, "temp": c.temp, "vpwr": c.vpwr,
            "vddl": c.vddl, "lib": c.lib, "slews": t["slews"], "loads": t["loads"],
            "thresholds": t["thresholds"], "max_transition": t["max_transition_ns"]}


def corners() -> list:
    """Every point, in table order (a Liberty file each)."""
    return list(_all())


def quoted() -> list:
    """The points the datasheets and figures quote, in table order ('tt', 'ss')."""
    return [n for n, c in _all().items() if c.quoted]


def pvts() -> dict:
    """{pvt: [its corners]}."""
    out = {}
    for n, c in _all().items():
        out.setdefault(c.pvt, []).append(n)
    return out


def models_lib(netlists=None):
    """The model library a deck loads: the kit's, trimmed to our devices; given the
    deck's netlists, to the model bins their transistors use."""
    from .models import binned_lib, trimmed_lib
    return binned_lib(netlists) if netlists else trimmed_lib()
