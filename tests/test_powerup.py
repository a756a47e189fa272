"""The power-up check of the low-to-high shifters (ugdc.char.powerup, char/powerup.yaml):
every one passes at every condition of char/minvddl.yaml, and the controls that make the
check mean something: a planted lock in a copy of ls_lh_1's schematic
(tests/patches/powerup_lock_ls_lh_1.patch) is named, the unpatched schematic through
the same code path passes; a value the deck did not echo, or echoed garbled, fails its
condition; each tolerance bites just past its limit and not at it (synthetic numbers on
the evaluation function). One full run (a fixture, its jobs reused while nothing they
read changes); every other simulation is one condition."""
import json
import re

import pytest

from patches import apply_patch, path
from ugdc.char import conditions, engine, minvddl, powerup
from ugdc.errors import UgdcError
from ugdc.extract import cdl
from ugdc.spec import spec

LH = powerup.lh_cells()
PLANT = path("powerup_lock_ls_lh_1.patch")
# the control's condition: hot, where the planted latch holds its wrong state for good
# (the patch's own comment says where it does); one section, one temperature, one VPWR
CONTROL = ("ss", [125], [1.95])


@pytest.fixture(scope="module")
def full():
    """Every low-to-high shifter at every condition (the one full run)."""
    return powerup.measure()


def test_every_lh_cell_is_checked_at_every_condition(full):
    assert LH and sorted(full) == sorted(LH)
    assert {spec(x).kind for x in LH} == {"level_shifter_lh"}
    t = minvddl.table()
    want = {powerup.cond_tag(tp, vp) for tp in t["temps"] for vp in t["vpwr"]}
    for x in LH:
        assert sorted(full[x]) == sorted(t["sections"]), x
        for s, conds in full[x].items():
            assert set(conds) == want, (x, s)


@pytest.mark.parametrize("shifter", LH)
def test_every_lh_cell_passes_power_up(full, shifter):
    bad = powerup.failures({shifter: full[shifter]})
    assert bad == [], "\n".join(bad)
    for conds in full[shifter].values():
        for v in conds.values():
            assert v["judged"] > 0 and v["settled_ns"] is not None and v["leak_A"] > 0


def test_report_and_datasheet_lines(full):
    text = powerup.report(full)
    for x in LH:
        assert f"## {x}\n" in text
        lines = powerup.markdown(x, full)
        assert lines and lines[0].startswith("### Power-up")
    assert powerup.markdown("isoand_1", full) == []
    json.dumps(full)                       # the results file's form


# ---- the planted lock and its control ---------------------------------------------------

def _copy(tmp_path, planted: bool):
    src = cdl("ls_lh_1")
    d = tmp_path / ("planted" if planted else "clean")
    d.mkdir()
    text = src.read_text()
    if planted:
        text = apply_patch(PLANT.read_text(), text)
        assert text != src.read_text()
    dest = d / src.name
    dest.write_text(text)
    return dest


@pytest.fixture(scope="module")
def control(tmp_path_factory):
    """(planted, clean): ls_lh_1's schematic copied, one copy with the plant, both run
    through powerup.check at the control's condition."""
    tmp = tmp_path_factory.mktemp("powerup")
    s, temps, vpwrs = CONTROL
    return tuple(powerup.check("ls_lh_1", s, netlist=_copy(tmp, p), temps=temps,
                               vpwrs=vpwrs, tag=f"plant_{int(p)}")
                 for p in (True, False))


def test_the_plant_says_it_is_a_test_bug():
    head = PLANT.read_text().splitlines()[0]
    assert head.startswith("Deliberate test bug")


def test_planted_lock_is_named(control):
    planted, _ = control
    (k, v), = planted.items()
    assert not v["ok"] and "lock" in v["kinds"], v
    (line,) = powerup.failures({"ls_lh_1": {CONTROL[0]: planted}})
    s, (tp,), (vp,) = CONTROL
    assert line.startswith(f"ls_lh_1 {s} {tp:g} C VPWR {vp:.2f} V: ")
    lock = re.search(r"lock: X = ([0-9.e+-]+) V at the last probe", line)
    assert lock and float(lock.group(1)) > (1 - minvddl.table()["rail_frac"]) * vp, line


def test_unpatched_schematic_passes_the_same_path(control):
    _, clean = control
    (k, v), = clean.items()
    assert v["ok"] and v["why"] == "", v


# ---- a check that cannot run fails --------------------------------------------------

@pytest.fixture(scope="module")
def one_out():
    """A real job's output: ls_lh_1's PEX netlist at one condition."""
    s, temps, vpwrs = CONTROL
    out = powerup.output("ls_lh_1", s, temps=temps, vpwrs=vpwrs, tag="one")
    assert all(v["ok"] for v in powerup.verdicts("ls_lh_1", out, temps, vpwrs).values())
    return out


def _verdict(out):
    _, temps, vpwrs = CONTROL
    (v,) = powerup.verdicts("ls_lh_1", out, temps, vpwrs).values()
    return v


def _lines(out, pattern):
    return [l for l in out.splitlines() if re.match(pattern, l)]


# one echoed value of each kind: the first judged edge, a DC current, the DC output,
# a probe current before the settled probe, the last probe's output and a current there
KINDS = [r"UGDC pu edge 0 \d+ X = ", r"UGDC pu dc 0 i:VPWR = ", r"UGDC pu dc 0 v:X = ",
         r"UGDC pu probe 0 0 i:VDDL = ", r"UGDC pu probe 0 7 v:X = ",
         r"UGDC pu probe 0 7 i:A = "]


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("how", ["garbled", "missing"])
def test_a_garbled_or_missing_value_fails(one_out, kind, how):
    line = _lines(one_out, kind)[0]
    bad = line.split(" = ")[0] + " = nan-ish" if how == "garbled" else ""
    v = _verdict(one_out.replace(line + "\n", bad + ("\n" if bad else ""), 1))
    assert not v["ok"] and "missing" in v["kinds"], (line, v)


def test_a_condition_not_reported_fails(one_out):
    out = "\n".join(l for l in one_out.splitlines() if not l.startswith("UGDC pu cond"))
    v = _verdict(out)
    assert not v["ok"] and v["kinds"] == ["missing"]
    assert not _verdict("")["ok"]


def test_a_value_the_deck_did_not_measure_is_garbled_not_zero(one_out):
    """ngspice echoes a measurement that failed as an empty or unexpanded value: read
    as missing, never as 0 V or 0 A."""
    line = _lines(one_out, KINDS[4])[0]
    name = line.split(" = ")[0]
    for echoed in ("", "$&p0_7_vx", "p0_7_vx"):
        v = _verdict(one_out.replace(line, f"{name} = {echoed}"))
        assert not v["ok"] and "missing" in v["kinds"], echoed


# ---- tolerances: just inside passes, just past fails (synthetic numbers) ---------------

ST = conditions.table()["settle"]


def _limit(ref):
    return max(ST["current_rel"] * abs(ref), ST["current_abs"])


@pytest.mark.parametrize("ref", [2.5e-9, -4.0e-11, 3.0e-14])
@pytest.mark.parametrize("sign", [1, -1])
def test_current_tolerance_bites_just_past_the_limit(ref, sign):
    """Relative (current_rel of the DC value) or, for a small current, absolute
    (current_abs), each side of the DC value: exactly at the limit passes, a part in a
    million past it fails."""
    at = ref + sign * _limit(ref)
    past = ref + sign * _limit(ref) * (1 + 1e-6)
    assert powerup.current_ok(at, ref)
    assert not powerup.current_ok(past, ref)


def _synthetic(cell="ls_lh_1", vpwr=1.60, leak=None, last=None, x_end=0.0, edge_x=None):
    """A condition's echoed values as a healthy run would give them: every judged edge
    on its rail, settled from the first probe."""
    ev = powerup.schedule(cell)
    cur = powerup.currents(cell)
    leak = leak or {s: 1e-10 * (k + 1) for k, s in enumerate(cur)}
    got = {"dc": {f"i:{s}": leak[s] for s in cur}, "edge": {}, "probe": {}}
    got["dc"]["v:X"] = 0.0
    for k in powerup.judged(cell):
        got["edge"][(k, "X")] = vpwr if ev[k][1]["A"] else 0.0
    if edge_x is not None:
        k0 = powerup.judged(cell)[0]
        got["edge"][(k0, "X")] = edge_x
    n = len(ST["probes_ns"])
    for j in range(n):
        for s in cur:
            got["probe"][(j, f"i:{s}")] = leak[s] if j < n - 1 or last is None else last[s]
        got["probe"][(j, "v:X")] = x_end if j == n - 1 else 0.0
    return got


def test_a_healthy_synthetic_condition_passes():
    v = powerup.judge("ls_lh_1", _synthetic(), 1.60)
    assert v["ok"] and v["settled_ns"] == ST["probes_ns"][0], v


def test_settled_current_exactly_at_the_limit_passes_just_past_fails():
    """The currents settle only at the last probe: there, each at exactly the DC value
    plus the limit passes (settled at the last probe); a part in a million more fails
    naming the current, the probe and both values."""
    cur = powerup.currents("ls_lh_1")
    leak = {s: 1e-10 * (k + 1) for k, s in enumerate(cur)}
    off = {s: 5 * leak[s] for s in cur}       # never settled before the last probe
    for s in cur:
        at = {**off, **{q: leak[q] + _limit(leak[q]) for q in cur}}
        got = _synthetic(leak=leak, last=at)
        for j in range(len(ST["probes_ns"]) - 1):
            got["probe"].update({(j, f"i:{q}"): off[q] for q in cur})
        v = powerup.judge("ls_lh_1", got, 1.60)
        assert v["ok"] and v["settled_ns"] == ST["probes_ns"][-1], v
        past = dict(at, **{s: leak[s] + _limit(leak[s]) * (1 + 1e-6)})
        got["probe"].update({(len(ST["probes_ns"]) - 1, f"i:{q}"): past[q] for q in cur})
        v = powerup.judge("ls_lh_1", got, 1.60)
        assert not v["ok"] and v["kinds"] == ["current"], v
        assert f"{s} {past[s]:.4g} A vs DC {leak[s]:.4g} A" in v["why"]
        assert f"{ST['probes_ns'][-1]:g} ns" in v["why"]


@pytest.mark.parametrize("vpwr", [1.60, 1.95])
def test_lock_at_the_rail_fraction(vpwr):
    """X at the last probe exactly rail_frac x VPWR (want 0) passes; a microvolt more
    is a lock, named with the value."""
    frac = minvddl.table()["rail_frac"]
    assert powerup.judge("ls_lh_1", _synthetic(vpwr=vpwr, x_end=frac * vpwr), vpwr)["ok"]
    v = powerup.judge("ls_lh_1", _synthetic(vpwr=vpwr, x_end=frac * vpwr + 1e-6), vpwr)
    assert not v["ok"] and v["kinds"] == ["lock"], v
    assert "at the last probe" in v["why"]


def test_a_wrong_edge_is_named_with_its_vddl():
    frac = minvddl.table()["rail_frac"]
    k0 = powerup.judged("ls_lh_1")[0]
    want = powerup.schedule("ls_lh_1")[k0][1]["A"]
    ok_x = (1 - frac) * 1.60 if want else frac * 1.60
    bad_x = ok_x - 1e-6 if want else ok_x + 1e-6
    assert powerup.judge("ls_lh_1", _synthetic(edge_x=ok_x), 1.60)["ok"]
    v = powerup.judge("ls_lh_1", _synthetic(edge_x=bad_x), 1.60)
    assert not v["ok"] and v["kinds"] == ["edge"], v
    assert f"edge {k0} (A " in v["why"] and "VDDL" in v["why"]


def test_a_reference_off_its_state_fails():
    got = _synthetic()
    got["dc"]["v:X"] = 1.60
    v = powerup.judge("ls_lh_1", got, 1.60)
    assert not v["ok"] and v["kinds"] == ["reference"], v


# ---- the bench and its deck ------------------------------------------------------------

def test_edges_judged_from_the_stated_minimum_and_the_last_a_fall():
    for x in LH:
        ev = powerup.schedule(x)
        ks = powerup.judged(x)
        low = spec(x).vddl_min
        assert ks and ks == list(range(ks[0], len(ev))), x
        assert powerup.vddl_at(powerup.mid(ev[ks[0]][0])) >= low - 1e-9
        assert powerup.vddl_at(powerup.mid(ev[ks[0] - 1][0])) < low
        assert {p: v for p, v in ev[-1][1].items()} == minvddl.stimulus(x)[2][0]
        assert sorted({ev[k][1]["A"] for k in ks}) == [0, 1], x
        gaps = {round(b[0] - a[0], 15) for a, b in zip(ev, ev[1:])}
        assert min(gaps) * 1e9 > minvddl.table()["settle_ns"], x


def test_the_ramp_ends_at_the_quoted_vddl_read_from_corners(monkeypatch):
    q = conditions.table()["quoted"][powerup.table()["end_quoted"]]["vddl"]
    assert powerup.end_vddl() == q
    deck = powerup.render("ls_lh_1", "tt", temps=[25], vpwrs=[1.60])
    assert re.search(rf"^Vvddl vddl 0 DC {q} PWL\(0 0 \S+ {q}\)$", deck, re.M)
    t = dict(conditions.table())
    t["quoted"] = {**t["quoted"], powerup.table()["end_quoted"]: {"pvt": "x", "vddl": 1.11}}
    monkeypatch.setattr(conditions, "table", lambda: t)
    assert "DC 1.11 PWL(0 0 " in powerup.render("ls_lh_1", "tt", temps=[25], vpwrs=[1.60])


def test_deck_loops_conditions_without_reset():
    d = powerup.render("ls_lh_en_1", "ss")
    t = minvddl.table()
    n = len(t["temps"]) * len(t["vpwr"])
    assert "\nreset" not in d
    assert d.count("\nop\n") == n and len(re.findall(r"^tran ", d, re.M)) == n
    assert len(re.findall(r"^option temp=", d, re.M)) == n
    assert len(re.findall(r"^alter vvpwr dc=", d, re.M)) == n
    assert "sky130_fd_sc_hs__inv_1" in d and "Xdrv_a " in d
    assert re.search(r"^Vi_sleep 0 sleep DC 0$", d, re.M)    # SLEEP held where X = A
    assert powerup.job_name("ls_lh_en_1", "ss") == "powerup_ls_lh_en_1_ss"


def test_ramp_and_step_fit_ngspice_breakpoints():
    t = powerup.table()
    assert t["in_ramp_ns"] >= powerup.RAMP_BREAKS * powerup.BREAK * t["max_step_ns"]
    assert re.search(rf"^tran \S+ \S+ 0 {t['max_step_ns'] * 1e-9:.6e}$",
                     powerup.render("ls_lh_1", "tt", temps=[25], vpwrs=[1.60]), re.M)


@pytest.mark.parametrize("change,match", [
    (("max_step_ns: 10000", "max_step_ns: 100000"), "merge the ramp"),
    (("slot_ns: 20", "slot_ns: 5"), "slot_ns must exceed"),
    (("end_quoted: ss", "end_quoted: nowhere"), "not a quoted point"),
    (("options: sparse", ""), "missing options")])
def test_a_bad_table_is_a_one_line_error(tmp_path, monkeypatch, change, match):
    text = powerup.TABLE.read_text()
    assert change[0] in text
    bad = tmp_path / "powerup.yaml"
    bad.write_text(text.replace(change[0], change[1]))
    monkeypatch.setattr(powerup, "TABLE", bad)
    powerup.table.cache_clear()
    try:
        with pytest.raises(UgdcError, match=match):
            powerup.table()
            powerup.end_vddl()
    finally:
        powerup.table.cache_clear()


def test_sparse_gives_klu_values(one_out):
    """The table's `options` swap KLU for Sparse (faster over the hold): the same deck with
    KLU gives the same verdict (the same settled probe), every current from the settled
    probe on within the settle tolerance of Sparse's (before it, currents in motion
    differ with the time steps each solver takes), every DC current within it too, and
    every voltage within node_frac x VPWR."""
    s, temps, vpwrs = CONTROL
    deck = powerup.render("ls_lh_1", s, temps=temps, vpwrs=vpwrs)
    assert "\n.option sparse\n" in deck
    klu = engine.run_jobs({("klu", 0): (deck.replace("\n.option sparse\n", "\n"),
                                         powerup.job_name("ls_lh_1", s, "klu"))},
                          progress=False)[("klu", 0)]
    va, vb = _verdict(one_out), _verdict(klu)
    assert va["ok"] and (vb["ok"], vb["settled_ns"]) == (True, va["settled_ns"]), vb
    first = ST["probes_ns"].index(va["settled_ns"])
    a, b = (dict((l.split(" = ")[0], float(l.split(" = ")[1]))
                 for l in o.splitlines() if l.startswith("UGDC pu ") and " cond " not in l)
            for o in (one_out, klu))
    assert a and a.keys() == b.keys()
    for k in a:
        f = k.split()
        if " i:" in k and (f[2] == "dc" or int(f[4]) >= first):
            assert abs(a[k] - b[k]) <= _limit(a[k]), (k, a[k], b[k])
        elif " v:" in k or f[2] == "edge":
            assert abs(a[k] - b[k]) <= ST["node_frac"] * vpwrs[0], (k, a[k], b[k])
