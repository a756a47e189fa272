"""A device under test on a bench: one of our cells (its spec and CDL ports, its PEX
netlist), or one of the kit's nearest cells (char/kit.yaml; its CDL ports, function and
pin supplies read in place from the kit's hd CDL and Liberty). Bench keys: our cell
name, or 'kit_<name>' for a kit cell."""
import re
from dataclasses import dataclass
from functools import lru_cache

import yaml

from .. import cell_name, paths
from ..errors import UgdcError
from ..netlist import subckt_pins

KIT_TABLE = paths.REPO / "char" / "kit.yaml"
KIT_PREFIX = "sky130_fd_sc_hd__"
HS_PREFIX = "sky130_fd_sc_hs__"


@dataclass(frozen=True)
class Dut:
    key: str
    subckt: str
    ports: tuple        # the subckt's port order
    inputs: tuple
    outputs: tuple
    function: dict      # output -> Liberty expression
    domain: dict        # signal pin -> VDDL | VPWR
    supplies: dict      # supply port -> bench supply (VPWR, VDDL, VGND)


def is_kit(key: str) -> bool:
    return key.startswith("kit_")


@lru_cache(maxsize=None)
def dut(key: str) -> Dut:
    return _kit(key[4:]) if is_kit(key) else _ours(key)


def _ours(cell):
    from ..extract import cdl
    from ..spec import spec
    s = spec(cell)
    ports = tuple(subckt_pins(cdl(cell), cell_name(cell)))
    sup = {p: {"VPB": "VPWR", "VNB": "VGND"}.get(p, p) for p in ports if p not in s.pins}
    return Dut(cell, cell_name(cell), ports, tuple(s.inputs), tuple(s.outputs),
               dict(s.function), dict(s.domain), sup)


@lru_cache(maxsize=None)
def kit_table() -> dict:
    return yaml.safe_load(KIT_TABLE.read_text())


def kit_keys() -> list:
    """hd cells as kit_<name>, the hs reference cells as kit_hs_<name>."""
    return ([f"kit_{n}" for n in kit_table()["cells"]]
            + [f"kit_hs_{n}" for n in kit_table()["hs"]["cells"]])


def _is_hs(name):
    return name.startswith("hs_")


def _subckt(name):
    return HS_PREFIX + name[3:] if _is_hs(name) else KIT_PREFIX + name


@lru_cache(maxsize=None)
def _liberty_text(hs: bool) -> str:
    if hs:
        return paths.kit_file(kit_table()["hs"]["liberty"]).read_text()
    return paths.pdk_root().joinpath(kit_table()["liberty"]).read_text()


def _liberty_cell(name):
    """function per output, direction and supply per pin, area of a kit cell, from the
    kit Liberty (hd, or hs for hs_<name>): the few attributes needed, read by pattern."""
    text = _liberty_text(_is_hs(name))
    m = re.search(r'\n    cell \("' + re.escape(_subckt(name)) + r'"\) \{(.*?)\n    \}\n', text, re.S)
    if not m:
        raise UgdcError(f"kit cell {_subckt(name)} not in its Liberty")
    body = m.group(1)
    pins = {}
    for pm in re.finditer(r'\n        pin \("(\w+)"\) \{(.*?)\n        \}', body, re.S):
        attrs = dict(re.findall(r'\n            (\w+) : "?([^";]*)"?;', pm.group(2)))
        pins[pm.group(1)] = attrs
    area = float(re.search(r"\n        area : ([\d.]+);", body).group(1))
    return pins, area


def kit_area(key: str) -> float:
    return _liberty_cell(key[4:])[1]


def _kit(name):
    if _is_hs(name):
        if name[3:] not in kit_table()["hs"]["cells"]:
            raise UgdcError(f"hs cell {name[3:]} is not in {KIT_TABLE.name}")
        conf = {}
    else:
        conf = kit_table()["cells"].get(name, False)
        if conf is False:
            raise UgdcError(f"kit cell {name} is not in {KIT_TABLE.name}")
    pins, _ = _liberty_cell(name)
    ports = tuple(subckt_pins(kit_netlist(f"kit_{name}"), _subckt(name)))
    inputs = tuple(p for p in ports if pins.get(p, {}).get("direction") == "input")
    outputs = tuple(p for p in ports if pins.get(p, {}).get("direction") == "output")
    smap = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND",
            **(conf or {}).get("supplies", {})}
    dom = {p: smap[pins[p]["related_power_pin"]] for p in inputs + outputs}
    fn = {o: pins[o]["function"] for o in outputs}
    sup = {p: smap[p] for p in ports if p not in pins}
    return Dut(f"kit_{name}", _subckt(name), ports, inputs, outputs, fn, dom, sup)


def kit_cdl():
    return paths.pdk_root() / kit_table()["cdl"]


def kit_netlist(key: str) -> "Path":
    """The netlist that holds a kit cell's subckt: hd cells from the kit CDL, hs cells
    from Magic's extraction of the hs GDS."""
    return hs_netlist() if _is_hs(key[4:]) else hd_netlist()


@lru_cache(maxsize=None)
def hs_netlist() -> "Path":
    """build/char/hs/hs_cells.spice: the table's hs cells extracted by Magic from the
    kit's hs GDS (read in place; `ext2spice lvs`, no parasitics, like the hd CDL)."""
    from ..kitextract import extract
    names = [HS_PREFIX + n for n in kit_table()["hs"]["cells"]]
    d = paths.BUILD / "char" / "hs"
    nets = extract(paths.kit_file(kit_table()["hs"]["gds"]), names, d)
    dest = d / "hs_cells.spice"
    tmp = dest.with_suffix(".tmp")
    tmp.write_text("".join(n.read_text() for n in nets))
    tmp.replace(dest)
    return dest


@lru_cache(maxsize=None)
def hd_netlist() -> "Path":
    """build/char/kit_cells.spice: the table's kit subckts, adapted in memory from the
    kit CDL (M devices with short model names -> X devices with sky130_fd_pr__ names;
    layout-only parameters dropped). A run-time copy outside git."""
    from ..netlist import logical_lines
    names = {KIT_PREFIX + n for n in kit_table()["cells"]}
    out, inside = [], None
    for _, line in logical_lines(kit_cdl()):
        f = line.split()
        if f[0].upper() == ".SUBCKT":
            inside = f[1] if f[1] in names else None
            if inside:
                out.append(line)
            continue
        if not inside:
            continue
        if f[0].upper() == ".ENDS":
            out.append(".ENDS")
            inside = None
        elif f[0][0].upper() == "M":
            keep = [t for t in f[6:] if t.split("=")[0].lower() in ("w", "l", "m")]
            out.append(" ".join(["X" + f[0]] + f[1:5] + ["sky130_fd_pr__" + f[5]] + keep))
        elif not line.startswith("*"):
            raise UgdcError(f"kit CDL: unexpected line in {inside}: {line[:60]}")
    dest = paths.BUILD / "char" / "kit_cells.spice"
    dest.parent.mkdir(parents=True, exist_ok=True)
    tmp = dest.with_suffix(".tmp")
    tmp.write_text("* kit cells adapted from " + str(kit_cdl()) + "\n" + "\n".join(out) + "\n")
    tmp.replace(dest)
    return dest
