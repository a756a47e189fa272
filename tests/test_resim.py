"""One point per cell re-simulated from its PEX netlist at tt and compared with the
committed Liberty: every delay and transition table's entry there and every state's
leakage within 10 %. The controls plant a number into a copy of the Liberty text, 11 %
of the re-simulated value away on either side of it (caught) and 9 % (passes), on each
entry type the re-simulation covers; one simulation serves them all."""
import re
from functools import lru_cache

import pytest

from indep import faults as F
from ugdc import cell_name, datasheet, libread
from ugdc.char import conditions, deck, engine
from ugdc.char.stimulus import inputs
from ugdc.errors import UgdcError

REL = 0.10          # the specification's bound, stated once
POINT = (2, 2)      # (slew, load) index re-simulated: a mid-table point
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# the controls: a planted number this fraction of REL from the re-simulated one
PAST, INSIDE = 1.1, 0.9


_parse = lru_cache(maxsize=4)(libread.parse)      # the whole file once for every cell


def _liberty(text, cell):
    """{entry: Liberty number}: ('timing', related pin, pin, table) at POINT (ns) and
    ('leakage', when) (nW)."""
    lib = _parse(text)
    gs = [c for c in lib.groups("cell") if c.args[0] == cell_name(cell)]
    if len(gs) != 1:
        raise UgdcError(f"{cell}: {len(gs)} groups in the Liberty, want one")
    out = {}
    i, j = POINT
    for pin in gs[0].groups("pin"):
        for tm in pin.groups("timing"):
            for q in TIMING:
                tabs = tm.groups(q)
                if len(tabs) != 1:
                    raise UgdcError(f"{cell} {tm.attr('related_pin')}->{pin.args[0]}: "
                                    f"{len(tabs)} {q} tables in the Liberty, want one")
                out[("timing", tm.attr("related_pin"), pin.args[0], q)] = \
                    datasheet._table(tabs[0])[i][j]
    for lk in gs[0].groups("leakage_power"):
        out[("leakage", lk.attr("when"))] = datasheet._number(lk.attr("value"))
    return out


def _simulated(vals, cell, key):
    """The re-simulated number of a Liberty entry (None: not re-simulated)."""
    if key[0] == "timing":
        _, rel, pin, q = key
        v = vals.get((cell, q, rel, pin, *map(str, POINT)))
        return None if v is None else v * 1e9
    c = conditions.corner("tt")
    volts = {"VPWR": c.vpwr, "VDDL": c.vddl}
    floor = conditions.table()["leakage_floor_nW"]
    for k, st in enumerate(deck.states_of(cell)):
        if "&".join(p if st[p] else f"!{p}" for p in inputs(cell)) == key[1]:
            # as the characterization sums it: each rail's power out of its source,
            # rails below the floor left out
            ps = [-vals[(cell, "leak", s, str(k))] * volts[s] * 1e9 for s in deck.SUPPLIES]
            return sum(p for p in ps if abs(p) >= floor)
    return None


def _label(cell, key):
    return f"{cell} " + (f"{key[1]}->{key[2]} {key[3]}" if key[0] == "timing"
                         else f"leakage when {key[1]}")


@pytest.fixture(scope="module")
def resim():
    """Every characterized cell at one point, tt, one session."""
    cells = engine.char_cells()
    from ugdc.extract import pex_netlist
    pex = {c: pex_netlist(c) for c in cells}
    out = engine._run_ngspice(deck.render("tt", cells, pex, points=[POINT], extras=False),
                              "resim_tt")
    vals, bad = engine._values(out)
    assert not bad, bad[:3]
    return vals


def _check(vals, lib_text, cell):
    """Every entry of the cell's Liberty that differs from its re-simulation by more
    than REL (or was not re-simulated)."""
    errs = []
    for key, lib in _liberty(lib_text, cell).items():
        sim = _simulated(vals, cell, key)
        if sim is None:
            errs.append(f"{_label(cell, key)}: not re-simulated")
        elif abs(lib - sim) > REL * abs(sim):
            errs.append(f"{_label(cell, key)}: Liberty {lib:.4g}, re-simulated {sim:.4g}")
    return errs


def test_one_point_per_cell_within_10_percent(resim):
    text = datasheet.liberty("tt").read_text()
    seen = set()
    for cell in engine.char_cells():
        assert _check(resim, text, cell) == []
        seen |= {k[0] for k in _liberty(text, cell)}
    assert seen == {"timing", "leakage"}


CELL = "ls_lh_en_1"         # two arcs, four input states


# each entry type the re-simulation covers: every table of one arc, one of the other's,
# one state's leakage
ENTRIES = [("timing", "A", "X", q) for q in TIMING] + [("timing", "SLEEP", "X", "cell_rise"),
                                                       ("leakage", "A&!SLEEP")]


def _cell_text():
    """The committed tt file's header and CELL's group alone (a small text the controls
    edit and read as they would the whole file)."""
    text = datasheet.liberty("tt").read_text()
    first = text.index('\n  cell ("')
    at = text.index(f'\n  cell ("{cell_name(CELL)}")')
    end = text.index('\n  cell ("', at + 1)
    return text[:first] + text[at:end] + "\n}\n"


def _plant(text, key, value):
    """A copy of the Liberty text with the entry set to value."""
    if key[0] == "timing":
        t = conditions.table()
        s, l = t["slews"][POINT[0]], t["loads"][POINT[1]]
        return F._set_at(text, CELL, key[2], key[1], key[3], s, l, value)
    return F.set_attr(text, CELL, "value", value, when=key[1])


@pytest.mark.parametrize("sign", [1, -1], ids=["plus", "minus"])
def test_each_entry_type_just_inside_10_percent_passes(resim, sign):
    text = _cell_text()
    for key in ENTRIES:
        sim = _simulated(resim, CELL, key)
        near = _plant(text, key, sim * (1 + sign * INSIDE * REL))
        assert _liberty(near, CELL)[key] != _liberty(text, CELL)[key], key
        assert _check(resim, near, CELL) == [], key


@pytest.mark.parametrize("sign", [1, -1], ids=["plus", "minus"])
def test_each_entry_type_just_past_10_percent_is_caught(resim, sign):
    text = _cell_text()
    for key in ENTRIES:
        sim = _simulated(resim, CELL, key)
        bad = _plant(text, key, sim * (1 + sign * PAST * REL))
        assert _liberty(bad, CELL)[key] == pytest.approx(sim * (1 + sign * PAST * REL),
                                                          rel=1e-5), key
        (err,) = _check(resim, bad, CELL)
        assert err.startswith(_label(CELL, key) + ":"), (key, err)


def test_an_entry_not_re_simulated_is_caught(resim):
    """A Liberty entry the re-simulation has no number for is an error, not a pass."""
    key = ("timing", "A", "X", "cell_rise")
    part = {k: v for k, v in resim.items() if k != (CELL, "cell_rise", "A", "X", *map(str, POINT))}
    (err,) = _check(part, _cell_text(), CELL)
    assert err == f"{_label(CELL, key)}: not re-simulated"


def test_a_halved_liberty_delay_is_caught(resim):
    """The brief's planted fault: one cell_rise of the committed Liberty halved."""
    key = ("timing", "A", "X", "cell_rise")
    text = _cell_text()
    bad = _plant(text, key, _liberty(text, CELL)[key] / 2)
    (err,) = _check(resim, bad, CELL)
    assert err.startswith(_label(CELL, key) + ":"), err


def test_a_garbled_liberty_is_an_error():
    """The re-simulation's Liberty side: a file cut short, the cell's group missing, a
    table missing, a number that does not read, a leakage without its value: each a
    one-line error before any comparison, never a pass."""
    text = _cell_text()
    assert _liberty(text, CELL)
    cut = text[:text.rindex("}\n", 0, len(text) // 2) + 2]
    first = re.compile(r'values \([\s\\]*"(-?[0-9.]+)').search(text, text.index("cell_rise ("))
    plants = [(cut, "not closed"),
              (text.replace(f'cell ("{cell_name(CELL)}")', 'cell ("ugdc__other")'),
               f"{CELL}: 0 groups in the Liberty"),
              (text[:first.start(1)] + "0.1x" + text[first.end(1):],
               "entry '0.1x' does not read as a number"),
              (re.sub(r"\n\s*value : [^;]*;", "", text, count=1), "leakage value None"),
              (re.sub(r"cell_fall \(", "cell_full (", text, count=1), "0 cell_fall tables")]
    for bad, word in plants:
        assert bad != text, word
        with pytest.raises(UgdcError, match=re.escape(word)) as e:
            _check({}, bad, CELL)
        assert "\n" not in str(e.value)
