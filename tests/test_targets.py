"""Issue 5's targets (char/targets.yaml): measured from the committed figures; a miss
without a stated reason stops the datasheet; the measures move with the figures."""
import copy

import pytest

from ugdc import targets
from ugdc.char import figures as figs
from ugdc.errors import UgdcError


def test_every_target_cell_has_verdicts():
    fig = figs.load()
    for cell, conf in targets.table()["cells"].items():
        vs = targets.verdicts(cell, fig)
        assert [v.target for v in vs] == list(conf), cell
        assert all(v.met or v.note for v in vs), cell


def test_a_miss_without_a_reason_is_an_error():
    """ls_lh_1 meets its area target and states no reason; a kit cell a third the size
    makes it a miss, which must stop the datasheet."""
    fig = copy.deepcopy(figs.load())
    (v,) = [v for v in targets.verdicts("ls_lh_1", fig) if v.target == "area_vs_kit"]
    assert v.met
    fig["tt"]["kit"]["kit_lpflow_lsbuf_lh_isowell_4"]["area_um2"] /= 3
    with pytest.raises(UgdcError, match="ls_lh_1: target area_vs_kit missed"):
        targets.verdicts("ls_lh_1", fig)


def test_duty_follows_the_edges():
    """A fall 1 ns after the rise at one VDDL point is a 60 % duty at 10 ns; a point
    that did not switch is a 0 % duty, the worst error there is."""
    fig = copy.deepcopy(figs.load())
    cell = "lsclk_lh_2"
    (arc,) = fig["ss"]["cells"][cell]["vs_vddl"]["1.0"].values()
    arc["cell_fall"] = arc["cell_rise"] + 1.0
    assert targets.duty_points(cell, fig, 10)["ss"]["1.0"] == pytest.approx(60.0)
    arc["cell_fall"] = None
    assert targets.duty_points(cell, fig, 10)["ss"]["1.0"] == 0.0
    assert targets._measure("duty", None, cell, fig, 10) == 50.0
