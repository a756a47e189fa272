# ugdc__isoorb_2

isolation cell: X = A|!SLEEP_B. 7 sites, 3.36 x 3.33 um = 11.19 um^2.

![layout](ugdc__isoorb_2.layout.png)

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
| A -> X | cell_rise (ns) | 0.078 | 0.104 | 0.358 |
| A -> X | cell_fall (ns) | 0.143 | 0.172 | 0.344 |
| A -> X | rise_transition (ns) | 0.020 | 0.049 | 0.431 |
| A -> X | fall_transition (ns) | 0.028 | 0.049 | 0.226 |
| A -> X | internal energy rise, VDDL (fJ) | 0.04 | 0.04 | 0.04 |
| A -> X | internal energy fall, VDDL (fJ) | -0.04 | -0.04 | -0.04 |
| A -> X | internal energy rise, VPWR (fJ) | 13.98 | 14.42 | 14.98 |
| A -> X | internal energy fall, VPWR (fJ) | 19.71 | 19.70 | 20.92 |
| SLEEP_B -> X | cell_rise (ns) | 0.128 | 0.155 | 0.411 |
| SLEEP_B -> X | cell_fall (ns) | 0.184 | 0.213 | 0.385 |
| SLEEP_B -> X | rise_transition (ns) | 0.021 | 0.050 | 0.431 |
| SLEEP_B -> X | fall_transition (ns) | 0.028 | 0.049 | 0.226 |
| SLEEP_B -> X | internal energy rise, VDDL (fJ) | -0.00 | -0.00 | -0.00 |
| SLEEP_B -> X | internal energy fall, VDDL (fJ) | 0.00 | 0.00 | 0.00 |
| SLEEP_B -> X | internal energy rise, VPWR (fJ) | 27.81 | 28.22 | 29.30 |
| SLEEP_B -> X | internal energy fall, VPWR (fJ) | 20.37 | 20.36 | 21.57 |

Input capacitance: A 2.26 fF, SLEEP_B 2.37 fF. Leakage (mean over input states): 0.608 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.111 | 0.150 | 0.559 |
| A -> X | cell_fall (ns) | 0.257 | 0.296 | 0.514 |
| A -> X | rise_transition (ns) | 0.027 | 0.072 | 0.655 |
| A -> X | fall_transition (ns) | 0.043 | 0.067 | 0.281 |
| A -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.03 | 0.03 |
| A -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.03 | -0.03 |
| A -> X | internal energy rise, VPWR (fJ) | 10.73 | 11.18 | 11.50 |
| A -> X | internal energy fall, VPWR (fJ) | 14.32 | 14.87 | 15.78 |
| SLEEP_B -> X | cell_rise (ns) | 0.194 | 0.233 | 0.643 |
| SLEEP_B -> X | cell_fall (ns) | 0.314 | 0.353 | 0.571 |
| SLEEP_B -> X | rise_transition (ns) | 0.028 | 0.072 | 0.656 |
| SLEEP_B -> X | fall_transition (ns) | 0.043 | 0.067 | 0.281 |
| SLEEP_B -> X | internal energy rise, VDDL (fJ) | -0.00 | -0.00 | -0.00 |
| SLEEP_B -> X | internal energy fall, VDDL (fJ) | 0.00 | 0.00 | 0.00 |
| SLEEP_B -> X | internal energy rise, VPWR (fJ) | 20.99 | 21.45 | 22.14 |
| SLEEP_B -> X | internal energy fall, VPWR (fJ) | 14.85 | 15.40 | 16.31 |

Input capacitance: A 2.11 fF, SLEEP_B 2.22 fF. Leakage (mean over input states): 0.0124 nW.

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__isoorb_2 | 11.19 | 2.26 (A) | 0.104 / 0.172 | 60.04 | - |
| tt | sky130_fd_sc_hd__lpflow_inputiso1n_1 | 7.51 | 1.08 (A) | 0.112 / 0.21 | 39.73 | - |
| ss | ugdc__isoorb_2 | 11.19 | 2.11 (A) | 0.15 / 0.296 | 46.52 | - |
| ss | sky130_fd_sc_hd__lpflow_inputiso1n_1 | 7.51 | 0.98 (A) | 0.189 / 0.371 | 30.65 | - |

In our own row, sky130_fd_sc_hs__or2b_1 is 11.19 um^2.

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMNS | sky130_fd_pr__nfet_01v8 | S SLEEP_B VGND VNB | 0.48 | 0.15 |
| XMPS | sky130_fd_pr__pfet_01v8 | S SLEEP_B VPWR VPB | 0.84 | 0.15 |
| XMPS2 | sky130_fd_pr__pfet_01v8 | PS S VPWR VPB | 0.84 | 0.15 |
| XMPA | sky130_fd_pr__pfet_01v8 | Y A PS VPB | 0.84 | 0.15 |
| XMNS2 | sky130_fd_pr__nfet_01v8 | Y S VGND VNB | 0.48 | 0.15 |
| XMNA | sky130_fd_pr__nfet_01v8 | Y A VGND VNB | 0.48 | 0.15 |
| XMNO1 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMNO2 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMPO1 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |
| XMPO2 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |

