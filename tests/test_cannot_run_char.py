"""A characterization check that cannot run fails: no ngspice on PATH, the kit's models
missing under a wrong kit (PDK_ROOT=nokit), and the power-up check's echoed lines
garbled (their fields, not only their values). Each is a one-line error or a failing
verdict, never a pass, a zero or a skip. No simulation runs here: the runs stop before
ngspice would start, and the power-up lines are written by the test."""
import pytest

from ugdc.char import conditions, engine, models, powerup
from ugdc.errors import UgdcError

CELL = "ls_lh_1"
# one condition of the power-up bench: section, temperature, VPWR
COND = ("ss", 125, 1.95)


def test_a_run_without_ngspice_is_an_error(tmp_path, monkeypatch):
    """Every characterization run (the Liberty's jobs, the re-simulation, the glitch and
    DC-current decks, minimum VDDL, floors, mismatch, power-up) goes through
    engine._run_ngspice: with no ngspice on PATH it names the tool, whether or not an
    earlier run's output is kept (the tool is part of a kept run's key)."""
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(UgdcError, match="tool 'ngspice' not found on PATH") as e:
        engine._run_ngspice("* nothing to run\n.end\n", "cannot_run_no_ngspice")
    assert "\n" not in str(e.value)


def test_power_up_without_ngspice_is_an_error(tmp_path, monkeypatch):
    """The power-up job itself (its deck rendered first, with the tools there), then run
    with no ngspice on PATH: an error naming the tool, no verdict."""
    s, tp, vp = COND
    net = engine._pex(CELL)
    powerup.render(CELL, s, netlist=net, temps=[tp], vpwrs=[vp])
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(UgdcError, match="tool 'ngspice' not found on PATH"):
        powerup.check(CELL, s, netlist=net, temps=[tp], vpwrs=[vp], tag="no_ngspice")


@pytest.fixture
def fresh_models():
    """models.trimmed_lib read again under the test's environment, and again after it."""
    models.trimmed_lib.cache_clear()
    yield
    models.trimmed_lib.cache_clear()


def test_the_models_under_a_wrong_kit_are_an_error(tmp_path, monkeypatch, fresh_models):
    """Every deck loads the kit's models through conditions.models_lib: PDK_ROOT=nokit
    (no such folder), and a folder named nokit without the model library, are one-line
    errors naming what is missing."""
    monkeypatch.setenv("PDK_ROOT", "nokit")
    with pytest.raises(UgdcError, match=r"\$PDK_ROOT \(nokit\) is not a directory") as e:
        conditions.models_lib()
    assert "\n" not in str(e.value)
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    models.trimmed_lib.cache_clear()
    with pytest.raises(UgdcError, match=r"kit file missing: .*nokit/.*sky130\.lib\.spice"):
        conditions.models_lib()


# ---- the power-up check's echoed lines ----------------------------------------------

def _echo(vpwr=COND[2]):
    """A healthy condition's echo as the deck writes it: the DC point of the final
    state, every judged edge on its rail, every probe at the DC point."""
    s, tp, vp = COND
    want = powerup._want(CELL, powerup.schedule(CELL)[-1][1])
    lines = [f"UGDC pu cond 0 = {tp:g} {vp}"]
    exp = powerup.expected(CELL)
    leak = {n: 1e-10 * (k + 1) for k, n in enumerate(exp["dc"])}
    level = {f"v:{o}": want[o] * vpwr for o in want}
    value = lambda n: level.get(n, leak.get(n))          # noqa: E731
    lines += [f"UGDC pu dc 0 {n} = {value(n)}" for n in exp["dc"]]
    ev = powerup.schedule(CELL)
    for k, o in exp["edge"]:
        lines.append(f"UGDC pu edge 0 {k} {o} = {powerup._want(CELL, ev[k][1])[o] * vpwr}")
    lines += [f"UGDC pu probe 0 {j} {n} = {value(n)}" for j, n in exp["probe"]]
    return "\n".join(lines + ["UGDC-DONE"]) + "\n"


def _verdict(out):
    _, tp, vp = COND
    (v,) = powerup.verdicts(CELL, out, [tp], [vp]).values()
    return v


def _first(out, head):
    return next(l for l in out.splitlines() if l.startswith(head))


def test_power_up_healthy_echo_passes():
    """The control: the echo as a healthy run writes it is a pass, settled at once."""
    v = _verdict(_echo())
    assert v["ok"] and v["settled_ns"] == conditions.table()["settle"]["probes_ns"][0], v


@pytest.mark.parametrize("head, edit", [
    ("UGDC pu edge 0 ", lambda l: l.replace("UGDC pu edge 0 ", "UGDC pu edge 0 x", 1)),
    ("UGDC pu edge 0 ", lambda l: l.replace(" X = ", " = ", 1)),
    ("UGDC pu dc 0 v:X", lambda l: l.replace(" = ", " ", 1)),
    ("UGDC pu probe 0 0 i:VPWR", lambda l: l.replace("probe 0 0", "probe 0 zero", 1)),
    ("UGDC pu probe 0 ", lambda l: l.replace("UGDC pu probe", "UGDC pu prob", 1))],
    ids=["edge index", "edge output", "dc no equals", "probe index", "probe kind"])
def test_power_up_line_with_unread_fields_fails(head, edit):
    """A line whose fields do not read (not only its value) is left out by the reader:
    the value it carried is then missing and the condition fails, naming it."""
    out = _echo()
    line = _first(out, head)
    v = _verdict(out.replace(line, edit(line), 1))
    assert not v["ok"] and "missing" in v["kinds"], (line, v)


@pytest.mark.parametrize("name", ["i:VPWR", "i:VDDL", "i:A"])
def test_power_up_current_unread_fails(name):
    """A settled current the run echoed unread (a failed meas), at the DC point or at a
    probe: never taken as settled, never 0 A."""
    out = _echo()
    for head in (f"UGDC pu dc 0 {name} = ", f"UGDC pu probe 0 0 {name} = "):
        line = _first(out, head)
        v = _verdict(out.replace(line, head.rstrip(), 1))
        assert not v["ok"] and "missing" in v["kinds"], (line, v)


def test_power_up_condition_line_garbled_fails():
    """The condition's own line garbled (its VPWR cut off): the condition was not
    reported, and fails; so does an output with no lines at all."""
    out = _echo()
    line = _first(out, "UGDC pu cond 0 = ")
    v = _verdict(out.replace(line, line.rsplit(" ", 1)[0], 1))
    assert not v["ok"] and v["why"] == "missing: the condition was not reported", v
    assert not _verdict("UGDC-DONE\n")["ok"]
