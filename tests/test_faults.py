"""The specification's planted faults on every cell, each caught by its own check, and
the stronger cases on ls_lh_1 (the cut and the swapped pair also fail the post-layout
truth table; the hvtp implant deleted is named by class).

On every cell (the site of each fault chosen by a fixed geometric rule in ugdc.damage,
never by trying until a check fails): the only contact of a node removed, an inner
node cut, two inputs swapped at their pins, two ports swapped in a `.subckt` line; the
device sizes just past netgen's tolerance are in test_lvs.py, a spacing cut below its
rule in test_drc.py, a LEF pin moved in test_lefcheck.py, a Liberty delay halved in
test_char.py and a zero-sized device in test_audit.py. A cell where a fault has no site
is a row of the table "Faults without a site" in tests/README.md, with its reason; a
test here fails for a cell without a site that the table does not list, and for a
listed cell that has one."""
import re
from pathlib import Path

import pytest

from ugdc import cell_name, damage, lvs
from ugdc.extract import cdl, extract, lvs_netlist
from ugdc.netlist import subckt_pins
from ugdc.spec import spec

README = Path(__file__).parent / "README.md"


def no_site(cell: str, fault: str, readme=None):
    """The reason tests/README.md's table of faults without a site gives for (cell,
    fault), or None when the table has no such row."""
    text = (readme or README).read_text()
    sect = text.split("## Faults without a site", 1)
    assert len(sect) == 2, "tests/README.md has no section 'Faults without a site'"
    for line in sect[1].split("\n## ", 1)[0].splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 3 and cells[1] == fault and cell in re.split(r",\s*", cells[0]):
            return cells[2]
    return None


def sited(cell, fault, site, readme=None):
    """site (what the fault finder returned) is None exactly where the table says the
    cell has no site for fault."""
    why = no_site(cell, fault, readme)
    if site is None:
        assert why, f"{cell}: no site for '{fault}' and no row in tests/README.md saying why"
        return False
    assert not why, f"{cell}: tests/README.md says '{fault}' has no site ({why}), but it has"
    return True


TABLE = ("## Faults without a site\n\n| cells | fault | why it has no site |\n|---|---|---|\n"
         "| a, b | cut | no wire |\n")


@pytest.mark.parametrize("name, site, ok", [("a", None, True), ("c", "x", True),
                                             ("c", None, False), ("a", "x", False)])
def test_the_site_table_both_ways(tmp_path, name, site, ok):
    """A cell without a site passes only with a row, a cell with one only without."""
    (tmp_path / "README.md").write_text(TABLE)
    if ok:
        assert sited(name, "cut", site, tmp_path / "README.md") == (site is not None)
    else:
        with pytest.raises(AssertionError):
            sited(name, "cut", site, tmp_path / "README.md")


@pytest.mark.parametrize("text", ["", TABLE.replace("## Faults without a site", "## Other"),
                                  TABLE.replace("| a, b | cut | no wire |", "| a, b | cut |")])
def test_a_site_table_missing_or_garbled_is_no_row(tmp_path, text):
    """No section is an error; a row cut short is no row, so a cell without a site
    fails."""
    (tmp_path / "README.md").write_text(text)
    with pytest.raises(AssertionError):
        sited("a", "cut", None, tmp_path / "README.md")


def ports(cell):
    return subckt_pins(cdl(cell), cell_name(cell))


def _lvs_of(cell, gds):
    lay, _ = extract(cell, gds)
    return lvs.run(cell, layout=lay)


LAYOUT_FAULTS = {
    "only contact of a node removed": lambda c, d: damage.only_contact(c, ports(c), d),
    "inner node cut": lambda c, d: damage.inner_cut(c, ports(c), d),
    # the labels of a cell's first two inputs trade places in a copy of its layout
    "two inputs swapped": lambda c, d: (damage.swap_labels(c, *spec(c).inputs[:2], d),
                                        spec(c).inputs[:2]) if len(spec(c).inputs) >= 2
    else None}


@pytest.fixture(scope="module")
def damaged(tmp_path_factory):
    """{(cell, fault): None (no site) or (site, LVS result of the damaged copy)}: each
    copy drawn, extracted and compared in a pool of the usable cores."""
    from concurrent.futures import ThreadPoolExecutor
    from ugdc.cells import all_cells
    from ugdc.char.engine import workers
    root = tmp_path_factory.mktemp("damaged")

    def one(job):
        cell, fault = job
        site = LAYOUT_FAULTS[fault](cell, root / cell / fault.replace(" ", "_"))
        return job, site and (site[1], _lvs_of(cell, site[0]))
    jobs = [(c, f) for c in all_cells() for f in LAYOUT_FAULTS]
    with ThreadPoolExecutor(workers()) as pool:
        return dict(pool.map(one, jobs))


def _caught(damaged, cell, fault):
    got = damaged[cell, fault]
    if sited(cell, fault, got):
        site, r = got
        assert not r.match, (site, r.messages)


def test_only_contact_of_a_node_removed_fails_lvs(cell, damaged):
    _caught(damaged, cell, "only contact of a node removed")


def test_inner_node_cut_fails_lvs(cell, damaged):
    _caught(damaged, cell, "inner node cut")


def test_two_inputs_swapped_fail_lvs(cell, damaged):
    _caught(damaged, cell, "two inputs swapped")


def _swapped_subckt(src: Path, name: str, dest: Path) -> Path:
    """A copy of netlist src whose `.subckt name` line has its first two ports swapped."""
    text = src.read_text()
    m = re.search(rf"(?im)^(\.subckt\s+{re.escape(name)}\s+)(\S+)(\s+)(\S+)", text)
    assert m, f"{src}: no .subckt {name} line"
    dest.mkdir(parents=True, exist_ok=True)
    out = dest / src.name
    out.write_text(text[:m.start()] + m.group(1) + m.group(4) + m.group(3) + m.group(2)
                   + text[m.end():])
    return out


def test_two_ports_swapped_in_the_subckt_line_fail_lvs(cell, tmp_path):
    """In the CDL's `.subckt` line and, apart, in the extracted netlist's: LVS fails and
    names both orders (netgen alone matches pins by name and passes both)."""
    name = cell_name(cell)
    first_two = " ".join(ports(cell)[:2][::-1])
    r = lvs.run(cell, schematic=_swapped_subckt(cdl(cell), name, tmp_path / "cdl"))
    assert not r.match and any("port order differs" in m and f"schematic {first_two}" in m
                               for m in r.messages), r.messages
    r = lvs.run(cell, layout=_swapped_subckt(lvs_netlist(cell), name, tmp_path / "lay"))
    assert not r.match and any("port order differs" in m and f"layout .subckt {name} {first_two} " in m
                               for m in r.messages), r.messages


def test_port_order_message_names_both_orders():
    """On the reader alone: equal orders give nothing, any other order one line with
    both."""
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        a, b = Path(d) / "a.spice", Path(d) / "b.spice"
        a.write_text(".subckt c A B C\n.ends\n")
        b.write_text(".subckt c A B C\n.ends\n")
        assert lvs.port_order(a, b, "c") == []
        b.write_text(".subckt c A C B\n.ends\n")
        assert lvs.port_order(a, b, "c") == \
            ["port order differs: layout .subckt c A B C; schematic A C B"]


# ------------------------------------------------------- the stronger cases on ls_lh_1

def _wrong_rows(pex, tag):
    """Rows of ls_lh_1's post-layout truth table at tt (PEX netlist pex) that differ
    from the Verilog model."""
    from test_char import _truth
    from ugdc import verilog
    from ugdc.char import engine
    res = {"cells": {"ls_lh_1": {"truth": engine.truth("tt", "ls_lh_1", pex, tag)}}}
    model = {tuple(sorted(i.items())): o for i, o in verilog.truth_table("ls_lh_1")}
    return [(i, o) for i, o in _truth(res, "ls_lh_1", "tt")
            if o != model[tuple(sorted(i.items()))]]


def test_cut_cross_coupled_node_fails_lvs_and_the_truth_table(tmp_path):
    # a slit across OUT's li column where its label sits, between the nfet and pfet
    # drains: parts MN2's drain from the load it cross-couples
    x, y = damage.label_at("ls_lh_1", "OUT")
    gds = damage.cut("ls_lh_1", "li", (x - 0.2, y - 0.02, x + 0.2, y + 0.02), tmp_path)
    lvs_net, pex = extract("ls_lh_1", gds)
    r = lvs.run("ls_lh_1", layout=lvs_net)
    assert not r.match
    assert any(m.startswith("Net:") and "OUT" in m for m in r.messages), r.messages
    assert _wrong_rows(pex, "fault_cut_out"), "the cut copy still shifts A correctly"


def test_hvtp_removed_from_one_pull_up_names_the_class(tmp_path):
    x0, y0, x1, y1 = damage.layer_bbox("ls_lh_1", "hvtp")   # one load's hvtp
    gds = damage.cut("ls_lh_1", "hvtp", (x0, y0, x1, y1), tmp_path)
    r = _lvs_of("ls_lh_1", gds)
    assert not r.match
    assert ("device class mismatch: layout sky130_fd_pr__pfet_01v8 vs schematic "
            "sky130_fd_pr__pfet_01v8_hvt") in r.messages, r.messages


def test_swapped_pair_inputs_fail_lvs_and_the_truth_table(tmp_path):
    """A copy of the layout whose true and complement inputs trade gate contacts: the A
    contact on the VDDL gate column, the VDDL contact on the A column."""
    gds = damage.from_source("ls_lh_1", [("x_pa = g_a + PAD_OFF", "x_pa = g_vddl - PAD_OFF"),
                                          ("x_pv = g_vddl - PAD_OFF", "x_pv = g_a + PAD_OFF")],
                             tmp_path)
    lvs_net, pex = extract("ls_lh_1", gds)
    assert not lvs.run("ls_lh_1", layout=lvs_net).match
    assert _wrong_rows(pex, "fault_swapped_inputs"), "the damaged copy still shifts A correctly"


def test_only_contact_of_the_a_node_removed_from_source_fails_lvs(tmp_path):
    """The one mcon joining A's met1 to MN2's source, left out of a copy of the source:
    MN2's source becomes a net of its own and LVS names the mismatch."""
    gds = damage.from_source("ls_lh_1", [("    cv.mcon(mn2.cx[0], M1_A)\n", "")], tmp_path)
    r = _lvs_of("ls_lh_1", gds)
    assert not r.match
    assert any(m.startswith("Net:") for m in r.messages), r.messages
