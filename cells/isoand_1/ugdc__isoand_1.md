# ugdc__isoand_1

isolation cell: X = A&SLEEP_B. 5 sites, 2.40 x 3.33 um = 7.99 um^2.

![layout](ugdc__isoand_1.layout.png)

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
| A -> X | cell_rise (ns) | 0.078 | 0.125 | 0.623 |
| A -> X | cell_fall (ns) | 0.105 | 0.142 | 0.427 |
| A -> X | rise_transition (ns) | 0.026 | 0.083 | 0.828 |
| A -> X | fall_transition (ns) | 0.023 | 0.053 | 0.411 |
| A -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.03 | 0.03 |
| A -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.03 | -0.03 |
| A -> X | internal energy rise, VPWR (fJ) | 8.13 | 8.47 | 8.50 |
| A -> X | internal energy fall, VPWR (fJ) | 11.52 | 12.07 | 12.45 |
| SLEEP_B -> X | cell_rise (ns) | 0.083 | 0.129 | 0.628 |
| SLEEP_B -> X | cell_fall (ns) | 0.117 | 0.153 | 0.438 |
| SLEEP_B -> X | rise_transition (ns) | 0.026 | 0.083 | 0.828 |
| SLEEP_B -> X | fall_transition (ns) | 0.023 | 0.054 | 0.412 |
| SLEEP_B -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.03 | 0.03 |
| SLEEP_B -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.03 | -0.03 |
| SLEEP_B -> X | internal energy rise, VPWR (fJ) | 8.19 | 8.48 | 8.36 |
| SLEEP_B -> X | internal energy fall, VPWR (fJ) | 13.66 | 14.03 | 14.31 |

Input capacitance: A 1.77 fF, SLEEP_B 1.82 fF. Leakage (mean over input states): 0.413 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.116 | 0.187 | 0.995 |
| A -> X | cell_fall (ns) | 0.177 | 0.224 | 0.580 |
| A -> X | rise_transition (ns) | 0.036 | 0.126 | 1.279 |
| A -> X | fall_transition (ns) | 0.032 | 0.069 | 0.504 |
| A -> X | internal energy rise, VDDL (fJ) | 0.02 | 0.02 | 0.02 |
| A -> X | internal energy fall, VDDL (fJ) | -0.02 | -0.02 | -0.02 |
| A -> X | internal energy rise, VPWR (fJ) | 6.45 | 6.70 | 6.68 |
| A -> X | internal energy fall, VPWR (fJ) | 8.83 | 9.26 | 9.46 |
| SLEEP_B -> X | cell_rise (ns) | 0.123 | 0.194 | 1.001 |
| SLEEP_B -> X | cell_fall (ns) | 0.197 | 0.243 | 0.600 |
| SLEEP_B -> X | rise_transition (ns) | 0.036 | 0.126 | 1.278 |
| SLEEP_B -> X | fall_transition (ns) | 0.032 | 0.070 | 0.505 |
| SLEEP_B -> X | internal energy rise, VDDL (fJ) | 0.02 | 0.02 | 0.02 |
| SLEEP_B -> X | internal energy fall, VDDL (fJ) | -0.02 | -0.02 | -0.02 |
| SLEEP_B -> X | internal energy rise, VPWR (fJ) | 6.49 | 6.70 | 6.58 |
| SLEEP_B -> X | internal energy fall, VPWR (fJ) | 10.36 | 10.69 | 10.86 |

Input capacitance: A 1.67 fF, SLEEP_B 1.70 fF. Leakage (mean over input states): 0.00727 nW.

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__isoand_1 | 7.99 | 1.77 (A) | 0.125 / 0.142 | 46.46 | - |
| tt | sky130_fd_sc_hd__lpflow_inputiso0n_1 | 6.26 | 1.09 (A) | 0.125 / 0.125 | 38.28 | - |
| ss | ugdc__isoand_1 | 7.99 | 1.67 (A) | 0.187 / 0.224 | 36.44 | - |
| ss | sky130_fd_sc_hd__lpflow_inputiso0n_1 | 6.26 | 0.99 (A) | 0.212 / 0.199 | 29.81 | - |

In our own row, sky130_fd_sc_hs__and2_1 is 7.99 um^2.

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (the library's; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| area / hs cell's | 1 | 1 | met |

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMNA | sky130_fd_pr__nfet_01v8 | Y A NS VNB | 0.48 | 0.15 |
| XMNS | sky130_fd_pr__nfet_01v8 | NS SLEEP_B VGND VNB | 0.48 | 0.15 |
| XMPA | sky130_fd_pr__pfet_01v8 | Y A VPWR VPB | 0.42 | 0.15 |
| XMPS | sky130_fd_pr__pfet_01v8 | Y SLEEP_B VPWR VPB | 0.42 | 0.15 |
| XMNO | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMPO | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |

