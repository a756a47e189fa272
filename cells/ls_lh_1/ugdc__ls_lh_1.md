# ugdc__ls_lh_1

low-to-high level shifter: X = A. 8 sites, 3.84 x 3.33 um = 12.79 um^2.

![layout](ugdc__ls_lh_1.layout.png)

| pin | direction | swings to / supply | layer |
|---|---|---|---|
| A | input | VDDL | li1 |
| X | output | VPWR | li1 |
| VDDL | supply | - | met2 strap, y = 1.665 um, full width |
| VGND | supply | - | met1 |
| VNB | supply | - | met1 |
| VPB | supply | - | met1 |
| VPWR | supply | - | met1 |

Stated VDDL range (input): 0.86 V to 1.8 V (ss: minimum VDDL measured below).

## tt: 25 C, VPWR 1.8 V, VDDL 1.2 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.088 | 0.139 | 0.716 |
| A -> X | cell_fall (ns) | 0.290 | 0.354 | 0.730 |
| A -> X | rise_transition (ns) | 0.025 | 0.092 | 0.960 |
| A -> X | fall_transition (ns) | 0.043 | 0.089 | 0.510 |
| A -> X | internal energy rise, VDDL (fJ) | -1.73 | -1.73 | -1.73 |
| A -> X | internal energy fall, VDDL (fJ) | 1.73 | 1.73 | 1.73 |
| A -> X | internal energy rise, VPWR (fJ) | 15.07 | 15.60 | 15.78 |
| A -> X | internal energy fall, VPWR (fJ) | 18.09 | 18.10 | 18.65 |

Input capacitance: A 7.32 fF. Leakage (mean over input states): 0.264 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.152 | 0.233 | 1.169 |
| A -> X | cell_fall (ns) | 0.547 | 0.634 | 1.117 |
| A -> X | rise_transition (ns) | 0.038 | 0.141 | 1.478 |
| A -> X | fall_transition (ns) | 0.066 | 0.121 | 0.634 |
| A -> X | internal energy rise, VDDL (fJ) | -1.23 | -1.23 | -1.23 |
| A -> X | internal energy fall, VDDL (fJ) | 1.23 | 1.23 | 1.23 |
| A -> X | internal energy rise, VPWR (fJ) | 11.06 | 11.41 | 11.53 |
| A -> X | internal energy fall, VPWR (fJ) | 13.38 | 13.70 | 14.13 |

Input capacitance: A 6.98 fF. Leakage (mean over input states): 0.00865 nW.

Minimum VDDL at ss, ideal-source input (outputs at their rails within 5 ns): 0.76 V; stated 1.02 V.

## Minimum VDDL at every condition beside the hs floor and the device bound, input driven by an hs inverter (reports/minvddl.md)

Driver hs inv_1; worst nominal 0.98 V at sf -40 C VPWR 1.60 V, sf -40 C VPWR 1.95 V; stated VDDL_MIN 1.02 V: the worst nominal minimum, raised in 0.02 V steps until all 200 mismatch samples pass at every condition whose nominal minimum lies within 0.06 V of the worst (kit `_mm` sections, seeds 11, 12, 13, 14, 50 a deck) and at or above its minimum at every PVT; worst gap to the larger of hs floor and device bound +0.34 V at ff 125 C VPWR 1.95 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.84 | 0.84 | 0.88 | +0.04 | +0.04 |
| tt | -40 | 1.95 | 0.84 | 0.84 | 0.90 | +0.06 | +0.06 |
| tt | 25 | 1.60 | 0.68 | 0.68 | 0.76 | +0.08 | +0.08 |
| tt | 25 | 1.95 | 0.68 | 0.70 | 0.84 | +0.16 | +0.14 |
| tt | 125 | 1.60 | 0.50 | 0.54 | 0.76 | +0.26 | +0.22 |
| tt | 125 | 1.95 | 0.50 | 0.56 | 0.84 | +0.34 | +0.28 |
| ss | -40 | 1.60 | 0.90 | 0.90 | 0.94 | +0.04 | +0.04 |
| ss | -40 | 1.95 | 0.90 | 0.90 | 0.96 | +0.06 | +0.06 |
| ss | 25 | 1.60 | 0.74 | 0.74 | 0.80 | +0.06 | +0.06 |
| ss | 25 | 1.95 | 0.74 | 0.74 | 0.86 | +0.12 | +0.12 |
| ss | 125 | 1.60 | 0.58 | 0.60 | 0.78 | +0.20 | +0.18 |
| ss | 125 | 1.95 | 0.58 | 0.62 | 0.86 | +0.28 | +0.24 |
| ff | -40 | 1.60 | 0.76 | 0.76 | 0.82 | +0.06 | +0.06 |
| ff | -40 | 1.95 | 0.76 | 0.76 | 0.84 | +0.08 | +0.08 |
| ff | 25 | 1.60 | 0.60 | 0.62 | 0.74 | +0.14 | +0.12 |
| ff | 25 | 1.95 | 0.60 | 0.64 | 0.82 | +0.22 | +0.18 |
| ff | 125 | 1.60 | 0.42 | 0.48 | 0.74 | +0.32 | +0.26 |
| ff | 125 | 1.95 | 0.42 | 0.48 | 0.82 | +0.40 | +0.34 |
| sf | -40 | 1.60 | 0.92 | 0.90 | **0.98** | +0.06 | +0.08 |
| sf | -40 | 1.95 | 0.92 | 0.90 | **0.98** | +0.06 | +0.08 |
| sf | 25 | 1.60 | 0.76 | 0.74 | 0.82 | +0.06 | +0.08 |
| sf | 25 | 1.95 | 0.76 | 0.74 | 0.84 | +0.08 | +0.10 |
| sf | 125 | 1.60 | 0.50 | 0.52 | 0.68 | +0.18 | +0.16 |
| sf | 125 | 1.95 | 0.50 | 0.52 | 0.76 | +0.26 | +0.24 |
| fs | -40 | 1.60 | 0.76 | 0.76 | 0.82 | +0.06 | +0.06 |
| fs | -40 | 1.95 | 0.76 | 0.78 | 0.92 | +0.16 | +0.14 |
| fs | 25 | 1.60 | 0.68 | 0.70 | 0.84 | +0.16 | +0.14 |
| fs | 25 | 1.95 | 0.68 | 0.70 | 0.92 | +0.24 | +0.22 |
| fs | 125 | 1.60 | 0.56 | 0.60 | 0.84 | +0.28 | +0.24 |
| fs | 125 | 1.95 | 0.56 | 0.60 | 0.92 | +0.36 | +0.32 |

Mismatch trials (200 samples each; search VDDL_MIN: the stated minimum, a PVT: the cell's minimum there):

| search | VDDL (V) | condition | failing samples |
|---|---|---|---|
| VDDL_MIN | 0.98 | fs -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | fs 125 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | fs 25 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.60 V | 23/200 |
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.95 V | 49/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | fs -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | fs 125 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | fs 25 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | sf -40 C VPWR 1.60 V | 2/200 |
| VDDL_MIN | 1.00 | sf -40 C VPWR 1.95 V | 4/200 |
| VDDL_MIN | 1.00 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.00 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.02 | fs -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.02 | fs 125 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.02 | fs 25 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.02 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.02 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.02 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.02 | ss -40 C VPWR 1.95 V | 0/200 |
| tt_025C_1v80 | 0.84 | tt 25 C VPWR 1.95 V | 25/200 |
| tt_025C_1v80 | 0.86 | tt 25 C VPWR 1.95 V | 0/200 |
| ss_n40C_1v60 | 0.94 | ss -40 C VPWR 1.60 V | 85/200 |
| ss_n40C_1v60 | 0.96 | ss -40 C VPWR 1.60 V | 9/200 |
| ss_n40C_1v60 | 0.98 | ss -40 C VPWR 1.60 V | 0/200 |
| ff_n40C_1v95 | 0.84 | ff -40 C VPWR 1.95 V | 58/200 |
| ff_n40C_1v95 | 0.86 | ff -40 C VPWR 1.95 V | 3/200 |
| ff_n40C_1v95 | 0.88 | ff -40 C VPWR 1.95 V | 0/200 |
| ss_100C_1v60 | 0.80 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.80 | ss 25 C VPWR 1.60 V | 86/200 |
| ss_100C_1v60 | 0.82 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.82 | ss 25 C VPWR 1.60 V | 9/200 |
| ss_100C_1v60 | 0.84 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.84 | ss 25 C VPWR 1.60 V | 0/200 |

Minimum per Liberty PVT (the table's conditions it covers; raised where mismatch samples fail):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.86 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 0.98 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.88 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.84 |

## Power-up, VDDL ramped from 0 (reports/powerup.md)

Driver hs inv_1; stated VDDL_MIN 1.02 V; 30 of 30 conditions pass; settled by 100000 ns after the last edge everywhere it settled; highest settled current against leakage: 7.357e-12 A vs 7.356e-12 A (x1.0002) at sf -40 C VPWR 1.95 V.

| process | T (C) | VPWR 1.60 V | VPWR 1.95 V |
|---|---|---|---|
| tt | -40 | pass (10000 ns) | pass (10000 ns) |
| tt | 25 | pass (10000 ns) | pass (10000 ns) |
| tt | 125 | pass (10000 ns) | pass (10000 ns) |
| ss | -40 | pass (100000 ns) | pass (10000 ns) |
| ss | 25 | pass (10000 ns) | pass (10000 ns) |
| ss | 125 | pass (10000 ns) | pass (10000 ns) |
| ff | -40 | pass (10000 ns) | pass (10000 ns) |
| ff | 25 | pass (10000 ns) | pass (10000 ns) |
| ff | 125 | pass (1000 ns) | pass (1000 ns) |
| sf | -40 | pass (100000 ns) | pass (10000 ns) |
| sf | 25 | pass (10000 ns) | pass (10000 ns) |
| sf | 125 | pass (10000 ns) | pass (10000 ns) |
| fs | -40 | pass (10000 ns) | pass (10000 ns) |
| fs | 25 | pass (10000 ns) | pass (10000 ns) |
| fs | 125 | pass (1000 ns) | pass (1000 ns) |

![delay and energy vs VDDL](ugdc__ls_lh_1.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__ls_lh_1 | 12.79 | 7.32 (A) | 0.139 / 0.354 | 59.62 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 5.40 (A) | 0.193 / 0.395 | 132.9 | - |
| ss | ugdc__ls_lh_1 | 12.79 | 6.98 (A) | 0.233 / 0.634 | 45.58 | 0.76 |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 4.90 (A) | 0.316 / 4.44 | 265.5 | 1.08 |

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (the library's; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| minimum VDDL above the larger of hs floor and device bound, worst condition, driven input (V) | 0.34 | 0.02 | missed by 0.32 |
| area / kit cell's | 0.319 | 0.5 | met |
| leakage / hs buffer's (tt) buf_1 | 0.573 | 1 | met |

- min_vddl_gap: cold, the cell stops within a step or two of the kit's own VDDL logic (the hs floor) and of the device bound; warm and at the higher VPWR (ff and fs, 125 C, 1.95 V: the table) it stops far above both. The difference is contention: the latch's input nfet, with only VDDL of gate drive, must pull its node down against the cross-coupled hvt pull-up that holds it, while the floor's and the bound's stages have nothing fighting them. Warm and at high VPWR that pull-up is at its strongest against the nfet (a fast pfet at fs, the whole VPWR of gate drive), and the VDDL the nfet needs to win falls far less with the threshold than a contention-free stage's does. The series pfet on each side (gate on that side's input) weakens the pull-up only by VDDL's gate drive; closing the gap needs a latch whose pull-up gives way while the input switches (a load cut off by the input's edge, or a current-limited one). The schematic study's long hvt series pull-ups (studies/) fix fs cold, not the warm corners.

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMN1 | sky130_fd_pr__nfet_01v8 | OUTB A VGND VNB | 1.00 | 0.15 |
| XMN2 | sky130_fd_pr__nfet_01v8 | OUT VDDL A VNB | 1.00 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8_hvt | P1 OUTB VPWR VPB | 0.42 | 0.15 |
| XMP1S | sky130_fd_pr__pfet_01v8 | OUT VDDL P1 VPB | 0.42 | 0.15 |
| XMP2 | sky130_fd_pr__pfet_01v8_hvt | P2 OUT VPWR VPB | 0.42 | 0.15 |
| XMP2S | sky130_fd_pr__pfet_01v8 | OUTB A P2 VPB | 0.42 | 0.15 |
| XMN3 | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.64 | 0.15 |
| XMP3 | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 1.00 | 0.15 |

