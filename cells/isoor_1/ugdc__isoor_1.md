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
| A -> X | cell_rise (ns) | 0.069 | 0.113 | 0.612 |
| A -> X | cell_fall (ns) | 0.124 | 0.167 | 0.460 |
| A -> X | rise_transition (ns) | 0.029 | 0.082 | 0.826 |
| A -> X | fall_transition (ns) | 0.032 | 0.065 | 0.414 |
| A -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.03 | 0.03 |
| A -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.03 | -0.03 |
| A -> X | internal energy rise, VPWR (fJ) | 7.63 | 8.52 | 9.31 |
| A -> X | internal energy fall, VPWR (fJ) | 12.78 | 12.95 | 13.26 |
| SLEEP -> X | cell_rise (ns) | 0.075 | 0.119 | 0.616 |
| SLEEP -> X | cell_fall (ns) | 0.137 | 0.180 | 0.474 |
| SLEEP -> X | rise_transition (ns) | 0.031 | 0.083 | 0.826 |
| SLEEP -> X | fall_transition (ns) | 0.035 | 0.066 | 0.414 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.03 | 0.03 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.04 | -0.03 | -0.03 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 8.71 | 9.46 | 9.76 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 14.01 | 14.30 | 14.47 |

Input capacitance: A 1.93 fF, SLEEP 1.97 fF. Leakage (mean over input states): 0.216 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.100 | 0.169 | 0.977 |
| A -> X | cell_fall (ns) | 0.231 | 0.288 | 0.658 |
| A -> X | rise_transition (ns) | 0.038 | 0.125 | 1.276 |
| A -> X | fall_transition (ns) | 0.045 | 0.085 | 0.509 |
| A -> X | internal energy rise, VDDL (fJ) | 0.02 | 0.02 | 0.03 |
| A -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.03 | -0.03 |
| A -> X | internal energy rise, VPWR (fJ) | 6.27 | 6.69 | 7.03 |
| A -> X | internal energy fall, VPWR (fJ) | 9.63 | 9.99 | 10.20 |
| SLEEP -> X | cell_rise (ns) | 0.106 | 0.175 | 0.981 |
| SLEEP -> X | cell_fall (ns) | 0.250 | 0.307 | 0.678 |
| SLEEP -> X | rise_transition (ns) | 0.039 | 0.125 | 1.276 |
| SLEEP -> X | fall_transition (ns) | 0.045 | 0.085 | 0.509 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.02 | 0.03 | 0.03 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.03 | -0.03 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 6.95 | 7.27 | 7.31 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 10.42 | 10.74 | 10.91 |

Input capacitance: A 1.80 fF, SLEEP 1.83 fF. Leakage (mean over input states): 0.00701 nW.

Minimum VDDL at ss: <= 0.3 (sweep floor) V.

![delay and energy vs VDDL](ugdc__isoor_1.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__isoor_1 | 7.99 | 1.93 (A) | 0.113 / 0.167 | 47.39 | - |
| tt | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6.26 | 1.08 (A) | 0.107 / 0.193 | 38.05 | - |
| ss | ugdc__isoor_1 | 7.99 | 1.80 (A) | 0.169 / 0.288 | 37.15 | <= 0.3 (sweep floor) |
| ss | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6.26 | 0.97 (A) | 0.184 / 0.346 | 29.82 | <= 0.3 (sweep floor) |

In our own row, sky130_fd_sc_hs__or2_1 is 7.99 um^2.

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (issue 5; char/targets.yaml)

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

