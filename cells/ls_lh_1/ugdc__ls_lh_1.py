"""ls_lh_1: low-to-high level shifter, A in the VDDL domain, X = A in the VPWR domain.

Circuit (the hand-written CDL beside this file is the reference):
  MN1      nfet_01v8, gate A (the true input), pulls OUTB low.
  MN2      nfet_01v8, gate VDDL, source A (the complement input: its gate-source
           drive is VDDL - A), pulls OUT low when A is low. No VDDL inverter makes the
           complement, so no pfet runs on VDDL: a pfet with only VDDL of gate drive is
           what stops a shifter at low VDDL at ss, and the cell needs no VDDL nwell.
  MP1/MP2  cross-coupled pfet_01v8_hvt loads, each in series with a pfet_01v8 whose gate
  MP1S/MP2S is on the same side's input (VDDL, A): it weakens the load exactly while
           the nfet on that side fights it, and shuts no path in a settled state (the
           load it is in series with is then off), so there is no static current.
  MN3/MP3  output inverter from OUTB.
All bodies are the row's: nfets on VNB, pfets on VPB (VPWR); VDDL only reaches gates
and MN2's source through A.

Floorplan, left to right: the output inverter (X pin on its left column); the latch,
one pfet strip OUTB|A|.|OUT*|VPWR|OUTB*|.|VDDL|OUT (* hvt, '.' a series node long enough
for the hvtp edge) over two nfets under its outer gates (MN1 under A, MN2 under VDDL).
Gate contacts of A, VDDL and the inverter sit in the row's middle, those of the hvt
loads above the pfets; A crosses to MN2's source on met1 track 2, the cross-couplings
on met1 tracks 6 (OUTB) and 7 (OUT). Rows and tracks: the template table.
"""
SITES = 8
PINS = {"A": "INPUT", "X": "OUTPUT"}   # signal pins; supplies are named by the library
KIND = "level_shifter_lh"
FUNCTION = {"X": "A"}                  # Liberty syntax, one entry per output
DOMAIN = {"A": "VDDL", "X": "VPWR"}    # the supply each signal pin swings to

from ugdc import template
from ugdc.canvas import PAD_OFF

T = template.load()
W_N = 1.00                  # MN1, MN2
W_P = 0.42                  # the four latch pfets
W_OUT_N, W_OUT_P = 0.64, 1.00
GAP = 0.40                  # series node between an hvt and a plain pfet gate (hvtp edge room)
X0 = 0.20                   # the inverter's diffusion from the cell's left edge
Y_N, Y_P, Y_MID, Y_TOP = T.nfet_bottom, T.pfet_bottom, T.gate_contacts, T.top_contacts
M1_A, M1_OUTB, M1_OUT = (T.m1_track(k) for k in (2, 6, 7))


def draw(cv):
    r = cv.r
    h = r.m1_w / 2
    L = r.poly_w

    # output inverter: X | OUTB | VGND/VPWR
    mn3 = cv.strip("nfet_01v8", X0, ["X", ("OUTB", L), "VGND"], y0=Y_N, w=W_OUT_N)
    mp3 = cv.strip("pfet_01v8", X0, ["X", ("OUTB", L), "VPWR"], y0=Y_P, w=W_OUT_P)
    cv.poly_vline(mn3.gx[0], mn3.y1, mp3.y0)
    pin_x = cv.li_vline(mn3.cx[0], mn3.mid(0), mp3.mid(0))
    cv.pin("li", "X", *pin_x)
    x_g5 = mn3.gx[0] + PAD_OFF
    cv.polycon(x_g5, Y_MID)

    # the latch
    x0 = mn3.x1 + r.diff_sp
    hvt = "pfet_01v8_hvt"
    pp = cv.strip("pfet_01v8", x0,
                  ["OUTB", ("A", L), GAP, ("OUT", L, hvt), "VPWR", ("OUTB", L, hvt), GAP,
                   ("VDDL", L), "OUT"], y0=Y_P, w=W_P)
    g_a, g_out, g_outb, g_vddl = pp.gx
    mn1 = cv.strip("nfet_01v8", x0, ["OUTB", ("A", L), "VGND"], y0=Y_N, w=W_N)
    mn2 = cv.strip("nfet_01v8", pp.x1 - (mn1.x1 - mn1.x0), ["A", ("VDDL", L), "OUT"],
                   y0=Y_N, w=W_N)
    for g in (g_a, g_vddl):
        cv.poly_vline(g, Y_N + W_N, Y_P)

    # OUTB: MN1/latch drains joined down the left column, the inverter gate in the middle
    cv.li_vline(pp.cx[0], mn1.mid(0), M1_OUTB)
    cv.li_hline(x_g5, pp.cx[0], Y_MID)
    # OUT: MN2/latch drains joined down the right column
    cv.li_vline(pp.cx[-1], mn2.mid(1), M1_OUT)

    # A: middle contact, met1 down to track M1_A and across to MN2's source; li pin
    x_pa = g_a + PAD_OFF
    a_pad = cv.polycon(x_pa, Y_MID)
    cv.mcon(x_pa, Y_MID)
    cv.m1(x_pa - h, M1_A, x_pa + h, Y_MID)
    cv.m1(x_pa - h, M1_A - h, mn2.cx[0], M1_A + h)
    cv.mcon(mn2.cx[0], M1_A)
    cv.pin("li", "A", *a_pad)

    # VDDL: middle contact stacked under the via to the met2 strap
    x_pv = g_vddl - PAD_OFF
    cv.polycon(x_pv, Y_MID)
    cv.mcon(x_pv, Y_MID)
    cv.via(x_pv, cv.t.strap_center)
    cv.vddl_strap()

    # hvt load gates, contacted above the pfets either side of the VPWR column
    x_po, x_pob = g_out - PAD_OFF, g_outb + PAD_OFF
    for g, xp in ((g_out, x_po), (g_outb, x_pob)):
        cv.poly_vline(g, pp.y1, Y_TOP)
        cv.polycon(xp, Y_TOP)
    # OUT to MP2's gate on met1 M1_OUT; OUTB to MP1's gate on met1 M1_OUTB
    cv.li_vline(x_po, Y_TOP, M1_OUT)
    for x in (x_po, pp.cx[-1]):
        cv.mcon(x, M1_OUT)
    cv.m1(x_po, M1_OUT - h, pp.cx[-1], M1_OUT + h)
    for x in (pp.cx[0], x_pob):
        cv.mcon(x, M1_OUTB)
    cv.m1(pp.cx[0], M1_OUTB - h, x_pob, M1_OUTB + h)

    # rails
    for x, st in ((mn3.cx[1], mn3), (mn1.cx[1], mn1)):
        cv.tie_down(x, st)
    for x, st in ((mp3.cx[1], mp3), (pp.cx[2], pp)):
        cv.tie_up(x, st)

    cv.body_pins()
    # internal nets keep their names in every netlist
    cv.label("li", "OUTB", pp.cx[0], Y_MID)
    cv.label("li", "OUT", pp.cx[-1], Y_MID)


# the targets this cell misses, and why (char/targets.yaml; shown on the datasheet)
from ugdc.cellkit.notes import LH_MIN_VDDL_NOTE  # noqa: E402

TARGET_NOTES = {"min_vddl_gap": LH_MIN_VDDL_NOTE}
