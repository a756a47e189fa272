# ugdc__ls_lh_en_2

low-to-high level shifter: X = A&!SLEEP. 17 sites, 8.16 x 3.33 um = 27.17 um^2.

![layout](ugdc__ls_lh_en_2.layout.png)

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

Stated VDDL range (input): 1.02 V to 1.8 V (ss: minimum VDDL measured below).

## tt: 25 C, VPWR 1.8 V, VDDL 1.2 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.096 | 0.126 | 0.421 |
| A -> X | cell_fall (ns) | 0.234 | 0.270 | 0.475 |
| A -> X | rise_transition (ns) | 0.022 | 0.054 | 0.495 |
| A -> X | fall_transition (ns) | 0.029 | 0.054 | 0.273 |
| A -> X | internal energy rise, VDDL (fJ) | -1.46 | -1.46 | -1.47 |
| A -> X | internal energy fall, VDDL (fJ) | 1.46 | 1.46 | 1.46 |
| A -> X | internal energy rise, VPWR (fJ) | 46.71 | 47.24 | 48.18 |
| A -> X | internal energy fall, VPWR (fJ) | 34.52 | 34.64 | 35.89 |
| SLEEP -> X | cell_rise (ns) | 0.190 | 0.221 | 0.515 |
| SLEEP -> X | cell_fall (ns) | 0.249 | 0.285 | 0.490 |
| SLEEP -> X | rise_transition (ns) | 0.024 | 0.055 | 0.494 |
| SLEEP -> X | fall_transition (ns) | 0.031 | 0.056 | 0.273 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.14 | 0.14 | 0.14 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.14 | -0.14 | -0.14 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 39.28 | 39.67 | 40.51 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 31.27 | 31.11 | 32.24 |

Input capacitance: A 12.66 fF, SLEEP 2.29 fF. Leakage (mean over input states): 0.783 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.168 | 0.214 | 0.687 |
| A -> X | cell_fall (ns) | 0.463 | 0.515 | 0.785 |
| A -> X | rise_transition (ns) | 0.033 | 0.081 | 0.753 |
| A -> X | fall_transition (ns) | 0.046 | 0.078 | 0.343 |
| A -> X | internal energy rise, VDDL (fJ) | -1.02 | -1.02 | -1.02 |
| A -> X | internal energy fall, VDDL (fJ) | 1.02 | 1.02 | 1.02 |
| A -> X | internal energy rise, VPWR (fJ) | 34.28 | 34.72 | 35.33 |
| A -> X | internal energy fall, VPWR (fJ) | 25.42 | 25.91 | 26.93 |
| SLEEP -> X | cell_rise (ns) | 0.366 | 0.413 | 0.886 |
| SLEEP -> X | cell_fall (ns) | 0.462 | 0.516 | 0.786 |
| SLEEP -> X | rise_transition (ns) | 0.035 | 0.082 | 0.753 |
| SLEEP -> X | fall_transition (ns) | 0.052 | 0.083 | 0.342 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.07 | 0.07 | 0.07 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.07 | -0.07 | -0.07 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 31.58 | 31.97 | 32.57 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 23.01 | 23.44 | 24.37 |

Input capacitance: A 11.93 fF, SLEEP 2.15 fF. Leakage (mean over input states): 0.0186 nW.

Minimum VDDL at ss, ideal-source input (outputs at their rails within 5 ns): 0.76 V; stated 1.02 V.

## Minimum VDDL at every corner, input driven by an hs inverter (reports/minvddl.md)

Driver hs inv_1; worst 1.02 V; stated VDDL_MIN 1.02 V.

| process | T (C) | VPWR 1.60 V | VPWR 1.95 V |
|---|---|---|---|
| tt | -40 | 0.92 | 0.92 |
| tt | 25 | 0.78 | 0.84 |
| tt | 125 | 0.76 | 0.84 |
| ss | -40 | 0.98 | 0.98 |
| ss | 25 | 0.84 | 0.86 |
| ss | 125 | 0.76 | 0.86 |
| ff | -40 | 0.86 | 0.88 |
| ff | 25 | 0.76 | 0.82 |
| ff | 125 | 0.74 | 0.82 |
| sf | -40 | 1.00 | **1.02** |
| sf | 25 | 0.86 | 0.88 |
| sf | 125 | 0.70 | 0.76 |
| fs | -40 | 0.84 | 0.92 |
| fs | 25 | 0.84 | 0.92 |
| fs | 125 | 0.84 | 0.92 |

![delay and energy vs VDDL](ugdc__ls_lh_en_2.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__ls_lh_en_2 | 27.17 | 12.66 (A) | 0.126 / 0.27 | 107.8 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 5.40 (A) | 0.193 / 0.395 | 132.9 | - |
| ss | ugdc__ls_lh_en_2 | 27.17 | 11.93 (A) | 0.214 / 0.515 | 81.11 | 0.76 |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 4.90 (A) | 0.316 / 4.44 | 265.5 | 1.08 |

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (issue 5; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| lowest VDDL that switches at every corner, driven input (V) | 1.02 | 0.8 | missed by 0.22 |
| leakage / hs buffer's (tt) buf_2 | 0.99 | 1 | met |

- min_vddl: driven by an hs inverter on VDDL, two corners stop the cell above 0.80 V. At sf and ss -40 C the driver itself is the limit: its pfet has only VDDL of gate drive, and it takes longer than the 5 ns criterion to lift A from half of VDDL to where an nfet_01v8 input turns on (studies/results/driverfloor.md), so no shifter with an nfet input meets 0.80 V there with that driver. At fs (nfet slow, pfet fast) the latch does not flip on A's fall: A is the source of MN2 and the VPWR pull-up wins. The schematic study (studies/) found a latch with long hvt series pull-ups that fixes fs but not the driver limit; the stated VDDL_MIN is the table's worst.

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMN1A | sky130_fd_pr__nfet_01v8 | OUTB A NS VNB | 1.00 | 0.15 |
| XMN1B | sky130_fd_pr__nfet_01v8 | OUTB A NS VNB | 1.00 | 0.15 |
| XMNSA | sky130_fd_pr__nfet_01v8 | NS SB VGND VNB | 1.00 | 0.15 |
| XMNSB | sky130_fd_pr__nfet_01v8 | NS SB VGND VNB | 1.00 | 0.15 |
| XMN2 | sky130_fd_pr__nfet_01v8 | OUT VDDL A VNB | 1.00 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8_hvt | P1 OUTB VPWR VPB | 0.42 | 0.15 |
| XMP1S | sky130_fd_pr__pfet_01v8 | OUT VDDL P1 VPB | 0.42 | 0.15 |
| XMP2A | sky130_fd_pr__pfet_01v8_hvt | P2A OUT VPWR VPB | 0.59 | 0.15 |
| XMP2SA | sky130_fd_pr__pfet_01v8 | OUTB A P2A VPB | 0.59 | 0.15 |
| XMP2B | sky130_fd_pr__pfet_01v8_hvt | P2B OUT VPWR VPB | 0.59 | 0.15 |
| XMP2SB | sky130_fd_pr__pfet_01v8 | OUTB A P2B VPB | 0.59 | 0.15 |
| XMPC | sky130_fd_pr__pfet_01v8_hvt | OUTB SB VPWR VPB | 0.64 | 0.15 |
| XMNI | sky130_fd_pr__nfet_01v8 | SB SLEEP VGND VNB | 0.64 | 0.15 |
| XMPI | sky130_fd_pr__pfet_01v8_hvt | SB SLEEP VPWR VPB | 0.64 | 0.15 |
| XMN3A | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.64 | 0.15 |
| XMN3B | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.64 | 0.15 |
| XMP3A | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 1.00 | 0.15 |
| XMP3B | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 1.00 | 0.15 |

