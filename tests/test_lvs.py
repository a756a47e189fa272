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


def devices(cell):
    """[(name, class, {W, L})] of the cell's CDL in order, and the names of those with no
    parallel twin (same class, gate, body and source/drain pair): netgen merges parallel
    devices and sums their W, so one of a group edited alone moves the sum by a share of
    the edit only."""
    from ugdc.netlist import logical_lines
    out, groups = [], {}
    for _, s in logical_lines(cdl(cell)):
        f = s.split()
        if f[0][0].upper() not in "XM" or f[0].startswith("."):
            continue
        sizes = {k.upper(): float(v) for k, v in (x.split("=") for x in f if "=" in x)}
        out.append((f[0], f[5], sizes))
        groups.setdefault((f[5], f[2], f[4], frozenset((f[1], f[3]))), []).append(f[0])
    lone = [d for d, *_ in out if any(g == [d] for g in groups.values())]
    return out, lone


def _sized(tmp_path, cell, edits):
    """LVS of the cell's real layout against its CDL with each (device, property,
    factor) of edits: that device's W or L times factor."""
    text = cdl(cell).read_text()
    for dev, prop, factor in edits:
        m = re.search(rf"^({dev} .* {prop}=)([\d.]+)", text, re.M)
        assert m, (dev, prop)
        text = text.replace(m.group(0), f"{m.group(1)}{float(m.group(2)) * factor:.6g}", 1)
    fake = tmp_path / cdl(cell).name
    fake.write_text(text)
    return lvs.run(cell, schematic=fake)


def _scaled(cell, prop, sign, past=None):
    """Every device's prop 0.9 of its class's tolerance off (sign), and device past, if
    named, 1.1 tolerances off instead: one item just past, the rest just inside."""
    devs, _ = devices(cell)
    return [(d, prop, 1 + sign * (1.1 if d == past else 0.9) * setup_tolerance(cls)[prop.lower()])
            for d, cls, _ in devs]


SIDES = [("W", 1), ("W", -1), ("L", 1), ("L", -1)]


@pytest.mark.parametrize("prop, sign", SIDES)
def test_sizes_just_past_the_tolerance_fail(tmp_path, cell, prop, sign):
    """One device's W or L 1.1 tolerances over or under (W: the first device with no
    parallel twin, L: the last), every other device 0.9 tolerances off the same way in
    the same run: a mismatch with exactly one property error, naming that device."""
    from test_faults import sited
    _, lone = devices(cell)
    if not sited(cell, "device size just past the tolerance", lone or None):
        return
    dev = lone[0] if prop == "W" else lone[-1]
    r = _sized(tmp_path, cell, _scaled(cell, prop, sign, past=dev))
    assert not r.match
    _no_match_line(r)
    errs = [m for m in r.messages if m.startswith("property error:")]
    assert len(errs) == 1 and f":{dev[1:]}: {prop.lower()} circuit1:" in errs[0], (dev, errs)


@pytest.mark.parametrize("sign", [1, -1])
def test_sizes_just_inside_the_tolerance_match(tmp_path, cell, sign):
    """Every device's W and L 0.9 tolerances off, over or under: a match."""
    r = _sized(tmp_path, cell, _scaled(cell, "W", sign) + _scaled(cell, "L", sign))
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


# ------------------------------------------------ a check that cannot run fails

def test_netgen_missing_from_path_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(UgdcError, match="tool 'netgen' not found on PATH"):
        lvs.run("isoand_1", schematic=_copy_cdl(tmp_path, "isoand_1"))


def test_kit_setup_missing_is_an_error(tmp_path, monkeypatch):
    """Under PDK_ROOT=nokit the kit's netgen setup is not there: one line naming it."""
    monkeypatch.setenv("PDK_ROOT", "nokit")
    with pytest.raises(UgdcError) as e:
        lvs.run("isoand_1", schematic=_copy_cdl(tmp_path, "isoand_1"))
    assert "\n" not in str(e.value) and "sky130A_setup.tcl" in str(e.value), e.value


def _copy_cdl(tmp_path, cell):
    dest = tmp_path / "cdl" / cdl(cell).name
    dest.parent.mkdir(exist_ok=True)
    dest.write_text(cdl(cell).read_text())
    return dest


def _fake_netgen(tmp_path, monkeypatch, report: str, status=0):
    """netgen replaced on PATH by a script that writes report as its output (its last
    argument) and exits with status: a netgen that stopped half-way or wrote garbage."""
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    (tmp_path / "report.txt").write_text(report)
    script = bin_ / "netgen"
    script.write_text(f'#!/bin/sh\ncp "{tmp_path / "report.txt"}" "$6"\nexit {status}\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_}:{os.environ['PATH']}")


@pytest.mark.parametrize("report", ["", "Subcircuit summary:\nCircuit 1 contains 6 devices\n",
                                    "Netlists match uniquely.\n"])
def test_a_report_without_its_verdict_is_an_error(tmp_path, monkeypatch, report):
    """An empty report, one cut before netgen's final verdict and one with a match line
    but no verdict: an error naming the report, never a match or a mismatch."""
    _fake_netgen(tmp_path, monkeypatch, report)
    with pytest.raises(UgdcError, match="netgen's report has no verdict"):
        lvs.run("isoand_1", schematic=_copy_cdl(tmp_path, "isoand_1"))


def test_a_current_report_truncated_is_an_error_not_reused(tmp_path, monkeypatch):
    """A report read back because it is current is held to its verdict too: cut before
    the verdict, it is an error (the cell's own netlists, copied, as `ugdc lvs` reads)."""
    import shutil
    lay = tmp_path / lvs_netlist("isoand_1").name
    shutil.copy2(lvs_netlist("isoand_1"), lay)
    sch = _copy_cdl(tmp_path, "isoand_1")
    monkeypatch.setattr(lvs, "lvs_netlist", lambda cell: lay)
    monkeypatch.setattr(lvs, "cdl", lambda cell: sch)
    r = lvs.run("isoand_1")
    assert r.match and r.path.parent == tmp_path
    text = r.path.read_text()
    r.path.write_text(text[:text.index("Final result")])
    assert os.stat(r.path).st_mtime_ns >= os.stat(lay).st_mtime_ns   # still current
    with pytest.raises(UgdcError, match="netgen's report has no verdict"):
        lvs.run("isoand_1")


def test_netgen_that_crashes_after_a_whole_report_is_an_error(tmp_path, monkeypatch):
    """A report with a match verdict from a netgen that exits non-zero: an error."""
    _fake_netgen(tmp_path, monkeypatch, "Final result: Circuits match uniquely.\n", status=139)
    with pytest.raises(UgdcError, match="netgen exit 139"):
        lvs.run("isoand_1", schematic=_copy_cdl(tmp_path, "isoand_1"))
