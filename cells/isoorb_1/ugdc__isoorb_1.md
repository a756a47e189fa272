# ugdc__isoorb_1

isolation cell: X = A|!SLEEP_B. 6 sites, 2.88 x 3.33 um = 9.59 um^2.

![layout](ugdc__isoorb_1.layout.png)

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
| A -> X | cell_rise (ns) | 0.068 | 0.112 | 0.609 |
| A -> X | cell_fall (ns) | 0.127 | 0.170 | 0.464 |
| A -> X | rise_transition (ns) | 0.022 | 0.081 | 0.826 |
| A -> X | fall_transition (ns) | 0.028 | 0.062 | 0.414 |
| A -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.03 | 0.03 |
| A -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.03 | -0.03 |
| A -> X | internal energy rise, VPWR (fJ) | 7.83 | 8.19 | 8.13 |
| A -> X | internal energy fall, VPWR (fJ) | 12.63 | 13.08 | 13.55 |
| SLEEP_B -> X | cell_rise (ns) | 0.122 | 0.167 | 0.666 |
| SLEEP_B -> X | cell_fall (ns) | 0.168 | 0.211 | 0.505 |
| SLEEP_B -> X | rise_transition (ns) | 0.023 | 0.081 | 0.827 |
| SLEEP_B -> X | fall_transition (ns) | 0.028 | 0.062 | 0.414 |
| SLEEP_B -> X | internal energy rise, VDDL (fJ) | -0.01 | -0.01 | -0.01 |
| SLEEP_B -> X | internal energy fall, VDDL (fJ) | 0.01 | 0.01 | 0.01 |
| SLEEP_B -> X | internal energy rise, VPWR (fJ) | 19.13 | 19.58 | 19.91 |
| SLEEP_B -> X | internal energy fall, VPWR (fJ) | 13.28 | 13.72 | 14.20 |

Input capacitance: A 1.93 fF, SLEEP_B 2.03 fF. Leakage (mean over input states): 0.317 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.101 | 0.170 | 0.976 |
| A -> X | cell_fall (ns) | 0.235 | 0.291 | 0.663 |
| A -> X | rise_transition (ns) | 0.033 | 0.124 | 1.276 |
| A -> X | fall_transition (ns) | 0.041 | 0.082 | 0.509 |
| A -> X | internal energy rise, VDDL (fJ) | 0.02 | 0.02 | 0.02 |
| A -> X | internal energy fall, VDDL (fJ) | -0.02 | -0.02 | -0.02 |
| A -> X | internal energy rise, VPWR (fJ) | 6.21 | 6.47 | 6.38 |
| A -> X | internal energy fall, VPWR (fJ) | 9.64 | 10.05 | 10.35 |
| SLEEP_B -> X | cell_rise (ns) | 0.195 | 0.265 | 1.073 |
| SLEEP_B -> X | cell_fall (ns) | 0.295 | 0.351 | 0.723 |
| SLEEP_B -> X | rise_transition (ns) | 0.033 | 0.125 | 1.277 |
| SLEEP_B -> X | fall_transition (ns) | 0.041 | 0.082 | 0.509 |
| SLEEP_B -> X | internal energy rise, VDDL (fJ) | -0.01 | -0.01 | -0.01 |
| SLEEP_B -> X | internal energy fall, VDDL (fJ) | 0.01 | 0.01 | 0.01 |
| SLEEP_B -> X | internal energy rise, VPWR (fJ) | 14.69 | 15.01 | 15.19 |
| SLEEP_B -> X | internal energy fall, VPWR (fJ) | 10.13 | 10.53 | 10.84 |

Input capacitance: A 1.81 fF, SLEEP_B 1.92 fF. Leakage (mean over input states): 0.00981 nW.

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__isoorb_1 | 9.59 | 1.93 (A) | 0.112 / 0.17 | 47.19 | - |
| tt | sky130_fd_sc_hd__lpflow_inputiso1n_1 | 7.51 | 1.08 (A) | 0.112 / 0.21 | 39.73 | - |
| ss | ugdc__isoorb_1 | 9.59 | 1.81 (A) | 0.17 / 0.291 | 36.99 | - |
| ss | sky130_fd_sc_hd__lpflow_inputiso1n_1 | 7.51 | 0.98 (A) | 0.189 / 0.371 | 30.65 | - |

In our own row, sky130_fd_sc_hs__or2b_1 is 11.19 um^2.

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (the library's; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| area / hs cell's | 0.857 | 1 | met |

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMNS | sky130_fd_pr__nfet_01v8 | S SLEEP_B VGND VNB | 0.42 | 0.15 |
| XMPS | sky130_fd_pr__pfet_01v8 | S SLEEP_B VPWR VPB | 0.64 | 0.15 |
| XMPS2 | sky130_fd_pr__pfet_01v8 | PS S VPWR VPB | 0.64 | 0.15 |
| XMPA | sky130_fd_pr__pfet_01v8 | Y A PS VPB | 0.64 | 0.15 |
| XMNS2 | sky130_fd_pr__nfet_01v8 | Y S VGND VNB | 0.42 | 0.15 |
| XMNA | sky130_fd_pr__nfet_01v8 | Y A VGND VNB | 0.42 | 0.15 |
| XMNO | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMPO | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |

