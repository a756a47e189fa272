"""lsclk_hl_4: high-to-low clock level shifter with twice lsclk_hl_2's output: A in the
VPWR domain (a Liberty clock pin), X = A in the VDDL domain (X swings 0..VDDL). The
circuit, wells and choices are lsclk_hl_2's (see its docstring); X's pull-down has three
fingers, MP2 four, MU two.

W/L (L 0.15 throughout): MN1 0.42, MP1 1.00; MN2 3 x 0.64; MP2 4 x 1.00; MU 2 x 0.42.
Figures (post-layout): the datasheet and reports/summary.md; schematic sizes tried:
studies/hl_clock.

Floorplan (ugdc.cellkit.clk.draw_hl, nf 4, nu 2): one nfet strip X|AB|VGND|AB|X|AB|
VGND|A|AB (MN2 x3, MN1) under MP2's four fingers; MP1 AB|A|VPWR right of them over MU
X|A|VDDL|A|X.
"""
SITES = 8
PINS = {"A": "INPUT", "X": "OUTPUT"}
KIND = "level_shifter_hl"
FUNCTION = {"X": "A"}
DOMAIN = {"A": "VPWR", "X": "VDDL"}
CLOCK_PINS = ("A",)

NF, NU = 4, 2
W_N, W_N1 = 0.64, 0.42     # MN2 fingers; MN1
W_P2, W_P1 = 1.00, 1.00    # per MP2 finger; MP1
W_U = 0.42                 # per MU finger


# the targets this cell misses, and why (char/targets.yaml; shown on the datasheet)
from ugdc.cellkit.clk import LSCLK_HL_TARGET_NOTES as TARGET_NOTES  # noqa: E402


def draw(cv):
    from ugdc.cellkit.clk import draw_hl
    draw_hl(cv, 0.20, NF, NU, W_N, W_P2, W_P1, W_U, w_n1=W_N1)
