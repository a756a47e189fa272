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

Stated VDDL range (input): 0.84 V to 1.8 V (ss: minimum VDDL measured below).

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

Minimum VDDL at ss, ideal-source input (outputs at their rails within 5 ns): 0.76 V; stated 0.98 V.

## Minimum VDDL at every condition beside the hs floor and the device bound, input driven by an hs inverter (reports/minvddl.md)

Driver hs inv_4; worst nominal 0.96 V at sf -40 C VPWR 1.95 V; stated VDDL_MIN 0.98 V: the worst nominal minimum, raised in 0.02 V steps until all 200 mismatch samples pass at every condition whose nominal minimum lies within 0.06 V of the worst (kit `_mm` sections, seeds 11, 12, 13, 14, 50 a deck) and at or above its minimum at every PVT; worst gap to the larger of hs floor and device bound +0.30 V at ff 125 C VPWR 1.95 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.82 | 0.80 | 0.86 | +0.04 | +0.06 |
| tt | -40 | 1.95 | 0.82 | 0.80 | 0.88 | +0.06 | +0.08 |
| tt | 25 | 1.60 | 0.64 | 0.66 | 0.74 | +0.10 | +0.08 |
| tt | 25 | 1.95 | 0.64 | 0.66 | 0.82 | +0.18 | +0.16 |
| tt | 125 | 1.60 | 0.48 | 0.52 | 0.74 | +0.26 | +0.22 |
| tt | 125 | 1.95 | 0.48 | 0.54 | 0.80 | +0.32 | +0.26 |
| ss | -40 | 1.60 | 0.88 | 0.86 | 0.92 | +0.04 | +0.06 |
| ss | -40 | 1.95 | 0.88 | 0.86 | 0.92 | +0.04 | +0.06 |
| ss | 25 | 1.60 | 0.72 | 0.72 | 0.78 | +0.06 | +0.06 |
| ss | 25 | 1.95 | 0.72 | 0.72 | 0.84 | +0.12 | +0.12 |
| ss | 125 | 1.60 | 0.56 | 0.58 | 0.74 | +0.18 | +0.16 |
| ss | 125 | 1.95 | 0.56 | 0.58 | 0.82 | +0.26 | +0.24 |
| ff | -40 | 1.60 | 0.74 | 0.74 | 0.80 | +0.06 | +0.06 |
| ff | -40 | 1.95 | 0.74 | 0.74 | 0.82 | +0.08 | +0.08 |
| ff | 25 | 1.60 | 0.56 | 0.60 | 0.74 | +0.18 | +0.14 |
| ff | 25 | 1.95 | 0.56 | 0.60 | 0.78 | +0.22 | +0.18 |
| ff | 125 | 1.60 | 0.40 | 0.46 | 0.72 | +0.32 | +0.26 |
| ff | 125 | 1.95 | 0.40 | 0.48 | 0.78 | +0.38 | +0.30 |
| sf | -40 | 1.60 | 0.92 | 0.88 | 0.94 | +0.02 | +0.06 |
| sf | -40 | 1.95 | 0.92 | 0.88 | **0.96** | +0.04 | +0.08 |
| sf | 25 | 1.60 | 0.74 | 0.72 | 0.80 | +0.06 | +0.08 |
| sf | 25 | 1.95 | 0.74 | 0.72 | 0.82 | +0.08 | +0.10 |
| sf | 125 | 1.60 | 0.46 | 0.50 | 0.66 | +0.20 | +0.16 |
| sf | 125 | 1.95 | 0.46 | 0.50 | 0.72 | +0.26 | +0.22 |
| fs | -40 | 1.60 | 0.74 | 0.74 | 0.82 | +0.08 | +0.08 |
| fs | -40 | 1.95 | 0.74 | 0.74 | 0.90 | +0.16 | +0.16 |
| fs | 25 | 1.60 | 0.66 | 0.68 | 0.80 | +0.14 | +0.12 |
| fs | 25 | 1.95 | 0.66 | 0.68 | 0.88 | +0.22 | +0.20 |
| fs | 125 | 1.60 | 0.56 | 0.58 | 0.80 | +0.24 | +0.22 |
| fs | 125 | 1.95 | 0.56 | 0.58 | 0.86 | +0.30 | +0.28 |

Mismatch trials (200 samples each; search VDDL_MIN: the stated minimum, a PVT: the cell's minimum there):

| search | VDDL (V) | condition | failing samples |
|---|---|---|---|
| VDDL_MIN | 0.96 | fs -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.96 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.96 | sf -40 C VPWR 1.95 V | 10/200 |
| VDDL_MIN | 0.96 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.96 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | fs -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.95 V | 0/200 |
| tt_025C_1v80 | 0.82 | tt 25 C VPWR 1.95 V | 8/200 |
| tt_025C_1v80 | 0.84 | tt 25 C VPWR 1.95 V | 0/200 |
| ss_n40C_1v60 | 0.92 | ss -40 C VPWR 1.60 V | 12/200 |
| ss_n40C_1v60 | 0.94 | ss -40 C VPWR 1.60 V | 0/200 |
| ff_n40C_1v95 | 0.82 | ff -40 C VPWR 1.95 V | 90/200 |
| ff_n40C_1v95 | 0.84 | ff -40 C VPWR 1.95 V | 0/200 |
| ss_100C_1v60 | 0.78 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.78 | ss 25 C VPWR 1.60 V | 21/200 |
| ss_100C_1v60 | 0.80 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.80 | ss 25 C VPWR 1.60 V | 0/200 |

Minimum per Liberty PVT (the table's conditions it covers; raised where mismatch samples fail):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.84 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 0.94 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.84 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.80 |

## Power-up, VDDL ramped from 0 (reports/powerup.md)

Driver hs inv_4; stated VDDL_MIN 0.98 V; 30 of 30 conditions pass; settled by 100000 ns after the last edge everywhere it settled; highest settled current against leakage: 1.217e-11 A vs 1.216e-11 A (x1.0007) at ss -40 C VPWR 1.60 V.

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

![delay and energy vs VDDL](ugdc__ls_lh_4.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__ls_lh_4 | 25.57 | 16.79 (A) | 0.0933 / 0.272 | 157.8 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 5.40 (A) | 0.193 / 0.395 | 132.9 | - |
| ss | ugdc__ls_lh_4 | 25.57 | 15.73 (A) | 0.158 / 0.529 | 117.2 | 0.76 |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 4.90 (A) | 0.316 / 4.44 | 265.5 | 1.08 |

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (the library's; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| minimum VDDL above the larger of hs floor and device bound, worst condition, driven input (V) | 0.3 | 0.02 | missed by 0.28 |
| worse-edge delay / kit cell's (tt) | 0.687 | 1 | met |
| energy per cycle / kit cell's (tt) | 1.19 | 1 | missed by 0.187 |
| leakage / hs buffer's (tt) buf_4 | 0.664 | 1 | met |

- min_vddl_gap: cold, the cell stops within a step or two of the kit's own VDDL logic (the hs floor) and of the device bound; warm and at the higher VPWR (ff and fs, 125 C, 1.95 V: the table) it stops far above both. The difference is contention: the latch's input nfet, with only VDDL of gate drive, must pull its node down against the cross-coupled hvt pull-up that holds it, while the floor's and the bound's stages have nothing fighting them. Warm and at high VPWR that pull-up is at its strongest against the nfet (a fast pfet at fs, the whole VPWR of gate drive), and the VDDL the nfet needs to win falls far less with the threshold than a contention-free stage's does. The series pfet on each side (gate on that side's input) weakens the pull-up only by VDDL's gate drive; closing the gap needs a latch whose pull-up gives way while the input switches (a load cut off by the input's edge, or a current-limited one). The schematic study's long hvt series pull-ups (studies/) fix fs cold, not the warm corners.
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

