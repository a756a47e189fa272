"""Verilog models: committed equals rendered, specify arcs equal the Liberty arcs, and the
simulated truth table equals FUNCTION (a planted wrong function is caught)."""
import json
from pathlib import Path

import pytest

from ugdc import cell_name, liberty, spec, verilog
from ugdc.cells import all_cells
from ugdc.errors import UgdcError

from sample import SAMPLE, SAMPLE_CELLS, sample_specs  # noqa: E402


def test_committed_model_equals_rendered(cell):
    path = verilog.model_path(cell)
    assert path.is_file(), f"{path} not committed: run ugdc.verilog.write('{cell}')"
    assert path.read_text() == verilog.render(cell)


def test_model_has_the_supply_ports(cell):
    text = verilog.render(cell)
    s = spec.spec(cell)
    assert "`ifdef USE_POWER_PINS" in text
    for p in s.supplies:
        assert f"    input  {p};" in text
    assert set(s.supplies) <= set(spec.SUPPLIES)


def test_verilog_arcs_equal_liberty_arcs():
    lib = liberty.render(json.loads(SAMPLE.read_text()), sample_specs())
    models = "".join(verilog.render(c) for c in SAMPLE_CELLS)
    arcs = verilog.arcs_from_verilog(models)
    assert arcs == {("ugdc__ls_lh_1", "A", "X", "positive_unate")}
    assert arcs == verilog.arcs_from_liberty(lib)


def test_arc_readers_see_a_difference():
    lib = liberty.render(json.loads(SAMPLE.read_text()), sample_specs())
    model = verilog.render("ls_lh_1")
    assert verilog.arcs_from_verilog(model.replace("+=>", "-=>")) != \
        verilog.arcs_from_liberty(lib)
    assert verilog.arcs_from_liberty(lib.replace('"positive_unate"', '"non_unate"')) == \
        {("ugdc__ls_lh_1", "A", "X", "non_unate")}


def test_truth_table_ls_lh_1():
    assert verilog.truth_table("ls_lh_1") == [({"A": 0}, {"X": 0}), ({"A": 1}, {"X": 1})]


def test_truth_table_equals_function(cell):
    assert verilog.truth_table(cell) == verilog.expected_truth_table(cell)


def test_power_pins_model():
    # rails up: the function; VDDL or VPWR down (the power_down_function): unknown
    assert verilog.truth_table("ls_lh_1", supplies={}) == verilog.expected_truth_table("ls_lh_1")
    for down in ({"VDDL": 0}, {"VPWR": 0}, {"VGND": 1}):
        assert [o["X"] for _, o in verilog.truth_table("ls_lh_1", supplies=down)] == ["x", "x"]


def test_planted_wrong_function_is_caught(tmp_path):
    model = tmp_path / "bad.v"
    text = verilog.render("ls_lh_1")
    assert "    assign X = A;\n" in text
    model.write_text(text.replace("    assign X = A;\n", "    assign X = ~A;\n"))
    got = verilog.truth_table("ls_lh_1", model=model)
    assert got == [({"A": 0}, {"X": 1}), ({"A": 1}, {"X": 0})]
    assert got != verilog.expected_truth_table("ls_lh_1")


def test_compile_error_is_one_line(tmp_path):
    model = tmp_path / "broken.v"
    model.write_text(verilog.render("ls_lh_1").replace("assign X = A;", "assign X = A"))
    with pytest.raises(UgdcError, match=r"^iverilog: .*broken\.v:\d+: .*error") as e:
        verilog.truth_table("ls_lh_1", model=model)
    assert "\n" not in str(e.value)


def test_missing_model_and_tool(tmp_path, monkeypatch):
    with pytest.raises(UgdcError, match="Verilog model missing"):
        verilog.truth_table("ls_lh_1", model=tmp_path / "none.v")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(UgdcError, match="tool 'iverilog' not found"):
        verilog.truth_table("ls_lh_1")


def test_unknown_cell():
    with pytest.raises(UgdcError, match="unknown cell 'nope'"):
        verilog.render("nope")


def test_tap_model_has_only_supplies():
    text = verilog.render("tap_vddl")
    assert f"module {cell_name('tap_vddl')} (" in text
    assert "output" not in text and "specify" not in text
    # compiled both ways all the same: one empty row
    assert verilog.truth_table("tap_vddl") == [({}, {})]
    assert verilog.truth_table("tap_vddl", supplies={}) == [({}, {})]
