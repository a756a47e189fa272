"""isoand_2: isolation cell clamping to 0, X = A & SLEEP_B (SLEEP_B = 0 isolates), VPWR
domain, twice the output drive of isoand_1; the active-low enable of the kit's
lpflow_inputiso0n.

Enable naming (the library's convention): an isolation enable is named for its active
level, SLEEP (1 isolates) or SLEEP_B (0 isolates), and each cell takes the polarity that
needs no internal inverter. Clamping to 0 through a NAND2 wants the enable active low, so
this cell takes SLEEP_B (the isoor_* cells, clamping to 1 through a NOR2, take SLEEP).

Circuit (the hand-written CDL beside this file is the reference): as isoand_1, the output
inverter in two fingers.
  MNA/MNS  nfets in series Y -> MNA (A) -> MNS (SLEEP_B) -> VGND.
  MPA/MPS  pfets in parallel VPWR -> Y, gates A and SLEEP_B.
  MNO1/MNO2, MPO1/MPO2  output inverter, X = !Y.
Why a floating A draws no crowbar current: A's nfet reaches VGND only through MNS, which
SLEEP_B = 0 turns off, and A's pfet only joins VPWR to Y, which MPS already holds at VPWR.
So with A's driver powered off and A anywhere between the rails, no VPWR-VGND path runs
through A's devices, and the output inverter sees a full-rail Y: X = 0 at leakage current.
No glitch entering or leaving isolation: SLEEP_B acts on Y directly, so each is a single
transition of Y (with A = 0, Y stays at VPWR throughout).

Floorplan (6 sites; see ugdc.cellkit.iso.and_b_type): as isoand_1, the output gates
joined in the middle band, X between them. The NAND, the long VGND/VPWR region (0.465,
set by SLEEP_B's contact under its nfet against the output nfets' wider diffusion) and
two output fingers need 2.29 um with the diffusion 0.135 off each edge; 5 sites hold 2.265.

W/L (um): MNA, MNS 0.48/0.15 (two in series; the widest that keeps the gate contacts under
them); MPA, MPS 0.64/0.15 (Y drives twice isoand_1's inverter); MNO1/MNO2 0.74/0.15,
MPO1/MPO2 1.12/0.15 (twice the x1 output).
"""
from ugdc.cellkit import iso

SITES = 6
PINS = {"A": "INPUT", "SLEEP_B": "INPUT", "X": "OUTPUT"}
KIND = "isolation"
ENABLE_PIN = "SLEEP_B"
CLAMP = 0
FUNCTION = {"X": "A&SLEEP_B"}
DOMAIN = {"A": "VPWR", "SLEEP_B": "VPWR", "X": "VPWR"}

W = {"nn": 0.48, "pn": 0.64, "no": 0.74, "po": 1.12}


def draw(cv):
    iso.and_b_type(cv, W, fingers=2, x0=0.36)
