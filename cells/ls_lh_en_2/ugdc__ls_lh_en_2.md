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
| A -> X | fall_transition (ns) | 0.035 | 0.057 | 0.274 |
| A -> X | internal energy rise, VDDL (fJ) | -1.09 | -1.08 | -1.09 |
| A -> X | internal energy fall, VDDL (fJ) | 0.93 | 0.95 | 0.91 |
| A -> X | internal energy rise, VPWR (fJ) | 34.28 | 34.45 | 35.92 |
| A -> X | internal energy fall, VPWR (fJ) | 29.59 | 29.77 | 30.63 |
| SLEEP -> X | cell_rise (ns) | 0.184 | 0.217 | 0.510 |
| SLEEP -> X | cell_fall (ns) | 0.245 | 0.282 | 0.486 |
| SLEEP -> X | rise_transition (ns) | 0.032 | 0.060 | 0.494 |
| SLEEP -> X | fall_transition (ns) | 0.035 | 0.061 | 0.273 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.34 | 0.34 | 0.35 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.49 | -0.49 | -0.49 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 42.43 | 42.71 | 43.88 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 29.43 | 29.40 | 30.46 |

Input capacitance: A 10.99 fF, SLEEP 2.29 fF. Leakage (mean over input states): 0.783 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.161 | 0.209 | 0.682 |
| A -> X | cell_fall (ns) | 0.354 | 0.405 | 0.676 |
| A -> X | rise_transition (ns) | 0.039 | 0.085 | 0.751 |
| A -> X | fall_transition (ns) | 0.049 | 0.080 | 0.344 |
| A -> X | internal energy rise, VDDL (fJ) | -0.57 | -0.57 | -0.57 |
| A -> X | internal energy fall, VDDL (fJ) | 0.48 | 0.48 | 0.48 |
| A -> X | internal energy rise, VPWR (fJ) | 10.93 | 11.54 | 12.38 |
| A -> X | internal energy fall, VPWR (fJ) | 20.55 | 21.03 | 21.91 |
| SLEEP -> X | cell_rise (ns) | 0.352 | 0.400 | 0.872 |
| SLEEP -> X | cell_fall (ns) | 0.456 | 0.511 | 0.780 |
| SLEEP -> X | rise_transition (ns) | 0.042 | 0.086 | 0.751 |
| SLEEP -> X | fall_transition (ns) | 0.054 | 0.086 | 0.342 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.37 | 0.37 | 0.37 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.40 | -0.40 | -0.40 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 26.73 | 27.16 | 27.92 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 20.97 | 21.45 | 22.36 |

Input capacitance: A 9.77 fF, SLEEP 2.12 fF. Leakage (mean over input states): 0.0187 nW.

Minimum VDDL at ss (outputs at their rails within 5 ns): 0.76 V; stated 0.78 V.

![delay and energy vs VDDL](ugdc__ls_lh_en_2.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__ls_lh_en_2 | 27.17 | 10.99 (A) | 0.124 / 0.222 | 90 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 5.21 (A) | 0.191 / 0.388 | 129.4 | - |
| ss | ugdc__ls_lh_en_2 | 27.17 | 9.77 (A) | 0.209 / 0.405 | 52.96 | 0.76 |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 4.65 (A) | 0.313 / 4.35 | 259.1 | 1.08 |

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (issue 5; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| lowest VDDL that switches at ss (V) | 0.76 | 0.8 | met |
| leakage / hs buffer's (tt) buf_2 | 0.99 | 1 | met |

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
| XMPC | sky130_fd_pr__pfet_01v8_hvt | OUTB SB VPWR VPB | 0.64 | 0.15 |
| XMNI | sky130_fd_pr__nfet_01v8 | SB SLEEP VGND VNB | 0.64 | 0.15 |
| XMPI | sky130_fd_pr__pfet_01v8_hvt | SB SLEEP VPWR VPB | 0.64 | 0.15 |
| XMN3A | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.64 | 0.15 |
| XMN3B | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.64 | 0.15 |
| XMP3A | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 1.00 | 0.15 |
| XMP3B | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 1.00 | 0.15 |

