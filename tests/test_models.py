"""The simulation set-up of characterization: the trimmed model library gives the numbers
the kit's full library gives, and the transient's error control (char/corners.yaml
`simulator`) gives delays, transitions and charges within ACCURACY of a fine fixed step."""
import dataclasses
import re

import pytest

from ugdc.char import conditions, deck, engine, models
from ugdc.char.engine import _pex
from ugdc.errors import UgdcError

# the char settings against a 2 ps fixed step: worst relative difference allowed on any
# delay, transition or charge (stated once, never raised)
ACCURACY = 0.02
FINE_STEP = "2.000e-12"
# a fixed fine step cannot run a settled edge's whole window (decades long): the
# reference runs each transient this far past the edge's start (ns), and the charges are
# compared at the probe times inside it, the edge itself and the first nanoseconds after
REF_NS = 12


def _timing(out: str) -> dict:
    """Delays, transitions, and the charges the energies and pin capacitances come from
    (each supply's and the input's since the edge) at the probes inside REF_STOP."""
    vals, bad = engine._values(out)
    assert not bad, bad
    near = {str(k) for k, w in enumerate(conditions.table()["settle"]["probes_ns"])
            if w < REF_NS}
    return {k: v for k, v in vals.items()
            if k[1] in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
            or (k[1] == "at" and k[-1].startswith("q:") and k[-2] in near)}


def _fixed_step(text, step: str):
    """Every transient at a fixed step (print step and largest step both `step`), run to
    REF_NS past the edge's start; the same captures, measured at the probes inside it."""
    stop = conditions.table()["settle"]["t0_ns"] * 1e-9 + REF_NS * 1e-9
    fixed = re.sub(r"^tran \S+ (\S+).*$", rf"tran {step} {stop:.6e} 0 {step}", text,
                   flags=re.M)
    caps = [dataclasses.replace(c, stop=stop) for c in text.captures]
    return deck.Deck.of(fixed, caps, text.corner,
                        [w for w in conditions.table()["settle"]["probes_ns"] if w < REF_NS])


def _deck(corner, cells, points):
    return deck.render(corner, cells, {x: _pex(x) for x in cells}, points=points,
                       extras=False)


def test_trimmed_library_gives_the_full_librarys_numbers():
    """One transient of one of our cells and one kit cell (nfet_01v8_lvt), at ss, with the
    library trimmed to the deck's model bins: every echoed number equal to the last digit."""
    cells = ["ls_lh_1", "kit_lpflow_inputiso0n_1"]
    text = _deck("ss", cells, [(1, 2)])
    lib = re.search(r"^\.lib (\S+)", text, re.M).group(1)
    assert lib != str(models.trimmed_lib()) and "bins" in lib    # trimmed to the bins
    full = deck.Deck.of(text.replace(lib, str(models.full_lib())), text.captures, text.corner)
    a = engine._run_fresh(text, "models_trimmed", "trimmed library")
    b = engine._run_fresh(full, "models_full", "full library")
    lines = lambda o: sorted(l for l in o.splitlines() if l.startswith("UGDC "))
    assert lines(a) and lines(a) == lines(b)


def test_binned_library_keeps_the_bins_in_use_and_names_a_size_without_one(tmp_path):
    net = tmp_path / "x.spice"
    net.write_text(".subckt x a b\nX1 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    fet = models.binned_lib([net]).parent / "models_fet.spice"
    n_all = (models.trimmed_lib().parent / "models_fet.spice").read_text().count(".model ")
    assert 0 < fet.read_text().count(".model ") < n_all
    bad = tmp_path / "y.spice"        # a length no nfet_01v8 bin reaches
    bad.write_text(".subckt y a b\nX1 a b a b sky130_fd_pr__nfet_01v8 w=1 l=500\n.ends\n")
    with pytest.raises(UgdcError, match="no model bin for w=1 l=500"):
        models.binned_lib([bad])


def test_trimmed_library_rejects_a_device_it_lacks(tmp_path):
    net = tmp_path / "x.spice"
    net.write_text(".subckt x a b\nXM1 a b a b sky130_fd_pr__nfet_05v0_nvt w=1 l=1\n.ends\n")
    with pytest.raises(Exception, match="nfet_05v0_nvt"):
        models.check_netlist(net)


@pytest.fixture(scope="module")
def reference():
    """The fastest point (smallest slew and load) and the quoted one, at a fine step."""
    cells = ["isoand_1", "ls_lh_1"]
    text = _deck("tt", cells, [(0, 0), (1, 2)])
    fine = _fixed_step(text, FINE_STEP)
    fine = deck.Deck.of(re.sub(r"^\.option .*$", ".option method=gear", fine, flags=re.M),
                        fine.captures, fine.corner, fine.probes)
    return text, _timing(engine._run_fresh(fine, "accuracy_fine", "fine-step reference"))


def _worst(got, ref):
    missing = sorted(set(ref) - set(got))
    assert ref and not missing, f"no reference numbers, or missing from the run: {missing[:3]}"
    return max(abs(got[k] - ref[k]) / abs(ref[k]) for k in ref)


# the controls of ACCURACY: one planted number this fraction of it off
PAST, INSIDE = 1.1, 0.9


def _planted(k):
    """(got, ref): a reference of one delay, one transition and one charge, and a copy
    with each k x ACCURACY off it (a list: one copy per number and side)."""
    ref = {("x", "cell_rise"): 1.2e-10, ("x", "rise_transition"): 4e-11,
           ("x", "at", "q:VPWR"): -3e-14}
    return [({**ref, key: ref[key] * (1 + s * k * ACCURACY)}, ref) for key in ref
            for s in (1, -1)]


def test_a_number_missing_or_unread_in_a_run_is_caught():
    """Either run's echoed numbers: one the run echoed unread (a failed meas: nothing
    after '=') stops the reading; one missing from the run compared, or no reference
    numbers at all, stops the comparison; never a pass on what is left."""
    out = ("UGDC ls_lh_1 cell_rise A X 1 2 = 1.2e-10\n"
           "UGDC ls_lh_1 rise_transition A X 1 2 = 4e-11\nUGDC-DONE\n")
    ref = _timing(out)
    assert len(ref) == 2 and _worst(ref, ref) == 0
    with pytest.raises(AssertionError, match="cell_rise"):
        _timing(out.replace("1.2e-10", ""))
    with pytest.raises(AssertionError, match="missing from the run"):
        _worst(_timing(out.replace("UGDC ls_lh_1 cell_rise A X 1 2 = 1.2e-10\n", "")), ref)
    with pytest.raises(AssertionError, match="no reference numbers"):
        _worst(ref, {})


def test_accuracy_just_inside_passes():
    assert all(_worst(got, ref) <= ACCURACY for got, ref in _planted(INSIDE))


def test_accuracy_just_past_fails():
    assert all(_worst(got, ref) > ACCURACY for got, ref in _planted(PAST))


def test_char_settings_are_within_accuracy_of_a_fine_step(reference):
    text, ref = reference
    got = _timing(engine._run_fresh(text, "accuracy_char", "char settings"))
    assert _worst(got, ref) <= ACCURACY


def test_a_coarse_fixed_step_is_caught(reference):
    """Negative control: the former set-up (20 ps fixed step, default error control)."""
    text, ref = reference
    old = _fixed_step(text, "2.000e-11")
    old = deck.Deck.of(re.sub(r"^\.option .*$", ".option method=gear", old, flags=re.M),
                       old.captures, old.corner, old.probes)
    got = _timing(engine._run_fresh(old, "accuracy_coarse", "coarse step"))
    assert _worst(got, ref) > ACCURACY
