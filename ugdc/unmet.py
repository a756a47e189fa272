"""The list of unmet figures: every goal the library states (char/targets.yaml) that the
measured figures do not yet meet, with the measured value, the limit and the reason.
One file, reports/unmet.md, generated from the table and the reports; `make test` prints
it at its end, and `ugdc release` refuses while it has a row.

Sources: the cells' targets (ugdc.targets, on reports/figures.json; reasons from each
cell's TARGET_NOTES) and the flow's own targets (`flow` in char/targets.yaml: the 2-core
times in reports/char-times.md and reports/ci-times.md, the throughput bench in
reports/bench-char.md; reasons under `flow_notes`). A flow figure not measured on the
stated number of cores is a row too: it is not known to be met. And the independent
bench's calibration entries outside its goal (reports/calibration.md). And first, every
item of the brief (brief.yaml: cells, views, planted faults) not built yet."""
import re
from dataclasses import dataclass

from . import paths, targets
from .errors import UgdcError
from .fsio import write_text_atomic

DEST = paths.REPORTS / "unmet.md"


@dataclass(frozen=True)
class Row:
    scope: str        # a cell, or "flow"
    what: str
    measured: str
    limit: str
    reason: str


CI_TIMES = paths.REPORTS / "ci-times.md"       # `make bench-ci`
CHAR_TIMES = paths.REPORTS / "char-times.md"


def _times(path) -> dict:
    """{'total': seconds, 'cores': n} from a times report's comment line, {} if none."""
    from .char import bench
    return bench.read(path)


FLOW_WORDS = {"lib_cells_missing": "Liberty files x cells left out (a cell's minimum at "
                                   "the file's PVT above the file's VDDL; every file at or "
                                   "above its PVT's hs floor)",
              "char_wall_s": "`make char` wall time (s)",
              "ci_wall_s": "`make test` wall time (s)",
              "block_wall_s": "first block's flow and checks, tests/test_block.py (s)",
              "upf_block_wall_s": "UPF block's flow and checks, tests/test_block_upf.py (s)",
              "density_ratio": "density case: router time with our cells / with hs stand-ins",
              "bench_speedup": "bench-char: pool faster than one process per point by",
              "bench_efficiency": "bench-char: pool efficiency"}


# a flow target read from one stage (test file) of reports/ci-times.md
STAGES = {"block_wall_s": "tests/test_block.py", "upf_block_wall_s": "tests/test_block_upf.py"}


def stage_seconds(stage, p):
    """A stage's seconds from a times report's table (None if it has no such row)."""
    if not p.is_file():
        return None
    m = re.search(rf"^\| {re.escape(stage)} \| ([\d.]+) \|$", p.read_text(), re.M)
    return float(m.group(1)) if m else None


def _missing_cells():
    """How many (Liberty file, characterized cell) pairs the files leave out."""
    from .char import conditions, engine
    return sum(len(engine.char_cells()) - len(engine.cells_at(n)) for n in conditions.corners())


def _flow_measure(name):
    """(value or None, cores it was measured on or None; None cores: no machine figure).
    A figure a report states but not as a number is an error."""
    value, cores = _flow_figure(name)
    for what, v in (("figure", value), ("cores", cores)):
        if v is not None and not isinstance(v, (int, float)):
            raise UgdcError(f"{name}: its report states {what} {v!r}, not a number")
    return value, cores


def _flow_figure(name):
    from .char import bench
    if name == "lib_cells_missing":
        return float(_missing_cells()), None
    if name == "char_wall_s":
        t = _times(CHAR_TIMES)
        return t.get("total"), t.get("cores")
    if name == "ci_wall_s":
        t = _times(CI_TIMES)
        return t.get("total"), t.get("cores")
    if name in STAGES:
        t = _times(CI_TIMES)
        return stage_seconds(STAGES[name], CI_TIMES), t.get("cores")
    if name == "density_ratio":
        from .upfblock import density
        try:
            d = density.read()
        except UgdcError:
            return None, None
        return d["ratio"], d["cores"]
    b = bench.read()
    key = {"bench_speedup": "speedup_vs_per_point", "bench_efficiency": "efficiency"}[name]
    return b.get(key), b.get("cores")


def flow_rows(table=None) -> list:
    t = table or targets.table()
    notes = t.get("flow_notes", {})
    rows = []
    for name, conf in t.get("flow", {}).items():
        cores = conf.get("cores")
        value, on = _flow_measure(name)
        limit = f"<= {conf['max']:g}" if "max" in conf else f">= {conf['min']:g}"
        what = FLOW_WORDS[name] + (f", {cores} cores" if cores else "")
        if value is None or (cores and on != cores):
            rows.append(Row("flow", what, "not measured" if value is None else
                            f"{value:.3g} on {'unknown' if on is None else f'{on:g}'} cores",
                            limit,
                            f"not measured on {cores} cores"))
            continue
        met = value <= conf["max"] if "max" in conf else value >= conf["min"]
        if not met:
            rows.append(Row("flow", what, f"{value:.3g}", limit,
                            notes.get(name, "no reason given")))
    return rows


def cell_rows(fig=None) -> list:
    from .cells import all_cells
    rows = []
    for cell in all_cells():
        for v in targets.verdicts(cell, fig):
            if not v.met:
                rows.append(Row(cell, v.what, f"{v.measured:.3g}", f"<= {v.limit:g}", v.note))
    return rows


CALIBRATION = paths.REPORTS / "calibration.md"
CALIBRATION_HEAD = ["entry", "foundry", "bench", "foundry of bench"]


def calibration_rows(path=None) -> list:
    """The independent bench's calibration entries outside its goal, from
    reports/calibration.md (written by the bench, tests/indep/calibration.py; a test
    holds it to a fresh run): a row each, with the report's reason. No report is a row;
    a report without its goal, its table, or a reason for its entries, or with a table
    line of another width, is an error (never fewer rows)."""
    p = path or CALIBRATION
    if not p.is_file():
        return [Row("independent bench", "calibration against the hs Liberty",
                    "not measured", "within the stated tolerance", "no report")]
    text = p.read_text()
    why = [l[len("Why: "):].strip() for l in text.splitlines() if l.startswith("Why: ")]
    limit = re.search(r"within (\d+) ?%", text)
    table = [(k, [x.strip() for x in l.strip().strip("|").split("|")])
             for k, l in enumerate(text.splitlines(), 1) if l.startswith("|")]
    if not limit or not table or table[0][1] != CALIBRATION_HEAD:
        raise UgdcError(f"{p}: no goal (within N %) or no table headed "
                        f"| {' | '.join(CALIBRATION_HEAD)} |")
    out = []
    for k, f in table[1:]:
        if len(f) != len(CALIBRATION_HEAD):
            raise UgdcError(f"{p}:{k}: a table line of {len(f)} cells, want "
                            f"{len(CALIBRATION_HEAD)}")
        if set("".join(f)) <= set("-: "):
            continue                      # the header's rule
        if len(why) != 1 or not why[0]:
            raise UgdcError(f"{p}: entries outside the goal without one 'Why: ' line")
        out.append(Row("independent bench", f"calibration: {f[0]} (foundry / bench)",
                       f[3], f"within {limit.group(1)} %", why[0]))
    return out


BRIEF = paths.REPO / "brief.yaml"


def brief_rows(brief=None, cells_dir=None, lib_dir=None, tests_dir=None) -> list:
    """The brief's items (brief.yaml) not built yet: a cell with no folder under cells/, a
    view missing from a cell's folder, a stated corner with no Liberty file holding the
    cell, a planted fault whose test is not in tests/. Folders are arguments so that a
    test can plant a missing item."""
    import yaml
    src = brief or BRIEF
    b = yaml.safe_load(src.read_text())
    lacking = [k for k in ("cells", "views", "liberty_corners", "faults")
               if not isinstance(b, dict) or not isinstance(b.get(k), (dict, list))]
    if lacking:
        raise UgdcError(f"{src}: no {', '.join(lacking)} (the specification's items cannot be listed)")
    cells_dir = cells_dir or paths.CELLS
    lib_dir = lib_dir or paths.REPO / "lib"
    tests_dir = tests_dir or paths.REPO / "tests"
    libs = {p.name: p.read_text() for p in sorted(lib_dir.glob("ugdc__*.lib"))}
    out = []
    for release, cells in b["cells"].items():
        for cell, what in cells.items():
            d = cells_dir / cell
            if not (d / f"ugdc__{cell}.py").is_file():
                out.append(Row(cell, f"{release} release: {what}", "not built", "built",
                               f"no cells/{cell}/ in the library"))
                continue
            missing = [e for e in b["views"] if not (d / f"ugdc__{cell}.{e}").is_file()]
            missing += [f"Liberty at {c}" for c in b["liberty_corners"]
                        if not any(n.startswith(f"ugdc__{c}_") and f'cell ("ugdc__{cell}")' in t
                                   for n, t in libs.items())]
            if missing:
                out.append(Row(cell, f"{release} release: its views", "missing " +
                               ", ".join(missing), "every view", "not generated yet"))
    for fault, test in b["faults"].items():
        f, _, fn = test.partition("::")
        p = tests_dir / f
        if not (p.is_file() and re.search(rf"^def {re.escape(fn)}\b", p.read_text(), re.M)):
            out.append(Row("planted fault", fault, "no test", f"caught by {test}",
                           "the test that plants it is not in tests/"))
    return out


def rows(fig=None) -> list:
    return brief_rows() + cell_rows(fig) + flow_rows() + calibration_rows()


def render(rs=None) -> str:
    rs = rows() if rs is None else rs
    out = ["# Unmet figures", "",
           "Every item of the brief not built yet (brief.yaml) and every stated goal "
           "(char/targets.yaml) the measured figures do not meet yet. "
           "Written by `ugdc unmet`; `make test` prints it; no release while it has a row.", ""]
    if not rs:
        return "\n".join(out + ["None.", ""])
    out += ["| scope | figure | measured | limit | why |", "|---|---|---|---|---|"]
    out += [f"| {r.scope} | {r.what} | {r.measured} | {r.limit} | "
            f"{r.reason.replace('|', '/')} |" for r in rs]
    return "\n".join(out + [""])


def write(dest=None):
    return write_text_atomic(dest or DEST, render())
