"""Issue 15, parts 1 and 2: OpenROAD's UPF isolation insertion finds a ugdc cell for every
strategy without an added inverter, and synthesis never maps plain logic onto our cells.
About 1.5 min here (7 OpenROAD runs, 2 Yosys runs)."""
import json
import re

import pytest

from garble import path_without
from ugdc import cell_name, libread, liberty, upf
from ugdc.errors import UgdcError
from ugdc.spec import isolation_enable_value, spec

from sample import SAMPLE_ENABLED, enabled_specs  # noqa: E402

# the cell the recipe's list gives each strategy (clamp, enable sense)
FAMILY = {(0, "low"): "isoand", (0, "high"): "isoandb", (1, "high"): "isoor",
          (1, "low"): "isoorb"}


@pytest.fixture(scope="module")
def insertions():
    """upf.insert() per strategy, run once each (the test of each strategy and the
    planted controls share them)."""
    cache = {}

    def get(clamp, sense):
        if (clamp, sense) not in cache:
            cache[clamp, sense] = upf.insert(clamp, sense)
        return cache[clamp, sense]
    return get


@pytest.mark.parametrize("clamp,sense", upf.STRATEGIES)
def test_upf_isolation_strategy(insertions, clamp, sense):
    ins = insertions(clamp, sense)
    assert upf.check_insertion(ins) == []
    masters = sorted({m for m, _, _ in ins.added.values()})
    assert len(ins.added) == 2 and all(re.fullmatch(rf"ugdc__{FAMILY[clamp, sense]}_\d", m)
                                       for m in masters), masters


def test_every_polarity_has_a_cell_of_each_drive():
    """Both drives of each polarity exist, with the enable named for its active level."""
    for (clamp, sense), fam in FAMILY.items():
        for drive in (1, 2):
            s = spec(f"{fam}_{drive}")
            assert s.clamp == clamp and not s.clock_pins
            assert isolation_enable_value(s) == (1 if sense == "high" else 0)
            assert s.enable_pin == ("SLEEP" if sense == "high" else "SLEEP_B")


def _planted(ins, **change):
    """A copy of ins with its first added cell changed: master, pins, or (twin) a second
    cell beside it on the same nets."""
    import dataclasses
    name, (master, pins, outs) = sorted(ins.added.items())[0]
    after = dict(ins.after)
    if change.get("twin"):
        after[name + "_twin"] = (master, pins, outs)
    else:
        after[name] = (change.get("master", master), dict(pins, **change.get("pins", {})), outs)
    return dataclasses.replace(ins, after=after)


def test_insertion_check_just_past(insertions):
    """The clamp-0, active-high insertion (passing: test_upf_isolation_strategy) with one
    thing changed, each caught: a cell of the other clamp, a cell of the other enable
    sense, the enable on another net, and a second isolation cell in parallel (two where
    the strategy wants exactly one; none is test_enabled_shifter_without_a_mark_...)."""
    ins = insertions(0, "high")
    assert upf.check_insertion(ins) == []
    master = sorted(ins.added.items())[0][1][0]
    drive = master.rsplit("_", 1)[1]
    for change, why in (({"master": f"ugdc__isoor_{drive}"}, "clamps to 1, the strategy to 0"),
                        ({"master": f"ugdc__isoand_{drive}"}, "isolates at SLEEP_B=0"),
                        ({"pins": {"SLEEP": "iso_other"}}, "enable SLEEP on iso_other"),
                        ({"twin": True}, "reached through 2 isolation cells")):
        errs = upf.check_insertion(_planted(ins, **change))
        assert any(why in e for e in errs), (why, errs)


def test_clock_cell_on_data_is_caught():
    """Negative control: OpenROAD takes the smallest cell that fits, the first listed on
    a tie, and ignores is_clock_isolation_cell: offered isoclk_2 before isoandb_2 (equal
    area) it puts the clock cell on the data nets (its CLK left unconnected); the check
    must say so."""
    ins = upf.insert(0, "high", cells=("ugdc__isoclk_2", "ugdc__isoandb_2"))
    errs = upf.check_insertion(ins)
    assert any("clock-isolation cell ugdc__isoclk_2 on a data net" in e for e in errs), errs


def test_added_inverter_is_caught():
    """Negative control: without isoorb, clamp 1 / active low gets isoand_1 and an hs
    inverter on its output (OpenROAD's patch, inverting the data); the check must say so."""
    cells = tuple(c for c in upf.DATA_ISO if "isoorb" not in c)
    errs = upf.check_insertion(upf.insert(1, "low", cells=cells))
    assert any("not a ugdc isolation cell" in e and "inv" in e for e in errs), errs


def _enabled_lib(tmp_path, drop=None):
    """The Liberty of the enabled-shifter sample (ls_lh_en_1, isoclk_2) written for
    OpenROAD, less one line of ls_lh_en_1's if drop is given."""
    text = liberty.render(json.loads(SAMPLE_ENABLED.read_text()), enabled_specs())
    if drop is not None:
        at = text.index('cell ("ugdc__ls_lh_en_1")')
        assert drop in text[at:]
        text = text[:at] + text[at:].replace(drop, "", 1)
    d = tmp_path / (drop.strip().split()[0] if drop else "marked")
    d.mkdir()
    lib = d / "ugdc__tt_025C_1v80_lv1v20.lib"
    lib.write_text(text)
    return lib


def test_enabled_shifter_inserted_as_isolation_cell(tmp_path):
    """ls_lh_en_1 carries the isolation marks (isolation_cell_enable_pin on SLEEP,
    isolation_cell_data_pin on A): offered to a clamp-0, active-high strategy, OpenROAD
    inserts it on each crossing, and it passes the insertion check."""
    ins = upf.insert(0, "high", cells=("ugdc__ls_lh_en_1",), lib=_enabled_lib(tmp_path))
    assert upf.check_insertion(ins) == []
    assert sorted(m for m, _, _ in ins.added.values()) == ["ugdc__ls_lh_en_1"] * 2


@pytest.mark.parametrize("drop", ["      isolation_cell_enable_pin : true;\n",
                                  "      isolation_cell_data_pin : true;\n"])
def test_enabled_shifter_without_a_mark_is_not_inserted(tmp_path, drop):
    """Negative control: without either pin mark (as the Liberty had it before) OpenROAD
    inserts nothing, and the check says the crossings are not isolated."""
    ins = upf.insert(0, "high", cells=("ugdc__ls_lh_en_1",), lib=_enabled_lib(tmp_path, drop))
    assert not ins.added
    assert any("no isolation" in e for e in upf.check_insertion(ins))

def marks_problems(text):
    """The cells of a Liberty text whose dont_use or is_clock_isolation_cell mark is
    wrong: dont_use on every cell with pins (the tap is physical only, as the kit's),
    is_clock_isolation_cell on the clock isolation cell only. A text that is not a whole
    Liberty, or holds no cell, is one problem (never a pass)."""
    try:
        libread.parse(text)
    except UgdcError as e:
        return [f"not a whole Liberty: {e}"]
    bodies = re.split(r'^  cell \("', text, flags=re.M)[1:]
    if not bodies:
        return ["no cell"]
    out = []
    for body in bodies:
        name = body.split('"', 1)[0]
        s = spec(name[len("ugdc__"):])
        if ("dont_use : true;" in body) != bool(s.pins):
            out.append(f"{name}: dont_use")
        if ("is_clock_isolation_cell : true;" in body) != (s.kind == "isolation"
                                                           and bool(s.clock_pins)):
            out.append(f"{name}: is_clock_isolation_cell")
    return out


def test_liberty_marks():
    text = upf.LIB.read_text()
    assert len(re.split(r'^  cell \("', text, flags=re.M)[1:]) == len(upf.lib_cells())
    assert marks_problems(text) == []


def test_liberty_marks_just_past():
    """One mark planted wrong, each caught alone: dont_use taken off one cell with pins,
    put on the tap, is_clock_isolation_cell taken off the clock cell, put on a data
    isolation cell."""
    text = upf.LIB.read_text()

    def in_cell(cell, old, new):
        at = text.index(f'cell ("ugdc__{cell}")')
        end = text.find('\n  cell ("', at + 1)
        end = len(text) if end < 0 else end
        assert old in text[at:end], (cell, old)
        return text[:at] + text[at:end].replace(old, new, 1) + text[end:]

    iso = next(c for c in upf.lib_cells() if spec(c).kind == "isolation" and not spec(c).clock_pins)
    clk = next(c for c in upf.lib_cells() if spec(c).kind == "isolation" and spec(c).clock_pins)
    tap = next(c for c in upf.lib_cells() if not spec(c).pins)
    for bad, want in ((in_cell(iso, "dont_use : true;", ""), f"ugdc__{iso}: dont_use"),
                      (in_cell(tap, "{\n", "{\n    dont_use : true;\n"), f"ugdc__{tap}: dont_use"),
                      (in_cell(clk, "is_clock_isolation_cell : true;", ""),
                       f"ugdc__{clk}: is_clock_isolation_cell"),
                      (in_cell(iso, "{\n", "{\n    is_clock_isolation_cell : true;\n"),
                       f"ugdc__{iso}: is_clock_isolation_cell")):
        assert marks_problems(bad) == [want]


@pytest.mark.parametrize("cut", [lambda t: "", lambda t: t[:len(t) // 2],
                                 lambda t: t[:t.index('  cell ("ugdc__')] + "}\n"],
                         ids=["empty", "half", "no-cell"])
def test_marks_of_a_liberty_cut_short_are_caught(cut):
    """The marks check on our Liberty emptied, cut in half, or without its cells: one
    problem, never "every mark right"."""
    text = upf.LIB.read_text()
    assert marks_problems(text) == []
    got = marks_problems(cut(text))
    assert len(got) == 1 and ("not a whole Liberty" in got[0] or got == ["no cell"]), got


def test_synthesis_never_maps_onto_ugdc_cells(tmp_path):
    got = upf.synth_cells()
    assert got and not [c for c in got if c.startswith("ugdc__")], got
    # negative control: the same Liberty without dont_use, and abc takes our cells
    bare = upf.strip_dont_use(upf.LIB, tmp_path / "no_dont_use.lib")
    ctl = upf.synth_cells(bare, tag="synth_control")
    assert [c for c in ctl if c.startswith("ugdc__")], ctl


RECIPE = ("create_power_domain", "set_domain_voltage", "set_domain_area", "set_isolation",
          "use_interface_cell", "set_level_shifter", "set_level_shifter_cell")
REJECTED = ("upf_version", "set_scope", "set_design_top", "load_upf", "create_supply_port",
            "create_supply_net", "create_supply_set", "connect_supply_net",
            "set_domain_supply_net", "add_power_state", "set_isolation_control",
            "map_isolation_cell", "map_level_shifter_cell", "set_retention",
            "set_port_attributes", "create_logic_net", "connect_logic_net")


def test_read_upf_commands():
    """The recipe's commands are read; the standard ones the README lists as rejected stop
    read_upf with "invalid command name" (the negative control of the probe itself)."""
    got = upf.upf_commands()
    assert [c for c in RECIPE if not got[c]] == []
    assert [c for c in REJECTED if got[c]] == []


# ---- the readers on output cut short or garbled (no tool run) --------------------------

DUMP = ("UGDC-BEFORE\n"
        "UGDC-INST b0 sky130_fd_sc_hs__buf_1 A:I=ql[0],X:O=q[0]\n"
        "UGDC-INST u_l/i0 sky130_fd_sc_hs__inv_1 A:I=ql[0],Y:O=u_l/n0\n")


@pytest.mark.parametrize("garble", [
    lambda t: t.replace(",X:O=q[0]", ",X:O="),
    lambda t: t.replace("A:I=ql[0],X", "A=ql[0],X"),
    lambda t: t.replace("Y:O=u_l/n0", "Y:Z=u_l/n0"),
    lambda t: t.replace("UGDC-INST b0 sky130_fd_sc_hs__buf_1 A:I=ql[0],X:O=q[0]", "UGDC-INST b0")],
    ids=["pin-without-net", "pin-without-direction", "unknown-direction", "cut-short"])
def test_a_garbled_instance_dump_is_an_error(garble):
    """The insertion's instance dump as DUMP_TCL prints it: read, pins and outputs; a
    line cut short or a pin of another shape: an error, never an instance read without
    its connection (the check would take it for unconnected)."""
    got = upf._dump(DUMP)
    assert got["b0"] == ("sky130_fd_sc_hs__buf_1", {"A": "ql[0]", "X": "q[0]"}, {"X"})
    with pytest.raises(UgdcError, match="openroad UPF: unread line"):
        upf._dump(garble(DUMP))


STAT = """\
=== logic ===
       25 cells
        9   sky130_fd_sc_hs__clkinv_1
       12   sky130_fd_sc_hs__nand2_1
        4   sky130_fd_sc_hs__nor2_1
"""


@pytest.mark.parametrize("garble", [
    lambda t: t.split("        4 ")[0], lambda t: t.replace("       25 cells\n", ""),
    lambda t: t.replace("12   sky130", "12   sky 130"), lambda t: ""],
    ids=["cut-short", "no-total", "unread-cell", "empty"])
def test_a_yosys_stat_cut_short_is_an_error(tmp_path, garble):
    """Yosys's stat as it writes it: read, the cells; cut short, without its total, with
    a cell line it does not read, or empty: an error (an empty map would show no ugdc
    cell, a pass)."""
    stat = tmp_path / "synth.stat"
    stat.write_text(STAT)
    assert upf.stat_cells(stat) == {"sky130_fd_sc_hs__clkinv_1": 9,
                                    "sky130_fd_sc_hs__nand2_1": 12, "sky130_fd_sc_hs__nor2_1": 4}
    stat.write_text(garble(STAT))
    with pytest.raises(UgdcError, match="yosys stat"):
        upf.stat_cells(stat)
    with pytest.raises(UgdcError, match="yosys stat"):
        upf.stat_cells(tmp_path / "none.stat")


def test_synthesis_without_yosys_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", path_without("yosys", tmp_path))
    with pytest.raises(UgdcError, match="tool 'yosys' not found on PATH"):
        upf.synth_cells(tag="synth_no_yosys")


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("UGDC-UPF set_scope rejected\n", ""),
    lambda t: t + "UGDC-UPF set_scope rejected\n",
    lambda t: t.replace("set_scope rejected", "set_scope refused")],
    ids=["verdict-gone", "verdict-twice", "unread-verdict"])
def test_probe_output_without_a_verdict_is_an_error(garble):
    """read_upf's probe run: one verdict a probe read; one gone, twice, or unread: an
    error (a probe without its line must not read as rejected)."""
    probes = {c: upf.UPF_PROBES[c] for c in ("set_isolation", "set_scope")}
    out = "UGDC-UPF set_isolation accepted\nUGDC-UPF set_scope rejected\n"
    assert upf.probe_verdicts(out, probes) == {"set_isolation": True, "set_scope": False}
    with pytest.raises(UgdcError, match="read_upf probes"):
        upf.probe_verdicts(garble(out), probes)
