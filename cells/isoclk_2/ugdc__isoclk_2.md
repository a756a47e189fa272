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
| CLK -> X | cell_rise (ns) | 0.103 | 0.135 | 0.395 |
| CLK -> X | cell_fall (ns) | 0.103 | 0.131 | 0.325 |
| CLK -> X | rise_transition (ns) | 0.026 | 0.056 | 0.429 |
| CLK -> X | fall_transition (ns) | 0.021 | 0.043 | 0.281 |
| CLK -> X | internal energy rise, VDDL (fJ) | 0.04 | 0.04 | 0.04 |
| CLK -> X | internal energy fall, VDDL (fJ) | -0.04 | -0.04 | -0.04 |
| CLK -> X | internal energy rise, VPWR (fJ) | 13.75 | 14.03 | 14.87 |
| CLK -> X | internal energy fall, VPWR (fJ) | 16.12 | 16.72 | 17.57 |
| SLEEP -> X | cell_rise (ns) | 0.152 | 0.184 | 0.444 |
| SLEEP -> X | cell_fall (ns) | 0.139 | 0.168 | 0.364 |
| SLEEP -> X | rise_transition (ns) | 0.026 | 0.056 | 0.429 |
| SLEEP -> X | fall_transition (ns) | 0.022 | 0.044 | 0.282 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.00 | 0.00 | 0.00 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.00 | -0.00 | -0.00 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 23.40 | 23.65 | 24.49 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 17.32 | 17.91 | 19.08 |

Input capacitance: CLK 1.96 fF, SLEEP 2.03 fF. Leakage (mean over input states): 0.995 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| CLK -> X | cell_rise (ns) | 0.160 | 0.206 | 0.619 |
| CLK -> X | cell_fall (ns) | 0.175 | 0.211 | 0.458 |
| CLK -> X | rise_transition (ns) | 0.036 | 0.080 | 0.655 |
| CLK -> X | fall_transition (ns) | 0.031 | 0.057 | 0.347 |
| CLK -> X | internal energy rise, VDDL (fJ) | 0.04 | 0.04 | 0.04 |
| CLK -> X | internal energy fall, VDDL (fJ) | -0.03 | -0.04 | -0.04 |
| CLK -> X | internal energy rise, VPWR (fJ) | 10.31 | 10.73 | 11.31 |
| CLK -> X | internal energy fall, VPWR (fJ) | 12.14 | 12.75 | 13.29 |
| SLEEP -> X | cell_rise (ns) | 0.249 | 0.296 | 0.709 |
| SLEEP -> X | cell_fall (ns) | 0.229 | 0.266 | 0.514 |
| SLEEP -> X | rise_transition (ns) | 0.036 | 0.080 | 0.655 |
| SLEEP -> X | fall_transition (ns) | 0.032 | 0.059 | 0.349 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.00 | 0.00 | 0.00 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.00 | -0.00 | -0.00 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 17.60 | 18.01 | 18.58 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 13.07 | 13.68 | 14.42 |

Input capacitance: CLK 1.84 fF, SLEEP 1.91 fF. Leakage (mean over input states): 0.0127 nW.

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__isoclk_2 | 11.19 | 1.96 (CLK) | 0.135 / 0.131 | 56.67 | - |
| tt | sky130_fd_sc_hd__lpflow_isobufsrc_1 | 6.26 | 1.09 (A) | 0.182 / 0.122 | 39.07 | - |
| ss | ugdc__isoclk_2 | 11.19 | 1.84 (CLK) | 0.206 / 0.211 | 43.96 | - |
| ss | sky130_fd_sc_hd__lpflow_isobufsrc_1 | 6.26 | 0.99 (A) | 0.353 / 0.192 | 30.35 | - |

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

