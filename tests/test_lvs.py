"""netgen LVS of each cell against its hand-written CDL, and planted faults it must catch;
the CDL audited before netgen; property errors named with both values; no match line
under a mismatch; the report path printed; a report reused only while it is current."""
import os
import re
from pathlib import Path

import pytest

from ugdc import cell_name, cli, lvs, paths
from ugdc.errors import UgdcError
from ugdc.extract import cdl, lvs_netlist

CASES = Path(__file__).parent / "cases" / "lvs"


def _no_match_line(r):
    """A mismatch's messages never carry netgen's match verdict."""
    bad = [m for m in r.messages if "match uniquely" in m.lower() or "equivalent" in m]
    assert not bad, bad


def test_lvs_matches(cell):
    r = lvs.run(cell)
    assert r.match, r.messages


def test_lvs_netlist_is_hierarchical(cell):
    text = lvs_netlist(cell).read_text()
    assert f".subckt {cell_name(cell)}" in text and "/" not in text.split(".subckt")[1].split()[0]


def _with_schematic(tmp_path, cell, old, new):
    """LVS of the real layout against an edited copy of the CDL."""
    text = cdl(cell).read_text()
    assert old in text
    fake = tmp_path / cdl(cell).name
    fake.write_text(text.replace(old, new))
    return lvs.run(cell, schematic=fake)


def test_lvs_catches_swapped_pair_inputs(tmp_path):
    # the true input on the complement's device and back: MN1 gated by VDDL, MN2 by A
    r = _with_schematic(tmp_path, "ls_lh_1", "XMN1 OUTB A VGND", "XMN1 OUTB VDDL VGND")
    assert not r.match
    _no_match_line(r)
    r = _with_schematic(tmp_path, "ls_lh_1", "XMN2 OUT VDDL A", "XMN2 OUT A VDDL")
    assert not r.match
    _no_match_line(r)


def test_lvs_names_device_class_mismatch(tmp_path):
    r = _with_schematic(tmp_path, "ls_lh_1",
                        "XMP1 P1 OUTB VPWR VPB sky130_fd_pr__pfet_01v8_hvt",
                        "XMP1 P1 OUTB VPWR VPB sky130_fd_pr__pfet_01v8")
    assert not r.match
    assert ("device class mismatch: layout sky130_fd_pr__pfet_01v8_hvt vs schematic "
            "sky130_fd_pr__pfet_01v8") in r.messages, r.messages


def test_lvs_names_property_error_with_both_values(tmp_path):
    """A W mismatch: netgen still says 'Circuits match uniquely'; ours says MISMATCH and
    names the device and both widths, and nothing else claims a match."""
    r = _with_schematic(tmp_path, "ls_lh_1",
                        "XMN1 OUTB A VGND VNB sky130_fd_pr__nfet_01v8 W=1.00",
                        "XMN1 OUTB A VGND VNB sky130_fd_pr__nfet_01v8 W=4.00")
    assert not r.match
    assert any(m.startswith("property error:") and "MN1" in m
               and "w circuit1: 1 circuit2: 4" in m for m in r.messages), r.messages
    _no_match_line(r)
    assert r.path.parent == tmp_path      # beside the edited schematic, not in build/


def setup_tolerance(device: str) -> dict:
    """{property: relative tolerance} netgen applies to a device class, read from the
    kit's netgen setup (the `foreach dev $devices` block whose list holds the device):
    `property "-circuit1 $dev" tolerance {w 0.01} {l 0.01}`."""
    text = paths.netgen_setup().read_text()
    for block in text.split("set devices {}")[1:]:
        if re.search(rf"^lappend devices {re.escape(device)}$", block, re.M):
            m = re.search(r'property "-circuit1 \$dev" tolerance ((?:\{\w+ [\d.]+\}\s*)+)', block)
            return {k: float(v) for k, v in re.findall(r"\{(\w+) ([\d.]+)\}", m.group(1))}
    raise AssertionError(f"{device}: no tolerance in {paths.netgen_setup()}")


def _sized(tmp_path, edits):
    """LVS of ls_lh_1's real layout against its CDL with each (device, property, factor)
    of edits: that device's W or L times factor."""
    text = cdl("ls_lh_1").read_text()
    for dev, prop, factor in edits:
        m = re.search(rf"^({dev} .* {prop}=)([\d.]+)", text, re.M)
        assert m, (dev, prop)
        text = text.replace(m.group(0), f"{m.group(1)}{float(m.group(2)) * factor:.6g}")
    fake = tmp_path / cdl("ls_lh_1").name
    fake.write_text(text)
    return lvs.run("ls_lh_1", schematic=fake)


def _tol(prop):
    """netgen's tolerance of one property, the same for both device classes edited."""
    tols = {setup_tolerance(d)[prop.lower()] for d in ("sky130_fd_pr__nfet_01v8",
                                                      "sky130_fd_pr__pfet_01v8_hvt")}
    assert len(tols) == 1, tols
    return tols.pop()


def test_sizes_just_past_the_tolerance_fail(tmp_path):
    """W and L 1.1 tolerances over and under (each on a device of its own, one netgen
    run): each is a property error naming its device, and the result a mismatch; the
    devices 0.9 tolerances off in the same run are named in none."""
    w, l = _tol("W"), _tol("L")
    r = _sized(tmp_path, [("XMN1", "W", 1 + 1.1 * w), ("XMN2", "W", 1 - 1.1 * w),
                          ("XMP1", "L", 1 + 1.1 * l), ("XMP2", "L", 1 - 1.1 * l),
                          ("XMN3", "W", 1 + 0.9 * w), ("XMP3", "L", 1 - 0.9 * l)])
    assert not r.match
    _no_match_line(r)
    errs = [m for m in r.messages if m.startswith("property error:")]
    for dev, prop in (("MN1", "w"), ("MN2", "w"), ("MP1", "l"), ("MP2", "l")):
        assert [e for e in errs if f":{dev}: {prop} circuit1:" in e], (dev, prop, errs)
    assert not [e for e in errs if ":MN3:" in e or ":MP3:" in e], errs
    assert len(errs) == 4, errs


def test_sizes_just_inside_the_tolerance_match(tmp_path):
    w, l = _tol("W"), _tol("L")
    r = _sized(tmp_path, [("XMN1", "W", 1 + 0.9 * w), ("XMN2", "W", 1 - 0.9 * w),
                          ("XMP1", "L", 1 + 0.9 * l), ("XMP2", "L", 1 - 0.9 * l)])
    assert r.match, r.messages


def test_messages_of_a_report_with_property_errors():
    """On netgen's text alone: both values kept, the match lines dropped; a matching
    report gives only its verdict."""
    rep = ("Netlists match uniquely with property errors.\n"
           "sky130_fd_pr__nfet_01v8:4 vs. sky130_fd_pr__nfet_01v8:MN1:\n"
           " w circuit1: 1.12   circuit2: 4.48   (delta=120%, cutoff=1%)\n\n"
           "Cell pin lists are equivalent.\nFinal result: Circuits match uniquely.\n"
           "Property errors were found.\n")
    msgs = lvs.netgen_messages(rep, matched=False)
    assert msgs == ["property error: sky130_fd_pr__nfet_01v8:4 vs. sky130_fd_pr__nfet_01v8:MN1: "
                    "w circuit1: 1.12 circuit2: 4.48 (delta=120%, cutoff=1%)"], msgs
    assert lvs.netgen_messages(rep.replace("Property errors were found.", ""), matched=True) \
        == ["Final result: Circuits match uniquely."]


@pytest.mark.parametrize("case, why", [("no_ends.cdl", "has no .ends"),
                                       ("empty_l.cdl", "bad parameter 'L='")])
def test_cdl_audited_before_netgen(case, why, monkeypatch):
    """A CDL the auditor rejects stops LVS in one line naming file and line; netgen is
    never started."""
    monkeypatch.setattr(lvs, "_netgen", lambda *a: pytest.fail("netgen was started"))
    with pytest.raises(UgdcError) as e:
        lvs.run("ls_lh_1", schematic=CASES / case)
    msg = str(e.value)
    assert "\n" not in msg and why in msg and f"{case}:" in msg, msg
    assert "LVS not run" in msg


def test_whole_cdl_without_ends_rejected(tmp_path, monkeypatch):
    """The real CDL with its .ENDS removed (netgen would match it) is rejected too."""
    monkeypatch.setattr(lvs, "_netgen", lambda *a: pytest.fail("netgen was started"))
    text = cdl("ls_lh_1").read_text()
    assert ".ENDS" in text
    fake = tmp_path / cdl("ls_lh_1").name
    fake.write_text(text.replace(".ENDS", ""))
    with pytest.raises(UgdcError, match="has no .ends"):
        lvs.run("ls_lh_1", schematic=fake)


def test_cli_prints_report_path_and_reuses_current_report(capsys):
    """`ugdc lvs` names the report; a second run reads the report back (netgen not run)
    while it is no older than the netlist and the CDL, and runs netgen once the netlist
    is newer."""
    assert cli.main(["lvs", "tap_vddl"]) == 0
    rep = lvs_netlist("tap_vddl").with_suffix(".netgen.txt")
    assert f"(report {cli._rel(rep)})" in capsys.readouterr().out
    t0 = rep.stat().st_mtime_ns
    assert cli.main(["lvs", "tap_vddl"]) == 0
    assert rep.stat().st_mtime_ns == t0, "a current report was made again"
    net = lvs_netlist("tap_vddl")
    os.utime(rep, ns=(t0, net.stat().st_mtime_ns - 10**9))   # older than the netlist
    assert cli.main(["lvs", "tap_vddl"]) == 0
    assert rep.stat().st_mtime_ns > net.stat().st_mtime_ns - 10**9, "a stale report was read"
