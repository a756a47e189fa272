"""Every disagreement between the Liberty files and figures.json of a lib folder (the
committed ones, or another's) and the independent bench, as a Markdown table (one row
per cell, point and entry, its index points side by side).

    cd tests && taskset -c 4,5 ../.venv/bin/python -m indep.report [--lib DIR]
        [--figures FILE] [point ...]

Measures afresh (about four minutes on two cores for the three points)."""
import argparse
import json
import re
from pathlib import Path

from ugdc.cells import all_cells
from ugdc.char import conditions, points
from ugdc.paths import REPO
from ugdc.spec import spec

from . import bench, check

LINE = re.compile(r"^(\S+) (\S+) (.+?)(?: (\S+<-\S+) at slew (\S+) ns, load (\S+) pF| when "
                  r"(\S+)(?: at slew (\S+) ns)?| at slew (\S+) ns)?: liberty (\S+), "
                  r"measured (\S+) \(liberty (\S+) of measured")


def rows(points, lib: Path, figures: Path):
    pairs = [(c, p) for p in points for c in all_cells() if spec(c).inputs
             and (points.cell_min(c, conditions.corner(p).pvt) or 0)
             <= conditions.corner(p).vddl]
    v = check.vddl_plot_point()
    plot = [(c, f"{q}@{v:.1f}") for q in conditions.quoted() if q in points
            for c in all_cells() if spec(c).inputs and "VDDL" in spec(c).domain.values()]
    got = bench.measure_all(pairs + plot)
    out = {}
    texts = {p: (lib / f"ugdc__{conditions.corner(p).lib}.lib").read_text() for p in points}
    for c, p in pairs:
        for line in bench.compare(texts[p], c, p, got[(c, p)]):
            m = LINE.match(line)
            if not m:                      # not a table entry (max_capacitance, sense)
                out.setdefault((c, p, line.split(" ", 2)[2], ""), []).append("")
                continue
            cell, point, entry, arc, slew, load, when, wslew, pslew, libv, ours, dev = \
                m.groups()
            if when:
                entry += f" when {when}"
            where = f"({slew}, {load})" if slew else \
                (f"slew {wslew or pslew}" if (wslew or pslew) else "")
            out.setdefault((cell, point, entry.strip(), arc or ""), []).append(
                f"{where} {libv} vs {ours} ({dev})".strip())
    if figures.is_file() and all(q in points for q in conditions.quoted()):
        for line in check.compare_figures(json.loads(figures.read_text()),
                                          {q: texts[q] for q in conditions.quoted()}, got):
            out.setdefault(("figures.json", "", line, ""), []).append("")
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", type=Path, default=REPO / "lib")
    ap.add_argument("--figures", type=Path, default=REPO / "reports" / "figures.json")
    ap.add_argument("points", nargs="*", default=["tt", "ss", "ff_n40C_1v95_lv1v32"])
    a = ap.parse_args()
    print("| cell | point | entry | arc | index (slew ns, load pF): Liberty vs measured |")
    print("|---|---|---|---|---|")
    for (c, p, entry, arc), vals in rows(a.points, a.lib, a.figures).items():
        print(f"| {c} | {p} | {entry} | {arc} | {'; '.join(vals)} |")


if __name__ == "__main__":
    main()
