# ugdc__ls_lh_en_2

low-to-high level shifter: X = A&!SLEEP. 17 sites, 8.16 x 3.33 um = 27.17 um^2.

![layout](ugdc__ls_lh_en_2.layout.png)

Isolated while SLEEP = 1: outputs held at 0.

| pin | direction | swings to / supply | layer |
|---|---|---|---|
| A | input | VDDL | li1 |
| SLEEP | input | VPWR | li1 |
| X | output | VPWR | li1 |
| VDDL | supply | - | met2 strap, y = 1.665 um, full width |
| VGND | supply | - | met1 |
| VNB | supply | - | met1 |
| VPB | supply | - | met1 |
| VPWR | supply | - | met1 |

Stated VDDL range (input): 0.78 V to 1.8 V (ss: minimum VDDL measured below).

## tt: 25 C, VPWR 1.8 V, VDDL 1.2 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.092 | 0.124 | 0.420 |
| A -> X | cell_fall (ns) | 0.186 | 0.222 | 0.428 |
| A -> X | rise_transition (ns) | 0.031 | 0.059 | 0.495 |
| A -> X | fall_transition (ns) | 0.034 | 0.057 | 0.274 |
| A -> X | internal energy rise, VDDL (fJ) | -1.09 | -1.08 | -1.09 |
| A -> X | internal energy fall, VDDL (fJ) | 0.93 | 0.95 | 0.91 |
| A -> X | internal energy rise, VPWR (fJ) | 34.23 | 34.41 | 35.88 |
| A -> X | internal energy fall, VPWR (fJ) | 29.59 | 29.77 | 30.63 |
| SLEEP -> X | cell_rise (ns) | 0.164 | 0.196 | 0.489 |
| SLEEP -> X | cell_fall (ns) | 0.199 | 0.232 | 0.429 |
| SLEEP -> X | rise_transition (ns) | 0.031 | 0.060 | 0.494 |
| SLEEP -> X | fall_transition (ns) | 0.032 | 0.054 | 0.269 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.35 | 0.33 | 0.34 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.49 | -0.49 | -0.49 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 42.81 | 42.65 | 43.91 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 29.22 | 29.47 | 30.53 |

Input capacitance: A 10.99 fF, SLEEP 2.34 fF. Leakage (mean over input states): 0.927 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.161 | 0.209 | 0.682 |
| A -> X | cell_fall (ns) | 0.353 | 0.405 | 0.676 |
| A -> X | rise_transition (ns) | 0.039 | 0.085 | 0.751 |
| A -> X | fall_transition (ns) | 0.049 | 0.080 | 0.344 |
| A -> X | internal energy rise, VDDL (fJ) | -0.57 | -0.57 | -0.57 |
| A -> X | internal energy fall, VDDL (fJ) | 0.48 | 0.48 | 0.48 |
| A -> X | internal energy rise, VPWR (fJ) | 10.89 | 11.51 | 12.34 |
| A -> X | internal energy fall, VPWR (fJ) | 20.55 | 21.03 | 21.91 |
| SLEEP -> X | cell_rise (ns) | 0.292 | 0.340 | 0.811 |
| SLEEP -> X | cell_fall (ns) | 0.329 | 0.374 | 0.626 |
| SLEEP -> X | rise_transition (ns) | 0.041 | 0.085 | 0.751 |
| SLEEP -> X | fall_transition (ns) | 0.043 | 0.071 | 0.332 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.37 | 0.37 | 0.37 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.40 | -0.40 | -0.40 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 26.82 | 27.33 | 28.08 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 21.10 | 21.65 | 22.47 |

Input capacitance: A 9.77 fF, SLEEP 2.18 fF. Leakage (mean over input states): 0.0186 nW.

Minimum VDDL at ss (outputs at their rails within 5 ns): 0.76 V; stated 0.78 V.

![delay and energy vs VDDL](ugdc__ls_lh_en_2.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__ls_lh_en_2 | 27.17 | 10.99 (A) | 0.124 / 0.222 | 90.0 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 5.21 (A) | 0.191 / 0.388 | 129.4 | - |
| ss | ugdc__ls_lh_en_2 | 27.17 | 9.77 (A) | 0.209 / 0.405 | 52.9 | 0.76 |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 4.65 (A) | 0.313 / 4.35 | 259.1 | 1.08 |

The kit's netlists are schematic (no parasitics); ours are Magic PEX.

## Targets (issue 5; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| lowest VDDL that switches at ss (V) | 0.76 | 0.8 | met |
| leakage / hs buffer's (tt) buf_2 | 1.17 | 1 | missed by 0.173 |

- leakage_vs_hs: the enable costs leakage a buffer does not have: the SLEEP inverter (MNI/MPI) and the clamp pfet MPC each leave a standard-Vt pfet off across VPWR in some state, and while isolated (SLEEP = 1) they add to the output's off pfet. hvt devices for MPI and MPC would cut this; not done in this release.

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMN1A | sky130_fd_pr__nfet_01v8 | OUTB A NS VNB | 1.00 | 0.15 |
| XMN1B | sky130_fd_pr__nfet_01v8 | OUTB A NS VNB | 1.00 | 0.15 |
| XMNSA | sky130_fd_pr__nfet_01v8 | NS SB VGND VNB | 1.00 | 0.15 |
| XMNSB | sky130_fd_pr__nfet_01v8 | NS SB VGND VNB | 1.00 | 0.15 |
| XMN2 | sky130_fd_pr__nfet_01v8 | OUT VDDL A VNB | 1.00 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8_hvt | P1 OUTB VPWR VPB | 0.42 | 0.15 |
| XMP1S | sky130_fd_pr__pfet_01v8 | OUT VDDL P1 VPB | 0.42 | 0.15 |
| XMP2A | sky130_fd_pr__pfet_01v8_hvt | P2A OUT VPWR VPB | 0.59 | 0.15 |
| XMP2SA | sky130_fd_pr__pfet_01v8 | OUTB A P2A VPB | 0.59 | 0.15 |
| XMP2B | sky130_fd_pr__pfet_01v8_hvt | P2B OUT VPWR VPB | 0.59 | 0.15 |
| XMP2SB | sky130_fd_pr__pfet_01v8 | OUTB A P2B VPB | 0.59 | 0.15 |
| XMPC | sky130_fd_pr__pfet_01v8 | OUTB SB VPWR VPB | 0.64 | 0.15 |
| XMNI | sky130_fd_pr__nfet_01v8 | SB SLEEP VGND VNB | 0.64 | 0.15 |
| XMPI | sky130_fd_pr__pfet_01v8 | SB SLEEP VPWR VPB | 0.64 | 0.15 |
| XMN3A | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.64 | 0.15 |
| XMN3B | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.64 | 0.15 |
| XMP3A | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 1.00 | 0.15 |
| XMP3B | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 1.00 | 0.15 |

