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


def small_picture(p) -> bool:
    return p.is_file() and 0 < p.stat().st_size < PICTURE_MAX


def test_pictures_are_there_and_small(cell):
    # a VDDL plot only for a cell whose behaviour depends on VDDL (ugdc.char.deck.vddl_side)
    pics = ["layout.png"] + (["vddl.png"] if "VDDL" in spec(cell).domain.values() else [])
    for ext in pics:
        p = datasheet.sheet_path(cell, ext)
        assert small_picture(p), p


def test_a_picture_one_byte_under_the_limit_passes(tmp_path):
    p = tmp_path / "x.png"
    p.write_bytes(b"\0" * (PICTURE_MAX - 1))
    assert small_picture(p)


def test_a_picture_at_the_limit_or_empty_fails(tmp_path):
    p = tmp_path / "x.png"
    for n in (PICTURE_MAX, 0):
        p.write_bytes(b"\0" * n)
        assert not small_picture(p), n
    assert not small_picture(tmp_path / "missing.png")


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
