# ugdc__isoorb_4

isolation cell: X = A|!SLEEP_B. 9 sites, 4.32 x 3.33 um = 14.39 um^2.

![layout](ugdc__isoorb_4.layout.png)

Isolated while SLEEP_B = 1: outputs held at 1.

| pin | direction | swings to / supply | layer |
|---|---|---|---|
| A | input | VPWR | li1 |
| SLEEP_B | input | VPWR | li1 |
| X | output | VPWR | li1 |
| VDDL | supply | - | met2 strap, y = 1.665 um, full width |
| VGND | supply | - | met1 |
| VNB | supply | - | met1 |
| VPB | supply | - | met1 |
| VPWR | supply | - | met1 |

## tt: 25 C, VPWR 1.8 V, VDDL 1.2 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.084 | 0.100 | 0.234 |
| A -> X | cell_fall (ns) | 0.187 | 0.206 | 0.323 |
| A -> X | rise_transition (ns) | 0.022 | 0.036 | 0.227 |
| A -> X | fall_transition (ns) | 0.038 | 0.050 | 0.148 |
| A -> X | internal energy rise, VDDL (fJ) | 0.12 | 0.12 | 0.12 |
| A -> X | internal energy fall, VDDL (fJ) | -0.12 | -0.12 | -0.12 |
| A -> X | internal energy rise, VPWR (fJ) | 28.59 | 28.95 | 30.62 |
| A -> X | internal energy fall, VPWR (fJ) | 38.11 | 36.59 | 38.04 |
| SLEEP_B -> X | cell_rise (ns) | 0.130 | 0.145 | 0.281 |
| SLEEP_B -> X | cell_fall (ns) | 0.233 | 0.253 | 0.369 |
| SLEEP_B -> X | rise_transition (ns) | 0.022 | 0.036 | 0.227 |
| SLEEP_B -> X | fall_transition (ns) | 0.038 | 0.050 | 0.148 |
| SLEEP_B -> X | internal energy rise, VDDL (fJ) | 0.07 | 0.07 | 0.07 |
| SLEEP_B -> X | internal energy fall, VDDL (fJ) | -0.07 | -0.07 | -0.07 |
| SLEEP_B -> X | internal energy rise, VPWR (fJ) | 46.51 | 46.83 | 49.12 |
| SLEEP_B -> X | internal energy fall, VPWR (fJ) | 38.77 | 37.26 | 38.68 |

Input capacitance: A 3.06 fF, SLEEP_B 2.68 fF. Leakage (mean over input states): 0.995 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.116 | 0.138 | 0.352 |
| A -> X | cell_fall (ns) | 0.332 | 0.359 | 0.507 |
| A -> X | rise_transition (ns) | 0.028 | 0.051 | 0.346 |
| A -> X | fall_transition (ns) | 0.058 | 0.071 | 0.188 |
| A -> X | internal energy rise, VDDL (fJ) | 0.09 | 0.09 | 0.09 |
| A -> X | internal energy fall, VDDL (fJ) | -0.09 | -0.09 | -0.09 |
| A -> X | internal energy rise, VPWR (fJ) | 21.61 | 22.21 | 23.44 |
| A -> X | internal energy fall, VPWR (fJ) | 25.97 | 26.53 | 28.63 |
| SLEEP_B -> X | cell_rise (ns) | 0.188 | 0.210 | 0.425 |
| SLEEP_B -> X | cell_fall (ns) | 0.396 | 0.423 | 0.571 |
| SLEEP_B -> X | rise_transition (ns) | 0.028 | 0.051 | 0.346 |
| SLEEP_B -> X | fall_transition (ns) | 0.058 | 0.071 | 0.188 |
| SLEEP_B -> X | internal energy rise, VDDL (fJ) | 0.05 | 0.05 | 0.05 |
| SLEEP_B -> X | internal energy fall, VDDL (fJ) | -0.05 | -0.05 | -0.05 |
| SLEEP_B -> X | internal energy rise, VPWR (fJ) | 34.79 | 35.41 | 37.05 |
| SLEEP_B -> X | internal energy fall, VPWR (fJ) | 26.51 | 27.07 | 29.15 |

Input capacitance: A 2.86 fF, SLEEP_B 2.49 fF. Leakage (mean over input states): 0.0176 nW.

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__isoorb_4 | 14.39 | 3.06 (A) | 0.0995 / 0.206 | 91.46 | - |
| tt | sky130_fd_sc_hd__lpflow_inputiso1n_1 | 7.51 | 1.08 (A) | 0.112 / 0.21 | 39.73 | - |
| ss | ugdc__isoorb_4 | 14.39 | 2.86 (A) | 0.138 / 0.359 | 69.23 | - |
| ss | sky130_fd_sc_hd__lpflow_inputiso1n_1 | 7.51 | 0.98 (A) | 0.189 / 0.371 | 30.65 | - |

In our own row, sky130_fd_sc_hs__or2b_4 is 19.18 um^2.

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (the library's; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| area / hs cell's | 0.75 | 1 | met |

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMNS | sky130_fd_pr__nfet_01v8 | S SLEEP_B VGND VNB | 0.48 | 0.15 |
| XMPS | sky130_fd_pr__pfet_01v8 | S SLEEP_B VPWR VPB | 1.12 | 0.15 |
| XMPS2 | sky130_fd_pr__pfet_01v8 | PS S VPWR VPB | 1.12 | 0.15 |
| XMPA | sky130_fd_pr__pfet_01v8 | Y A PS VPB | 1.12 | 0.15 |
| XMNS2 | sky130_fd_pr__nfet_01v8 | Y S VGND VNB | 0.74 | 0.15 |
| XMNA | sky130_fd_pr__nfet_01v8 | Y A VGND VNB | 0.74 | 0.15 |
| XMNO1 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMNO2 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMNO3 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMNO4 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMPO1 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |
| XMPO2 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |
| XMPO3 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |
| XMPO4 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |

