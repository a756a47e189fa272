"""README "Adding a cell", followed for a throw-away cell in a temporary cells folder: the
module contract and a hand-written CDL, then build, both DRC decks between kit taps, LVS
and extraction, as `make build|drc|lvs|extract CELL=...` run them. A recipe without its
CDL stops extraction and LVS, naming it."""
import pytest

from ugdc import cells, paths

CELL = "zz_recipe_1"

SOURCE = '''\
"""A throw-away cell of the recipe test: clamp-0 isolation, active-high enable, a
smaller output stage than isoandb_1 (a new drive is a parameter of the family)."""
from ugdc.cellkit import iso

SITES = 6
PINS = {"A": "INPUT", "SLEEP": "INPUT", "X": "OUTPUT"}
KIND = "isolation"
ENABLE_PIN = "SLEEP"
CLAMP = 0
FUNCTION = {"X": "A&!SLEEP"}
DOMAIN = {"A": "VPWR", "SLEEP": "VPWR", "X": "VPWR"}

W = {"ns": 0.48, "ps": 0.42, "nn": 0.48, "pn": 0.42, "no": 0.64, "po": 1.00}


def draw(cv):
    iso.and_type(cv, "A", W)
'''

CDL = """\
* ugdc__zz_recipe_1: hand-written for the recipe test. W/L in um.
.SUBCKT ugdc__zz_recipe_1 A SLEEP VDDL VGND VNB VPB VPWR X
XMNS SB SLEEP VGND VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMPS SB SLEEP VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMNA Y A NB VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMNB NB SB VGND VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPB Y SB VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMNO X Y VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XMPO X Y VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
.ENDS
"""


@pytest.fixture
def recipe(tmp_path, monkeypatch):
    d = tmp_path / "cells" / CELL
    d.mkdir(parents=True)
    (d / f"ugdc__{CELL}.py").write_text(SOURCE)
    (d / f"ugdc__{CELL}.cdl").write_text(CDL)
    monkeypatch.setattr(paths, "CELLS", tmp_path / "cells")
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    return d


def test_a_new_cell_from_the_recipe(recipe):
    from ugdc import drc, extract, lef, lvs
    assert cells.all_cells() == [CELL]
    gds = cells.build_gds(CELL)
    tmp, dest = lef.write(CELL)
    assert gds.is_file() and tmp.is_file()
    (nm, _), (nk, _) = drc.between_taps(CELL)
    assert (nm, nk) == (0, 0)
    assert lvs.run(CELL).match
    lvs_net, pex_net = extract.extract(CELL)
    assert lvs_net.is_file() and pex_net.is_file()


def test_a_recipe_cdl_that_disagrees_is_caught(recipe):
    """Control: the same cell with an output width in the CDL the layout does not have."""
    from ugdc import lvs
    p = recipe / f"ugdc__{CELL}.cdl"
    p.write_text(p.read_text().replace("X Y VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00",
                                       "X Y VPWR VPB sky130_fd_pr__pfet_01v8 W=2.00"))
    cells.build_gds(CELL)
    assert not lvs.run(CELL).match


def test_a_recipe_without_its_cdl_is_an_error(recipe):
    """The recipe's CDL left out: extraction and LVS each stop naming the missing CDL,
    never compare the layout with nothing."""
    from ugdc import extract, lvs
    from ugdc.errors import UgdcError
    (recipe / f"ugdc__{CELL}.cdl").unlink()
    cells.build_gds(CELL)
    for step in (extract.extract, lvs.run):
        with pytest.raises(UgdcError, match=f"{CELL}: no hand-written CDL at"):
            step(CELL)
