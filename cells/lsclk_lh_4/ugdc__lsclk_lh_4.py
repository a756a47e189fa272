"""lsclk_lh_4: low-to-high clock level shifter with twice lsclk_lh_2's output stage: A in
the VDDL domain (a Liberty clock pin), X = A in VPWR. The circuit, wells, choices and
floorplan are lsclk_lh_2's (see its docstring); the output stage has two fingers each
side (NB3 2 x 1.00, PB3 2 x 0.64) and PB2 is 1.10 to drive them.

W/L (L 0.15 unless stated): MN1 0.64, MN2 0.50; MP2, MP2S, MP1S 0.42 hvt, MP1 0.42;
NB1 0.64 / PB1 0.42; NB2 0.42 L 0.30 / PB2 1.10; NB3 2 x 1.00 / PB3 2 x 0.64.

Post-layout (0.04 ns, 8 fF): tt rise 0.336 / fall 0.347 ns (3.4 %); rise - fall over
VDDL 0.8..1.2 at tt within +-29 ps (duty of a 100 MHz clock 49.7..50.1 %); switches at
ss down to 0.76 V (stated 0.80 V; rise 2.7 ns at 0.8 V). Energy per cycle 88.0 fJ at tt
VDDL 1.2 (0.67 x the kit's lpflow_lsbuf_lh_isowell_4, 131.6 fJ: target 0.5 x missed);
A pin 4.3 fF (target 2.0 fF missed, as lsclk_lh_2). Leakage 0.44/0.54 nW at tt.
"""
SITES = 13
PINS = {"A": "INPUT", "X": "OUTPUT"}
KIND = "level_shifter_lh"
FUNCTION = {"X": "A"}
DOMAIN = {"A": "VDDL", "X": "VPWR"}
CLOCK_PINS = ("A",)
VDDL_MIN = 0.80

SIZES = dict(w_mn1=0.64, w_mn2=0.50, w_nb1=0.64, w_nb2=0.42, l_nb2=0.30, w_pb2=1.10,
             w_nb3=1.00, w_pb3=0.64, nf3=2)


# the targets this cell misses, and why (char/targets.yaml; shown on the datasheet)
from ugdc.cellkit.clk import LSCLK_TARGET_NOTES as TARGET_NOTES  # noqa: E402


def draw(cv):
    from ugdc.cellkit.clk import draw_lsclk
    draw_lsclk(cv, SIZES)
