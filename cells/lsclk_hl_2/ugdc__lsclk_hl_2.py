"""lsclk_hl_2: high-to-low clock level shifter, A in the VPWR domain (a Liberty clock
pin), X = A in the VDDL domain (X swings 0..VDDL). Tuned for low switching energy, low
input capacitance and balanced edges (char/targets.yaml).

Circuit (the hand-written CDL beside this file is the reference): ls_hl_1's, resized.
  MN1/MP1  input inverter on VPWR: AB = !A (MN1 small; MP1 sets the falling edge, as
           wide as the edge balance needs). AB is the cell's only VPWR-swing node and
           carries only MN2's and MP2's gates.
  MN2      X's pull-down, gate AB (VPWR gate drive at every VDDL).
  MU       X's pull-up, an nfet from VDDL gated by A: the rising edge at every VDDL
           (A at VPWR gives it the gate drive a VDDL pfet lacks). One small finger: it
           is on the clock pin, and a small MU slows the rise toward the fall, which has
           one stage more (A -> AB -> MN2).
  MP2      two pfets from VDDL, gate AB, in the row's VPWR nwell: they finish X's rise
           where MU stops short (VPWR - Vt(n), under VDDL at ss) and hold X at VDDL.
           Under reverse body bias they are weak: narrower ones (2 x 0.42 was drawn
           first) left the 20-80 % rise at ss, 100 fF, short of 80 % of VDDL within the
           table's slot, so no Liberty could be written.
Why not a VDDL-only chain (two VDDL inverters, no VPWR node, less energy): the first
inverter's pfet sees only VDDL of gate drive, reverse body bias from the VPWR nwell, and
at ss -40 C it does not switch below VDDL ~1.0 V; a VDDL nwell island for it does not
fit the hs row (see ls_hl_1). The schematic study, studies/hl_clock (its README and
results.txt), has both, with the sizes tried.
Wells/bodies: nfets on VNB, the pfets (MP2 with its source at VDDL) in the VPWR nwell.
No static current in either state: with A high MP2's gate (AB = 0) is below its source
but MN2 is off and X sits at VDDL; with A low MU is off and AB = VPWR holds MP2 off.

W/L (L 0.15 throughout): MN1 0.42, MP1 1.00; MN2 0.64; MP2 2 x 1.00; MU 0.42.
Issue 19's energy and clock-pin targets are missed (TARGET_NOTES below, printed on the
datasheet with the measured values); a half latch (MP2 gated from X through a small
VDDL inverter, so AB carries MN2 alone) is the next step the study points to.
Figures (post-layout, at every corner shipped): the datasheet and reports/summary.md.

Floorplan (ugdc.cellkit.clk.draw_hl, nf 2, nu 1, MN1 narrower than MN2): one nfet
strip X|AB|VGND|A|AB (MN2, MN1; the diffusion steps at MN1's source) under MP2's two
fingers X|AB|VDDL|AB|X; MP1 AB|A|VPWR right of them over MU X|A|VDDL. The narrow
gates of MN1 and MU run up to the A poly line; MP2's VDDL mcon sits li spacing above
the AB li line.
"""
SITES = 6
PINS = {"A": "INPUT", "X": "OUTPUT"}
KIND = "level_shifter_hl"
FUNCTION = {"X": "A"}
DOMAIN = {"A": "VPWR", "X": "VDDL"}
CLOCK_PINS = ("A",)

NF, NU = 2, 1
W_N, W_N1 = 0.64, 0.42     # MN2 fingers; MN1
W_P2, W_P1 = 1.00, 1.00    # per MP2 finger; MP1
W_U = 0.42                 # per MU finger


# the targets this cell misses, and why (char/targets.yaml; shown on the datasheet)
from ugdc.cellkit.clk import LSCLK_HL_TARGET_NOTES as TARGET_NOTES  # noqa: E402


def draw(cv):
    from ugdc.cellkit.clk import draw_hl
    draw_hl(cv, 0.20, NF, NU, W_N, W_P2, W_P1, W_U, w_n1=W_N1)
