"""reports/calibration.md: the independent bench against the foundry's hs Liberty on hs
buf_1 and clkbuf_2 (three index points of each cell's own tables, tt), within
CALIBRATION_TOL on delay, transition, internal energy and pin capacitance. An entry
outside it is a stated goal not met: it is listed here, with both values, and
`ugdc unmet` makes a row of each; tests/test_indep.py holds the list to a fresh run
(an entry missing from it, or listed and now within, fails).

    cd tests && python -m indep.calibration     # measures, writes the report"""
import re

from ugdc.paths import REPORTS

from . import bench

REPORT = REPORTS / "calibration.md"
HS = ("hs_buf_1", "hs_clkbuf_2")
# the calibration's tolerance (the specification's): delay, transition, internal energy, pin
# capacitance. Leakage is not compared: the hs Liberty's leakage comes from older models
# (a pfet_01v8 of W 1 um alone leaks more in the open models than the Liberty gives
# buf_1), so a disagreement there says nothing about the bench.
CALIBRATION_TOL = 0.15
# why the entries listed miss it (the measured numbers are in the report's table)
WHY = ("the foundry's clkbuf_2 pull-up is weaker, relative to its buf_1's, than its own "
       "layout allows: its GDS holds two of buf_1's output pfets and the models give "
       "twice buf_1's drive, while the foundry's rise-transition slopes at large loads "
       "give about one and a half; the fall edges, buf_1, and every other entry agree. "
       "No condition of the bench (input ramp, load, extraction with or without "
       "resistance) changes the ratio of two cells' pull-ups: the foundry's tables "
       "came from other models and extraction.")
LINE = re.compile(r"^(.*?): liberty (\S+), measured (\S+) \(liberty (\S+) of measured")
# the report's table of misses, and a deviation as it writes one
HEADER = "| entry | foundry | bench | foundry of bench |"
DEVIATION = re.compile(r"^[-+]\d+(?:\.\d+)?%$")


# a listed entry's deviation must stay within this many percentage points of the report's
DEV_PP = 1.0


def misses(measured, text=None) -> dict:
    """{entry: (foundry value, bench value, deviation text)} of every entry outside the
    tolerance, for the hs cells measured at 'tt' (measured: measure_all's result; text:
    the foundry's Liberty, or a planted copy)."""
    out = {}
    for name in HS:
        for line in bench.compare(text or bench.hs_text(), name, "tt", measured[(name, "tt")],
                                  tol={k: CALIBRATION_TOL for k in
                                       ("delay", "transition", "energy", "capacitance")},
                                  skip=("leakage", "max_capacitance", "pin_power"),
                                  foundry_energy=True):
            m = LINE.match(line)
            if not m:
                raise ValueError(f"calibration: cannot read '{line}'")
            out[m.group(1)] = (m.group(2), m.group(3), m.group(4))
    return out


def render(miss: dict) -> str:
    rows = [f"| {k} | {v[0]} | {v[1]} | {v[2]} |" for k, v in sorted(miss.items())]
    return "\n".join([
        "# Calibration of the independent bench", "",
        "Written by `cd tests && python -m indep.calibration`: the bench of tests/indep "
        f"on the kit's {', '.join(h[3:] for h in HS)} (Magic-extracted from the hs GDS) "
        "against the foundry's hs tt Liberty, at three index points of each cell's own "
        f"tables; goal: within {CALIBRATION_TOL:.0%} on delay, transition, internal "
        "energy and pin capacitance (leakage excepted: the hs Liberty's comes from older "
        "models). Every entry outside it:", "",
        HEADER, "|---|---|---|---|", *rows, "",
        f"Why: {WHY}", ""])


def stale(fresh: dict, listed: dict) -> list:
    """What a fresh run's misses say against the report's list: an entry missing from it,
    one listed and now within the tolerance, or one whose deviation moved more than
    DEV_PP points."""
    out = [f"{k}: not listed" for k in sorted(set(fresh) - set(listed))]
    out += [f"{k}: listed, now within {CALIBRATION_TOL:.0%}" for k in sorted(set(listed) - set(fresh))]
    for k in sorted(set(fresh) & set(listed)):
        a, b = float(fresh[k][2].rstrip("%")), float(listed[k].rstrip("%"))
        if abs(a - b) > DEV_PP:
            out.append(f"{k}: {fresh[k][2]}, listed {listed[k]}")
    return out


def read(path=None) -> dict:
    """{entry: deviation text} of the committed report's table. The report missing, the
    table missing, and a row of the wrong width or whose deviation does not read are
    errors (a row left out would be an entry no longer held to its deviation)."""
    p = path or REPORT
    if not p.is_file():
        raise ValueError(f"calibration: {p.name} missing (cd tests && python -m "
                         "indep.calibration)")
    lines = p.read_text().splitlines()
    if HEADER not in lines or lines[lines.index(HEADER) + 1:][:1] != ["|---|---|---|---|"]:
        raise ValueError(f"calibration: {p.name} has no table headed {HEADER!r}")
    out = {}
    for line in lines[lines.index(HEADER) + 2:]:
        if not line.startswith("|"):
            break
        f = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(f) != 4 or not f[0] or not DEVIATION.match(f[3]):
            raise ValueError(f"calibration: unreadable row of {p.name}: {line.strip()!r}")
        out[f[0]] = f[3]
    return out


def main():
    got = bench.measure_all([(n, "tt", bench.foundry_points(n)) for n in HS])
    REPORT.write_text(render(misses(got)))
    print(REPORT)


if __name__ == "__main__":
    main()
