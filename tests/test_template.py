"""The template table agrees with the kit, and every generated cell agrees with the table."""
import pytest

from ugdc import paths, template
from ugdc.cells import canvas, source
from ugdc.errors import UgdcError
from ugdc.template_check import disagreements
from ugdc.tech import layers

T = template.load()


def _boxes(cell, layer):
    ln, dt = layers()[layer]
    return [tuple(round(v, 3) for xy in p.bounding_box() for v in xy)
            for p in cell.get_polygons() if (p.layer, p.datatype) == (ln, dt)]


def test_table_agrees_with_kit():
    assert disagreements(T) == []


@pytest.mark.parametrize("old,new,what", [
    # each number one manufacturing grid step (0.005 um) off the kit's
    ("[3.085, 3.575]", "[3.09, 3.575]", "met1 VPWR rail"),
    ("[3.085, 3.575]", "[3.08, 3.575]", "met1 VPWR rail"),
    ("bottom: 1.66", "bottom: 1.665", "nwell rows"),
    ("pitch: 0.37", "pitch: 0.365", "met1 pitch"),
    ("nsdm: [-0.19, 1.655]", "nsdm: [-0.19, 1.66]", "fill nsdm"),
    ("boundary: [236, 0]", "boundary: [235, 4]", "boundary layer"),
    ("tap: [65, 44]", "tap: [65, 20]", "tap layer"),
    ("li1_vgnd: [-0.085, 0.085]", "li1_vgnd: [-0.085, 0.09]", "fill li1 rails"),
    ("li1_vpwr: [3.245, 3.415]", "li1_vpwr: [3.24, 3.415]", "fill li1 rails"),
])
def test_table_check_catches_a_wrong_value(tmp_path, old, new, what):
    text = paths.TEMPLATE.read_text()
    assert old in text
    bad = tmp_path / "t.yaml"
    bad.write_text(text.replace(old, new))
    assert any(d.startswith(what) or what in d for d in disagreements(template.load(bad)))


def _table(tmp_path, old, new):
    """A copy of the template table with one text edit."""
    text = paths.TEMPLATE.read_text()
    assert old in text, old
    p = tmp_path / "t.yaml"
    p.write_text(text.replace(old, new, 1))
    return p


@pytest.mark.parametrize("old, new, why", [
    ("\nmet1:", "\nmetal1:", "the template table has no entry 'met1'"),
    ("  tracks: 9", "  track: 9", "the template table has no entry 'tracks'"),
    ("\nsite:", "\nsite: [", "cannot read the template table"),
    ("tech_lef: ", "tech_lef: {garbled} #", "no SITE unit with its SIZE"),
    ("tech_lef: ", "tech_lef: {nothing} #", "kit file missing: "),
    ("tap_cell: ", "tap_cell: sky130_fd_sc_hs__no_such_tap #",
     "no MACRO sky130_fd_sc_hs__no_such_tap"),
    ("fill_cell: ", "fill_cell: sky130_fd_sc_hs__no_such_fill #",
     "the kit's GDS has no cell sky130_fd_sc_hs__no_such_fill")])
def test_a_garbled_kit_file_or_table_is_an_error(tmp_path, old, new, why):
    """The table with an entry missing or unreadable, pointing at a tech LEF without its
    SITE or at none, or naming a kit cell that is not there: an error naming it, never a
    number left unchecked."""
    tlef = paths.kit_file(T.source["tech_lef"]).read_text()
    garbled = tmp_path / "garbled.lef"
    garbled.write_text(tlef.replace(f"SITE {T.site_name}", "SITE other"))
    new = new.format(garbled=garbled, nothing=tmp_path / "none.lef")
    with pytest.raises(UgdcError, match=why) as e:
        disagreements(template.load(_table(tmp_path, old, new)))
    assert "\n" not in str(e.value)


def test_a_missing_floorplan_row_is_an_error(tmp_path):
    """A floorplan row the rules check reads, taken out of the table: an error naming
    the row."""
    from ugdc.template_check import floorplan_errors
    t = template.load(_table(tmp_path, "  gate_contacts: 1.535", "  gate_contact: 1.535"))
    with pytest.raises(UgdcError, match="no floorplan row 'gate_contacts'"):
        floorplan_errors(t)


def frame_errors(c, w) -> list:
    """Every way cell c's boundary, rails, wells and strap disagree with the table."""
    w = round(w, 3)
    bad = []
    if _boxes(c, "prBoundary") != [(0, 0, w, T.height)]:
        bad.append("boundary")
    for layer, rails in (("m1", (T.m1_vgnd, T.m1_vpwr)), ("li", (T.li_vgnd, T.li_vpwr))):
        for y0, y1 in rails:
            if (0, y0, w, y1) not in _boxes(c, layer):
                bad.append(f"{layer} rail {y0}..{y1}")
    for b in _boxes(c, "nwm"):   # the VPWR nwell, where the cell keeps it
        if b[3] == T.nwell_top and b[1] != T.nwell_bottom:
            bad.append(f"nwell bottom {b[1]}")
    for impl, (y0, y1) in (("nsdm", T.nsdm), ("psdm", T.psdm)):
        if any(b[1] < T.nsdm[0] or b[3] > T.psdm[1] for b in _boxes(c, impl)):
            bad.append(f"{impl} outside the row's implant bands")
    if (0, T.strap[0], w, T.strap[1]) not in _boxes(c, "m2"):
        bad.append("VDDL strap")
    return bad


def test_cell_frame_matches_table(cell):
    assert frame_errors(canvas(cell).gds, source(cell).SITES * T.site_w) == []


def test_frame_check_catches_a_wrong_width():
    c = canvas("tap_vddl").gds
    assert "boundary" in frame_errors(c, (source("tap_vddl").SITES + 1) * T.site_w)


def test_floorplan_rows_obey_the_rules():
    from ugdc.template_check import floorplan_errors
    assert floorplan_errors(T) == []


@pytest.mark.parametrize("old,new,what", [
    ("gate_contacts: 1.535", "gate_contacts: 1.60", "under the pfets"),
    ("pfet_bottom: 1.86", "pfet_bottom: 1.80", "inside the nwell"),
    ("low_contacts: 0.485", "low_contacts: 0.40", "VGND li rail"),
    ("top_contacts: 2.60", "top_contacts: 2.50", "over minimum pfets"),
])
def test_floorplan_check_catches_a_wrong_row(tmp_path, old, new, what):
    from ugdc.template_check import floorplan_errors
    text = paths.TEMPLATE.read_text()
    assert old in text
    bad = tmp_path / "t.yaml"
    bad.write_text(text.replace(old, new))
    assert any(what in d for d in floorplan_errors(template.load(bad))), \
        floorplan_errors(template.load(bad))


def test_met1_tracks_and_strap_on_the_pitch():
    # met1 track k sits at (k + 0.5) pitches; the VDDL strap is centred on track 4
    assert [T.m1_track(k) for k in (1, 2, 6, 7)] == [0.555, 0.925, 2.405, 2.775]
    assert T.m1_track(4) == T.strap_center


def test_boundary_and_taps_on_the_kit_layers(cell):
    """Every cell's boundary on the kit's boundary layer (nothing left on PDKMaster's
    235/4); taps on tap:drawing with no diffusion (65/20) under them."""
    c = canvas(cell).gds
    got = {(p.layer, p.datatype) for p in c.polygons}
    assert (235, 4) not in got and T.layers["boundary"] in got
    if cell == "tap_vddl":
        assert len(_boxes(c, "tap")) == 2 and _boxes(c, "difftap") == []
