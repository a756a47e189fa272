"""reports/summary.md: per cell, area, the DRC/LVS/audit verdicts and the figures (from
reports/figures.json) beside the kit's nearest cell, written by the flow.

write(cells) computes the rows of those cells and keeps every other cell's row as the
file has it (`ugdc summary isoand_1` changes one row); a cell without a row, or every
cell when the table's columns changed, is computed too, so the table is always whole.
Each verdict comes from the step's own result, done again only when stale (ugdc.drc,
ugdc.extract, ugdc.lvs)."""
import re

from . import audit, drc, lvs, paths, targets
from .cells import all_cells
from .char import figures as figs
from .datasheet import vddl_text
from .extract import cdl, netlists
from .fsio import write_text_atomic
from .spec import spec

HEADER = ("| cell | area um^2 | Magic DRC taps / array | KLayout DRC taps / array | LVS "
          "| audit | tt rise / fall ns | ss rise / fall ns | input cap fF (tt) "
          "| energy / cycle fJ (tt) | min VDDL V (ss) | vs kit: area, delay, energy "
          "| targets missed |")


def path():
    return paths.REPORTS / "summary.md"


def _verdicts(c):
    (mt, _), (kt, _) = drc.between_taps(c)
    (ma, _), (ka, _) = drc.in_array(c)
    m, k = (mt, ma), (kt, ka)
    ok = lvs.run(c).match
    labels, hier = audit.layout_labels(c)
    problems = [p for f in netlists(c) for p in audit.audit_file(f, labels, hier)]
    problems += audit.audit_file(cdl(c))
    return m, k, ok, problems


def _ratio(a, b):
    return "-" if a is None or b in (None, 0) else f"{a / b:.2f}"


def existing_rows(text: str) -> dict:
    """cell -> its table line, from a summary written with today's columns ({} else)."""
    lines = text.splitlines()
    if HEADER not in lines:
        return {}
    rows = {}
    for line in lines[lines.index(HEADER) + 2:]:
        m = re.match(r"^\| (\w+) \|", line)
        if not m:
            break
        rows[m.group(1)] = line
    return rows


def row(c, fig) -> str:
    """The table line of one cell."""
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
    return "| " + " | ".join(cols) + " |"


def write(cells):
    """Rows of cells computed, the other cells' rows kept (see the module text)."""
    fig = figs.load()
    out = path()
    kept = existing_rows(out.read_text()) if out.is_file() else {}
    rows = {c: kept[c] for c in all_cells() if c in kept and c not in cells}
    for c in all_cells():
        if c not in rows:
            rows[c] = row(c, fig)
    q = fig["tt"]["quote"]
    table = [HEADER, "|" + "---|" * 13] + [rows[c] for c in all_cells()]
    write_text_atomic(out, (
        "# ugdomaincross cell summary\n\nWritten by `make` (ugdc summary). DRC 'taps': the "
        "cell between two sky130_fd_sc_hs__tapvpwrvgnd_1; 'array': the two-row abutment "
        "array with itself, flipped, and kit cells. Figures from reports/figures.json at "
        f"input transition {q['slew_ns']} ns and load {q['load_pF'] * 1000:g} fF; 'vs kit' "
        "are ratios ours / kit (area, worse edge delay, energy per cycle) against the kit "
        "cell simulated in the same tt session (schematic netlist; ours PEX); 'targets "
        "missed': the library's targets (char/targets.yaml) this cell misses, with the reason "
        "on its datasheet.\n\n"
        + "\n".join(table) + "\n"))
    return out
