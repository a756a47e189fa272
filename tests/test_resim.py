"""One arc per cell re-simulated from its PEX netlist at tt and compared with the
committed Liberty table: within 10 %. A Liberty delay halved in a copy must be caught."""
import pytest

from ugdc import cell_name, datasheet, libread
from ugdc.char import conditions, deck, engine

REL = 0.10          # the bound, stated once
POINT = (2, 2)      # (slew, load) index re-simulated: a mid-table point


def _liberty_delays(text, cell):
    lib = libread.parse(text)
    (g,) = [c for c in lib.groups("cell") if c.args[0] == cell_name(cell)]
    out = {}
    for pin in g.groups("pin"):
        for tm in pin.groups("timing"):
            for q in ("cell_rise", "cell_fall"):
                (tab,) = tm.groups(q)
                out[(tm.attr("related_pin"), pin.args[0], q)] = datasheet._table(tab)
    return out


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
    i, j = POINT
    errs = []
    for (rel, pin, q), tab in _liberty_delays(lib_text, cell).items():
        sim = vals[(cell, q, rel, pin, str(i), str(j))] * 1e9
        if abs(tab[i][j] - sim) > REL * sim:
            errs.append(f"{cell} {rel}->{pin} {q}: Liberty {tab[i][j]:.4g} ns, "
                        f"re-simulated {sim:.4g} ns")
    return errs


def test_one_arc_per_cell_within_10_percent(resim):
    text = datasheet.liberty("tt").read_text()
    for cell in engine.char_cells():
        assert _check(resim, text, cell) == []


def test_a_halved_liberty_delay_is_caught(resim):
    cell = "ls_lh_1"
    text = datasheet.liberty("tt").read_text()
    tab = _liberty_delays(text, cell)[("A", "X", "cell_rise")]
    i, j = POINT
    old = libread.fmt(tab[i][j])
    at = text.index('cell ("ugdc__ls_lh_1")')
    k = text.index("cell_rise", at)
    row = text.index(old, k)
    bad = text[:row] + libread.fmt(tab[i][j] / 2) + text[row + len(old):]
    assert _liberty_delays(bad, cell)[("A", "X", "cell_rise")][i][j] == pytest.approx(tab[i][j] / 2)
    (err,) = _check(resim, bad, cell)
    assert "A->X cell_rise" in err
