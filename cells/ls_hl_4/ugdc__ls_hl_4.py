"""ls_hl_4: high-to-low level shifter, quadruple drive: A in the VPWR domain, X = A in the
VDDL domain (X swings 0..VDDL). The circuit, wells and choices are ls_hl_1's (see its
docstring: input inverter on VPWR, output inverter on VDDL with the pfets in the row's
VPWR nwell, an nfet pull-up gated by A for the rise); the output fingers are twice
ls_hl_2's, as hs buf_4's output is twice buf_2's.

W/L (L 0.15 throughout): MN1 0.64, MP1 1.00 (the widest pfet the floorplan's single MP1
finger takes); MN2 7 x 0.64; MP2 8 x 1.00; MU 8 x 0.64. The schematic study
(studies/hl_clock, variant ls_hl_4) gives the AB load's cost: the fall is the slower
edge (MP1 charges eight MP2 and seven MN2 gates).
Output swing 0..VDDL at every VDDL 0.8..1.3 V.

Floorplan (ugdc.cellkit.clk.draw_hl), as ls_hl_2 with nf = nu = 8: one nfet strip
X|AB|VGND|AB|X..|A|AB (MN2 x7, MN1) under MP2's eight fingers; MP1 AB|A|VPWR right of
them over MU's X|A|VDDL|A|X.. (8 fingers); AB gates straight through, A on one poly
line just above the nfets; P2's outputs joined over the pfets on li, the nfets' on a
met1 bar; each VDDL source has its own strap via.
"""
SITES = 17
PINS = {"A": "INPUT", "X": "OUTPUT"}
KIND = "level_shifter_hl"
FUNCTION = {"X": "A"}
DOMAIN = {"A": "VPWR", "X": "VDDL"}

NF, NU = 8, 8              # MP2 fingers (nf-1 of MN2 under them), MU fingers
W_N = 0.64                 # MN1, MN2 fingers (one strip)
W_P2, W_P1 = 1.00, 1.00    # per MP2 finger; MP1
W_U = 0.64                 # per MU finger


def draw(cv):
    from ugdc.cellkit.clk import draw_hl
    draw_hl(cv, 0.20, NF, NU, W_N, W_P2, W_P1, W_U)
