"""ls_lh_8: low-to-high level shifter, A in the VDDL domain, X = A in the VPWR domain,
output drive as the kit's sky130_fd_sc_hs__buf_8.

Circuit (the hand-written CDL beside this file is the reference): ls_lh_4's latch with
its OUTB side in five stacks, so OUTB can swing the x8 output gate.
  MN1A-E     nfet_01v8 1.00 each, gate A, pull OUTB low.
  MN2        nfet_01v8 1.00, gate VDDL, source A (the complement: VDDL - A of drive),
             pulls OUT low. No pfet ever runs on VDDL's gate drive; no VDDL nwell.
  MP2A-E     pfet_01v8_hvt 0.59 each, gate OUT, each in series with
  MP2SA-E    pfet_01v8 0.59, gate A: OUTB's pull-up, weakened while MN1 fights it.
             Each stack keeps ls_lh_4's MN1 : MP2 ratio (one 1.00 nfet per 0.59
             stack), so the low-VDDL fight is ls_lh_4's.
  MP1/MP1S   pfet_01v8_hvt 0.42 (gate OUTB) in series with pfet_01v8 0.42 (gate VDDL):
             OUT's pull-up, as in ls_lh_1.
  MN3A-H/MP3A-H  output inverter from OUTB, 8 fingers of 0.74 / 1.12 (the widths of the
             kit's buf_8 output, whose nfets are lvt).
  No static path in either settled state: the load in series with each side's
  weakening pfet is off then.
Sizing (tt 25 C, VPWR 1.8 V, VDDL 1.2 V, schematic bench, 0.04 ns slew, loads 8 to
100 fF): with eight fingers of the kit's widths the rise delay per load is the kit's hs
buf_8's; the fall delay per load is larger, set by OUTB's rise through the hvt stacks
(wider output nfets changed it little and load OUTB more). Five stacks rather than four
shorten A -> X fall (OUTB's rise into that gate). With five, ls_lh_4 is a little faster
below moderate loads (its OUTB carries half the gate); a sixth stack would nearly close that
at two more sites.
Post-layout figures (PEX: delays, lowest VDDL of the ss sweep against VDDL_MIN): the
datasheet and reports/summary.md.
Bodies: nfets on VNB, pfets on VPB (VPWR); VDDL reaches only gates and MN2's source.
Floorplan (ugdc.cellkit.shifter): the output stage V|OUTB|X|OUTB|V... (8 gates, X pin on
its first X column, the X columns joined by li over the nfets) on the left, pfets
VPWR|OUT*|gap|A|OUTB|A|gap|OUT*|VPWR... (five stacks) over MN1 VGND|A|OUTB|A|VGND
(twice) and VGND|A|OUTB, then MP1/MP1S over MN2 as in ls_lh_1. A's contacts in the
middle band, met1 to MN2's source on met1 track 2; OUTB on track 6, OUT on track 7;
VDDL one via down from the strap onto its gate contact. The hs buf_8 takes 12 sites;
the latch is what the shifter adds.
"""
from ugdc.cellkit import shifter

SITES = 23
PINS = {"A": "INPUT", "X": "OUTPUT"}
KIND = "level_shifter_lh"
FUNCTION = {"X": "A"}
DOMAIN = {"A": "VDDL", "X": "VPWR"}


def draw(cv):
    shifter.draw(cv, out_fingers=8, w_out_n=0.74, w_out_p=1.12,
                 latch_fingers=5, w_n1=1.00, w_p2=0.59)
    cv.vddl_strap()
    cv.body_pins()


# the targets this cell misses, and why (char/targets.yaml; shown on the datasheet)
from ugdc.cellkit.notes import LH_MIN_VDDL_NOTE  # noqa: E402

TARGET_NOTES = {"min_vddl_gap": LH_MIN_VDDL_NOTE}
