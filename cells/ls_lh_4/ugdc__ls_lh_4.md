# ugdc__ls_lh_4

low-to-high level shifter: X = A. 16 sites, 7.68 x 3.33 um = 25.57 um^2.

![layout](ugdc__ls_lh_4.layout.png)

| pin | direction | swings to / supply | layer |
|---|---|---|---|
| A | input | VDDL | li1 |
| X | output | VPWR | li1 |
| VDDL | supply | - | met2 strap, y = 1.665 um, full width |
| VGND | supply | - | met1 |
| VNB | supply | - | met1 |
| VPB | supply | - | met1 |
| VPWR | supply | - | met1 |

Stated VDDL range (input): 0.96 V to 1.8 V (ss: minimum VDDL measured below).

## tt: 25 C, VPWR 1.8 V, VDDL 1.2 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.077 | 0.093 | 0.253 |
| A -> X | cell_fall (ns) | 0.247 | 0.272 | 0.422 |
| A -> X | rise_transition (ns) | 0.018 | 0.035 | 0.273 |
| A -> X | fall_transition (ns) | 0.031 | 0.048 | 0.196 |
| A -> X | internal energy rise, VDDL (fJ) | -1.63 | -1.63 | -1.63 |
| A -> X | internal energy fall, VDDL (fJ) | 1.63 | 1.63 | 1.63 |
| A -> X | internal energy rise, VPWR (fJ) | 79.88 | 80.77 | 82.52 |
| A -> X | internal energy fall, VPWR (fJ) | 51.26 | 51.12 | 53.56 |

Input capacitance: A 16.79 fF. Leakage (mean over input states): 0.966 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.132 | 0.158 | 0.416 |
| A -> X | cell_fall (ns) | 0.493 | 0.529 | 0.733 |
| A -> X | rise_transition (ns) | 0.028 | 0.053 | 0.416 |
| A -> X | fall_transition (ns) | 0.049 | 0.071 | 0.257 |
| A -> X | internal energy rise, VDDL (fJ) | -1.16 | -1.16 | -1.16 |
| A -> X | internal energy fall, VDDL (fJ) | 1.15 | 1.15 | 1.15 |
| A -> X | internal energy rise, VPWR (fJ) | 57.81 | 58.49 | 59.58 |
| A -> X | internal energy fall, VPWR (fJ) | 37.67 | 38.25 | 40.29 |

Input capacitance: A 15.73 fF. Leakage (mean over input states): 0.023 nW.

Minimum VDDL at ss, ideal-source input (outputs at their rails within 5 ns): 0.76 V; stated 0.96 V.

## Minimum VDDL at every corner, input driven by an hs inverter (reports/minvddl.md)

Driver hs inv_4; worst 0.96 V; stated VDDL_MIN 0.96 V.

| process | T (C) | VPWR 1.60 V | VPWR 1.95 V |
|---|---|---|---|
| tt | -40 | 0.86 | 0.88 |
| tt | 25 | 0.74 | 0.82 |
| tt | 125 | 0.74 | 0.80 |
| ss | -40 | 0.92 | 0.92 |
| ss | 25 | 0.78 | 0.84 |
| ss | 125 | 0.74 | 0.82 |
| ff | -40 | 0.80 | 0.82 |
| ff | 25 | 0.74 | 0.78 |
| ff | 125 | 0.72 | 0.78 |
| sf | -40 | 0.94 | **0.96** |
| sf | 25 | 0.80 | 0.82 |
| sf | 125 | 0.66 | 0.72 |
| fs | -40 | 0.82 | 0.90 |
| fs | 25 | 0.80 | 0.88 |
| fs | 125 | 0.80 | 0.86 |

![delay and energy vs VDDL](ugdc__ls_lh_4.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__ls_lh_4 | 25.57 | 16.79 (A) | 0.0933 / 0.272 | 157.8 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 5.40 (A) | 0.193 / 0.395 | 132.9 | - |
| ss | ugdc__ls_lh_4 | 25.57 | 15.73 (A) | 0.158 / 0.529 | 117.2 | 0.76 |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 4.90 (A) | 0.316 / 4.44 | 265.5 | 1.08 |

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (issue 5; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| lowest VDDL that switches at every corner, driven input (V) | 0.96 | 0.8 | missed by 0.16 |
| worse-edge delay / kit cell's (tt) | 0.687 | 1 | met |
| energy per cycle / kit cell's (tt) | 1.19 | 1 | missed by 0.187 |
| leakage / hs buffer's (tt) buf_4 | 0.664 | 1 | met |

- min_vddl: driven by an hs inverter on VDDL, two corners stop the cell above 0.80 V. At sf and ss -40 C the driver itself is the limit: its pfet has only VDDL of gate drive, and it takes longer than the 5 ns criterion to lift A from half of VDDL to where an nfet_01v8 input turns on (studies/results/driverfloor.md), so no shifter with an nfet input meets 0.80 V there with that driver. At fs (nfet slow, pfet fast) the latch does not flip on A's fall: A is the source of MN2 and the VPWR pull-up wins. The schematic study (studies/) found a latch with long hvt series pull-ups that fixes fs but not the driver limit; the stated VDDL_MIN is the table's worst.
- energy_vs_kit: from a settled start an edge's energy runs until the cell is settled: after A rises OUT creeps on up to VPWR through MP1S (gate at VDDL, barely on) long after X has switched, and that charge, which the former fixed 10 ns window cut off, is now counted, as it is for the kit cell beside it. The larger output stage of this drive puts it just over the kit's figure; a latch without the slow node is the fix.

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMN1A | sky130_fd_pr__nfet_01v8 | OUTB A VGND VNB | 1.00 | 0.15 |
| XMN1B | sky130_fd_pr__nfet_01v8 | OUTB A VGND VNB | 1.00 | 0.15 |
| XMN1C | sky130_fd_pr__nfet_01v8 | OUTB A VGND VNB | 1.00 | 0.15 |
| XMN2 | sky130_fd_pr__nfet_01v8 | OUT VDDL A VNB | 1.00 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8_hvt | P1 OUTB VPWR VPB | 0.42 | 0.15 |
| XMP1S | sky130_fd_pr__pfet_01v8 | OUT VDDL P1 VPB | 0.42 | 0.15 |
| XMP2A | sky130_fd_pr__pfet_01v8_hvt | P2A OUT VPWR VPB | 0.59 | 0.15 |
| XMP2SA | sky130_fd_pr__pfet_01v8 | OUTB A P2A VPB | 0.59 | 0.15 |
| XMP2B | sky130_fd_pr__pfet_01v8_hvt | P2B OUT VPWR VPB | 0.59 | 0.15 |
| XMP2SB | sky130_fd_pr__pfet_01v8 | OUTB A P2B VPB | 0.59 | 0.15 |
| XMP2C | sky130_fd_pr__pfet_01v8_hvt | P2C OUT VPWR VPB | 0.59 | 0.15 |
| XMP2SC | sky130_fd_pr__pfet_01v8 | OUTB A P2C VPB | 0.59 | 0.15 |
| XMN3A | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.50 | 0.15 |
| XMN3B | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.50 | 0.15 |
| XMN3C | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.50 | 0.15 |
| XMN3D | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.50 | 0.15 |
| XMP3A | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 0.95 | 0.15 |
| XMP3B | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 0.95 | 0.15 |
| XMP3C | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 0.95 | 0.15 |
| XMP3D | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 0.95 | 0.15 |

