"""The Magic extractor: both netlists per cell, ports in the CDL's order, the parasitic one
flat, and a failed extraction is an error with a reason, never a short netlist."""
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
