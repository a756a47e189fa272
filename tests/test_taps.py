"""Magic reads tap_vddl's taps (drawn on tap:drawing, 65/44) as taps: its extraction ties
the nwell to VPWR and the substrate to VGND, leaving no floating well node. (netgen's LVS
cannot tell: the CDL's pins are the same either way.) Each tap cut out of a copy must
leave a well of its own; the extraction read through ugdc.tapcheck.read_ext, which
fails on a .ext cut short. ~25 s (three Magic extractions)."""
import pytest

from ugdc import cell_name, damage, tapcheck
from ugdc.cells import build_gds
from ugdc.errors import UgdcError
from ugdc.extract import extract


def _ext(gds):
    return gds.parent / "ext" / f"{cell_name('tap_vddl')}.ext"


def _nodes(gds):
    """{node name: kind} of the top cell's Magic extraction (.ext)."""
    extract("tap_vddl", gds)
    return {n.name: "substrate" if n.substrate else "node"
            for n in tapcheck.read_ext(_ext(gds))[0]}


TIED = {"VDDL": "node", "VPWR": "node", "VGND": "substrate"}


@pytest.fixture(scope="module")
def tied(tmp_path_factory):
    """tap_vddl's GDS in a folder of its own, and its extraction's nodes."""
    d = tmp_path_factory.mktemp("tied")
    gds = build_gds("tap_vddl", out=d / f"{cell_name('tap_vddl')}.gds")
    return gds, _nodes(gds)


def test_taps_tie_the_wells(tied):
    assert tied[1] == TIED


def test_a_cut_short_extraction_is_an_error(tied, tmp_path):
    """The same .ext cut before its substrate node: an error, never a well left
    floating or tied."""
    text = _ext(tied[0]).read_text()
    cut = tmp_path / "cut.ext"
    cut.write_text(text[:text.index("\nsubstrate ") + 1])
    with pytest.raises(UgdcError, match="no substrate node"):
        tapcheck.read_ext(cut)


def test_a_missing_tap_leaves_its_well_floating(tmp_path):
    # the tap shapes in drawing order: the ptap (substrate), then the ntap (nwell)
    for i, well in ((0, "substrate"), (1, "nwell")):
        d = tmp_path / well
        gds = damage.cut("tap_vddl", "tap", damage.layer_bbox("tap_vddl", "tap", i), d)
        nodes = _nodes(gds)
        # no ptap: the substrate is a node of its own (VSUBS); no ntap: a floating nwell
        assert nodes != TIED and len(nodes) == 4, (well, nodes)
