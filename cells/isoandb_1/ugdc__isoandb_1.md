# ugdc__isoandb_1

isolation cell: X = A&!SLEEP. 6 sites, 2.88 x 3.33 um = 9.59 um^2.

![layout](ugdc__isoandb_1.layout.png)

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
| A -> X | cell_rise (ns) | 0.080 | 0.127 | 0.626 |
| A -> X | cell_fall (ns) | 0.105 | 0.141 | 0.427 |
| A -> X | rise_transition (ns) | 0.026 | 0.083 | 0.827 |
| A -> X | fall_transition (ns) | 0.023 | 0.054 | 0.414 |
| A -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.03 | 0.03 |
| A -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.03 | -0.03 |
| A -> X | internal energy rise, VPWR (fJ) | 8.56 | 9.06 | 9.36 |
| A -> X | internal energy fall, VPWR (fJ) | 11.34 | 11.78 | 12.03 |
| SLEEP -> X | cell_rise (ns) | 0.144 | 0.191 | 0.690 |
| SLEEP -> X | cell_fall (ns) | 0.140 | 0.178 | 0.466 |
| SLEEP -> X | rise_transition (ns) | 0.026 | 0.083 | 0.827 |
| SLEEP -> X | fall_transition (ns) | 0.024 | 0.055 | 0.414 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | -0.01 | -0.01 | -0.01 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | 0.01 | 0.01 | 0.01 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 17.04 | 17.49 | 17.82 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 13.25 | 13.74 | 14.21 |

Input capacitance: A 1.76 fF, SLEEP 1.83 fF. Leakage (mean over input states): 0.427 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.119 | 0.191 | 0.999 |
| A -> X | cell_fall (ns) | 0.178 | 0.225 | 0.583 |
| A -> X | rise_transition (ns) | 0.037 | 0.126 | 1.277 |
| A -> X | fall_transition (ns) | 0.032 | 0.070 | 0.507 |
| A -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.03 | 0.03 |
| A -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.03 | -0.03 |
| A -> X | internal energy rise, VPWR (fJ) | 6.77 | 7.14 | 7.28 |
| A -> X | internal energy fall, VPWR (fJ) | 8.73 | 9.10 | 9.24 |
| SLEEP -> X | cell_rise (ns) | 0.235 | 0.307 | 1.115 |
| SLEEP -> X | cell_fall (ns) | 0.231 | 0.279 | 0.638 |
| SLEEP -> X | rise_transition (ns) | 0.037 | 0.127 | 1.278 |
| SLEEP -> X | fall_transition (ns) | 0.034 | 0.071 | 0.508 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | -0.01 | -0.01 | -0.01 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | 0.01 | 0.01 | 0.01 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 13.18 | 13.51 | 13.70 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 10.16 | 10.57 | 10.84 |

Input capacitance: A 1.66 fF, SLEEP 1.73 fF. Leakage (mean over input states): 0.0103 nW.

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__isoandb_1 | 9.59 | 1.76 (A) | 0.127 / 0.141 | 46.76 | - |
| tt | sky130_fd_sc_hd__lpflow_inputiso0p_1 | 7.51 | 1.06 (A) | 0.131 / 0.139 | 39.88 | - |
| ss | ugdc__isoandb_1 | 9.59 | 1.66 (A) | 0.191 / 0.225 | 36.71 | - |
| ss | sky130_fd_sc_hd__lpflow_inputiso0p_1 | 7.51 | 0.96 (A) | 0.223 / 0.222 | 30.84 | - |

In our own row, sky130_fd_sc_hs__and2b_1 is 11.19 um^2.

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (the library's; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| area / hs cell's | 0.857 | 1 | met |

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMNS | sky130_fd_pr__nfet_01v8 | SB SLEEP VGND VNB | 0.48 | 0.15 |
| XMPS | sky130_fd_pr__pfet_01v8 | SB SLEEP VPWR VPB | 0.42 | 0.15 |
| XMNA | sky130_fd_pr__nfet_01v8 | Y A NB VNB | 0.48 | 0.15 |
| XMNB | sky130_fd_pr__nfet_01v8 | NB SB VGND VNB | 0.48 | 0.15 |
| XMPA | sky130_fd_pr__pfet_01v8 | Y A VPWR VPB | 0.42 | 0.15 |
| XMPB | sky130_fd_pr__pfet_01v8 | Y SB VPWR VPB | 0.42 | 0.15 |
| XMNO | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMPO | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |

