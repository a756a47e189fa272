# ugdc__lsclk_lh_8

low-to-high level shifter: X = A. 15 sites, 7.20 x 3.33 um = 23.98 um^2.

![layout](ugdc__lsclk_lh_8.layout.png)

| pin | direction | swings to / supply | layer |
|---|---|---|---|
| A | input | VDDL | li1 |
| X | output | VPWR | li1 |
| VDDL | supply | - | met2 strap, y = 1.665 um, full width |
| VGND | supply | - | met1 |
| VNB | supply | - | met1 |
| VPB | supply | - | met1 |
| VPWR | supply | - | met1 |

Stated VDDL range (input): 0.9 V to 1.8 V (ss: minimum VDDL measured below).

## tt: 25 C, VPWR 1.8 V, VDDL 1.2 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.336 | 0.366 | 0.614 |
| A -> X | cell_fall (ns) | 0.415 | 0.428 | 0.505 |
| A -> X | rise_transition (ns) | 0.041 | 0.070 | 0.423 |
| A -> X | fall_transition (ns) | 0.023 | 0.031 | 0.103 |
| A -> X | internal energy rise, VDDL (fJ) | -0.94 | -0.94 | -0.95 |
| A -> X | internal energy fall, VDDL (fJ) | 0.94 | 0.94 | 0.94 |
| A -> X | internal energy rise, VPWR (fJ) | 44.05 | 43.96 | 44.84 |
| A -> X | internal energy fall, VPWR (fJ) | 51.49 | 51.70 | 52.68 |

Input capacitance: A 5.43 fF. Leakage (mean over input states): 0.691 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.545 | 0.589 | 1.012 |
| A -> X | cell_fall (ns) | 0.767 | 0.784 | 0.880 |
| A -> X | rise_transition (ns) | 0.056 | 0.101 | 0.680 |
| A -> X | fall_transition (ns) | 0.035 | 0.044 | 0.129 |
| A -> X | internal energy rise, VDDL (fJ) | -0.52 | -0.52 | -0.52 |
| A -> X | internal energy fall, VDDL (fJ) | 0.52 | 0.52 | 0.52 |
| A -> X | internal energy rise, VPWR (fJ) | 31.96 | 32.39 | 33.53 |
| A -> X | internal energy fall, VPWR (fJ) | 37.06 | 37.89 | 38.76 |

Input capacitance: A 4.77 fF. Leakage (mean over input states): 0.0219 nW.

Minimum VDDL at ss, ideal-source input (outputs at their rails within 5 ns): 0.76 V; stated 1.0 V.

## Minimum VDDL at every condition beside the hs floor and the device bound, input driven by an hs inverter (reports/minvddl.md)

Driver hs inv_4; worst nominal 0.92 V at fs -40 C VPWR 1.95 V, fs 25 C VPWR 1.95 V, sf -40 C VPWR 1.60 V, sf -40 C VPWR 1.95 V; stated VDDL_MIN 1.00 V: the worst nominal minimum, raised in 0.02 V steps until all 200 mismatch samples pass at every condition whose nominal minimum lies within 0.06 V of the worst (kit `_mm` sections, seeds 11, 12, 13, 14, 50 a deck) and at or above its minimum at every PVT; worst gap to the larger of hs floor and device bound +0.32 V at fs 125 C VPWR 1.95 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.82 | 0.80 | 0.84 | +0.02 | +0.04 |
| tt | -40 | 1.95 | 0.82 | 0.80 | 0.84 | +0.02 | +0.04 |
| tt | 25 | 1.60 | 0.64 | 0.66 | 0.72 | +0.08 | +0.06 |
| tt | 25 | 1.95 | 0.64 | 0.66 | 0.82 | +0.18 | +0.16 |
| tt | 125 | 1.60 | 0.48 | 0.52 | 0.72 | +0.24 | +0.20 |
| tt | 125 | 1.95 | 0.48 | 0.54 | 0.80 | +0.32 | +0.26 |
| ss | -40 | 1.60 | 0.88 | 0.86 | 0.90 | +0.02 | +0.04 |
| ss | -40 | 1.95 | 0.88 | 0.86 | 0.90 | +0.02 | +0.04 |
| ss | 25 | 1.60 | 0.72 | 0.72 | 0.76 | +0.04 | +0.04 |
| ss | 25 | 1.95 | 0.72 | 0.72 | 0.82 | +0.10 | +0.10 |
| ss | 125 | 1.60 | 0.56 | 0.58 | 0.72 | +0.16 | +0.14 |
| ss | 125 | 1.95 | 0.56 | 0.58 | 0.82 | +0.26 | +0.24 |
| ff | -40 | 1.60 | 0.74 | 0.74 | 0.78 | +0.04 | +0.04 |
| ff | -40 | 1.95 | 0.74 | 0.74 | 0.80 | +0.06 | +0.06 |
| ff | 25 | 1.60 | 0.56 | 0.60 | 0.70 | +0.14 | +0.10 |
| ff | 25 | 1.95 | 0.56 | 0.60 | 0.78 | +0.22 | +0.18 |
| ff | 125 | 1.60 | 0.40 | 0.46 | 0.70 | +0.30 | +0.24 |
| ff | 125 | 1.95 | 0.40 | 0.48 | 0.78 | +0.38 | +0.30 |
| sf | -40 | 1.60 | 0.92 | 0.88 | **0.92** | +0.00 | +0.04 |
| sf | -40 | 1.95 | 0.92 | 0.88 | **0.92** | +0.00 | +0.04 |
| sf | 25 | 1.60 | 0.74 | 0.72 | 0.76 | +0.02 | +0.04 |
| sf | 25 | 1.95 | 0.74 | 0.72 | 0.76 | +0.02 | +0.04 |
| sf | 125 | 1.60 | 0.46 | 0.50 | 0.62 | +0.16 | +0.12 |
| sf | 125 | 1.95 | 0.46 | 0.50 | 0.70 | +0.24 | +0.20 |
| fs | -40 | 1.60 | 0.74 | 0.74 | 0.82 | +0.08 | +0.08 |
| fs | -40 | 1.95 | 0.74 | 0.74 | **0.92** | +0.18 | +0.18 |
| fs | 25 | 1.60 | 0.66 | 0.68 | 0.82 | +0.16 | +0.14 |
| fs | 25 | 1.95 | 0.66 | 0.68 | **0.92** | +0.26 | +0.24 |
| fs | 125 | 1.60 | 0.56 | 0.58 | 0.82 | +0.26 | +0.24 |
| fs | 125 | 1.95 | 0.56 | 0.58 | 0.90 | +0.34 | +0.32 |

Mismatch trials (200 samples each; search VDDL_MIN: the stated minimum, a PVT: the cell's minimum there):

| search | VDDL (V) | condition | failing samples |
|---|---|---|---|
| VDDL_MIN | 0.92 | fs -40 C VPWR 1.95 V | 110/200 |
| VDDL_MIN | 0.92 | fs 125 C VPWR 1.95 V | 58/200 |
| VDDL_MIN | 0.92 | fs 25 C VPWR 1.95 V | 81/200 |
| VDDL_MIN | 0.92 | sf -40 C VPWR 1.60 V | 8/200 |
| VDDL_MIN | 0.92 | sf -40 C VPWR 1.95 V | 11/200 |
| VDDL_MIN | 0.92 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.92 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.94 | fs -40 C VPWR 1.95 V | 55/200 |
| VDDL_MIN | 0.94 | fs 125 C VPWR 1.95 V | 18/200 |
| VDDL_MIN | 0.94 | fs 25 C VPWR 1.95 V | 36/200 |
| VDDL_MIN | 0.94 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.94 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.94 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.94 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.96 | fs -40 C VPWR 1.95 V | 16/200 |
| VDDL_MIN | 0.96 | fs 125 C VPWR 1.95 V | 4/200 |
| VDDL_MIN | 0.96 | fs 25 C VPWR 1.95 V | 9/200 |
| VDDL_MIN | 0.96 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.96 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.96 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.96 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | fs -40 C VPWR 1.95 V | 3/200 |
| VDDL_MIN | 0.98 | fs 125 C VPWR 1.95 V | 1/200 |
| VDDL_MIN | 0.98 | fs 25 C VPWR 1.95 V | 1/200 |
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | fs -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | fs 125 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | fs 25 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.00 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.00 | ss -40 C VPWR 1.95 V | 0/200 |
| tt_025C_1v80 | 0.82 | tt 25 C VPWR 1.95 V | 66/200 |
| tt_025C_1v80 | 0.84 | tt 25 C VPWR 1.95 V | 21/200 |
| tt_025C_1v80 | 0.86 | tt 25 C VPWR 1.95 V | 4/200 |
| tt_025C_1v80 | 0.88 | tt 25 C VPWR 1.95 V | 1/200 |
| tt_025C_1v80 | 0.90 | tt 25 C VPWR 1.95 V | 0/200 |
| ss_n40C_1v60 | 0.90 | ss -40 C VPWR 1.60 V | 7/200 |
| ss_n40C_1v60 | 0.92 | ss -40 C VPWR 1.60 V | 0/200 |
| ff_n40C_1v95 | 0.80 | ff -40 C VPWR 1.95 V | 105/200 |
| ff_n40C_1v95 | 0.82 | ff -40 C VPWR 1.95 V | 45/200 |
| ff_n40C_1v95 | 0.84 | ff -40 C VPWR 1.95 V | 11/200 |
| ff_n40C_1v95 | 0.86 | ff -40 C VPWR 1.95 V | 2/200 |
| ff_n40C_1v95 | 0.88 | ff -40 C VPWR 1.95 V | 0/200 |
| ss_100C_1v60 | 0.76 | ss 125 C VPWR 1.60 V | 10/200 |
| ss_100C_1v60 | 0.76 | ss 25 C VPWR 1.60 V | 60/200 |
| ss_100C_1v60 | 0.78 | ss 125 C VPWR 1.60 V | 1/200 |
| ss_100C_1v60 | 0.78 | ss 25 C VPWR 1.60 V | 8/200 |
| ss_100C_1v60 | 0.80 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.80 | ss 25 C VPWR 1.60 V | 0/200 |

Minimum per Liberty PVT (the table's conditions it covers; raised where mismatch samples fail):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.90 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 0.92 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.88 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.80 |

## Power-up, VDDL ramped from 0 (reports/powerup.md)

Driver hs inv_4; stated VDDL_MIN 1.00 V; 30 of 30 conditions pass; settled by 100000 ns after the last edge everywhere it settled; highest settled current against leakage: 5.014e-09 A vs 5.014e-09 A (x1.0000) at fs 25 C VPWR 1.95 V.

| process | T (C) | VPWR 1.60 V | VPWR 1.95 V |
|---|---|---|---|
| tt | -40 | pass (100000 ns) | pass (100000 ns) |
| tt | 25 | pass (100000 ns) | pass (10000 ns) |
| tt | 125 | pass (1000 ns) | pass (1000 ns) |
| ss | -40 | pass (100000 ns) | pass (100000 ns) |
| ss | 25 | pass (100000 ns) | pass (100000 ns) |
| ss | 125 | pass (1000 ns) | pass (1000 ns) |
| ff | -40 | pass (100000 ns) | pass (100000 ns) |
| ff | 25 | pass (10000 ns) | pass (10000 ns) |
| ff | 125 | pass (1000 ns) | pass (100 ns) |
| sf | -40 | pass (100000 ns) | pass (100000 ns) |
| sf | 25 | pass (100000 ns) | pass (100000 ns) |
| sf | 125 | pass (10000 ns) | pass (10000 ns) |
| fs | -40 | pass (100000 ns) | pass (10000 ns) |
| fs | 25 | pass (10000 ns) | pass (1000 ns) |
| fs | 125 | pass (100 ns) | pass (100 ns) |

![delay and energy vs VDDL](ugdc__lsclk_lh_8.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__lsclk_lh_8 | 23.98 | 5.43 (A) | 0.366 / 0.428 | 121.6 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 5.40 (A) | 0.193 / 0.395 | 132.9 | - |
| ss | ugdc__lsclk_lh_8 | 23.98 | 4.77 (A) | 0.589 / 0.784 | 90.76 | 0.76 |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 4.90 (A) | 0.316 / 4.44 | 265.5 | 1.08 |

In our own row, sky130_fd_sc_hs__clkbuf_2 is 6.39 um^2.

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (the library's; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| minimum VDDL above the larger of hs floor and device bound, worst condition, driven input (V) | 0.32 | 0.02 | missed by 0.3 |
| |rise - fall| / slower edge (tt) | 0.146 | 0.05 | missed by 0.0956 |
| duty-cycle error of a 50 % clock, VDDL points at tt and ss (% points) | 3.92 | 2 | missed by 1.92 |
| leakage / hs buffer's (tt) clkbuf_8 | 0.26 | 1 | met |

Duty cycle (%) of a 50 % clock at 100 MHz, quoted slew and load:

| corner | VDDL 0.8 V | VDDL 0.9 V | VDDL 1.0 V | VDDL 1.1 V | VDDL 1.2 V | VDDL 1.3 V |
|---|---|---|---|---|---|---|
| tt | 49.7 | 49.9 | 50.4 | 50.5 | 50.6 | 50.7 |
| ss | 53.9 | 51.8 | 52.1 | 51.9 | 52.0 | 52.2 |

- min_vddl_gap: cold, the cell stops within a step or two of the kit's own VDDL logic (the hs floor) and of the device bound; warm and at the higher VPWR (ff and fs, 125 C, 1.95 V: the table) it stops far above both. The difference is contention: the latch's input nfet, with only VDDL of gate drive, must pull its node down against the cross-coupled hvt pull-up that holds it, while the floor's and the bound's stages have nothing fighting them. Warm and at high VPWR that pull-up is at its strongest against the nfet (a fast pfet at fs, the whole VPWR of gate drive), and the VDDL the nfet needs to win falls far less with the threshold than a contention-free stage's does. The series pfet on each side (gate on that side's input) weakens the pull-up only by VDDL's gate drive; closing the gap needs a latch whose pull-up gives way while the input switches (a load cut off by the input's edge, or a current-limited one). The schematic study's long hvt series pull-ups (studies/) fix fs cold, not the warm corners.
- edge_balance: the edges were balanced for a clock, whose input was high only a few nanoseconds before it falls; the Liberty now states each edge from a settled start, and after A has been high that long OUT has crept on up to VPWR through MP1S (gate at VDDL, barely on), so the latch has more to pull down and the fall is the slower edge. With a recent previous edge the two are still balanced (reports/memory.md). Balancing both needs a latch without the slow node.
- duty: the duty error is the rising edge at the low end of VDDL at ss (see the table above and the plot): there MN1 is in weak inversion and the rise delay grows several-fold while the falling edge (MN2, then VPWR-only stages) does not. Within 2 points wherever the table shows it; a user needing a 50 % clock at ss should keep VDDL where it does.

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMN1 | sky130_fd_pr__nfet_01v8 | OUTB A VGND VNB | 0.64 | 0.15 |
| XMN2 | sky130_fd_pr__nfet_01v8 | OUT VDDL A VNB | 0.50 | 0.15 |
| XMP2 | sky130_fd_pr__pfet_01v8_hvt | P2 OUT VPWR VPB | 0.42 | 0.15 |
| XMP2S | sky130_fd_pr__pfet_01v8_hvt | OUTB A P2 VPB | 0.42 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8 | P1 OUTB VPWR VPB | 0.42 | 0.15 |
| XMP1S | sky130_fd_pr__pfet_01v8_hvt | OUT VDDL P1 VPB | 0.42 | 0.15 |
| XNB1 | sky130_fd_pr__nfet_01v8 | S1 OUTB VGND VNB | 0.64 | 0.15 |
| XPB1 | sky130_fd_pr__pfet_01v8 | S1 OUTB VPWR VPB | 0.42 | 0.15 |
| XNB2 | sky130_fd_pr__nfet_01v8 | S2 S1 VGND VNB | 0.42 | 0.30 |
| XPB2 | sky130_fd_pr__pfet_01v8 | S2 S1 VPWR VPB | 1.10 | 0.15 |
| XNB3A | sky130_fd_pr__nfet_01v8 | X S2 VGND VNB | 1.00 | 0.15 |
| XNB3B | sky130_fd_pr__nfet_01v8 | X S2 VGND VNB | 1.00 | 0.15 |
| XNB3C | sky130_fd_pr__nfet_01v8 | X S2 VGND VNB | 1.00 | 0.15 |
| XNB3D | sky130_fd_pr__nfet_01v8 | X S2 VGND VNB | 1.00 | 0.15 |
| XPB3A | sky130_fd_pr__pfet_01v8 | X S2 VPWR VPB | 0.64 | 0.15 |
| XPB3B | sky130_fd_pr__pfet_01v8 | X S2 VPWR VPB | 0.64 | 0.15 |
| XPB3C | sky130_fd_pr__pfet_01v8 | X S2 VPWR VPB | 0.64 | 0.15 |
| XPB3D | sky130_fd_pr__pfet_01v8 | X S2 VPWR VPB | 0.64 | 0.15 |

