"""LEF antenna data (ugdc.antenna): the method that writes our ANTENNAGATEAREA /
ANTENNADIFFAREA, run on kit cells' GDS, gives the hs LEF's numbers within its rounding
(each pin alone stated just past it is caught, every pin just inside passes; a damaged
kit cell is caught; a garbled LEF line or an unlabelled pin is an error, never an area of
0); every input of ours states a gate area, every output a diffusion area, each its
GDS's own; and OpenROAD check_antennas flags a long met3 net into every input of ours
and into hs buf_1/A (control), but neither a short net nor the same long net into our
LEFs with the antenna lines stripped (the state before antenna data); an OpenROAD run
that reports no counts is an error."""
import os
import re

import pytest

from ugdc import antenna, cell_name, lefread, paths, spec, tech, template
from ugdc.benches import kit_lib
from ugdc.cells import all_cells
from ugdc.errors import UgdcError

KIT_CELLS = ["sky130_fd_sc_hs__inv_1", "sky130_fd_sc_hs__buf_1", "sky130_fd_sc_hs__nand2_1",
             "sky130_fd_sc_hs__mux2_1", "sky130_fd_sc_hs__xor2_1", "sky130_fd_sc_hs__dfxtp_1"]
R = antenna.LEF_ROUND       # the hs LEF's rounding (buf_1 A: 0.208)


@pytest.fixture(scope="module")
def kit():
    lib = kit_lib()
    lef = paths.kit_file(template.load().source["cell_lef"]).read_text()
    return {c.name: c for c in lib.cells}, lef


def _macro(lef, macro):
    """MACRO macro of a LEF, alone (what the comparison reads of it)."""
    m = re.search(rf"^MACRO {macro}\n.*?^END {macro}\n", lef, re.S | re.M)
    return m.group(0)


@pytest.mark.parametrize("macro", KIT_CELLS)
def test_method_gives_the_hs_lef_values(kit, macro):
    cells, lef = kit
    stated = antenna.lef_antenna(lef, macro)
    assert any(v["gate"] > 0 for _, v in stated.values())    # something to compare
    assert any(v["diff"] > 0 for _, v in stated.values())
    assert antenna.mismatches(cells[macro], lef, macro) == []


def _restated(text, macro, values):
    """The MACRO text with each stated area set: values {(pin, kind): um^2}, kind
    'gate' or 'diff'."""
    for (pin, kind), v in values.items():
        m = re.search(rf"\n  PIN {pin}\n.*?ANTENNA{kind.upper()}AREA\s+([\d.]+) ;", text, re.S)
        text = text[:m.start(1)] + f"{v:.6f}" + text[m.end(1):]
    return text


def _ours(cells, lef, macro):
    """{(pin, kind): our method's value} of every area the MACRO states for a signal pin."""
    got = antenna.areas(cells[macro])
    out = {}
    for pin, p in lefread.pins(lef, macro).items():
        if p.direction in ("INPUT", "OUTPUT"):
            mine = antenna.as_lef(got[pin], p.direction)
            out.update({(pin, k): mine[k] for k in p.areas})
    return out


SIDES = [(1, "too_large"), (-1, "too_small")]


@pytest.mark.parametrize("side", [s for s, _ in SIDES], ids=[i for _, i in SIDES])
@pytest.mark.parametrize("macro", KIT_CELLS)
def test_a_value_just_inside_the_rounding_passes(kit, macro, side):
    """Every area the MACRO states set 0.9 roundings from our method's value, above or
    below: none is named."""
    cells, lef = kit
    ours = _ours(cells, lef, macro)
    inside = _restated(_macro(lef, macro), macro,
                       {pk: v + side * 0.9 * R for pk, v in ours.items()})
    assert antenna.mismatches(cells[macro], inside, macro) == []


@pytest.mark.parametrize("side", [s for s, _ in SIDES], ids=[i for _, i in SIDES])
@pytest.mark.parametrize("macro", KIT_CELLS)
def test_a_value_just_past_the_rounding_is_caught(kit, macro, side):
    """One case per signal pin: that pin's stated areas 1.1 roundings from our method's
    value, every other pin's 0.9 roundings, the same way (above, or below): exactly that
    pin's areas are named."""
    cells, lef = kit
    ours = _ours(cells, lef, macro)
    pins = sorted({pin for pin, _ in ours})
    assert pins
    for pin in pins:
        past = _restated(_macro(lef, macro), macro, {
            (p, k): v + side * (1.1 if p == pin else 0.9) * R for (p, k), v in ours.items()})
        got = antenna.mismatches(cells[macro], past, macro)
        assert sorted(g.split(":")[0] for g in got) == \
            sorted(f"{macro}/{p} {k}" for p, k in ours if p == pin), (pin, got)


def test_a_longer_gate_is_caught(kit):
    """Negative control: hs inv_1 with its poly widened over the diffusion (longer
    gates) no longer gives the LEF's gate area."""
    cells, lef = kit
    inv = cells["sky130_fd_sc_hs__inv_1"].copy("inv_1_long_gate", deep_copy=True)
    poly = [p for p in inv.polygons if (p.layer, p.datatype) == tech.layers()["poly"]]
    assert poly
    inv.add(*[p.copy().translate(0.05, 0) for p in poly])
    bad = antenna.mismatches(inv, lef, "sky130_fd_sc_hs__inv_1")
    assert any(b.startswith("sky130_fd_sc_hs__inv_1/A gate") for b in bad), bad


INV = "sky130_fd_sc_hs__inv_1"


@pytest.mark.parametrize("old, new, why", [
    ("ANTENNAGATEAREA  0.279000 ;", "ANTENNAGATEAREA  0.279O00 ;", "unparsed LEF line"),
    ("ANTENNAGATEAREA  0.279000 ;", "ANTENNAGATEAREA  0.279000 LAYER li1 ;",
     "unparsed LEF line"),
    ("    DIRECTION INPUT ;\n", "", "PIN A: no DIRECTION"),
    ("\n  END A\n", "\n", "PIN A has no END A"),
    (f"\nEND {INV}\n", "\n", f"no MACRO {INV} with its END")])
def test_a_garbled_kit_lef_or_gds_is_an_error(kit, old, new, why):
    """hs inv_1's LEF with a line garbled or cut is an error naming it, never an area of
    0; and inv_1's GDS without its labels names each pin, never compares it as 0."""
    cells, lef = kit
    text = _macro(lef, INV)
    assert text.count(old) == 1, old
    with pytest.raises(UgdcError, match=why) as e:
        antenna.mismatches(cells[INV], text.replace(old, new), INV)
    assert "\n" not in str(e.value)
    bare = cells[INV].copy("inv_1_unlabelled", deep_copy=True)
    bare.remove(*bare.labels)
    assert antenna.mismatches(bare, text, INV) == [
        f"{INV}/A: no labelled net in the GDS", f"{INV}/Y: no labelled net in the GDS"]


def test_every_pin_has_its_antenna_area(cell):
    assert antenna.stated_problems(cell) == []


def test_a_lef_pin_without_its_antenna_area_is_named(tmp_path):
    """ls_lh_1's LEF with its input's gate area, or its output's diffusion area, or its
    output pin taken out: each is named; no LEF is an error."""
    name = cell_name("ls_lh_1")
    text = (paths.CELLS / "ls_lh_1" / f"{name}.lef").read_text()
    p = tmp_path / f"{name}.lef"
    for old, want in [
            (re.search(r"\n    ANTENNAGATEAREA [\d.]+ ;", text).group(0),
             [f"{name}/A: input without an ANTENNAGATEAREA", f"{name}/A gate: LEF 0.000000"]),
            (re.search(r"PIN X\n    ANTENNADIFFAREA [\d.]+ ;\n", text).group(0),
             [f"{name}/X: output without an ANTENNADIFFAREA", f"{name}/X diff: LEF 0.000000"]),
            (re.search(r"\n  PIN X\n.*?\n  END X", text, re.S).group(0),
             [f"{name}: signal pin X is not in the LEF"])]:
        p.write_text(text.replace(old, "PIN X\n" if old.startswith("PIN X") else ""))
        got = antenna.stated_problems("ls_lh_1", p)
        assert [g[:len(w)] for g, w in zip(got, want)] == want and len(got) == len(want), got
    with pytest.raises(UgdcError, match="no LEF at"):
        antenna.stated_problems("ls_lh_1", tmp_path / "none.lef")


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


def test_an_openroad_run_without_its_counts_is_an_error(tmp_path, monkeypatch):
    """An openroad on PATH that runs and reports nothing: the check fails naming
    check_antennas, never counts zero violations."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "openroad"
    fake.write_text("#!/bin/sh\necho OpenROAD\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(UgdcError, match="openroad check_antennas failed: OpenROAD$"):
        antenna.check_long_nets([HS_BUF], _our_lefs(), tmp_path / "run")


def test_a_pin_without_a_rect_is_an_error(tmp_path):
    """The long net starts at the pin's first RECT: a LEF pin with none is an error."""
    name = cell_name("ls_lh_1")
    text = (paths.CELLS / "ls_lh_1" / f"{name}.lef").read_text()
    block = re.search(r"\n  PIN A\n.*?\n  END A", text, re.S).group(0)
    bare = text.replace(block, re.sub(r"\n *(LAYER|RECT) [^;]*;", "", block))
    with pytest.raises(UgdcError, match=f"no pin A of {name} with a RECT in the LEF"):
        antenna.long_net_def([(name, "A")], [bare])
