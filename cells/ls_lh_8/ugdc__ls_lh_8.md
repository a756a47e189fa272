# ugdc__ls_lh_8

low-to-high level shifter: X = A. 23 sites, 11.04 x 3.33 um = 36.76 um^2.

![layout](ugdc__ls_lh_8.layout.png)

| pin | direction | swings to / supply | layer |
|---|---|---|---|
| A | input | VDDL | li1 |
| X | output | VPWR | li1 |
| VDDL | supply | - | met2 strap, y = 1.665 um, full width |
| VGND | supply | - | met1 |
| VNB | supply | - | met1 |
| VPB | supply | - | met1 |
| VPWR | supply | - | met1 |

Stated VDDL range (input): 0.98 V to 1.8 V (ss: minimum VDDL measured below).

## tt: 25 C, VPWR 1.8 V, VDDL 1.2 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.085 | 0.094 | 0.165 |
| A -> X | cell_fall (ns) | 0.290 | 0.302 | 0.381 |
| A -> X | rise_transition (ns) | 0.020 | 0.027 | 0.126 |
| A -> X | fall_transition (ns) | 0.036 | 0.043 | 0.106 |
| A -> X | internal energy rise, VDDL (fJ) | -1.70 | -1.70 | -1.70 |
| A -> X | internal energy fall, VDDL (fJ) | 1.69 | 1.69 | 1.69 |
| A -> X | internal energy rise, VPWR (fJ) | 186.81 | 187.50 | 191.92 |
| A -> X | internal energy fall, VPWR (fJ) | 104.51 | 102.51 | 103.85 |

Input capacitance: A 25.43 fF. Leakage (mean over input states): 2.15 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.147 | 0.160 | 0.273 |
| A -> X | cell_fall (ns) | 0.585 | 0.603 | 0.710 |
| A -> X | rise_transition (ns) | 0.032 | 0.042 | 0.189 |
| A -> X | fall_transition (ns) | 0.062 | 0.070 | 0.144 |
| A -> X | internal energy rise, VDDL (fJ) | -1.21 | -1.20 | -1.21 |
| A -> X | internal energy fall, VDDL (fJ) | 1.21 | 1.20 | 1.20 |
| A -> X | internal energy rise, VPWR (fJ) | 133.10 | 133.87 | 137.09 |
| A -> X | internal energy fall, VPWR (fJ) | 73.16 | 73.75 | 77.34 |

Input capacitance: A 23.73 fF. Leakage (mean over input states): 0.04 nW.

Minimum VDDL at ss, ideal-source input (outputs at their rails within 5 ns): 0.76 V; stated 0.98 V.

## Minimum VDDL at every corner, input driven by an hs inverter (reports/minvddl.md)

Driver hs inv_4; worst 0.98 V; stated VDDL_MIN 0.98 V.

| process | T (C) | VPWR 1.60 V | VPWR 1.95 V |
|---|---|---|---|
| tt | -40 | 0.88 | 0.90 |
| tt | 25 | 0.76 | 0.82 |
| tt | 125 | 0.74 | 0.80 |
| ss | -40 | 0.94 | 0.94 |
| ss | 25 | 0.80 | 0.84 |
| ss | 125 | 0.74 | 0.82 |
| ff | -40 | 0.82 | 0.84 |
| ff | 25 | 0.74 | 0.80 |
| ff | 125 | 0.72 | 0.78 |
| sf | -40 | 0.96 | **0.98** |
| sf | 25 | 0.82 | 0.84 |
| sf | 125 | 0.68 | 0.74 |
| fs | -40 | 0.84 | 0.90 |
| fs | 25 | 0.82 | 0.88 |
| fs | 125 | 0.80 | 0.86 |

![delay and energy vs VDDL](ugdc__ls_lh_8.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__ls_lh_8 | 36.76 | 25.43 (A) | 0.0935 / 0.302 | 315.9 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 5.40 (A) | 0.193 / 0.395 | 132.9 | - |
| ss | ugdc__ls_lh_8 | 36.76 | 23.73 (A) | 0.16 / 0.603 | 228.1 | 0.76 |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 4.90 (A) | 0.316 / 4.44 | 265.5 | 1.08 |

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (issue 5; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| lowest VDDL that switches at every corner, driven input (V) | 0.98 | 0.8 | missed by 0.18 |
| leakage / hs buffer's (tt) buf_8 | 0.732 | 1 | met |

- min_vddl: driven by an hs inverter on VDDL, two corners stop the cell above 0.80 V. At sf and ss -40 C the driver itself is the limit: its pfet has only VDDL of gate drive, and it takes longer than the 5 ns criterion to lift A from half of VDDL to where an nfet_01v8 input turns on (studies/results/driverfloor.md), so no shifter with an nfet input meets 0.80 V there with that driver. At fs (nfet slow, pfet fast) the latch does not flip on A's fall: A is the source of MN2 and the VPWR pull-up wins. The schematic study (studies/) found a latch with long hvt series pull-ups that fixes fs but not the driver limit; the stated VDDL_MIN is the table's worst.

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMN1A | sky130_fd_pr__nfet_01v8 | OUTB A VGND VNB | 1.00 | 0.15 |
| XMN1B | sky130_fd_pr__nfet_01v8 | OUTB A VGND VNB | 1.00 | 0.15 |
| XMN1C | sky130_fd_pr__nfet_01v8 | OUTB A VGND VNB | 1.00 | 0.15 |
| XMN1D | sky130_fd_pr__nfet_01v8 | OUTB A VGND VNB | 1.00 | 0.15 |
| XMN1E | sky130_fd_pr__nfet_01v8 | OUTB A VGND VNB | 1.00 | 0.15 |
| XMN2 | sky130_fd_pr__nfet_01v8 | OUT VDDL A VNB | 1.00 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8_hvt | P1 OUTB VPWR VPB | 0.42 | 0.15 |
| XMP1S | sky130_fd_pr__pfet_01v8 | OUT VDDL P1 VPB | 0.42 | 0.15 |
| XMP2A | sky130_fd_pr__pfet_01v8_hvt | P2A OUT VPWR VPB | 0.59 | 0.15 |
| XMP2SA | sky130_fd_pr__pfet_01v8 | OUTB A P2A VPB | 0.59 | 0.15 |
| XMP2B | sky130_fd_pr__pfet_01v8_hvt | P2B OUT VPWR VPB | 0.59 | 0.15 |
| XMP2SB | sky130_fd_pr__pfet_01v8 | OUTB A P2B VPB | 0.59 | 0.15 |
| XMP2C | sky130_fd_pr__pfet_01v8_hvt | P2C OUT VPWR VPB | 0.59 | 0.15 |
| XMP2SC | sky130_fd_pr__pfet_01v8 | OUTB A P2C VPB | 0.59 | 0.15 |
| XMP2D | sky130_fd_pr__pfet_01v8_hvt | P2D OUT VPWR VPB | 0.59 | 0.15 |
| XMP2SD | sky130_fd_pr__pfet_01v8 | OUTB A P2D VPB | 0.59 | 0.15 |
| XMP2E | sky130_fd_pr__pfet_01v8_hvt | P2E OUT VPWR VPB | 0.59 | 0.15 |
| XMP2SE | sky130_fd_pr__pfet_01v8 | OUTB A P2E VPB | 0.59 | 0.15 |
| XMN3A | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.74 | 0.15 |
| XMN3B | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.74 | 0.15 |
| XMN3C | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.74 | 0.15 |
| XMN3D | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.74 | 0.15 |
| XMN3E | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.74 | 0.15 |
| XMN3F | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.74 | 0.15 |
| XMN3G | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.74 | 0.15 |
| XMN3H | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.74 | 0.15 |
| XMP3A | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 1.12 | 0.15 |
| XMP3B | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 1.12 | 0.15 |
| XMP3C | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 1.12 | 0.15 |
| XMP3D | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 1.12 | 0.15 |
| XMP3E | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 1.12 | 0.15 |
| XMP3F | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 1.12 | 0.15 |
| XMP3G | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 1.12 | 0.15 |
| XMP3H | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 1.12 | 0.15 |

