# ugdc__ls_lh_en_1

low-to-high level shifter: X = A&!SLEEP. 13 sites, 6.24 x 3.33 um = 20.78 um^2.

![layout](ugdc__ls_lh_en_1.layout.png)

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
| A -> X | cell_rise (ns) | 0.115 | 0.172 | 0.750 |
| A -> X | cell_fall (ns) | 0.305 | 0.376 | 0.771 |
| A -> X | rise_transition (ns) | 0.037 | 0.098 | 0.954 |
| A -> X | fall_transition (ns) | 0.053 | 0.101 | 0.521 |
| A -> X | internal energy rise, VDDL (fJ) | -1.14 | -1.14 | -1.14 |
| A -> X | internal energy fall, VDDL (fJ) | 0.96 | 0.97 | 0.94 |
| A -> X | internal energy rise, VPWR (fJ) | 14.98 | 15.25 | 15.88 |
| A -> X | internal energy fall, VPWR (fJ) | 18.19 | 18.03 | 18.43 |
| SLEEP -> X | cell_rise (ns) | 0.191 | 0.248 | 0.823 |
| SLEEP -> X | cell_fall (ns) | 0.181 | 0.229 | 0.576 |
| SLEEP -> X | rise_transition (ns) | 0.041 | 0.099 | 0.954 |
| SLEEP -> X | fall_transition (ns) | 0.034 | 0.069 | 0.500 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.30 | 0.30 | 0.30 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.51 | -0.51 | -0.51 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 25.66 | 25.95 | 26.51 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 18.61 | 19.05 | 19.53 |

Input capacitance: A 7.00 fF, SLEEP 2.27 fF. Leakage (mean over input states): 0.397 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.207 | 0.293 | 1.227 |
| A -> X | cell_fall (ns) | 0.560 | 0.660 | 1.170 |
| A -> X | rise_transition (ns) | 0.054 | 0.146 | 1.470 |
| A -> X | fall_transition (ns) | 0.078 | 0.138 | 0.649 |
| A -> X | internal energy rise, VDDL (fJ) | -0.58 | -0.57 | -0.58 |
| A -> X | internal energy fall, VDDL (fJ) | 0.47 | 0.47 | 0.47 |
| A -> X | internal energy rise, VPWR (fJ) | 8.31 | 8.60 | 8.98 |
| A -> X | internal energy fall, VPWR (fJ) | 12.33 | 12.62 | 13.06 |
| SLEEP -> X | cell_rise (ns) | 0.357 | 0.444 | 1.376 |
| SLEEP -> X | cell_fall (ns) | 0.330 | 0.396 | 0.837 |
| SLEEP -> X | rise_transition (ns) | 0.053 | 0.146 | 1.470 |
| SLEEP -> X | fall_transition (ns) | 0.047 | 0.093 | 0.615 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.36 | 0.36 | 0.36 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.41 | -0.40 | -0.40 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 18.51 | 18.82 | 19.18 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 13.84 | 14.24 | 14.55 |

Input capacitance: A 6.15 fF, SLEEP 2.11 fF. Leakage (mean over input states): 0.0125 nW.

Minimum VDDL at ss (outputs at their rails within 5 ns): 0.76 V; stated 0.78 V.

![delay and energy vs VDDL](ugdc__ls_lh_en_1.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__ls_lh_en_1 | 20.78 | 7.00 (A) | 0.172 / 0.376 | 59.04 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 5.21 (A) | 0.191 / 0.388 | 129.4 | - |
| ss | ugdc__ls_lh_en_1 | 20.78 | 6.15 (A) | 0.293 / 0.66 | 41.59 | 0.76 |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 4.65 (A) | 0.313 / 4.35 | 259.1 | 1.08 |

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (issue 5; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| lowest VDDL that switches at ss (V) | 0.76 | 0.8 | met |
| leakage / hs buffer's (tt) buf_1 | 0.86 | 1 | met |

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMN1 | sky130_fd_pr__nfet_01v8 | OUTB A NS VNB | 1.00 | 0.15 |
| XMNS | sky130_fd_pr__nfet_01v8 | NS SB VGND VNB | 1.00 | 0.15 |
| XMN2 | sky130_fd_pr__nfet_01v8 | OUT VDDL A VNB | 1.00 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8_hvt | P1 OUTB VPWR VPB | 0.42 | 0.15 |
| XMP1S | sky130_fd_pr__pfet_01v8 | OUT VDDL P1 VPB | 0.42 | 0.15 |
| XMP2 | sky130_fd_pr__pfet_01v8_hvt | P2 OUT VPWR VPB | 0.42 | 0.15 |
| XMP2S | sky130_fd_pr__pfet_01v8 | OUTB A P2 VPB | 0.42 | 0.15 |
| XMPC | sky130_fd_pr__pfet_01v8_hvt | OUTB SB VPWR VPB | 0.64 | 0.15 |
| XMNI | sky130_fd_pr__nfet_01v8 | SB SLEEP VGND VNB | 0.64 | 0.15 |
| XMPI | sky130_fd_pr__pfet_01v8_hvt | SB SLEEP VPWR VPB | 0.64 | 0.15 |
| XMN3 | sky130_fd_pr__nfet_01v8 | X OUTB VGND VNB | 0.64 | 0.15 |
| XMP3 | sky130_fd_pr__pfet_01v8 | X OUTB VPWR VPB | 1.00 | 0.15 |

