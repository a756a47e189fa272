# ugdc__isoclk_2

isolation cell: X = CLK&!SLEEP. 7 sites, 3.36 x 3.33 um = 11.19 um^2.

![layout](ugdc__isoclk_2.layout.png)

Isolated while SLEEP = 1: outputs held at 0.

| pin | direction | swings to / supply | layer |
|---|---|---|---|
| CLK | input | VPWR | li1 |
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
| CLK -> X | cell_rise (ns) | 0.101 | 0.134 | 0.394 |
| CLK -> X | cell_fall (ns) | 0.101 | 0.128 | 0.323 |
| CLK -> X | rise_transition (ns) | 0.032 | 0.060 | 0.429 |
| CLK -> X | fall_transition (ns) | 0.028 | 0.045 | 0.282 |
| CLK -> X | internal energy rise, VDDL (fJ) | 0.04 | 0.04 | 0.04 |
| CLK -> X | internal energy fall, VDDL (fJ) | -0.04 | -0.04 | -0.04 |
| CLK -> X | internal energy rise, VPWR (fJ) | 14.04 | 14.42 | 15.50 |
| CLK -> X | internal energy fall, VPWR (fJ) | 16.16 | 16.57 | 17.42 |
| SLEEP -> X | cell_rise (ns) | 0.152 | 0.185 | 0.444 |
| SLEEP -> X | cell_fall (ns) | 0.137 | 0.167 | 0.363 |
| SLEEP -> X | rise_transition (ns) | 0.035 | 0.062 | 0.429 |
| SLEEP -> X | fall_transition (ns) | 0.029 | 0.049 | 0.282 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.01 | 0.01 | 0.01 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.01 | -0.01 | -0.01 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 23.37 | 23.84 | 24.47 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 16.89 | 17.70 | 18.74 |

Input capacitance: CLK 1.96 fF, SLEEP 2.03 fF. Leakage (mean over input states): 0.995 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| CLK -> X | cell_rise (ns) | 0.156 | 0.204 | 0.617 |
| CLK -> X | cell_fall (ns) | 0.171 | 0.208 | 0.454 |
| CLK -> X | rise_transition (ns) | 0.042 | 0.083 | 0.654 |
| CLK -> X | fall_transition (ns) | 0.036 | 0.061 | 0.348 |
| CLK -> X | internal energy rise, VDDL (fJ) | 0.03 | 0.03 | 0.03 |
| CLK -> X | internal energy fall, VDDL (fJ) | -0.04 | -0.03 | -0.03 |
| CLK -> X | internal energy rise, VPWR (fJ) | 10.16 | 10.75 | 11.53 |
| CLK -> X | internal energy fall, VPWR (fJ) | 12.00 | 12.62 | 13.16 |
| SLEEP -> X | cell_rise (ns) | 0.246 | 0.294 | 0.706 |
| SLEEP -> X | cell_fall (ns) | 0.227 | 0.265 | 0.514 |
| SLEEP -> X | rise_transition (ns) | 0.040 | 0.083 | 0.654 |
| SLEEP -> X | fall_transition (ns) | 0.035 | 0.063 | 0.349 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.00 | 0.00 | 0.00 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.01 | -0.01 | -0.01 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 17.43 | 17.84 | 18.59 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 12.63 | 13.36 | 14.13 |

Input capacitance: CLK 1.83 fF, SLEEP 1.90 fF. Leakage (mean over input states): 0.0127 nW.

Minimum VDDL at ss: <= 0.3 (sweep floor) V.

![delay and energy vs VDDL](ugdc__isoclk_2.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__isoclk_2 | 11.19 | 1.96 (CLK) | 0.134 / 0.128 | 56.91 | - |
| tt | sky130_fd_sc_hd__lpflow_isobufsrc_1 | 6.26 | 1.07 (A) | 0.179 / 0.119 | 38.61 | - |
| ss | ugdc__isoclk_2 | 11.19 | 1.83 (CLK) | 0.204 / 0.208 | 43.85 | <= 0.3 (sweep floor) |
| ss | sky130_fd_sc_hd__lpflow_isobufsrc_1 | 6.26 | 0.96 (A) | 0.352 / 0.188 | 30.13 | <= 0.3 (sweep floor) |

In our own row, sky130_fd_sc_hs__clkbuf_2 is 6.39 um^2.

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMNS | sky130_fd_pr__nfet_01v8 | SB SLEEP VGND VNB | 0.42 | 0.15 |
| XMPS | sky130_fd_pr__pfet_01v8 | SB SLEEP VPWR VPB | 0.64 | 0.15 |
| XMNC | sky130_fd_pr__nfet_01v8 | Y CLK NB VNB | 0.42 | 0.15 |
| XMNB | sky130_fd_pr__nfet_01v8 | NB SB VGND VNB | 0.42 | 0.15 |
| XMPC | sky130_fd_pr__pfet_01v8 | Y CLK VPWR VPB | 0.64 | 0.15 |
| XMPB | sky130_fd_pr__pfet_01v8 | Y SB VPWR VPB | 0.64 | 0.15 |
| XMNO1 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.60 | 0.15 |
| XMNO2 | sky130_fd_pr__nfet_01v8 | X Y VGND VNB | 0.60 | 0.15 |
| XMPO1 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |
| XMPO2 | sky130_fd_pr__pfet_01v8 | X Y VPWR VPB | 1.12 | 0.15 |

