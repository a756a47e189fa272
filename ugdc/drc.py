"""Run Magic (full style) and the kit's KLayout deck on a GDS and count the errors.

Each deck's result sits beside the GDS (<stem>.magic_drc.txt, <stem>.klayout_drc.xml),
written whole or not at all; a result no older than the GDS and the deck is read back
instead of running the deck again. A result is read only when it is whole: a Magic
result whose counts disagree with its lines or that lacks its end line, a KLayout report
that is no whole report database, is an error, never a count of zero. clean() is the
verdict: both decks ran and neither found an error. between_taps() removes the test
layout of a cell whose DRC fails (errors, or a deck that did not finish): only its
reports stay, so nothing half-done is taken for finished work."""
import re
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

from . import paths
from .errors import UgdcError
from .fsio import atomic, fresh


def _run(cmd, env=None, cwd=None):
    # no time limit: a deck's run is bounded by the layout it reads; a hang is CI's to catch
    return subprocess.run(cmd, env=env, cwd=cwd, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def _last_line(p) -> list:
    return (p.stderr or p.stdout).strip().splitlines()[-1:]


def magic(gds: Path, top: str) -> tuple:
    """(error count, {rule text: count}) from Magic drc(full)."""
    return _magic(gds, top)[:2]


def _magic(gds: Path, top: str) -> tuple:
    out = reports(gds)[0]
    if fresh([out], [gds, paths.FLOW / "magic_drc.tcl", paths.FLOW / "load_gds.tcl",
                     paths.magicrc(), paths.magic_tech()]):
        return _magic_result(out)
    out.unlink(missing_ok=True)   # the script writes it whole (temp file and rename)
    env = paths.magic_env(UGDC_GDS=str(gds), UGDC_TOP=top, UGDC_OUT=str(out))
    p = _run([paths.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(paths.magicrc()),
              str(paths.FLOW / "magic_drc.tcl")], env=env, cwd=gds.parent)
    if not out.is_file():
        raise UgdcError(f"magic drc on {gds.name} wrote no result (exit {p.returncode}): "
                        f"{_last_line(p)}")
    return _magic_result(out)


_NUM = r"-?\d+(?:\.\d+)?"
_BOX = re.compile(rf"@\t({_NUM}) ({_NUM}) ({_NUM}) ({_NUM})\t(.+)")


def _magic_result(out: Path) -> tuple:
    """(count, {rule: count}, [(rule, box um)]) of a result flow/magic_drc.tcl wrote:
    the count, one line per rule, one per error box, "end"; anything else is an error."""
    lines = out.read_text().splitlines()

    def bad(why):
        return UgdcError(f"magic drc result {out}: {why}; run the check again")
    if not lines or not lines[0].isdigit() or lines[-1] != "end":
        raise bad("not a whole result (a count first, 'end' last)")
    rules, boxes = {}, []
    for i, line in enumerate(lines[1:-1], start=2):
        rule, box = re.fullmatch(r"(\d+)\t(.+)", line), _BOX.fullmatch(line)
        if rule and rule.group(2) in rules:
            raise bad(f"line {i} repeats the rule '{rule.group(2)}'")
        if rule:
            rules[rule.group(2)] = int(rule.group(1))
        elif box:
            boxes.append((box.group(5), tuple(float(box.group(k)) for k in range(1, 5))))
        else:
            raise bad(f"line {i} unparsed: {line!r}")
    for why, n in rules.items():
        if sum(b[0] == why for b in boxes) != n:
            raise bad(f"{n} errors of '{why}' but {sum(b[0] == why for b in boxes)} boxes")
    if {b[0] for b in boxes} - set(rules) or sum(rules.values()) != int(lines[0]):
        raise bad(f"the count {lines[0]} disagrees with its rules")
    return int(lines[0]), rules, boxes


def klayout(gds: Path, top: str) -> tuple:
    """(error count, {rule: count}) from libs.tech/klayout/drc/sky130A_mr.drc with
    feol, beol and offgrid on (without them the deck checks almost nothing)."""
    return _klayout(gds, top)[:2]


def _klayout(gds: Path, top: str) -> tuple:
    report = reports(gds)[1].resolve()
    if fresh([report], [gds, paths.klayout_deck()]):
        return parse_lyrdb(report)
    report.unlink(missing_ok=True)
    with atomic(report) as tmp:        # a deck that stops half-way leaves no report
        cmd = [paths.tool("klayout"), "-b", "-r", str(paths.klayout_deck()),
               "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={top}",
               "-rd", f"report={tmp.resolve()}", "-rd", "feol=1", "-rd", "beol=1",
               "-rd", "offgrid=1", "-rd", "thr=2"]
        p = _run(cmd, cwd=gds.parent)
        if p.returncode != 0 or not tmp.is_file():
            raise UgdcError(f"klayout drc on {gds.name} failed (exit {p.returncode}): "
                            f"{_last_line(p)}")
    return parse_lyrdb(report)


def clean(magic_result: tuple, klayout_result: tuple) -> bool:
    """The verdict on a layout: both decks' results (count, rules) show no error."""
    return magic_result[0] == 0 and klayout_result[0] == 0


def checked(gds: Path, top: str) -> tuple:
    """(magic, klayout) results of a test layout that is ours to remove: when either deck
    finds an error or fails, the layout goes (its reports stay, to be read)."""
    try:
        r = magic(gds, top), klayout(gds, top)
    except BaseException:
        gds.unlink(missing_ok=True)
        raise
    if not clean(*r):
        gds.unlink(missing_ok=True)
    return r


def located(gds: Path, top: str) -> tuple:
    """([(rule, box)] of Magic, [(rule, box)] of KLayout): every error with its bounding
    box (x0, y0, x1, y1) in um in the top cell, from the decks' current results (the
    decks run first when they are stale). Magic names a rule by its message, KLayout by
    the rule's name."""
    return _magic(gds, top)[2], _klayout(gds, top)[2]


def between_taps(cell: str) -> tuple:
    """(magic, klayout) results for the cell placed between two kit taps."""
    from . import benches
    return checked(benches.between_taps(cell), f"drc_taps_{cell}")


def in_array(cell: str) -> tuple:
    """(magic, klayout) results for the abutment array of the cell alone."""
    from . import benches
    return checked(benches.abutment_arrays([cell], f"drc_array_{cell}")[0],
                   f"drc_array_{cell}")


def reports(gds: Path) -> tuple:
    """The two report paths of a DRC run on gds."""
    return gds.with_suffix(".magic_drc.txt"), gds.with_suffix(".klayout_drc.xml")


def _points(text: str) -> list:
    return [(float(x), float(y)) for x, y in re.findall(rf"({_NUM}),({_NUM})", text)]


def _trans(text: str):
    """The mapping of a point by a KLayout transformation ("r90 *1 1.5,2", "m45 *1 0,0"):
    rotation r<deg> or mirror m<deg> (about the axis at that angle), magnification,
    displacement."""
    m = re.fullmatch(rf"([rm])(\d+) \*({_NUM}) ({_NUM}),({_NUM})", text.strip())
    if not m:
        raise ValueError(text)
    kind, deg, mag, dx, dy = m.group(1), int(m.group(2)), *map(float, m.groups()[2:])
    rot = {0: (1, 0), 90: (0, 1), 180: (-1, 0), 270: (0, -1)}
    if kind == "r":
        c, s = rot[deg]
        return lambda x, y: (mag * (c * x - s * y) + dx, mag * (s * x + c * y) + dy)
    c, s = rot[(2 * deg) % 360]        # a mirror about the axis at deg: x -> (c, s)
    return lambda x, y: (mag * (c * x + s * y) + dx, mag * (s * x - c * y) + dy)


def parse_lyrdb(report: Path) -> tuple:
    """(count, {rule: count}, [(rule, box)]) of a KLayout report database, each error's
    box in the top cell (an error KLayout reports in a subcell once for each placement
    of that cell). A report that is no whole report
    database (unreadable XML, no categories, cells or items section, an item of an
    undeclared rule or without a location) is an error."""
    def bad(why):
        return UgdcError(f"klayout report {report}: {why}; run the check again")
    try:
        root = ET.parse(report).getroot()
    except (ET.ParseError, OSError) as e:
        raise bad(f"not a whole report database ({e})") from None
    sections = {s: root.find(s) for s in ("top-cell", "categories", "cells", "items")}
    missing = [s for s, e in sections.items() if e is None]
    if root.tag != "report-database" or missing:
        raise bad(f"no {', '.join(missing) or 'report-database'} section")
    declared = {c.findtext("name") for c in sections["categories"].iter("category")}
    top = sections["top-cell"].text
    parents = {}                 # cell -> [(parent, transformation into the parent)]
    for c in sections["cells"].findall("cell"):
        try:
            parents[c.findtext("name")] = [(r.findtext("parent"), _trans(r.findtext("trans")))
                                           for r in c.iter("ref")]
        except (ValueError, TypeError, KeyError):
            raise bad(f"cell {c.findtext('name')} placed by an unread transformation") from None

    def in_top(cell, pts, depth=0):
        if cell == top:
            return [pts]
        if cell not in parents or not parents[cell] or depth > 64:
            raise bad(f"an error in cell {cell}, which the report does not place in {top}")
        return [q for parent, t in parents[cell]
                for q in in_top(parent, [t(*p) for p in pts], depth + 1)]
    rules, boxes = {}, []
    for it in sections["items"].findall("item"):
        rule = (it.findtext("category") or "").strip("'")
        if rule not in declared:
            raise bad(f"an error of an undeclared rule {rule!r}")
        rules[rule] = rules.get(rule, 0) + 1
        pts = _points(" ".join(v.text or "" for v in it.iter("value")))
        if not pts:
            raise bad(f"an error of {rule} without a location")
        for q in in_top(it.findtext("cell"), pts):
            xs, ys = [p[0] for p in q], [p[1] for p in q]
            boxes.append((rule, (min(xs), min(ys), max(xs), max(ys))))
    return sum(rules.values()), rules, boxes
