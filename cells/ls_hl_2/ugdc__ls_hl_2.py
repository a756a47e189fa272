"""ls_hl_2: high-to-low level shifter, double drive: A in the VPWR domain, X = A in the
VDDL domain (X swings 0..VDDL). The circuit, wells and choices are ls_hl_1's (see its
docstring: input inverter on VPWR, output inverter on VDDL with the pfets in the row's
VPWR nwell, an nfet pull-up gated by A for the rise); here with more fingers.

W/L (L 0.15 throughout): MN1 0.64, MP1 1.00 (drives the bigger AB load); MN2 3 x 0.64;
MP2 4 x 1.00 (the VDDL pull-up with reverse body bias is the weak device: width keeps
its 20-80 % rise at ss, 100 fF well inside the 10 ns slot); MU 4 x 0.64: MU carries
the rise to mid-rail, so doubling it is what doubles the rise drive (schematic, tt,
100 fF: a clearly faster 50 % rise with 4 fingers than with 2), at the cost of a little
more capacitance on A (the datasheet).
Output swing 0..VDDL at every VDDL 0.8..1.2 V.

Floorplan (ugdc.cellkit.clk.draw_hl): one nfet strip X|AB|VGND|AB|X|AB|VGND|A|AB (MN2
x3, MN1) under MP2's four fingers X|AB|VDDL|AB|X|AB|VDDL|AB|X; MP1 AB|A|VPWR right of
them over MU's X|A|VDDL|A|X|A|VDDL|A|X. AB gates run straight through (the last MP2 gate turns
onto an AB poly line), A on one poly line just above the nfets; P2's outputs are joined
over the pfets on li, the nfets' on a met1 bar; each VDDL source has its own strap via.
"""
SITES = 10
PINS = {"A": "INPUT", "X": "OUTPUT"}
KIND = "level_shifter_hl"
FUNCTION = {"X": "A"}
DOMAIN = {"A": "VPWR", "X": "VDDL"}

NF, NU = 4, 4              # MP2 fingers (nf-1 of MN2 under them), MU fingers
W_N = 0.64                 # MN1, MN2 fingers (one strip)
W_P2, W_P1 = 1.00, 1.00    # per MP2 finger; MP1
W_U = 0.64                 # per MU finger


def draw(cv):
    from ugdc.cellkit.clk import draw_hl
    draw_hl(cv, 0.20, NF, NU, W_N, W_P2, W_P1, W_U)
