# ugdc__ls_hl_1

high-to-low level shifter: X = A. 6 sites, 2.88 x 3.33 um = 9.59 um^2.

![layout](ugdc__ls_hl_1.layout.png)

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
| A -> X | cell_rise (ns) | 0.040 | 0.054 | 0.224 |
| A -> X | cell_fall (ns) | 0.103 | 0.127 | 0.371 |
| A -> X | rise_transition (ns) | 0.059 | 0.097 | 0.695 |
| A -> X | fall_transition (ns) | 0.037 | 0.062 | 0.400 |
| A -> X | internal energy rise, VDDL (fJ) | 9.51 | 8.75 | 7.33 |
| A -> X | internal energy fall, VDDL (fJ) | 0.58 | 0.38 | 0.21 |
| A -> X | internal energy rise, VPWR (fJ) | -0.86 | -0.78 | -0.72 |
| A -> X | internal energy fall, VPWR (fJ) | 15.45 | 15.49 | 15.43 |

Input capacitance: A 3.55 fF. Leakage (mean over input states): 0.113 nW.

Output swing of X (stated: 0 to VDDL; operating points): 0.000 V to 1.200 V at VDDL 1.2 V.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.060 | 0.085 | 0.462 |
| A -> X | cell_fall (ns) | 0.160 | 0.194 | 0.449 |
| A -> X | rise_transition (ns) | 0.285 | 0.684 | 5.507 |
| A -> X | fall_transition (ns) | 0.048 | 0.080 | 0.483 |
| A -> X | internal energy rise, VDDL (fJ) | 7.07 | 6.57 | -4.55 |
| A -> X | internal energy fall, VDDL (fJ) | 0.56 | 0.47 | 0.68 |
| A -> X | internal energy rise, VPWR (fJ) | -0.33 | -0.22 | 0.05 |
| A -> X | internal energy fall, VPWR (fJ) | 11.37 | 11.40 | 11.04 |

Input capacitance: A 3.38 fF. Leakage (mean over input states): 0.0106 nW.

Output swing of X (stated: 0 to VDDL; operating points): 0.000 V to 1.080 V at VDDL 1.08 V.

Minimum VDDL at ss (outputs at their rails within 5 ns): <= 0.3 (sweep floor) V; stated 0.8 V.

![delay and energy vs VDDL](ugdc__ls_hl_1.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__ls_hl_1 | 9.59 | 3.55 (A) | 0.0543 / 0.127 | 35.36 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 35.03 | 5.40 (A) | 0.611 / 0.284 | 49.81 | - |
| ss | ugdc__ls_hl_1 | 9.59 | 3.38 (A) | 0.0855 / 0.194 | 27.55 | <= 0.3 (sweep floor) |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 35.03 | 4.97 (A) | 8.09 / 2.13 | 42.84 | 1.08 |

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMN1 | sky130_fd_pr__nfet_01v8 | AB A VGND VNB | 0.64 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8 | AB A VPWR VPB | 0.64 | 0.15 |
| XMN2 | sky130_fd_pr__nfet_01v8 | X AB VGND VNB | 0.64 | 0.15 |
| XMP2A | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMP2B | sky130_fd_pr__pfet_01v8 | X AB VDDL VPB | 1.00 | 0.15 |
| XMUA | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.64 | 0.15 |
| XMUB | sky130_fd_pr__nfet_01v8 | VDDL A X VNB | 0.64 | 0.15 |

