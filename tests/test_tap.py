"""tap_vddl's connectivity from Magic's extraction against the statement in its CDL
(ugdc.tapcheck): n-tap on the nwell net VPWR, p-tap on the substrate net VGND, the met2
strap on VDDL. Negative controls: damaged copies with the li1 tie of the n-tap, or of the
p-tap, to its rail cut by a band one manufacturing grid step tall (the least cut there
is). About 25 s (three Magic extractions)."""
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
