"""Every disagreement between the committed Liberty files and the independent bench, as
a Markdown table (one row per cell, point and entry, its index points side by side).

    cd tests && taskset -c 4,5 ../.venv/bin/python -m indep.report [point ...]

Measures afresh (about five minutes on two cores for the three points)."""
import re
import sys

from ugdc.cells import all_cells
from ugdc.char import conditions
from ugdc.paths import REPO
from ugdc.spec import spec

from . import bench

LINE = re.compile(r"^(\S+) (\S+) (.+?)(?: (\S+<-\S+) at slew (\S+) ns, load (\S+) pF| when (\S+))?"
                  r": liberty (\S+), measured (\S+) \(liberty (\S+) of measured")


def rows(points):
    pairs = [(c, p) for p in points for c in all_cells() if spec(c).inputs
             and (spec(c).vddl_min or 0) <= conditions.corner(p).vddl]
    got = bench.measure_all(pairs)
    out = {}
    for c, p in pairs:
        text = (REPO / "lib" / f"ugdc__{conditions.corner(p).lib}.lib").read_text()
        for line in bench.compare(text, c, p, got[(c, p)]):
            m = LINE.match(line)
            if not m:                      # not a table entry (max_capacitance, sense)
                out.setdefault((c, p, line.split(" ", 2)[2], ""), []).append("")
                continue
            cell, point, entry, arc, slew, load, when, lib, ours, dev = m.groups()
            where = f"({slew}, {load})" if slew else (f"when {when}" if when else "")
            out.setdefault((cell, point, entry.strip(), arc or ""), []).append(
                f"{where} {lib} vs {ours} ({dev})".strip())
    return out


def main(points):
    print("| cell | point | entry | arc | index (slew ns, load pF): committed vs measured |")
    print("|---|---|---|---|---|")
    for (c, p, entry, arc), vals in rows(points).items():
        print(f"| {c} | {p} | {entry} | {arc} | {'; '.join(vals)} |")


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt", "ss", "ff_n40C_1v95_lv1v32"])
