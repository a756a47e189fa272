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
| A -> X | cell_rise (ns) | 0.097 | 0.128 | 0.388 |
| A -> X | cell_fall (ns) | 0.105 | 0.129 | 0.286 |
| A -> X | rise_transition (ns) | 0.033 | 0.059 | 0.432 |
| A -> X | fall_transition (ns) | 0.027 | 0.045 | 0.217 |
| A -> X | internal energy rise, VDDL (fJ) | 0.04 | 0.04 | 0.04 |
| A -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.04 | -0.04 |
| A -> X | internal energy rise, VPWR (fJ) | 14.12 | 13.97 | 15.67 |
| A -> X | internal energy fall, VPWR (fJ) | 18.43 | 18.61 | 19.57 |
| SLEEP_B -> X | cell_rise (ns) | 0.102 | 0.134 | 0.392 |
| SLEEP_B -> X | cell_fall (ns) | 0.108 | 0.133 | 0.288 |
| SLEEP_B -> X | rise_transition (ns) | 0.033 | 0.061 | 0.432 |
| SLEEP_B -> X | fall_transition (ns) | 0.027 | 0.044 | 0.217 |
| SLEEP_B -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.04 | 0.04 |
| SLEEP_B -> X | internal energy fall, VDDL (fJ) | -0.04 | -0.04 | -0.04 |
| SLEEP_B -> X | internal energy rise, VPWR (fJ) | 14.51 | 14.86 | 15.78 |
| SLEEP_B -> X | internal energy fall, VPWR (fJ) | 19.94 | 20.28 | 21.04 |

Input capacitance: A 2.03 fF, SLEEP_B 2.09 fF. Leakage (mean over input states): 0.895 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.145 | 0.189 | 0.601 |
| A -> X | cell_fall (ns) | 0.178 | 0.211 | 0.408 |
| A -> X | rise_transition (ns) | 0.039 | 0.082 | 0.658 |
| A -> X | fall_transition (ns) | 0.036 | 0.056 | 0.268 |
| A -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.03 | 0.03 |
| A -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.03 | -0.03 |
| A -> X | internal energy rise, VPWR (fJ) | 10.71 | 10.81 | 11.60 |
| A -> X | internal energy fall, VPWR (fJ) | 13.35 | 13.97 | 14.68 |
| SLEEP_B -> X | cell_rise (ns) | 0.151 | 0.196 | 0.607 |
| SLEEP_B -> X | cell_fall (ns) | 0.186 | 0.218 | 0.414 |
| SLEEP_B -> X | rise_transition (ns) | 0.042 | 0.082 | 0.658 |
| SLEEP_B -> X | fall_transition (ns) | 0.034 | 0.055 | 0.268 |
| SLEEP_B -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.03 | 0.03 |
| SLEEP_B -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.03 | -0.03 |
| SLEEP_B -> X | internal energy rise, VPWR (fJ) | 10.68 | 11.06 | 11.55 |
| SLEEP_B -> X | internal energy fall, VPWR (fJ) | 14.76 | 15.25 | 15.85 |

Input capacitance: A 1.90 fF, SLEEP_B 1.94 fF. Leakage (mean over input states): 0.00991 nW.

Minimum VDDL at ss: <= 0.3 (sweep floor) V.

![delay and energy vs VDDL](ugdc__isoand_2.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__isoand_2 | 9.59 | 2.03 (A) | 0.128 / 0.129 | 58.5 | - |
| tt | sky130_fd_sc_hd__lpflow_inputiso0n_1 | 6.26 | 1.08 (A) | 0.125 / 0.123 | 38.09 | - |
| ss | ugdc__isoand_2 | 9.59 | 1.90 (A) | 0.189 / 0.21 | 45.26 | <= 0.3 (sweep floor) |
| ss | sky130_fd_sc_hd__lpflow_inputiso0n_1 | 6.26 | 0.97 (A) | 0.208 / 0.195 | 29.7 | <= 0.3 (sweep floor) |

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

