"""The independent bench (tests/indep/): every Liberty entry type of every cell at three
points, measured by decks, stimulus and measurement of its own (nothing from ugdc.char's
deck, engine, metrics or stimulus, nor ugdc's Liberty readers), compared with the
committed Liberty; the same bench on the kit's hs buf_1 and clkbuf_2 against the
foundry's hs Liberty (calibration); and planted faults that compare() must catch.

Everything is measured once per session (one pool of ngspice runs, about five minutes
on two cores); nothing is reused from an earlier session."""
import pytest

from indep import bench as B
from indep import faults as F
from ugdc.cells import all_cells
from ugdc.char import conditions
from ugdc.paths import REPO
from ugdc.spec import spec

# the typical point, the setup point and the hold point of the STA test
POINTS = ("tt", "ss", "ff_n40C_1v95_lv1v32")
HS = ("hs_buf_1", "hs_clkbuf_2")
# the calibration's tolerance on delay, transition, internal energy and pin capacitance
# against the foundry's tables: ours run the open models, which are not the foundry's
# (leakage differs most, so it is not compared at all)
CALIBRATION_TOL = 0.15
FAULTY = "ls_lh_en_1"       # two arcs, both rails, unbalanced edges, a slow internal node
BALANCED = "lsclk_lh_2"


def _pairs():
    """Every cell with pins at every point whose VDDL it is stated to work at (a
    Liberty file leaves out a cell whose VDDL_MIN is above its VDDL)."""
    out = []
    for p in POINTS:
        for c in all_cells():
            s = spec(c)
            if s.inputs and (s.vddl_min is None or s.vddl_min <= conditions.corner(p).vddl):
                out.append((c, p))
    return out


def _text(point):
    return (REPO / "lib" / f"ugdc__{conditions.corner(point).lib}.lib").read_text()


@pytest.fixture(scope="session")
def measured():
    jobs = _pairs() + [(n, "tt", B.foundry_points(n)) for n in HS]
    return B.measure_all(jobs)


# (the fixture name "cell" is taken: tests/conftest.py parametrizes it over every cell)
@pytest.mark.parametrize("target,point", _pairs())
def test_committed_liberty_agrees(measured, target, point):
    bad = B.compare(_text(point), target, point, measured[(target, point)])
    assert not bad, f"{len(bad)} disagreement(s):\n" + "\n".join(bad)


@pytest.mark.parametrize("name", HS)
def test_calibration_against_the_foundry(measured, name):
    bad = B.compare(B.hs_text(), name, "tt", measured[(name, "tt")],
                    tol={k: CALIBRATION_TOL for k in ("delay", "transition", "energy",
                                                      "capacitance")},
                    skip=("leakage", "max_capacitance"), foundry_energy=True)
    assert not bad, "\n".join(bad)


def test_time_step(measured):
    """The bench's time-step control (truncation error only, steps up to MAX_STEP_NS)
    against runs with ten times tighter truncation error and steps of at most 20 ns,
    on a cell with a slow internal node and one whose VPWR flows cancel: delays,
    transitions, capacitances within 2 %, energies within 2 % or the comparison's
    near-zero floor."""
    jobs = [("ls_lh_1", "tt"), ("ls_hl_1", "ff_n40C_1v95_lv1v32")]
    ref = B.measure_all(jobs, job_root=B.WORK / "timestep",
                        sim=("method=gear reltol=1e-5 trtol=0.1 klu", 20.0))
    for j in jobs:
        a, b = measured[j], ref[j]
        for k, e in a["timing"].items():
            for h in e:
                for q in ("delay", "transition", "t90"):
                    assert e[h][q] == pytest.approx(b["timing"][k][h][q], rel=0.02), (j, k, h, q)
            big = max(abs(x) for x in b["energy"][k].values())
            for r, x in a["energy"][k].items():
                assert abs(x - b["energy"][k][r]) <= max(0.02 * abs(b["energy"][k][r]),
                                                         B.ENERGY_FLOOR * big), (j, k, r)
        for p, edges in a["cap"].items():
            assert B.pin_caps(edges) == pytest.approx(B.pin_caps(b["cap"][p]), rel=0.02), j


# ---- planted faults: each must fail the comparison, the near-misses must pass ----------

@pytest.fixture(scope="session")
def clean(measured):
    """{(cell, point): Liberty text whose entries for that cell are the bench's own}."""
    out = {}
    for c in (FAULTY, BALANCED):
        for p in POINTS:
            out[(c, p)] = F.with_measured(_text(p), c, p, measured[(c, p)])
    return out


def test_clean_baselines_agree(measured, clean):
    for (c, p), text in clean.items():
        assert B.compare(text, c, p, measured[(c, p)]) == [], (c, p)


def _mid():
    t = conditions.table()
    return t["slews"][2], t["loads"][2]


def _x2(pin, kind, rail=None):
    """A factor 2 on one whole table of FAULTY's arc pin -> X."""
    return lambda t: F.scale_table(t, FAULTY, "X", pin, kind, 2, rail)


# (name, cell, edit of the clean tt text, a word the failure must name)
FAULTS = [
    ("x2 cell_rise", FAULTY, _x2("A", "cell_rise"), "cell_rise"),
    ("x2 cell_fall", FAULTY, _x2("A", "cell_fall"), "cell_fall"),
    ("x2 rise_transition", FAULTY, _x2("SLEEP", "rise_transition"), "rise_transition"),
    ("x2 fall_transition", FAULTY, _x2("A", "fall_transition"), "fall_transition"),
    ("x2 rise_power VPWR", FAULTY, _x2("A", "rise_power", "VPWR"), "rise_power (VPWR)"),
    # the small rails: a factor 2 must not hide under the near-zero floor
    ("x2 fall_power VDDL", FAULTY, _x2("A", "fall_power", "VDDL"), "fall_power (VDDL)"),
    ("x2 rise_power VDDL of SLEEP", FAULTY, _x2("SLEEP", "rise_power", "VDDL"),
     "rise_power (VDDL)"),
    ("x2 rise_capacitance", FAULTY,
     lambda t: F.scale_attr(t, FAULTY, "rise_capacitance", 2, pin="A"), "rise_capacitance"),
    ("x2 fall_capacitance", FAULTY,
     lambda t: F.scale_attr(t, FAULTY, "fall_capacitance", 2, pin="SLEEP"), "fall_capacitance"),
    ("x2 leakage, every state", FAULTY, lambda t: _every_leakage(t, FAULTY, 2), "leakage_power"),
    ("x2 leakage, the smallest state", FAULTY,
     lambda t: F.scale_attr(t, FAULTY, "value", 2, when="A&!SLEEP"), "leakage_power"),
    ("x2 max_capacitance", FAULTY,
     lambda t: F.scale_attr(t, FAULTY, "max_capacitance", 2, pin="X"), "max_capacitance"),
    ("timing_sense flipped", FAULTY, lambda t: F.flip_sense(t, FAULTY, "X", "SLEEP"),
     "timing_sense"),
] + [
    (f"rise/fall swapped: {what} of {c}", c, fn, word)
    for c in (BALANCED, FAULTY)
    for what, fn, word in (
        ("delay and transition tables",
         lambda t, c=c: F.swap_tables(F.swap_tables(t, c, "X", "A", "cell_rise", "cell_fall"),
                                      c, "X", "A", "rise_transition", "fall_transition"),
         "cell_"),
        ("internal power tables",
         lambda t, c=c: F.swap_tables(t, c, "X", "A", "rise_power", "fall_power", "VPWR"),
         "_power"),
        ("pin capacitances",
         lambda t, c=c: _swap_caps(t, c, "A"), "_capacitance"))
]


def _every_leakage(t, cell, k):
    for w in ("!A&!SLEEP", "A&!SLEEP", "A&SLEEP", "!A&SLEEP"):
        t = F.scale_attr(t, cell, "value", k, when=w)
    return F.scale_attr(t, cell, "cell_leakage_power", k)


def _swap_caps(t, cell, pin):
    from indep.libtables import CellView
    cv = CellView(t, B.dut(cell).libname)
    r, f = cv.num(pin, "rise_capacitance"), cv.num(pin, "fall_capacitance")
    return F.set_attr(F.set_attr(t, cell, "rise_capacitance", f, pin=pin),
                      cell, "fall_capacitance", r, pin=pin)


@pytest.mark.parametrize("name,target,edit,word", FAULTS, ids=[f[0] for f in FAULTS])
def test_planted_fault_is_caught(measured, clean, name, target, edit, word):
    bad = B.compare(edit(clean[(target, "tt")]), target, "tt", measured[(target, "tt")])
    assert any(word in line for line in bad), bad


def test_max_capacitance_from_the_faster_edge_is_caught(measured, clean):
    m = measured[(FAULTY, "tt")]
    fast = B.max_cap_estimate(m, "X", faster=True)
    assert fast > 1.1 * B.max_cap_estimate(m, "X")        # the fault is a real change
    text = F.set_attr(clean[(FAULTY, "tt")], FAULTY, "max_capacitance", fast, pin="X")
    assert any("max_capacitance" in l for l in B.compare(text, FAULTY, "tt", m))


@pytest.mark.parametrize("target", (FAULTY, BALANCED))
def test_ss_and_ff_files_swapped_are_caught(measured, clean, target):
    ss, ff = "ss", "ff_n40C_1v95_lv1v32"
    assert B.compare(clean[(target, ff)], target, ss, measured[(target, ss)])
    assert B.compare(clean[(target, ss)], target, ff, measured[(target, ff)])
    # the history rule the wrong way round: the smaller history in the slow file, the
    # larger in the fast one
    wrong_ss = F.with_measured(_text(ss), target, ss, measured[(target, ss)], rule="min")
    wrong_ff = F.with_measured(_text(ff), target, ff, measured[(target, ff)], rule="max")
    assert any("cell_fall" in l for l in B.compare(wrong_ss, target, ss, measured[(target, ss)]))
    assert any("cell_fall" in l for l in B.compare(wrong_ff, target, ff, measured[(target, ff)]))


# each tolerance: just past it on either side fails, just inside passes (one entry at
# the table's middle point, or one attribute)
EDGES = [
    ("delay", lambda t, k: F.scale_table(t, FAULTY, "X", "A", "cell_fall", k, at=_mid()),
     0.06, 0.04),
    ("transition", lambda t, k: F.scale_table(t, FAULTY, "X", "A", "rise_transition", k,
                                              at=_mid()), 0.06, 0.04),
    ("capacitance", lambda t, k: F.scale_attr(t, FAULTY, "rise_capacitance", k, pin="A"),
     0.06, 0.04),
    ("energy", lambda t, k: F.scale_table(t, FAULTY, "X", "A", "rise_power", k, "VPWR",
                                          at=_mid()), 0.11, 0.09),
    ("leakage", lambda t, k: F.scale_attr(t, FAULTY, "value", k, when="!A&!SLEEP"),
     0.06, 0.04),
]


@pytest.mark.parametrize("what,edit,out,inside", EDGES, ids=[e[0] for e in EDGES])
@pytest.mark.parametrize("sign", (1, -1), ids=("plus", "minus"))
def test_tolerance_edges(measured, clean, what, edit, out, inside, sign):
    m, base = measured[(FAULTY, "tt")], clean[(FAULTY, "tt")]
    assert B.compare(edit(base, 1 + sign * out), FAULTY, "tt", m), f"{what} {sign * out:+.0%}"
    assert B.compare(edit(base, 1 + sign * inside), FAULTY, "tt", m) == [], \
        f"{what} {sign * inside:+.0%}"
