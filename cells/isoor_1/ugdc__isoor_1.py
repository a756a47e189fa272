"""isoor_1: isolation cell clamping to 1, X = A | SLEEP (SLEEP = 1 isolates), VPWR domain.

Circuit (the hand-written CDL beside this file is the reference): a NOR2 of A and SLEEP
into node Y, then the output inverter X = !Y.
  MPS/MPA  pfets in series VPWR -> MPS (SLEEP) -> MPA (A) -> Y.
  MNA/MNS  nfets in parallel Y -> VGND, gates A and SLEEP.
  MNO/MPO  output inverter.
Why a floating A draws no crowbar current: A's only path from VPWR runs through MPS, which
SLEEP = 1 turns off; its nfet MNA merely helps MNS hold Y at VGND. So with A's driver
powered off and A anywhere between the rails, no VPWR-VGND path goes through A's devices,
and the output inverter sees a full-rail Y (VGND), so X = 1 with leakage current only.
No glitch entering or leaving isolation: with A = 1 node Y stays low throughout; with A = 0
Y simply follows SLEEP.

Floorplan (5 sites; see ugdc.cellkit.iso.or_type), left to right: the NOR (A then SLEEP),
a long VGND/VPWR region, the output inverter. pfets Y|A|.|SLEEP|VPWR|Y*|X, nfets
VGND|A|Y|SLEEP|VGND|Y*|X (* the output gate). A's contact is in the middle band left of
its gate, SLEEP's under its short nfet, the output gate's in the band left of it; Y runs
in li from the nfet drain up over the series node to a link above the pfets, and across
the band to the output gate.

W/L (um): MNA, MNS 0.42/0.15 (Y only drives the inverter); MPA, MPS 0.64/0.15 (two in
series); MNO 0.74/0.15, MPO 1.12/0.15 (the kit's x1 output).
"""
from ugdc.cellkit import iso

SITES = 5
PINS = {"A": "INPUT", "SLEEP": "INPUT", "X": "OUTPUT"}
KIND = "isolation"
ENABLE_PIN = "SLEEP"
CLAMP = 1
FUNCTION = {"X": "A|SLEEP"}
DOMAIN = {"A": "VPWR", "SLEEP": "VPWR", "X": "VPWR"}

W = {"nn": 0.42, "pn": 0.64, "no": 0.74, "po": 1.12}


def draw(cv):
    iso.or_type(cv, W)
