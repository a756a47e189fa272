"""ls_lh_4: low-to-high level shifter, A in the VDDL domain, X = A in the VPWR domain,
output drive as the kit's sky130_fd_sc_hs__buf_4.

Circuit (the hand-written CDL beside this file is the reference): ls_lh_1's latch
topology with its OUTB side tripled, so OUTB can swing the x4 output gate.
  MN1A-C     nfet_01v8 1.00 each, gate A, pull OUTB low.
  MN2        nfet_01v8 1.00, gate VDDL, source A (the complement: VDDL - A of drive),
             pulls OUT low. No pfet ever runs on VDDL's gate drive; no VDDL nwell.
  MP2A-C     pfet_01v8_hvt 0.59 each, gate OUT, each in series with
  MP2SA-C    pfet_01v8 0.59, gate A: OUTB's pull-up, weakened while MN1 fights it.
  MP1/MP1S   pfet_01v8_hvt 0.42 (gate OUTB) in series with pfet_01v8 0.42 (gate VDDL):
             OUT's pull-up, as in ls_lh_1 (OUT drives only MP2's gates; a wider MP1
             would slow MN2's fight).
  MN3A-D/MP3A-D  output inverter from OUTB, 4 fingers of 0.50 / 0.95.
  No static path in either settled state: the load in series with each side's
  weakening pfet is off then.
Sizing (tt 25 C, VPWR 1.8 V, schematic bench): the output inverter (2.00 / 3.80 um) was
chosen to match the delay per load of the kit's hs buf_4 between 8 and 30 fF at 0.04 ns
slew. A->X fall is OUTB's rise through the hvt stacks into that gate: ls_lh_1's
0.42 + 0.42 stack was about twice as slow as two stacks of 0.59; three (with MN1
3 x 1.00 to keep the low-VDDL fight at ss, -40 C, VPWR 1.6 V) are a little faster still.
Pfets of 0.59 are the widest whose hvt gate contact fits above them on the OUT track.
Post-layout figures (PEX: delays, lowest VDDL of the ss sweep against VDDL_MIN): the
datasheet and reports/summary.md.
Bodies: nfets on VNB, pfets on VPB (VPWR); VDDL reaches only gates and MN2's source.
Floorplan (ugdc.cellkit.shifter): the output stage V|OUTB|X|OUTB|V|OUTB|X|OUTB|V on
the left (X pin on its first X column), pfets VPWR|OUT*|gap|A|OUTB|A|gap|OUT*|VPWR|
OUT*|gap|A|OUTB over MN1 VGND|A|OUTB|A|VGND and VGND|A|OUTB, then MP1/MP1S over MN2
as in ls_lh_1. A's contacts in the middle band, met1 to MN2's source on met1
track 2; OUTB on track 6, OUT on track 7; VDDL one via down from the strap onto its gate contact.
"""
from ugdc.cellkit import shifter

SITES = 16
PINS = {"A": "INPUT", "X": "OUTPUT"}
KIND = "level_shifter_lh"
FUNCTION = {"X": "A"}
DOMAIN = {"A": "VDDL", "X": "VPWR"}


def draw(cv):
    shifter.draw(cv, out_fingers=4, w_out_n=0.50, w_out_p=0.95,
                 latch_fingers=3, w_n1=1.00, w_p2=0.59)
    cv.vddl_strap()
    cv.body_pins()


# the targets this cell misses, and why (char/targets.yaml; shown on the datasheet)
from ugdc.cellkit.notes import LH_ENERGY_NOTE, LH_MIN_VDDL_NOTE  # noqa: E402

TARGET_NOTES = {"min_vddl_gap": LH_MIN_VDDL_NOTE, "energy_vs_kit": LH_ENERGY_NOTE}
