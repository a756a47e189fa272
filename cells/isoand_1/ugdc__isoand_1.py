"""isoand_1: isolation cell clamping to 0, X = A & SLEEP_B (SLEEP_B = 0 isolates), VPWR
domain; the active-low enable of the kit's lpflow_inputiso0n.

Enable naming (the library's convention): an isolation enable is named for its active
level, SLEEP (1 isolates) or SLEEP_B (0 isolates), and each cell takes the polarity that
needs no internal inverter. Clamping to 0 through a NAND2 wants the enable active low, so
this cell takes SLEEP_B (the isoor_* cells, clamping to 1 through a NOR2, take SLEEP).

Circuit (the hand-written CDL beside this file is the reference): a NAND2 of A and SLEEP_B
into node Y, then the output inverter X = !Y.
  MNA/MNS  nfets in series Y -> MNA (A) -> MNS (SLEEP_B) -> VGND.
  MPA/MPS  pfets in parallel VPWR -> Y, gates A and SLEEP_B.
  MNO/MPO  output inverter.
Why a floating A draws no crowbar current: A's nfet reaches VGND only through MNS, which
SLEEP_B = 0 turns off, and A's pfet only joins VPWR to Y, which MPS already holds at VPWR.
So with A's driver powered off and A anywhere between the rails, no VPWR-VGND path runs
through A's devices, and the output inverter sees a full-rail Y: X = 0 at leakage current.
No glitch entering or leaving isolation: SLEEP_B acts on Y directly, so each is a single
transition of Y (with A = 0, Y stays at VPWR throughout).

Floorplan (5 sites; see ugdc.cellkit.iso.and_b_type), left to right: the NAND (A then
SLEEP_B), a long VGND/VPWR region, the output inverter. pfets VPWR|A|Y|SLEEP_B|VPWR|Y*|X,
nfets Y|A|.|SLEEP_B|VGND|Y*|X (* the output gate). A and SLEEP_B contact under their short
nfets, the output gate in the band left of it; Y runs in li from the nfet drain at the
left end up into the band, past the pfet drain column, to the output gate.

W/L (um): MNA, MNS 0.48/0.15 (two in series; the widest that keeps the gate contacts under
them); MPA, MPS 0.42/0.15 (Y only drives the inverter); MNO 0.74/0.15, MPO 1.12/0.15 (the
kit's x1 output).
"""
from ugdc.cellkit import iso

SITES = 5
PINS = {"A": "INPUT", "SLEEP_B": "INPUT", "X": "OUTPUT"}
KIND = "isolation"
ENABLE_PIN = "SLEEP_B"
CLAMP = 0
FUNCTION = {"X": "A&SLEEP_B"}
DOMAIN = {"A": "VPWR", "SLEEP_B": "VPWR", "X": "VPWR"}

W = {"nn": 0.48, "pn": 0.42, "no": 0.74, "po": 1.12}


def draw(cv):
    iso.and_b_type(cv, W, x0=0.33)
