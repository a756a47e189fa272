# ugdc__lsclk_hl_2

high-to-low level shifter: X = A. 6 sites, 2.88 x 3.33 um = 9.59 um^2.

![layout](ugdc__lsclk_hl_2.layout.png)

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
| A -> X | cell_rise (ns) | 0.073 | 0.101 | 0.474 |
| A -> X | cell_fall (ns) | 0.081 | 0.104 | 0.345 |
| A -> X | rise_transition (ns) | 0.072 | 0.133 | 1.028 |
| A -> X | fall_transition (ns) | 0.023 | 0.050 | 0.395 |
| A -> X | internal energy rise, VDDL (fJ) | 9.77 | 8.99 | 7.43 |
| A -> X | internal energy fall, VDDL (fJ) | -0.44 | -0.45 | -0.53 |
| A -> X | internal energy rise, VPWR (fJ) | -0.76 | -0.75 | -0.74 |
| A -> X | internal energy fall, VPWR (fJ) | 16.68 | 16.71 | 16.71 |

Input capacitance: A 3.04 fF. Leakage (mean over input states): 0.265 nW.

Output swing of X (stated: 0 to VDDL; operating points): 0.000 V to 1.200 V at VDDL 1.2 V.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.133 | 0.219 | 1.461 |
| A -> X | cell_fall (ns) | 0.119 | 0.149 | 0.452 |
| A -> X | rise_transition (ns) | 0.368 | 0.924 | 7.933 |
| A -> X | fall_transition (ns) | 0.030 | 0.063 | 0.474 |
| A -> X | internal energy rise, VDDL (fJ) | 7.23 | 6.69 | 5.60 |
| A -> X | internal energy fall, VDDL (fJ) | -0.02 | -0.09 | -0.14 |
| A -> X | internal energy rise, VPWR (fJ) | -0.05 | -0.05 | -0.05 |
| A -> X | internal energy fall, VPWR (fJ) | 12.15 | 12.18 | 12.18 |

Input capacitance: A 2.87 fF. Leakage (mean over input states): 0.00876 nW.

Output swing of X (stated: 0 to VDDL; operating points): 0.000 V to 1.080 V at VDDL 1.08 V.

Minimum VDDL at ss, ideal-source input (outputs at their rails within 5 ns): 0.94 V; stated 0.94 V.

## Minimum VDDL at every condition beside the hs floor and the device bound, input driven by an hs inverter (reports/minvddl.md)

Driver hs inv_1; worst nominal 0.94 V at ss -40 C VPWR 1.60 V; stated VDDL_MIN 0.94 V: the worst nominal minimum (a high-to-low shifter's VDDL is its output rail; measured from 1.08 V down to 0.30 V, the table's range); worst gap to the larger of hs floor and device bound +0.04 V at ss -40 C VPWR 1.60 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.84 | 0.84 | 0.30 | -0.54 | -0.54 |
| tt | -40 | 1.95 | 0.84 | 0.84 | 0.30 | -0.54 | -0.54 |
| tt | 25 | 1.60 | 0.68 | 0.68 | 0.30 | -0.38 | -0.38 |
| tt | 25 | 1.95 | 0.68 | 0.70 | 0.30 | -0.38 | -0.40 |
| tt | 125 | 1.60 | 0.50 | 0.54 | 0.30 | -0.20 | -0.24 |
| tt | 125 | 1.95 | 0.50 | 0.56 | 0.30 | -0.20 | -0.26 |
| ss | -40 | 1.60 | 0.90 | 0.90 | **0.94** | +0.04 | +0.04 |
| ss | -40 | 1.95 | 0.90 | 0.90 | 0.30 | -0.60 | -0.60 |
| ss | 25 | 1.60 | 0.74 | 0.74 | 0.30 | -0.44 | -0.44 |
| ss | 25 | 1.95 | 0.74 | 0.74 | 0.30 | -0.44 | -0.44 |
| ss | 125 | 1.60 | 0.58 | 0.60 | 0.30 | -0.28 | -0.30 |
| ss | 125 | 1.95 | 0.58 | 0.62 | 0.30 | -0.28 | -0.32 |
| ff | -40 | 1.60 | 0.76 | 0.76 | 0.30 | -0.46 | -0.46 |
| ff | -40 | 1.95 | 0.76 | 0.76 | 0.30 | -0.46 | -0.46 |
| ff | 25 | 1.60 | 0.60 | 0.62 | 0.30 | -0.30 | -0.32 |
| ff | 25 | 1.95 | 0.60 | 0.64 | 0.30 | -0.30 | -0.34 |
| ff | 125 | 1.60 | 0.42 | 0.48 | 0.30 | -0.12 | -0.18 |
| ff | 125 | 1.95 | 0.42 | 0.48 | 0.30 | -0.12 | -0.18 |
| sf | -40 | 1.60 | 0.92 | 0.90 | 0.30 | -0.62 | -0.60 |
| sf | -40 | 1.95 | 0.92 | 0.90 | 0.30 | -0.62 | -0.60 |
| sf | 25 | 1.60 | 0.76 | 0.74 | 0.30 | -0.46 | -0.44 |
| sf | 25 | 1.95 | 0.76 | 0.74 | 0.30 | -0.46 | -0.44 |
| sf | 125 | 1.60 | 0.50 | 0.52 | 0.30 | -0.20 | -0.22 |
| sf | 125 | 1.95 | 0.50 | 0.52 | 0.30 | -0.20 | -0.22 |
| fs | -40 | 1.60 | 0.76 | 0.76 | 0.30 | -0.46 | -0.46 |
| fs | -40 | 1.95 | 0.76 | 0.78 | 0.30 | -0.46 | -0.48 |
| fs | 25 | 1.60 | 0.68 | 0.70 | 0.30 | -0.38 | -0.40 |
| fs | 25 | 1.95 | 0.68 | 0.70 | 0.30 | -0.38 | -0.40 |
| fs | 125 | 1.60 | 0.56 | 0.60 | 0.30 | -0.26 | -0.30 |
| fs | 125 | 1.95 | 0.56 | 0.60 | 0.30 | -0.26 | -0.30 |

Minimum per Liberty PVT (the table's conditions it covers):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.30 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 0.94 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.30 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.30 |

![delay and energy vs VDDL](ugdc__lsclk_hl_2.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__lsclk_hl_2 | 9.59 | 3.04 (A) | 0.101 / 0.104 | 36.02 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 35.03 | 5.41 (A) | 0.617 / 0.284 | 50.51 | - |
| ss | ugdc__lsclk_hl_2 | 9.59 | 2.87 (A) | 0.219 / 0.148 | 28.06 | 0.94 |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 35.03 | 5.04 (A) | 8.2 / 2.31 | 49.78 | - |

In our own row, sky130_fd_sc_hs__clkbuf_2 is 6.39 um^2.

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (the library's; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| minimum VDDL above the larger of hs floor and device bound, worst condition, driven input (V) | 0.04 | 0.02 | missed by 0.02 |
| clock pin capacitance, tt (fF) | 3.04 | 2 | missed by 1.04 |
| energy per cycle / kit cell's (tt) | 0.713 | 0.5 | missed by 0.213 |
| |rise - fall| / slower edge (tt) | 0.0374 | 0.05 | met |
| duty-cycle error of a 50 % clock, VDDL points at tt and ss (% points) | 0.666 | 2 | met |
| leakage / hs buffer's (tt) clkbuf_2 | 0.332 | 1 | met |

Duty cycle (%) of a 50 % clock at 100 MHz, quoted slew and load:

| corner | VDDL 0.8 V | VDDL 0.9 V | VDDL 1.0 V | VDDL 1.1 V | VDDL 1.2 V | VDDL 1.3 V |
|---|---|---|---|---|---|---|
| tt | 50.1 | 50.0 | 50.0 | 50.0 | 50.0 | 50.1 |
| ss | 49.9 | 49.7 | 49.4 | 49.3 | 49.6 | 49.9 |

- min_vddl_gap: everywhere but ss -40 C the cell switches down to the table's lowest VDDL, far below the hs floor; at ss -40 C the scan stops where X's last 10 % is too slow, not where the cell stops switching: just under 1 V MU (an nfet from VDDL gated by A) stops at VPWR - Vt, a little under VDDL, and MP2 (VDDL pfets under reverse body bias in the VPWR nwell) is near threshold, so X does not reach 90 % of VDDL within 5 ns; further down MU alone reaches VDDL again. The 50 % points (delay, duty) are MU's and fast throughout (the duty table). ls_hl_1/2 cross the same gap with four times the pull-up width. The half latch of the energy note would close it.
- clock_pin_cap: A drives three gates, the VPWR input inverter (MN1, MP1) and MU, the nfet pull-up from VDDL that is X's rising edge at every VDDL, and the A poly line that joins them across the cell. MP1 is as wide as the edge balance needs (it sets the falling edge through AB) and MU is the minimum finger (lsclk_hl_4: two). Taking MU off A leaves the rise to VDDL pfets with only VDDL of gate drive under reverse body bias, which do not switch at ss -40 C at the low end of VDDL (studies/hl_clock, the inv2 variants).
- energy_vs_kit: most of the cycle's energy beyond the load's C V^2 is AB, the one VPWR-swing node, and most of AB is MP2's gates: MP2, the VDDL pfets that finish X's rise above where MU stops (VPWR - Vt), sit in the row's VPWR nwell under reverse body bias and must be wide for the 20-80 % rise to complete within the table's slot at ss with 100 fF. Narrower MP2 (drawn first) met the energy in the schematic study but left that Liberty point unmeasurable. Next step: a half latch (MP2 gated from X through a small VDDL inverter) so that AB carries only MN2.

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMN1 | sky130_fd_pr__nfet_01v8 | AB A VGND VNB | 0.42 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8 | AB A VPWR VPB | 1.00 | 0.15 |
| XMN2 | sky130_fd_pr__nfet_01v8 | X AB VGND VNB | 0.64 | 0.15 |
| XMP2A | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMP2B | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMU | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.42 | 0.15 |

