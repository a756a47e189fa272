"""isoclk_2: clock isolation, X = CLK & !SLEEP (SLEEP = 1 isolates, the clock held low),
VPWR domain, x2 output.

Usage rule: change SLEEP only while CLK is low. Then Y stays at VPWR and X at VGND across
the change, so entering and leaving isolation make no glitch and no shortened pulse. A
combinational cell can promise no more: SLEEP changing while CLK is high cuts or starts a
clock pulse at that moment.

Circuit (the hand-written CDL beside this file is the reference):
  MNS/MPS  SLEEP inverter into SB.
  MNC/MNB  NAND2 pull-down, in series Y -> MNC (CLK) -> MNB (SB) -> VGND; CLK's device
           sits at Y, so in operation node NB rests at VGND and CLK switches Y directly.
  MPC/MPB  NAND2 pull-ups, in parallel VPWR -> Y, gates CLK and SB.
  MNO1/MNO2, MPO1/MPO2  output inverter, X = !Y.
Why a floating CLK draws no crowbar current: CLK's nfet reaches VGND only through MNB,
which SB = 0 (SLEEP = 1) turns off, and CLK's pfet only joins VPWR to Y, which MPB already
holds at VPWR; so with CLK's driver off and CLK anywhere between the rails no VPWR-VGND
path runs through CLK's devices, and X is held at VGND at leakage current.

The CLK path (CLK -> Y -> X) is sized for equal rise and fall delay at tt and ss (0.04 ns
input slew, 8 fF) with CLK seeing only two small gates (1.06 um): X rising waits on the
series nfets pulling Y down, X falling on one pfet pulling Y up, so MPC is 1.5x the
series nfets and the output nfets are cut to 0.60 to match the pfets' pull.

Floorplan (7 sites; see ugdc.cellkit.iso.and_type): SLEEP inverter and NAND on one
diffusion each side, the two output nfets on their own diffusion, the pfets' VPWR region
before the output gates spanning that break; the output gates joined in the middle band.

W/L (um): MNS 0.42/0.15, MPS 0.64/0.15 (one diffusion height with the NAND); MNC, MNB
0.42/0.15; MPC, MPB 0.64/0.15; MNO1/MNO2 0.60/0.15, MPO1/MPO2 1.12/0.15.
"""
from ugdc.cellkit import iso

SITES = 7
PINS = {"CLK": "INPUT", "SLEEP": "INPUT", "X": "OUTPUT"}
KIND = "isolation"
ENABLE_PIN = "SLEEP"
CLAMP = 0
CLOCK_PINS = ("CLK",)
FUNCTION = {"X": "CLK&!SLEEP"}
DOMAIN = {"CLK": "VPWR", "SLEEP": "VPWR", "X": "VPWR"}

W = {"ns": 0.42, "ps": 0.64, "nn": 0.42, "pn": 0.64, "no": 0.60, "po": 1.12}


def draw(cv):
    iso.and_type(cv, "CLK", W, fingers=2)
