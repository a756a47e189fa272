# ugdc__ls_lh_en_4

low-to-high level shifter: X = A&!SLEEP. 22 sites, 10.56 x 3.33 um = 35.16 um^2.

![layout](ugdc__ls_lh_en_4.layout.png)

Isolated while SLEEP = 1: outputs held at 0.

| pin | direction | swings to / supply | layer |
|---|---|---|---|
| A | input | VDDL | li1 |
| SLEEP | input | VPWR | li1 |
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
| A -> X | cell_rise (ns) | 0.098 | 0.117 | 0.279 |
| A -> X | cell_fall (ns) | 0.258 | 0.284 | 0.437 |
| A -> X | rise_transition (ns) | 0.023 | 0.039 | 0.274 |
| A -> X | fall_transition (ns) | 0.032 | 0.050 | 0.198 |
| A -> X | internal energy rise, VDDL (fJ) | -1.49 | -1.49 | -1.50 |
| A -> X | internal energy fall, VDDL (fJ) | 1.49 | 1.49 | 1.49 |
| A -> X | internal energy rise, VPWR (fJ) | 83.76 | 84.30 | 86.14 |
| A -> X | internal energy fall, VPWR (fJ) | 53.04 | 52.77 | 55.16 |
| SLEEP -> X | cell_rise (ns) | 0.196 | 0.216 | 0.379 |
| SLEEP -> X | cell_fall (ns) | 0.264 | 0.289 | 0.439 |
| SLEEP -> X | rise_transition (ns) | 0.024 | 0.041 | 0.274 |
| SLEEP -> X | fall_transition (ns) | 0.033 | 0.050 | 0.195 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.19 | 0.19 | 0.19 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.19 | -0.19 | -0.19 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 59.65 | 59.99 | 61.59 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 50.09 | 49.61 | 51.56 |

Input capacitance: A 17.30 fF, SLEEP 2.52 fF. Leakage (mean over input states): 1.44 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.173 | 0.201 | 0.461 |
| A -> X | cell_fall (ns) | 0.516 | 0.554 | 0.764 |
| A -> X | rise_transition (ns) | 0.034 | 0.059 | 0.417 |
| A -> X | fall_transition (ns) | 0.052 | 0.074 | 0.261 |
| A -> X | internal energy rise, VDDL (fJ) | -1.04 | -1.04 | -1.04 |
| A -> X | internal energy fall, VDDL (fJ) | 1.04 | 1.04 | 1.04 |
| A -> X | internal energy rise, VPWR (fJ) | 60.77 | 61.31 | 62.52 |
| A -> X | internal energy fall, VPWR (fJ) | 38.82 | 39.38 | 41.41 |
| SLEEP -> X | cell_rise (ns) | 0.370 | 0.400 | 0.661 |
| SLEEP -> X | cell_fall (ns) | 0.461 | 0.498 | 0.697 |
| SLEEP -> X | rise_transition (ns) | 0.037 | 0.061 | 0.417 |
| SLEEP -> X | fall_transition (ns) | 0.052 | 0.073 | 0.251 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.11 | 0.11 | 0.11 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.11 | -0.11 | -0.11 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 48.60 | 49.06 | 50.18 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 36.66 | 37.20 | 38.95 |

Input capacitance: A 16.24 fF, SLEEP 2.36 fF. Leakage (mean over input states): 0.0276 nW.

Minimum VDDL at ss, ideal-source input (outputs at their rails within 5 ns): 0.76 V; stated 0.96 V.

## Minimum VDDL at every corner, input driven by an hs inverter (reports/minvddl.md)

Driver hs inv_4; worst 0.96 V; stated VDDL_MIN 0.96 V.

| process | T (C) | VPWR 1.60 V | VPWR 1.95 V |
|---|---|---|---|
| tt | -40 | 0.86 | 0.88 |
| tt | 25 | 0.76 | 0.82 |
| tt | 125 | 0.74 | 0.82 |
| ss | -40 | 0.92 | 0.94 |
| ss | 25 | 0.78 | 0.84 |
| ss | 125 | 0.76 | 0.82 |
| ff | -40 | 0.80 | 0.84 |
| ff | 25 | 0.74 | 0.80 |
| ff | 125 | 0.74 | 0.78 |
| sf | -40 | **0.96** | **0.96** |
| sf | 25 | 0.80 | 0.82 |
| sf | 125 | 0.68 | 0.74 |
| fs | -40 | 0.82 | 0.90 |
| fs | 25 | 0.82 | 0.88 |
| fs | 125 | 0.82 | 0.88 |

![delay and energy vs VDDL](ugdc__ls_lh_en_4.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__ls_lh_en_4 | 35.16 | 17.30 (A) | 0.117 / 0.284 | 163 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 5.40 (A) | 0.193 / 0.395 | 132.9 | - |
| ss | ugdc__ls_lh_en_4 | 35.16 | 16.24 (A) | 0.201 / 0.554 | 121.2 | 0.76 |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 4.90 (A) | 0.316 / 4.44 | 265.5 | 1.08 |

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (issue 5; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| lowest VDDL that switches at every corner, driven input (V) | 0.96 | 0.8 | missed by 0.16 |
| leakage / hs buffer's (tt) buf_4 | 0.99 | 1 | met |

- min_vddl: driven by an hs inverter on VDDL, two corners stop the cell above 0.80 V. At sf and ss -40 C the driver itself is the limit: its pfet has only VDDL of gate drive, and it takes longer than the 5 ns criterion to lift A from half of VDDL to where an nfet_01v8 input turns on (studies/results/driverfloor.md), so no shifter with an nfet input meets 0.80 V there with that driver. At fs (nfet slow, pfet fast) the latch does not flip on A's fall: A is the source of MN2 and the VPWR pull-up wins. The schematic study (studies/) found a latch with long hvt series pull-ups that fixes fs but not the driver limit; the stated VDDL_MIN is the table's worst.

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMN1A | sky130_fd_pr__nfet_01v8 | OUTB A NS VNB | 1.00 | 0.15 |
| XMN1B | sky130_fd_pr__nfet_01v8 | OUTB A NS VNB | 1.00 | 0.15 |
| XMN1C | sky130_fd_pr__nfet_01v8 | OUTB A NS VNB | 1.00 | 0.15 |
| XMNSA | sky130_fd_pr__nfet_01v8 | NS SB VGND VNB | 1.00 | 0.15 |
| XMNSB | sky130_fd_pr__nfet_01v8 | NS SB VGND VNB | 1.00 | 0.15 |
| XMNSC | sky130_fd_pr__nfet_01v8 | NS SB VGND VNB | 1.00 | 0.15 |
| XMN2 | sky130_fd_pr__nfet_01v8 | OUT VDDL A VNB | 1.00 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8_hvt | P1 OUTB VPWR VPB | 0.42 | 0.15 |
| XMP1S | sky130_fd_pr__pfet_01v8 | OUT VDDL P1 VPB | 0.42 | 0.15 |
| XMP2A | sky130_fd_pr__pfet_01v8_hvt | P2A OUT VPWR VPB | 0.59 | 0.15 |
| XMP2SA | sky130_fd_pr__pfet_01v8 | OUTB A P2A VPB | 0.59 | 0.15 |
| XMP2B | sky130_fd_pr__pfet_01v8_hvt | P2B OUT VPWR VPB | 0.59 | 0.15 |
| XMP2SB | sky130_fd_pr__pfet_01v8 | OUTB A P2B VPB | 0.59 | 0.15 |
| XMP2C | sky130_fd_pr__pfet_01v8_hvt | P2C OUT VPWR VPB | 0.59 | 0.15 |
| XMP2SC | sky130_fd_pr__pfet_01v8 | OUTB A P2C VPB | 0.59 | 0.15 |
| XMPC | sky130_fd_pr__pfet_01v8_hvt | OUTB SB VPWR VPB | 1.00 | 0.15 |
| XMNI | sky130_fd_pr__nfet_01v8 | SB SLEEP VGND VNB | 0.64 | 0.15 |
| XMPI | sky130_fd_pr__pfet_01v8_hvt | SB SLEEP VPWR VPB | 0.84 | 0.15 |
| XMN3A | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.50 | 0.15 |
| XMN3B | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.50 | 0.15 |
| XMN3C | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.50 | 0.15 |
| XMN3D | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.50 | 0.15 |
| XMP3A | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 0.95 | 0.15 |
| XMP3B | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 0.95 | 0.15 |
| XMP3C | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 0.95 | 0.15 |
| XMP3D | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 0.95 | 0.15 |

