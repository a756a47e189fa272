# ugdc__isoandb_4

isolation cell: X = A&!SLEEP. 10 sites, 4.80 x 3.33 um = 15.98 um^2.

![layout](ugdc__isoandb_4.layout.png)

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
| A -> X | cell_rise (ns) | 0.091 | 0.108 | 0.247 |
| A -> X | cell_fall (ns) | 0.114 | 0.129 | 0.222 |
| A -> X | rise_transition (ns) | 0.024 | 0.039 | 0.229 |
| A -> X | fall_transition (ns) | 0.023 | 0.034 | 0.126 |
| A -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.03 | 0.03 |
| A -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.03 | -0.03 |
| A -> X | internal energy rise, VPWR (fJ) | 29.43 | 29.77 | 32.16 |
| A -> X | internal energy fall, VPWR (fJ) | 34.60 | 34.75 | 36.88 |
| SLEEP -> X | cell_rise (ns) | 0.139 | 0.156 | 0.294 |
| SLEEP -> X | cell_fall (ns) | 0.159 | 0.174 | 0.268 |
| SLEEP -> X | rise_transition (ns) | 0.024 | 0.039 | 0.229 |
| SLEEP -> X | fall_transition (ns) | 0.024 | 0.034 | 0.126 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | -0.02 | -0.02 | -0.02 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | 0.02 | 0.02 | 0.02 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 45.46 | 45.76 | 48.13 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 38.35 | 38.35 | 40.93 |

Input capacitance: A 3.38 fF, SLEEP 2.66 fF. Leakage (mean over input states): 2.12 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.128 | 0.152 | 0.369 |
| A -> X | cell_fall (ns) | 0.184 | 0.204 | 0.320 |
| A -> X | rise_transition (ns) | 0.032 | 0.054 | 0.348 |
| A -> X | fall_transition (ns) | 0.034 | 0.045 | 0.156 |
| A -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.03 | 0.03 |
| A -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.03 | -0.03 |
| A -> X | internal energy rise, VPWR (fJ) | 22.21 | 22.86 | 24.63 |
| A -> X | internal energy fall, VPWR (fJ) | 25.52 | 26.32 | 27.98 |
| SLEEP -> X | cell_rise (ns) | 0.205 | 0.229 | 0.446 |
| SLEEP -> X | cell_fall (ns) | 0.247 | 0.266 | 0.383 |
| SLEEP -> X | rise_transition (ns) | 0.032 | 0.055 | 0.348 |
| SLEEP -> X | fall_transition (ns) | 0.034 | 0.046 | 0.157 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | -0.01 | -0.01 | -0.01 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | 0.01 | 0.01 | 0.01 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 34.13 | 34.73 | 36.46 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 28.28 | 29.06 | 31.03 |

Input capacitance: A 3.16 fF, SLEEP 2.48 fF. Leakage (mean over input states): 0.0183 nW.

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__isoandb_4 | 15.98 | 3.38 (A) | 0.108 / 0.129 | 90.44 | - |
| tt | sky130_fd_sc_hd__lpflow_inputiso0p_1 | 7.51 | 1.06 (A) | 0.131 / 0.139 | 39.88 | - |
| ss | ugdc__isoandb_4 | 15.98 | 3.16 (A) | 0.152 / 0.204 | 69.66 | - |
| ss | sky130_fd_sc_hd__lpflow_inputiso0p_1 | 7.51 | 0.96 (A) | 0.223 / 0.222 | 30.84 | - |

In our own row, sky130_fd_sc_hs__and2b_4 is 15.98 um^2.

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (the library's; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| area / hs cell's | 1 | 1 | met |

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMNS | sky130_fd_pr__nfet_01v8 | SB SLEEP VGND VNB | 0.48 | 0.15 |
| XMPS | sky130_fd_pr__pfet_01v8 | SB SLEEP VPWR VPB | 1.12 | 0.15 |
| XMNA | sky130_fd_pr__nfet_01v8 | Y A NB VNB | 0.96 | 0.15 |
| XMNB | sky130_fd_pr__nfet_01v8 | NB SB VGND VNB | 0.96 | 0.15 |
| XMPA | sky130_fd_pr__pfet_01v8 | Y A VPWR VPB | 1.12 | 0.15 |
| XMPB | sky130_fd_pr__pfet_01v8 | Y SB VPWR VPB | 1.12 | 0.15 |
| XMNO1 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMNO2 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMNO3 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMNO4 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMPO1 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |
| XMPO2 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |
| XMPO3 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |
| XMPO4 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |

