# ugdc__lsclk_lh_2

low-to-high level shifter: X = A. 12 sites, 5.76 x 3.33 um = 19.18 um^2.

![layout](ugdc__lsclk_lh_2.layout.png)

| pin | direction | swings to / supply | layer |
|---|---|---|---|
| A | input | VDDL | li1 |
| X | output | VPWR | li1 |
| VDDL | supply | - | met2 strap, y = 1.665 um, full width |
| VGND | supply | - | met1 |
| VNB | supply | - | met1 |
| VPB | supply | - | met1 |
| VPWR | supply | - | met1 |

Stated VDDL range (input): 0.96 V to 1.8 V (ss: minimum VDDL measured below).

## tt: 25 C, VPWR 1.8 V, VDDL 1.2 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.269 | 0.347 | 1.247 |
| A -> X | cell_fall (ns) | 0.376 | 0.401 | 0.624 |
| A -> X | rise_transition (ns) | 0.037 | 0.145 | 1.509 |
| A -> X | fall_transition (ns) | 0.014 | 0.038 | 0.326 |
| A -> X | internal energy rise, VDDL (fJ) | -0.94 | -0.94 | -0.94 |
| A -> X | internal energy fall, VDDL (fJ) | 0.93 | 0.93 | 0.93 |
| A -> X | internal energy rise, VPWR (fJ) | 25.89 | 26.18 | 26.12 |
| A -> X | internal energy fall, VPWR (fJ) | 31.26 | 31.47 | 31.45 |

Input capacitance: A 5.42 fF. Leakage (mean over input states): 0.381 nW.

## ss: -40 C, VPWR 1.6 V, VDDL 1.08 V, input transition 0.04 ns

| arc | quantity | 0.5 fF | 8 fF | 100 fF |
|---|---|---|---|---|
| A -> X | cell_rise (ns) | 0.457 | 0.592 | 2.180 |
| A -> X | cell_fall (ns) | 0.699 | 0.730 | 1.006 |
| A -> X | rise_transition (ns) | 0.058 | 0.238 | 2.489 |
| A -> X | fall_transition (ns) | 0.019 | 0.048 | 0.395 |
| A -> X | internal energy rise, VDDL (fJ) | -0.52 | -0.52 | -0.52 |
| A -> X | internal energy fall, VDDL (fJ) | 0.52 | 0.52 | 0.52 |
| A -> X | internal energy rise, VPWR (fJ) | 18.93 | 19.17 | 19.16 |
| A -> X | internal energy fall, VPWR (fJ) | 22.67 | 22.83 | 22.78 |

Input capacitance: A 4.77 fF. Leakage (mean over input states): 0.0135 nW.

Minimum VDDL at ss, ideal-source input (outputs at their rails within 5 ns): 0.76 V; stated 0.96 V.

## Minimum VDDL at every corner, input driven by an hs inverter (reports/minvddl.md)

Driver hs inv_1; worst 0.96 V; stated VDDL_MIN 0.96 V.

| process | T (C) | VPWR 1.60 V | VPWR 1.95 V |
|---|---|---|---|
| tt | -40 | 0.88 | 0.88 |
| tt | 25 | 0.74 | 0.84 |
| tt | 125 | 0.74 | 0.84 |
| ss | -40 | 0.94 | 0.94 |
| ss | 25 | 0.80 | 0.84 |
| ss | 125 | 0.74 | 0.84 |
| ff | -40 | 0.82 | 0.84 |
| ff | 25 | 0.72 | 0.82 |
| ff | 125 | 0.72 | 0.82 |
| sf | -40 | **0.96** | **0.96** |
| sf | 25 | 0.82 | 0.82 |
| sf | 125 | 0.64 | 0.74 |
| fs | -40 | 0.84 | 0.94 |
| fs | 25 | 0.84 | 0.94 |
| fs | 125 | 0.84 | 0.94 |

![delay and energy vs VDDL](ugdc__lsclk_lh_2.vddl.png)

## Beside the kit (both simulated by this flow, same session, input transition 0.04 ns, load 8 fF)

| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ | min VDDL V |
|---|---|---|---|---|---|---|
| tt | ugdc__lsclk_lh_2 | 19.18 | 5.42 (A) | 0.347 / 0.401 | 83.56 | - |
| tt | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 5.40 (A) | 0.193 / 0.395 | 132.9 | - |
| ss | ugdc__lsclk_lh_2 | 19.18 | 4.77 (A) | 0.592 / 0.73 | 62.48 | 0.76 |
| ss | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 40.04 | 4.90 (A) | 0.316 / 4.44 | 265.5 | 1.08 |

In our own row, sky130_fd_sc_hs__clkbuf_2 is 6.39 um^2.

The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit cell may be outside its own rated supply range here (see its Liberty); '-' is a figure it did not reach.

## Targets (issue 5; char/targets.yaml)

| target | measured | limit | verdict |
|---|---|---|---|
| lowest VDDL that switches at every corner, driven input (V) | 0.96 | 0.8 | missed by 0.16 |
| clock pin capacitance, tt (fF) | 5.42 | 2 | missed by 3.42 |
| energy per cycle / kit cell's (tt) | 0.629 | 0.5 | missed by 0.129 |
| |rise - fall| / slower edge (tt) | 0.135 | 0.05 | missed by 0.0846 |
| duty-cycle error of a 50 % clock, VDDL points at tt and ss (% points) | 3.64 | 2 | missed by 1.64 |
| leakage / hs buffer's (tt) clkbuf_2 | 0.477 | 1 | met |

Duty cycle (%) of a 50 % clock at 100 MHz, quoted slew and load:

| corner | VDDL 0.8 V | VDDL 0.9 V | VDDL 1.0 V | VDDL 1.1 V | VDDL 1.2 V | VDDL 1.3 V |
|---|---|---|---|---|---|---|
| tt | 49.8 | 49.9 | 50.3 | 50.5 | 50.5 | 50.6 |
| ss | 53.6 | 51.2 | 51.6 | 51.3 | 51.5 | 51.6 |

- min_vddl: driven by an hs inverter on VDDL, two corners stop the cell above 0.80 V. At sf and ss -40 C the driver itself is the limit: its pfet has only VDDL of gate drive, and it takes longer than the 5 ns criterion to lift A from half of VDDL to where an nfet_01v8 input turns on (studies/results/driverfloor.md), so no shifter with an nfet input meets 0.80 V there with that driver. At fs (nfet slow, pfet fast) the latch does not flip on A's fall: A is the source of MN2 and the VPWR pull-up wins. The schematic study (studies/) found a latch with long hvt series pull-ups that fixes fs but not the driver limit; the stated VDDL_MIN is the table's worst.
- clock_pin_cap: A drives MN1's and MP2S's gates and is also the source of MN2, the complement device (gate at VDDL) that pulls OUT low when A falls: OUT's charge returns through the A pin, and that charge is most of the pin's capacitance. The alternative, a VDDL inverter for the complement, puts a pfet on VDDL's gate drive, which does not switch at ss -40 C near 0.8 V, and a VDDL nwell island for it does not fit the hs row beside the VPWR nwell (see ls_hl_1). Missed rather than give up the 0.8 V minimum.
- energy_vs_kit: at the quoted load the load's own C V^2 is about a third of the cycle's energy; the rest is the latch (OUT swings to VPWR at low VDDL) and the three-stage output buffer that balances the edges.
- edge_balance: the edges were balanced for a clock, whose input was high only a few nanoseconds before it falls; the Liberty now states each edge from a settled start, and after A has been high that long OUT has crept on up to VPWR through MP1S (gate at VDDL, barely on), so the latch has more to pull down and the fall is the slower edge. With a recent previous edge the two are still balanced (reports/memory.md). Balancing both needs a latch without the slow node.
- duty: the duty error is the rising edge at the low end of VDDL at ss (see the table above and the plot): there MN1 is in weak inversion and the rise delay grows several-fold while the falling edge (MN2, then VPWR-only stages) does not. Within 2 points wherever the table shows it; a user needing a 50 % clock at ss should keep VDDL where it does.

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMN1 | sky130_fd_pr__nfet_01v8 | OUTB A VGND VNB | 0.64 | 0.15 |
| XMN2 | sky130_fd_pr__nfet_01v8 | OUT VDDL A VNB | 0.50 | 0.15 |
| XMP2 | sky130_fd_pr__pfet_01v8_hvt | P2 OUT VPWR VPB | 0.42 | 0.15 |
| XMP2S | sky130_fd_pr__pfet_01v8_hvt | OUTB A P2 VPB | 0.42 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8 | P1 OUTB VPWR VPB | 0.42 | 0.15 |
| XMP1S | sky130_fd_pr__pfet_01v8_hvt | OUT VDDL P1 VPB | 0.42 | 0.15 |
| XNB1 | sky130_fd_pr__nfet_01v8 | S1 OUTB VGND VNB | 0.64 | 0.15 |
| XPB1 | sky130_fd_pr__pfet_01v8 | S1 OUTB VPWR VPB | 0.42 | 0.15 |
| XNB2 | sky130_fd_pr__nfet_01v8 | S2 S1 VGND VNB | 0.42 | 0.30 |
| XPB2 | sky130_fd_pr__pfet_01v8 | S2 S1 VPWR VPB | 1.00 | 0.15 |
| XNB3 | sky130_fd_pr__nfet_01v8 | X S2 VGND VNB | 1.00 | 0.15 |
| XPB3 | sky130_fd_pr__pfet_01v8 | X S2 VPWR VPB | 0.64 | 0.15 |

