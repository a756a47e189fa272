# ugdc__isoor_2

isolation cell: X = A|SLEEP. 6 sites, 2.88 x 3.33 um = 9.59 um^2.

![layout](ugdc__isoor_2.layout.png)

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
| A -> X | cell_rise (ns) | 0.077 | 0.104 | 0.360 |
| A -> X | cell_fall (ns) | 0.140 | 0.170 | 0.341 |
| A -> X | rise_transition (ns) | 0.028 | 0.052 | 0.431 |
| A -> X | fall_transition (ns) | 0.032 | 0.052 | 0.227 |
| A -> X | internal energy rise, VDDL (fJ) | 0.04 | 0.04 | 0.04 |
| A -> X | internal energy fall, VDDL (fJ) | -0.05 | -0.04 | -0.04 |
| A -> X | internal energy rise, VPWR (fJ) | 13.53 | 14.21 | 16.46 |
| A -> X | internal energy fall, VPWR (fJ) | 19.70 | 19.63 | 20.46 |
| SLEEP -> X | cell_rise (ns) | 0.083 | 0.110 | 0.364 |
| SLEEP -> X | cell_fall (ns) | 0.153 | 0.184 | 0.355 |
| SLEEP -> X | rise_transition (ns) | 0.029 | 0.055 | 0.431 |
| SLEEP -> X | fall_transition (ns) | 0.035 | 0.054 | 0.227 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.04 | 0.04 | 0.04 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.04 | -0.04 | -0.05 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 15.02 | 16.35 | 17.08 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 21.42 | 21.39 | 22.03 |

Input capacitance: A 2.27 fF, SLEEP 2.30 fF. Leakage (mean over input states): 0.414 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.109 | 0.149 | 0.559 |
| A -> X | cell_fall (ns) | 0.253 | 0.292 | 0.510 |
| A -> X | rise_transition (ns) | 0.034 | 0.074 | 0.656 |
| A -> X | fall_transition (ns) | 0.046 | 0.069 | 0.282 |
| A -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.03 | 0.03 |
| A -> X | internal energy fall, VDDL (fJ) | -0.04 | -0.04 | -0.04 |
| A -> X | internal energy rise, VPWR (fJ) | 10.70 | 11.28 | 12.24 |
| A -> X | internal energy fall, VPWR (fJ) | 14.34 | 14.79 | 15.52 |
| SLEEP -> X | cell_rise (ns) | 0.115 | 0.154 | 0.563 |
| SLEEP -> X | cell_fall (ns) | 0.271 | 0.311 | 0.529 |
| SLEEP -> X | rise_transition (ns) | 0.036 | 0.076 | 0.656 |
| SLEEP -> X | fall_transition (ns) | 0.046 | 0.069 | 0.282 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.04 | 0.04 | 0.03 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.04 | -0.04 | -0.04 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 11.47 | 11.95 | 12.57 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 15.17 | 15.73 | 16.44 |

Input capacitance: A 2.11 fF, SLEEP 2.13 fF. Leakage (mean over input states): 0.00962 nW.

Minimum VDDL at ss: <= 0.3 (sweep floor) V.

![delay and energy vs VDDL](ugdc__isoor_2.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__isoor_2 | 9.59 | 2.27 (A) | 0.103 / 0.17 | 59.75 | - |
| tt | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6.26 | 1.08 (A) | 0.107 / 0.193 | 38.05 | - |
| ss | ugdc__isoor_2 | 9.59 | 2.10 (A) | 0.149 / 0.292 | 46.55 | <= 0.3 (sweep floor) |
| ss | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6.26 | 0.97 (A) | 0.184 / 0.346 | 29.82 | <= 0.3 (sweep floor) |

In our own row, sky130_fd_sc_hs__or2_1 is 7.99 um^2.

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMPS | sky130_fd_pr__pfet_01v8 | PS SLEEP VPWR VPB | 0.84 | 0.15 |
| XMPA | sky130_fd_pr__pfet_01v8 | Y A PS VPB | 0.84 | 0.15 |
| XMNA | sky130_fd_pr__nfet_01v8 | Y A VGND VNB | 0.48 | 0.15 |
| XMNS | sky130_fd_pr__nfet_01v8 | Y SLEEP VGND VNB | 0.48 | 0.15 |
| XMNO1 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMNO2 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMPO1 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |
| XMPO2 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |

