"""ugdc.fsio: an atomic write leaves the old file or the new one, never a part or a
temp file; an unchanged file keeps its time; fresh() compares file times."""
import os

import pytest

from ugdc import fsio
from ugdc.errors import UgdcError


def test_failed_write_leaves_old_file_and_no_temp(tmp_path):
    p = tmp_path / "x.txt"
    p.write_text("old")
    with pytest.raises(RuntimeError):
        with fsio.atomic(p) as tmp:
            tmp.write_text("half")
            raise RuntimeError("writer failed")
    assert p.read_text() == "old" and os.listdir(tmp_path) == ["x.txt"]


def test_writer_that_wrote_nothing_is_an_error(tmp_path):
    """A writer that wrote no file: one line naming the target, and nothing left."""
    with pytest.raises(UgdcError, match=r"y.txt: the writer wrote nothing$"):
        with fsio.atomic(tmp_path / "y.txt"):
            pass
    assert os.listdir(tmp_path) == []


def test_same_bytes_keep_time_other_bytes_replace(tmp_path):
    p = fsio.write_text_atomic(tmp_path / "a" / "z.txt", "one")
    os.utime(p, ns=(10**18, 10**18))
    fsio.write_text_atomic(p, "one", keep_if_same=True)
    assert p.stat().st_mtime_ns == 10**18
    fsio.write_text_atomic(p, "two", keep_if_same=True)
    assert p.read_text() == "two" and p.stat().st_mtime_ns != 10**18
    assert os.listdir(p.parent) == ["z.txt"]


def test_fresh(tmp_path):
    a, b = tmp_path / "in", tmp_path / "out"
    a.write_text("")
    assert not fsio.fresh([b], [a])               # no output
    b.write_text("")
    os.utime(a, ns=(10**18, 10**18))
    os.utime(b, ns=(10**18, 10**18))
    assert fsio.fresh([b], [a])                   # same time: done
    os.utime(a, ns=(10**18 + 1, 10**18 + 1))
    assert not fsio.fresh([b], [a])               # input newer: stale
    assert not fsio.fresh([b], [tmp_path / "gone"])   # missing input: must run
