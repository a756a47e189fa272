# ugdc__isoor_4

isolation cell: X = A|SLEEP. 8 sites, 3.84 x 3.33 um = 12.79 um^2.

![layout](ugdc__isoor_4.layout.png)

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
| A -> X | cell_rise (ns) | 0.082 | 0.097 | 0.232 |
| A -> X | cell_fall (ns) | 0.183 | 0.203 | 0.319 |
| A -> X | rise_transition (ns) | 0.021 | 0.035 | 0.227 |
| A -> X | fall_transition (ns) | 0.037 | 0.049 | 0.147 |
| A -> X | internal energy rise, VDDL (fJ) | 0.04 | 0.04 | 0.04 |
| A -> X | internal energy fall, VDDL (fJ) | -0.04 | -0.04 | -0.04 |
| A -> X | internal energy rise, VPWR (fJ) | 28.52 | 29.04 | 31.56 |
| A -> X | internal energy fall, VPWR (fJ) | 36.85 | 35.42 | 36.55 |
| SLEEP -> X | cell_rise (ns) | 0.120 | 0.138 | 0.277 |
| SLEEP -> X | cell_fall (ns) | 0.199 | 0.218 | 0.334 |
| SLEEP -> X | rise_transition (ns) | 0.028 | 0.043 | 0.230 |
| SLEEP -> X | fall_transition (ns) | 0.037 | 0.049 | 0.147 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.04 | 0.04 | 0.04 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.04 | -0.04 | -0.04 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 31.53 | 31.38 | 32.35 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 38.96 | 37.52 | 38.52 |

Input capacitance: A 2.98 fF, SLEEP 2.62 fF. Leakage (mean over input states): 0.73 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.112 | 0.134 | 0.348 |
| A -> X | cell_fall (ns) | 0.325 | 0.352 | 0.499 |
| A -> X | rise_transition (ns) | 0.027 | 0.050 | 0.345 |
| A -> X | fall_transition (ns) | 0.057 | 0.070 | 0.187 |
| A -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.03 | 0.03 |
| A -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.03 | -0.03 |
| A -> X | internal energy rise, VPWR (fJ) | 21.55 | 22.25 | 23.95 |
| A -> X | internal energy fall, VPWR (fJ) | 25.26 | 25.79 | 27.65 |
| SLEEP -> X | cell_rise (ns) | 0.170 | 0.195 | 0.412 |
| SLEEP -> X | cell_fall (ns) | 0.346 | 0.373 | 0.520 |
| SLEEP -> X | rise_transition (ns) | 0.036 | 0.058 | 0.349 |
| SLEEP -> X | fall_transition (ns) | 0.057 | 0.070 | 0.187 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.03 | 0.03 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.03 | -0.03 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 23.08 | 23.52 | 24.65 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 26.46 | 26.99 | 28.77 |

Input capacitance: A 2.78 fF, SLEEP 2.43 fF. Leakage (mean over input states): 0.0149 nW.

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__isoor_4 | 12.79 | 2.98 (A) | 0.0973 / 0.203 | 90.38 | - |
| tt | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6.26 | 1.09 (A) | 0.109 / 0.195 | 38.38 | - |
| ss | ugdc__isoor_4 | 12.79 | 2.78 (A) | 0.134 / 0.352 | 68.52 | - |
| ss | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 6.26 | 0.99 (A) | 0.186 / 0.35 | 29.87 | - |

In our own row, sky130_fd_sc_hs__or2_4 is 14.39 um^2.

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (the library's; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| area / hs cell's | 0.889 | 1 | met |

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMPS | sky130_fd_pr__pfet_01v8 | PS SLEEP VPWR VPB | 1.12 | 0.15 |
| XMPA | sky130_fd_pr__pfet_01v8 | Y A PS VPB | 1.12 | 0.15 |
| XMNA | sky130_fd_pr__nfet_01v8 | Y A VGND VNB | 0.74 | 0.15 |
| XMNS | sky130_fd_pr__nfet_01v8 | Y SLEEP VGND VNB | 0.48 | 0.15 |
| XMNO1 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMNO2 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMNO3 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMNO4 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.74 | 0.15 |
| XMPO1 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |
| XMPO2 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |
| XMPO3 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |
| XMPO4 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |

