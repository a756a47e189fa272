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
| A -> X | cell_rise (ns) | 0.078 | 0.124 | 0.623 |
| A -> X | cell_fall (ns) | 0.103 | 0.140 | 0.425 |
| A -> X | rise_transition (ns) | 0.031 | 0.084 | 0.827 |
| A -> X | fall_transition (ns) | 0.029 | 0.058 | 0.412 |
| A -> X | internal energy rise, VDDL (fJ) | 0.02 | 0.03 | 0.02 |
| A -> X | internal energy fall, VDDL (fJ) | -0.02 | -0.03 | -0.03 |
| A -> X | internal energy rise, VPWR (fJ) | 7.88 | 8.21 | 9.19 |
| A -> X | internal energy fall, VPWR (fJ) | 11.68 | 11.96 | 12.28 |
| SLEEP_B -> X | cell_rise (ns) | 0.082 | 0.129 | 0.626 |
| SLEEP_B -> X | cell_fall (ns) | 0.113 | 0.151 | 0.436 |
| SLEEP_B -> X | rise_transition (ns) | 0.032 | 0.085 | 0.827 |
| SLEEP_B -> X | fall_transition (ns) | 0.030 | 0.058 | 0.412 |
| SLEEP_B -> X | internal energy rise, VDDL (fJ) | 0.02 | 0.02 | 0.02 |
| SLEEP_B -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.03 | -0.03 |
| SLEEP_B -> X | internal energy rise, VPWR (fJ) | 7.90 | 8.47 | 8.79 |
| SLEEP_B -> X | internal energy fall, VPWR (fJ) | 13.37 | 13.75 | 13.97 |

Input capacitance: A 1.75 fF, SLEEP_B 1.80 fF. Leakage (mean over input states): 0.413 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.114 | 0.185 | 0.992 |
| A -> X | cell_fall (ns) | 0.173 | 0.221 | 0.576 |
| A -> X | rise_transition (ns) | 0.043 | 0.127 | 1.278 |
| A -> X | fall_transition (ns) | 0.038 | 0.073 | 0.504 |
| A -> X | internal energy rise, VDDL (fJ) | 0.02 | 0.02 | 0.02 |
| A -> X | internal energy fall, VDDL (fJ) | -0.02 | -0.02 | -0.02 |
| A -> X | internal energy rise, VPWR (fJ) | 6.36 | 6.63 | 6.86 |
| A -> X | internal energy fall, VPWR (fJ) | 8.72 | 9.15 | 9.35 |
| SLEEP_B -> X | cell_rise (ns) | 0.120 | 0.192 | 0.998 |
| SLEEP_B -> X | cell_fall (ns) | 0.192 | 0.240 | 0.596 |
| SLEEP_B -> X | rise_transition (ns) | 0.041 | 0.127 | 1.278 |
| SLEEP_B -> X | fall_transition (ns) | 0.039 | 0.073 | 0.505 |
| SLEEP_B -> X | internal energy rise, VDDL (fJ) | 0.02 | 0.02 | 0.02 |
| SLEEP_B -> X | internal energy fall, VDDL (fJ) | -0.02 | -0.02 | -0.02 |
| SLEEP_B -> X | internal energy rise, VPWR (fJ) | 6.41 | 6.73 | 6.79 |
| SLEEP_B -> X | internal energy fall, VPWR (fJ) | 10.16 | 10.45 | 10.62 |

Input capacitance: A 1.64 fF, SLEEP_B 1.67 fF. Leakage (mean over input states): 0.00727 nW.

Minimum VDDL at ss: <= 0.3 (sweep floor) V.

![delay and energy vs VDDL](ugdc__isoand_1.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__isoand_1 | 7.99 | 1.75 (A) | 0.124 / 0.14 | 46.09 | - |
| tt | sky130_fd_sc_hd__lpflow_inputiso0n_1 | 6.26 | 1.08 (A) | 0.125 / 0.123 | 38.09 | - |
| ss | ugdc__isoand_1 | 7.99 | 1.64 (A) | 0.185 / 0.221 | 36.25 | <= 0.3 (sweep floor) |
| ss | sky130_fd_sc_hd__lpflow_inputiso0n_1 | 6.26 | 0.97 (A) | 0.208 / 0.195 | 29.7 | <= 0.3 (sweep floor) |

In our own row, sky130_fd_sc_hs__and2_1 is 7.99 um^2.

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (issue 5; char/targets.yaml)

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

