"""ls_lh_en_ret_2: enabled low-to-high level shifter that holds its output (retention),
output drive as the kit's sky130_fd_sc_hs__buf_2.
A is in the VDDL domain, SLEEP (active-high enable) and X in the VPWR domain. SLEEP = 0:
X = A (ls_lh_en_ret_1's latch with MP2/MP2S at ls_lh_en_2's width, ls_lh_en_2's
2-finger output inverter). SLEEP = 1: X keeps the value
it had when SLEEP rose, whatever A does, VDDL off (A at 0 or floating) included; when
SLEEP falls (VDDL back) X takes A again, moving once if A changed and not at all if not.
FUNCTION states the normal-operation function only (X = A while SLEEP = 0); the hold is
described by the module docstring and the README, and checked by studies/ret/retention_check.py.

Circuit (the hand-written CDL beside this file is the reference):
  MN1/MN2, MP1/MP1S, MP2/MP2S  ls_lh_1's latch: MN1 (gate A) pulls OUTB low, MN2 (gate
             VDDL, source A) pulls OUT low, cross-coupled pfet_01v8_hvt loads each in
             series with a pfet_01v8 on its side's input.
  MNS, MN2S  nfet_01v8 1.00, gate SB = !SLEEP, each between a latch node and its input
             device (OUTB-MNS-MN1-VGND, OUT-MN2S-MN2-A): while SLEEP = 1 neither side of
             the latch is pulled by the inputs. They sit next to OUTB and OUT, so A or
             VDDL moving during the hold only moves the series nodes between them, never
             OUTB or OUT.
  MK1/MKS1, MK2/MKS2  the nfet keepers (0.42): MK1 (gate OUT) pulls OUTB low and MK2
             (gate OUTB) pulls OUT low, each through an nfet on SLEEP, on only while SLEEP = 1.
  MPK2/MPKS2, MPK1/MPKS1  the pfet keepers (0.42, MPK hvt): MPK2 (gate OUT) pulls OUTB up
             and MPK1 (gate OUTB) pulls OUT up, each through a pfet on SB, on only while
             SLEEP = 1. With the nfet keepers: a full CMOS latch on VPWR while SLEEP = 1,
             its every node driven to a rail (no node left to leakage), independent of A
             and VDDL (the input-gated pull-ups MP1S/MP2S are not needed to hold).
  MNI/MPI    inverter SLEEP -> SB on VPWR (nfet 0.64, hvt pfet 0.64), as ls_lh_en_1.
  MN3/MP3    output inverter X = !OUTB, two fingers (2 x 0.64 / 2 x 1.00). The latch is
             ls_lh_en_ret_1's one finger with MP2/MP2S 0.59 (OUTB's pull-up drives the
             doubled output gate); the other latch pfets cannot widen under OUTB's
             contacts over them, nor its nfets past the middle band (the delays this
             costs against ls_lh_en_2: the datasheet).
Entering the hold: SLEEP rises first (the nfet keepers join, pulling the way the latch
already is), then SB falls (inputs cut off, pfet keepers join). Leaving it: SLEEP falls
first (nfet keepers off), then SB rises (pfet keepers off, inputs on): the latch flips
only if A now differs, as an ls_lh_1 does on an input edge. No static current: in a hold
every node is at a rail with no path VPWR-VGND (each keeper stack is off on one side);
A floating reaches only MN1's and MP2S's gates and MN2's source, behind MNS/MN2S (off);
with VDDL at 0, MN2 and the gate of MP1S are at 0. The schematic study is
studies/ret/ (results there); the post-layout check is studies/ret/retention_check.py.
Bodies: nfets on VNB, pfets on VPB (VPWR); VDDL reaches only gates and MN2's source.
Floorplan (ugdc.cellkit.shifter, retention): V|OUTB|X|OUTB|V output inverter, then one pfet strip
over one nfet strip (OUT* = hvt gate):
  VPWR|OUT*|gap|A|OUTB|SB|gap|OUT*|VPWR|OUTB*|gap|SB|OUT|VDDL|gap|OUTB*|VPWR
       VGND|A|ns|SB|OUTB|OUT|k1|SLEEP|VGND|SLEEP|k2|OUTB|OUT|SB|m|VDDL|A
then the SB inverter V|SLEEP|SB. met1 tracks: A on 1, SLEEP on 2, SB on 5, OUTB on 6,
OUT on 7.
"""
from ugdc.cellkit import shifter

SITES = 16
PINS = {"A": "INPUT", "SLEEP": "INPUT", "X": "OUTPUT"}
KIND = "level_shifter_lh"
FUNCTION = {"X": "A"}   # the normal-operation function (SLEEP = 0); the hold: see the docstring
DOMAIN = {"A": "VDDL", "SLEEP": "VPWR", "X": "VPWR"}
ENABLE_PIN = "SLEEP"
VDDL_MIN = 1.02   # stated lowest VDDL (V): the worst of the driven sweep (ugdc.char.minvddl, every
                  # corner; measured when drawn, reports/minvddl.md once `make minvddl` runs)
RETENTION = True  # X holds while SLEEP = 1 (studies/ret/retention_check.py); ugdc.spec does not read it


def draw(cv):
    shifter.draw(cv, out_fingers=2, w_out_n=0.64, w_out_p=1.00,
                 latch_fingers=1, w_n1=1.00, w_p2=0.59,
                 enable={"w_n": 1.00, "w_p": 0.42, "w_in": 0.64, "w_ip": 0.64},
                 retention={"w_k": 0.42, "w_kp": 0.42})
    cv.vddl_strap()
    cv.body_pins()


# the targets this cell misses, and why (char/targets.yaml; shown on the datasheet)
from ugdc.cellkit.notes import LH_MIN_VDDL_NOTE  # noqa: E402

TARGET_NOTES = {"min_vddl": LH_MIN_VDDL_NOTE}
