# ugdc__ls_hl_4

high-to-low level shifter: X = A. 17 sites, 8.16 x 3.33 um = 27.17 um^2.

![layout](ugdc__ls_hl_4.layout.png)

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
| A -> X | cell_rise (ns) | 0.071 | 0.074 | 0.114 |
| A -> X | cell_fall (ns) | 0.156 | 0.164 | 0.227 |
| A -> X | rise_transition (ns) | 0.127 | 0.135 | 0.244 |
| A -> X | fall_transition (ns) | 0.033 | 0.039 | 0.099 |
| A -> X | internal energy rise, VDDL (fJ) | 82.87 | 80.58 | 62.59 |
| A -> X | internal energy fall, VDDL (fJ) | 2.09 | 2.00 | 0.81 |
| A -> X | internal energy rise, VPWR (fJ) | 3.02 | 3.02 | 3.05 |
| A -> X | internal energy fall, VPWR (fJ) | 52.98 | 53.06 | 53.26 |

Input capacitance: A 7.27 fF. Leakage (mean over input states): 0.305 nW.

Output swing of X (stated: 0 to VDDL; operating points): 0.000 V to 1.200 V at VDDL 1.2 V.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.091 | 0.095 | 0.180 |
| A -> X | cell_fall (ns) | 0.245 | 0.256 | 0.338 |
| A -> X | rise_transition (ns) | 0.368 | 0.451 | 1.587 |
| A -> X | fall_transition (ns) | 0.050 | 0.057 | 0.127 |
| A -> X | internal energy rise, VDDL (fJ) | 57.25 | 55.73 | 43.75 |
| A -> X | internal energy fall, VDDL (fJ) | 2.33 | 2.08 | 1.40 |
| A -> X | internal energy rise, VPWR (fJ) | 3.46 | 3.45 | 3.47 |
| A -> X | internal energy fall, VPWR (fJ) | 37.66 | 37.72 | 37.86 |

Input capacitance: A 7.01 fF. Leakage (mean over input states): 0.0356 nW.

Output swing of X (stated: 0 to VDDL; operating points): 0.000 V to 1.080 V at VDDL 1.08 V.

Minimum VDDL at ss, ideal-source input (outputs at their rails within 5 ns): <= 0.3 (sweep floor) V; stated 0.3 V.

## Minimum VDDL at every condition beside the hs floor and the device bound, input driven by an hs inverter (reports/minvddl.md)

Driver hs inv_4; worst nominal 0.30 V at every condition; stated VDDL_MIN 0.30 V: the worst nominal minimum (a high-to-low shifter's VDDL is its output rail; measured from 1.08 V down to 0.30 V, the table's range); worst gap to the larger of hs floor and device bound -0.16 V at ff 125 C VPWR 1.60 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.82 | 0.80 | **0.30** | -0.52 | -0.50 |
| tt | -40 | 1.95 | 0.82 | 0.80 | **0.30** | -0.52 | -0.50 |
| tt | 25 | 1.60 | 0.64 | 0.66 | **0.30** | -0.34 | -0.36 |
| tt | 25 | 1.95 | 0.64 | 0.66 | **0.30** | -0.34 | -0.36 |
| tt | 125 | 1.60 | 0.48 | 0.52 | **0.30** | -0.18 | -0.22 |
| tt | 125 | 1.95 | 0.48 | 0.54 | **0.30** | -0.18 | -0.24 |
| ss | -40 | 1.60 | 0.88 | 0.86 | **0.30** | -0.58 | -0.56 |
| ss | -40 | 1.95 | 0.88 | 0.86 | **0.30** | -0.58 | -0.56 |
| ss | 25 | 1.60 | 0.72 | 0.72 | **0.30** | -0.42 | -0.42 |
| ss | 25 | 1.95 | 0.72 | 0.72 | **0.30** | -0.42 | -0.42 |
| ss | 125 | 1.60 | 0.56 | 0.58 | **0.30** | -0.26 | -0.28 |
| ss | 125 | 1.95 | 0.56 | 0.58 | **0.30** | -0.26 | -0.28 |
| ff | -40 | 1.60 | 0.74 | 0.74 | **0.30** | -0.44 | -0.44 |
| ff | -40 | 1.95 | 0.74 | 0.74 | **0.30** | -0.44 | -0.44 |
| ff | 25 | 1.60 | 0.56 | 0.60 | **0.30** | -0.26 | -0.30 |
| ff | 25 | 1.95 | 0.56 | 0.60 | **0.30** | -0.26 | -0.30 |
| ff | 125 | 1.60 | 0.40 | 0.46 | **0.30** | -0.10 | -0.16 |
| ff | 125 | 1.95 | 0.40 | 0.48 | **0.30** | -0.10 | -0.18 |
| sf | -40 | 1.60 | 0.92 | 0.88 | **0.30** | -0.62 | -0.58 |
| sf | -40 | 1.95 | 0.92 | 0.88 | **0.30** | -0.62 | -0.58 |
| sf | 25 | 1.60 | 0.74 | 0.72 | **0.30** | -0.44 | -0.42 |
| sf | 25 | 1.95 | 0.74 | 0.72 | **0.30** | -0.44 | -0.42 |
| sf | 125 | 1.60 | 0.46 | 0.50 | **0.30** | -0.16 | -0.20 |
| sf | 125 | 1.95 | 0.46 | 0.50 | **0.30** | -0.16 | -0.20 |
| fs | -40 | 1.60 | 0.74 | 0.74 | **0.30** | -0.44 | -0.44 |
| fs | -40 | 1.95 | 0.74 | 0.74 | **0.30** | -0.44 | -0.44 |
| fs | 25 | 1.60 | 0.66 | 0.68 | **0.30** | -0.36 | -0.38 |
| fs | 25 | 1.95 | 0.66 | 0.68 | **0.30** | -0.36 | -0.38 |
| fs | 125 | 1.60 | 0.56 | 0.58 | **0.30** | -0.26 | -0.28 |
| fs | 125 | 1.95 | 0.56 | 0.58 | **0.30** | -0.26 | -0.28 |

Minimum per Liberty PVT (the table's conditions it covers):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.30 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 0.30 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.30 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.30 |

![delay and energy vs VDDL](ugdc__ls_hl_4.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__ls_hl_4 | 27.17 | 7.27 (A) | 0.0741 / 0.164 | 150.2 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 35.03 | 5.41 (A) | 0.617 / 0.284 | 50.51 | - |
| ss | ugdc__ls_hl_4 | 27.17 | 7.01 (A) | 0.0954 / 0.256 | 108.3 | <= 0.3 (sweep floor) |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 35.03 | 5.04 (A) | 8.2 / 2.31 | 49.78 | - |

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (the library's; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| minimum VDDL above the larger of hs floor and device bound, worst condition, driven input (V) | -0.16 | 0.02 | met |

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMN1 | sky130_fd_pr__nfet_01v8 | AB A VGND VNB | 0.64 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8 | AB A VPWR VPB | 1.00 | 0.15 |
| XMN2A | sky130_fd_pr__nfet_01v8 | X AB VGND VNB | 0.64 | 0.15 |
| XMN2B | sky130_fd_pr__nfet_01v8 | X AB VGND VNB | 0.64 | 0.15 |
| XMN2C | sky130_fd_pr__nfet_01v8 | X AB VGND VNB | 0.64 | 0.15 |
| XMN2D | sky130_fd_pr__nfet_01v8 | X AB VGND VNB | 0.64 | 0.15 |
| XMN2E | sky130_fd_pr__nfet_01v8 | X AB VGND VNB | 0.64 | 0.15 |
| XMN2F | sky130_fd_pr__nfet_01v8 | X AB VGND VNB | 0.64 | 0.15 |
| XMN2G | sky130_fd_pr__nfet_01v8 | X AB VGND VNB | 0.64 | 0.15 |
| XMP2A | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMP2B | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMP2C | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMP2D | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMP2E | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMP2F | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMP2G | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMP2H | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMUA | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.64 | 0.15 |
| XMUB | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.64 | 0.15 |
| XMUC | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.64 | 0.15 |
| XMUD | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.64 | 0.15 |
| XMUE | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.64 | 0.15 |
| XMUF | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.64 | 0.15 |
| XMUG | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.64 | 0.15 |
| XMUH | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.64 | 0.15 |

