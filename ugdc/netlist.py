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
