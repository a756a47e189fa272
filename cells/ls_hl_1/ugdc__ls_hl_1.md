# ugdc__ls_hl_1

high-to-low level shifter: X = A. 6 sites, 2.88 x 3.33 um = 9.59 um^2.

![layout](ugdc__ls_hl_1.layout.png)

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
| A -> X | cell_rise (ns) | 0.041 | 0.056 | 0.225 |
| A -> X | cell_fall (ns) | 0.105 | 0.130 | 0.373 |
| A -> X | rise_transition (ns) | 0.061 | 0.100 | 0.696 |
| A -> X | fall_transition (ns) | 0.031 | 0.059 | 0.400 |
| A -> X | internal energy rise, VDDL (fJ) | 10.79 | 9.94 | 7.94 |
| A -> X | internal energy fall, VDDL (fJ) | 0.50 | 0.35 | 0.10 |
| A -> X | internal energy rise, VPWR (fJ) | -0.40 | -0.40 | -0.38 |
| A -> X | internal energy fall, VPWR (fJ) | 15.86 | 15.91 | 15.93 |

Input capacitance: A 3.56 fF. Leakage (mean over input states): 0.113 nW.

Output swing of X (stated: 0 to VDDL; operating points): 0.000 V to 1.200 V at VDDL 1.2 V.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.065 | 0.089 | 0.466 |
| A -> X | cell_fall (ns) | 0.165 | 0.198 | 0.507 |
| A -> X | rise_transition (ns) | 0.322 | 0.708 | 5.575 |
| A -> X | fall_transition (ns) | 0.043 | 0.076 | 0.481 |
| A -> X | internal energy rise, VDDL (fJ) | 8.07 | 7.48 | 6.08 |
| A -> X | internal energy fall, VDDL (fJ) | 0.57 | 0.45 | 0.33 |
| A -> X | internal energy rise, VPWR (fJ) | 0.09 | 0.09 | 0.10 |
| A -> X | internal energy fall, VPWR (fJ) | 11.63 | 11.67 | 11.70 |

Input capacitance: A 3.40 fF. Leakage (mean over input states): 0.0106 nW.

Output swing of X (stated: 0 to VDDL; operating points): 0.000 V to 1.080 V at VDDL 1.08 V.

Minimum VDDL at ss, ideal-source input (outputs at their rails within 5 ns): <= 0.3 (sweep floor) V; stated 0.3 V.

## Minimum VDDL at every condition beside the hs floor and the device bound, input driven by an hs inverter (reports/minvddl.md)

Driver hs inv_1; worst nominal 0.30 V at every condition; stated VDDL_MIN 0.30 V: the worst nominal minimum (a high-to-low shifter's VDDL is its output rail; measured from 1.08 V down to 0.30 V, the table's range); worst gap to the larger of hs floor and device bound -0.18 V at ff 125 C VPWR 1.60 V, ff 125 C VPWR 1.95 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.84 | 0.84 | **0.30** | -0.54 | -0.54 |
| tt | -40 | 1.95 | 0.84 | 0.84 | **0.30** | -0.54 | -0.54 |
| tt | 25 | 1.60 | 0.68 | 0.68 | **0.30** | -0.38 | -0.38 |
| tt | 25 | 1.95 | 0.68 | 0.70 | **0.30** | -0.38 | -0.40 |
| tt | 125 | 1.60 | 0.50 | 0.54 | **0.30** | -0.20 | -0.24 |
| tt | 125 | 1.95 | 0.50 | 0.56 | **0.30** | -0.20 | -0.26 |
| ss | -40 | 1.60 | 0.90 | 0.90 | **0.30** | -0.60 | -0.60 |
| ss | -40 | 1.95 | 0.90 | 0.90 | **0.30** | -0.60 | -0.60 |
| ss | 25 | 1.60 | 0.74 | 0.74 | **0.30** | -0.44 | -0.44 |
| ss | 25 | 1.95 | 0.74 | 0.74 | **0.30** | -0.44 | -0.44 |
| ss | 125 | 1.60 | 0.58 | 0.60 | **0.30** | -0.28 | -0.30 |
| ss | 125 | 1.95 | 0.58 | 0.62 | **0.30** | -0.28 | -0.32 |
| ff | -40 | 1.60 | 0.76 | 0.76 | **0.30** | -0.46 | -0.46 |
| ff | -40 | 1.95 | 0.76 | 0.76 | **0.30** | -0.46 | -0.46 |
| ff | 25 | 1.60 | 0.60 | 0.62 | **0.30** | -0.30 | -0.32 |
| ff | 25 | 1.95 | 0.60 | 0.64 | **0.30** | -0.30 | -0.34 |
| ff | 125 | 1.60 | 0.42 | 0.48 | **0.30** | -0.12 | -0.18 |
| ff | 125 | 1.95 | 0.42 | 0.48 | **0.30** | -0.12 | -0.18 |
| sf | -40 | 1.60 | 0.92 | 0.90 | **0.30** | -0.62 | -0.60 |
| sf | -40 | 1.95 | 0.92 | 0.90 | **0.30** | -0.62 | -0.60 |
| sf | 25 | 1.60 | 0.76 | 0.74 | **0.30** | -0.46 | -0.44 |
| sf | 25 | 1.95 | 0.76 | 0.74 | **0.30** | -0.46 | -0.44 |
| sf | 125 | 1.60 | 0.50 | 0.52 | **0.30** | -0.20 | -0.22 |
| sf | 125 | 1.95 | 0.50 | 0.52 | **0.30** | -0.20 | -0.22 |
| fs | -40 | 1.60 | 0.76 | 0.76 | **0.30** | -0.46 | -0.46 |
| fs | -40 | 1.95 | 0.76 | 0.78 | **0.30** | -0.46 | -0.48 |
| fs | 25 | 1.60 | 0.68 | 0.70 | **0.30** | -0.38 | -0.40 |
| fs | 25 | 1.95 | 0.68 | 0.70 | **0.30** | -0.38 | -0.40 |
| fs | 125 | 1.60 | 0.56 | 0.60 | **0.30** | -0.26 | -0.30 |
| fs | 125 | 1.95 | 0.56 | 0.60 | **0.30** | -0.26 | -0.30 |

Minimum per Liberty PVT (the table's conditions it covers):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.30 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 0.30 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.30 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.30 |

![delay and energy vs VDDL](ugdc__ls_hl_1.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__ls_hl_1 | 9.59 | 3.56 (A) | 0.0561 / 0.13 | 37.32 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 35.03 | 5.41 (A) | 0.617 / 0.284 | 50.51 | - |
| ss | ugdc__ls_hl_1 | 9.59 | 3.40 (A) | 0.0893 / 0.199 | 29.02 | <= 0.3 (sweep floor) |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 35.03 | 5.04 (A) | 8.2 / 2.31 | 49.78 | - |

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMN1 | sky130_fd_pr__nfet_01v8 | AB A VGND VNB | 0.64 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8 | AB A VPWR VPB | 0.64 | 0.15 |
| XMN2 | sky130_fd_pr__nfet_01v8 | X AB VGND VNB | 0.64 | 0.15 |
| XMP2A | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMP2B | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMUA | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.64 | 0.15 |
| XMUB | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.64 | 0.15 |

