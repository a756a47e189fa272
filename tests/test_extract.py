"""The Magic extractor: both netlists per cell, ports in the CDL's order, the parasitic one
flat, and a failed extraction is an error with a reason, never a short netlist. The
netlists every consumer reads (lvs_netlist / pex_netlist) are extracted again when the
GDS is newer, and the GDS is drawn again when a source is newer. A CDL without the
cell's .subckt, or a missing input, is an error naming it."""
import os
import shutil
from pathlib import Path

import pytest

from ugdc import cell_name, damage, extract
from ugdc.errors import UgdcError
from ugdc.netlist import subckt_pins


def test_both_netlists_with_cdl_port_order(cell):
    lvs, pex = extract.extract(cell)
    order = subckt_pins(extract.cdl(cell), cell_name(cell))
    for net in (lvs, pex):
        assert subckt_pins(net, cell_name(cell)) == order, net
    assert pex.read_text().lower().count(".subckt") == 1


def test_missing_port_is_a_failed_extraction(tmp_path):
    gds = damage.drop_label("ls_lh_1", "X", tmp_path)
    with pytest.raises(UgdcError, match="extraction failed: .*no port 'X'"):
        extract.extract("ls_lh_1", gds)
    assert not list(tmp_path.glob("*.spice")), "no half-written netlist may be left"


def _earlier(p, than):
    """Set p's time one second before than's (times only move back: a time in the
    future would outlast the work the test waits for)."""
    t = Path(than).stat().st_mtime_ns - 10**9
    os.utime(p, ns=(t, t))


def test_stale_netlists_extracted_again():
    """tap_vddl: current netlists are returned as they are; once they are older than
    the GDS (its geometry changed) both are extracted again."""
    lvs, pex = extract.netlists("tap_vddl")
    t = (lvs.stat().st_mtime_ns, pex.stat().st_mtime_ns)
    assert extract.pex_netlist("tap_vddl") == pex and extract.lvs_netlist("tap_vddl") == lvs
    assert (lvs.stat().st_mtime_ns, pex.stat().st_mtime_ns) == t, "current netlists redone"
    gds = extract.gds_path("tap_vddl")
    for p in (lvs, pex):
        _earlier(p, gds)
    assert not extract.up_to_date("tap_vddl")
    assert extract.pex_netlist("tap_vddl") == pex
    assert pex.stat().st_mtime_ns >= gds.stat().st_mtime_ns, "stale PEX was read"
    assert lvs.stat().st_mtime_ns >= gds.stat().st_mtime_ns, "stale LVS netlist kept"
    assert extract.up_to_date("tap_vddl")


def test_gds_drawn_again_when_a_source_is_newer(tmp_path, monkeypatch):
    """A source newer than the last drawing draws the GDS again; the same geometry keeps
    the GDS's time (so nothing downstream is redone), while the drawing is recorded."""
    gds = extract.gds("tap_vddl")
    src = tmp_path / "source.py"
    src.write_text("")
    monkeypatch.setattr(extract, "gds_sources", lambda c: [src])
    stamp = gds.parent / ".drawn"
    _earlier(stamp, src)
    t_gds = gds.stat().st_mtime_ns
    extract.gds("tap_vddl")
    assert stamp.stat().st_mtime_ns >= src.stat().st_mtime_ns, "not drawn again"
    assert gds.stat().st_mtime_ns == t_gds, "same geometry, yet the GDS time changed"
    gds.unlink()                      # control: a missing GDS is always drawn
    assert extract.gds("tap_vddl").is_file()


def test_parasitic_capacitors_come_out_in_one_order(tmp_path):
    """Magic writes the same capacitors in an order that changes between runs; the
    extraction rewrites them in one order, so two shufflings give one file (and a file
    whose capacitors are not one block is an error)."""
    from ugdc.errors import UgdcError
    from ugdc.extract import _canonical_caps
    head = ".subckt x A B\nX0 A B A B sky130_fd_pr__nfet_01v8 w=1 l=0.15\nR0 A A.t0 10\n"
    caps = ["C0 A B 0.1f", "C1 B VGND 0.2f", "C2 A VGND 0.3f"]
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text(head + "\n".join(caps) + "\n.ends\n")
    b.write_text(head + "\n".join(f"C{k} {' '.join(c.split()[1:])}" for k, c in
                                  enumerate(reversed(caps))) + "\n.ends\n")
    assert a.read_text() != b.read_text()
    _canonical_caps(a)
    _canonical_caps(b)
    assert a.read_text() == b.read_text()
    bad = tmp_path / "bad.spice"
    bad.write_text(head + caps[0] + "\nR1 B B.t0 5\n" + caps[1] + "\n.ends\n")
    with pytest.raises(UgdcError, match="not in one block"):
        _canonical_caps(bad)



def test_a_cdl_without_the_cells_subckt_is_an_error(tmp_path, monkeypatch):
    """The ports come from the CDL: a CDL without the cell's .subckt (nothing but its
    header, or another cell's) stops the extraction before Magic runs, naming it."""
    gds = extract.build_gds("ls_lh_1", out=tmp_path / f"{cell_name('ls_lh_1')}.gds")
    whole = extract.cdl("ls_lh_1").read_text()
    cdl = tmp_path / "cut.cdl"
    monkeypatch.setattr(extract, "cdl", lambda cell: cdl)
    for text in (whole[:whole.index("\n") + 1], whole.replace("ugdc__ls_lh_1", "ugdc__other")):
        cdl.write_text(text)
        with pytest.raises(UgdcError, match=r"cut.cdl: no \.subckt ugdc__ls_lh_1$"):
            extract.extract("ls_lh_1", gds)
    assert not list(tmp_path.glob("*.spice"))


def test_a_missing_input_is_named_not_passed(tmp_path, monkeypatch):
    """fresh() reads a missing input as stale work; the work it then does names what is
    missing: tap_vddl without its CDL, in a cells folder of its own, is no netlist read
    from disk but an error."""
    cells = tmp_path / "cells"
    shutil.copytree(extract.paths.CELLS / "tap_vddl", cells / "tap_vddl")
    (cells / "tap_vddl" / f"{cell_name('tap_vddl')}.cdl").unlink()
    monkeypatch.setattr(extract.paths, "CELLS", cells)
    monkeypatch.setattr(extract.paths, "BUILD", tmp_path / "build")
    for read in (extract.netlists, extract.lvs_netlist, extract.pex_netlist):
        with pytest.raises(UgdcError, match="tap_vddl: no hand-written CDL at"):
            read("tap_vddl")
    assert not list((tmp_path / "build").rglob("*.spice"))
