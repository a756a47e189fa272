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
| A -> X | cell_rise (ns) | 0.078 | 0.104 | 0.360 |
| A -> X | cell_fall (ns) | 0.142 | 0.172 | 0.343 |
| A -> X | rise_transition (ns) | 0.020 | 0.049 | 0.431 |
| A -> X | fall_transition (ns) | 0.028 | 0.049 | 0.226 |
| A -> X | internal energy rise, VDDL (fJ) | 0.05 | 0.05 | 0.05 |
| A -> X | internal energy fall, VDDL (fJ) | -0.05 | -0.05 | -0.05 |
| A -> X | internal energy rise, VPWR (fJ) | 14.15 | 14.73 | 15.81 |
| A -> X | internal energy fall, VPWR (fJ) | 19.62 | 19.59 | 20.54 |
| SLEEP -> X | cell_rise (ns) | 0.084 | 0.110 | 0.365 |
| SLEEP -> X | cell_fall (ns) | 0.157 | 0.186 | 0.357 |
| SLEEP -> X | rise_transition (ns) | 0.021 | 0.049 | 0.431 |
| SLEEP -> X | fall_transition (ns) | 0.028 | 0.049 | 0.226 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.05 | 0.05 | 0.05 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.05 | -0.05 | -0.05 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 15.61 | 15.93 | 16.41 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 21.40 | 21.37 | 22.17 |

Input capacitance: A 2.26 fF, SLEEP 2.31 fF. Leakage (mean over input states): 0.414 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.112 | 0.150 | 0.561 |
| A -> X | cell_fall (ns) | 0.256 | 0.295 | 0.513 |
| A -> X | rise_transition (ns) | 0.027 | 0.072 | 0.656 |
| A -> X | fall_transition (ns) | 0.042 | 0.066 | 0.281 |
| A -> X | internal energy rise, VDDL (fJ) | 0.04 | 0.04 | 0.04 |
| A -> X | internal energy fall, VDDL (fJ) | -0.04 | -0.04 | -0.04 |
| A -> X | internal energy rise, VPWR (fJ) | 10.84 | 11.38 | 12.02 |
| A -> X | internal energy fall, VPWR (fJ) | 14.34 | 14.84 | 15.61 |
| SLEEP -> X | cell_rise (ns) | 0.118 | 0.156 | 0.566 |
| SLEEP -> X | cell_fall (ns) | 0.277 | 0.316 | 0.534 |
| SLEEP -> X | rise_transition (ns) | 0.027 | 0.072 | 0.657 |
| SLEEP -> X | fall_transition (ns) | 0.042 | 0.066 | 0.281 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.04 | 0.04 | 0.04 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.04 | -0.04 | -0.04 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 11.89 | 12.27 | 12.57 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 15.40 | 15.90 | 16.59 |

Input capacitance: A 2.11 fF, SLEEP 2.16 fF. Leakage (mean over input states): 0.00962 nW.

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__isoor_2 | 9.59 | 2.26 (A) | 0.104 / 0.172 | 60.24 | - |
| tt | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6.26 | 1.09 (A) | 0.109 / 0.195 | 38.38 | - |
| ss | ugdc__isoor_2 | 9.59 | 2.11 (A) | 0.15 / 0.295 | 46.7 | - |
| ss | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6.26 | 0.99 (A) | 0.186 / 0.35 | 29.87 | - |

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

