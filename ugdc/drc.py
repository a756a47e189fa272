"""Run Magic (full style) and the kit's KLayout deck on a GDS and count the errors."""
import os
import re
import subprocess
from pathlib import Path

from . import paths
from .errors import UgdcError

TIMEOUT = 900


def _run(cmd, env=None, cwd=None, what=""):
    try:
        p = subprocess.run(cmd, env=env, cwd=cwd, capture_output=True, text=True,
                           timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise UgdcError(f"{what}: timed out after {TIMEOUT} s")
    return p


def magic(gds: Path, top: str) -> tuple:
    """(error count, {rule text: count}) from Magic drc(full)."""
    out = gds.with_suffix(".magic_drc.txt")
    out.unlink(missing_ok=True)
    env = dict(os.environ, UGDC_GDS=str(gds), UGDC_TOP=top, UGDC_OUT=str(out))
    p = _run([paths.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(paths.magicrc()),
              str(paths.FLOW / "magic_drc.tcl")], env=env, cwd=gds.parent, what="magic drc")
    if not out.is_file():
        raise UgdcError(f"magic drc on {gds.name} wrote no result (exit {p.returncode}): "
                        f"{(p.stderr or p.stdout).strip().splitlines()[-1:]}")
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
    report.unlink(missing_ok=True)
    cmd = [paths.tool("klayout"), "-b", "-r", str(paths.klayout_deck()),
           "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={top}",
           "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
           "-rd", "thr=2"]
    p = _run(cmd, cwd=gds.parent, what="klayout drc")
    if p.returncode != 0 or not report.is_file():
        raise UgdcError(f"klayout drc on {gds.name} failed (exit {p.returncode}): "
                        f"{(p.stderr or p.stdout).strip().splitlines()[-1:]}")
    return parse_lyrdb(report)


def between_taps(cell: str) -> tuple:
    """(magic, klayout) results for the cell placed between two kit taps."""
    from . import benches
    g = benches.between_taps(cell)
    return magic(g, f"drc_taps_{cell}"), klayout(g, f"drc_taps_{cell}")


def parse_lyrdb(report: Path) -> tuple:
    text = report.read_text()
    rules = {}
    for m in re.finditer(r"<item>.*?<category>'?([^<']+)'?</category>", text, re.S):
        rules[m.group(1)] = rules.get(m.group(1), 0) + 1
    return sum(rules.values()), rules
