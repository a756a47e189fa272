"""The row template: the one table of row numbers (template/sky130hs.yaml)."""
from dataclasses import dataclass
from functools import lru_cache

import yaml

from . import paths
from .errors import UgdcError


@dataclass(frozen=True)
class Template:
    site_name: str
    site_w: float
    height: float
    m1_pitch: float
    m1_tracks: int
    m1_vgnd: tuple
    m1_vpwr: tuple
    li_vgnd: tuple
    li_vpwr: tuple
    nwell_bottom: float
    nwell_top: float
    nwell_overhang: float
    nsdm: tuple
    psdm: tuple
    strap_center: float
    strap_width: float
    floorplan: dict
    layers: dict
    source: dict

    @property
    def strap(self) -> tuple:
        h = self.strap_width / 2
        return (round(self.strap_center - h, 4), round(self.strap_center + h, 4))

    def m1_track(self, k: int) -> float:
        """y of met1 track k (0 at the bottom): the tech LEF's pitch, offset half a pitch."""
        return round((k + 0.5) * self.m1_pitch, 4)

    def __getattr__(self, name):
        # the floorplan rows read as attributes: t.nfet_bottom, t.gate_contacts, ...
        fp = self.__dict__.get("floorplan") or {}
        if name in fp:
            return fp[name]
        if name.startswith("_") or "floorplan" not in self.__dict__:
            raise AttributeError(name)      # Python's own look-ups (copy, pickle)
        raise UgdcError(f"the template table has no floorplan row '{name}'")


@lru_cache(maxsize=None)
def load(path=None) -> Template:
    """The table at path (template/sky130hs.yaml by default); a missing file, a file
    that is no YAML mapping or a missing entry is an error naming it."""
    path = path or paths.TEMPLATE
    try:
        with open(path) as f:
            t = yaml.safe_load(f)
    except (OSError, yaml.YAMLError) as e:
        raise UgdcError(f"{path}: cannot read the template table: "
                        f"{str(e).splitlines()[0]}") from None
    try:
        return Template(
            site_name=t["site"]["name"], site_w=t["site"]["width"],
            height=t["site"]["height"],
            m1_pitch=t["met1"]["pitch"], m1_tracks=t["met1"]["tracks"],
            m1_vgnd=tuple(t["rails"]["met1_vgnd"]), m1_vpwr=tuple(t["rails"]["met1_vpwr"]),
            li_vgnd=tuple(t["rails"]["li1_vgnd"]), li_vpwr=tuple(t["rails"]["li1_vpwr"]),
            nwell_bottom=t["nwell"]["bottom"], nwell_top=t["nwell"]["top"],
            nwell_overhang=t["nwell"]["overhang"],
            nsdm=tuple(t["implant"]["nsdm"]), psdm=tuple(t["implant"]["psdm"]),
            strap_center=t["vddl_strap"]["center"], strap_width=t["vddl_strap"]["width"],
            floorplan=dict(t["floorplan"]),
            layers={k: tuple(v) for k, v in t["layers"].items()},
            source=t["source"],
        )
    except (KeyError, TypeError) as e:
        what = f"no entry {e}" if isinstance(e, KeyError) else "an entry of the wrong shape"
        raise UgdcError(f"{path}: the template table has {what}") from None
