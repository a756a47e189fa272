# ugdc__isoand_4

isolation cell: X = A&SLEEP_B. 8 sites, 3.84 x 3.33 um = 12.79 um^2.

![layout](ugdc__isoand_4.layout.png)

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
| A -> X | cell_rise (ns) | 0.093 | 0.110 | 0.248 |
| A -> X | cell_fall (ns) | 0.114 | 0.129 | 0.222 |
| A -> X | rise_transition (ns) | 0.024 | 0.040 | 0.229 |
| A -> X | fall_transition (ns) | 0.023 | 0.033 | 0.125 |
| A -> X | internal energy rise, VDDL (fJ) | 0.16 | 0.16 | 0.16 |
| A -> X | internal energy fall, VDDL (fJ) | -0.16 | -0.16 | -0.16 |
| A -> X | internal energy rise, VPWR (fJ) | 28.86 | 29.07 | 30.65 |
| A -> X | internal energy fall, VPWR (fJ) | 35.78 | 36.07 | 38.75 |
| SLEEP_B -> X | cell_rise (ns) | 0.098 | 0.115 | 0.253 |
| SLEEP_B -> X | cell_fall (ns) | 0.125 | 0.140 | 0.234 |
| SLEEP_B -> X | rise_transition (ns) | 0.024 | 0.040 | 0.229 |
| SLEEP_B -> X | fall_transition (ns) | 0.024 | 0.034 | 0.126 |
| SLEEP_B -> X | internal energy rise, VDDL (fJ) | 0.16 | 0.16 | 0.16 |
| SLEEP_B -> X | internal energy fall, VDDL (fJ) | -0.16 | -0.16 | -0.16 |
| SLEEP_B -> X | internal energy rise, VPWR (fJ) | 28.92 | 29.12 | 30.54 |
| SLEEP_B -> X | internal energy fall, VPWR (fJ) | 40.12 | 40.14 | 42.16 |

Input capacitance: A 3.31 fF, SLEEP_B 3.37 fF. Leakage (mean over input states): 1.85 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.130 | 0.154 | 0.370 |
| A -> X | cell_fall (ns) | 0.184 | 0.203 | 0.319 |
| A -> X | rise_transition (ns) | 0.032 | 0.055 | 0.347 |
| A -> X | fall_transition (ns) | 0.033 | 0.044 | 0.155 |
| A -> X | internal energy rise, VDDL (fJ) | 0.13 | 0.13 | 0.13 |
| A -> X | internal energy fall, VDDL (fJ) | -0.13 | -0.13 | -0.13 |
| A -> X | internal energy rise, VPWR (fJ) | 21.80 | 22.35 | 23.60 |
| A -> X | internal energy fall, VPWR (fJ) | 26.41 | 27.27 | 29.17 |
| SLEEP_B -> X | cell_rise (ns) | 0.138 | 0.161 | 0.377 |
| SLEEP_B -> X | cell_fall (ns) | 0.202 | 0.221 | 0.338 |
| SLEEP_B -> X | rise_transition (ns) | 0.032 | 0.055 | 0.347 |
| SLEEP_B -> X | fall_transition (ns) | 0.034 | 0.045 | 0.156 |
| SLEEP_B -> X | internal energy rise, VDDL (fJ) | 0.13 | 0.13 | 0.13 |
| SLEEP_B -> X | internal energy fall, VDDL (fJ) | -0.13 | -0.13 | -0.13 |
| SLEEP_B -> X | internal energy rise, VPWR (fJ) | 21.84 | 22.36 | 23.49 |
| SLEEP_B -> X | internal energy fall, VPWR (fJ) | 29.49 | 30.20 | 31.87 |

Input capacitance: A 3.09 fF, SLEEP_B 3.12 fF. Leakage (mean over input states): 0.0155 nW.

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__isoand_4 | 12.79 | 3.31 (A) | 0.11 / 0.129 | 91.07 | - |
| tt | sky130_fd_sc_hd__lpflow_inputiso0n_1 | 6.26 | 1.09 (A) | 0.125 / 0.125 | 38.28 | - |
| ss | ugdc__isoand_4 | 12.79 | 3.09 (A) | 0.154 / 0.203 | 70.1 | - |
| ss | sky130_fd_sc_hd__lpflow_inputiso0n_1 | 6.26 | 0.99 (A) | 0.212 / 0.199 | 29.81 | - |

In our own row, sky130_fd_sc_hs__and2_4 is 14.39 um^2.

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (the library's; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| area / hs cell's | 0.889 | 1 | met |

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMNA | sky130_fd_pr__nfet_01v8 | Y A NS VNB | 0.96 | 0.15 |
| XMNS | sky130_fd_pr__nfet_01v8 | NS SLEEP_B VGND VNB | 0.96 | 0.15 |
| XMPA | sky130_fd_pr__pfet_01v8 | Y A VPWR VPB | 1.12 | 0.15 |
| XMPS | sky130_fd_pr__pfet_01v8 | Y SLEEP_B VPWR VPB | 1.12 | 0.15 |
| XMNO1 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMNO2 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMNO3 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMNO4 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMPO1 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |
| XMPO2 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |
| XMPO3 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |
| XMPO4 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |

