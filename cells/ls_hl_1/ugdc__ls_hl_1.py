"""ls_hl_1: high-to-low level shifter, A in the VPWR domain, X = A in the VDDL domain
(X swings 0..VDDL).

Circuit (the hand-written CDL beside this file is the reference):
  MN1/MP1  input inverter on VPWR: AB = !A, a full VPWR swing for the output stage.
  MN2/MP2  output inverter on VDDL from AB. With AB at VPWR, MP2's gate is above its
           VDDL source, so it is firmly off and no static current flows from VPWR
           into VDDL (only gate and junction leakage).
  MU       nfet pull-up, drain VDDL, gate A, source X: A at VPWR gives it far more gate
           drive than MP2 has (VDDL), so it carries the rising edge to mid-rail; it
           stops near VPWR - Vt(n) (with body effect), MP2 completes the swing to VDDL.
           At the low end of VDDL at ss MU alone pulls X all the way to VDDL. It turns
           off with A, so its fight with MN2 on the falling edge is brief.
Wells/bodies: nfets on VNB; the pfets, MP2 included, in the row's VPWR nwell (VPB):
MP2's source is at VDDL under a reverse-biased body. Both options were simulated
(schematic, ss -40 C, VPWR 1.6 V, VDDL 0.8..1.2 V, same devices): a VDDL nwell island
(body at VDDL) gives MP2 more drive in the last 10 % of the rise (with 8 fF, its time
to 90 % of VDDL is several times shorter at the worst point, in the middle of the VDDL
range where MU has stopped); the 50 % delay is the same (MU's). Both reach VDDL at every
VDDL. Chosen: the VPWR nwell. An island does not fit a legal pfet: an island (the canvas
once drew one) must end at y <= 1.41 (a full 0.84 VPWR nwell band above its 1.27 cut)
and must start 0.635 um above the cell's bottom edge (half the 1.27 um well spacing to
its MX twin in the next row), 0.775 um, too little for a 0.42 um pfet plus 0.18 um well enclosure both sides; it would
also cost the 1.27 um cut either side. MP2's weakness is paid in width instead
(2 x 1.00): at ss, VDDL 1.08 V, 100 fF, its 20-80 % rise stays inside the 10 ns slot
(the datasheet's ss table).

W/L (L 0.15 throughout): MN1 0.64, MP1 0.64 (A's capacitance: the datasheet); MN2 0.64;
MP2 2 x 1.00; MU 2 x 0.64 (MU also lifts the slow tail: a wider MU beats a wider MP2 there).
Output swing 0..VDDL (rail to rail at every VDDL). The post-layout ss sweep (10/90 % of
the rail within 5 ns, down to the sweep floor 0.30 V) gives the lowest VDDL it switches at
(datasheet, reports/summary.md); VDDL_MIN is the worst of the minimum-VDDL table
(reports/minvddl.md), the range it was measured over.

Floorplan (ugdc.cellkit.clk.draw_hl), left to right: one nfet strip X|AB|VGND|A|AB (MN2,
MN1) under MP2's two fingers X|AB|VDDL|AB|X; MP1 AB|A|VPWR right of them over MU's
X|A|VDDL|A|X. MN2's gate runs straight up to MP2; the second MP2 gate (over MN1's A gate)
turns onto an AB poly line with AB's contact; A runs on one poly line just above the
nfets, its pin over MU's first column. MP2's outputs join over the pfets on li, the
nfets' on a met1 bar (0.57); each VDDL source has its own via to the strap.
"""
SITES = 6
PINS = {"A": "INPUT", "X": "OUTPUT"}
KIND = "level_shifter_hl"
FUNCTION = {"X": "A"}
DOMAIN = {"A": "VPWR", "X": "VDDL"}

NF, NU = 2, 2              # MP2 fingers (nf-1 of MN2 under them), MU fingers
W_N = 0.64                 # MN1, MN2 (one strip)
W_P2, W_P1 = 1.00, 0.64    # per MP2 finger; MP1
W_U = 0.64                 # per MU finger


def draw(cv):
    from ugdc.cellkit.clk import draw_hl
    draw_hl(cv, 0.20, NF, NU, W_N, W_P2, W_P1, W_U)
