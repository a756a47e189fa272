"""OpenSTA on the routed netlist: the clock reaches the flops through the clock shifter."""
import re
from dataclasses import dataclass

from .. import paths
from ..errors import UgdcError
from ..fsio import write_text_atomic
from .common import DESIGN, HS_LIB, LIB, _run, final, out_dir

CLOCK_SHIFTER = re.compile(r"ugdc__lsclk_lh_\d+$")
SLACK_MIN = 0.0      # ns: the worst setup and the worst hold slack must be at least this
DIGITS = 3           # report_checks -digits: the slacks' resolution is 10**-DIGITS ns


@dataclass
class StaResult:
    report: str
    clock_path: list           # (pin, cell) of the capture clock path to a flop
    setup_slack: float
    hold_slack: float

    @property
    def through_shifter(self) -> bool:
        """The clock reaches the flops through the clock shifter's A -> X, and that shifter
        is one of our clock level shifters (lsclk_lh_*)."""
        pins = {p: c for p, c in self.clock_path}
        return all(p in pins and CLOCK_SHIFTER.match(pins[p])
                   for p in ("u_ls_clk/A", "u_ls_clk/X"))

    def slack_problems(self) -> list:
        """The worst setup or hold slack below SLACK_MIN (empty: both met)."""
        return [f"{k} slack {s:.{DIGITS}f} ns, want at least {SLACK_MIN} ns"
                for k, s in (("setup", self.setup_slack), ("hold", self.hold_slack))
                if s < SLACK_MIN]


def sta(sdc=None, tag: str = "sta") -> StaResult:
    """OpenSTA on the routed netlist with its SPEF: worst setup and hold paths, clock
    paths expanded, and the path from a VDDL data input through its shifter. sdc: the
    constraints to check (default 6_final.sdc); tag: the run's file names under
    <block>/sta/."""
    script = out_dir() / "sta" / f"{tag}.tcl"
    script.parent.mkdir(parents=True, exist_ok=True)
    fmt = f"-format full_clock_expanded -fields {{input_pins}} -digits {DIGITS}"
    write_text_atomic(script,
        f"read_liberty {paths.kit_file(HS_LIB)}\nread_liberty {LIB}\n"
        f"read_verilog {final('6_final.v')}\nlink_design {DESIGN}\n"
        f"read_sdc {sdc or final('6_final.sdc')}\nread_spef {final('6_final.spef')}\n"
        "puts \"=== setup\"\n"
        f"report_checks -path_delay max {fmt}\n"
        "puts \"=== hold\"\n"
        f"report_checks -path_delay min {fmt}\n"
        "puts \"=== data\"\n"
        f"report_checks -from [get_ports {{d_l[0]}}] {fmt}\n")
    p = _run([paths.tool("sta"), "-no_init", "-exit", str(script)], "sta")
    rep = p.stdout + p.stderr
    write_text_atomic(script.parent / f"{tag}.rpt", rep)
    if p.returncode != 0 or "=== data" not in rep:
        raise UgdcError(f"sta failed (exit {p.returncode}): {rep.strip().splitlines()[-1:]}")
    return parse(rep)


def parse(rep: str) -> StaResult:
    """sta()'s report as a StaResult: the first slack of the setup and of the hold
    section, and the capture clock path of the data section."""
    sec = dict(zip(("setup", "hold", "data"), re.split(r"^=== \w+$", rep, flags=re.M)[1:]))
    if len(sec) != 3:
        raise UgdcError("sta: the report lacks a setup, hold or data section")

    def slack(text):
        m = re.search(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", text, re.M)
        if not m:
            raise UgdcError("sta: no slack in the report")
        return float(m.group(1))

    # capture clock path of the data check: between the data arrival and the setup time
    data = sec["data"]
    m = re.search(r"data arrival time(.*?)library setup time", data, re.S)
    if not m:
        raise UgdcError("sta: the data section has no capture clock path (no data arrival "
                        "time, or no library setup time after it)")
    pins = re.findall(r"[v^] (\S+) \((\S+)\)", m.group(1))
    return StaResult(rep, pins, slack(sec["setup"]), slack(sec["hold"]))
