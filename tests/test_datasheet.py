"""Datasheets: the committed pages equal the ones regenerated from the committed Liberty,
reports/figures.json, CDL and LEF; pictures present and small."""
import pytest

from ugdc import datasheet, paths
from ugdc.char import figures
from ugdc.spec import spec


def test_committed_datasheet_is_regenerated(cell):
    md = datasheet.sheet_path(cell)
    assert md.is_file(), f"{md.name} missing: make datasheets"
    assert md.read_text() == datasheet.render(cell)


# a datasheet's picture must be smaller than this (bytes)
PICTURE_MAX = 150_000


PNG_HEAD = b"\x89PNG\r\n\x1a\n"
PNG_END = b"\x00\x00\x00\x00IEND\xaeB`\x82"       # the IEND chunk, always the last


def small_picture(p) -> bool:
    """A whole PNG (its signature first, its IEND chunk last: a file cut short or not a
    picture at all is none) under PICTURE_MAX bytes."""
    if not p.is_file() or not 0 < p.stat().st_size < PICTURE_MAX:
        return False
    data = p.read_bytes()
    return data.startswith(PNG_HEAD) and data.endswith(PNG_END)


def png_of(size: int) -> bytes:
    """A valid one-pixel PNG padded by a text chunk to exactly size bytes."""
    import struct
    import zlib

    def chunk(kind, data):
        return (struct.pack(">I", len(data)) + kind + data
                + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF))
    head = PNG_HEAD + chunk(b"IHDR", struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)) + \
        chunk(b"IDAT", zlib.compress(b"\x00\x00"))
    pad = size - len(head) - len(PNG_END) - 12 - len(b"pad\x00")
    assert pad >= 0, size
    return head + chunk(b"tEXt", b"pad\x00" + b"x" * pad) + PNG_END


def test_pictures_are_there_and_small(cell):
    # a VDDL plot only for a cell whose behaviour depends on VDDL (ugdc.char.deck.vddl_side)
    pics = ["layout.png"] + (["vddl.png"] if "VDDL" in spec(cell).domain.values() else [])
    for ext in pics:
        p = datasheet.sheet_path(cell, ext)
        assert small_picture(p), p


def test_a_picture_one_byte_under_the_limit_passes(tmp_path):
    p = tmp_path / "x.png"
    p.write_bytes(png_of(PICTURE_MAX - 1))
    assert p.stat().st_size == PICTURE_MAX - 1 and small_picture(p)


def test_a_picture_at_the_limit_or_empty_fails(tmp_path):
    p = tmp_path / "x.png"
    p.write_bytes(png_of(PICTURE_MAX))
    assert p.stat().st_size == PICTURE_MAX and not small_picture(p)
    p.write_bytes(b"")
    assert not small_picture(p)
    assert not small_picture(tmp_path / "missing.png")


def test_a_truncated_or_garbled_picture_fails(tmp_path):
    """A committed picture cut short, or small bytes that are no PNG, are no picture:
    control, the whole committed file passes."""
    data = datasheet.sheet_path("ls_lh_1", "layout.png").read_bytes()
    p = tmp_path / "x.png"
    p.write_bytes(data)
    assert small_picture(p)
    for bad in (data[:len(data) // 2], data[:-1], b"\0" * 1000, data[8:]):
        p.write_bytes(bad)
        assert not small_picture(p), len(bad)


def test_index_is_regenerated():
    assert (paths.CELLS / "INDEX.md").read_text() == datasheet.index()


def test_a_changed_liberty_number_changes_the_sheet(tmp_path, monkeypatch):
    # the page reads the Liberty: a halved delay there must show on it
    cell = "ls_lh_1"
    text = datasheet.liberty("tt").read_text()
    at = text.index('cell ("ugdc__ls_lh_1")')
    i = text.index("cell_rise", at)
    j = text.index('values', i)
    row0 = text.index('"', j)                     # the first slew's row
    row = text.index('"', text.index('"', row0 + 1) + 1)   # the second: the one shown
    end = text.index(",", row)
    first = float(text[row + 1:end])
    bad = text[:row + 1] + f"{first / 2:g}" + text[end:]
    lib = tmp_path / datasheet.liberty("tt").name
    lib.write_text(bad)
    real = datasheet.liberty
    monkeypatch.setattr(datasheet, "liberty", lambda c: lib if c == "tt" else real(c))
    assert datasheet.render(cell) != datasheet.sheet_path(cell).read_text()
