"""No cell of ours equals, contains or lies inside a kit cell (ugdc.xor: KLayout XOR of
diff, poly, li1, met1 against every hs and hd cell whatever the widths, the kit cell in
four orientations). Controls, in one run: a copied hs inv_1 (equal size); an hd inv_1
inside a wider, taller frame (kit in ours, hd width 1.38 um is on no 0.48 um grid); an hs
inv_1 mirrored and abutted to ls_lh_1 (kit in ours, MY); the left 1.92 um of hs dfxtp_1
(ours in kit). And the other side of the limit, in the same run: hs inv_1 with one li1
shape moved one manufacturing grid step is no match. A report cut short or garbled is an
error (ugdc.xor.read_report). About 20 s."""
import gdstk
import pytest

from ugdc import paths, tech, xor
from ugdc.benches import kit_lib
from ugdc.cells import all_cells, build_gds
from ugdc.errors import UgdcError


def test_no_cell_equals_a_kit_cell():
    matches, stats = xor.run_full([build_gds(c) for c in all_cells()])
    assert matches == []
    n_kit = stats["pairs"] // len(all_cells())
    assert n_kit > 800                                  # every hs and hd cell
    assert stats["kit_in_ours"] > 0 and stats["ours_in_kit"] > 0 and stats["placements"] > 0
    decided = (stats["equal_size"] + stats["kit_in_ours"] + stats["ours_in_kit"]
               + stats["neither_fits"])
    assert decided == stats["pairs"]


def _kit(lib, name):
    return next(c for c in lib.cells if c.name == name)


def _flat(cell, name):
    """A flat copy, paths as polygons, without its box (areaid) shape."""
    c = gdstk.Cell(name)
    box = tech.layers()["areaid_sc"]
    c.add(*[p for p in cell.get_polygons() if (p.layer, p.datatype) != box])
    return c


def _box(cell, x0, y0, x1, y1):
    ln, dt = tech.layers()["areaid_sc"]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ln, datatype=dt))


@pytest.fixture(scope="module")
def controls(tmp_path_factory):
    d = tmp_path_factory.mktemp("xor")
    hs = kit_lib()
    hd = gdstk.read_gds(str(paths.kit_file(xor.HD_GDS, "pdk")))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    # 1. a copy
    lib.add(_kit(hs, "sky130_fd_sc_hs__inv_1").copy("copied_inv_1"))
    # 2. hd inv_1 (1.38 x 2.72) at (0.96, 0.30) in a 2.88 x 3.33 frame
    c = gdstk.Cell("hd_inv_in_frame")
    c.add(*[p.translate(0.96, 0.30) for p in _flat(_kit(hd, "sky130_fd_sc_hd__inv_1"),
                                                    "x").polygons])
    _box(c, 0, 0, 2.88, 3.33)
    lib.add(c)
    # 3. ls_lh_1, then hs inv_1 mirrored left-right, abutted
    ours = gdstk.read_gds(str(build_gds("ls_lh_1"))).top_level()[0]
    box = tech.layers()["areaid_sc"]
    (ox0, oy0), (ox1, oy1) = next(p for p in ours.polygons
                                  if (p.layer, p.datatype) == box).bounding_box()
    c = gdstk.Cell("ls_lh_1_and_inv_1")
    c.add(*[p.copy() for p in _flat(ours, "y").polygons])
    inv = _flat(_kit(hs, "sky130_fd_sc_hs__inv_1"), "z")
    c.add(*[p.mirror((0.72, 0), (0.72, 1)).translate(ox1, 0) for p in inv.polygons])
    _box(c, ox0, oy0, ox1 + 1.44, oy1)
    lib.add(c)
    # 5. hs inv_1 with its first li1 shape moved one grid step right: equal no longer
    c = _kit(hs, "sky130_fd_sc_hs__inv_1").copy("inv_1_li_moved", deep_copy=True)
    li = next(p for p in c.polygons if (p.layer, p.datatype) == tech.layers()["li"])
    li.translate(tech.rules().grid, 0)
    lib.add(c)
    # 4. the left 1.92 um of hs dfxtp_1
    dff = _flat(_kit(hs, "sky130_fd_sc_hs__dfxtp_1"), "w")
    c = gdstk.Cell("dfxtp_1_left")
    win = gdstk.rectangle((0, -1), (1.92, 5))
    for p in dff.polygons:
        c.add(*gdstk.boolean([p], [win], "and", layer=p.layer, datatype=p.datatype))
    _box(c, 0, 0, 1.92, 3.33)
    lib.add(c)
    g = d / "controls.gds"
    lib.write_gds(str(g))
    return xor.run_full([g])


def test_a_copied_kit_cell_is_found(controls):
    matches, _ = controls
    assert ("copied_inv_1", "sky130_fd_sc_hs__inv_1", "R0", "equal_size", 0, 0) in matches


def test_an_hd_cell_inside_is_found(controls):
    matches, _ = controls
    assert ("hd_inv_in_frame", "sky130_fd_sc_hd__inv_1", "R0", "kit_in_ours", 960, 300) \
        in matches


def test_a_mirrored_abutted_kit_cell_is_found(controls):
    matches, _ = controls
    hit = [m for m in matches if m[:2] == ("ls_lh_1_and_inv_1", "sky130_fd_sc_hs__inv_1")]
    assert hit and all(m[2] == "MY" and m[3] == "kit_in_ours" for m in hit), hit


def test_part_of_a_kit_cell_is_found(controls):
    matches, _ = controls
    assert ("dfxtp_1_left", "sky130_fd_sc_hs__dfxtp_1", "R0", "ours_in_kit", 0, 0) in matches


def test_a_kit_cell_one_grid_step_off_is_no_match(controls):
    matches, _ = controls
    assert not [m for m in matches if m[0] == "inv_1_li_moved"], matches


REPORT = ["EQUAL copied_inv_1 sky130_fd_sc_hs__inv_1 R0 equal_size 0 0",
          "NOINTERIOR sky130_fd_sc_hd__fill_1",
          "STATS pairs=2 equal_size=1 kit_in_ours=0 ours_in_kit=0 neither_fits=1 "
          "no_interior=0 placements=1", "COMPARED 2"]


@pytest.mark.parametrize("lines, why", [
    (REPORT, None),                                                 # control: read
    (REPORT[:-1], "no STATS line with its COMPARED count"),
    (REPORT[:-2], "no STATS line with its COMPARED count"),
    (REPORT[:2] + ["STATS pairs=0", "COMPARED 0"], "no pair of cells compared"),
    (REPORT[:-1] + ["COMPARED 3"], "no STATS line with its COMPARED count"),
    (["EQUAL copied_inv_1 sky130_fd_sc_hs__inv_1 R0"] + REPORT[1:], "unparsed xor report line"),
    (["NOMATCH copied_inv_1"] + REPORT[1:], "unparsed xor report line"),
    (["ERROR copied_inv_1: no cell box"] + REPORT[1:], "klayout xor: ERROR"),
    ([], "no STATS line"),
    (None, "wrote no report")])
def test_a_cut_short_or_garbled_report_is_an_error(tmp_path, lines, why):
    """KLayout's report cut short, with a line of no known kind, an ERROR, no pair
    compared, or not written: an error naming it, never read as no match."""
    out = tmp_path / "xor_kit.txt"
    if lines is not None:
        out.write_text("".join(line + "\n" for line in lines))
    if why is None:
        matches, stats = xor.read_report(out)
        assert matches == [("copied_inv_1", "sky130_fd_sc_hs__inv_1", "R0", "equal_size", 0, 0)]
        assert stats["pairs"] == 2
        return
    with pytest.raises(UgdcError, match=why) as e:
        xor.read_report(out)
    assert "\n" not in str(e.value)
