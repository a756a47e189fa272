"""ls_lh_1: low-to-high level shifter, A in the VDDL domain, X = A in the VPWR domain.

Circuit (the hand-written CDL beside this file is the reference):
  MN0/MP0  inverter on VDDL making AN from A. MP0's body is VDDL: it sits in its own
           nwell island tied to VDDL by an in-cell ntap (a body at VPWR would raise its
           |Vt| by the 1 V of reverse bias and stop it switching at low VDDL).
  MN1/MN2  nfet_01v8 differential pair, gates A (true) and AN (complement).
  MP1/MP2  cross-coupled pfet_01v8_hvt loads: hvt and minimum width so the pair,
           driven by only VDDL of gate drive, can overpower them.
  MN3/MP3  output inverter from OUTB.

Floorplan. An nwell at a potential other than VPWR must stay 1.27 um from the row's
VPWR nwell, and rows share that nwell across the VPWR rail, so the VDDL island sits in
the bottom half and the VPWR nwell is cut out for 1.27 um around it; above the cut the
VPWR nwell keeps its full width (see Canvas.nwell_island). The differential pair sits in
the bottom band right of the island, with its gates contacted above it; the
cross-coupled loads and the output stage sit right of the cut.
"""
SITES = 15
PINS = {"A": "INPUT", "X": "OUTPUT"}   # signal pins; supplies are named by the library
KIND = "level_shifter_lh"
FUNCTION = {"X": "A"}                  # Liberty syntax, one entry per output
DOMAIN = {"A": "VDDL", "X": "VPWR"}    # the supply each signal pin swings to
VDDL_MIN = 1.00   # stated lowest VDDL (V) it switches at, at ss; measured by the tests

L = 0.15
W_INV_N, W_INV_P = 0.42, 0.42        # VDDL inverter
W_PAIR = 0.80                        # differential pair (bottom band)
W_PU, L_PU = 0.42, 0.15              # hvt cross-coupled loads
W_OUT_N, W_OUT_P = 0.64, 1.00        # output inverter

Y_NBAND = 0.36      # bottom of nfets in the bottom band
Y_ISLAND = 0.40     # bottom of the VDDL pfet
Y_PBAND = 1.84      # bottom of VPWR pfets: nwell bottom + enclosure
Y_A = 1.32          # the A poly line, over the pair (its diffusion top + 0.075 + poly/2)
Y_PAD_LOW = 1.45    # poly contacts of the pair's AN gate and the loads (0.19 above diff)
Y_AN_M1 = 1.10      # AN on met1 from the VDDL inverter across the island to the pair
Y_OUT_M1 = 0.60     # OUT on met1 from the pair to the loads
M1_OUT, M1_OUTB, M1_OUT_LOW = 2.405, 2.775, 0.925   # met1 tracks (row pitch 0.37)


def draw(cv):
    r = cv.r
    e_impl = r.impl_enc
    h = r.m1_w / 2
    # half a met1 pad across x and y: a wire into a pad is as wide as the pad (no notch)
    hpx, hpy = (r.mcon_w / 2 + e for e in r.mcon_m1_enc)

    # VDDL inverter: nfet at the bottom left, pfet in the island to its right
    mn0 = cv.strip("nfet_01v8", 0.20, Y_NBAND, W_INV_N, ["VGND", ("A", L), "AN"])
    island_x0 = cv.t.nwell_overhang + r.nwell_sp     # 1.27 clear of a left neighbour's nwell
    mp0 = cv.strip("pfet_01v8", island_x0 + r.well_enc, Y_ISLAND, W_INV_P,
                   ["AN", ("A", L), "VDDL"])
    cv.patches["psdm"].append((mp0.x0 - e_impl, mp0.y0 - e_impl, mp0.x1 + e_impl, mp0.y1 + e_impl))
    ntap_x0 = mp0.x1 + r.diff_sp
    ntap_x1 = ntap_x0 + r.licon_w + 2 * 0.06
    cv.tap("nsdm", ntap_x0, mp0.y0, ntap_x1, mp0.y1)
    island_x1 = ntap_x1 + r.well_enc
    island_y0 = Y_ISLAND - r.well_enc
    cv.nwell_island(island_x0, island_y0, island_x1,
                    island_y0 + max(r.nwell_w, W_INV_P + 2 * r.well_enc))

    # differential pair in the bottom band, right of the island
    pair = cv.strip("nfet_01v8", island_x1 + r.nwell_ndiff_sp, Y_NBAND, W_PAIR,
                    ["OUTB", ("A", L), "VGND", ("AN", L), "OUT"])

    # A: one poly line over MN0, MP0 and the pair's true gate, contacted at the left
    x_a = 0.455   # npc 0.27 (npc.2) from the cell edge: kit cells draw npc up to their edge
    cv.poly_hline(x_a, pair.gx[0], Y_A)
    for st in (mn0, mp0, pair):
        cv.poly_vline(st.gx[0], st.y1, Y_A)
    cv.polycon(x_a, Y_A)
    pin_a = cv.li_vline(x_a, Y_A, 1.85)
    cv.pin("li", "A", *pin_a)

    # AN: MN0 and MP0 drains (li), over the island on met1, to the pair's complement gate
    cv.li_hline(mn0.cx[1], mp0.cx[0], (mn0.y0 + mn0.y1) / 2 + 0.02)
    x_an = pair.gx[1]
    cv.poly_vline(pair.gx[1], pair.y1, Y_PAD_LOW)
    cv.polycon(x_an, Y_PAD_LOW)
    cv.mcon(x_an, Y_PAD_LOW)
    y_an = (mp0.y0 + mp0.y1) / 2
    cv.mcon(mp0.cx[0], y_an)
    cv.m1(mp0.cx[0] - h, y_an, mp0.cx[0] + h, Y_AN_M1 + h)
    cv.m1(mp0.cx[0] - h, Y_AN_M1 - h, x_an + h, Y_AN_M1 + h)
    cv.m1(x_an - hpx, Y_AN_M1 - h, x_an + hpx, Y_PAD_LOW)

    # VDDL: pfet source and island tap, up to the met2 strap
    x_tap = (ntap_x0 + ntap_x1) / 2
    y_mid = (mp0.y0 + mp0.y1) / 2
    cv.li_hline(mp0.cx[1], x_tap, y_mid)
    cv.li_vline(x_tap, y_mid, 1.60)
    cv.mcon(x_tap, 1.60)
    cv.via(x_tap, cv.t.strap_center)
    cv.vddl_strap()

    # cross-coupled hvt loads in the VPWR nwell, right of the cut
    cut_x1 = island_x1 + r.nwell_sp
    pu = cv.strip("pfet_01v8_hvt", cut_x1 + r.well_enc, Y_PBAND, W_PU,
                  ["OUT", ("OUTB", L_PU), "VPWR", ("OUT", L_PU), "OUTB"])
    x_pad_outb, x_pad_out = pu.gx[0] - 0.06, pu.gx[1] + 0.12
    for gx, xp in ((pu.gx[0], x_pad_outb), (pu.gx[1], x_pad_out)):
        cv.poly_vline(gx, Y_PAD_LOW, pu.y0)
        cv.polycon(xp, Y_PAD_LOW, horizontal=True)
    e = r.npc_licon_enc + r.licon_w / 2      # one npc over the three pads: no npc.2 gap
    cv.rect("npc", x_an - e, Y_PAD_LOW - e, x_pad_out + e, Y_PAD_LOW + e)

    # output inverter, clear of the loads' hvtp
    x3 = pu.x1 + 2 * r.hvtp_pfet_enc
    mp3 = cv.strip("pfet_01v8", x3, Y_PBAND, W_OUT_P, ["VPWR", ("OUTB", L), "X"])
    mn3 = cv.strip("nfet_01v8", x3, Y_NBAND, W_OUT_N, ["VGND", ("OUTB", L), "X"])
    cv.poly_vline(mn3.gx[0], mn3.y1, mp3.y0)
    x_pad3 = mn3.gx[0] - 0.125
    cv.polycon(x_pad3, Y_PAD_LOW)
    pin_x = cv.li_vline(mn3.cx[1], (mn3.y0 + mn3.y1) / 2, (mp3.y0 + mp3.y1) / 2)
    cv.pin("li", "X", *pin_x)

    # rails
    for x, y in ((mn0.cx[0], mn0.y0), (pair.cx[1], pair.y0), (mn3.cx[0], mn3.y0)):
        cv.li_vline(x, 0, y + 0.2)
    for x, y in ((pu.cx[1], pu.y1), (mp3.cx[0], mp3.y1)):
        cv.li_vline(x, y - 0.2, cv.h)

    # OUTB: pair drain (li up past the A line), load drain, load gate, output gate (met1)
    x_outb_m1 = pu.cx[1] - 0.095
    cv.li_vline(pair.cx[0], pair.y1 - 0.2, M1_OUTB - 0.175)
    cv.li_hline(x_pad_outb, x_outb_m1, Y_PAD_LOW)
    cv.li_vline(pu.cx[2], pu.y0 + 0.2, M1_OUTB - 0.175)
    for x, y in ((pair.cx[0], M1_OUTB - 0.175), (pu.cx[2], M1_OUTB - 0.175),
                 (x_outb_m1, Y_PAD_LOW), (x_pad3, Y_PAD_LOW)):
        cv.mcon(x, y)
        cv.m1(x - h, y, x + h, M1_OUTB)
    cv.m1(pair.cx[0] - h, M1_OUTB - h, x_pad3 + h, M1_OUTB + h)

    # OUT: pair drain on met1 under the loads, up to a load drain, the other load's gate
    x_out_m1 = x_pad_out + 0.16
    cv.mcon(pair.cx[2], Y_OUT_M1)
    cv.m1(pair.cx[2], Y_OUT_M1 - hpy, pu.cx[0] + h, Y_OUT_M1 + hpy)
    cv.li_vline(pu.cx[0], pu.y0 + 0.2, M1_OUT)
    cv.mcon(pu.cx[0], M1_OUT)
    cv.m1(pu.cx[0] - h, Y_OUT_M1 - h, pu.cx[0] + h, M1_OUT)
    cv.li_hline(x_pad_out, x_out_m1, Y_PAD_LOW)
    cv.mcon(x_out_m1, Y_PAD_LOW, horizontal=True)
    cv.m1(pu.cx[0] - h, M1_OUT_LOW - h, x_out_m1 + h, M1_OUT_LOW + h)
    cv.m1(x_out_m1 - h, M1_OUT_LOW - h, x_out_m1 + h, Y_PAD_LOW)

    # body pins: the row's nwell and substrate, tied by the kit's taps
    cv.body_pins(cut_x1, cv.w)
    # internal nets keep their names in every netlist
    cv.label("li", "AN", mp0.cx[0], y_an)
    cv.label("li", "OUT", pair.cx[2], Y_OUT_M1)
    cv.label("li", "OUTB", pair.cx[0], M1_OUTB - 0.175)
