"""reports/summary.md: per cell, area, the DRC/LVS/audit verdicts and the figures (from
reports/figures.json) beside the kit's nearest cell, written by the flow."""
from . import audit, benches, drc, lvs, paths, targets
from .char import figures as figs
from .datasheet import vddl_text
from .extract import cdl, extract
from .spec import spec


def _verdicts(c):
    (mt, _), (kt, _) = drc.between_taps(c)
    arr = benches.abutment_array([c], f"drc_array_{c}")
    m = (mt, drc.magic(arr, f"drc_array_{c}")[0])
    k = (kt, drc.klayout(arr, f"drc_array_{c}")[0])
    ok = lvs.run(c).match
    labels, hier = audit.layout_labels(c)
    problems = [p for f in extract(c) for p in audit.audit_file(f, labels, hier)]
    problems += audit.audit_file(cdl(c))
    return m, k, ok, problems


def _ratio(a, b):
    return "-" if a is None or b in (None, 0) else f"{a / b:.2f}"


def write(cells):
    fig = figs.load()
    rows = ["| cell | area um^2 | Magic DRC taps / array | KLayout DRC taps / array | LVS "
            "| audit | tt rise / fall ns | ss rise / fall ns | input cap fF (tt) "
            "| energy / cycle fJ (tt) | min VDDL V (ss) | vs kit: area, delay, energy "
            "| targets missed |",
            "|" + "---|" * 13]
    for c in cells:
        s = spec(c)
        m, k, ok, problems = _verdicts(c)
        f_tt, f_ss = (fig[x]["cells"].get(c) for x in ("tt", "ss"))
        cols = [c, f"{s.area:.2f}", f"{m[0]} / {m[1]}", f"{k[0]} / {k[1]}",
                "match" if ok else "MISMATCH", "clean" if not problems else f"{len(problems)}"]
        if f_tt:
            a_tt, a_ss = (next(iter(f["arcs"].values())) for f in (f_tt, f_ss))
            cols += [f"{a_tt['cell_rise_ns']} / {a_tt['cell_fall_ns']}",
                     f"{a_ss['cell_rise_ns']} / {a_ss['cell_fall_ns']}",
                     f"{max(f_tt['input_cap_pF'].values()) * 1000:.2f}",
                     f"{a_tt['energy_per_cycle_pJ'] * 1000:.1f}",
                     vddl_text(f_ss.get("min_vddl_V")) if s.kind.startswith("level") else "-"]
            kit = f_tt.get("kit")
            if kit:
                kf = fig["tt"]["kit"][kit]
                ka = next(iter(kf["arcs"].values()))
                worst = max(a_tt["cell_rise_ns"], a_tt["cell_fall_ns"])
                kd = (ka["cell_rise_ns"], ka["cell_fall_ns"])
                kworst = None if None in kd else max(kd)
                cols.append(f"{kit[4:]}: {_ratio(s.area, kf['area_um2'])}, "
                            f"{_ratio(worst, kworst)}, "
                            f"{_ratio(a_tt['energy_per_cycle_pJ'], ka['energy_per_cycle_pJ'])}")
            else:
                cols.append("-")
        else:
            cols += ["-"] * 6
        vs = targets.verdicts(c, fig)
        missed = [f"{v.target} {v.measured:.3g} > {v.limit:g}" for v in vs if not v.met]
        cols.append("; ".join(missed) if missed else ("none" if vs else "-"))
        rows.append("| " + " | ".join(cols) + " |")
    out = paths.REPORTS / "summary.md"
    out.parent.mkdir(exist_ok=True)
    q = fig["tt"]["quote"]
    out.write_text(
        "# ugdomaincross cell summary\n\nWritten by `make` (ugdc summary). DRC 'taps': the "
        "cell between two sky130_fd_sc_hs__tapvpwrvgnd_1; 'array': the two-row abutment "
        "array with itself, flipped, and kit cells. Figures from reports/figures.json at "
        f"input transition {q['slew_ns']} ns and load {q['load_pF'] * 1000:g} fF; 'vs kit' "
        "are ratios ours / kit (area, worse edge delay, energy per cycle) against the kit "
        "cell simulated in the same tt session (schematic netlist; ours PEX); 'targets "
        "missed': issue 5's targets (char/targets.yaml) this cell misses, with the reason "
        "on its datasheet.\n\n"
        + "\n".join(rows) + "\n")
    return out
