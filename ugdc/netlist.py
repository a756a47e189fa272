"""Just enough SPICE/CDL reading for the flow: subcircuit pin orders."""
from pathlib import Path

from .errors import UgdcError


def logical_lines(path: Path):
    """(line number, text) with '+' continuations joined and comments dropped."""
    out = []
    for n, raw in enumerate(Path(path).read_text().splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise UgdcError(f"{path}:{n}: continuation line with nothing to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
        else:
            out.append((n, s))
    return out


def subckt_pins(path: Path, name: str) -> list:
    for _, s in logical_lines(path):
        f = s.split()
        if f[0].lower() == ".subckt" and len(f) > 1 and f[1] == name:
            return [x for x in f[2:] if "=" not in x]
    raise UgdcError(f"{path}: no .subckt {name}")


def state_nodes(path: Path, name: str) -> list:
    """The nets of subckt `name` that drive a transistor gate and are not its ports (nor a
    port's resistor subnode, 'VDDL.t0'): the nodes that hold a cell's state, whose
    settling ugdc.char checks. Unnamed nets ('a_1_2#') are left out: ngspice's control
    language cannot name them, and a labelled cell keeps its state nets' names."""
    ports, out, inside = None, [], False
    for _, s in logical_lines(path):
        f = s.split()
        if f[0].lower() == ".subckt":
            inside = len(f) > 1 and f[1] == name
            if inside:
                ports = {x for x in f[2:] if "=" not in x}
            continue
        if not inside:
            continue
        if f[0].lower() == ".ends":
            break
        if f[0][0] in "Xx" and len(f) > 5 and "fet" in f[5]:
            g = f[2]
            if g.split(".")[0] not in ports and "#" not in g and g not in out:
                out.append(g)
    if ports is None:
        raise UgdcError(f"{path}: no .subckt {name}")
    return out
