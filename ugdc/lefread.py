"""A LEF MACRO's pins read from text, as our LEF writer (ugdc.lef) and the hs LEF write
them: "  PIN X" ... "  END X", one statement a line. What the reader cannot read is an
error, never a pin or a number left out: a MACRO not there, a PIN without its END, a
statement of a kind it does not know, a RECT or an antenna area it cannot parse."""
import re
from dataclasses import dataclass, field

from .errors import UgdcError

# pin statements read for nothing here (the pin's own words, its PORT's bracketing)
OTHER = {"USE", "SHAPE", "PORT", "END", "ANTENNAPARTIALMETALSIDEAREA"}
AREAS = {"ANTENNAGATEAREA": "gate", "ANTENNADIFFAREA": "diff"}
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)"


@dataclass
class Pin:
    direction: str = None
    areas: dict = field(default_factory=dict)     # 'gate' / 'diff' -> um^2, as stated
    rects: list = field(default_factory=list)     # [(layer, (x0, y0, x1, y1))]


def macro(text: str, name: str) -> str:
    """The body of MACRO name."""
    m = re.search(rf"^MACRO {re.escape(name)}\n(.*?)^END {re.escape(name)}\s*$", text,
                  re.S | re.M)
    if m is None:
        raise UgdcError(f"no MACRO {name} with its END in the LEF")
    return m.group(1)


def _pin(name: str, macro_name: str, lines) -> Pin:
    where = f"{macro_name} PIN {name}"
    pin, layer = Pin(), None
    for line in lines:
        f = line.split()
        if not f:
            continue
        key = f[0]
        if key == "DIRECTION" and len(f) == 3 and f[2] == ";":
            pin.direction = f[1]
        elif key in AREAS and len(f) == 3 and f[2] == ";" and re.fullmatch(_NUM, f[1]):
            if AREAS[key] in pin.areas:
                raise UgdcError(f"{where}: {key} stated twice in the LEF")
            pin.areas[AREAS[key]] = float(f[1])
        elif key == "LAYER" and len(f) == 3 and f[2] == ";":
            layer = f[1]
        elif key == "RECT" and len(f) == 6 and f[5] == ";" and layer \
                and all(re.fullmatch(_NUM, v) for v in f[1:5]):
            pin.rects.append((layer, tuple(float(v) for v in f[1:5])))
        elif key not in OTHER or key == "END" and len(f) > 1:
            raise UgdcError(f"{where}: unparsed LEF line '{line.strip()}'")
    return pin


def pins(text: str, macro_name: str) -> dict:
    """pin name -> Pin of MACRO macro_name."""
    body = macro(text, macro_name)
    opened = re.findall(r"^  PIN (\S+)\s*$", body, re.M)
    out = {}
    for m in re.finditer(r"^  PIN (\S+)\s*\n(.*?)^  END \1\s*$", body, re.S | re.M):
        if m.group(1) in out:
            raise UgdcError(f"{macro_name}: PIN {m.group(1)} twice in the LEF")
        out[m.group(1)] = _pin(m.group(1), macro_name, m.group(2).splitlines())
    unclosed = [p for p in opened if p not in out]
    if unclosed:
        raise UgdcError(f"{macro_name}: PIN {unclosed[0]} has no END {unclosed[0]} in the LEF")
    return out
