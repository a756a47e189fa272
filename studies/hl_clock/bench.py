"""Schematic study of high-to-low clock shifters (A on VPWR, X 0..VDDL): every variant of
VARIANTS on its own bench (own supplies) in one ngspice session per corner, at each VDDL
point of char/corners.yaml, input slew 0.04 ns (20-80), load 8 fF (the quoted point).
Prints per variant and VDDL: rise/fall delay (A 50 % of VPWR -> X 50 % of VDDL), the
duty of a 100 MHz clock, energy per cycle from all supplies (the load's C V^2 included)
and the A pin capacitance (charge from the A source over a rising edge / VPWR).

    .venv/bin/python studies/hl_clock/bench.py [variant ...]

Devices: plain pfet_01v8/nfet_01v8 L 0.15, every pfet body on VPWR (the row's nwell).
WIRE_FF on every internal node stands in for the layout's junction and wire load."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from ugdc import paths
from ugdc.char import conditions, models

WIRE_FF = 0.7
SLEW = 0.04 / 0.6            # 0-100 % of the ramp for a 0.04 ns 20-80 slew
LOAD = 8e-15                 # set per run by main()
T_RISE, T_FALL, T_END = 1.0, 6.0, 11.0     # ns; one 100 MHz cycle from T_RISE


def N(name, d, g, s, w, nf=1):
    return [f"X{name}{k} {d} {g} {s} 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15"
            for k in range(nf)]


def P(name, d, g, s, w, nf=1, b="vp"):
    return [f"X{name}{k} {d} {g} {s} {b} sky130_fd_pr__pfet_01v8 w={w} l=0.15"
            for k in range(nf)]


def inv2(p):
    """two VDDL inverters A -> AB -> X; optional nfet pull-up MU (VDDL -> X, gate A)."""
    d = (N("N1", "ab", "a", "0", p["n1"]) + P("P1", "ab", "a", "vl", p["p1"])
         + N("N2", "x", "ab", "0", p["n2"], p.get("nn2", 1))
         + P("P2", "x", "ab", "vl", p["p2"], p.get("np2", 1)))
    if p.get("u"):
        d += N("MU", "vl", "a", "x", p["u"], p.get("nu", 1))
    return d, ["ab"]


def hl(p):
    """ls_hl_1's circuit: VPWR inverter A -> AB, VDDL inverter AB -> X, MU (gate A)."""
    d = (N("N1", "ab", "a", "0", p["n1"]) + P("P1", "ab", "a", "vp", p["p1"])
         + N("N2", "x", "ab", "0", p["n2"], p.get("nn2", 1))
         + P("P2", "x", "ab", "vl", p["p2"], p.get("np2", 1))
         + N("MU", "vl", "a", "x", p["u"], p.get("nu", 1)))
    return d, ["ab"]


VARIANTS = {
    # the first release's ls_hl cells as drawn (reference), and ls_hl_4
    "ls_hl_1": (hl, dict(n1=0.64, p1=0.64, n2=0.64, p2=1.00, np2=2, u=0.64, nu=2)),
    "ls_hl_2": (hl, dict(n1=0.64, p1=1.00, n2=0.64, nn2=3, p2=1.00, np2=4, u=0.64, nu=4)),
    "ls_hl_4": (hl, dict(n1=0.64, p1=1.00, n2=0.64, nn2=7, p2=1.00, np2=8, u=0.64, nu=8)),
    # VDDL only: two VDDL inverters (the first's pfet on VDDL's gate drive, body VPWR),
    # with and without an nfet pull-up gated by A
    "inv2_a": (inv2, dict(n1=0.42, p1=0.84, n2=0.64, p2=1.00, np2=2)),
    "inv2_c": (inv2, dict(n1=0.42, p1=1.00, n2=0.64, p2=1.00, np2=3)),
    "inv2_u": (inv2, dict(n1=0.42, p1=0.64, n2=0.64, p2=1.00, np2=2, u=0.42)),
    # ls_hl's circuit at minimum-energy sizes: a small VPWR inverter (AB is the only
    # VPWR-swing node), one small MU, the pfets only finishing the swing
    "c1": (hl, dict(n1=0.42, p1=0.42, n2=0.64, p2=0.42, u=0.64)),
    "c2": (hl, dict(n1=0.42, p1=0.64, n2=0.64, p2=0.42, u=0.42)),
    "c3": (hl, dict(n1=0.42, p1=0.42, n2=0.42, p2=0.42, u=0.42)),
    "c4": (hl, dict(n1=0.42, p1=0.64, n2=0.84, p2=0.42, u=0.64)),
    # as drawn (draw_hl: nf = 2 or 4 MP2 fingers, nf - 1 MN2 fingers)
    # first drawn: narrow MP2 (its ss 100 fF rise did not reach 80 % in the Liberty slot)
    "first_2": (hl, dict(n1=0.42, p1=0.64, n2=0.64, p2=0.42, np2=2, u=0.42)),
    "first_4": (hl, dict(n1=0.42, p1=0.84, n2=0.64, nn2=3, p2=0.42, np2=4, u=0.42, nu=2)),
    "lsclk_hl_2": (hl, dict(n1=0.42, p1=1.00, n2=0.64, p2=1.00, np2=2, u=0.42)),
    "lsclk_hl_4": (hl, dict(n1=0.42, p1=1.00, n2=0.64, nn2=3, p2=1.00, np2=4, u=0.42, nu=2)),
}


def bench(name, vl, vp):
    fn, p = VARIANTS[name]
    body, internal = fn(p)
    t = lambda n: f"{n}_{name}_{str(vl).replace('.', 'p')}"
    sub = {"a": t("a"), "ab": t("ab"), "x": t("x"), "vl": t("vl"), "vp": t("vp")}
    out = []
    for line in body:
        toks = line.split()
        toks[1:5] = [sub.get(n, n) for n in toks[1:5]]
        toks[0] = toks[0] + "_" + t("")
        out.append(" ".join(toks))
    for n in internal:
        out.append(f"C{t(n)} {sub[n]} 0 {WIRE_FF}f")
    out.append(f"CL{t('')} {sub['x']} 0 {LOAD}")
    out.append(f"V{t('vl')} {sub['vl']} 0 {vl}")
    out.append(f"V{t('vp')} {sub['vp']} 0 {vp}")
    out.append(f"V{t('a')} {sub['a']} 0 PWL(0 0 {T_RISE - SLEW / 2}n 0 {T_RISE + SLEW / 2}n "
               f"{vp} {T_FALL - SLEW / 2}n {vp} {T_FALL + SLEW / 2}n 0 {T_END - SLEW / 2}n 0 "
               f"{T_END + SLEW / 2}n {vp})")
    m = []
    x, a = sub["x"], sub["a"]
    m.append(f".meas tran r{t('')} TRIG v({a}) VAL={vp / 2} RISE=1 TARG v({x}) VAL={vl / 2} RISE=1")
    m.append(f".meas tran f{t('')} TRIG v({a}) VAL={vp / 2} FALL=1 TARG v({x}) VAL={vl / 2} FALL=1")
    m.append(f".meas tran ql{t('')} INTEG i(V{t('vl')}) FROM={T_RISE - 0.5}n TO={T_END - 0.5}n")
    m.append(f".meas tran qp{t('')} INTEG i(V{t('vp')}) FROM={T_RISE - 0.5}n TO={T_END - 0.5}n")
    m.append(f".meas tran qa{t('')} INTEG i(V{t('a')}) FROM={T_RISE - 0.5}n TO={T_FALL - 0.5}n")
    m.append(f".meas tran t90{t('')} TRIG v({a}) VAL={vp / 2} RISE=1 TARG v({x}) VAL={0.9 * vl} RISE=1")
    m.append(f".meas tran xhi{t('')} FIND v({x}) AT={T_FALL - 0.2}n")
    m.append(f".meas tran xlo{t('')} FIND v({x}) AT={T_END - 0.2}n")
    return out, m


def run(corner, names):
    c = conditions.corner(corner)
    lines = [f"* hl clock study {corner}", f".lib {models.trimmed_lib()} {c.models}",
             f".temp {c.temp}", ".option method=gear trtol=0.05 reltol=1e-4"]
    meas = []
    for name in names:
        for vl in conditions.table()["vddl_points"]:
            b, m = bench(name, vl, c.vpwr)
            lines += b
            meas += m
    lines += [f".tran 0.002n {T_END + 0.5}n"] + meas + [".end"]
    with tempfile.TemporaryDirectory() as d:      # its own folder, the project's .spiceinit
        deck = Path(d) / "deck.sp"
        deck.write_text("\n".join(lines) + "\n")
        (Path(d) / ".spiceinit").write_text((paths.REPO / "char" / "spiceinit").read_text())
        r = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                           cwd=d, env=dict(os.environ, HOME=d), stdin=subprocess.DEVNULL)
    vals = {}
    for mm in re.finditer(r"^(\w+)\s+=\s+([-+\deE.]+)", r.stdout, re.M):
        vals[mm.group(1).lower()] = float(mm.group(2))
    if not vals:
        sys.exit(r.stdout[-3000:] + r.stderr[-3000:])
    return c, vals


def main(names):
    """Every variant (or those named) at the quoted load, 8 fF, and at 0.5 fF (the
    minimum-VDDL sweep's load: t90 is what it judges); the table also goes to
    results.txt beside this file when every variant is run."""
    global LOAD
    full = not names
    names = names or list(VARIANTS)
    out = ["Written by `.venv/bin/python studies/hl_clock/bench.py` (schematic, "
           f"{WIRE_FF} fF per internal node). rise/fall: A 50 % of VPWR -> X 50 % of VDDL; "
           "duty of a 50 % 100 MHz clock; E: energy per cycle from all supplies, the load's "
           "C V^2 included; Cin: A's charge over a rising edge / VPWR; Xhi/Xlo: X 4.8 ns "
           "after A rose/fell; t90: A rising -> X at 90 % of VDDL ('-': not within 5 ns)."]
    for load_ff in (8, 0.5):
        LOAD = load_ff * 1e-15
        for corner in ("tt", "ss"):
            c, vals = run(corner, names)
            out += ["", f"== {corner}: VPWR {c.vpwr} V, {c.temp} C, load {load_ff} fF, "
                    "slew 0.04 ns",
                    f"{'variant':10} {'VDDL':>5} {'rise':>7} {'fall':>7} {'duty%':>6} "
                    f"{'E fJ':>6} {'Cin fF':>6} {'Xhi':>5} {'Xlo':>5} {'t90':>7}"]
            for name in names:
                for vl in conditions.table()["vddl_points"]:
                    k = f"{name}_{str(vl).replace('.', 'p')}".lower()
                    g = lambda q: vals.get(f"{q}_{k}")
                    r, f = g("r"), g("f")
                    e = -(g("ql") * vl + g("qp") * c.vpwr) * 1e15
                    cin = -g("qa") / c.vpwr * 1e15
                    duty = 50 + (f - r) / 10e-9 * 100 if r and f else float("nan")
                    t90 = g("t90")
                    t90 = t90 if t90 and t90 < 5e-9 else None
                    fmt = lambda v: f"{v * 1e9:7.3f}" if v else "   -   "
                    out.append(f"{name:10} {vl:5.2f} {fmt(r)} {fmt(f)} {duty:6.1f} {e:6.1f} "
                               f"{cin:6.2f} {g('xhi'):5.3f} {g('xlo'):5.3f} {fmt(t90)}")
    text = "\n".join(out) + "\n"
    print(text, end="")
    if full:
        dest = Path(__file__).with_name("results.txt")
        tmp = dest.with_suffix(".tmp")
        tmp.write_text(text)
        tmp.replace(dest)


if __name__ == "__main__":
    main(sys.argv[1:])
