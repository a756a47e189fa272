"""`python -m ugdc.block [STEP...]`: the flow and every check, one line each (all by default)."""
import sys
import time

from ..errors import UgdcError
from . import (cell_usage, flow, gds_drc, lvs, router_drc, sim, sta, unused_cells,
               vddl_reach)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    steps = argv or ["all"]
    if steps == ["all"]:
        steps = ["flow", "usage", "vddl", "sta", "router-drc", "gds-drc", "lvs", "sim"]
    bad = 0
    t0 = time.monotonic()
    try:
        for s in steps:
            if s == "flow":
                r = flow()
                print(f"flow: {'ok' if r.ok else 'FAILED'} in {r.seconds:.0f} s (log {r.log})"
                      + ("" if r.ok else f"\n{r.tail}"))
                if not r.ok:
                    return 1
            elif s == "usage":
                u = cell_usage()
                missing = unused_cells(u)
                bad += bool(missing)
                print("cells: " + ", ".join(f"{m.split('__', 1)[1]} {n}" for m, n in sorted(u.items()))
                      + (f"; UNUSED: {', '.join(missing)}" if missing else "; every cell used"))
            elif s == "vddl":
                r = vddl_reach()
                bad += not r.ok
                taps = sum(m == "ugdc__tap_vddl" for m, _, _ in r.cells.values())
                print(f"vddl: {len(r.cells) - len(r.off)}/{len(r.cells)} VDDL pins ({taps} tap_vddl) "
                      f"on {r.stripes} pdngen met2 stripes, routed wire: {r.routed}"
                      + (f"; OFF: {', '.join(r.off)}" if r.off else ""))
            elif s == "sta":
                r = sta()
                good = r.through_shifter and not r.slack_problems()
                bad += not good
                cell = dict(r.clock_path).get("u_ls_clk/X", "?")
                print(f"sta: clock through u_ls_clk ({cell}): {r.through_shifter}; setup slack "
                      f"{r.setup_slack:.3f} ns, hold slack {r.hold_slack:.3f} ns")
            elif s == "router-drc":
                n = router_drc()
                bad += n != 0
                print(f"router drc: {n} violations")
            elif s == "gds-drc":
                r = gds_drc()
                bad += r["magic"][0] != 0 or r["klayout"][0] != 0
                print(f"gds drc: magic {r['magic'][0]} {r['magic'][1]}, "
                      f"klayout {r['klayout'][0]} {r['klayout'][1]}")
            elif s == "lvs":
                r = lvs()
                bad += not r.match
                print(f"lvs: {'match' if r.match else 'MISMATCH'} ({r.report})")
            elif s == "sim":
                r = sim()
                bad += not r.ok
                print(f"sim: {r.checked} cycles checked, {r.errors} errors {r.kinds}, "
                      f"{r.clk_edges} shifted-clock edges, {r.clamped} isolated, clk_o "
                      f"{r.fwd} forwarded / {r.held} held, {r.slept} blocked by SLEEP")
            else:
                print(f"unknown step {s}; steps: flow usage vddl sta router-drc gds-drc lvs sim all")
                return 2
    except UgdcError as e:
        print(f"error: {e}")
        return 2
    # the time is a benchmark's figure (its budget: char/targets.yaml, flow), never a verdict
    print(f"total: {time.monotonic() - t0:.0f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
