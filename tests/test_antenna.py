"""LEF antenna data (ugdc.antenna): the method that writes our ANTENNAGATEAREA /
ANTENNADIFFAREA, run on kit cells' GDS, gives the hs LEF's numbers within its rounding
(a damaged kit cell is caught); every input of ours states a gate area, every output a
diffusion area; and OpenROAD check_antennas flags a long met3 net into every input of
ours and into hs buf_1/A (control), but neither a short net nor the same long net into
our LEFs with the antenna lines stripped (the state before antenna data)."""
import re

import gdstk
import pytest

from ugdc import antenna, cell_name, paths, spec, tech, template
from ugdc.benches import kit_lib
from ugdc.cells import all_cells, build_gds

KIT_CELLS = ["sky130_fd_sc_hs__inv_1", "sky130_fd_sc_hs__buf_1", "sky130_fd_sc_hs__nand2_1",
             "sky130_fd_sc_hs__mux2_1", "sky130_fd_sc_hs__xor2_1", "sky130_fd_sc_hs__dfxtp_1"]
ROUND = antenna.LEF_ROUND + 1e-9     # the hs LEF's rounding (buf_1 A: 0.208)


@pytest.fixture(scope="module")
def kit():
    lib = kit_lib()
    lef = paths.kit_file("platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef").read_text()
    return {c.name: c for c in lib.cells}, lef


def _mismatch(gds_cell, lef_text, macro):
    got = antenna.areas(gds_cell)
    bad = []
    for pin, (direction, want) in antenna.lef_antenna(lef_text, macro).items():
        if direction not in ("INPUT", "OUTPUT"):
            continue
        mine = antenna.as_lef(got.get(pin, {"gate": 0.0, "diff": 0.0}), direction)
        for k in ("gate", "diff"):
            if abs(mine[k] - want[k]) > ROUND:
                bad.append(f"{macro}/{pin} {k}: ours {mine[k]:.4f} LEF {want[k]:.4f}")
    return bad


@pytest.mark.parametrize("macro", KIT_CELLS)
def test_method_gives_the_hs_lef_values(kit, macro):
    cells, lef = kit
    stated = antenna.lef_antenna(lef, macro)
    assert any(v["gate"] > 0 for _, v in stated.values())    # something to compare
    assert any(v["diff"] > 0 for _, v in stated.values())
    assert _mismatch(cells[macro], lef, macro) == []


def _stated_off(lef, macro, pin, kind, by):
    """The LEF text with one pin's ANTENNAGATEAREA or ANTENNADIFFAREA moved by `by`."""
    m = re.search(rf"\nMACRO {macro}\n.*?\n  PIN {pin}\n.*?ANTENNA{kind}AREA\s+([\d.]+) ;", lef,
                  re.S)
    return lef[:m.start(1)] + f"{float(m.group(1)) + by:.6f}" + lef[m.end(1):]


@pytest.mark.parametrize("factor", [1.1, -1.1])
def test_a_value_just_past_the_rounding_is_caught(kit, factor):
    """inv_1's stated A gate area and Y diffusion area moved 1.1 roundings up or down:
    each is named."""
    cells, lef = kit
    inv = "sky130_fd_sc_hs__inv_1"
    bad = _stated_off(_stated_off(lef, inv, "A", "GATE", factor * antenna.LEF_ROUND),
                      inv, "Y", "DIFF", factor * antenna.LEF_ROUND)
    got = _mismatch(cells[inv], bad, inv)
    assert [b.split(":")[0] for b in got] == [f"{inv}/A gate", f"{inv}/Y diff"], got


def test_a_value_just_inside_the_rounding_passes(kit):
    """The same values moved by as much as our method's distance from them plus 0.9
    roundings, away from our value: still within the rounding."""
    cells, lef = kit
    inv = "sky130_fd_sc_hs__inv_1"
    ours = antenna.areas(cells[inv])
    stated = antenna.lef_antenna(lef, inv)
    for pin, kind, k in (("A", "GATE", "gate"), ("Y", "DIFF", "diff")):
        have, want = stated[pin][1][k], ours[pin][k]
        step = 0.9 * antenna.LEF_ROUND - abs(have - want)
        assert step > 0, (pin, have, want)
        lef = _stated_off(lef, inv, pin, kind, step if have >= want else -step)
    assert _mismatch(cells[inv], lef, inv) == []


def test_a_longer_gate_is_caught(kit):
    """Negative control: hs inv_1 with its poly widened over the diffusion (longer
    gates) no longer gives the LEF's gate area."""
    cells, lef = kit
    inv = cells["sky130_fd_sc_hs__inv_1"].copy("inv_1_long_gate", deep_copy=True)
    poly = [p for p in inv.polygons if (p.layer, p.datatype) == tech.layers()["poly"]]
    assert poly
    inv.add(*[p.copy().translate(0.05, 0) for p in poly])
    bad = _mismatch(inv, lef, "sky130_fd_sc_hs__inv_1")
    assert any(b.startswith("sky130_fd_sc_hs__inv_1/A gate") for b in bad), bad


def test_every_pin_has_its_antenna_area(cell):
    s = spec.spec(cell)
    lef = (paths.CELLS / cell / f"{cell_name(cell)}.lef").read_text()
    stated = antenna.lef_antenna(lef, cell_name(cell))
    for p in s.inputs:
        assert stated[p][1]["gate"] > 0, f"{p}: no ANTENNAGATEAREA"
    for p in s.outputs:
        assert stated[p][1]["diff"] > 0, f"{p}: no ANTENNADIFFAREA"
        assert stated[p][1]["gate"] == 0
    # and they are the GDS's own areas (the LEF writer's input, recomputed here)
    top = gdstk.read_gds(str(build_gds(cell))).top_level()[0]
    got = antenna.areas(top)
    for p, d in s.pins.items():
        want = antenna.as_lef(got[p], d)
        assert stated[p][1] == pytest.approx(want, abs=1e-6)


def _inputs():
    return [(cell_name(c), p) for c in all_cells() for p in spec.spec(c).inputs]


def _our_lefs():
    return [paths.CELLS / c / f"{cell_name(c)}.lef" for c in all_cells()]


HS_BUF = ("sky130_fd_sc_hs__buf_1", "A")
LONG = 3000.0       # um of met3: long enough for the largest input gate (ls_lh_8's A)


def test_long_net_into_every_input_is_flagged(tmp_path):
    """LONG um: every input of ours is flagged (the inputs wired to a source diffusion,
    as ls_lh's A, are allowed a higher ratio by the tech LEF's PWL and need the longer
    net); and the issue's case at NET_LENGTH: ls_lh_1/A and hs buf_1/A."""
    targets = _inputs() + [HS_BUF]
    assert len(targets) > 10
    got = antenna.check_long_nets(targets, _our_lefs(), tmp_path, length=LONG)
    assert [t for t, n in got.items() if n == 0] == []
    issue = [("ugdc__ls_lh_1", "A"), HS_BUF]
    got = antenna.check_long_nets(issue, _our_lefs(), tmp_path / "issue")
    assert [t for t, n in got.items() if n == 0] == []


def test_short_net_is_not_flagged(tmp_path):
    targets = _inputs() + [HS_BUF]
    got = antenna.check_long_nets(targets, _our_lefs(), tmp_path, length=20.0)
    assert [t for t, n in got.items() if n > 0] == []


def test_without_antenna_data_nothing_is_flagged(tmp_path):
    """The state the issue measured: LEFs with no antenna lines hide the long net."""
    lefs = []
    for lef in _our_lefs():
        dest = tmp_path / lef.name
        dest.write_text(re.sub(r"\n    ANTENNA\w+ [\d.]+ ;", "", lef.read_text()))
        assert "ANTENNA" not in dest.read_text()
        lefs.append(dest)
    got = antenna.check_long_nets(_inputs(), lefs, tmp_path / "run", length=LONG)
    assert [t for t, n in got.items() if n > 0] == []


# ---- the long net's limit: the tech LEF's met3 side-area ratio --------------------------

MARGIN = 0.01       # the controls: 1 % shorter and 1 % longer than the critical length


def _met3():
    """(thickness, width, side-area ratio allowed with no diffusion) of met3, from the
    platform's tech LEF."""
    tlef = paths.kit_file(template.load().source["tech_lef"]).read_text()
    block = re.search(r"^LAYER met3\n(.*?)^END met3", tlef, re.S | re.M).group(1)
    thick = float(re.search(r"THICKNESS ([\d.]+)", block).group(1))
    width = float(re.search(r"^\s*WIDTH ([\d.]+) ;", block, re.M).group(1))
    pwl = re.search(r"ANTENNADIFFSIDEAREARATIO PWL \((.*?)\) ;", block).group(1)
    ratio = dict((float(a), float(b)) for a, b in re.findall(r"\( ([\d.]+) ([\d.]+) \)", pwl))
    return thick, width, ratio[0.0]


def critical_length(gate_area, pin_layer):
    """The length from the pin at which the met3 of antenna.long_net_def() reaches the
    allowed side-area ratio on a gate-only pin: met3 (w wide, ends extended w/2) of
    side area thickness x perimeter, starting after the met1/met2 stubs."""
    thick, w, ratio = _met3()
    stubs = sum(1 for lo in antenna.ROUTE_UP[antenna.ROUTE_UP.index(pin_layer):-1]
                if lo != "li1")
    met3 = (ratio * gate_area / thick - 4 * w) / 2
    return met3 + stubs * antenna.STUB


def _gate_only_targets():
    """hs buf_1/A and the first input of ours with a gate area and no diffusion area,
    with (gate area, pin layer) as their LEF states them."""
    hs = paths.kit_file(template.load().source["cell_lef"]).read_text()
    out = []
    for text, macros in [(hs, [HS_BUF[0]])] + [(p.read_text(), [p.stem]) for p in _our_lefs()]:
        for macro in macros:
            for pin, (d, a) in antenna.lef_antenna(text, macro).items():
                if macro == HS_BUF[0] and pin != HS_BUF[1]:
                    continue
                if d == "INPUT" and a["gate"] > 0 and a["diff"] == 0:
                    layer = antenna._pin_point(text, macro, pin)[0]
                    out.append(((macro, pin), critical_length(a["gate"], layer)))
                    break
            if len(out) == 2:
                return out
    raise AssertionError(f"no gate-only input among ours: {out}")


@pytest.mark.parametrize("factor, flagged", [(1 - MARGIN, False), (1 + MARGIN, True)])
def test_long_net_flagged_just_past_the_ratio_only(tmp_path, factor, flagged):
    """One OpenROAD run: a net 1 % shorter than the critical length (from the tech LEF's
    ratio and the pin's stated gate area) into hs buf_1/A and into a gate-only input of
    ours is not flagged; 1 % longer, it is."""
    targets = _gate_only_targets()
    got = antenna.check_long_nets([t for t, _ in targets], _our_lefs(), tmp_path,
                                  length=[crit * factor for _, crit in targets])
    assert {t: n > 0 for t, n in got.items()} == {t: flagged for t, _ in targets}, \
        (got, targets)
