"""Planted faults in damaged copies of ls_lh_1's layout: each must be caught by LVS with
the specific failure, and a swapped or cut node also by the post-layout truth table. (The swapped pair inputs and the zero-sized device are in
test_lvs.py and test_audit.py.)"""
from ugdc import damage, lvs
from ugdc.extract import lvs_netlist


def _lvs_of(gds):
    return lvs.run("ls_lh_1", layout=lvs_netlist("ls_lh_1", gds))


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
    from ugdc.extract import extract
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
    r = _lvs_of(gds)
    assert not r.match
    assert ("device class mismatch: layout sky130_fd_pr__pfet_01v8 vs schematic "
            "sky130_fd_pr__pfet_01v8_hvt") in r.messages, r.messages


def test_swapped_pair_inputs_fail_lvs_and_the_truth_table(tmp_path):
    """A copy of the layout whose true and complement inputs trade gate contacts: the A
    contact on the VDDL gate column, the VDDL contact on the A column."""
    from ugdc.extract import extract
    gds = damage.from_source("ls_lh_1", [("x_pa = g_a + PAD_OFF", "x_pa = g_vddl - PAD_OFF"),
                                          ("x_pv = g_vddl - PAD_OFF", "x_pv = g_a + PAD_OFF")],
                             tmp_path)
    lvs_net, pex = extract("ls_lh_1", gds)
    assert not lvs.run("ls_lh_1", layout=lvs_net).match
    assert _wrong_rows(pex, "fault_swapped_inputs"), "the damaged copy still shifts A correctly"


def test_only_contact_of_a_node_removed_fails_lvs(tmp_path):
    """The one mcon joining A's met1 to MN2's source, left out of a copy: MN2's source
    becomes a net of its own and LVS names the mismatch."""
    gds = damage.from_source("ls_lh_1", [("    cv.mcon(mn2.cx[0], M1_A)\n", "")], tmp_path)
    r = _lvs_of(gds)
    assert not r.match
    assert any(m.startswith("Net:") for m in r.messages), r.messages
