# ugdc__ls_hl_2

high-to-low level shifter: X = A. 10 sites, 4.80 x 3.33 um = 15.98 um^2.

![layout](ugdc__ls_hl_2.layout.png)

| pin | direction | swings to / supply | layer |
|---|---|---|---|
| A | input | VPWR | li1 |
| X | output | VDDL | li1 |
| VDDL | supply | - | met2 strap, y = 1.665 um, full width |
| VGND | supply | - | met1 |
| VNB | supply | - | met1 |
| VPB | supply | - | met1 |
| VPWR | supply | - | met1 |

Stated VDDL range (output): 0.8 V to 1.8 V (ss: minimum VDDL measured below).

## tt: 25 C, VPWR 1.8 V, VDDL 1.2 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.050 | 0.056 | 0.142 |
| A -> X | cell_fall (ns) | 0.104 | 0.115 | 0.213 |
| A -> X | rise_transition (ns) | 0.082 | 0.097 | 0.371 |
| A -> X | fall_transition (ns) | 0.031 | 0.039 | 0.160 |
| A -> X | internal energy rise, VDDL (fJ) | 27.23 | 25.63 | 18.57 |
| A -> X | internal energy fall, VDDL (fJ) | 1.12 | 0.82 | 0.42 |
| A -> X | internal energy rise, VPWR (fJ) | 0.06 | 0.23 | 0.26 |
| A -> X | internal energy fall, VPWR (fJ) | 28.75 | 28.67 | 28.68 |

Input capacitance: A 5.08 fF. Leakage (mean over input states): 0.28 nW.

Output swing of X (stated: 0 to VDDL; operating points): 0.000 V to 1.200 V at VDDL 1.2 V.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.072 | 0.085 | 0.263 |
| A -> X | cell_fall (ns) | 0.156 | 0.172 | 0.297 |
| A -> X | rise_transition (ns) | 0.297 | 0.478 | 2.870 |
| A -> X | fall_transition (ns) | 0.042 | 0.054 | 0.192 |
| A -> X | internal energy rise, VDDL (fJ) | 19.54 | 18.32 | 13.04 |
| A -> X | internal energy fall, VDDL (fJ) | 1.10 | 0.94 | 0.75 |
| A -> X | internal energy rise, VPWR (fJ) | 1.01 | 0.92 | 0.91 |
| A -> X | internal energy fall, VPWR (fJ) | 20.65 | 20.64 | 20.71 |

Input capacitance: A 4.86 fF. Leakage (mean over input states): 0.0189 nW.

Output swing of X (stated: 0 to VDDL; operating points): 0.000 V to 1.080 V at VDDL 1.08 V.

Minimum VDDL at ss (outputs at their rails within 5 ns): <= 0.3 (sweep floor) V; stated 0.8 V.

![delay and energy vs VDDL](ugdc__ls_hl_2.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__ls_hl_2 | 15.98 | 5.08 (A) | 0.0565 / 0.115 | 66.87 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 35.03 | 5.40 (A) | 0.611 / 0.284 | 49.81 | - |
| ss | ugdc__ls_hl_2 | 15.98 | 4.87 (A) | 0.0848 / 0.172 | 50.15 | <= 0.3 (sweep floor) |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 35.03 | 4.97 (A) | 8.09 / 2.13 | 42.84 | 1.08 |

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMN1 | sky130_fd_pr__nfet_01v8 | AB A VGND VNB | 0.64 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8 | AB A VPWR VPB | 1.00 | 0.15 |
| XMN2A | sky130_fd_pr__nfet_01v8 | X AB VGND VNB | 0.64 | 0.15 |
| XMN2B | sky130_fd_pr__nfet_01v8 | X AB VGND VNB | 0.64 | 0.15 |
| XMN2C | sky130_fd_pr__nfet_01v8 | X AB VGND VNB | 0.64 | 0.15 |
| XMP2A | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMP2B | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMP2C | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMP2D | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMUA | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.64 | 0.15 |
| XMUB | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.64 | 0.15 |
| XMUC | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.64 | 0.15 |
| XMUD | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.64 | 0.15 |

