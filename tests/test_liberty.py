"""Liberty from characterization results: every multi-rail attribute, the tap, compare()
catching planted differences, and bad results as one-line errors."""
import copy
import dataclasses
import json
import re
from pathlib import Path

import pytest

from ugdc import liberty, libread, paths, spec
from ugdc.cells import all_cells
from ugdc.char import conditions, points
from ugdc.errors import UgdcError

from sample import (SAMPLE, SAMPLE_CELLS, SAMPLE_ENABLED, enabled_specs,  # noqa: E402
                    sample_specs)


@pytest.fixture(scope="module")
def results():
    return json.loads(SAMPLE.read_text())


@pytest.fixture(scope="module")
def text(results):
    return liberty.render(results, sample_specs())


@pytest.fixture(scope="module")
def lib(text):
    return libread.parse(text)


def cell(lib, name):
    (c,) = [g for g in lib.groups("cell") if g.args == [f"ugdc__{name}"]]
    return c


def group(node, name, arg):
    (g,) = [g for g in node.groups(name) if g.args == [arg]]
    return g


def complex_attr(node, name):
    (c,) = [c for c in node.children if c.kind == "complex" and c.name == name]
    return c.args


def test_header(lib):
    assert lib.args == ["ugdc__tt_025C_1v80_lv1v20"]
    for k, v in (("time_unit", "1ns"), ("voltage_unit", "1V"), ("leakage_power_unit", "1nW"),
                 ("current_unit", "1mA"), ("nom_voltage", "1.8"), ("nom_temperature", "25"),
                 ("input_threshold_pct_rise", "50"), ("output_threshold_pct_fall", "50"),
                 ("slew_lower_threshold_pct_rise", "20"), ("slew_upper_threshold_pct_fall", "80"),
                 ("default_operating_conditions", "tt_025C_1v80_lv1v20")):
        assert lib.attr(k) == v, k
    assert complex_attr(lib, "capacitive_load_unit") == ["1", "pf"]
    vmap = {c.args[0]: c.args[1] for c in lib.children if c.name == "voltage_map"}
    assert vmap == {"VPWR": "1.8", "VGND": "0", "VDDL": "1.2", "VPB": "1.8", "VNB": "0"}
    oc = group(lib, "operating_conditions", "tt_025C_1v80_lv1v20")
    assert (oc.attr("voltage"), oc.attr("temperature")) == ("1.8", "25")
    t = group(lib, "lu_table_template", liberty.DELAY_T)
    assert complex_attr(t, "index_1") == ["0.01, 0.04, 0.15, 0.5, 1.5"]
    assert complex_attr(t, "index_2") == ["0.0005, 0.002, 0.008, 0.03, 0.1"]
    assert group(lib, "power_lut_template", liberty.POWER_T)


def test_every_sample_cell_is_rendered(lib):
    assert sorted(g.args[0] for g in lib.groups("cell")) == [f"ugdc__{c}" for c in SAMPLE_CELLS]


def check_pg_pins(c, want):
    got = {g.args[0]: (g.attr("pg_type"), g.attr("voltage_name"), g.attr("related_bias_pin"),
                       g.attr("physical_connection")) for g in c.groups("pg_pin")}
    assert got == want


def test_level_shifter_attributes(lib):
    c = cell(lib, "ls_lh_1")
    s = spec.spec("ls_lh_1")
    assert float(c.attr("area")) == pytest.approx(s.sites * 0.48 * 3.33)
    assert c.attr("is_level_shifter") == "true" and c.attr("level_shifter_type") == "LH"
    low = points.cell_min("ls_lh_1", conditions.corner("tt").pvt)
    assert complex_attr(c, "input_voltage_range") == [libread.fmt(low), "1.8"]
    assert complex_attr(c, "output_voltage_range") == ["1.8", "1.8"]
    # mean over the two states of the rails' sum
    assert float(c.attr("cell_leakage_power")) == pytest.approx(
        (0.01873 + 0.00412 + 0.00946 + 0.00188) / 2)
    leak = {(g.attr("when"), g.attr("related_pg_pin")): g.attr("value")
            for g in c.groups("leakage_power")}
    assert leak == {("A", None): "0.02285", ("!A", None): "0.01134"}   # totals per state
    check_pg_pins(c, {
        "VPWR": ("primary_power", "VPWR", "VPB", None),
        "VGND": ("primary_ground", "VGND", "VNB", None),
        "VDDL": ("primary_power", "VDDL", None, None),
        "VPB": ("nwell", "VPB", None, "device_layer"),
        "VNB": ("pwell", "VNB", None, "device_layer")})
    a = group(c, "pin", "A")
    for k, v in (("direction", "input"), ("related_power_pin", "VDDL"),
                 ("related_ground_pin", "VGND"), ("input_signal_level", "VDDL"),
                 ("level_shifter_data_pin", "true"), ("clock", "false"),
                 ("rise_capacitance", "0.00214"), ("fall_capacitance", "0.00197"),
                 ("capacitance", "0.002055"), ("max_transition", "1.5")):
        assert a.attr(k) == v, k
    x = group(c, "pin", "X")
    for k, v in (("direction", "output"), ("function", "A"), ("related_power_pin", "VPWR"),
                 ("related_ground_pin", "VGND"), ("max_capacitance", "0.15"), ("max_transition", "1.5"),
                 ("power_down_function", "!VDDL + !VPWR + VGND")):
        assert x.attr(k) == v, k
    (t,) = x.groups("timing")
    assert (t.attr("related_pin"), t.attr("timing_sense"), t.attr("timing_type")) == \
        ("A", "positive_unate", "combinational")
    for name in libread.TABLES:
        (tab,) = t.groups(name)
        assert tab.args == [liberty.DELAY_T]
        assert len(complex_attr(tab, "values")) == 5
    assert group(t, "cell_rise", liberty.DELAY_T).children[0].args[0].startswith("0.23541, ")
    ip = {g.attr("related_pg_pin"): g for g in x.groups("internal_power")}
    assert sorted(ip) == ["VDDL", "VPWR"]
    for g in ip.values():
        assert g.attr("related_pin") == "A"
        assert g.groups("rise_power") and g.groups("fall_power")


def test_tap_is_physical_only(lib):
    c = cell(lib, "tap_vddl")
    assert float(c.attr("area")) == pytest.approx(spec.spec("tap_vddl").sites * 0.48 * 3.33)
    # its CDL has VDDL VGND VPWR only: the wells are tied in-cell, so no bias pins
    check_pg_pins(c, {"VPWR": ("primary_power", "VPWR", None, None),
                      "VGND": ("primary_ground", "VGND", None, None),
                      "VDDL": ("primary_power", "VDDL", None, None)})
    assert not c.groups("pin") and not c.groups("leakage_power")
    assert all(c.attr(k) is None for k in ("dont_touch", "dont_use", "is_level_shifter"))


def test_render_is_deterministic_and_lint_clean(results, text):
    assert liberty.render(copy.deepcopy(results), sample_specs()) == text
    assert libread.lint(text) == []
    # a text rendered from results read back from their JSON file (as liberty.write
    # reads them) is the same text, statement for statement, with no tolerance
    again = liberty.render(json.loads(json.dumps(results)), sample_specs())
    assert libread.compare(text, again, 0.0) == []


# ---- compare() ------------------------------------------------------------------------

def test_compare_catches_a_halved_delay(text):
    bad = text.replace('"0.23541, 0.24236,', '"0.23541, 0.12118,', 1)
    assert bad != text
    (d,) = libread.compare(text, bad, 0.02)
    assert "cell_rise" in d and "values[0][1]" in d and "0.24236 vs 0.12118" in d


def test_compare_takes_a_difference_within_tolerance(text):
    near = text.replace('"0.23541, 0.24236,', '"0.23541, 0.24478,', 1)   # +1 %
    assert libread.compare(text, near, 0.02) == []
    assert len(libread.compare(text, near, 0.005)) == 1


def test_compare_absolute_floor_near_zero(text):
    zero = text.replace("value : 0.02285;", "value : 0;", 1)
    tiny = text.replace("value : 0.02285;", "value : 5e-07;", 1)
    small = text.replace("value : 0.02285;", "value : 5e-06;", 1)
    assert libread.compare(zero, tiny, 0.01) == []           # within ABS_FLOOR
    assert len(libread.compare(zero, small, 0.01)) == 1


def _near_zero(k):
    """The sample text with one leakage at 0, and a copy with it k x ABS_FLOOR."""
    zero = "value : 0.02285;", "value : 0;"
    return zero, ("value : 0.02285;", f"value : {libread.fmt(k * libread.ABS_FLOOR)};")


def test_compare_just_inside_the_absolute_floor_passes(text):
    (a, b), (c, d) = _near_zero(0.9)
    assert libread.compare(text.replace(a, b, 1), text.replace(c, d, 1), 0.01) == []


def test_compare_just_past_the_absolute_floor_fails(text):
    (a, b), (c, d) = _near_zero(1.1)
    assert len(libread.compare(text.replace(a, b, 1), text.replace(c, d, 1), 0.01)) == 1


def test_compare_catches_a_missing_attribute(text):
    bad = text.replace('      input_signal_level : "VDDL";\n', "", 1)
    (d,) = libread.compare(text, bad, 0.02)
    assert "pin(A)/input_signal_level: only in the first" in d


def test_compare_is_exact_outside_measured_numbers(text):
    area = libread.parse(text).groups("cell")[0].attr("area")
    assert libread.compare(text, text.replace(f"area : {area};", f"area : {area}1;"), 0.5)
    assert libread.compare(text, text.replace('"0.01, 0.04,', '"0.01, 0.041,', 1), 0.5)
    assert libread.compare(text, text.replace('timing_sense : "positive_unate"',
                                              'timing_sense : "negative_unate"'), 0.5)


@pytest.mark.parametrize("garbled, word", [
    ("", "no value for 'value'"), ("0.02285x", "holds '0.02285x', not a number"),
    ("nan-ish", "holds 'nan-ish', not a number"), ('"0.02285"x', "after 'x'")])
def test_compare_rejects_a_measured_value_that_is_no_number(text, garbled, word):
    """A measured number that does not read (near zero too: a leakage value), in either
    text, is a one-line error naming its line, never compared as text; a value cut off
    or run into the next word is a syntax error."""
    bad = text.replace("value : 0.02285;", f"value : {garbled};", 1)
    assert bad != text
    for a, b in ((text, bad), (bad, text), (bad, bad)):
        with pytest.raises(UgdcError, match=r"line \d+.*" + re.escape(word)) as e:
            libread.compare(a, b, 0.01)
        assert "\n" not in str(e.value)


def test_compare_rejects_a_broken_file(text):
    with pytest.raises(UgdcError, match="not closed"):
        libread.compare(text, text.rstrip().rstrip("}"), 0.01)


# ---- functions, arcs, kinds -------------------------------------------------------------

def test_function_precedence_and_senses():
    f = spec.parse_function("A+B C^D'", ["A", "B", "C", "D"])
    assert f == ("or", ("var", "A"), ("and", ("var", "B"),
                                       ("xor", ("var", "C"), ("not", ("var", "D")))))
    s = dataclasses.replace(spec.spec("ls_lh_1"), cell="t", pins={
        "A": "INPUT", "B": "INPUT", "S": "INPUT", "X": "OUTPUT"},
        function={"X": "(A ^ B) & !S"}, domain={"A": "VDDL", "B": "VDDL", "S": "VDDL",
                                                "X": "VDDL"})
    assert spec.spec_arcs(s) == [("A", "X", "non_unate"), ("B", "X", "non_unate"),
                                    ("S", "X", "negative_unate")]
    with pytest.raises(UgdcError, match="'Q' is not an input pin"):
        spec.parse_function("A & Q", ["A"])
    with pytest.raises(UgdcError, match="missing"):
        spec.parse_function("(A", ["A"])


def iso_spec(clamp):
    return dataclasses.replace(
        spec.spec("ls_lh_1"), cell="iso_t", kind="isolation",
        pins={"A": "INPUT", "SLEEP": "INPUT", "X": "OUTPUT"}, function={"X": "!SLEEP&A"},
        domain={"A": "VDDL", "SLEEP": "VPWR", "X": "VPWR"}, enable_pin="SLEEP", clamp=clamp)


def test_isolation_cell(results):
    s = iso_spec(0)
    arc = results["cells"]["ls_lh_1"]["arcs"][0]
    r = copy.deepcopy(results)
    r["cells"] = {"iso_t": {
        "pins": {p: {"rise_capacitance": 0.002, "fall_capacitance": 0.002} for p in ("A", "SLEEP")},
        "arcs": [arc, {**arc, "related_pin": "SLEEP", "timing_sense": "negative_unate"}],
        "leakage": [{"when": "SLEEP", "VPWR": 0.01}], "max_capacitance": 0.2}}
    c = libread.parse(liberty.render(r, specs=[s])).groups("cell")[0]
    assert c.attr("is_isolation_cell") == "true" and c.attr("is_level_shifter") is None
    assert group(c, "pin", "A").attr("isolation_cell_data_pin") == "true"
    assert group(c, "pin", "SLEEP").attr("isolation_cell_enable_pin") == "true"
    assert group(c, "pin", "SLEEP").attr("input_signal_level") == "VPWR"
    # it holds X while A's domain (VDDL) is off: only its own rail powers it down
    assert group(c, "pin", "X").attr("power_down_function") == "!VPWR + VGND"
    with pytest.raises(UgdcError, match="no value of SLEEP clamps the outputs to 1"):
        liberty.render(r, specs=[iso_spec(1)])



# ---- the enabled shifters are isolation cells too; the clock-isolation cell's clock pin --

@pytest.fixture(scope="module")
def enabled_text():
    return liberty.render(json.loads(SAMPLE_ENABLED.read_text()), enabled_specs())


def test_enabled_shifter_is_also_an_isolation_cell(enabled_text):
    """ls_lh_en_1 (X = A & !SLEEP, A on VDDL, SLEEP on VPWR): a level shifter and an
    isolation cell, so a UPF flow can use it as an enable level shifter; X stays powered
    while SLEEP clamps, VDDL off included, so only X's own rail powers it down."""
    c = cell(libread.parse(enabled_text), "ls_lh_en_1")
    assert c.attr("is_level_shifter") == "true" and c.attr("level_shifter_type") == "LH"
    assert c.attr("is_isolation_cell") == "true"
    assert c.attr("is_clock_isolation_cell") is None and c.attr("dont_use") == "true"
    a, sleep, x = (group(c, "pin", p) for p in ("A", "SLEEP", "X"))
    assert (a.attr("level_shifter_data_pin"), a.attr("isolation_cell_data_pin")) == ("true", "true")
    assert a.attr("level_shifter_enable_pin") is None
    assert a.attr("isolation_cell_enable_pin") is None
    assert (sleep.attr("level_shifter_enable_pin"),
            sleep.attr("isolation_cell_enable_pin")) == ("true", "true")
    assert sleep.attr("isolation_cell_data_pin") is None
    assert (a.attr("input_signal_level"), sleep.attr("input_signal_level")) == ("VDDL", "VPWR")
    assert x.attr("power_down_function") == "!VPWR + VGND"
    assert x.attr("related_power_pin") == "VPWR"
    assert liberty.mark_faults(enabled_text) == []


def test_clock_isolation_cell_clock_pin(enabled_text):
    c = cell(libread.parse(enabled_text), "isoclk_2")
    assert c.attr("is_isolation_cell") == "true" and c.attr("is_clock_isolation_cell") == "true"
    clk, sleep = group(c, "pin", "CLK"), group(c, "pin", "SLEEP")
    assert clk.attr("clock_isolation_cell_clock_pin") == "true" and clk.attr("clock") == "true"
    assert clk.attr("isolation_cell_data_pin") == "true"
    assert sleep.attr("clock_isolation_cell_clock_pin") is None
    assert sleep.attr("isolation_cell_enable_pin") == "true"
    assert group(c, "pin", "X").attr("power_down_function") == "!VPWR + VGND"


def in_cell(text, name, old, new):
    """Replace old by new once, inside cell ugdc__<name>'s group."""
    at = text.index(f'cell ("ugdc__{name}")')
    end = text.find('\n  cell ("', at + 1)
    end = len(text) if end < 0 else end
    assert old in text[at:end], (name, old)
    return text[:at] + text[at:end].replace(old, new, 1) + text[end:]


@pytest.mark.parametrize("name, old, new, fault", [
    ("ls_lh_en_1", "    is_isolation_cell : true;\n", "",
     "ugdc__ls_lh_en_1: is_isolation_cell missing"),
    ("ls_lh_en_1", "      isolation_cell_enable_pin : true;\n", "",
     "ugdc__ls_lh_en_1 pin SLEEP: isolation_cell_enable_pin missing"),
    ("ls_lh_en_1", "      isolation_cell_data_pin : true;\n", "",
     "ugdc__ls_lh_en_1 pin A: isolation_cell_data_pin missing"),
    ("ls_lh_en_1", "      level_shifter_enable_pin : true;\n", "",
     "ugdc__ls_lh_en_1 pin SLEEP: level_shifter_enable_pin missing"),
    # the old power_down_function put back
    ("ls_lh_en_1", 'power_down_function : "!VPWR + VGND";',
     'power_down_function : "!VDDL + !VPWR + VGND";',
     "ugdc__ls_lh_en_1 pin X: power_down_function '!VDDL + !VPWR + VGND', "
     "want '!VPWR + VGND'"),
    ("isoclk_2", "      clock_isolation_cell_clock_pin : true;\n", "",
     "ugdc__isoclk_2 pin CLK: clock_isolation_cell_clock_pin missing"),
    ("isoclk_2", "    is_clock_isolation_cell : true;\n", "",
     "ugdc__isoclk_2: is_clock_isolation_cell missing"),
])
def test_mark_faults_catch_a_removed_mark(enabled_text, name, old, new, fault):
    """Negative controls of the two tests above, checked by the same function."""
    bad = in_cell(enabled_text, name, old, new)
    assert bad != enabled_text
    assert liberty.mark_faults(bad) == [fault]


def test_mark_faults_catch_an_unwanted_mark(text):
    """The plain shifter is no isolation cell, and loses X with either rail."""
    assert liberty.mark_faults(text) == []
    bad = in_cell(text, "ls_lh_1", "    is_level_shifter : true;\n",
                  "    is_level_shifter : true;\n    is_isolation_cell : true;\n")
    assert liberty.mark_faults(bad) == ["ugdc__ls_lh_1: is_isolation_cell not wanted"]
    bad = in_cell(text, "ls_lh_1", '"!VDDL + !VPWR + VGND"', '"!VPWR + VGND"')
    assert liberty.mark_faults(bad) == ["ugdc__ls_lh_1 pin X: power_down_function "
                                        "'!VPWR + VGND', want '!VDDL + !VPWR + VGND'"]


def test_power_down_rails_of_every_kind():
    """Only the output's rail for an isolation cell and an enabled shifter whose enable is
    on the output's rail; every rail for any other shifter."""
    for c in all_cells():
        s = spec.spec(c)
        for out in s.outputs:
            got = spec.power_down_rails(s, out)
            if s.kind == "isolation" or c.startswith("ls_lh_en_"):
                assert got == ["VPWR"], c
                assert spec.isolates(s), c
            else:
                assert got == sorted(set(s.domain.values())), c
                assert not spec.isolates(s), c
    s = spec.spec("ls_lh_en_1")
    assert spec.input_rails(s, "X") == {"A": "VDDL"}
    # negative control: an enable on VDDL would not hold X with VDDL off
    moved = dataclasses.replace(s, domain={**s.domain, "SLEEP": "VDDL"})
    assert spec.power_down_rails(moved, "X") == ["VDDL", "VPWR"]
    assert spec.input_rails(moved, "X") == {}
    # a shifter without CLAMP is no isolation cell
    assert not spec.isolates(dataclasses.replace(s, clamp=None))
    assert spec.power_down_rails(dataclasses.replace(s, clamp=None), "X") == ["VDDL", "VPWR"]


# ---- bad input --------------------------------------------------------------------------

@pytest.mark.parametrize("plant, message", [
    (lambda r: r["cells"].update(no_such=r["cells"]["ls_lh_1"]), "unknown cell"),
    (lambda r: r["cells"].pop("ls_lh_1"), "no data for ugdc__ls_lh_1"),
    (lambda r: r["cells"].update(tap_vddl={}), "has no signal pins"),
    (lambda r: r.pop("vddl"), "has no 'vddl'"),
    (lambda r: r["cells"]["ls_lh_1"]["arcs"][0]["cell_rise"].pop(), "must be a 5x5 table"),
    (lambda r: r["cells"]["ls_lh_1"]["arcs"][0].update(timing_sense="negative_unate"),
     "differ from the arcs of its FUNCTION"),
    (lambda r: r["cells"]["ls_lh_1"]["arcs"].clear(), "differ from the arcs of its FUNCTION"),
    (lambda r: r["cells"]["ls_lh_1"]["leakage"][0].update(VFOO=1.0), "rails must be"),
    (lambda r: r["cells"]["ls_lh_1"]["pins"]["A"].update(rise_capacitance="0.1"),
     "finite number"),
    (lambda r: r.update(slews=[0.5, 0.1, 1, 2, 3]), "increasing"),
    (lambda r: r.update(vddl=points.cell_min("ls_lh_1", conditions.corner("tt").pvt) - 0.05),
     "below its minimum"),
])
def test_bad_results_are_one_line_errors(results, plant, message):
    r = copy.deepcopy(results)
    plant(r)
    with pytest.raises(UgdcError, match=message) as e:
        liberty.render(r, sample_specs())
    assert "\n" not in str(e.value)


def test_write(tmp_path):
    out = liberty.write("tt", SAMPLE, tmp_path, sample_specs())
    assert out == tmp_path / "ugdc__tt_025C_1v80_lv1v20.lib"
    assert out.read_text() == liberty.render(json.loads(SAMPLE.read_text()), sample_specs())
    assert [p.name for p in tmp_path.iterdir()] == [out.name]


@pytest.mark.parametrize("content, message", [
    (None, "results file missing"),
    ('{"corner": "tt", ', "not valid JSON"),
    ("[1, 2]", "not a JSON object"),
])
def test_write_bad_file(tmp_path, content, message):
    src = tmp_path / "in.json"
    if content is not None:
        src.write_text(content)
    dest = tmp_path / "lib"
    with pytest.raises(UgdcError, match=message):
        liberty.write("tt", src, dest)
    assert not dest.exists() or not any(dest.iterdir())


def test_write_checks_the_corner_table(tmp_path, results):
    r = copy.deepcopy(results)
    r["vpwr"] = 1.7
    src = tmp_path / "in.json"
    src.write_text(json.dumps(r))
    with pytest.raises(UgdcError, match="vpwr is 1.7, corners.yaml says 1.8"):
        liberty.write("tt", src, tmp_path)
    with pytest.raises(UgdcError, match="unknown corner 'ff'"):
        liberty.write("ff", SAMPLE, tmp_path)
    # tt results are not ss's
    with pytest.raises(UgdcError, match="corner is 'tt', corners.yaml says 'ss'"):
        liberty.write("ss", SAMPLE, tmp_path)
    assert not list(tmp_path.glob("*.lib"))


def test_missing_default_results_file(monkeypatch, tmp_path):
    monkeypatch.setattr(paths, "BUILD", tmp_path)
    with pytest.raises(UgdcError, match="results file missing"):
        liberty.write("tt", dest_dir=tmp_path)


def test_footprint_max_transition_and_leakage_sign(results):
    """Every cell states a footprint shared by its drives, the library and every pin a
    max_transition; a leakage <= 0 or a missing max_capacitance is refused."""
    lib = libread.parse(liberty.render(results, specs=sample_specs()))
    assert lib.attr("default_max_transition") == "1.5"
    for c in lib.groups("cell"):
        assert c.attr("cell_footprint") == '"' + re.sub(r"_\d+$", "", c.args[0]) + '"' or \
            c.attr("cell_footprint") == re.sub(r"_\d+$", "", c.args[0])
        for p in c.groups("pin"):
            assert p.attr("max_transition") == "1.5", (c.args[0], p.args[0])
    for bad, match in ((lambda r: r["cells"]["ls_lh_1"]["leakage"][0].update(VPWR=-1.0),
                        "not positive"),
                       (lambda r: r["cells"]["ls_lh_1"].pop("max_capacitance"),
                        "max_capacitance")):
        r = copy.deepcopy(results)
        bad(r)
        with pytest.raises(UgdcError, match=match):
            liberty.render(r, specs=sample_specs())


@pytest.mark.parametrize("path", sorted((paths.REPO / "lib").glob("ugdc__*.lib")),
                         ids=lambda p: p.stem)
def test_committed_liberty_carries_every_mark(path):
    """Each committed file: the isolation and clock-isolation marks and the
    power_down_function the cells' specs call for (the planted copies above show
    mark_faults catches a missing one)."""
    text = path.read_text()
    assert liberty.mark_faults(text) == []
    # the two audit findings, seen in this very file
    assert 'clock_isolation_cell_clock_pin : true;' in text
    assert text.count('power_down_function : "!VPWR + VGND";') >= 1
