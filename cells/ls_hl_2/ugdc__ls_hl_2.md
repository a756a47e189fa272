# ugdc__ls_hl_2

high-to-low level shifter: X = A. 10 sites, 4.80 x 3.33 um = 15.98 um^2.

![layout](ugdc__ls_hl_2.layout.png)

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
| A -> X | cell_rise (ns) | 0.051 | 0.057 | 0.143 |
| A -> X | cell_fall (ns) | 0.106 | 0.118 | 0.215 |
| A -> X | rise_transition (ns) | 0.083 | 0.099 | 0.374 |
| A -> X | fall_transition (ns) | 0.025 | 0.037 | 0.159 |
| A -> X | internal energy rise, VDDL (fJ) | 28.49 | 26.84 | 19.54 |
| A -> X | internal energy fall, VDDL (fJ) | 0.98 | 0.82 | 0.25 |
| A -> X | internal energy rise, VPWR (fJ) | 0.51 | 0.52 | 0.55 |
| A -> X | internal energy fall, VPWR (fJ) | 29.21 | 29.29 | 29.38 |

Input capacitance: A 5.09 fF. Leakage (mean over input states): 0.28 nW.

Output swing of X (stated: 0 to VDDL; operating points): 0.000 V to 1.200 V at VDDL 1.2 V.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.072 | 0.087 | 0.267 |
| A -> X | cell_fall (ns) | 0.161 | 0.177 | 0.301 |
| A -> X | rise_transition (ns) | 0.317 | 0.499 | 2.908 |
| A -> X | fall_transition (ns) | 0.035 | 0.049 | 0.191 |
| A -> X | internal energy rise, VDDL (fJ) | 20.41 | 19.31 | 14.36 |
| A -> X | internal energy fall, VDDL (fJ) | 1.10 | 0.93 | 0.65 |
| A -> X | internal energy rise, VPWR (fJ) | 1.11 | 1.11 | 1.12 |
| A -> X | internal energy fall, VPWR (fJ) | 21.01 | 21.07 | 21.14 |

Input capacitance: A 4.88 fF. Leakage (mean over input states): 0.0189 nW.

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

![delay and energy vs VDDL](ugdc__ls_hl_2.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__ls_hl_2 | 15.98 | 5.09 (A) | 0.0572 / 0.118 | 68.98 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 35.03 | 5.41 (A) | 0.617 / 0.284 | 50.51 | - |
| ss | ugdc__ls_hl_2 | 15.98 | 4.88 (A) | 0.0871 / 0.177 | 51.75 | <= 0.3 (sweep floor) |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 35.03 | 5.04 (A) | 8.2 / 2.31 | 49.78 | - |

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMN1 | sky130_fd_pr__nfet_01v8 | AB A VGND VNB | 0.64 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8 | AB A VPWR VPB | 1.00 | 0.15 |
| XMN2A | sky130_fd_pr__nfet_01v8 | X AB VGND VNB | 0.64 | 0.15 |
| XMN2B | sky130_fd_pr__nfet_01v8 | X AB VGND VNB | 0.64 | 0.15 |
| XMN2C | sky130_fd_pr__nfet_01v8 | X AB VGND VNB | 0.64 | 0.15 |
| XMP2A | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMP2B | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMP2C | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMP2D | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMUA | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.64 | 0.15 |
| XMUB | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.64 | 0.15 |
| XMUC | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.64 | 0.15 |
| XMUD | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.64 | 0.15 |

