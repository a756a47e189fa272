"""isoor_2: isolation cell clamping to 1, X = A | SLEEP (SLEEP = 1 isolates), VPWR domain,
twice the output drive of isoor_1.

Circuit (the hand-written CDL beside this file is the reference): a NOR2 of A and SLEEP
into node Y, then the output inverter X = !Y.
  MPS/MPA  pfets in series VPWR -> MPS (SLEEP) -> MPA (A) -> Y.
  MNA/MNS  nfets in parallel Y -> VGND, gates A and SLEEP.
  MNO1/MNO2, MPO1/MPO2  output inverter, two fingers.
Why a floating A draws no crowbar current: A's only path from VPWR runs through MPS, which
SLEEP = 1 turns off; its nfet MNA merely helps MNS hold Y at VGND. So with A's driver
powered off and A anywhere between the rails, no VPWR-VGND path goes through A's devices,
and the output inverter sees a full-rail Y (VGND), so X = 1 with leakage current only.
No glitch entering or leaving isolation: with A = 1 node Y stays low throughout; with A = 0
Y simply follows SLEEP.

Floorplan (6 sites; see ugdc.cellkit.iso.or_type), left to right: the NOR (A then SLEEP),
a long VGND/VPWR region, the output inverter in two fingers. pfets
Y|A|.|SLEEP|VPWR|Y*|X|Y*|VPWR, nfets VGND|A|Y|SLEEP|VGND|Y*|X|Y*|VGND (* the output gates,
joined by poly in the band). A's contact is in the middle band left of its gate, SLEEP's
under its short nfet, the output gate's in the band left of it; Y runs in li from the nfet
drain up over the series node to a link above the pfets, and across the band to the output
gate.

W/L (um): MNA, MNS 0.48/0.15 (the widest that keeps SLEEP's contact under them); MPA,
MPS 0.84/0.15 (two in series, driving twice the inverter of isoor_1); output MNO1/MNO2
0.74/0.15 and MPO1/MPO2 1.12/0.15, twice the x1 output.
"""
from ugdc.cellkit import iso

SITES = 6
PINS = {"A": "INPUT", "SLEEP": "INPUT", "X": "OUTPUT"}
KIND = "isolation"
ENABLE_PIN = "SLEEP"
CLAMP = 1
FUNCTION = {"X": "A|SLEEP"}
DOMAIN = {"A": "VPWR", "SLEEP": "VPWR", "X": "VPWR"}

W = {"nn": 0.48, "pn": 0.84, "no": 0.74, "po": 1.12}


def draw(cv):
    iso.or_type(cv, W, fingers=2)
