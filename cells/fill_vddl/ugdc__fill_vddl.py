"""fill_vddl: a filler that keeps the row's rails, wells, implant bands and the shared
met2 VDDL strap continuous between domain-crossing cells, and decouples VDDL: an nfet
whose gate is VDDL and whose source, drain and body are VGND (a gate-oxide capacitor,
~5 fF; no DC path). The kit's fill cells carry neither strap nor VDDL capacitance (and a
filler with only rails would be the kit's fill cell, which the XOR check forbids)."""
SITES = 3
PINS = {}
KIND = "fill"

W, L = 1.00, 0.50        # the decap gate: W x L of oxide between VDDL and VGND
Y_N = 0.25
Y_MID = 1.535            # gate contact between the bands (as in the shifters)


def draw(cv):
    r = cv.r
    n = cv.strip("nfet_01v8", 0.20, Y_N, W, ["VGND", ("VDDL", L), "VGND"])
    for x in n.cx:
        cv.li_vline(x, 0, n.y0 + 0.2)
    g = n.gx[0]
    cv.poly_vline(g, n.y1, Y_MID)
    cv.polycon(g, Y_MID)
    cv.mcon(g, Y_MID)
    cv.via(g, cv.t.strap_center)
    cv.vddl_strap()
    cv.body_pins()
