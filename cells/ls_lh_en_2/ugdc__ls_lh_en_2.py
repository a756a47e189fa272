"""ls_lh_en_2: enabled low-to-high level shifter, X = A & !SLEEP, output drive as the
kit's sky130_fd_sc_hs__buf_2. A is in the VDDL domain, SLEEP and X in the VPWR domain;
SLEEP = 1 clamps X to 0 (CLAMP) whatever A does, A floating with VDDL off included,
and draws no current beyond leakage.

Circuit (the hand-written CDL beside this file is the reference): ls_lh_2's latch and
2-finger output inverter (same devices and sizes: MN1A/B 1.00, MN2 1.00, MP2/MP2S
2 x 0.59 with MP2 hvt, MP1/MP1S 0.42 with MP1 hvt, MN3 2 x 0.64, MP3 2 x 1.00) plus
the enable:
  MNI/MPI    inverter SLEEP -> SB on VPWR (nfet 0.64, hvt pfet 0.64): SLEEP is a VPWR
             input, so SB is a full-swing 0/VPWR whatever VDDL is.
  MNSA/B     nfet_01v8 1.00 each, gate SB, between MN1A/B's sources (NS) and VGND:
             as wide as MN1 and with VPWR of gate drive, they cost the low-VDDL fight
             little (the ss sweep: the datasheet).
  MPC        pfet_01v8_hvt 0.64, gate SB, pulls OUTB to VPWR. MPI and MPC are hvt:
             each is off across VPWR in some state, and the enable must leak no
             more than an hs buffer of equal drive (char/targets.yaml).
The clamp, SLEEP = 1: SB = 0, so MNSA/B are off and MN1A/B have no path to VGND
whatever A is (0, VDDL or floating), and MPC is on, holding OUTB at VPWR. Every other
device on OUTB (the MP2/MP2S stacks) only pulls it up, so OUTB = VPWR, MP3A/B are off,
MN3A/B on: X = 0. No static current: a path from VPWR to VGND would have to go through
MN1-MNS (MNS off), MN3-MP3 (MP3's gates at VPWR), the SB inverter (SLEEP at a rail)
or MN2 into A; OUT has no pull-up then (MP1's gate is OUTB = VPWR), so MN2 carries no
DC current from VPWR whatever A is. With VDDL off, MN2 (gate VDDL = 0) is off and
MP2S (gate A, floating) sits between MP2 and OUTB = VPWR, with no voltage across.
SLEEP = 0: SB = VPWR, MNS on, MPC off: the cell is ls_lh_2, X = A.
Checked on the PEX netlist when designed: SLEEP = 1, VDDL 0 or 1.2 V, A swept 0..VPWR (a
floating A may sit anywhere): X stays at VGND and VPWR draws leakage only, nearly the
same whatever A is. Post-layout figures (delays of both arcs, leakage, the lowest VDDL of
the ss sweep against VDDL_MIN): the datasheet and reports/summary.md.
Bodies: nfets on VNB, pfets on VPB (VPWR); VDDL reaches only gates and MN2's source.
Floorplan (ugdc.cellkit.shifter): V|OUTB|X|OUTB|V output stage, pfets VPWR|OUT*|gap|A|
OUTB|A|gap|OUT*|VPWR over MN1 NS|A|OUTB|A|NS, MP1/MP1S over MN2, then the SB inverter
V|SLEEP|SB and MNS VGND|SB|NS|SB|VGND under MPC VPWR|SB|OUTB. met1 tracks: NS on 1, A on 2,
OUTB on 6, OUT on 7; SB crosses the middle band on li.
"""
from ugdc.cellkit import shifter

SITES = 17
PINS = {"A": "INPUT", "SLEEP": "INPUT", "X": "OUTPUT"}
KIND = "level_shifter_lh"
FUNCTION = {"X": "A&!SLEEP"}
DOMAIN = {"A": "VDDL", "SLEEP": "VPWR", "X": "VPWR"}
ENABLE_PIN = "SLEEP"
CLAMP = 0

def draw(cv):
    shifter.draw(cv, out_fingers=2, w_out_n=0.64, w_out_p=1.00,
                 latch_fingers=2, w_n1=1.00, w_p2=0.59,
                 enable={"w_n": 1.00, "w_p": 0.64, "ns_fingers": 2,
                         "w_in": 0.64, "w_ip": 0.64})
    cv.vddl_strap()
    cv.body_pins()


# the targets this cell misses, and why (char/targets.yaml; shown on the datasheet)
from ugdc.cellkit.notes import LH_MIN_VDDL_NOTE  # noqa: E402

TARGET_NOTES = {"min_vddl_gap": LH_MIN_VDDL_NOTE}
