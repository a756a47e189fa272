"""lsclk_lh_4: low-to-high clock level shifter with twice lsclk_lh_2's output stage: A in
the VDDL domain (a Liberty clock pin), X = A in VPWR. The circuit, wells, choices and
floorplan are lsclk_lh_2's (see its docstring); the output stage has two fingers each
side (NB3 2 x 1.00, PB3 2 x 0.64) and PB2 is 1.10 to drive them.

W/L (L 0.15 unless stated): MN1 0.64, MN2 0.50; MP2, MP2S, MP1S 0.42 hvt, MP1 0.42;
NB1 0.64 / PB1 0.42; NB2 0.42 L 0.30 / PB2 1.10; NB3 2 x 1.00 / PB3 2 x 0.64.

Post-layout figures (the quoted point: 0.04 ns input slew, 8 fF): delays, edge balance,
duty over the VDDL points, lowest VDDL at ss, energy per cycle against the kit's
lpflow_lsbuf_lh_isowell_4, A pin capacitance and leakage are on the datasheet and in
reports/summary.md with each target's verdict. It misses the energy (0.5 x) and A pin
(2.0 fF) targets for lsclk_lh_2's reasons (TARGET_NOTES); the bigger output stage costs
some energy per cycle over lsclk_lh_2.
"""
SITES = 13
PINS = {"A": "INPUT", "X": "OUTPUT"}
KIND = "level_shifter_lh"
FUNCTION = {"X": "A"}
DOMAIN = {"A": "VDDL", "X": "VPWR"}
CLOCK_PINS = ("A",)

SIZES = dict(w_mn1=0.64, w_mn2=0.50, w_nb1=0.64, w_nb2=0.42, l_nb2=0.30, w_pb2=1.10,
             w_nb3=1.00, w_pb3=0.64, nf3=2)


# the targets this cell misses, and why (char/targets.yaml; shown on the datasheet)
from ugdc.cellkit.clk import LSCLK_TARGET_NOTES as TARGET_NOTES  # noqa: E402


def draw(cv):
    from ugdc.cellkit.clk import draw_lsclk
    draw_lsclk(cv, SIZES)
