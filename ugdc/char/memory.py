"""reports/memory.md: the cells with memory (a node slower than its edges, so that an edge
soon after the previous one differs from one from a settled start), at each point, with
the largest difference between the two histories and the value each file holds
(char/corners.yaml `history`). Written by `ugdc char` from the results; a test compares
the committed report with a fresh one."""
from .. import paths
from . import conditions

DEST = paths.REPORTS / "memory.md"


def render(results: dict) -> str:
    """results: {corner: the engine's results}, every corner."""
    h = conditions.table()["history"]
    rows = []
    for corner in conditions.corners():
        res = results[corner]
        for cell, d in sorted(res["cells"].items()):
            m = d.get("memory")
            if m and m["rel"] > h["memory_rel"]:
                rows.append(f"| {cell} | {conditions.corner(corner).lib} | "
                            f"{100 * m['rel']:.1f} % | {m['where']} | {m['holds']} |")
    cells = sorted({r.split(" | ")[0][2:] for r in rows})
    return "\n".join([
        "# Cells with memory", "",
        "Written by `ugdc char` (ugdc.char.memory). Every edge of the Liberty tables starts "
        "from the DC point of its pre-edge state (settled); in the recent history each edge "
        f"starts {h['recent_ns']:g} ns after the previous edge's output reached 90 % (10 %) of "
        "its rail and its ramp ended (char/corners.yaml `history`). Where the two differ by "
        "more than "
        f"{100 * h['memory_rel']:g} % at a probe point, the whole table is measured both "
        "ways, and each entry that differs by more than that holds the larger value in "
        "the slow and typical files and the smaller in the fast ones "
        f"({', '.join(h['fast_pvts'])}).", "",
        f"Cells: {', '.join(cells) if cells else 'none'}.", "",
        "| cell | file | largest difference | where (arc, entry [slew][load]) | the file holds |",
        "|---|---|---|---|---|", *rows, ""])


def write(results: dict):
    from ..fsio import write_text_atomic
    write_text_atomic(DEST, render(results))
    return DEST
