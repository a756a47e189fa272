"""Magic drc(full) and the kit's KLayout deck: zero errors between taps and in the
abutment array, whose rows are read back from its GDS to hold every pair of cell edges;
and controls at the rules themselves. Four planted faults, far apart in one layout, each
one manufacturing-grid step past its rule (an li1 width, an li1 spacing, an m1 enclosure
of a via, a via spacing), must each be caught by its own rule in both decks, between
taps and in the array; each one alone past its rule, the other three exactly at theirs,
is caught by its rule only; the same shapes exactly at the rules must pass. Every cell
gets one spacing between its own shapes cut one grid step below the rule: each copy is
caught by that rule alone in both decks, read per instance; at the rule no copy is
flagged. The rule values are read by name from the kit's KLayout deck, Magic's names of
the same rules from its tech file. The verdict needs both decks clean; a failed DRC
leaves no test layout behind; a current result is read back, a stale one is not; a
result cut short or garbled, a missing tool or kit, is an error, never a count of 0."""
import math
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import gdstk
import pytest

from ugdc import benches, cell_name, drc, paths, tech, template
from ugdc.cells import all_cells
from ugdc.char.engine import workers
from ugdc.errors import UgdcError

GRID = tech.rules().grid          # the manufacturing grid (PDKMaster's, 0.005 um)
ARRAY_PARTS = 2    # the abutment array in two layouts: two shorter deck runs side by side


def all_cells_array() -> list:
    """The abutment array of every cell: its layouts."""
    return benches.abutment_arrays(all_cells(), "drc_array", ARRAY_PARTS)


def both_decks(gds, top):
    """Magic's and KLayout's results on one layout, one after the other (the layout's
    folder is one run's at a time)."""
    return drc.magic(gds, top), drc.klayout(gds, top)


def taps_layout():
    """Every cell between two kit taps, apart from each other, in one layout: (its GDS,
    {cell's GDS name: its box}); one run of each deck, read per cell (per_instance)."""
    return benches.each_between_taps([benches._own(c) for c in all_cells()], "drc_taps_all")


@pytest.fixture(scope="module", autouse=True)
def decks_in_a_pool():
    """Both decks on the abutment array's layouts and on the layout of every cell between
    taps, in a pool of the usable cores, one layout a job; the tests below read the
    results back (drc keeps a result no older than its layout and deck) and name a
    failing layout."""
    jobs = [(g, g.stem) for g in all_cells_array()]
    jobs.append((taps_layout()[0], "drc_taps_all"))

    def run(job):
        try:
            both_decks(*job)
        except Exception:
            pass                  # the layout's own test runs the deck again and reports it
    with ThreadPoolExecutor(workers()) as pool:
        list(pool.map(run, jobs))


@pytest.fixture(scope="module")
def between_taps():
    """({cell's GDS name: box}, Magic's errors, KLayout's errors) of the layout of every
    cell between taps."""
    g, boxes = taps_layout()
    return (boxes, *drc.located(g, g.stem))


def test_between_taps_magic(cell, between_taps):
    """No Magic error in the cell's place, nor outside every cell's place."""
    boxes, magic, _ = between_taps
    got = per_instance(boxes, magic)
    assert not got.get(cell_name(cell)) and None not in got, got


def test_between_taps_klayout(cell, between_taps):
    boxes, _, klayout = between_taps
    got = per_instance(boxes, klayout)
    assert not got.get(cell_name(cell)) and None not in got, got


def test_array_of_all_cells():
    """Every pair of cell edges of the library abutting (test_array_holds_every_edge_pair),
    each cell beside kit inv_1/dfxtp_1 and taps, in rows and their MX twins: no error."""
    counts = {g.stem: both_decks(g, g.stem) for g in all_cells_array()}
    assert all(drc.clean(*c) for c in counts.values()), counts


# ---------------------------------------------------------------- the array's pairs

def placed_rows(layouts) -> dict:
    """{(layout, row's bottom y, MX): [(x0, x1, cell, MY)] in x order} of the top cells'
    placements, read from the GDS files (each top cell named as its file)."""
    h = template.load().height
    rows = {}
    for gds in layouts:
        cell = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == gds.stem)
        for r in cell.references:
            my = math.isclose(abs(r.rotation), math.pi)     # MY alone, or with MX (R180)
            mx = bool(r.x_reflection) != my
            w = benches._width(r.cell)
            x0 = round(r.origin[0] - (w if my else 0), 3)
            key = (gds.stem, round(r.origin[1] - (h if mx else 0), 3), mx)
            rows.setdefault(key, []).append((x0, round(x0 + w, 3), r.cell.name, my))
    return {k: sorted(v) for k, v in rows.items()}


def held_pairs(rows) -> dict:
    """{MX: {frozenset of the two touching edges, (cell, "L" | "R")}} of every two cells
    side by side in rows; a row with a gap between two cells is an error."""
    held = {False: set(), True: set()}
    for (_, y, mx), row in rows.items():
        for (_, a1, a, a_my), (b0, _, b, b_my) in zip(row, row[1:]):
            assert a1 == b0, f"a gap in the row at y={y} between {a} and {b}"
            held[mx].add(frozenset({(a, "L" if a_my else "R"), (b, "R" if b_my else "L")}))
    return held


def missing_pairs(rows, cells) -> dict:
    """{MX: the pairs of the cells' edges no two cells of rows make}."""
    edges = [(cell_name(c), side) for c in cells for side in "LR"]
    want = {frozenset({a, b}) for a in edges for b in edges}
    held = held_pairs(rows)
    return {mx: want - held[mx] for mx in (False, True)}


def test_array_holds_every_edge_pair():
    """In the R0 rows and again in their MX twins, each cell's left and right edge
    touches each edge of every cell, its own included; every cell edge touches a kit
    inv_1 or dfxtp_1; rows have no gaps, and every R0 row has its MX twin on top, the
    same cells in the same places."""
    rows = placed_rows(all_cells_array())
    assert missing_pairs(rows, all_cells()) == {False: set(), True: set()}
    h = template.load().height
    twins = {(g, round(y + h, 3), True) for g, y, mx in rows if not mx}
    assert twins == {k for k in rows if k[2]}
    assert all(rows[g, y, False] == rows[g, round(y + h, 3), True] for g, y, mx in rows
               if not mx)
    kit = set(benches.KIT_MIX)
    for mx, pairs in held_pairs(rows).items():
        beside_kit = {e for p in pairs if {c for c, _ in p} & kit for e in p}
        assert {(cell_name(c), s) for c in all_cells() for s in "LR"} <= beside_kit, mx


def test_an_array_without_one_placement_misses_its_pairs():
    """One cell taken out of the middle of a run (between two cells of ours): exactly
    the two pairs it made are missing, in the rows it was taken from."""
    rows = placed_rows(all_cells_array())
    key = min(k for k in rows if not k[2])
    row = rows[key]
    own = {cell_name(c) for c in all_cells()}
    ours = [k for k in range(1, len(row) - 1) if all(row[j][2] in own for j in (k - 1, k, k + 1))]
    k = ours[len(ours) // 2]
    made = held_pairs({key: row[k - 1:k + 2]})[False]
    w = row[k][1] - row[k][0]
    rows[key] = row[:k] + [(round(x0 - w, 3), round(x1 - w, 3), n, my)
                           for x0, x1, n, my in row[k + 1:]]
    assert len(made) == 2 and missing_pairs(rows, all_cells()) == {False: made, True: set()}


# ---------------------------------------------------------------- the rules' own limits

def deck_rule(name: str) -> float:
    """A rule's value (um) as the kit's KLayout deck states it in the rule's description,
    `.output("li.3", "li.3 : min. li spacing ... : 0.17um")`; a rule whose own check has
    no value (via.1a: rectangular) is read from its `_a` check (via.1a_a: min. width)."""
    text = paths.klayout_deck().read_text()
    m = re.search(rf'\.output\("{re.escape(name)}(?:_a)?",\s*"[^"]*?:\s*([\d.]+)um', text)
    assert m, f"no rule {name} with a value in {paths.klayout_deck().name}"
    return float(m.group(1))


def magic_rules() -> dict:
    """Magic's rule names (the parenthesis closing each message of its tech file's drc
    section) -> the rule's value in um (its tech states nm)."""
    text = paths.magic_tech().read_text().replace("\\\n", " ")
    sect = re.search(r"^drc\n(.*?)^end", text, re.S | re.M).group(1)
    out = {}
    for line in sect.splitlines():
        m = re.match(r'\s*(width|spacing|surround)\s+([^"]*)"[^"]*\(([^()]+)\)"', line)
        if m:
            nums = [t for t in m.group(2).split() if t.isdigit()]
            out.setdefault(m.group(3).strip(), int(nums[-1]) / 1000)
    return out


def magic_name(why: str) -> str:
    """Magic's rule name: the parenthesis closing its message."""
    return re.search(r"\(([^()]+)\)$", why).group(1)


# each planted fault: the KLayout rule that must catch it, and the Magic rule that does
# (Magic reads a via with its m1 enclosure as one contact, so its via rules are sums of
# the deck's: the contact's spacing is via.2 less two via.4a, and m1 short of via.4a on
# one side leaves the contact short of via.5a's extra overlap in either direction)
PLANTED = {"li.1": "li.1", "li.3": "li.3", "via.4a": "via.5a - via.4a",
           "via.2": "via.2 - 2 * via.4a"}


def test_both_decks_hold_the_same_limits():
    """Magic's value of each planted rule is the deck's (its via rules the deck's sums)."""
    magic = magic_rules()
    for rule, name in PLANTED.items():
        formula = re.sub(r"[a-z]+\.\w+", lambda m: repr(deck_rule(m.group(0))), name)
        assert magic[name] == pytest.approx(eval(formula), abs=1e-9), (rule, name, formula)


def _rect(cell, layer, x0, y0, x1, y1):
    ln, dt = tech.layers()[layer]
    cell.add(gdstk.rectangle((round(x0, 4), round(y0, 4)), (round(x1, 4), round(y1, 4)),
                             layer=ln, datatype=dt))


def plant(cell, past: dict):
    """The four shapes, each past[rule] um under its rule (0: exactly at it), in squares
    of their own 4 um apart, 3 um above everything the cell holds."""
    (x, _), (_, y) = cell.bounding_box()
    x, y = x + 1.0, y + 3.0
    li_w, li_s = deck_rule("li.1"), deck_rule("li.3")
    v, enc, enc2, v_s = deck_rule("via.1a"), deck_rule("via.4a"), deck_rule("via.5a"), \
        deck_rule("via.2")
    m2 = deck_rule("m2.5")                   # met2 around every via: its larger enclosure
    # li.1: an li1 bar under the width
    _rect(cell, "li", x, y, x + li_w - past["li.1"], y + 1.0)
    # li.3: two li1 bars of the minimum width, under the spacing apart
    x += 4
    gap = li_s - past["li.3"]
    _rect(cell, "li", x, y, x + li_w, y + 1.0)
    _rect(cell, "li", x + li_w + gap, y, x + 2 * li_w + gap, y + 1.0)
    # via.4a: a via with met1 short of the enclosure on its left side only (the other
    # three hold via.5a's larger enclosure, on two adjacent sides at least)
    x += 4
    _rect(cell, "via", x, y, x + v, y + v)
    _rect(cell, "m1", x - enc + past["via.4a"], y - enc2, x + v + enc2, y + v + enc2)
    _rect(cell, "m2", x - m2, y - m2, x + v + m2, y + v + m2)
    # via.2: two vias under the spacing apart, in one met1 and one met2
    x += 4
    span = 2 * v + v_s - past["via.2"]
    for vx in (x, x + span - v):
        _rect(cell, "via", vx, y, vx + v, y + v)
    _rect(cell, "m1", x - enc2, y - enc2, x + span + enc2, y + v + enc2)
    _rect(cell, "m2", x - m2, y - m2, x + span + m2, y + v + m2)


# the layouts the product tests check, as they are, with the shapes planted in their top
# cell: tap_vddl between taps, and the abutment array of tap_vddl
LAYOUTS = {"between_taps": (lambda: benches.between_taps("tap_vddl"), "drc_taps_tap_vddl"),
           "array": (lambda: benches.abutment_arrays(["tap_vddl"], "drc_array_tap_vddl")[0],
                     "drc_array_tap_vddl")}


def _past(case) -> dict:
    """How far each shape is under its rule: "past" all four one grid step, "at" none,
    a rule's name that one alone."""
    return {r: GRID if case in ("past", r) else 0.0 for r in PLANTED}


# the planted layouts: every fault past and all at the rules in both layouts, and each
# rule alone past between taps
CASES = [(w, c) for w in LAYOUTS for c in ("past", "at")] + \
    [("between_taps", r) for r in PLANTED]


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """(where, case) -> (GDS, Magic's result, KLayout's result) of the layout with the
    four shapes as _past(case) puts them, for each of CASES: one run of each deck per
    layout, the layouts side by side in a pool, each in its own folder."""
    root = tmp_path_factory.mktemp("drc_rules")

    def run(key):
        where, case = key
        make, top = LAYOUTS[where]
        lib = gdstk.read_gds(str(make()))
        plant(next(c for c in lib.cells if c.name == top), _past(case))
        g = root / f"{where}_{case}" / f"{top}.gds"
        g.parent.mkdir()
        lib.write_gds(str(g))
        return key, (g, *both_decks(g, top))
    with ThreadPoolExecutor(workers()) as pool:
        done = dict(pool.map(run, CASES))
    return lambda where, case: done[where, case]


@pytest.mark.parametrize("where", LAYOUTS)
def test_one_grid_step_past_each_rule_is_caught(planted, where):
    """Each shape one grid step under its rule is caught by that rule in both decks,
    and by nothing else."""
    _, (nm, magic), (nk, klayout) = planted(where, "past")
    assert sorted(klayout) == sorted(PLANTED), klayout
    assert sorted(map(magic_name, magic)) == sorted(PLANTED.values()), magic
    assert nm > 0 and nk > 0


@pytest.mark.parametrize("rule", PLANTED)
def test_one_rule_past_the_others_at_is_caught_by_it_alone(planted, rule):
    """The shape of one rule one grid step under it, the other three exactly at theirs
    (between taps): that rule, and no other, in both decks."""
    _, (nm, magic), (nk, klayout) = planted("between_taps", rule)
    assert sorted(klayout) == [rule], klayout
    assert sorted(map(magic_name, magic)) == [PLANTED[rule]], magic
    assert nm > 0 and nk > 0


@pytest.mark.parametrize("where", LAYOUTS)
def test_exactly_at_each_rule_passes(planted, where):
    _, magic, klayout = planted(where, "at")
    assert drc.clean(magic, klayout), (magic, klayout)


# ---------------------------------------------------------------- the verdict

def current_copy(tmp_path, gds, magic_from=None, klayout_from=None):
    """A copy of gds and its two reports in tmp_path, the reports as current as the
    layout (read back, not run again); a report can be taken from another layout's run
    (a result planted into a current report)."""
    g = tmp_path / gds.name
    shutil.copy2(gds, g)
    t = g.stat().st_mtime_ns
    srcs = drc.reports(magic_from or gds)[0], drc.reports(klayout_from or gds)[1]
    for src, dest in zip(srcs, drc.reports(g)):
        shutil.copyfile(src, dest)
        os.utime(dest, ns=(t, t))
    return g


@pytest.mark.parametrize("deck", ["magic", "klayout"])
def test_an_error_in_one_deck_alone_fails_the_verdict(planted, tmp_path, deck):
    """A clean layout whose one deck's current report is one with an error (the li.3
    layout's), the other's its own clean one: drc.clean says no, and drc.checked (what
    `ugdc drc` and the summary use) removes the layout."""
    clean_g = benches.between_taps("tap_vddl")
    both_decks(clean_g, "drc_taps_tap_vddl")
    dirty, _, _ = planted("between_taps", "li.3")
    g = current_copy(tmp_path, clean_g, **{f"{deck}_from": dirty})
    m, k = both_decks(g, "drc_taps_tap_vddl")
    assert (m[0] > 0, k[0] > 0) == (deck == "magic", deck == "klayout"), (m, k)
    assert not drc.clean(m, k)
    drc.checked(g, "drc_taps_tap_vddl")
    assert not g.exists()


def test_failed_drc_leaves_no_layout(planted, tmp_path):
    """drc.checked() (what `ugdc drc` and the summary use) on a layout with an error:
    the layout goes, the reports stay to be read (here the planted layout's own reports,
    current, are read back: no deck runs again)."""
    src, _, _ = planted("between_taps", "past")
    g = tmp_path / src.name
    for f in (src, *drc.reports(src)):
        shutil.copy2(f, tmp_path / f.name)
    (nm, _), (nk, _) = drc.checked(g, "drc_taps_tap_vddl")
    assert nm > 0 and nk > 0
    assert not g.exists(), "a failed DRC left its layout behind"
    assert all(r.is_file() for r in drc.reports(g))


def test_passed_drc_keeps_layout():
    """Control: a clean cell between taps keeps its layout (in its own folder) and its
    reports."""
    m, k = drc.between_taps("tap_vddl")
    g = benches.layout_path("drc_taps_tap_vddl")
    assert drc.clean(m, k) and g.is_file() and all(r.is_file() for r in drc.reports(g))
    assert g.parent.name == g.stem and not any(
        f.suffix == ".gds" and f != g for f in g.parent.iterdir())


def test_current_result_read_back_stale_one_not(tmp_path):
    """A result exactly as old as the GDS is read back (a planted count proves it was
    not recomputed); one nanosecond older than the GDS, the deck runs again and the
    count is real."""
    g = tmp_path / "drc_taps_tap_vddl.gds"
    shutil.copy2(benches.between_taps("tap_vddl"), g)
    rep = drc.reports(g)[0]
    rep.write_text("2\n2\tplanted\n@\t0 0 1 1\tplanted\n@\t2 2 3 3\tplanted\nend\n")
    t = g.stat().st_mtime_ns
    os.utime(rep, ns=(t, t))          # as old as the GDS
    assert drc.magic(g, "drc_taps_tap_vddl") == (2, {"planted": 2})
    os.utime(rep, ns=(t - 1, t - 1))  # now older than the GDS
    assert drc.magic(g, "drc_taps_tap_vddl") == (0, {})


# ---------------------------------------------------------------- a check that cannot run

def _one_more(text, line_start):
    """text with the number of its first line starting with line_start raised by one."""
    return re.sub(rf"^{line_start}(\d+)", lambda m: str(int(m[1]) + 1),
                  text, count=1, flags=re.M)


# (a Magic result: "<count>", "<n>\t<rule>" lines, "@\t<box>\t<rule>" lines, "end")
MAGIC_GARBLES = {
    "empty": lambda t: "",
    "cut short": lambda t: "\n".join(t.splitlines()[:-2]) + "\n",
    "no end line": lambda t: t.replace("\nend\n", "\n"),
    "an unparsed line": lambda t: t.replace("\nend\n", "\nsomething else\nend\n"),
    "a count off by one": lambda t: _one_more(t, ""),
    "a rule's count off by one": lambda t: _one_more(t, r"(?=\d+\t)"),
}
KLAYOUT_GARBLES = {
    "cut short": lambda t: t[:len(t) // 2],
    "without its items section": lambda t: re.sub(r"\s*<items>.*</items>", "", t, flags=re.S),
    "without its categories": lambda t: re.sub(r"\s*<categories>.*</categories>(?=\s*<cells>)",
                                               "", t, flags=re.S),
    "an item of an undeclared rule": lambda t: t.replace("<category>'li.3'</category>",
                                                         "<category>'li.99'</category>"),
    "an item in a cell it does not place": lambda t: t.replace(
        "<cell>drc_taps_tap_vddl</cell>", "<cell>elsewhere</cell>"),
}


def _garbled_is_an_error(planted, tmp_path, case, deck, garble):
    """The current result of deck (0 Magic, 1 KLayout) of a planted layout, garbled and
    kept as old as the GDS (so it is read back): an error of one line naming the file,
    never a count."""
    src, _, _ = planted("between_taps", case)
    g = current_copy(tmp_path, src)
    rep = drc.reports(g)[deck]
    t = rep.stat().st_mtime_ns
    text = rep.read_text()
    rep.write_text(garble(text))
    assert rep.read_text() != text
    os.utime(rep, ns=(t, t))
    with pytest.raises(UgdcError) as e:
        (drc.magic, drc.klayout)[deck](g, "drc_taps_tap_vddl")
    assert str(rep) in str(e.value) and "\n" not in str(e.value)


@pytest.mark.parametrize("garble", MAGIC_GARBLES)
def test_garbled_magic_result_is_an_error(planted, tmp_path, garble):
    """Magic's result of the layout with all four faults, cut short or garbled."""
    _garbled_is_an_error(planted, tmp_path, "past", 0, MAGIC_GARBLES[garble])


@pytest.mark.parametrize("garble", KLAYOUT_GARBLES)
def test_garbled_klayout_report_is_an_error(planted, tmp_path, garble):
    """KLayout's report of the layout with the li.3 fault alone, cut short or garbled."""
    _garbled_is_an_error(planted, tmp_path, "li.3", 1, KLAYOUT_GARBLES[garble])


@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_missing_tool_is_an_error(tmp_path, monkeypatch, tool):
    """The deck's tool not on PATH (the layout without results, so the deck must run):
    one line naming the tool, and drc.checked leaves no layout."""
    g = tmp_path / "drc_taps_tap_vddl.gds"
    shutil.copy2(benches.between_taps("tap_vddl"), g)
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(UgdcError) as e:
        getattr(drc, tool)(g, "drc_taps_tap_vddl")
    assert f"'{tool}' not found on PATH" in str(e.value) and "\n" not in str(e.value)
    with pytest.raises(UgdcError):
        drc.checked(g, "drc_taps_tap_vddl")
    assert not g.exists()


@pytest.mark.parametrize("tool, missing", [("magic", "sky130A.magicrc"),
                                           ("klayout", "sky130A_mr.drc")])
@pytest.mark.parametrize("kit", ["an empty folder", "no folder"])
def test_missing_kit_is_an_error(tmp_path, monkeypatch, tool, missing, kit):
    """PDK_ROOT=nokit, an empty folder or none at all, with the layout's results current:
    the kit's file is an input of the result, so one line naming it, never the old
    count."""
    src = benches.between_taps("tap_vddl")
    both_decks(src, "drc_taps_tap_vddl")
    g = current_copy(tmp_path, src)
    if kit == "an empty folder":
        (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(UgdcError) as e:
        getattr(drc, tool)(g, "drc_taps_tap_vddl")
    assert missing in str(e.value) and "nokit" in str(e.value) and "\n" not in str(e.value)


# ------------------------------------------- every cell: a spacing cut below the rule

# the layers a spacing fault may be cut on, in order: the width rule its facing edges
# must overlap by, the spacing rule (the deck's name), Magic's name of that rule
SPACING = {"li": ("li.1", "li.3", "li.3"), "m1": ("m1.1", "m1.2", "met1.2")}


def _shapes(cell, layer) -> list:
    ln, dt = tech.layers()[layer]
    return gdstk.boolean(cell.get_polygons(layer=ln, datatype=dt), [], "or")


def _facing(poly) -> list:
    """(x, y0, y1, +1 facing right | -1 facing left) of each vertical edge of a polygon."""
    pts = [tuple(map(float, p)) for p in poly.points]
    turn = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(pts, pts[1:] + pts[:1]))
    out = []
    for (x0, y0), (x1, y1) in zip(pts, pts[1:] + pts[:1]):
        if x0 == x1 and y0 != y1:     # inside on the left of the way round when turn > 0
            out.append((x0, min(y0, y1), max(y0, y1), 1 if (y1 > y0) == (turn > 0) else -1))
    return out


def _sites(own, others, width, space) -> list:
    """(gap, xa, xb, y0, y1) of each pair of own shapes facing each other in x (a's edge
    at xa facing right, b's at xb > xa facing left) across at least `width` of overlap
    y0..y1, with no shape of others (own and its neighbours) in the gap or within
    `space` of it above and below (but for a's and b's edges themselves)."""
    edges = [_facing(p) for p in own]
    out = []
    for i, ea in enumerate(edges):
        for j, eb in enumerate(edges):
            for xa, a0, a1, fa in ea:
                for xb, b0, b1, fb in eb:
                    y0, y1 = max(a0, b0), min(a1, b1)
                    if i == j or fa != 1 or fb != -1 or xb <= xa or y1 - y0 < width - 1e-9:
                        continue
                    clear = gdstk.rectangle((xa, y0 - space + GRID / 2),
                                            (xb - GRID / 2, y1 + space - GRID / 2))
                    if not gdstk.boolean([clear], others, "and"):
                        out.append((round(xb - xa, 4), xa, xb, y0, y1))
    return out


def spacing_site(cell):
    """Where the spacing fault goes in cell: on the first layer of SPACING that has a
    site, of the pairs of the cell's own shapes (merged) that face each other across at
    least the width rule of overlap with nothing of the layer (the cell's own or the kit
    taps' beside it) in the gap or within the spacing rule of it, the one with the
    smallest gap (then x gaps before y gaps, then by place). (layer, vertical, gap, a,
    b, y0, y1) in the cell's coordinates (x and y swapped when vertical), or None."""
    tap = benches._kit_cell(benches.KIT_TAP)
    w = benches._width(cell)
    for layer, (width_rule, space_rule, _) in SPACING.items():
        own = _shapes(cell, layer)
        taps = [p.copy().translate(dx, 0) for dx in (-benches._width(tap), w)
                for p in _shapes(tap, layer)]
        found = []
        for vertical in (False, True):
            def turned(ps):       # y gaps are x gaps with x and y swapped
                return [gdstk.Polygon([(y, x) for x, y in p.points]) if vertical else p
                        for p in ps]
            found += [(gap, vertical, xa, xb, y0, y1) for gap, xa, xb, y0, y1 in
                      _sites(turned(own), turned(own + taps), deck_rule(width_rule),
                             deck_rule(space_rule))]
        if found:
            gap, vertical, a, b, y0, y1 = min(found)
            return layer, vertical, gap, a, b, y0, y1
    return None


def cut_copy(cell, site, under: float, tag: str):
    """A copy of cell (named <tag>_<cell>) with a rectangle of the site's layer joined
    to shape a that brings the gap to b to the spacing rule less `under`."""
    layer, vertical, gap, a, b, y0, y1 = site
    out = cell.copy(f"{tag}_{cell.name}")
    reach = b - (deck_rule(SPACING[layer][1]) - under)
    if reach > a:
        x0, x1 = a, round(reach, 4)
        p, q = ((y0, x0), (y1, x1)) if vertical else ((x0, y0), (x1, y1))
        _rect(out, layer, *p, *q)
    return out


@pytest.fixture(scope="module")
def spacing_cut(tmp_path_factory):
    """({cell: its site}, {"past" | "at": ({cell: its instance's box}, Magic's errors,
    KLayout's errors, each [(rule, box)])}) of two arrays, every cell's copy with its
    spacing one grid step under the rule, and at it (each between kit taps, apart): one
    run of each deck per array, the arrays side by side."""
    root = tmp_path_factory.mktemp("spacing_cut")
    own = {c: benches._own(c) for c in all_cells()}
    sites = {c: spacing_site(own[c]) for c in own}
    arrays = {}
    for case, under in (("past", GRID), ("at", 0.0)):
        copies = [cut_copy(own[c], sites[c], under, case) for c in own if sites[c]]
        g, boxes = benches.each_between_taps(copies, f"drc_spacing_{case}", root)
        arrays[case] = g, {c: boxes[f"{case}_{cell_name(c)}"] for c in own if sites[c]}
    with ThreadPoolExecutor(workers()) as pool:
        list(pool.map(lambda g: both_decks(g, g.stem), [g for g, _ in arrays.values()]))
    return sites, {case: (boxes, *drc.located(g, g.stem))
                   for case, (g, boxes) in arrays.items()}


def per_instance(boxes, errors) -> dict:
    """{cell: set of rules} of errors whose box centre lies in the cell's instance box
    (widened by half the space between instances); None for errors in none."""
    out = {}
    margin = benches.APART / 2
    for rule, (x0, y0, x1, y1) in errors:
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        at = [c for c, (bx0, by0, bx1, by1) in boxes.items()
              if bx0 - margin <= cx <= bx1 + margin and by0 - margin <= cy <= by1 + margin]
        out.setdefault(at[0] if at else None, set()).add(rule)
    return out


def test_every_cell_has_a_site_for_the_spacing_fault(spacing_cut):
    """Every cell has a site on a layer of SPACING, but those tests/README.md's table of
    faults without a site names with the reason; a cell without one is named here, never
    left out of the fault quietly."""
    from test_faults import sited
    sites, _ = spacing_cut
    for c, s in sites.items():
        sited(c, "spacing cut below the rule", s)


def test_every_cell_with_a_spacing_cut_below_the_rule_is_caught(spacing_cut):
    """Each cell's copy with the gap one grid step under the spacing rule: the errors in
    its instance are that rule's alone, in both decks (Magic by its name of the rule);
    no error lies outside the instances."""
    sites, runs = spacing_cut
    boxes, magic, klayout = runs["past"]
    m, k = per_instance(boxes, magic), per_instance(boxes, klayout)
    want = {c: SPACING[s[0]] for c, s in sites.items() if s}
    assert {c: {magic_name(r) for r in rules} for c, rules in m.items()} == \
        {c: {names[2]} for c, names in want.items()}, m
    assert k == {c: {names[1]} for c, names in want.items()}, k


def test_every_cell_with_the_spacing_at_the_rule_passes(spacing_cut):
    """The same copies with the gap exactly at the rule: no error in either deck."""
    _, runs = spacing_cut
    boxes, magic, klayout = runs["at"]
    assert (magic, klayout) == ([], []), (per_instance(boxes, magic),
                                          per_instance(boxes, klayout))
