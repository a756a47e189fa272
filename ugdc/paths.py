"""Where the repo, the build folder and the kit's files are. One place for every path."""
import os
import shutil
from pathlib import Path

from .errors import UgdcError

REPO = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("UGDC_BUILD", REPO / "build"))
CELLS = REPO / "cells"
FLOW = REPO / "flow"
REPORTS = REPO / "reports"
TEMPLATE = REPO / "template" / "sky130hs.yaml"


# the kit's two roots: the environment variable naming each, and its default
ROOTS = {"flow": ("FLOW_HOME", "/opt/orfs/flow"), "pdk": ("PDK_ROOT", "/opt/pdk")}


def _env_dir(name: str, default: str) -> Path:
    p = Path(os.environ.get(name, default))
    if not p.is_dir():
        raise UgdcError(f"${name} ({p}) is not a directory; set {name} to the kit's install")
    return p


def pdk_root() -> Path:
    return _env_dir(*ROOTS["pdk"]) / os.environ.get("PDK", "sky130A")


def flow_home() -> Path:
    return _env_dir(*ROOTS["flow"])


def kit_file(rel: str, base: str = "flow") -> Path:
    """A file of the kit (base "flow": under $FLOW_HOME, "pdk": under $PDK_ROOT/$PDK);
    a missing one is an error naming the file, and the root when that is missing too."""
    name, default = ROOTS[base]
    root = Path(os.environ.get(name, default))
    p = (root if base == "flow" else root / os.environ.get("PDK", "sky130A")) / rel
    if not p.is_file():
        why = "" if root.is_dir() else f" (${name} {root} is not a directory)"
        raise UgdcError(f"kit file missing: {p}{why}")
    return p


def magicrc() -> Path:
    return kit_file("libs.tech/magic/sky130A.magicrc", base="pdk")


def magic_env(**extra) -> dict:
    """The environment of a Magic run: the kit's magicrc finds the kit through PDK_ROOT and
    otherwise looks under HOME, so PDK_ROOT and PDK are always given, never inherited."""
    kit = pdk_root()
    return dict(os.environ, PDK_ROOT=str(kit.parent), PDK=kit.name, **extra)


def magic_tech() -> Path:
    return kit_file("libs.tech/magic/sky130A.tech", base="pdk")


def netgen_setup() -> Path:
    return kit_file("libs.tech/netgen/sky130A_setup.tcl", base="pdk")


def klayout_deck() -> Path:
    return kit_file("libs.tech/klayout/drc/sky130A_mr.drc", base="pdk")


def tool(name: str) -> str:
    p = shutil.which(name)
    if p is None:
        raise UgdcError(f"tool '{name}' not found on PATH")
    return p


def cell_build(cell: str) -> Path:
    d = BUILD / cell
    d.mkdir(parents=True, exist_ok=True)
    return d
