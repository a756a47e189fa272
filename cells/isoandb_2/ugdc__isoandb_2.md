# ugdc__isoandb_2

isolation cell: X = A&!SLEEP. 7 sites, 3.36 x 3.33 um = 11.19 um^2.

![layout](ugdc__isoandb_2.layout.png)

Isolated while SLEEP = 1: outputs held at 0.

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
| A -> X | cell_rise (ns) | 0.101 | 0.132 | 0.392 |
| A -> X | cell_fall (ns) | 0.104 | 0.129 | 0.284 |
| A -> X | rise_transition (ns) | 0.026 | 0.056 | 0.432 |
| A -> X | fall_transition (ns) | 0.021 | 0.039 | 0.217 |
| A -> X | internal energy rise, VDDL (fJ) | 0.04 | 0.04 | 0.04 |
| A -> X | internal energy fall, VDDL (fJ) | -0.04 | -0.04 | -0.04 |
| A -> X | internal energy rise, VPWR (fJ) | 14.78 | 15.05 | 16.15 |
| A -> X | internal energy fall, VPWR (fJ) | 17.81 | 18.31 | 19.17 |
| SLEEP -> X | cell_rise (ns) | 0.153 | 0.184 | 0.444 |
| SLEEP -> X | cell_fall (ns) | 0.140 | 0.165 | 0.323 |
| SLEEP -> X | rise_transition (ns) | 0.026 | 0.056 | 0.432 |
| SLEEP -> X | fall_transition (ns) | 0.022 | 0.040 | 0.218 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.00 | 0.00 | 0.00 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.00 | -0.00 | -0.00 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 24.89 | 25.13 | 26.21 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 19.35 | 19.79 | 20.98 |

Input capacitance: A 2.04 fF, SLEEP 2.12 fF. Leakage (mean over input states): 0.995 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.151 | 0.195 | 0.608 |
| A -> X | cell_fall (ns) | 0.179 | 0.211 | 0.407 |
| A -> X | rise_transition (ns) | 0.035 | 0.080 | 0.658 |
| A -> X | fall_transition (ns) | 0.031 | 0.052 | 0.268 |
| A -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.03 | 0.03 |
| A -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.03 | -0.03 |
| A -> X | internal energy rise, VPWR (fJ) | 11.14 | 11.58 | 12.34 |
| A -> X | internal energy fall, VPWR (fJ) | 13.34 | 13.95 | 14.53 |
| SLEEP -> X | cell_rise (ns) | 0.244 | 0.288 | 0.701 |
| SLEEP -> X | cell_fall (ns) | 0.231 | 0.263 | 0.462 |
| SLEEP -> X | rise_transition (ns) | 0.036 | 0.080 | 0.658 |
| SLEEP -> X | fall_transition (ns) | 0.033 | 0.054 | 0.269 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.00 | 0.00 | 0.00 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.00 | -0.00 | -0.00 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 18.79 | 19.21 | 19.96 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 14.48 | 15.09 | 15.88 |

Input capacitance: A 1.92 fF, SLEEP 1.99 fF. Leakage (mean over input states): 0.0127 nW.

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__isoandb_2 | 11.19 | 2.04 (A) | 0.132 / 0.129 | 59.29 | - |
| tt | sky130_fd_sc_hd__lpflow_inputiso0p_1 | 7.51 | 1.06 (A) | 0.131 / 0.139 | 39.88 | - |
| ss | ugdc__isoandb_2 | 11.19 | 1.92 (A) | 0.195 / 0.211 | 46.01 | - |
| ss | sky130_fd_sc_hd__lpflow_inputiso0p_1 | 7.51 | 0.96 (A) | 0.223 / 0.222 | 30.84 | - |

In our own row, sky130_fd_sc_hs__and2b_1 is 11.19 um^2.

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMNS | sky130_fd_pr__nfet_01v8 | SB SLEEP VGND VNB | 0.48 | 0.15 |
| XMPS | sky130_fd_pr__pfet_01v8 | SB SLEEP VPWR VPB | 0.64 | 0.15 |
| XMNA | sky130_fd_pr__nfet_01v8 | Y A NB VNB | 0.48 | 0.15 |
| XMNB | sky130_fd_pr__nfet_01v8 | NB SB VGND VNB | 0.48 | 0.15 |
| XMPA | sky130_fd_pr__pfet_01v8 | Y A VPWR VPB | 0.64 | 0.15 |
| XMPB | sky130_fd_pr__pfet_01v8 | Y SB VPWR VPB | 0.64 | 0.15 |
| XMNO1 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMNO2 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMPO1 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |
| XMPO2 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |

