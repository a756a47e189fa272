# ugdc__isoand_2

isolation cell: X = A&SLEEP_B. 6 sites, 2.88 x 3.33 um = 9.59 um^2.

![layout](ugdc__isoand_2.layout.png)

Isolated while SLEEP_B = 1: outputs held at 0.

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
| A -> X | cell_rise (ns) | 0.099 | 0.130 | 0.389 |
| A -> X | cell_fall (ns) | 0.107 | 0.132 | 0.287 |
| A -> X | rise_transition (ns) | 0.026 | 0.056 | 0.432 |
| A -> X | fall_transition (ns) | 0.021 | 0.039 | 0.217 |
| A -> X | internal energy rise, VDDL (fJ) | 0.04 | 0.04 | 0.04 |
| A -> X | internal energy fall, VDDL (fJ) | -0.04 | -0.04 | -0.04 |
| A -> X | internal energy rise, VPWR (fJ) | 14.29 | 14.49 | 15.11 |
| A -> X | internal energy fall, VPWR (fJ) | 18.04 | 18.62 | 19.75 |
| SLEEP_B -> X | cell_rise (ns) | 0.104 | 0.135 | 0.393 |
| SLEEP_B -> X | cell_fall (ns) | 0.111 | 0.135 | 0.290 |
| SLEEP_B -> X | rise_transition (ns) | 0.026 | 0.056 | 0.432 |
| SLEEP_B -> X | fall_transition (ns) | 0.021 | 0.039 | 0.216 |
| SLEEP_B -> X | internal energy rise, VDDL (fJ) | 0.04 | 0.04 | 0.04 |
| SLEEP_B -> X | internal energy fall, VDDL (fJ) | -0.04 | -0.04 | -0.04 |
| SLEEP_B -> X | internal energy rise, VPWR (fJ) | 14.31 | 14.49 | 14.99 |
| SLEEP_B -> X | internal energy fall, VPWR (fJ) | 20.12 | 20.55 | 21.41 |

Input capacitance: A 2.05 fF, SLEEP_B 2.10 fF. Leakage (mean over input states): 0.895 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.148 | 0.192 | 0.604 |
| A -> X | cell_fall (ns) | 0.182 | 0.214 | 0.411 |
| A -> X | rise_transition (ns) | 0.035 | 0.079 | 0.658 |
| A -> X | fall_transition (ns) | 0.031 | 0.052 | 0.267 |
| A -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.03 | 0.03 |
| A -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.03 | -0.03 |
| A -> X | internal energy rise, VPWR (fJ) | 10.80 | 11.17 | 11.63 |
| A -> X | internal energy fall, VPWR (fJ) | 13.45 | 14.11 | 14.83 |
| SLEEP_B -> X | cell_rise (ns) | 0.155 | 0.199 | 0.611 |
| SLEEP_B -> X | cell_fall (ns) | 0.190 | 0.222 | 0.418 |
| SLEEP_B -> X | rise_transition (ns) | 0.035 | 0.079 | 0.658 |
| SLEEP_B -> X | fall_transition (ns) | 0.031 | 0.052 | 0.267 |
| SLEEP_B -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.03 | 0.03 |
| SLEEP_B -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.03 | -0.03 |
| SLEEP_B -> X | internal energy rise, VPWR (fJ) | 10.81 | 11.18 | 11.54 |
| SLEEP_B -> X | internal energy fall, VPWR (fJ) | 14.97 | 15.53 | 16.13 |

Input capacitance: A 1.93 fF, SLEEP_B 1.97 fF. Leakage (mean over input states): 0.00991 nW.

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__isoand_2 | 9.59 | 2.05 (A) | 0.13 / 0.132 | 59.03 | - |
| tt | sky130_fd_sc_hd__lpflow_inputiso0n_1 | 6.26 | 1.09 (A) | 0.125 / 0.125 | 38.28 | - |
| ss | ugdc__isoand_2 | 9.59 | 1.93 (A) | 0.192 / 0.214 | 45.76 | - |
| ss | sky130_fd_sc_hd__lpflow_inputiso0n_1 | 6.26 | 0.99 (A) | 0.212 / 0.199 | 29.81 | - |

In our own row, sky130_fd_sc_hs__and2_1 is 7.99 um^2.

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMNA | sky130_fd_pr__nfet_01v8 | Y A NS VNB | 0.48 | 0.15 |
| XMNS | sky130_fd_pr__nfet_01v8 | NS SLEEP_B VGND VNB | 0.48 | 0.15 |
| XMPA | sky130_fd_pr__pfet_01v8 | Y A VPWR VPB | 0.64 | 0.15 |
| XMPS | sky130_fd_pr__pfet_01v8 | Y SLEEP_B VPWR VPB | 0.64 | 0.15 |
| XMNO1 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMNO2 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMPO1 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |
| XMPO2 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |

