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

Stated VDDL range (input): 0.98 V to 1.8 V (ss: minimum VDDL measured below).

## tt: 25 C, VPWR 1.8 V, VDDL 1.2 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.119 | 0.174 | 0.751 |
| A -> X | cell_fall (ns) | 0.344 | 0.415 | 0.809 |
| A -> X | rise_transition (ns) | 0.032 | 0.095 | 0.956 |
| A -> X | fall_transition (ns) | 0.049 | 0.099 | 0.521 |
| A -> X | internal energy rise, VDDL (fJ) | -1.46 | -1.46 | -1.46 |
| A -> X | internal energy fall, VDDL (fJ) | 1.46 | 1.46 | 1.46 |
| A -> X | internal energy rise, VPWR (fJ) | 17.77 | 18.12 | 18.40 |
| A -> X | internal energy fall, VPWR (fJ) | 21.07 | 20.86 | 21.40 |
| SLEEP -> X | cell_rise (ns) | 0.196 | 0.251 | 0.827 |
| SLEEP -> X | cell_fall (ns) | 0.182 | 0.229 | 0.576 |
| SLEEP -> X | rise_transition (ns) | 0.033 | 0.095 | 0.955 |
| SLEEP -> X | fall_transition (ns) | 0.028 | 0.066 | 0.500 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.12 | 0.12 | 0.12 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.12 | -0.12 | -0.12 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 26.94 | 27.24 | 27.53 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 19.37 | 19.81 | 20.26 |

Input capacitance: A 8.08 fF, SLEEP 2.29 fF. Leakage (mean over input states): 0.396 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.214 | 0.300 | 1.235 |
| A -> X | cell_fall (ns) | 0.660 | 0.759 | 1.270 |
| A -> X | rise_transition (ns) | 0.048 | 0.144 | 1.474 |
| A -> X | fall_transition (ns) | 0.076 | 0.136 | 0.649 |
| A -> X | internal energy rise, VDDL (fJ) | -1.02 | -1.02 | -1.02 |
| A -> X | internal energy fall, VDDL (fJ) | 1.02 | 1.02 | 1.01 |
| A -> X | internal energy rise, VPWR (fJ) | 13.13 | 13.41 | 13.62 |
| A -> X | internal energy fall, VPWR (fJ) | 15.44 | 15.73 | 16.21 |
| SLEEP -> X | cell_rise (ns) | 0.369 | 0.455 | 1.390 |
| SLEEP -> X | cell_fall (ns) | 0.331 | 0.396 | 0.837 |
| SLEEP -> X | rise_transition (ns) | 0.049 | 0.144 | 1.474 |
| SLEEP -> X | fall_transition (ns) | 0.043 | 0.090 | 0.616 |
| SLEEP -> X | internal energy rise, VDDL (fJ) | 0.06 | 0.06 | 0.06 |
| SLEEP -> X | internal energy fall, VDDL (fJ) | -0.06 | -0.06 | -0.06 |
| SLEEP -> X | internal energy rise, VPWR (fJ) | 21.10 | 21.36 | 21.58 |
| SLEEP -> X | internal energy fall, VPWR (fJ) | 14.92 | 15.29 | 15.60 |

Input capacitance: A 7.73 fF, SLEEP 2.15 fF. Leakage (mean over input states): 0.0124 nW.

Minimum VDDL at ss, ideal-source input (outputs at their rails within 5 ns): 0.76 V; stated 0.98 V.

## Minimum VDDL at every corner, input driven by an hs inverter (reports/minvddl.md)

Driver hs inv_1; worst 0.98 V; stated VDDL_MIN 0.98 V.

| process | T (C) | VPWR 1.60 V | VPWR 1.95 V |
|---|---|---|---|
| tt | -40 | 0.90 | 0.90 |
| tt | 25 | 0.76 | 0.84 |
| tt | 125 | 0.76 | 0.84 |
| ss | -40 | 0.96 | 0.96 |
| ss | 25 | 0.82 | 0.86 |
| ss | 125 | 0.78 | 0.86 |
| ff | -40 | 0.84 | 0.84 |
| ff | 25 | 0.72 | 0.82 |
| ff | 125 | 0.74 | 0.82 |
| sf | -40 | **0.98** | **0.98** |
| sf | 25 | 0.84 | 0.84 |
| sf | 125 | 0.66 | 0.76 |
| fs | -40 | 0.84 | 0.92 |
| fs | 25 | 0.84 | 0.92 |
| fs | 125 | 0.84 | 0.92 |

![delay and energy vs VDDL](ugdc__ls_lh_en_1.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__ls_lh_en_1 | 20.78 | 8.08 (A) | 0.174 / 0.414 | 64.89 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 5.40 (A) | 0.193 / 0.395 | 132.9 | - |
| ss | ugdc__ls_lh_en_1 | 20.78 | 7.73 (A) | 0.3 / 0.759 | 49.61 | 0.76 |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 4.90 (A) | 0.316 / 4.44 | 265.5 | 1.08 |

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (issue 5; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| lowest VDDL that switches at every corner, driven input (V) | 0.98 | 0.8 | missed by 0.18 |
| leakage / hs buffer's (tt) buf_1 | 0.86 | 1 | met |

- min_vddl: driven by an hs inverter on VDDL, two corners stop the cell above 0.80 V. At sf and ss -40 C the driver itself is the limit: its pfet has only VDDL of gate drive, and it takes longer than the 5 ns criterion to lift A from half of VDDL to where an nfet_01v8 input turns on (studies/results/driverfloor.md), so no shifter with an nfet input meets 0.80 V there with that driver. At fs (nfet slow, pfet fast) the latch does not flip on A's fall: A is the source of MN2 and the VPWR pull-up wins. The schematic study (studies/) found a latch with long hvt series pull-ups that fixes fs but not the driver limit; the stated VDDL_MIN is the table's worst.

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

