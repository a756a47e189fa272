"""The specification's targets (char/targets.yaml): measured from the committed figures; a miss
without a stated reason stops the datasheet; the measures move with the figures."""
import copy
import re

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


# the controls of a target's limit (measured <= limit): ls_lh_1's reference scaled so that
# its measure is this fraction past or inside the limit
PAST, INSIDE = 1.01, 0.99


def _at(target, k):
    """ls_lh_1's figures with the reference of one target scaled to make its measure k x
    its limit."""
    fig = copy.deepcopy(figs.load())
    (v,) = [v for v in targets.verdicts("ls_lh_1", fig) if v.target == target]
    tt = fig["tt"]
    ref = tt["kit"][tt["cells"]["ls_lh_1"]["kit"]] if target == "area_vs_kit" else \
        tt["kit"][f"kit_hs_{targets.table()['cells']['ls_lh_1'][target][1]}"]
    key = "area_um2" if target == "area_vs_kit" else "leakage_nW"
    ref[key] *= v.measured / (k * v.limit)
    return fig


@pytest.mark.parametrize("target", ["area_vs_kit", "leakage_vs_hs"])
def test_a_measure_just_inside_its_limit_is_met(target):
    (v,) = [v for v in targets.verdicts("ls_lh_1", _at(target, INSIDE)) if v.target == target]
    assert v.met and v.measured == pytest.approx(INSIDE * v.limit)


@pytest.mark.parametrize("target", ["area_vs_kit", "leakage_vs_hs"])
def test_a_measure_just_past_its_limit_is_missed(target):
    """ls_lh_1 states no reason for either: a miss stops the datasheet."""
    with pytest.raises(UgdcError, match=f"ls_lh_1: target {target} missed"):
        targets.verdicts("ls_lh_1", _at(target, PAST))


# ---- a check that cannot run fails ------------------------------------------------------

@pytest.mark.parametrize("target, garble, word", [
    ("area_vs_kit", lambda f: f["tt"]["kit"].pop("kit_lpflow_lsbuf_lh_isowell_4"),
     "needs a kit cell"),
    ("area_vs_kit", lambda f: f["tt"]["kit"]["kit_lpflow_lsbuf_lh_isowell_4"].update(
        area_um2=None), "needs the kit cell's area_um2, figures.json holds None"),
    ("area_vs_kit", lambda f: f["tt"]["cells"]["ls_lh_1"].pop("area_um2"),
     "needs its area_um2, figures.json holds None"),
    ("leakage_vs_hs", lambda f: f["tt"]["cells"]["ls_lh_1"].update(leakage_nW="0.2x"),
     "needs its leakage_nW, figures.json holds '0.2x'"),
    ("leakage_vs_hs", lambda f: f["tt"]["kit"].pop("kit_hs_buf_1"), "is not simulated"),
    (None, lambda f: f["tt"]["cells"].pop("ls_lh_1"), "no figures")])
def test_a_figure_missing_or_unread_is_an_error(target, garble, word):
    """Each measure of ls_lh_1 from a garbled copy of the committed figures: a figure
    missing or that did not read, the kit cell or the hs cell missing, the cell missing:
    a one-line error naming what, never a verdict."""
    fig = copy.deepcopy(figs.load())
    assert targets.table()["cells"]["ls_lh_1"].get(target or "area_vs_kit")
    assert fig["tt"]["cells"]["ls_lh_1"]["kit"] == "kit_lpflow_lsbuf_lh_isowell_4"
    garble(fig)
    with pytest.raises(UgdcError, match=re.escape(word)) as e:
        targets.verdicts("ls_lh_1", fig)
    assert "\n" not in str(e.value)


def test_a_report_without_the_gap_is_an_error(tmp_path, monkeypatch):
    """min_vddl_gap comes from reports/minvddl.md: a cell's section without its worst gap
    is a one-line error."""
    from ugdc.char import vddlreport
    cell = next(c for c, t in targets.table()["cells"].items() if "min_vddl_gap" in t)
    text = vddlreport.REPORT.read_text()
    bad = tmp_path / "minvddl.md"
    bad.write_text(text.replace("worst gap to the larger of hs floor and device bound",
                                "worst gap"))
    monkeypatch.setattr(vddlreport, "REPORT", bad)
    with pytest.raises(UgdcError, match=f"section {cell} states no worst gap"):
        targets.verdicts(cell)
