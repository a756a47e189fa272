"""Characterization on the PEX netlists: the post-layout truth table at every corner
against the Verilog model run by Icarus, the minimum VDDL at ss against the stated one,
the committed Liberty against a fresh one, and OpenSTA timing a path through every cell."""
import json

import pytest

from ugdc import liberty, libread, paths, sta, verilog
from ugdc.char import conditions, engine, metrics
from ugdc.cells import all_cells
from ugdc.spec import spec

# committed Liberty vs regenerated: table values, capacitances and leakage may differ by
# this much (relative); everything else must be equal. Stated once, never raised.
LIB_REL_TOL = 0.01


@pytest.fixture(scope="session")
def results():
    """Every corner characterized once for the session."""
    return {p.stem: json.loads(p.read_text()) for p in engine.write_all()}


def _truth(res, cell, corner, key="truth"):
    c = conditions.corner(corner)
    frac = conditions.table()["vddl_sweep"]["rail_frac"]
    s = spec(cell)
    rows = []
    for row in res["cells"][cell][key]:
        outs = {o: metrics.logic(v, c.vddl if s.domain[o] == "VDDL" else c.vpwr, frac)
                for o, v in row["volts"].items()}
        rows.append((row["inputs"], outs))
    return rows


@pytest.mark.parametrize("corner", conditions.corners())
def test_post_layout_truth_table_matches_verilog(results, corner):
    for cell in engine.cells_at(corner):
        model = {tuple(sorted(i.items())): o for i, o in verilog.truth_table(cell)}
        for key in ("truth", "dc"):       # after every edge, and at every operating point
            for ins, outs in _truth(results[corner], cell, corner, key):
                assert outs == model[tuple(sorted(ins.items()))], (cell, corner, key, ins, outs)


def test_minimum_vddl_at_ss(results):
    corner = conditions.table()["vddl_sweep"]["corner"]
    for cell in engine.char_cells():
        s = spec(cell)
        if not s.kind.startswith("level_shifter"):
            continue
        low = metrics.lowest_vddl(results[corner], cell)
        assert low is not None and low <= s.vddl_min, (cell, low, s.vddl_min)


# a reduced-swing output's stated swing is 0 to VDDL; at the operating points it must
# reach both within this fraction of VDDL
SWING_FRAC = 0.01


@pytest.mark.parametrize("corner", conditions.corners())
def test_reduced_swing_outputs_reach_the_stated_swing(results, corner):
    vddl = conditions.corner(corner).vddl
    checked = 0
    for cell in engine.cells_at(corner):
        for o, (lo, hi) in metrics.vddl_swing(results[corner], cell).items():
            checked += 1
            assert lo <= SWING_FRAC * vddl and hi >= (1 - SWING_FRAC) * vddl, (cell, o, lo, hi)
            assert hi <= vddl * (1 + SWING_FRAC), (cell, o, hi)   # never above its rail
    assert checked, "no reduced-swing output was checked"


@pytest.mark.parametrize("corner", conditions.corners())
def test_cells_below_their_stated_vddl_are_left_out(results, corner):
    """A corner holds every characterized cell rated at its VDDL, and no other."""
    assert sorted(results[corner]["cells"]) == sorted(engine.cells_at(corner))
    lib = (paths.REPO / "lib" / f"ugdc__{conditions.corner(corner).lib}.lib").read_text()
    for cell in engine.char_cells():
        assert (f'cell ("ugdc__{cell}")' in lib) == engine.rated(cell, corner), (cell, corner)


@pytest.mark.parametrize("corner", conditions.corners())
def test_committed_liberty_equals_regenerated(results, corner, tmp_path):
    src = tmp_path / f"{corner}.json"
    src.write_text(json.dumps(results[corner]))
    fresh = liberty.write(corner, results_path=src, dest_dir=tmp_path)
    committed = paths.REPO / "lib" / fresh.name
    diffs = libread.compare(committed.read_text(), fresh.read_text(), LIB_REL_TOL)
    assert diffs == [], diffs[:5]


def test_sta_times_every_cell_in_the_committed_liberty():
    for lib in sorted((paths.REPO / "lib").glob("ugdc__*.lib")):
        got = sta.check([lib])
        corner = next(n for n in conditions.corners()
                      if lib.name == f"ugdc__{conditions.corner(n).lib}.lib")
        for cell in engine.cells_at(corner):
            assert got[cell]["path_delay"] > 0, (lib.name, cell)


def test_cells_without_logic_pass_no_dc_current(tmp_path):
    """The stated DC test of the tap and the filler: on their PEX netlists, with VPWR,
    VDDL and VGND at the tt corner's voltages, no supply sources or sinks current (the
    VDDL strap is its own net, the rails and wells draw nothing, the filler's VDDL
    decoupling gate passes no DC)."""
    import subprocess
    from ugdc import cell_name
    from ugdc.extract import pex_netlist
    from ugdc.netlist import subckt_pins
    c = conditions.corner("tt")
    level = {"VPWR": c.vpwr, "VPB": c.vpwr, "VDDL": c.vddl, "VGND": 0.0, "VNB": 0.0}
    for cell in (x for x in all_cells() if spec(x).kind in ("tap", "fill")):
        pex = pex_netlist(cell)
        pins = subckt_pins(pex, cell_name(cell))
        deck = [f"* dc {cell}", f".lib {conditions.models_lib()} {c.models}",
                f".include {pex}"]
        deck += [f"V{p} n{p} 0 {level[p]}" for p in pins]
        deck += [f"X1 {' '.join('n' + p for p in pins)} {cell_name(cell)}",
                 ".control", "op"] + [f'echo "I {p} $&i(v{p.lower()})"' for p in pins] + [
                 "quit", ".endc", ".end"]
        sp = tmp_path / f"{cell}.sp"
        sp.write_text("\n".join(deck) + "\n")
        out = subprocess.run(["ngspice", "-b", str(sp)], capture_output=True, text=True).stdout
        currents = {l.split()[1]: float(l.split()[2]) for l in out.splitlines()
                    if l.startswith("I ")}
        assert set(currents) == set(pins), (cell, out[-500:])
        assert all(abs(i) < 1e-12 for i in currents.values()), (cell, currents)


def _close_tree(a, b, path=""):
    """Differences between two JSON trees: numbers within LIB_REL_TOL (and 1e-6 absolute,
    the Liberty's last digit), all else equal."""
    if isinstance(a, dict) and isinstance(b, dict):
        out = [f"{path}: keys {sorted(set(a) ^ set(b))}"] if set(a) != set(b) else []
        return out + [d for k in set(a) & set(b) for d in _close_tree(a[k], b[k], f"{path}/{k}")]
    if isinstance(a, (int, float)) and isinstance(b, (int, float)) and not isinstance(a, bool):
        ok = abs(a - b) <= max(LIB_REL_TOL * max(abs(a), abs(b)), 1e-6)
        return [] if ok else [f"{path}: {a} vs {b}"]
    return [] if a == b else [f"{path}: {a!r} vs {b!r}"]


def test_committed_figures_equal_regenerated(results):
    from ugdc.char import figures
    fresh = json.loads(json.dumps(figures.build({n: results[n] for n in conditions.quoted()})))
    diffs = _close_tree(figures.load(), fresh)
    assert diffs == [], diffs[:5]


# the transition simulated at a probed max_capacitance must be this close to the limit
# (the probes interpolate linearly; stated once, never raised)
MAX_CAP_REL = 0.05


@pytest.mark.parametrize("corner", conditions.corners())
def test_max_capacitance_is_where_the_transition_reaches_the_limit(results, corner):
    lim = conditions.table()["max_transition_ns"]
    for cell in engine.cells_at(corner):
        r = results[corner]["cells"][cell]
        assert r["max_capacitance"] > 0, (cell, corner)
        assert abs(r["transition_at_max_capacitance"] - lim) <= MAX_CAP_REL * lim, (
            cell, corner, r["max_capacitance"], r["transition_at_max_capacitance"])


def test_committed_memory_report_equals_regenerated(results):
    """reports/memory.md names the cells with memory as a fresh run does, and the low-to-high
    latch (whose OUT creeps after A rises) is among them at the typical point."""
    from ugdc.char import memory
    fresh = memory.render(results)
    assert memory.DEST.read_text() == fresh
    assert "| lsclk_lh_2 | tt_025C_1v80_lv1v20 |" in fresh


@pytest.mark.parametrize("corner", conditions.corners())
def test_files_hold_the_history_their_use_needs(results, corner):
    """Where a cell has memory, a slow or typical file's delay is never below the settled
    one and a fast file's never above it (the history rule, corners.yaml `history`)."""
    fast = conditions.corner(corner).pvt in conditions.table()["history"]["fast_pvts"]
    seen = 0
    for cell, d in results[corner]["cells"].items():
        m = d.get("memory", {})
        if m.get("holds") in ("larger", "smaller"):
            seen += 1
            assert m["holds"] == ("smaller" if fast else "larger"), (cell, corner, m)
    if conditions.corner(corner).name == "tt":
        assert seen, "no cell with memory at tt: the recent history was not measured"
