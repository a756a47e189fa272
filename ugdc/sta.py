"""OpenSTA reads our Liberty beside the kit's hs Liberty and times a path through every
arc of every cell: input port -> hs buf -> our cell -> hs buf -> output port."""
import re
import subprocess
from pathlib import Path

from . import cell_name, paths
from .cells import all_cells
from .errors import UgdcError
from .fsio import write_text_atomic
from .libread import lint
from .spec import spec, spec_arcs

KIT_LIB = "platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib"   # under $FLOW_HOME
BUF = "sky130_fd_sc_hs__buf_1"
TOP = "ugdc_sta_top"
# Bounds (ns) on the worst path of a cell in check(): input port -> hs buf_1 -> our cell ->
# hs buf_1 -> output port at tt. The lower: more than our cell's smallest table entry (two
# hs buffers add to it); the upper: a sanity ceiling no cell's path comes near.
PATH_DELAY = (0.19, 2.0)


def _cells(libs=()):
    """Our cells with signal pins that the given Liberty files hold (all, if none given)."""
    names = set()
    for lib in libs:
        names |= set(re.findall(r'\n  cell \("(\w+)"\)', Path(lib).read_text()))
    return [c for c in all_cells() if spec(c).pins and (not libs or cell_name(c) in names)]


def netlist(cells) -> str:
    """Each cell's inputs from ports through an hs buffer, its outputs to ports likewise."""
    ports, body = [], []
    for c in cells:
        s = spec(c)
        pins = []
        for p in s.inputs + s.outputs:
            port, net = f"{c}_{p}", f"n_{c}_{p}"
            inp = p in s.inputs
            ports.append((("input " if inp else "output ") + port, port))
            body.append(f"  wire {net};")
            a, x = (port, net) if inp else (net, port)
            body.append(f"  {BUF} b_{c}_{p} (.A({a}), .X({x}));")
            pins.append(f".{p}({net})")
        body.append(f"  {cell_name(c)} u_{c} ({', '.join(pins)});")
    return "\n".join([f"module {TOP} ({', '.join(p for _, p in ports)});",
                      *(f"  {d};" for d, _ in ports), *body, "endmodule", ""])


def _tcl_list(items):
    return "{" + " ".join("{" + str(i) + "}" for i in items) + "}"


def check(liberty_paths) -> dict:
    """{cell: {"path_delay": worst arrival (ns), "arcs": {"A->X": arrival}}}. A Liberty
    fault (our lint, or any OpenSTA warning or error about our files), a failed run, or
    an arc with no path is a UgdcError."""
    libs = [Path(p).resolve() for p in liberty_paths]
    if not libs:
        raise UgdcError("sta: no Liberty file given")
    for lib in libs:
        if not lib.is_file():
            raise UgdcError(f"sta: Liberty file missing: {lib}")
        try:
            faults = lint(lib.read_text())
        except UgdcError as e:
            raise UgdcError(f"{lib}: {e}") from None
        if faults:
            raise UgdcError(f"{lib}: {faults[0]}" + (f" (and {len(faults) - 1} more)"
                                                     if len(faults) > 1 else ""))
    kit = paths.kit_file(KIT_LIB)
    sta = paths.tool("sta")
    cells = _cells(libs)
    if not cells:
        raise UgdcError(f"sta: no cell of ours with signal pins in {', '.join(map(str, libs))}")
    d = paths.BUILD / "sta"
    net = write_text_atomic(d / f"{TOP}.v", netlist(cells))
    arcs = [(c, rel, pin) for c in cells for rel, pin, _ in spec_arcs(spec(c))]
    script = write_text_atomic(d / "run.tcl", "\n".join([
        f"set kit_lib {{{kit}}}", f"set ugdc_libs {_tcl_list(libs)}",
        f"set netlist {{{net}}}", f"set top {TOP}",
        "set arcs {" + " ".join(f"{{u_{c} {rel} {pin}}}" for c, rel, pin in arcs) + "}",
        f"source {{{paths.FLOW / 'sta_check.tcl'}}}", ""]))
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out = run.stdout + run.stderr
    (d / "sta.log").write_text(out)
    lines = out.splitlines()
    ours = [ln for ln in lines if re.match(r"(Warning|Error)\b", ln)
            and (any(str(lib) in ln for lib in libs) or ln.startswith("Error"))]
    if ours:
        raise UgdcError(f"sta: {ours[0].strip()}")
    if run.returncode != 0 or "UGDC_DONE" not in lines:
        raise UgdcError(f"sta failed (exit {run.returncode}) before the end of its script; "
                        f"see {d / 'sta.log'}")
    return _delays(lines, arcs)


def _arc_reports(lines, arcs) -> list:
    """[((cell, from, to), the lines of its report)] of a run's output: each arc's lines
    between its UGDC_ARC line and the next marker. An arc without its line, or output
    that stops before UGDC_DONE, is an error naming the arc."""
    out, k = [], 0
    for c, rel, pin in arcs:
        what = f"{cell_name(c)} {rel} -> {pin}"
        try:
            k = lines.index(f"UGDC_ARC u_{c} {rel} {pin}", k)
        except ValueError:
            raise UgdcError(f"sta: no report for {what} (no UGDC_ARC line)") from None
        end = next((j for j in range(k + 1, len(lines))
                    if lines[j].startswith(("UGDC_ARC", "UGDC_DONE"))), None)
        if end is None:
            raise UgdcError(f"sta: the report of {what} is cut short (no UGDC_DONE after it)")
        out.append(((c, rel, pin), lines[k + 1:end]))
        k = end
    return out


def _arrival(block, what) -> float:
    """The data arrival time of one report_checks report (its first path)."""
    if any("No paths found" in ln for ln in block):
        raise UgdcError(f"sta: No paths found through {what}")
    arr = [float(m.group(1)) for ln in block
           if (m := re.match(r"\s+(-?\d+\.\d+)\s+data arrival time", ln))]
    if not arr:
        raise UgdcError(f"sta: no data arrival time for {what}")
    return arr[0]


def _delays(lines, arcs) -> dict:
    result = {}
    for (c, rel, pin), block in _arc_reports(lines, arcs):
        a = _arrival(block, f"{cell_name(c)} {rel} -> {pin}")
        r = result.setdefault(c, {"path_delay": 0.0, "arcs": {}})
        r["arcs"][f"{rel}->{pin}"] = a
        r["path_delay"] = max(r["path_delay"], a)
    return result


def check_corners(corner_libs: dict, setup: str, hold: str) -> dict:
    """Multi-corner: {corner: our Liberty} read as OpenSTA corners (each beside the hs tt
    Liberty, the only hs one that ships here); per arc, the max-path arrival at `setup`
    and the min-path arrival at `hold`: {cell: {"A->X": (setup ns, hold ns)}}. Warnings
    about our files, failed runs, and arcs with no path are errors."""
    libs = {k: Path(v).resolve() for k, v in corner_libs.items()}
    if setup not in libs or hold not in libs:
        raise UgdcError(f"sta: the setup corner {setup} and the hold corner {hold} must be "
                        f"among the corners given ({', '.join(libs) or 'none'})")
    for lib in libs.values():
        if not lib.is_file():
            raise UgdcError(f"sta: Liberty file missing: {lib}")
    cells = sorted(set.intersection(*(set(_cells([l])) for l in libs.values())),
                   key=all_cells().index)
    if not cells:
        raise UgdcError(f"sta: no cell of ours with signal pins in all of {sorted(libs)}")
    d = paths.BUILD / "sta_corners"
    net = write_text_atomic(d / f"{TOP}.v", netlist(cells))
    arcs = [(c, rel, pin) for c in cells for rel, pin, _ in spec_arcs(spec(c))]
    script = write_text_atomic(d / "run.tcl", "\n".join([
        f"set kit_lib {{{paths.kit_file(KIT_LIB)}}}",
        "set corner_libs {" + " ".join(f"{{{k} {{{v}}}}}" for k, v in libs.items()) + "}",
        f"set setup {setup}", f"set hold {hold}",
        f"set netlist {{{net}}}", f"set top {TOP}",
        "set arcs {" + " ".join(f"{{u_{c} {rel} {pin}}}" for c, rel, pin in arcs) + "}",
        f"source {{{paths.FLOW / 'sta_corners.tcl'}}}", ""]))
    run = subprocess.run([paths.tool("sta"), "-no_init", "-no_splash", "-exit",
                          str(script)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out = run.stdout + run.stderr
    (d / "sta.log").write_text(out)
    lines = out.splitlines()
    bad = [ln for ln in lines if re.match(r"(Warning|Error)\b", ln)
           and (any(str(l) in ln for l in libs.values()) or ln.startswith("Error"))]
    if bad:
        raise UgdcError(f"sta: {bad[0].strip()}")
    if run.returncode != 0 or "UGDC_DONE" not in lines:
        raise UgdcError(f"sta failed (exit {run.returncode}); see {d / 'sta.log'}")
    return _corner_delays(lines, arcs, setup, hold)


def _corner_delays(lines, arcs, setup, hold) -> dict:
    result = {}
    for (c, rel, pin), block in _arc_reports(lines, arcs):
        what = f"{cell_name(c)} {rel} -> {pin}"
        if block.count("UGDC_HOLD") != 1:
            raise UgdcError(f"sta: the report of {what} has {block.count('UGDC_HOLD')} "
                            "UGDC_HOLD lines, want 1 (setup, then hold)")
        h = block.index("UGDC_HOLD")
        result.setdefault(c, {})[f"{rel}->{pin}"] = (
            _arrival(block[:h], f"{what} (setup at {setup})"),
            _arrival(block[h + 1:], f"{what} (hold at {hold})"))
    return result


def _arc_names(c) -> set:
    return {f"{rel}->{pin}" for rel, pin, _ in spec_arcs(spec(c))}


def path_problems(got: dict, cells) -> list:
    """What is wrong with check()'s result for cells (empty: right): a cell missing or
    extra, an arc of a cell's spec with no path (or one it does not have), the path
    through any arc not strictly inside PATH_DELAY, a worst path that is not the
    slowest arc's."""
    lo, hi = PATH_DELAY
    out = [f"{c}: no result" for c in cells if c not in got]
    out += [f"{c}: not asked for" for c in got if c not in cells]
    for c, r in sorted(got.items()):
        if c not in cells:
            continue
        want = _arc_names(c)
        if set(r["arcs"]) != want:
            out.append(f"{c}: arcs {sorted(r['arcs'])}, want {sorted(want)}")
        for a, d in sorted(r["arcs"].items()):
            if not lo < d < hi:
                out.append(f"{c} {a}: path {d} ns, want inside ({lo}, {hi})")
        if r["arcs"] and r["path_delay"] != max(r["arcs"].values()):
            out.append(f"{c}: worst path {r['path_delay']} ns is not its slowest arc's")
    return out


def corner_problems(got: dict, cells) -> list:
    """What is wrong with check_corners()'s result for cells (empty: right): a cell
    missing or extra, an arc set other than the spec's, and per arc the order slow setup
    arrival > fast hold arrival > 0 (strict)."""
    out = [f"{c}: no result" for c in cells if c not in got]
    out += [f"{c}: not asked for" for c in got if c not in cells]
    for c, arcs in sorted(got.items()):
        if c not in cells:
            continue
        want = _arc_names(c)
        if set(arcs) != want:
            out.append(f"{c}: arcs {sorted(arcs)}, want {sorted(want)}")
        for a, (slow, fast) in sorted(arcs.items()):
            if not slow > fast > 0:
                out.append(f"{c} {a}: slow {slow} ns, fast {fast} ns; want slow > fast > 0")
    return out
