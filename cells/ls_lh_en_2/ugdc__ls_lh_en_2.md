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

Stated VDDL range (input): 0.86 V to 1.8 V (ss: minimum VDDL measured below).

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

Minimum VDDL at ss, ideal-source input (outputs at their rails within 5 ns): 0.76 V; stated 1.04 V.

## Minimum VDDL at every condition beside the hs floor and the device bound, input driven by an hs inverter (reports/minvddl.md)

Driver hs inv_1; worst nominal 1.02 V at sf -40 C VPWR 1.95 V; stated VDDL_MIN 1.04 V: the worst nominal minimum, raised in 0.02 V steps until all 200 mismatch samples pass at every condition whose nominal minimum lies within 0.06 V of the worst (kit `_mm` sections, seeds 11, 12, 13, 14, 50 a deck) and at or above its minimum at every PVT; worst gap to the larger of hs floor and device bound +0.34 V at ff 125 C VPWR 1.95 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.84 | 0.84 | 0.92 | +0.08 | +0.08 |
| tt | -40 | 1.95 | 0.84 | 0.84 | 0.92 | +0.08 | +0.08 |
| tt | 25 | 1.60 | 0.68 | 0.68 | 0.78 | +0.10 | +0.10 |
| tt | 25 | 1.95 | 0.68 | 0.70 | 0.84 | +0.16 | +0.14 |
| tt | 125 | 1.60 | 0.50 | 0.54 | 0.76 | +0.26 | +0.22 |
| tt | 125 | 1.95 | 0.50 | 0.56 | 0.84 | +0.34 | +0.28 |
| ss | -40 | 1.60 | 0.90 | 0.90 | 0.98 | +0.08 | +0.08 |
| ss | -40 | 1.95 | 0.90 | 0.90 | 0.98 | +0.08 | +0.08 |
| ss | 25 | 1.60 | 0.74 | 0.74 | 0.84 | +0.10 | +0.10 |
| ss | 25 | 1.95 | 0.74 | 0.74 | 0.86 | +0.12 | +0.12 |
| ss | 125 | 1.60 | 0.58 | 0.60 | 0.76 | +0.18 | +0.16 |
| ss | 125 | 1.95 | 0.58 | 0.62 | 0.86 | +0.28 | +0.24 |
| ff | -40 | 1.60 | 0.76 | 0.76 | 0.86 | +0.10 | +0.10 |
| ff | -40 | 1.95 | 0.76 | 0.76 | 0.88 | +0.12 | +0.12 |
| ff | 25 | 1.60 | 0.60 | 0.62 | 0.76 | +0.16 | +0.14 |
| ff | 25 | 1.95 | 0.60 | 0.64 | 0.82 | +0.22 | +0.18 |
| ff | 125 | 1.60 | 0.42 | 0.48 | 0.74 | +0.32 | +0.26 |
| ff | 125 | 1.95 | 0.42 | 0.48 | 0.82 | +0.40 | +0.34 |
| sf | -40 | 1.60 | 0.92 | 0.90 | 1.00 | +0.08 | +0.10 |
| sf | -40 | 1.95 | 0.92 | 0.90 | **1.02** | +0.10 | +0.12 |
| sf | 25 | 1.60 | 0.76 | 0.74 | 0.86 | +0.10 | +0.12 |
| sf | 25 | 1.95 | 0.76 | 0.74 | 0.88 | +0.12 | +0.14 |
| sf | 125 | 1.60 | 0.50 | 0.52 | 0.70 | +0.20 | +0.18 |
| sf | 125 | 1.95 | 0.50 | 0.52 | 0.76 | +0.26 | +0.24 |
| fs | -40 | 1.60 | 0.76 | 0.76 | 0.84 | +0.08 | +0.08 |
| fs | -40 | 1.95 | 0.76 | 0.78 | 0.92 | +0.16 | +0.14 |
| fs | 25 | 1.60 | 0.68 | 0.70 | 0.84 | +0.16 | +0.14 |
| fs | 25 | 1.95 | 0.68 | 0.70 | 0.92 | +0.24 | +0.22 |
| fs | 125 | 1.60 | 0.56 | 0.60 | 0.84 | +0.28 | +0.24 |
| fs | 125 | 1.95 | 0.56 | 0.60 | 0.92 | +0.36 | +0.32 |

Mismatch trials (200 samples each; search VDDL_MIN: the stated minimum, a PVT: the cell's minimum there):

| search | VDDL (V) | condition | failing samples |
|---|---|---|---|
| VDDL_MIN | 1.02 | sf -40 C VPWR 1.60 V | 2/200 |
| VDDL_MIN | 1.02 | sf -40 C VPWR 1.95 V | 13/200 |
| VDDL_MIN | 1.02 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.02 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.04 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.04 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.04 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.04 | ss -40 C VPWR 1.95 V | 0/200 |
| tt_025C_1v80 | 0.84 | tt 25 C VPWR 1.60 V | 0/200 |
| tt_025C_1v80 | 0.84 | tt 25 C VPWR 1.95 V | 33/200 |
| tt_025C_1v80 | 0.86 | tt 25 C VPWR 1.60 V | 0/200 |
| tt_025C_1v80 | 0.86 | tt 25 C VPWR 1.95 V | 0/200 |
| ss_n40C_1v60 | 0.98 | ss -40 C VPWR 1.60 V | 21/200 |
| ss_n40C_1v60 | 1.00 | ss -40 C VPWR 1.60 V | 1/200 |
| ss_n40C_1v60 | 1.02 | ss -40 C VPWR 1.60 V | 0/200 |
| ff_n40C_1v95 | 0.88 | ff -40 C VPWR 1.95 V | 18/200 |
| ff_n40C_1v95 | 0.90 | ff -40 C VPWR 1.95 V | 0/200 |
| ss_100C_1v60 | 0.84 | ss 25 C VPWR 1.60 V | 25/200 |
| ss_100C_1v60 | 0.86 | ss 25 C VPWR 1.60 V | 1/200 |
| ss_100C_1v60 | 0.88 | ss 25 C VPWR 1.60 V | 0/200 |

Minimum per Liberty PVT (the table's conditions it covers; raised where mismatch samples fail):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.86 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 1.02 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.90 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.88 |

## Power-up, VDDL ramped from 0 (reports/powerup.md)

Driver hs inv_1; stated VDDL_MIN 1.04 V; 30 of 30 conditions pass; settled by 100000 ns after the last edge everywhere it settled; highest settled current against leakage: 9.569e-12 A vs 9.543e-12 A (x1.0028) at tt -40 C VPWR 1.60 V.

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

![delay and energy vs VDDL](ugdc__ls_lh_en_2.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__ls_lh_en_2 | 27.17 | 12.66 (A) | 0.126 / 0.27 | 107.8 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 5.40 (A) | 0.193 / 0.395 | 132.9 | - |
| ss | ugdc__ls_lh_en_2 | 27.17 | 11.93 (A) | 0.214 / 0.515 | 81.11 | 0.76 |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 4.90 (A) | 0.316 / 4.44 | 265.5 | 1.08 |

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (the library's; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| minimum VDDL above the larger of hs floor and device bound, worst condition, driven input (V) | 0.34 | 0.02 | missed by 0.32 |
| leakage / hs buffer's (tt) buf_2 | 0.99 | 1 | met |

- min_vddl_gap: cold, the cell stops within a step or two of the kit's own VDDL logic (the hs floor) and of the device bound; warm and at the higher VPWR (ff and fs, 125 C, 1.95 V: the table) it stops far above both. The difference is contention: the latch's input nfet, with only VDDL of gate drive, must pull its node down against the cross-coupled hvt pull-up that holds it, while the floor's and the bound's stages have nothing fighting them. Warm and at high VPWR that pull-up is at its strongest against the nfet (a fast pfet at fs, the whole VPWR of gate drive), and the VDDL the nfet needs to win falls far less with the threshold than a contention-free stage's does. The series pfet on each side (gate on that side's input) weakens the pull-up only by VDDL's gate drive; closing the gap needs a latch whose pull-up gives way while the input switches (a load cut off by the input's edge, or a current-limited one). The schematic study's long hvt series pull-ups (studies/) fix fs cold, not the warm corners.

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

