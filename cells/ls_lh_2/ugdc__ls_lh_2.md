# ugdc__ls_lh_2

low-to-high level shifter: X = A. 12 sites, 5.76 x 3.33 um = 19.18 um^2.

![layout](ugdc__ls_lh_2.layout.png)

| pin | direction | swings to / supply | layer |
|---|---|---|---|
| A | input | VDDL | li1 |
| X | output | VPWR | li1 |
| VDDL | supply | - | met2 strap, y = 1.665 um, full width |
| VGND | supply | - | met1 |
| VNB | supply | - | met1 |
| VPB | supply | - | met1 |
| VPWR | supply | - | met1 |

Stated VDDL range (input): 1 V to 1.8 V (ss: minimum VDDL measured below).

## tt: 25 C, VPWR 1.8 V, VDDL 1.2 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.077 | 0.104 | 0.397 |
| A -> X | cell_fall (ns) | 0.220 | 0.255 | 0.455 |
| A -> X | rise_transition (ns) | 0.018 | 0.051 | 0.494 |
| A -> X | fall_transition (ns) | 0.027 | 0.052 | 0.271 |
| A -> X | internal energy rise, VDDL (fJ) | -1.60 | -1.60 | -1.60 |
| A -> X | internal energy fall, VDDL (fJ) | 1.60 | 1.60 | 1.60 |
| A -> X | internal energy rise, VPWR (fJ) | 43.89 | 44.67 | 45.48 |
| A -> X | internal energy fall, VPWR (fJ) | 32.94 | 33.17 | 34.41 |

Input capacitance: A 12.22 fF. Leakage (mean over input states): 0.524 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.130 | 0.173 | 0.646 |
| A -> X | cell_fall (ns) | 0.433 | 0.482 | 0.745 |
| A -> X | rise_transition (ns) | 0.028 | 0.078 | 0.752 |
| A -> X | fall_transition (ns) | 0.043 | 0.074 | 0.338 |
| A -> X | internal energy rise, VDDL (fJ) | -1.13 | -1.13 | -1.13 |
| A -> X | internal energy fall, VDDL (fJ) | 1.13 | 1.13 | 1.13 |
| A -> X | internal energy rise, VPWR (fJ) | 32.11 | 32.64 | 33.14 |
| A -> X | internal energy fall, VPWR (fJ) | 24.33 | 24.86 | 25.84 |

Input capacitance: A 11.49 fF. Leakage (mean over input states): 0.0145 nW.

Minimum VDDL at ss, ideal-source input (outputs at their rails within 5 ns): 0.74 V; stated 1.0 V.

## Minimum VDDL at every corner, input driven by an hs inverter (reports/minvddl.md)

Driver hs inv_1; worst 1.00 V; stated VDDL_MIN 1.00 V.

| process | T (C) | VPWR 1.60 V | VPWR 1.95 V |
|---|---|---|---|
| tt | -40 | 0.92 | 0.92 |
| tt | 25 | 0.78 | 0.84 |
| tt | 125 | 0.76 | 0.84 |
| ss | -40 | 0.96 | 0.98 |
| ss | 25 | 0.84 | 0.86 |
| ss | 125 | 0.78 | 0.86 |
| ff | -40 | 0.86 | 0.88 |
| ff | 25 | 0.74 | 0.82 |
| ff | 125 | 0.74 | 0.82 |
| sf | -40 | **1.00** | **1.00** |
| sf | 25 | 0.86 | 0.86 |
| sf | 125 | 0.68 | 0.76 |
| fs | -40 | 0.84 | 0.92 |
| fs | 25 | 0.84 | 0.92 |
| fs | 125 | 0.84 | 0.92 |

![delay and energy vs VDDL](ugdc__ls_lh_2.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__ls_lh_2 | 19.18 | 12.22 (A) | 0.104 / 0.255 | 103.8 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 5.40 (A) | 0.193 / 0.395 | 132.9 | - |
| ss | ugdc__ls_lh_2 | 19.18 | 11.49 (A) | 0.173 / 0.482 | 77.98 | 0.74 |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 4.90 (A) | 0.316 / 4.44 | 265.5 | 1.08 |

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (issue 5; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| lowest VDDL that switches at every corner, driven input (V) | 1 | 0.8 | missed by 0.2 |
| leakage / hs buffer's (tt) buf_2 | 0.663 | 1 | met |

- min_vddl: driven by an hs inverter on VDDL, two corners stop the cell above 0.80 V. At sf and ss -40 C the driver itself is the limit: its pfet has only VDDL of gate drive, and it takes longer than the 5 ns criterion to lift A from half of VDDL to where an nfet_01v8 input turns on (studies/results/driverfloor.md), so no shifter with an nfet input meets 0.80 V there with that driver. At fs (nfet slow, pfet fast) the latch does not flip on A's fall: A is the source of MN2 and the VPWR pull-up wins. The schematic study (studies/) found a latch with long hvt series pull-ups that fixes fs but not the driver limit; the stated VDDL_MIN is the table's worst.

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMN1A | sky130_fd_pr__nfet_01v8 | OUTB A VGND VNB | 1.00 | 0.15 |
| XMN1B | sky130_fd_pr__nfet_01v8 | OUTB A VGND VNB | 1.00 | 0.15 |
| XMN2 | sky130_fd_pr__nfet_01v8 | OUT VDDL A VNB | 1.00 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8_hvt | P1 OUTB VPWR VPB | 0.42 | 0.15 |
| XMP1S | sky130_fd_pr__pfet_01v8 | OUT VDDL P1 VPB | 0.42 | 0.15 |
| XMP2A | sky130_fd_pr__pfet_01v8_hvt | P2A OUT VPWR VPB | 0.59 | 0.15 |
| XMP2SA | sky130_fd_pr__pfet_01v8 | OUTB A P2A VPB | 0.59 | 0.15 |
| XMP2B | sky130_fd_pr__pfet_01v8_hvt | P2B OUT VPWR VPB | 0.59 | 0.15 |
| XMP2SB | sky130_fd_pr__pfet_01v8 | OUTB A P2B VPB | 0.59 | 0.15 |
| XMN3A | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.64 | 0.15 |
| XMN3B | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.64 | 0.15 |
| XMP3A | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 1.00 | 0.15 |
| XMP3B | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 1.00 | 0.15 |

