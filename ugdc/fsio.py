"""Writing files safely and telling finished work from stale work; used by every step.

* write_text_atomic(path, text): through a temp file in the same folder, renamed over
  the target: a reader never sees half a file, a failed write leaves none.
* atomic(path): the same for a writer that wants a file name (gdstk, a tool):
  `with atomic(out) as tmp: lib.write_gds(tmp)`; renamed on success, removed on error.
  keep_if_same=True leaves an existing target with the same bytes untouched, so its
  time stays and no later step thinks it changed.
* fresh(outputs, inputs): every output exists and is no older than every input; the
  check each step makes before redoing work (as ORFS's make does per stage).
"""
import os
import threading
from contextlib import contextmanager
from datetime import datetime
from pathlib import Path

from .errors import UgdcError

# the time stamp written into every GDS we write: the same geometry gives the same bytes
GDS_TIMESTAMP = datetime(2000, 1, 1)


def _tmp(path: Path) -> Path:
    # one name per process and thread: concurrent writers of one file (a test's pool)
    # each rename a whole file of their own
    return path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")


@contextmanager
def atomic(path, keep_if_same: bool = False):
    """Yield a temp path beside path; rename it to path when the block ends without an
    exception (and the writer wrote it), remove it otherwise."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = _tmp(path)
    tmp.unlink(missing_ok=True)
    try:
        yield tmp
        if not tmp.is_file():
            raise UgdcError(f"{path}: the writer wrote nothing")
        if keep_if_same and path.is_file() and same_bytes(tmp, path):
            tmp.unlink()
        else:
            tmp.replace(path)
    finally:
        tmp.unlink(missing_ok=True)


def write_text_atomic(path, text: str, keep_if_same: bool = False) -> Path:
    """Write text to path through a temp file in the same folder; returns path."""
    path = Path(path)
    with atomic(path, keep_if_same) as tmp:
        tmp.write_text(text)
    return path


def same_bytes(a: Path, b: Path) -> bool:
    a, b = Path(a), Path(b)
    return a.stat().st_size == b.stat().st_size and a.read_bytes() == b.read_bytes()


def mtime(p) -> int:
    return Path(p).stat().st_mtime_ns


def fresh(outputs, inputs) -> bool:
    """True when every output exists and none is older than any input. A missing input
    makes the outputs stale (the step must run and name what is missing)."""
    outputs, inputs = [Path(p) for p in outputs], [Path(p) for p in inputs]
    if not outputs or not all(p.is_file() for p in outputs):
        return False
    if not all(p.is_file() for p in inputs):
        return False
    return min(map(mtime, outputs)) >= max(map(mtime, inputs), default=0)

