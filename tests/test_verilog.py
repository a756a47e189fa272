"""Verilog views: committed equal rendered, specify arcs equal the Liberty arcs, the
simulated truth table (Icarus, every model view) equals FUNCTION (a planted wrong function
is caught); plain read_verilog and read_slang read the functional views, read_verilog
-specify and read_slang the behavioral ones, with the right ports and Yosys' own
evaluation of the function (controls: plain read_verilog rejects a specify block,
read_slang aborts on a supply net, a wrong function is seen)."""
import json
import re
from pathlib import Path

import pytest

from ugdc import cell_name, liberty, paths, spec, verilog
from ugdc.cells import all_cells
from ugdc.errors import UgdcError

from sample import SAMPLE, SAMPLE_CELLS, sample_specs  # noqa: E402

SPECIFY = re.compile(r"^\s*specify$", re.M)


def test_committed_model_equals_rendered(cell):
    path = verilog.model_path(cell)
    assert path.is_file(), f"{path} not committed: run ugdc.verilog.write('{cell}')"
    assert path.read_text() == verilog.render(cell)
    for path, text in verilog.rendered(cell).items():
        assert path.is_file(), f"{path} not committed: run ugdc.verilog.write('{cell}')"
        assert path.read_text() == text, path.name
    views = {p.name for p in (paths.CELLS / cell).glob(f"{cell_name(cell)}*.v")}
    assert views == {p.name for p in verilog.rendered(cell)}      # no stale view


def test_functional_views_have_no_specify_and_no_supply_nets(cell):
    for view in ("functional", "functional.pp", "blackbox", "blackbox.pp"):
        text = verilog.render_view(cell, view)
        assert not SPECIFY.search(text), view
    for view in verilog.VIEWS:
        assert not re.search(r"\bsupply[01]\b", verilog.render_view(cell, view)), view
    if spec.spec_arcs(spec.spec(cell)):
        assert SPECIFY.search(verilog.render_view(cell, "behavioral"))
        assert SPECIFY.search(verilog.render_view(cell, "behavioral.pp"))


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


def test_power_aware_model_follows_power_down_rails(cell):
    """Every cell's model with supply ports, one rail off at a time: a rail of the
    Liberty power_down_function (spec.power_down_rails) off gives x on every row; any
    other rail off makes the inputs on it unknown (spec.input_rails), and the output is
    what FUNCTION gives whatever those inputs are, else x (an enabled shifter's clamp)."""
    s = spec.spec(cell)
    if not s.outputs:
        # nothing to power down (the tap, the filler): the power-aware views are the
        # CDL's supply ports and no logic, and stay so with any rail off
        for view in ("functional.pp", "behavioral.pp", "blackbox.pp"):
            assert no_logic_faults(cell, verilog.render_view(cell, view)) == [], view
        for rail in s.supplies:
            assert verilog.truth_table(cell, supplies={rail: 0}) == [({}, {})], rail
        return
    for rail in ("VDDL", "VPWR"):
        if rail not in s.supplies:
            continue
        got = verilog.truth_table(cell, supplies={rail: 0})
        for (env, out) in got:
            for p in s.outputs:
                if rail in spec.power_down_rails(s, p):
                    assert out[p] == "x", (rail, env)
                    continue
                unknown = [q for q, r in spec.input_rails(s, p).items() if r == rail]
                f = spec.parse_function(s.function[p], s.inputs)
                vals = {spec.evaluate(f, {**env, **a}) for a in spec.assignments(unknown)}
                assert out[p] == (vals.pop() if len(vals) == 1 else "x"), (rail, env)



def no_logic_faults(cell, text) -> list:
    """What a power-aware view of a cell without logic has that it must not, or lacks:
    its ports and declarations are exactly the CDL's pins, each an input; no output, no
    statement that drives anything."""
    from ugdc.netlist import subckt_pins
    pins = list(subckt_pins(paths.CELLS / cell / f"{cell_name(cell)}.cdl", cell_name(cell)))
    m = re.search(rf"module {cell_name(cell)} \((.*?)\);", text, re.S)
    ports = re.findall(r"\w+", m.group(1)) if m else None
    decl = re.findall(r"^\s*(input|output|inout)\s+(\w+);", text, re.M)
    out = []
    if sorted(ports or []) != sorted(pins):
        out.append(f"ports {ports}, the CDL's pins {pins}")
    if sorted(decl) != sorted(("input", p) for p in pins):
        out.append(f"declarations {decl}, the CDL's pins as inputs {pins}")
    logic = re.findall(r"^\s*(assign|always|initial|reg|wire|specify)\b.*$", text, re.M)
    if logic:
        out.append(f"logic: {logic}")
    return out


@pytest.mark.parametrize("bare", ["tap_vddl", "fill_vddl"])
def test_a_cell_without_logic_given_logic_or_a_wrong_port_is_caught(bare):
    """Controls of the check of the tap and the filler's power-aware views: the view as
    written passes; one logic statement, an output, a supply port dropped, a port too
    many, each caught."""
    text = verilog.render_view(bare, "functional.pp")
    assert no_logic_faults(bare, text) == []
    end = "endmodule"
    for bad in (text.replace(end, "    wire Z;\n    assign Z = VPWR;\n" + end),
                text.replace("    input  VPWR;", "    output VPWR;"),
                text.replace("    input  VGND;\n", "").replace("    VGND,\n", ""),
                text.replace("    VDDL,\n", "    VDDL,\n    VFOO,\n")
                    .replace("    input  VDDL;\n", "    input  VDDL;\n    input  VFOO;\n")):
        assert bad != text
        assert no_logic_faults(bare, bad), bad


EN_CELLS = ("ls_lh_en_1", "ls_lh_en_2", "ls_lh_en_4")
BEFORE = Path(__file__).parent / "cases" / "verilog" / "ugdc__ls_lh_en_1.before.v"


def _x_by_inputs(table):
    return {(i["A"], i["SLEEP"]): o["X"] for i, o in table}


@pytest.mark.parametrize("en_cell", EN_CELLS)
def test_enabled_shifter_clamps_with_vddl_off(en_cell):
    """The cell holds X = 0 while SLEEP = 1, VDDL off included (simulated on the PEX
    netlist when designed); the power-aware model says so in every view that has supply
    ports, and x with VDDL off and SLEEP = 0 (A is then unknown), x with VPWR off."""
    held = {(0, 0): "x", (0, 1): 0, (1, 0): "x", (1, 1): 0}
    models = [(None, ()), (None, ("FUNCTIONAL",)),
              (verilog.view_path(en_cell, "functional.pp"), ()),
              (verilog.view_path(en_cell, "behavioral.pp"), ())]
    for model, defines in models:
        run = lambda sup: _x_by_inputs(verilog.truth_table(  # noqa: E731
            en_cell, model=model, supplies=sup, defines=defines))
        assert run({"VDDL": 0}) == held, (model, defines)
        assert run({}) == {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 0}
        assert set(run({"VPWR": 0}).values()) == {"x"}
        assert set(run({"VGND": 1}).values()) == {"x"}


def test_enabled_shifter_old_model_gives_x():
    """Negative control: the model committed before (x whenever VDDL is off, the old
    power_down_function) fails the check above."""
    assert "(~VDDL | ~VPWR | VGND) ? 1'bx" in BEFORE.read_text()
    got = _x_by_inputs(verilog.truth_table("ls_lh_en_1", model=BEFORE, supplies={"VDDL": 0}))
    assert got == {(0, 0): "x", (0, 1): "x", (1, 0): "x", (1, 1): "x"}
    assert got[1, 1] != 0 and got[0, 1] != 0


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
    assert "output" not in text and not SPECIFY.search(text)
    # compiled both ways all the same: one empty row
    assert verilog.truth_table("tap_vddl") == [({}, {})]
    assert verilog.truth_table("tap_vddl", supplies={}) == [({}, {})]


# ---- every view, Icarus ------------------------------------------------------------

def test_icarus_every_model_view(cell):
    want = verilog.expected_truth_table(cell)
    for view in ("functional", "behavioral"):
        assert verilog.truth_table(cell, model=verilog.view_path(cell, view)) == want, view
        assert verilog.truth_table(cell, model=verilog.view_path(cell, view + ".pp"),
                                   supplies={}) == want, view + ".pp"
    assert verilog.truth_table(cell, defines=("FUNCTIONAL",)) == want
    assert verilog.truth_table(cell, supplies={}, defines=("FUNCTIONAL",)) == want


# ---- Yosys front ends ----------------------------------------------------------------

def _expected_ports(cell, pp):
    s = spec.spec(cell)
    ports = {p: "output" for p in s.outputs} | {p: "input" for p in s.inputs}
    return ports | ({p: "input" for p in s.supplies} if pp else {})


def _jobs(cell):
    """(cell, path, front end, defines, with supply ports) for every view and front end
    that must read it."""
    v = lambda view: verilog.view_path(cell, view)   # noqa: E731
    top = verilog.model_path(cell)
    jobs = []
    for view, (kind, pp) in verilog.VIEWS.items():
        ends = ["read_slang"] + (["read_verilog -specify"] if kind == "behavioral"
                                 else ["read_verilog"])
        jobs += [(cell, v(view), fe, (), pp) for fe in ends]
    jobs += [(cell, top, "read_verilog", ("FUNCTIONAL",), False),
             (cell, top, "read_verilog", ("FUNCTIONAL", "USE_POWER_PINS"), True),
             (cell, top, "read_verilog -specify", (), False),
             (cell, top, "read_slang", (), False),
             (cell, top, "read_slang", ("USE_POWER_PINS",), True)]
    return jobs


def test_yosys_front_ends_read_every_view(tmp_path, cells):
    jobs = [j for c in cells for j in _jobs(c)]
    got = verilog.yosys_read([j[:4] for j in jobs], tmp_path)
    tables = 0
    for (cell, path, fe, defines, pp), r in zip(jobs, got):
        what = f"{path.name} {fe} {' '.join(defines)}"
        assert r["ports"] == _expected_ports(cell, pp), what
        if r["table"] is not None:
            assert r["table"] == verilog.expected_truth_table(cell), what
            tables += 1
    assert tables > len(cells) * 10


def test_plain_read_verilog_rejects_a_specify_block(tmp_path):
    path = verilog.view_path("ls_lh_1", "behavioral")
    with pytest.raises(UgdcError, match=r"^yosys: .*behavioral\.v:\d+: ERROR: syntax error"):
        verilog.yosys_read([("ls_lh_1", path, "read_verilog", ())], tmp_path)


def test_read_slang_aborts_on_a_supply_net(tmp_path):
    """Why no view declares supply nets (the kit's non-pp models do)."""
    bad = tmp_path / "supply.v"
    text = verilog.render_view("ls_lh_1", "functional")
    bad.write_text(text.replace("    input  A;\n", "    input  A;\n    supply1 VPWR;\n"))
    assert "supply1" in bad.read_text()
    with pytest.raises(UgdcError, match=r"^yosys: ERROR: Abort"):
        verilog.yosys_read([("ls_lh_1", bad, "read_slang", ())], tmp_path / "run")
    # the same file less the supply net reads
    verilog.yosys_read([("ls_lh_1", verilog.view_path("ls_lh_1", "functional"),
                         "read_slang", ())], tmp_path / "ok")


def test_yosys_sees_a_wrong_function(tmp_path):
    bad = tmp_path / "wrong.v"
    text = verilog.render_view("isoand_1", "functional")
    assert "assign X = (A & SLEEP_B);" in text
    bad.write_text(text.replace("assign X = (A & SLEEP_B);", "assign X = (A | SLEEP_B);"))
    for fe in ("read_verilog", "read_slang"):
        (r,) = verilog.yosys_read([("isoand_1", bad, fe, ())], tmp_path / fe.replace(" ", "_"))
        assert r["table"] != verilog.expected_truth_table("isoand_1")
        assert r["table"][1] == ({"A": 0, "SLEEP_B": 1}, {"X": 1})
