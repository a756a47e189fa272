"""ugdc: build and check the ugdomaincross cells.  `ugdc --help` lists the commands."""
import argparse
import shutil
import sys

from . import cell_name, paths
from .errors import UgdcError


def _cells(names):
    from .cells import all_cells, check
    return [check(c) for c in names] if names else all_cells()


def _rel(p):
    try:
        return p.resolve().relative_to(paths.REPO)
    except ValueError:
        return p


def cmd_build(a):
    """GDS drawn again when a source changed; LEF written again when the GDS, a drawing
    source or the LEF writer is newer than it."""
    from . import lef
    from .cells import canvas
    from .extract import gds, gds_sources
    from .fsio import atomic, fresh
    # every cell drawn and checked first: a cell that fails leaves no file written
    for c in _cells(a.cells):
        canvas(c)
    for c in _cells(a.cells):
        g = gds(c)
        dest = paths.CELLS / c / f"{cell_name(c)}.lef"
        deps = [g, paths.REPO / "ugdc" / "lef.py"] + gds_sources(c)
        if fresh([dest], deps):
            print(f"{c}: {_rel(g)}, {_rel(dest)} (up to date)")
            continue
        tmp, dest = lef.write(c)       # the LEF in build/<cell>/, then into cells/
        with atomic(dest) as t:
            shutil.copyfile(tmp, t)
        print(f"{c}: {_rel(g)}, {_rel(dest)}")


def cmd_drc(a):
    from . import benches, drc
    bad = 0
    for c in _cells(a.cells):
        (nm, rm), (nk, rk) = drc.between_taps(c)
        m, k = drc.reports(benches.layout_path(f"drc_taps_{c}"))
        ok = drc.clean((nm, rm), (nk, rk))
        print(f"{c}: magic {nm} errors {rm or ''}; klayout {nk} errors {rk or ''}"
              + ("" if ok else f"; reports {_rel(m)}, {_rel(k)}"))
        bad += 0 if ok else 1
    return 1 if bad else 0


def cmd_lvs(a):
    from . import lvs
    bad = 0
    for c in _cells(a.cells):
        r = lvs.run(c)
        print(f"{c}: LVS {'match' if r.match else 'MISMATCH'} (report {_rel(r.path)})")
        if not r.match:
            print("\n".join("  " + m for m in r.messages))
            bad += 1
    return 1 if bad else 0


def cmd_extract(a):
    """Netlists extracted again when stale (ugdc.extract.netlists), the resistor report
    written again when older than the PEX netlist."""
    from . import extract, resistors
    from .fsio import fresh
    for c in _cells(a.cells):
        lvs, pex = extract.netlists(c)
        rep = paths.REPORTS / "resistors" / f"{c}.md"
        done = fresh([rep], [pex, paths.REPO / "ugdc" / "resistors.py"])
        if not done:
            rep = resistors.write_resistor_report(c)
        print(f"{c}: {_rel(lvs)}, {pex.name}, {_rel(rep)}" + (" (up to date)" if done else ""))


def cmd_char(a):
    """Every corner x every bench (a pool of ngspice jobs), then figures, Liberty and
    Verilog views; the wall time and cores go to reports/char-times.md."""
    import os
    import time
    from . import liberty, verilog
    from .cells import all_cells
    from .char import engine
    from .fsio import write_text_atomic
    if a.cells:
        raise UgdcError("char takes no cell names: a Liberty file holds every cell")
    from .char import figures, metrics
    t0 = time.monotonic()
    res = engine.write_all()
    for r in res:
        print(r.relative_to(paths.REPO))
    from .char import conditions
    print(figures.write({n: metrics.results(n) for n in conditions.quoted()}
                        ).relative_to(paths.REPO))
    from .char import memory
    print(memory.write({n: metrics.results(n) for n in conditions.corners()}
                       ).relative_to(paths.REPO))
    written = {liberty.write(corner) for corner in conditions.corners()}
    for w in sorted(written):
        print(w.relative_to(paths.REPO))
    # a point the table no longer has (a PVT's floor moved) leaves no stale file behind
    for old in sorted((paths.REPO / "lib").glob("ugdc__*.lib")):
        if old not in written:
            old.unlink()
            print(f"removed {old.relative_to(paths.REPO)} (not a point of char/corners.yaml)")
    for c in all_cells():
        print(verilog.write(c).relative_to(paths.REPO))
    wall, cores = time.monotonic() - t0, len(os.sched_getaffinity(0))
    dest = paths.REPORTS / "char-times.md"
    if engine.REUSED:       # not a measurement: the last full run's report stays
        print(f"{len(engine.REUSED)} job(s) reused: reports/char-times.md left as it was")
        return
    write_text_atomic(dest, "# `make char` wall time\n\nWritten by `ugdc char` when it reused no "
                 f"job: every corner x every bench in a pool of {engine.workers()} worker(s) "
                 f"on {cores} usable core(s), then Liberty and Verilog: {wall:.0f} s.\n\n"
                 f"<!-- total={wall:.1f} cores={cores} -->\n")
    print(dest.relative_to(paths.REPO))


def cmd_datasheets(a):
    from . import datasheet
    if a.cells:
        raise UgdcError("datasheets takes no cell names: the index lists every cell")
    for p in datasheet.write_all():
        print(p.relative_to(paths.REPO))


def cmd_bench_char(a):
    from .char import bench
    bench.main()


def cmd_summary(a):
    """Rows of the named cells (default: all) computed, the other rows kept."""
    from . import summary
    print(_rel(summary.write(_cells(a.cells))))


def cmd_unmet(a):
    from . import unmet
    p = unmet.write()
    print(p.read_text(), end="")
    return 0


def cmd_release(a):
    from . import release
    print(release.release(a.version))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="ugdc", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name, fn, hlp in (("build", cmd_build, "GDS (build/) and LEF (cells/) of cells"),
                          ("drc", cmd_drc, "Magic and KLayout DRC of cells between kit taps"),
                          ("lvs", cmd_lvs, "extract and run netgen LVS against the CDL"),
                          ("extract", cmd_extract, "Magic LVS and PEX netlists, resistor reports"),
                          ("char", cmd_char, "characterize (ngspice), write Liberty and Verilog"),
                          ("datasheets", cmd_datasheets, "one-page datasheets and cells/INDEX.md"),
                          ("bench-char", cmd_bench_char, "characterization throughput: pool vs single deck vs per point"),
                          ("summary", cmd_summary, "reports/summary.md: the named cells' rows")):
        p = sub.add_parser(name, help=hlp)
        p.add_argument("cells", nargs="*", help="cell names (default: all)")
        p.set_defaults(fn=fn)
    p = sub.add_parser("unmet", help="write and print reports/unmet.md, the unmet figures")
    p.set_defaults(fn=cmd_unmet)
    p = sub.add_parser("release", help="version bump, notes, tag; refused while figures are unmet")
    p.add_argument("version", help="x.y.z")
    p.set_defaults(fn=cmd_release)
    p = sub.add_parser("check-vddl", help="VDDL reach and VDDL-swing nets of a design "
                       "database (e.g. ORFS's 6_final.odb): a line per problem, exit 1")
    p.add_argument("odb")
    p.add_argument("--lib", help="our Liberty to read the VDDL-level pins from (default: tt)")
    p.set_defaults(fn=lambda a: __import__("ugdc.vddlcheck").vddlcheck.main(a.odb, a.lib))
    p = sub.add_parser("audit", help="audit SPICE/CDL netlists (ugdc audit -h)", add_help=False)
    p.add_argument("args", nargs=argparse.REMAINDER)
    p.set_defaults(fn=lambda a: __import__("ugdc.audit").audit.main(a.args))
    a = ap.parse_args(argv)
    try:
        return a.fn(a) or 0
    except UgdcError as e:
        print(f"ugdc: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
