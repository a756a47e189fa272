"""`python -m ugdc.upfblock [STEP...] [--report]`: the second block's flow and every check,
one line each (all by default); `density` runs the density case and writes
reports/upf-density.md. --report writes each step's time, the total and the usable cores
to reports/upf-block.md (the README's 2-core figure: `taskset -c 2,3`)."""
import os
import sys
import time

from .. import block, paths
from ..errors import UgdcError
from ..fsio import write_text_atomic
from . import BASE, WIDTH, density, gatesim, insertion, layout

STEPS = ["flow", "insertion", "domains", "vddl", "router-drc", "gds-drc", "lvs", "sim"]
TIMES = paths.REPORTS / "upf-block.md"


def lvs_netlist(lay):
    p = BASE.out_dir() / "lvs" / f"{BASE.name}.flat.pwr.v"
    p.parent.mkdir(parents=True, exist_ok=True)
    write_text_atomic(p, layout.flat_verilog(lay, power=True))
    return p


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    report = "--report" in argv
    steps = [a for a in argv if a != "--report"] or ["all"]
    if steps == ["all"]:
        steps = STEPS
    bad = 0
    times = []
    lay = None
    t0 = time.monotonic()
    try:
        for s in steps:
            ts = time.monotonic()
            if s == "flow":
                r = block.flow(design=BASE)
                print(f"flow: {'ok' if r.ok else 'FAILED'} in {r.seconds:.0f} s (log {r.log})"
                      + ("" if r.ok else f"\n{r.tail}"))
                if not r.ok:
                    return 1
            elif s == "insertion":
                ins = insertion.inserted()
                errs = insertion.check(ins, WIDTH["base"])
                bad += bool(errs)
                kinds = {}
                for c in ins:
                    kinds[f"{c.master.split('__')[1]} in {c.domain}"] = \
                        kinds.get(f"{c.master.split('__')[1]} in {c.domain}", 0) + 1
                print("insertion: " + ", ".join(f"{k} {n}" for k, n in sorted(kinds.items()))
                      + (f"; WRONG: {errs[:3]}" if errs else "; as the UPF says"))
            elif s in ("domains", "vddl"):
                lay = lay or layout.dump(BASE)
                if s == "domains":
                    errs = layout.domains(lay)
                    bad += bool(errs)
                    print(f"domains: {len(errs)} errors" + (f": {errs[:3]}" if errs else ""))
                else:
                    v = layout.vddl(lay)
                    bad += not v.ok
                    print(f"vddl: {len(v.cells) - len(v.off)}/{len(v.cells)} crossing cells on a "
                          f"met3 VDDL stripe by a via2, routed wire: {v.routed}"
                          + (f"; OFF: {v.off}" if v.off else ""))
            elif s == "router-drc":
                n = block.router_drc(BASE)
                bad += n != 0
                print(f"router drc: {n} violations")
            elif s == "gds-drc":
                r = block.gds_drc(BASE)
                bad += r["magic"][0] != 0 or r["klayout"][0] != 0
                print(f"gds drc: magic {r['magic'][0]} {r['magic'][1]}, "
                      f"klayout {r['klayout'][0]} {r['klayout'][1]}")
            elif s == "lvs":
                lay = lay or layout.dump(BASE)
                r = block.lvs(verilog=lvs_netlist(lay), design=BASE)
                bad += not r.match
                print(f"lvs: {'match' if r.match else 'MISMATCH'} ({r.report})")
            elif s == "sim":
                lay = lay or layout.dump(BASE)
                r = gatesim.sim(gatesim.flat_netlist(BASE, lay))
                bad += not r.ok
                print(f"sim: {r.checked} cycles checked, {r.errors} errors {r.kinds}, "
                      f"{r.clk_edges} clk_o edges, {r.isolated} isolated, {r.held} held")
            elif s == "density":
                d = density.report()
                print(f"density: {d['crossing']} crossing cells, router {d['router_s'][0]:.0f} s "
                      f"vs {d['router_s'][1]:.0f} s with hs stand-ins (ratio {d['ratio']:.2f}), "
                      f"violations {d['violations']} ({density.REPORT})")
                bad += bool(density.problems(d))
            else:
                print(f"unknown step {s}; steps: {' '.join(STEPS)} density all")
                return 2
            times.append((s, time.monotonic() - ts))
    except UgdcError as e:
        print(f"error: {e}")
        return 2
    spent = time.monotonic() - t0      # a benchmark's figure (budget: char/targets.yaml)
    print(f"total: {spent:.0f} s")
    if report and steps == STEPS:
        cores = len(os.sched_getaffinity(0))
        write_text_atomic(TIMES, "# Second block (block/upf/): flow and checks\n\n"
                          f"Written by `python -m ugdc.upfblock --report` on "
                          f"{time.strftime('%Y-%m-%d %H:%M')} ({cores} usable cores, "
                          f"{'all checks passed' if not bad else 'FAILED'}); seconds.\n\n"
                          "| step | s |\n|---|---|\n"
                          + "".join(f"| {s} | {t:.0f} |\n" for s, t in times)
                          + f"| total | {spent:.0f} |\n\n"
                          f"<!-- total={spent:.1f} cores={cores} ok={int(not bad)} -->\n")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
