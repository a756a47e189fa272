"""Run Magic (full style) and the kit's KLayout deck on a GDS and count the errors.

Each deck's result sits beside the GDS (<stem>.magic_drc.txt, <stem>.klayout_drc.xml),
written whole or not at all; a result no older than the GDS and the deck is read back
instead of running the deck again. between_taps() removes the test layout of a cell
whose DRC fails (errors, or a deck that did not finish): only its reports stay, so
nothing half-done is taken for finished work."""
import os
import re
import subprocess
from pathlib import Path

from . import paths
from .errors import UgdcError
from .fsio import atomic, fresh


def _run(cmd, env=None, cwd=None, what=""):
    # no time limit: a deck's run is bounded by the layout it reads; a hang is CI's to catch
    return subprocess.run(cmd, env=env, cwd=cwd, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def magic(gds: Path, top: str) -> tuple:
    """(error count, {rule text: count}) from Magic drc(full)."""
    out = gds.with_suffix(".magic_drc.txt")
    if fresh([out], [gds, paths.FLOW / "magic_drc.tcl", paths.FLOW / "load_gds.tcl"]):
        return _magic_result(out)
    out.unlink(missing_ok=True)   # the script writes it whole (temp file and rename)
    env = paths.magic_env(UGDC_GDS=str(gds), UGDC_TOP=top, UGDC_OUT=str(out))
    p = _run([paths.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(paths.magicrc()),
              str(paths.FLOW / "magic_drc.tcl")], env=env, cwd=gds.parent, what="magic drc")
    if not out.is_file():
        raise UgdcError(f"magic drc on {gds.name} wrote no result (exit {p.returncode}): "
                        f"{(p.stderr or p.stdout).strip().splitlines()[-1:]}")
    return _magic_result(out)


def _magic_result(out: Path) -> tuple:
    lines = out.read_text().splitlines()
    rules = {}
    for l in lines[1:]:
        n, why = l.split("\t", 1)
        rules[why] = int(n)
    return int(lines[0]), rules


def klayout(gds: Path, top: str) -> tuple:
    """(error count, {rule: count}) from libs.tech/klayout/drc/sky130A_mr.drc with
    feol, beol and offgrid on (without them the deck checks almost nothing)."""
    report = gds.with_suffix(".klayout_drc.xml").resolve()
    if fresh([report], [gds, paths.klayout_deck()]):
        return parse_lyrdb(report)
    report.unlink(missing_ok=True)
    with atomic(report) as tmp:        # a deck that stops half-way leaves no report
        cmd = [paths.tool("klayout"), "-b", "-r", str(paths.klayout_deck()),
               "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={top}",
               "-rd", f"report={tmp.resolve()}", "-rd", "feol=1", "-rd", "beol=1",
               "-rd", "offgrid=1", "-rd", "thr=2"]
        p = _run(cmd, cwd=gds.parent, what="klayout drc")
        if p.returncode != 0 or not tmp.is_file():
            raise UgdcError(f"klayout drc on {gds.name} failed (exit {p.returncode}): "
                            f"{(p.stderr or p.stdout).strip().splitlines()[-1:]}")
    return parse_lyrdb(report)


def checked(gds: Path, top: str) -> tuple:
    """(magic, klayout) results of a test layout that is ours to remove: when either deck
    finds an error or fails, the layout goes (its reports stay, to be read)."""
    try:
        r = magic(gds, top), klayout(gds, top)
    except BaseException:
        gds.unlink(missing_ok=True)
        raise
    if r[0][0] or r[1][0]:
        gds.unlink(missing_ok=True)
    return r


def between_taps(cell: str) -> tuple:
    """(magic, klayout) results for the cell placed between two kit taps."""
    from . import benches
    return checked(benches.between_taps(cell), f"drc_taps_{cell}")


def in_array(cell: str) -> tuple:
    """(magic, klayout) results for the abutment array of the cell alone."""
    from . import benches
    return checked(benches.abutment_array([cell], f"drc_array_{cell}"), f"drc_array_{cell}")


def reports(gds: Path) -> tuple:
    """The two report paths of a DRC run on gds."""
    return gds.with_suffix(".magic_drc.txt"), gds.with_suffix(".klayout_drc.xml")


def parse_lyrdb(report: Path) -> tuple:
    text = report.read_text()
    rules = {}
    for m in re.finditer(r"<item>.*?<category>'?([^<']+)'?</category>", text, re.S):
        rules[m.group(1)] = rules.get(m.group(1), 0) + 1
    return sum(rules.values()), rules
