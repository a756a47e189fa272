"""What OpenROAD inserted from block/upf/ugdc_upf.upf at floorplan time: the ugdc-inserted
lines block/upf/inserted.tcl prints (2_1_floorplan.log), and the check of them against
the UPF's strategies."""
import re
from dataclasses import dataclass

from ..errors import UgdcError
from .common import BASE, WIDTH


@dataclass(frozen=True)
class Inserted:
    inst: str
    master: str
    domain: str          # its power domain's group (PD_TOP: none)
    pins: dict           # signal pin -> net


def inserted(design=BASE) -> list:
    log = design.logs() / "2_1_floorplan.log"
    if not log.is_file():
        raise UgdcError(f"{log} missing: run the flow first")
    out = []
    for line in re.findall(r"^ugdc-inserted\b.*$", log.read_text(), re.M):
        # "ugdc-inserted inst master domain pin=net,..." (a line cut short is no cell)
        m = re.fullmatch(r"ugdc-inserted (\S+) (\S+) (\S+) ((?:[^=,\s]+=[^=,\s]+,?)*)", line)
        if not m:
            raise UgdcError(f"{log.name}: unread line {line!r}")
        inst, master, dom, pins = m.groups()
        out.append(Inserted(inst, master, dom, dict(p.split("=", 1) for p in pins.split(",") if p)))
    if not out:
        raise UgdcError(f"{log.name}: no ugdc-inserted lines (block/upf/inserted.tcl did not run)")
    return out


def _bit(net: str, bus: str):
    m = re.fullmatch(rf"{bus}\\?\[(\d+)\\?\]", net)
    return int(m.group(1)) if m else None


def check(cells: list, width: int = WIDTH["base"]) -> list:
    """What is wrong with the insertion (empty: right). The UPF's strategies:
    ls_up, a low-to-high shifter (ls_lh_1) in PD_H on each of u_h's inputs from u_l: one
    per bit of d, A on d; ls_down, a high-to-low shifter (ls_hl_1) on each of u_l's
    inputs from u_h (hold: one per sink), in PD_H (the driver's side), A on hold;
    iso_h, clamp 0 with iso active high (isoandb_1) on each of u_h's outputs into the top
    domain: one per bit of q_h, A on it, SLEEP on iso, in PD_TOP. The clock shifter
    u_ls_clk is the netlist's (lsclk_lh_4, PD_TOP). Nothing else."""
    errs = []
    lh, hl, iso, clk = [], [], [], []
    for c in cells:
        if c.inst == "u_ls_clk":
            clk.append(c)
            if c.master != "ugdc__lsclk_lh_4" or c.domain != "PD_TOP":
                errs.append(f"u_ls_clk: {c.master} in {c.domain}, want ugdc__lsclk_lh_4 in PD_TOP")
        elif c.master == "ugdc__ls_lh_1":
            lh.append(c)
            if c.domain != "PD_H" or _bit(c.pins.get("A", ""), "d") is None:
                errs.append(f"{c.inst}: ls_lh_1 in {c.domain} on {c.pins.get('A')}, want PD_H on d[i]")
        elif c.master == "ugdc__ls_hl_1":
            hl.append(c)
            if c.domain != "PD_H" or c.pins.get("A") != "hold":
                errs.append(f"{c.inst}: ls_hl_1 in {c.domain} on {c.pins.get('A')}, want PD_H on hold")
        elif c.master == "ugdc__isoandb_1":
            iso.append(c)
            if (c.domain != "PD_TOP" or c.pins.get("SLEEP") != "iso"
                    or _bit(c.pins.get("A", ""), "q_h") is None):
                errs.append(f"{c.inst}: isoandb_1 in {c.domain}, A {c.pins.get('A')}, SLEEP "
                            f"{c.pins.get('SLEEP')}; want PD_TOP, q_h[i], iso")
        else:
            errs.append(f"{c.inst}: {c.master} in {c.domain}, which no strategy inserts")
    for what, got, bus in (("ls_lh_1", lh, "d"), ("isoandb_1", iso, "q_h")):
        bits = sorted(_bit(c.pins.get("A", ""), bus) for c in got
                      if _bit(c.pins.get("A", ""), bus) is not None)
        if bits != list(range(width)):
            errs.append(f"{what}: on {bus} bits {bits}, want one on each of 0..{width - 1}")
    if not hl:
        errs.append("no ls_hl_1 on hold")
    if len(clk) != 1:
        errs.append(f"{len(clk)} clock shifters u_ls_clk")
    return errs
