"""fill_vddl: a one-site filler that keeps the row's rails, wells, implant bands and the
shared met2 VDDL strap continuous between domain-crossing cells (the kit's fill cells
carry no strap). No devices; VDDL is a pin on the strap so pdngen and the router see it."""
SITES = 1
PINS = {}
KIND = "fill"


def draw(cv):
    cv.vddl_strap()
    cv.body_pins()
