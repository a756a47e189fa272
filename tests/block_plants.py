"""Planted copies of a routed design's results, shared by the block tests (test_block,
test_block_upf, test_orfs): the router's log and DRC report with one violation, and the
final GDS with shapes just past and just inside two rules; a netlist with two nets or two
ports swapped. Every copy goes under the
test's tmp_path; the design's own results are only read."""
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk

from garble import path_without

from ugdc import drc, paths, tech
from ugdc.block.common import Design
from ugdc.errors import UgdcError
from ugdc.fsio import write_text_atomic

# A DRC report entry as the detailed router writes it (one violation)
DRC_ENTRY = ("violation type: Short\n"
             "\tsrcs: net_a net_b\n"
             "\tbbox = ( 10.0, 10.0 ) - ( 10.1, 10.1 ) on Layer met1\n")


def grid_dbu(design: Design) -> int:
    """The manufacturing grid (ugdc.tech) in the routed design's database units (its
    6_final.def's UNITS line)."""
    head = design.final("6_final.def").read_text()[:2000]
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", head).group(1))
    return round(tech.rules().grid * dbu)


def _where(design: Design, tmp_path) -> Design:
    # an absolute WORK_HOME: Design.out_dir() is paths.BUILD / work, which is work itself
    return Design(design.name, design.config, str(tmp_path / "planted"), design.make_vars)


def route_copy(design: Design, tmp_path, last: int = None, listed: int = 0) -> Design:
    """A Design whose router log and DRC report are copies of design's, the log's last
    iteration count set to `last` (None: as routed) and `listed` violations added to the
    report."""
    dest = _where(design, tmp_path)
    log = design.logs() / "5_2_route.log"
    rpt = design.reports() / "5_route_drc.rpt"
    dest.logs().mkdir(parents=True, exist_ok=True)
    dest.reports().mkdir(parents=True, exist_ok=True)
    text = log.read_text()
    if last is not None:
        counts = list(re.finditer(r"Number of violations = (\d+)", text))
        m = counts[-1]
        text = text[:m.start(1)] + str(last) + text[m.end(1):]
    (dest.logs() / "5_2_route.log").write_text(text)
    (dest.reports() / "5_route_drc.rpt").write_text(
        (rpt.read_text() if rpt.is_file() else "") + DRC_ENTRY * listed)
    return dest


def router_controls(design: Design, tmp_path):
    """(copy as routed, last iteration 1, one violation listed): three Designs."""
    return (route_copy(design, tmp_path / "as_routed"),
            route_copy(design, tmp_path / "last_one", last=1),
            route_copy(design, tmp_path / "listed_one", listed=1))


# ---- the final GDS with planted shapes ---------------------------------------------------

# (rule as the decks name it: Magic's text ends "(met1.2)", KLayout's category "m1.2")
PLANTED_RULES = {"met1 spacing": r"\bm(et)?1\.2\b", "met2 spacing": r"\bm(et)?2\.2\b"}
# the cases: both layers' pairs just past together, and each layer's alone
CASES = (tuple(PLANTED_RULES),) + tuple((n,) for n in PLANTED_RULES)


def _plant(cell, x, y, past=tuple(PLANTED_RULES), at=True):
    """Into cell at (x, y), 20 um apart: for each layer's rule in `past`, two 1 um squares
    one grid step closer than the layer's spacing rule, and (at) for met1 and met2 both,
    two exactly at the rule (rules and grid from ugdc.tech, PDKMaster's sky130)."""
    r, lay = tech.rules(), tech.layers()
    g = r.grid
    layers = (("met1 spacing", lay["m1"], r.m1_sp), ("met2 spacing", lay["m2"], r.m2_sp))
    for j, (rule, layer, space) in enumerate(layers):
        for k, s in enumerate((space - g, space)):
            if (k == 0 and rule not in past) or (k == 1 and not at):
                continue
            ax = x + 40 * j + 20 * k
            for bx in (ax, ax + 1.0 + s):
                cell.add(gdstk.rectangle((bx, y), (bx + 1.0, y + 1.0), layer=layer[0],
                                         datatype=layer[1]))


def gds_copy(design: Design, tmp_path, past=tuple(PLANTED_RULES)):
    """(a copy of design's 6_final.gds whose top cell also holds _plant()'s shapes, 20 um
    below the block: the just-past pairs of the rules in `past`, both layers' pairs at
    their rules; a small GDS of those just-past pairs alone, cell "plant")."""
    g = tech.rules().grid
    lib = gdstk.read_gds(str(design.final("6_final.gds")))
    top = next(c for c in lib.top_level() if c.name == design.name)
    (x0, y0), _ = top.bounding_box()
    _plant(top, round(x0 / g) * g, round((y0 - 20) / g) * g, past)
    d = tmp_path / "planted_gds"
    d.mkdir(parents=True, exist_ok=True)
    out = d / f"{design.name}.gds"
    lib.write_gds(str(out))
    ref = gdstk.Library()
    _plant(ref.new_cell("plant"), 0, 0, past, at=False)
    (d / "ref").mkdir(exist_ok=True)
    ref.write_gds(str(d / "ref" / "plant.gds"))
    return out, d / "ref" / "plant.gds"


def _counts(total, rules) -> tuple:
    return total, {name: sum(n for why, n in rules.items() if re.search(rx, why))
                   for name, rx in PLANTED_RULES.items()}


def planted_gds_run(design: Design, tmp_path, past=tuple(PLANTED_RULES)) -> tuple:
    """(Magic's and KLayout's counts on the copy of design's routed GDS planted with the
    just-past pairs of the rules in `past`, Magic's on those pairs alone)."""
    gds, ref = gds_copy(design, tmp_path, past)
    return (_counts(*drc.magic(gds, design.name)), _counts(*drc.klayout(gds, design.name)),
            _counts(*drc.magic(ref, "plant")))


def planted_gds_runs(design: Design, tmp_path) -> dict:
    """{case: planted_gds_run()} for every case of CASES, the cases run side by side on
    the usable cores (each deck run is a process of its own)."""
    def one(past):
        return past, planted_gds_run(design, tmp_path / "_".join(p.split()[0] for p in past),
                                     past)
    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as ex:
        return dict(ex.map(one, CASES))


def assert_case_caught(run: tuple, past: tuple):
    """In the copy of the routed GDS with the just-past pairs of the rules in `past`
    (and both layers' pairs exactly at their rules), each deck finds each of those rules
    (so the gate, count == 0, fails) and nothing else; the pairs at the rule add nothing:
    KLayout counts one per violation, so exactly one for each rule past and none for the
    other; Magic counts error boxes (two for one spacing violation), so exactly what it
    counts in the just-past pairs alone (a small GDS; Magic only, KLayout's start-up
    alone costs seconds)."""
    magic, klayout, alone = run
    want = {n: int(n in past) for n in PLANTED_RULES}
    assert alone[0] == sum(alone[1].values()) and \
        {n: c > 0 for n, c in alone[1].items()} == {n: bool(w) for n, w in want.items()}, alone
    assert magic == alone, (magic, alone)
    assert klayout == (len(past), want), klayout


def assert_planted_gds_caught(design: Design, tmp_path, past=tuple(PLANTED_RULES)):
    """assert_case_caught() on one case run here (both rules past by default)."""
    assert_case_caught(planted_gds_run(design, tmp_path, past), past)


# ---- the block's GDS DRC on garbled input ------------------------------------------------

GARBLES = ["gds cut short", "magic result cut short", "klayout report cut short",
           "magic missing from PATH"]


def assert_garbled_gds_drc_fails(design: Design, tmp_path, how: str, monkeypatch):
    """garbled_gds_drc(): a one-line error, never a count of 0."""
    from ugdc.errors import UgdcError
    try:
        garbled_gds_drc(design, tmp_path, how, monkeypatch)
    except UgdcError as e:
        assert "\n" not in str(e), e
        return
    raise AssertionError(f"{how}: the block's GDS DRC gave a result")


def garbled_gds_drc(design: Design, tmp_path, how: str, monkeypatch):
    """block.gds_drc on a copy of design under tmp_path with one input garbled: the routed
    GDS cut short; Magic's result or KLayout's report (the design's own, current, beside
    an identical GDS copy, so it is read back, not run again) cut short; or Magic missing
    from PATH. Returns what gds_drc returns (the test wants it to raise)."""
    from ugdc.block import gds_drc
    gds = design.final("6_final.gds").read_bytes()
    dest = _where(design, tmp_path)
    dest.results().mkdir(parents=True)
    (dest.results() / "6_final.gds").write_bytes(gds[:len(gds) // 2] if how == "gds cut short"
                                                 else gds)
    if how in ("magic result cut short", "klayout report cut short"):
        gds_drc(design)              # the design's own results, current (read back if so)
        d = dest.out_dir() / "drc"
        d.mkdir(parents=True)
        (d / f"{design.name}.gds").write_bytes(gds)
        for src in drc.reports(design.out_dir() / "drc" / f"{design.name}.gds"):
            text = src.read_text()             # written after the GDS copy: current
            cut = how.startswith("magic") == src.name.endswith(".magic_drc.txt")
            (d / src.name).write_text(text[:len(text) // 2] if cut else text)
    if how == "magic missing from PATH":
        monkeypatch.setenv("PATH", path_without("magic", tmp_path))
    return gds_drc(dest)


# ---- a block check's own inputs garbled --------------------------------------------------

def first_line(out: str, prefix: str) -> str:
    return next(l for l in out.splitlines() if l.startswith(prefix))


def cut_field(out: str, prefix: str) -> str:
    """out with the first line starting with prefix one field shorter."""
    line = first_line(out, prefix)
    return out.replace(line, line.rsplit(" ", 1)[0], 1)


def dropped(out: str, prefix: str, times: int = 0) -> str:
    """out without the first line starting with prefix (times > 0: that line `times`
    times more instead)."""
    line = first_line(out, prefix) + "\n"
    return out.replace(line, line * (1 + times), 1) if times else out.replace(line, "", 1)


def odb_cut_short(design: Design, tmp_path, monkeypatch):
    """design's 6_final.odb cut in half, where design reads it once paths.BUILD is
    tmp_path (set here, so the check also writes there): its path."""
    data = design.final("6_final.odb").read_bytes()
    monkeypatch.setattr(paths, "BUILD", tmp_path)
    design.results().mkdir(parents=True)
    odb = design.results() / "6_final.odb"
    odb.write_bytes(data[:len(data) // 2])
    return odb


# ---- damaged copies of a block's netlist ------------------------------------------------

def swap_nets(src: Path, a: str, b: str, dest: Path) -> Path:
    """A copy of a Verilog netlist with every connection to nets a and b exchanged: the
    LVS and simulation checks must fail it."""
    text = src.read_text()
    tok = "\0UGDC\0"
    for x, y in ((a, tok), (b, a), (tok, b)):
        text = text.replace(f"({x})", f"({y})")
    if text == src.read_text():
        raise UgdcError(f"no connection to {a} or {b} in {src.name}")
    write_text_atomic(dest, text)
    return dest


def swap_ports(src: Path, top: str, a: str, b: str, dest: Path) -> Path:
    """A copy of a Verilog netlist with ports a and b exchanged in module top's header,
    every connection as it was: the port order check must fail it."""
    text = src.read_text()
    m = re.search(rf"^\s*module\s+{re.escape(top)}\s*\((.*?)\)\s*;", text, re.S | re.M)
    names = [x.strip() for x in m.group(1).split(",")] if m else []
    if a not in names or b not in names:
        raise UgdcError(f"{src.name}: no ports {a} and {b} in module {top}'s header")
    i, j = names.index(a), names.index(b)
    names[i], names[j] = b, a
    write_text_atomic(dest, text[:m.start(1)] + ", ".join(names) + text[m.end(1):])
    return dest
