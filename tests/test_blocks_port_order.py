"""Block LVS sees the top cell's port order (ugdc.block.netlvs): netgen matches a top
cell's pins by name, so a schematic whose module header has two ports swapped passes
netgen, yet a netlist placing the block by position is wired wrong. The extraction takes
the schematic's order; the check compares the layout's `.subckt` line with it. The first
and the UPF block here, on the extraction and schematic their own LVS test left (this
file runs after tests/test_block.py and tests/test_block_upf.py); orfs_user's case is in
tests/test_orfs.py. No flow and no extraction runs: netgen on a copy of the schematic."""
from pathlib import Path

from block_plants import swap_ports
from ugdc import block
from ugdc.block.common import FIRST, Design
from ugdc.errors import UgdcError
from ugdc.upfblock import BASE


def assert_swapped_ports_fail(design: Design, schematic: Path, tmp_path):
    """As extracted, the layout's top `.subckt` line is the schematic's order; a copy of
    the schematic with its first two ports swapped fails LVS with one message naming
    both orders, though netgen alone matches it by name."""
    lay = design.out_dir() / "lvs" / "layout" / f"{design.name}.spice"
    for f in (schematic, lay):
        if not f.is_file():
            raise UgdcError(f"{f} missing: run the design's LVS test first")
    ports = block.verilog_ports(schematic, design.name)
    assert block.port_order(lay, ports, design.name) == [], "the extraction's own order"
    first, second = ports[0], next(p for p in ports if p.split("[")[0] != ports[0])
    bad = swap_ports(schematic, design.name, first.split("[")[0],
                           second.split("[")[0], tmp_path / "ports_swapped.v")
    swapped = block.verilog_ports(bad, design.name)
    assert sorted(swapped) == sorted(ports) and swapped != ports
    r = block.lvs(verilog=bad, layout=lay, design=design)
    assert not r.match
    assert "Circuits match uniquely" in r.report.read_text()      # netgen alone passes it
    order = [m for m in r.messages if m.startswith("port order differs")]
    assert order == [f"port order differs: layout .subckt {design.name} {' '.join(ports)}; "
                     f"schematic {' '.join(swapped)}"], r.messages


def test_first_block_lvs_catches_two_ports_swapped(tmp_path):
    assert_swapped_ports_fail(FIRST, FIRST.out_dir() / "lvs" / f"{FIRST.name}.pwr.v", tmp_path)


def test_upf_block_lvs_catches_two_ports_swapped(tmp_path):
    assert_swapped_ports_fail(BASE, BASE.out_dir() / "lvs" / f"{BASE.name}.flat.pwr.v",
                              tmp_path)
