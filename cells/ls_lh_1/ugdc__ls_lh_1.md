# ugdc__ls_lh_1

low-to-high level shifter: X = A. 8 sites, 3.84 x 3.33 um = 12.79 um^2.

![layout](ugdc__ls_lh_1.layout.png)

| pin | direction | swings to / supply | layer |
|---|---|---|---|
| A | input | VDDL | li1 |
| X | output | VPWR | li1 |
| VDDL | supply | - | met2 strap, y = 1.665 um, full width |
| VGND | supply | - | met1 |
| VNB | supply | - | met1 |
| VPB | supply | - | met1 |
| VPWR | supply | - | met1 |

Stated VDDL range (input): 0.8 V to 1.8 V (ss: minimum VDDL measured below).

## tt: 25 C, VPWR 1.8 V, VDDL 1.2 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.086 | 0.137 | 0.715 |
| A -> X | cell_fall (ns) | 0.258 | 0.322 | 0.698 |
| A -> X | rise_transition (ns) | 0.033 | 0.093 | 0.959 |
| A -> X | fall_transition (ns) | 0.046 | 0.091 | 0.510 |
| A -> X | internal energy rise, VDDL (fJ) | -1.42 | -1.40 | -1.41 |
| A -> X | internal energy fall, VDDL (fJ) | 1.21 | 1.23 | 1.20 |
| A -> X | internal energy rise, VPWR (fJ) | 12.45 | 13.09 | 13.73 |
| A -> X | internal energy fall, VPWR (fJ) | 15.77 | 15.85 | 16.30 |

Input capacitance: A 6.36 fF. Leakage (mean over input states): 0.264 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.146 | 0.227 | 1.162 |
| A -> X | cell_fall (ns) | 0.462 | 0.549 | 1.032 |
| A -> X | rise_transition (ns) | 0.044 | 0.142 | 1.474 |
| A -> X | fall_transition (ns) | 0.068 | 0.123 | 0.634 |
| A -> X | internal energy rise, VDDL (fJ) | -0.78 | -0.77 | -0.78 |
| A -> X | internal energy fall, VDDL (fJ) | 0.67 | 0.67 | 0.67 |
| A -> X | internal energy rise, VPWR (fJ) | 6.52 | 6.96 | 7.32 |
| A -> X | internal energy fall, VPWR (fJ) | 10.87 | 11.18 | 11.59 |

Input capacitance: A 5.55 fF. Leakage (mean over input states): 0.00866 nW.

Minimum VDDL at ss (outputs at their rails within 5 ns): 0.74 V; stated 0.8 V.

![delay and energy vs VDDL](ugdc__ls_lh_1.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__ls_lh_1 | 12.79 | 6.36 (A) | 0.137 / 0.322 | 54.68 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 5.21 (A) | 0.191 / 0.388 | 129.4 | - |
| ss | ugdc__ls_lh_1 | 12.79 | 5.55 (A) | 0.227 / 0.549 | 38.51 | 0.74 |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 4.65 (A) | 0.313 / 4.35 | 259.1 | 1.08 |

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (issue 5; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| lowest VDDL that switches at ss (V) | 0.74 | 0.8 | met |
| area / kit cell's | 0.319 | 0.5 | met |
| leakage / hs buffer's (tt) buf_1 | 0.573 | 1 | met |

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMN1 | sky130_fd_pr__nfet_01v8 | OUTB A VGND VNB | 1.00 | 0.15 |
| XMN2 | sky130_fd_pr__nfet_01v8 | OUT VDDL A VNB | 1.00 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8_hvt | P1 OUTB VPWR VPB | 0.42 | 0.15 |
| XMP1S | sky130_fd_pr__pfet_01v8 | OUT VDDL P1 VPB | 0.42 | 0.15 |
| XMP2 | sky130_fd_pr__pfet_01v8_hvt | P2 OUT VPWR VPB | 0.42 | 0.15 |
| XMP2S | sky130_fd_pr__pfet_01v8 | OUTB A P2 VPB | 0.42 | 0.15 |
| XMN3 | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.64 | 0.15 |
| XMP3 | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 1.00 | 0.15 |

