"""tap_vddl's connectivity from Magic's extraction against the statement in its CDL
(ugdc.tapcheck): n-tap on the nwell net VPWR, p-tap on the substrate net VGND, the met2
strap on VDDL. Negative controls: damaged copies with the li1 tie of the n-tap, or of the
p-tap, to its rail cut by a band one manufacturing grid step tall (the least cut there
is). A garbled .ext (a record Magic does not write, a node without its areas) is an error.
About 25 s (three Magic extractions)."""
import pytest

from ugdc import damage, tapcheck, tech, template
from ugdc.errors import UgdcError

TAP = "tap_vddl"


def test_tap_connectivity_matches_its_cdl():
    assert tapcheck.statement(TAP) == {"substrate": "VGND", "nwell": "VPWR", "strap": "VDDL"}
    assert tapcheck.check(TAP) == []


def _cut_band(y, tmp_path):
    """tap_vddl's li1 cut across the cell by a band one grid step tall at y."""
    g = tech.rules().grid
    return damage.cut(TAP, "li", (0, round(y, 4), 0.96, round(y + g, 4)), tmp_path)


def test_ntap_cut_from_vpwr_is_caught(tmp_path):
    t = template.load()
    gds = _cut_band(t.li_vpwr[0] - 0.1, tmp_path)       # below the li rail
    bad = tapcheck.check(TAP, gds)
    assert any("nwell is on node" in b and "the CDL states VPWR" in b for b in bad), bad


def test_ptap_cut_from_vgnd_is_caught(tmp_path):
    t = template.load()
    gds = _cut_band(t.li_vgnd[1] + 0.1, tmp_path)       # above the li rail
    bad = tapcheck.check(TAP, gds)
    assert any("substrate" in b and "VGND" in b for b in bad), bad


def test_missing_statement_is_an_error(tmp_path, monkeypatch):
    cdl = tmp_path / "x.cdl"
    cdl.write_text(".SUBCKT ugdc__tap_vddl VDDL VGND VPWR\n.ENDS\n")
    monkeypatch.setattr(tapcheck, "cdl", lambda cell: cdl)
    with pytest.raises(UgdcError, match="its CDL states no"):
        tapcheck.statement(TAP)


def _ext_text():
    """A small .ext of the form Magic writes: header, a node, the substrate."""
    n = len(tapcheck.resist_classes())
    areas = " ".join(["0"] * (2 * n))
    return "\n".join(["tech sky130A", "scale 1000 1 500000",
                      "resistclasses " + " ".join(["1"] * n),
                      f'node "VPWR" 0 0 0 617 m1 {areas}',
                      f'substrate "VGND" 0 0 0 -49 m1 {areas}', ""])


@pytest.mark.parametrize("old, new, why", [
    (None, None, None),                                        # control: read whole
    ('node "VPWR" 0 0 0 617 m1 0 0', 'node "VPWR" 0 0 0 617 m1 0', "unparsed node line"),
    ('node "VPWR" 0 0 0 617 m1 0 0', 'node "VPWR" 0 0 0 617 m1 0 x', "unparsed node line"),
    ("tech sky130A\n", "tech sky130A\nlabel VPWR 0 0\n", "unparsed .ext line"),
    ("resistclasses 1 1", "resistclasses 1", "resistance classes, the tech's"),
    ("resistclasses", "resistclass", "unparsed .ext line"),
    ('substrate "VGND"', 'nodes "VGND"', "unparsed .ext line"),
    ("", "", "no Magic .ext file")])
def test_a_garbled_extraction_is_an_error(tmp_path, old, new, why):
    """Magic's .ext with a record it does not write, a node without its areas, a class
    count other than the tech's, or no file at all: an error naming it, never a node
    left out."""
    ext = tmp_path / "x.ext"
    text = _ext_text()
    if old != "":
        ext.write_text(text if old is None else text.replace(old, new, 1))
    if why is None:
        nodes, devices = tapcheck.read_ext(ext)
        assert [(n.name, n.substrate) for n in nodes] == [("VPWR", False), ("VGND", True)]
        return
    with pytest.raises(UgdcError, match=why) as e:
        tapcheck.read_ext(ext)
    assert "\n" not in str(e.value)
