"""A real connectivity check of a device-less well tap (netgen skips cells without
devices): read Magic's extraction (.ext, written by ugdc.extract beside the LVS netlist)
and compare it with the statement in the cell's CDL header,

    * <name>: well tap (substrate to VGND, nwell to VPWR) carrying the met2 VDDL strap.

The extracted nwell node must be the stated nwell net and hold n+ (nsd) diffusion (the
n-tap); the substrate node must be the stated substrate net and hold p+ (psd) diffusion
(the p-tap); the strap net must be a node with met2 and no diffusion or well; there must be
no other node and no device. Magic's resistance classes are read from the .ext header
and named from the kit's sky130A.tech, not typed here."""
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import cell_name, paths
from .errors import UgdcError
from .extract import cdl, extract

STATEMENT = re.compile(r"substrate to (\w+), nwell to (\w+)\).*?met2 (\w+) strap", re.S)


@dataclass
class Node:
    name: str
    substrate: bool
    areas: dict = field(default_factory=dict)     # resist class name -> area (> 0 only)


def resist_classes(tech: Path = None) -> list:
    """The names of the resistance classes of the ngspice extract style, in order: the
    layer list of each `resist (...)/plane value` line of its first (default) variant,
    which ends where the class list starts over."""
    path = tech or paths.magic_tech()
    sect = re.search(r"^extract\n(.*?)^end", path.read_text(), re.S | re.M)
    styles = re.split(r"^\s*style\s", sect.group(1), flags=re.M) if sect else []
    names = []
    for line in (styles[1] if len(styles) > 1 else "").splitlines():
        m = re.match(r"\s*resist\s+\(?([^)\s/]+)\)?/\w+\s", line)
        if m:
            if m.group(1) in names:
                break
            names.append(m.group(1))
    if not names:
        raise UgdcError(f"{path}: no extract style with resist classes")
    return names


# the records of a Magic .ext file; any other line is one this reader cannot read
EXT_RECORDS = {"timestamp", "version", "tech", "style", "scale", "resistclasses", "port",
               "node", "substrate", "cap", "device", "fet", "parameters", "use", "merge",
               "equiv", "attr", "killnode", "subcap", "resist", "distance", "abstract"}


def read_ext(ext: Path) -> tuple:
    """([Node], number of devices) from a Magic .ext file. A line of no known record, a
    node before the resistance classes or without an area and perimeter per class, and a
    file with no substrate node (Magic writes one for every cell it extracts) are
    errors."""
    if not ext.is_file():
        raise UgdcError(f"{ext}: no Magic .ext file")
    classes = resist_classes()
    nodes, devices, header = [], 0, False
    for n, line in enumerate(ext.read_text().splitlines(), 1):
        f = line.split()
        if not f:
            continue
        if f[0] not in EXT_RECORDS:
            raise UgdcError(f"{ext.name}:{n}: unparsed .ext line '{line[:60]}'")
        if f[0] == "resistclasses":
            if len(f) - 1 != len(classes):
                raise UgdcError(f"{ext.name}: {len(f) - 1} resistance classes, "
                                f"the tech's extract style has {len(classes)}")
            header = True
        elif f[0] in ("node", "substrate"):
            areas = f[7:]
            if not header or len(areas) != 2 * len(classes) or \
                    not all(a.lstrip("-").isdigit() for a in areas):
                raise UgdcError(f"{ext.name}:{n}: unparsed {f[0]} line (an area and a "
                                f"perimeter for each of {len(classes)} resistance classes)")
            pairs = list(map(int, areas))
            nodes.append(Node(f[1].strip('"'), f[0] == "substrate",
                              {classes[i]: pairs[2 * i] for i in range(len(classes))
                               if pairs[2 * i] > 0}))
        elif f[0] in ("device", "fet"):
            devices += 1
    if not any(nd.substrate for nd in nodes):
        raise UgdcError(f"{ext.name}: no substrate node (Magic writes one for every cell)")
    return nodes, devices


def _has(node, *classes):
    return any(any(k in c.split(",") for k in classes) for c in node.areas)


def statement(cell: str) -> dict:
    m = STATEMENT.search(cdl(cell).read_text())
    if m is None:
        raise UgdcError(f"{cell_name(cell)}: its CDL states no '(substrate to X, nwell to Y) "
                        "... met2 Z strap'")
    return {"substrate": m.group(1), "nwell": m.group(2), "strap": m.group(3)}


def check(cell: str, gds=None) -> list:
    """Problems, one line each ([] when the extraction matches the CDL's statement).
    gds: a (damaged) copy; the real cell's GDS by default."""
    want = statement(cell)
    lvs = extract(cell, gds)[0]
    nodes, devices = read_ext(lvs.parent / "ext" / f"{cell_name(cell)}.ext")
    bad = []
    if devices:
        bad.append(f"{devices} device(s) extracted, the tap has none")
    wells = [n for n in nodes if _has(n, "nwell")]
    subs = [n for n in nodes if n.substrate]
    if len(wells) != 1:
        bad.append(f"{len(wells)} nwell node(s) extracted, one expected")
    for n in wells:
        if n.name != want["nwell"]:
            bad.append(f"nwell is on node {n.name}, the CDL states {want['nwell']}")
        if not _has(n, "nsd"):
            bad.append(f"nwell node {n.name} holds no n+ diffusion (no n-tap)")
    if len(subs) != 1:
        bad.append(f"{len(subs)} substrate node(s) extracted, one expected")
    for n in subs:
        if n.name != want["substrate"]:
            bad.append(f"the substrate is node {n.name}, the CDL states {want['substrate']}")
        if not _has(n, "*psd"):
            bad.append(f"substrate node {n.name} holds no p+ diffusion (no p-tap)")
    strap = [n for n in nodes if n.name == want["strap"]]
    if not strap or not _has(strap[0], "allm2"):
        bad.append(f"no {want['strap']} node with met2 (the strap)")
    elif _has(strap[0], "nwell", "nsd", "*psd", "*ndiff", "*pdiff", "pwell"):
        bad.append(f"{want['strap']} touches diffusion or well: {sorted(strap[0].areas)}")
    named = {want["nwell"], want["substrate"], want["strap"]}
    bad += [f"node {n.name} ({', '.join(sorted(n.areas))}) is none of "
            f"{', '.join(sorted(named))}" for n in nodes if n.name not in named]
    return [f"{cell_name(cell)}: {b}" for b in bad]
