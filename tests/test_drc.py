"""Magic drc(full) and the kit's KLayout deck: zero errors between taps and in the
abutment array; and controls at the rules themselves. Four planted faults, far apart in
one layout, each one manufacturing-grid step past its rule (an li1 width, an li1
spacing, an m1 enclosure of a via, a via spacing), must each be caught by its own rule
in both decks, between taps and in the array; the same shapes exactly at the rules must
pass. The rule values are read by name from the kit's KLayout deck, Magic's names of the
same rules from its tech file. A failed DRC leaves no test layout behind; a current
result is read back, a stale one is not."""
import os
import re
import shutil

import gdstk
import pytest

from ugdc import benches, drc, paths, tech
from ugdc.cells import all_cells

GRID = tech.rules().grid          # the manufacturing grid (PDKMaster's, 0.005 um)


@pytest.fixture(scope="module", autouse=True)
def between_taps_all():
    """Both decks on every cell between taps, in a pool of the usable cores (each deck
    run is short and mostly one thread); the per-cell tests below read the results back
    (drc keeps a result no older than its layout and deck) and name a failing cell."""
    from concurrent.futures import ThreadPoolExecutor
    from ugdc.char.engine import workers

    def both(cell):
        gds = benches.between_taps(cell)
        try:
            drc.magic(gds, f"drc_taps_{cell}")
            drc.klayout(gds, f"drc_taps_{cell}")
        except Exception:
            pass                  # the cell's own test runs the deck again and reports it
    with ThreadPoolExecutor(workers()) as pool:
        list(pool.map(both, all_cells()))


def test_between_taps_magic(cell):
    n, rules = drc.magic(benches.between_taps(cell), f"drc_taps_{cell}")
    assert n == 0, rules


def test_between_taps_klayout(cell):
    n, rules = drc.klayout(benches.between_taps(cell), f"drc_taps_{cell}")
    assert n == 0, rules


def test_array_of_all_cells():
    """Every cell of the library in one array: abutting each other, flipped, beside kit
    inv_1/dfxtp_1 and taps, in a row and its MX twin sharing the rail."""
    g = benches.abutment_array(all_cells())
    counts = (drc.magic(g, "drc_array"), drc.klayout(g, "drc_array"))
    assert counts[0][0] == 0 and counts[1][0] == 0, counts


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


def plant(cell, past: float):
    """The four shapes, each `past` um under its rule (0: exactly at it), in squares of
    their own 4 um apart, 3 um above everything the cell holds."""
    (x, _), (_, y) = cell.bounding_box()
    x, y = x + 1.0, y + 3.0
    li_w, li_s = deck_rule("li.1"), deck_rule("li.3")
    v, enc, enc2, v_s = deck_rule("via.1a"), deck_rule("via.4a"), deck_rule("via.5a"), \
        deck_rule("via.2")
    m2 = deck_rule("m2.5")                   # met2 around every via: its larger enclosure
    # li.1: an li1 bar under the width
    _rect(cell, "li", x, y, x + li_w - past, y + 1.0)
    # li.3: two li1 bars of the minimum width, under the spacing apart
    x += 4
    _rect(cell, "li", x, y, x + li_w, y + 1.0)
    _rect(cell, "li", x + li_w + li_s - past, y, x + 2 * li_w + li_s - past, y + 1.0)
    # via.4a: a via with met1 short of the enclosure on its left side only (the other
    # three hold via.5a's larger enclosure, on two adjacent sides at least)
    x += 4
    _rect(cell, "via", x, y, x + v, y + v)
    _rect(cell, "m1", x - enc + past, y - enc2, x + v + enc2, y + v + enc2)
    _rect(cell, "m2", x - m2, y - m2, x + v + m2, y + v + m2)
    # via.2: two vias under the spacing apart, in one met1 and one met2
    x += 4
    for vx in (x, x + v + v_s - past):
        _rect(cell, "via", vx, y, vx + v, y + v)
    _rect(cell, "m1", x - enc2, y - enc2, x + 2 * v + v_s - past + enc2, y + v + enc2)
    _rect(cell, "m2", x - m2, y - m2, x + 2 * v + v_s - past + m2, y + v + m2)


# the layouts the product tests check, as they are, with the shapes planted in their top
# cell: tap_vddl between taps, and the abutment array of tap_vddl
LAYOUTS = {"between_taps": (lambda: benches.between_taps("tap_vddl"), "drc_taps_tap_vddl"),
           "array": (lambda: benches.abutment_array(["tap_vddl"], "drc_array_tap_vddl"),
                     "drc_array_tap_vddl")}


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """(where, past) -> (GDS, Magic's result, KLayout's result) of the layout with the
    four shapes one grid step past their rules (past=True) or exactly at them: one run
    of each deck per layout, read back from its reports after that."""
    root = tmp_path_factory.mktemp("drc_rules")
    done = {}

    def get(where, past):
        if (where, past) not in done:
            make, top = LAYOUTS[where]
            lib = gdstk.read_gds(str(make()))
            plant(next(c for c in lib.cells if c.name == top), GRID if past else 0.0)
            g = root / f"{where}_{'past' if past else 'at'}" / f"{top}.gds"
            g.parent.mkdir()
            lib.write_gds(str(g))
            done[where, past] = g, drc.magic(g, top), drc.klayout(g, top)
        return done[where, past]
    return get


@pytest.mark.parametrize("where", LAYOUTS)
def test_one_grid_step_past_each_rule_is_caught(planted, where):
    """Each shape one grid step under its rule is caught by that rule in both decks,
    and by nothing else."""
    _, (nm, magic), (nk, klayout) = planted(where, True)
    assert sorted(klayout) == sorted(PLANTED), klayout
    named = {re.search(r"\(([^()]+)\)$", why).group(1): n for why, n in magic.items()}
    assert sorted(named) == sorted(PLANTED.values()), magic
    assert nm > 0 and nk > 0


@pytest.mark.parametrize("where", LAYOUTS)
def test_exactly_at_each_rule_passes(planted, where):
    _, (nm, magic), (nk, klayout) = planted(where, False)
    assert (nm, nk) == (0, 0), (magic, klayout)


def test_failed_drc_leaves_no_layout(planted, tmp_path):
    """drc.checked() (what `ugdc drc` and the summary use) on a layout with an error:
    the layout goes, the reports stay to be read (here the planted layout's own reports,
    current, are read back: no deck runs again)."""
    src, _, _ = planted("between_taps", True)
    g = tmp_path / src.name
    for f in (src, *drc.reports(src)):
        shutil.copy2(f, tmp_path / f.name)
    (nm, _), (nk, _) = drc.checked(g, "drc_taps_tap_vddl")
    assert nm > 0 and nk > 0
    assert not g.exists(), "a failed DRC left its layout behind"
    assert all(r.is_file() for r in drc.reports(g))


def test_passed_drc_keeps_layout():
    """Control: a clean cell between taps keeps its layout and its reports."""
    (nm, _), (nk, _) = drc.between_taps("tap_vddl")
    g = benches.paths.BUILD / "drc" / "drc_taps_tap_vddl.gds"
    assert nm == 0 and nk == 0 and g.is_file()


def test_current_result_read_back_stale_one_not(tmp_path):
    """A result exactly as old as the GDS is read back (a planted count proves it was
    not recomputed); one nanosecond older than the GDS, the deck runs again and the
    count is real."""
    g = tmp_path / "drc_taps_tap_vddl.gds"
    shutil.copy2(benches.between_taps("tap_vddl"), g)
    rep = g.with_suffix(".magic_drc.txt")
    rep.write_text("7\n7\tplanted\n")
    t = g.stat().st_mtime_ns
    os.utime(rep, ns=(t, t))          # as old as the GDS
    assert drc.magic(g, "drc_taps_tap_vddl") == (7, {"planted": 7})
    os.utime(rep, ns=(t - 1, t - 1))  # now older than the GDS
    assert drc.magic(g, "drc_taps_tap_vddl") == (0, {})
