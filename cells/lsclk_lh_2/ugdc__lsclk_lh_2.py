"""lsclk_lh_2: low-to-high clock level shifter, A in the VDDL domain, X = A in VPWR;
A is a Liberty clock pin. Tuned for balanced edges, low switching energy and low input
capacitance, in that order where they conflict.

Circuit (the hand-written CDL beside this file is the reference):
  MN1      nfet, gate A, pulls OUTB low (the rising edge).
  MN2      nfet, gate VDDL, source A: pulls OUT low when A falls (ls_lh_1's complement:
           no pfet ever runs on VDDL's gate drive).
  MP2/MP2S OUTB's pull-up: hvt MP2 (gate OUT) through hvt MP2S gated by A. With A high
           MP2S sees only VDDL - VPWR of gate drive and, hvt, is all but off (a leakage-
           level current at ss and tt), so MN1 never fights: OUTB falls as fast as MN1
           can discharge it. With A low MP2S is fully on and OUTB rises at once.
  MP1/MP1S OUT's pull-up: MP1 (gate OUTB) through hvt MP1S gated by VDDL. At low VDDL,
           where MP2S blocks less, MP1S is on and brings OUT to VPWR,
           turning MP2 off; at high VDDL it is nearly off and OUT rests near VDDL - Vt
           while MP2S keeps MP2's path shut. So MN2 barely fights either, and OUT, whose
           charge returns through the A pin, swings less. No static current in any
           state (leakage per state: the datasheet).
  buffer   OUTB -> S1 -> S2 -> X (NB1/PB1, NB2/PB2, NB3/PB3). The falling edge has one
           stage more (OUT falls, then MP2S/MP2 raise OUTB); the buffer takes it back:
           a long NB2 (L 0.30) slows S2's fall (the rising edge), a wide PB2 speeds S2's
           rise, and NB3 is wider than PB3. These stages run on VPWR only, so the
           balance holds across VDDL.
  An earlier variant also had a pfet gated by X in parallel with MP1S (pulling OUT to
  VPWR after every rising edge): post-layout its A pin capacitance and its energy were
  both clearly higher.
Wells/bodies: nfets on VNB, every pfet in the row's VPWR nwell (VPB); hvtp over MP2,
MP2S, MP1S. VDDL reaches only MN2's and MP1S's gates (strap via).

W/L (L 0.15 unless stated): MN1 0.64, MN2 0.50; MP2, MP2S, MP1, MP1S 0.42 (MP1 plain,
the others hvt); NB1 0.64 / PB1 0.42; NB2 0.42 L 0.30 / PB2 1.00; NB3 1.00 / PB3 0.64.
Chosen by schematic ngspice with the layout's junction and wire loads (calibrated on
the first layout's PEX), then confirmed post-layout.

Post-layout figures (ugdc.char.engine, the quoted point: 0.04 ns input slew, 8 fF): the
datasheet and reports/summary.md hold the delays, the edge balance and the duty over the
VDDL points at tt and ss, the lowest VDDL at ss, the energy per cycle against the kit's
lpflow_lsbuf_lh_isowell_4 and the A pin capacitance, with each target's verdict
(char/targets.yaml). What shapes them:
- Edge balance holds at tt across VDDL because the buffer runs on VPWR only. At ss and
  the low end of VDDL the rise slows several-fold (MN1 is in weak inversion), so the duty
  there falls out of the target.
- Energy per clock cycle (both edges, supplies, the load's C V^2 included) misses the
  0.5 x target: the VPWR-swing internal nodes add to the load's own C V^2, which alone
  is about a third of the cycle (TARGET_NOTES).
- The A pin misses the 2.0 fF target: MN1's and MP2S's gates plus OUT's charge, which
  the complement-by-MN2 returns through A; the alternative, a VDDL inverter, has a VDDL
  pfet in the VPWR nwell that does not switch at ss 0.8 V, and a VDDL nwell island does
  not fit a pfet (see ls_hl_1).
- Fall delay depends on how long A was high (OUT creeps up through MP1S): the Liberty
  states the settled edge in the typical and slow files and the recent one in the fast
  files (reports/memory.md), and the settled edges are not balanced (TARGET_NOTES).

Floorplan (ugdc.cellkit.clk.draw_lsclk), left to right: MP2S/MP2 over MN1 (A straight
through, the A pin pad in the middle band); MP1S over MN2 (VDDL straight through, its
pad under the strap via); MP1 and PB1 with NB1 under PB1; PB2/PB3 over NB2/NB3 (width
steps 0.25 from the wider gate). OUTB crosses on met1 (1.00) under the VDDL pad, P1 on
met1 (2.13) through the pfets, OUT on met1 (2.80) over them to MP2's gate, S1 on met1
(1.54); one hvtp covers the three hvt gates.
"""
SITES = 12
PINS = {"A": "INPUT", "X": "OUTPUT"}
KIND = "level_shifter_lh"
FUNCTION = {"X": "A"}
DOMAIN = {"A": "VDDL", "X": "VPWR"}
CLOCK_PINS = ("A",)

SIZES = dict(w_mn1=0.64, w_mn2=0.50, w_nb1=0.64, w_nb2=0.42, l_nb2=0.30, w_pb2=1.00,
             w_nb3=1.00, w_pb3=0.64, nf3=1)


# the targets this cell misses, and why (char/targets.yaml; shown on the datasheet)
from ugdc.cellkit.clk import LSCLK_TARGET_NOTES as TARGET_NOTES  # noqa: E402


def draw(cv):
    from ugdc.cellkit.clk import draw_lsclk
    draw_lsclk(cv, SIZES)
