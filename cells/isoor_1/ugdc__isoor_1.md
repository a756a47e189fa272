# ugdc__isoor_1

isolation cell: X = A|SLEEP. 5 sites, 2.40 x 3.33 um = 7.99 um^2.

![layout](ugdc__isoor_1.layout.png)

Isolated while SLEEP = 1: outputs held at 1.

| pin | direction | swings to / supply | layer |
|---|---|---|---|
| A | input | VPWR | li1 |
| SLEEP | input | VPWR | li1 |
| X | output | VPWR | li1 |
| VDDL | supply | - | met2 strap, y = 1.665 um, full width |
| VGND | supply | - | met1 |
| VNB | supply | - | met1 |
| VPB | supply | - | met1 |
| VPWR | supply | - | met1 |

## tt: 25 C, VPWR 1.8 V, VDDL 1.2 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.070 | 0.114 | 0.612 |
| A -> X | cell_fall (ns) | 0.126 | 0.169 | 0.462 |
| A -> X | rise_transition (ns) | 0.022 | 0.080 | 0.826 |
| A -> X | fall_transition (ns) | 0.028 | 0.061 | 0.414 |
| A -> X | internal energy rise, VDDL (fJ) | 0.04 | 0.04 | 0.04 |
| A -> X | internal energy fall, VDDL (fJ) | -0.04 | -0.04 | -0.04 |
| A -> X | internal energy rise, VPWR (fJ) | 8.13 | 8.68 | 8.91 |
| A -> X | internal energy fall, VPWR (fJ) | 12.66 | 13.01 | 13.35 |
| SLEEP -> X | cell_rise (ns) | 0.075 | 0.118 | 0.616 |
| SLEEP -> X | cell_fall (ns) | 0.141 | 0.183 | 0.476 |
| SLEEP -> X | rise_transition (ns) | 0.023 | 0.081 | 0.826 |
| SLEEP -> X | fall_transition (ns) | 0.028 | 0.061 | 0.414 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.04 | 0.04 | 0.04 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.04 | -0.04 | -0.04 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 9.23 | 9.50 | 9.43 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 14.06 | 14.39 | 14.59 |

Input capacitance: A 1.93 fF, SLEEP 1.98 fF. Leakage (mean over input states): 0.216 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.102 | 0.172 | 0.979 |
| A -> X | cell_fall (ns) | 0.235 | 0.291 | 0.662 |
| A -> X | rise_transition (ns) | 0.032 | 0.124 | 1.277 |
| A -> X | fall_transition (ns) | 0.041 | 0.082 | 0.509 |
| A -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.03 | 0.03 |
| A -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.03 | -0.03 |
| A -> X | internal energy rise, VPWR (fJ) | 6.43 | 6.81 | 6.90 |
| A -> X | internal energy fall, VPWR (fJ) | 9.69 | 10.04 | 10.27 |
| SLEEP -> X | cell_rise (ns) | 0.108 | 0.177 | 0.984 |
| SLEEP -> X | cell_fall (ns) | 0.256 | 0.312 | 0.683 |
| SLEEP -> X | rise_transition (ns) | 0.033 | 0.124 | 1.277 |
| SLEEP -> X | fall_transition (ns) | 0.041 | 0.082 | 0.509 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.03 | 0.03 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.03 | -0.03 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 7.24 | 7.44 | 7.37 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 10.51 | 10.86 | 11.01 |

Input capacitance: A 1.81 fF, SLEEP 1.86 fF. Leakage (mean over input states): 0.00701 nW.

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__isoor_1 | 7.99 | 1.93 (A) | 0.114 / 0.169 | 47.61 | - |
| tt | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6.26 | 1.09 (A) | 0.109 / 0.195 | 38.38 | - |
| ss | ugdc__isoor_1 | 7.99 | 1.81 (A) | 0.172 / 0.291 | 37.33 | - |
| ss | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6.26 | 0.99 (A) | 0.186 / 0.35 | 29.87 | - |

In our own row, sky130_fd_sc_hs__or2_1 is 7.99 um^2.

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (the library's; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| area / hs cell's | 1 | 1 | met |

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMPS | sky130_fd_pr__pfet_01v8 | PS SLEEP VPWR VPB | 0.64 | 0.15 |
| XMPA | sky130_fd_pr__pfet_01v8 | Y A PS VPB | 0.64 | 0.15 |
| XMNA | sky130_fd_pr__nfet_01v8 | Y A VGND VNB | 0.42 | 0.15 |
| XMNS | sky130_fd_pr__nfet_01v8 | Y SLEEP VGND VNB | 0.42 | 0.15 |
| XMNO | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMPO | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |

