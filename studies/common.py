"""Shared plumbing of the shifter design studies (schematic level, issue 18).

Everything built goes under build/studies/ (outside git):
  models/   a trimmed copy of the kit's combined model lib (same .lib sections, absolute
            includes, legacy corners/ and rescap/ includes dropped, models_fet.spice cut
            to the four devices the studies use) -> loads in well under a second;
  hs/       sky130_fd_sc_hs inv/buf cells extracted by Magic from the kit's hs GDS
            (ugdc.kitextract, read in place);
  kit/      the hd lpflow_lsbuf_lh_isowell_4 subckt adapted from the hd CDL (ugdc.char.dut).
Decks run as separate ngspice processes, at most 3 at once, under taskset -c 2-7.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parent
sys.path.insert(0, str(REPO))

from ugdc import paths  # noqa: E402
from ugdc.errors import UgdcError  # noqa: E402

BUILD = paths.BUILD / "studies"
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
           "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8_lvt")
HS_CELLS = ("inv_1", "inv_2", "inv_4", "buf_1", "buf_2", "buf_4", "clkbuf_2")
PROC = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 25, 125)
VPWRS = (1.60, 1.80, 1.95)


def _atomic(dest: Path, text: str):
    dest.parent.mkdir(parents=True, exist_ok=True)
    tmp = dest.with_name(dest.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(dest)


@lru_cache(maxsize=None)
def models(full: bool = False) -> Path:
    """Path of the model lib to `.lib` (trimmed, or the kit's own when full)."""
    src = paths.pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not src.is_file():
        raise UgdcError(f"kit model lib missing: {src}")
    if full:
        return src
    base = src.parent
    d = BUILD / "models"
    fet = (base / "continuous" / "models_fet.spice").read_text().splitlines(keepends=True)
    keep, inside = [], False
    for line in fet:
        f = line.split()
        if f and f[0].lower() == ".subckt":
            inside = f[1] in DEVICES
        if inside:
            keep.append(line)
        if f and f[0].lower() == ".ends":
            inside = False
    got = {l.split()[1] for l in keep if l.lower().startswith(".subckt")}
    if got != set(DEVICES):
        raise UgdcError(f"models_fet.spice: missing {sorted(set(DEVICES) - got)}")
    _atomic(d / "models_fet_trim.spice", "".join(keep))
    out = []
    for line in src.read_text().splitlines():
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m:
            rel = m.group(1).strip("\"'")
            if rel.startswith(("corners/", "rescap/")):
                continue
            if rel == "continuous/models_fet.spice":
                line = f".include {d / 'models_fet_trim.spice'}"
            else:
                line = f".include {base / rel}"
        out.append(line)
    _atomic(d / "sky130_trim.lib.spice", "\n".join(out) + "\n")
    return d / "sky130_trim.lib.spice"


@lru_cache(maxsize=None)
def hs_cells() -> Path:
    """build/studies/hs/hs.spice: the HS_CELLS subckts (Magic, from the kit hs GDS)."""
    from ugdc.kitextract import extract
    d = BUILD / "hs"
    dest = d / "hs.spice"
    names = ["sky130_fd_sc_hs__" + c for c in HS_CELLS]
    if not (dest.is_file() and all(f"sky130_fd_sc_hs__{c} " in dest.read_text()
                                    for c in HS_CELLS)):
        gds = paths.kit_file("platforms/sky130hs/gds/sky130_fd_sc_hs.gds")
        nets = extract(gds, names, d)
        _atomic(dest, "".join(n.read_text() for n in nets))
    return dest


def hs_ports(cell: str):
    for line in hs_cells().read_text().splitlines():
        f = line.split()
        if f and f[0].lower() == ".subckt" and f[1] == "sky130_fd_sc_hs__" + cell:
            return f[2:]
    raise UgdcError(f"hs cell {cell} not extracted")


@lru_cache(maxsize=None)
def kit_lsbuf() -> Path:
    from ugdc.char.dut import hd_netlist
    return hd_netlist()


def ngspice(deck: Path) -> str:
    """Run one deck in batch mode in its folder, which gets the project's .spiceinit (the
    kit's recommended settings, one thread; HOME pointed there, so nothing is read from
    the user's); its stdout (also written beside it as .log). Bounded by ngspice's own
    counts, no time limit."""
    import shutil
    shutil.copyfile(paths.REPO / "char" / "spiceinit", deck.parent / ".spiceinit")
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(deck.parent))
    cmd = ["taskset", "-c", "2-7", paths.tool("ngspice"), "-b", str(deck)]
    p = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=deck.parent,
                       stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    deck.with_suffix(".log").write_text(log)
    if p.returncode != 0 or "UGDC-DONE" not in log:
        tail = "\n".join(log.splitlines()[-15:])
        raise UgdcError(f"ngspice failed on {deck}:\n{tail}")
    return log


def run_many(decks, jobs=3):
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(ngspice, decks))


def read_subckts(path: Path) -> str:
    return Path(path).read_text()


def subckt_ports(text: str, name: str):
    for line in text.splitlines():
        f = line.split()
        if f and f[0].lower() == ".subckt" and f[1] == name:
            return [t for t in f[2:] if "=" not in t]
    raise UgdcError(f"no subckt {name}")


def read_wrdata(path: Path, names):
    """wrdata file -> (times, {name: values}). wrdata writes x y pairs per vector."""
    import numpy as np
    a = np.loadtxt(path)
    t = a[:, 0]
    return t, {n: a[:, 2 * i + 1] for i, n in enumerate(names)}


def read_raw(path: Path):
    """ngspice binary rawfile (real, one plot) -> {vector name: numpy array}."""
    import numpy as np
    data = Path(path).read_bytes()
    i = data.index(b"Binary:\n")
    head = data[:i].decode()
    nvar = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
    npts = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
    names = []
    vs = head.split("Variables:\n", 1)[1].splitlines()
    for line in vs[:nvar]:
        names.append(line.split()[1].lower())
    arr = np.frombuffer(data[i + 8:], dtype=np.float64, count=nvar * npts)
    arr = arr.reshape(npts, nvar)
    return {n: arr[:, k] for k, n in enumerate(names)}


def cross(t, y, level, t0, rising):
    """First time >= t0 at which y crosses level in the given direction (None if never)."""
    import numpy as np
    k0 = int(np.searchsorted(t, t0))
    yy = y[k0:] - level
    if rising:
        idx = np.nonzero((yy[:-1] < 0) & (yy[1:] >= 0))[0]
    else:
        idx = np.nonzero((yy[:-1] > 0) & (yy[1:] <= 0))[0]
    if not len(idx):
        return None
    j = idx[0] + k0
    return t[j] + (level - y[j]) * (t[j + 1] - t[j]) / (y[j + 1] - y[j])


def at(t, y, t0):
    import numpy as np
    return float(np.interp(t0, t, y))


def mean_between(t, y, t0, t1):
    import numpy as np
    m = (t >= t0) & (t <= t1)
    return float(np.mean(y[m])) if m.any() else at(t, y, t1)
