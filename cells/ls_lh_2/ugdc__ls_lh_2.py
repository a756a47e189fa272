"""ls_lh_2: low-to-high level shifter, A in the VDDL domain, X = A in the VPWR domain,
output drive as the kit's sky130_fd_sc_hs__buf_2.

Circuit (the hand-written CDL beside this file is the reference): ls_lh_1's latch, its
OUTB side doubled so OUTB can swing the x2 output gate quickly.
  MN1A/B     nfet_01v8 1.00 each, gate A, pull OUTB low.
  MN2        nfet_01v8 1.00, gate VDDL, source A (the complement: VDDL - A of drive),
             pulls OUT low. No pfet ever runs on VDDL's gate drive; no VDDL nwell.
  MP2A/B     pfet_01v8_hvt 0.59 each, gate OUT, each in series with
  MP2SA/B    pfet_01v8 0.59, gate A: OUTB's pull-up, weakened while MN1 fights it.
  MP1/MP1S   pfet_01v8_hvt 0.42 (gate OUTB) in series with pfet_01v8 0.42 (gate VDDL):
             OUT's pull-up, as in ls_lh_1 (OUT drives only MP2's gates; a wider MP1
             would slow MN2's fight).
  MN3A/B, MP3A/B  output inverter from OUTB, 2 fingers of 0.64 / 1.00.
  No static path in either settled state: the load in series with each side's
  weakening pfet is off then.
Sizing (tt 25 C, VPWR 1.8 V, schematic bench): the output inverter (1.28 / 2.00 um) was
chosen to match the delay per load of the kit's hs buf_2 between 8 and 30 fF at 0.04 ns
slew. With ls_lh_1's latch that x2 gate made A->X fall slow; two OUTB stacks (MP2/MP2S
2 x 0.59, MN1 2 x 1.00) make it markedly faster and keep the low-VDDL fight at ss
(-40 C, VPWR 1.6 V; schematic, junctions estimated).
Pfets of 0.59 are the widest whose hvt gate contact fits above them on the OUT track
(0.235 clear of the diffusion).
Post-layout figures (PEX: delays, lowest VDDL of the ss sweep against VDDL_MIN): the
datasheet and reports/summary.md.
Bodies: nfets on VNB, pfets on VPB (VPWR); VDDL reaches only gates and MN2's source.
Floorplan (ugdc.cellkit.shifter): the 2-finger output stage V|OUTB|X|OUTB|V on the
left (X pin on its X column), pfets VPWR|OUT*|gap|A|OUTB|A|gap|OUT*|VPWR over MN1
VGND|A|OUTB|A|VGND, then MP1/MP1S over MN2 as in ls_lh_1. A's contact in the middle
band, met1 to MN2's source on met1 track 2; OUTB on track 6, OUT on track 7; VDDL one
via down from the strap onto its gate contact.
"""
from ugdc.cellkit import shifter

SITES = 12
PINS = {"A": "INPUT", "X": "OUTPUT"}
KIND = "level_shifter_lh"
FUNCTION = {"X": "A"}
DOMAIN = {"A": "VDDL", "X": "VPWR"}


def draw(cv):
    shifter.draw(cv, out_fingers=2, w_out_n=0.64, w_out_p=1.00,
                 latch_fingers=2, w_n1=1.00, w_p2=0.59)
    cv.vddl_strap()
    cv.body_pins()


# the targets this cell misses, and why (char/targets.yaml; shown on the datasheet)
from ugdc.cellkit.notes import LH_MIN_VDDL_NOTE  # noqa: E402

TARGET_NOTES = {"min_vddl_gap": LH_MIN_VDDL_NOTE}
