# ugdc__lsclk_hl_4

high-to-low level shifter: X = A. 8 sites, 3.84 x 3.33 um = 12.79 um^2.

![layout](ugdc__lsclk_hl_4.layout.png)

| pin | direction | swings to / supply | layer |
|---|---|---|---|
| A | input | VPWR | li1 |
| X | output | VDDL | li1 |
| VDDL | supply | - | met2 strap, y = 1.665 um, full width |
| VGND | supply | - | met1 |
| VNB | supply | - | met1 |
| VPB | supply | - | met1 |
| VPWR | supply | - | met1 |

Stated VDDL range (output): 0.3 V to 1.8 V (ss: minimum VDDL measured below).

## tt: 25 C, VPWR 1.8 V, VDDL 1.2 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.093 | 0.113 | 0.290 |
| A -> X | cell_fall (ns) | 0.102 | 0.115 | 0.212 |
| A -> X | rise_transition (ns) | 0.094 | 0.122 | 0.539 |
| A -> X | fall_transition (ns) | 0.022 | 0.034 | 0.156 |
| A -> X | internal energy rise, VDDL (fJ) | 25.10 | 23.74 | 17.95 |
| A -> X | internal energy fall, VDDL (fJ) | -0.96 | -0.89 | -1.02 |
| A -> X | internal energy rise, VPWR (fJ) | 0.68 | 0.67 | 0.69 |
| A -> X | internal energy fall, VPWR (fJ) | 28.57 | 28.62 | 28.66 |

Input capacitance: A 3.45 fF. Leakage (mean over input states): 0.276 nW.

Output swing of X (stated: 0 to VDDL; operating points): 0.000 V to 1.200 V at VDDL 1.2 V.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.172 | 0.209 | 0.798 |
| A -> X | cell_fall (ns) | 0.156 | 0.172 | 0.296 |
| A -> X | rise_transition (ns) | 0.373 | 0.637 | 4.107 |
| A -> X | fall_transition (ns) | 0.031 | 0.045 | 0.188 |
| A -> X | internal energy rise, VDDL (fJ) | 17.97 | 17.10 | 13.21 |
| A -> X | internal energy fall, VDDL (fJ) | -0.06 | -0.14 | -0.26 |
| A -> X | internal energy rise, VPWR (fJ) | 1.22 | 1.22 | 1.22 |
| A -> X | internal energy fall, VPWR (fJ) | 20.46 | 20.49 | 20.52 |

Input capacitance: A 3.29 fF. Leakage (mean over input states): 0.0154 nW.

Output swing of X (stated: 0 to VDDL; operating points): 0.000 V to 1.080 V at VDDL 1.08 V.

Minimum VDDL at ss, ideal-source input (outputs at their rails within 5 ns): 0.94 V; stated 0.94 V.

## Minimum VDDL at every condition beside the hs floor and the device bound, input driven by an hs inverter (reports/minvddl.md)

Driver hs inv_4; worst nominal 0.94 V at ss -40 C VPWR 1.60 V; stated VDDL_MIN 0.94 V: the worst nominal minimum (a high-to-low shifter's VDDL is its output rail; measured from 1.08 V down to 0.30 V, the table's range); worst gap to the larger of hs floor and device bound +0.06 V at ss -40 C VPWR 1.60 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.82 | 0.80 | 0.30 | -0.52 | -0.50 |
| tt | -40 | 1.95 | 0.82 | 0.80 | 0.30 | -0.52 | -0.50 |
| tt | 25 | 1.60 | 0.64 | 0.66 | 0.30 | -0.34 | -0.36 |
| tt | 25 | 1.95 | 0.64 | 0.66 | 0.30 | -0.34 | -0.36 |
| tt | 125 | 1.60 | 0.48 | 0.52 | 0.30 | -0.18 | -0.22 |
| tt | 125 | 1.95 | 0.48 | 0.54 | 0.30 | -0.18 | -0.24 |
| ss | -40 | 1.60 | 0.88 | 0.86 | **0.94** | +0.06 | +0.08 |
| ss | -40 | 1.95 | 0.88 | 0.86 | 0.30 | -0.58 | -0.56 |
| ss | 25 | 1.60 | 0.72 | 0.72 | 0.30 | -0.42 | -0.42 |
| ss | 25 | 1.95 | 0.72 | 0.72 | 0.30 | -0.42 | -0.42 |
| ss | 125 | 1.60 | 0.56 | 0.58 | 0.30 | -0.26 | -0.28 |
| ss | 125 | 1.95 | 0.56 | 0.58 | 0.30 | -0.26 | -0.28 |
| ff | -40 | 1.60 | 0.74 | 0.74 | 0.30 | -0.44 | -0.44 |
| ff | -40 | 1.95 | 0.74 | 0.74 | 0.30 | -0.44 | -0.44 |
| ff | 25 | 1.60 | 0.56 | 0.60 | 0.30 | -0.26 | -0.30 |
| ff | 25 | 1.95 | 0.56 | 0.60 | 0.30 | -0.26 | -0.30 |
| ff | 125 | 1.60 | 0.40 | 0.46 | 0.30 | -0.10 | -0.16 |
| ff | 125 | 1.95 | 0.40 | 0.48 | 0.30 | -0.10 | -0.18 |
| sf | -40 | 1.60 | 0.92 | 0.88 | 0.30 | -0.62 | -0.58 |
| sf | -40 | 1.95 | 0.92 | 0.88 | 0.30 | -0.62 | -0.58 |
| sf | 25 | 1.60 | 0.74 | 0.72 | 0.30 | -0.44 | -0.42 |
| sf | 25 | 1.95 | 0.74 | 0.72 | 0.30 | -0.44 | -0.42 |
| sf | 125 | 1.60 | 0.46 | 0.50 | 0.30 | -0.16 | -0.20 |
| sf | 125 | 1.95 | 0.46 | 0.50 | 0.30 | -0.16 | -0.20 |
| fs | -40 | 1.60 | 0.74 | 0.74 | 0.30 | -0.44 | -0.44 |
| fs | -40 | 1.95 | 0.74 | 0.74 | 0.30 | -0.44 | -0.44 |
| fs | 25 | 1.60 | 0.66 | 0.68 | 0.30 | -0.36 | -0.38 |
| fs | 25 | 1.95 | 0.66 | 0.68 | 0.30 | -0.36 | -0.38 |
| fs | 125 | 1.60 | 0.56 | 0.58 | 0.30 | -0.26 | -0.28 |
| fs | 125 | 1.95 | 0.56 | 0.58 | 0.30 | -0.26 | -0.28 |

Minimum per Liberty PVT (the table's conditions it covers):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.30 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 0.94 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.30 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.30 |

![delay and energy vs VDDL](ugdc__lsclk_hl_4.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__lsclk_hl_4 | 12.79 | 3.45 (A) | 0.113 / 0.115 | 63.66 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 35.03 | 5.41 (A) | 0.617 / 0.284 | 50.51 | - |
| ss | ugdc__lsclk_hl_4 | 12.79 | 3.29 (A) | 0.209 / 0.172 | 48 | 0.94 |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 35.03 | 5.04 (A) | 8.2 / 2.31 | 49.78 | - |

In our own row, sky130_fd_sc_hs__clkbuf_2 is 6.39 um^2.

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (the library's; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| minimum VDDL above the larger of hs floor and device bound, worst condition, driven input (V) | 0.06 | 0.02 | missed by 0.04 |
| clock pin capacitance, tt (fF) | 3.45 | 2 | missed by 1.45 |
| energy per cycle / kit cell's (tt) | 1.26 | 0.5 | missed by 0.76 |
| |rise - fall| / slower edge (tt) | 0.0148 | 0.05 | met |
| duty-cycle error of a 50 % clock, VDDL points at tt and ss (% points) | 0.37 | 2 | met |
| leakage / hs buffer's (tt) clkbuf_4 | 0.207 | 1 | met |

Duty cycle (%) of a 50 % clock at 100 MHz, quoted slew and load:

| corner | VDDL 0.8 V | VDDL 0.9 V | VDDL 1.0 V | VDDL 1.1 V | VDDL 1.2 V | VDDL 1.3 V |
|---|---|---|---|---|---|---|
| tt | 50.1 | 50.1 | 50.1 | 50.0 | 50.0 | 50.0 |
| ss | 50.2 | 50.0 | 49.8 | 49.6 | 49.8 | 50.0 |

- min_vddl_gap: everywhere but ss -40 C the cell switches down to the table's lowest VDDL, far below the hs floor; at ss -40 C the scan stops where X's last 10 % is too slow, not where the cell stops switching: just under 1 V MU (an nfet from VDDL gated by A) stops at VPWR - Vt, a little under VDDL, and MP2 (VDDL pfets under reverse body bias in the VPWR nwell) is near threshold, so X does not reach 90 % of VDDL within 5 ns; further down MU alone reaches VDDL again. The 50 % points (delay, duty) are MU's and fast throughout (the duty table). ls_hl_1/2 cross the same gap with four times the pull-up width. The half latch of the energy note would close it.
- clock_pin_cap: A drives three gates, the VPWR input inverter (MN1, MP1) and MU, the nfet pull-up from VDDL that is X's rising edge at every VDDL, and the A poly line that joins them across the cell. MP1 is as wide as the edge balance needs (it sets the falling edge through AB) and MU is the minimum finger (lsclk_hl_4: two). Taking MU off A leaves the rise to VDDL pfets with only VDDL of gate drive under reverse body bias, which do not switch at ss -40 C at the low end of VDDL (studies/hl_clock, the inv2 variants).
- energy_vs_kit: most of the cycle's energy beyond the load's C V^2 is AB, the one VPWR-swing node, and most of AB is MP2's gates: MP2, the VDDL pfets that finish X's rise above where MU stops (VPWR - Vt), sit in the row's VPWR nwell under reverse body bias and must be wide for the 20-80 % rise to complete within the table's slot at ss with 100 fF. Narrower MP2 (drawn first) met the energy in the schematic study but left that Liberty point unmeasurable. Next step: a half latch (MP2 gated from X through a small VDDL inverter) so that AB carries only MN2.

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMN1 | sky130_fd_pr__nfet_01v8 | AB A VGND VNB | 0.42 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8 | AB A VPWR VPB | 1.00 | 0.15 |
| XMN2A | sky130_fd_pr__nfet_01v8 | X AB VGND VNB | 0.64 | 0.15 |
| XMN2B | sky130_fd_pr__nfet_01v8 | X AB VGND VNB | 0.64 | 0.15 |
| XMN2C | sky130_fd_pr__nfet_01v8 | X AB VGND VNB | 0.64 | 0.15 |
| XMP2A | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMP2B | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMP2C | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMP2D | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMUA | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.42 | 0.15 |
| XMUB | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.42 | 0.15 |

