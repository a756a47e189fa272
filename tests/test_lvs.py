"""netgen LVS of each cell against its hand-written CDL, and planted faults it must catch."""
from ugdc import cell_name, lvs
from ugdc.extract import cdl, lvs_netlist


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
    r = _with_schematic(tmp_path, "ls_lh_1", "XMN2 OUT VDDL A", "XMN2 OUT A VDDL")
    assert not r.match


def test_lvs_names_device_class_mismatch(tmp_path):
    r = _with_schematic(tmp_path, "ls_lh_1",
                        "XMP1 P1 OUTB VPWR VPB sky130_fd_pr__pfet_01v8_hvt",
                        "XMP1 P1 OUTB VPWR VPB sky130_fd_pr__pfet_01v8")
    assert not r.match
    assert ("device class mismatch: layout sky130_fd_pr__pfet_01v8_hvt vs schematic "
            "sky130_fd_pr__pfet_01v8") in r.messages, r.messages
