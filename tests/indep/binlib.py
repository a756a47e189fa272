"""The model library a deck of the independent bench loads: the kit's combined library
as trimmed to our devices (ugdc.char.models.trimmed_lib), cut further, by code of its
own, to the model bins the deck's transistors fall in.

Why: ngspice spends about 0.55 s of every run parsing the 1.1 MB of trimmed FET
models, most of a small deck's time, and the bench runs a few hundred decks. A
transistor's bin is the .model of its device whose [lmin, lmax) x [wmin, wmax) holds its
drawn L and W (the library's `.option scale=1.0u`: netlist sizes are microns, bin
limits metres); a bin a size sits on the edge of is kept on both sides. A size no bin
holds is an error here, not a model ngspice silently cannot find.
tests/test_indep.py::test_bin_trimmed_models_agree runs one deck with both libraries."""
import hashlib
import re
from functools import lru_cache
from pathlib import Path

from ugdc import paths
from ugdc.char.models import trimmed_lib

OUT = paths.REPO / "build" / "indep" / "models"
_SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)")
_EDGE = 1e-9          # relative: a size this close to a bin limit belongs to both bins


def sizes(netlists) -> dict:
    """{device: {(l_um, w_um), ...}} of every sky130_fd_pr transistor instance."""
    out = {}
    for path in netlists:
        text = Path(path).read_text()
        for line in re.sub(r"\n\+", " ", text).splitlines():
            f = line.split()
            if not f or f[0][0] not in "XxMm":
                continue
            dev = next((x for x in f if x.startswith("sky130_fd_pr__")), None)
            if dev is None:
                continue
            kv = {k: float(v) for k, v in _SIZE.findall(line)}
            out.setdefault(dev, set()).add((kv["l"], kv["w"]))
    return out


def _blocks(text):
    """The FET file as [(device or None, kind, text)], kind 'model' for a .model block
    (with its '+' lines), 'other' for everything else."""
    out, dev, cur, kind = [], None, [], "other"
    for line in text.splitlines(keepends=True):
        head = line.split()[0].lower() if line.split() else ""
        if head in (".model", ".subckt", ".ends") or \
                (kind == "model" and not line.startswith("+")):
            if cur:
                out.append((dev, kind, "".join(cur)))
            cur, kind = [], "other"
            if head == ".subckt":
                dev = line.split()[1]
            if head == ".model":
                kind = "model"
        cur.append(line)
        if head == ".ends":
            out.append((dev, "other", "".join(cur)))
            cur, dev = [], None
    if cur:
        out.append((dev, kind, "".join(cur)))
    return out


def _limits(block):
    kv = {k.lower(): float(v) for k, v in
          re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([0-9.eE+-]+)", block, re.I)}
    return kv


def _holds(lim, l_um, w_um):
    l, w = l_um * 1e-6, w_um * 1e-6
    def inside(x, lo, hi):
        return lo * (1 - _EDGE) <= x <= hi * (1 + _EDGE)
    return inside(l, lim["lmin"], lim["lmax"]) and inside(w, lim["wmin"], lim["wmax"])


@lru_cache(maxsize=None)
def _lib_for(key: tuple) -> Path:
    used = {dev: set(s) for dev, s in key}
    base = Path(trimmed_lib())
    fet = base.parent / "models_fet.spice"
    kept, covered = [], {dev: set() for dev in used}
    for dev, kind, text in _blocks(fet.read_text()):
        if dev is None or dev not in used:
            if dev is None:
                kept.append(text)
            continue
        if kind != "model":
            kept.append(text)
            continue
        lim = _limits(text)
        hit = {s for s in used[dev] if _holds(lim, *s)}
        if hit:
            kept.append(text)
            covered[dev] |= hit
    for dev, s in used.items():
        if s - covered[dev]:
            raise RuntimeError(f"no model bin of {dev} holds (L, W) = "
                               f"{sorted(s - covered[dev])[0]} um")
    digest = hashlib.sha256(repr(key).encode() + base.read_bytes() +
                            fet.read_bytes()).hexdigest()[:12]
    out = OUT / digest
    out.mkdir(parents=True, exist_ok=True)
    (out / "models_fet.spice").write_text("".join(kept))
    lib = base.read_text().replace(str(fet), str(out / "models_fet.spice"))
    if str(out / "models_fet.spice") not in lib:
        raise RuntimeError(f"{base}: does not include {fet}")
    (out / "sky130.lib.spice").write_text(lib)
    return out / "sky130.lib.spice"


def binned_lib(netlists) -> Path:
    """The library trimmed to the bins of every transistor in the netlists."""
    s = sizes(netlists)
    return _lib_for(tuple(sorted((d, tuple(sorted(v))) for d, v in s.items())))
