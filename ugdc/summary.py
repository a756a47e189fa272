"""reports/summary.md: per cell, area and the DRC/LVS verdicts, written by the flow."""
from . import benches, drc, lvs, paths, template
from .cells import source


def write(cells):
    t = template.load()
    rows = ["| cell | area um^2 | Magic DRC (taps / array) | KLayout DRC (taps / array) | LVS |",
            "|---|---|---|---|---|"]
    for c in cells:
        area = source(c).SITES * t.site_w * t.height
        (mt, _), (kt, _) = drc.between_taps(c)
        arr = benches.abutment_array([c], f"drc_array_{c}")
        m = (mt, drc.magic(arr, f"drc_array_{c}")[0])
        k = (kt, drc.klayout(arr, f"drc_array_{c}")[0])
        ok = lvs.run(c).match
        rows.append(f"| {c} | {area:.2f} | {m[0]} / {m[1]} errors | {k[0]} / {k[1]} errors "
                    f"| {'match' if ok else 'MISMATCH'} |")
    out = paths.REPORTS / "summary.md"
    out.parent.mkdir(exist_ok=True)
    out.write_text("# ugdomaincross cell summary\n\nWritten by `make` (ugdc summary); "
                   "DRC 'taps' is the cell between two sky130_fd_sc_hs__tapvpwrvgnd_1, "
                   "'array' the two-row abutment array with itself, flipped, and kit cells.\n\n"
                   + "\n".join(rows) + "\n")
    return out
