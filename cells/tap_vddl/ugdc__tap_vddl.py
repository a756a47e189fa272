"""tap_vddl: an hs-row well tap (ptap to VGND, ntap to VPWR) two sites wide that also
carries the shared met2 VDDL strap, so that pdngen can reach it and domain-crossing
cells pick VDDL up by abutment."""
SITES = 2
PINS = {}
KIND = "tap"
WELLTAP = True


def draw(cv):
    r = cv.r
    x0, x1 = 0.25, cv.w - 0.25
    # ptap in the nsdm band, its psdm patch full cell width so no nsdm sliver is left
    cv.tap("psdm", x0, 0.34, x1, 1.06)
    cv.patches["psdm"][-1] = (0, 0.215, cv.w, 1.185)
    xc = cv.w / 2
    cv.li_vline(xc, 0, 0.7)
    # ntap in the VPWR nwell, its nsdm patch likewise full width
    cv.tap("nsdm", x0, 2.24, x1, 2.96)
    cv.patches["nsdm"][-1] = (0, 2.115, cv.w, 3.085)
    cv.li_vline(xc, 2.6, cv.h)
    cv.vddl_strap()
