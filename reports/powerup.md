# Power-up of the low-to-high shifters

Written by `python -m ugdc.char.powerup` from `char/powerup.yaml` (conditions, driver rule, load and edge criterion of `char/minvddl.yaml`; settle probes and tolerances of `char/corners.yaml`; PEX netlists). VPWR up; VDDL (the driver's supply too) ramps linearly from 0 to 1.08 V (the lowest quoted VDDL, ss) in 500 ns while the driver's input toggles every 20 ns (ideal input ramp 2 ns), 4 or more edges after the ramp, the last a fall of the data inputs; then held; each current into the cell measured apart from its driver. (1) every edge from VDDL = VDDL_MIN on: outputs within 10 % of their rail 5 ns after the driver's input edge (its 50 % point); (2) each current into the cell (VPWR, VDDL, each input, each against its own DC value) at corners.yaml's settle probes (2, 10, 100, 1000, 10000, 100000, 1e+06, 1e+07 ns after the last edge) within 1 % or 1e-12 A of the DC operating point of the final state, by the last probe; (3) no output off its rail at the last probe (a lock). Each entry: pass (the first settled probe, ns after the last edge) or the failures named.

## ls_lh_1

Driver hs inv_1; stated VDDL_MIN 1.02 V; 30 of 30 conditions pass; settled by 100000 ns after the last edge everywhere it settled; highest settled current against leakage: 7.357e-12 A vs 7.356e-12 A (x1.0002) at sf -40 C VPWR 1.95 V.

| process | T (C) | VPWR 1.60 V | VPWR 1.95 V |
|---|---|---|---|
| tt | -40 | pass (10000 ns) | pass (10000 ns) |
| tt | 25 | pass (10000 ns) | pass (10000 ns) |
| tt | 125 | pass (10000 ns) | pass (10000 ns) |
| ss | -40 | pass (100000 ns) | pass (10000 ns) |
| ss | 25 | pass (10000 ns) | pass (10000 ns) |
| ss | 125 | pass (10000 ns) | pass (10000 ns) |
| ff | -40 | pass (10000 ns) | pass (10000 ns) |
| ff | 25 | pass (10000 ns) | pass (10000 ns) |
| ff | 125 | pass (1000 ns) | pass (1000 ns) |
| sf | -40 | pass (100000 ns) | pass (10000 ns) |
| sf | 25 | pass (10000 ns) | pass (10000 ns) |
| sf | 125 | pass (10000 ns) | pass (10000 ns) |
| fs | -40 | pass (10000 ns) | pass (10000 ns) |
| fs | 25 | pass (10000 ns) | pass (10000 ns) |
| fs | 125 | pass (1000 ns) | pass (1000 ns) |

## ls_lh_2

Driver hs inv_1; stated VDDL_MIN 1.04 V; 30 of 30 conditions pass; settled by 100000 ns after the last edge everywhere it settled; highest settled current against leakage: 4.362e-11 A vs 4.361e-11 A (x1.0002) at sf 25 C VPWR 1.60 V.

| process | T (C) | VPWR 1.60 V | VPWR 1.95 V |
|---|---|---|---|
| tt | -40 | pass (10000 ns) | pass (10000 ns) |
| tt | 25 | pass (10000 ns) | pass (10000 ns) |
| tt | 125 | pass (10000 ns) | pass (10000 ns) |
| ss | -40 | pass (100000 ns) | pass (10000 ns) |
| ss | 25 | pass (10000 ns) | pass (10000 ns) |
| ss | 125 | pass (10000 ns) | pass (10000 ns) |
| ff | -40 | pass (10000 ns) | pass (10000 ns) |
| ff | 25 | pass (10000 ns) | pass (10000 ns) |
| ff | 125 | pass (1000 ns) | pass (1000 ns) |
| sf | -40 | pass (100000 ns) | pass (10000 ns) |
| sf | 25 | pass (10000 ns) | pass (10000 ns) |
| sf | 125 | pass (10000 ns) | pass (10000 ns) |
| fs | -40 | pass (10000 ns) | pass (10000 ns) |
| fs | 25 | pass (10000 ns) | pass (10000 ns) |
| fs | 125 | pass (1000 ns) | pass (1000 ns) |

## ls_lh_4

Driver hs inv_4; stated VDDL_MIN 0.98 V; 30 of 30 conditions pass; settled by 100000 ns after the last edge everywhere it settled; highest settled current against leakage: 1.217e-11 A vs 1.216e-11 A (x1.0007) at ss -40 C VPWR 1.60 V.

| process | T (C) | VPWR 1.60 V | VPWR 1.95 V |
|---|---|---|---|
| tt | -40 | pass (10000 ns) | pass (10000 ns) |
| tt | 25 | pass (10000 ns) | pass (10000 ns) |
| tt | 125 | pass (10000 ns) | pass (10000 ns) |
| ss | -40 | pass (100000 ns) | pass (10000 ns) |
| ss | 25 | pass (10000 ns) | pass (10000 ns) |
| ss | 125 | pass (10000 ns) | pass (10000 ns) |
| ff | -40 | pass (10000 ns) | pass (10000 ns) |
| ff | 25 | pass (10000 ns) | pass (10000 ns) |
| ff | 125 | pass (1000 ns) | pass (1000 ns) |
| sf | -40 | pass (100000 ns) | pass (10000 ns) |
| sf | 25 | pass (10000 ns) | pass (10000 ns) |
| sf | 125 | pass (10000 ns) | pass (10000 ns) |
| fs | -40 | pass (10000 ns) | pass (10000 ns) |
| fs | 25 | pass (10000 ns) | pass (10000 ns) |
| fs | 125 | pass (1000 ns) | pass (1000 ns) |

## ls_lh_8

Driver hs inv_4; stated VDDL_MIN 1.00 V; 30 of 30 conditions pass; settled by 100000 ns after the last edge everywhere it settled; highest settled current against leakage: 2.69e-11 A vs 2.686e-11 A (x1.0012) at tt -40 C VPWR 1.60 V.

| process | T (C) | VPWR 1.60 V | VPWR 1.95 V |
|---|---|---|---|
| tt | -40 | pass (10000 ns) | pass (10000 ns) |
| tt | 25 | pass (10000 ns) | pass (10000 ns) |
| tt | 125 | pass (10000 ns) | pass (10000 ns) |
| ss | -40 | pass (100000 ns) | pass (10000 ns) |
| ss | 25 | pass (10000 ns) | pass (10000 ns) |
| ss | 125 | pass (10000 ns) | pass (10000 ns) |
| ff | -40 | pass (10000 ns) | pass (10000 ns) |
| ff | 25 | pass (10000 ns) | pass (10000 ns) |
| ff | 125 | pass (1000 ns) | pass (1000 ns) |
| sf | -40 | pass (100000 ns) | pass (10000 ns) |
| sf | 25 | pass (10000 ns) | pass (10000 ns) |
| sf | 125 | pass (10000 ns) | pass (10000 ns) |
| fs | -40 | pass (10000 ns) | pass (10000 ns) |
| fs | 25 | pass (10000 ns) | pass (10000 ns) |
| fs | 125 | pass (1000 ns) | pass (1000 ns) |

## ls_lh_en_1

Driver hs inv_1; stated VDDL_MIN 1.02 V; 30 of 30 conditions pass; settled by 100000 ns after the last edge everywhere it settled; highest settled current against leakage: 8.148e-12 A vs 8.125e-12 A (x1.0028) at ss -40 C VPWR 1.95 V.

| process | T (C) | VPWR 1.60 V | VPWR 1.95 V |
|---|---|---|---|
| tt | -40 | pass (10000 ns) | pass (10000 ns) |
| tt | 25 | pass (10000 ns) | pass (10000 ns) |
| tt | 125 | pass (10000 ns) | pass (10000 ns) |
| ss | -40 | pass (100000 ns) | pass (10000 ns) |
| ss | 25 | pass (10000 ns) | pass (10000 ns) |
| ss | 125 | pass (10000 ns) | pass (10000 ns) |
| ff | -40 | pass (10000 ns) | pass (10000 ns) |
| ff | 25 | pass (10000 ns) | pass (10000 ns) |
| ff | 125 | pass (1000 ns) | pass (1000 ns) |
| sf | -40 | pass (100000 ns) | pass (10000 ns) |
| sf | 25 | pass (10000 ns) | pass (10000 ns) |
| sf | 125 | pass (10000 ns) | pass (10000 ns) |
| fs | -40 | pass (10000 ns) | pass (10000 ns) |
| fs | 25 | pass (10000 ns) | pass (10000 ns) |
| fs | 125 | pass (1000 ns) | pass (1000 ns) |

## ls_lh_en_2

Driver hs inv_1; stated VDDL_MIN 1.04 V; 30 of 30 conditions pass; settled by 100000 ns after the last edge everywhere it settled; highest settled current against leakage: 9.569e-12 A vs 9.543e-12 A (x1.0028) at tt -40 C VPWR 1.60 V.

| process | T (C) | VPWR 1.60 V | VPWR 1.95 V |
|---|---|---|---|
| tt | -40 | pass (10000 ns) | pass (10000 ns) |
| tt | 25 | pass (10000 ns) | pass (10000 ns) |
| tt | 125 | pass (10000 ns) | pass (10000 ns) |
| ss | -40 | pass (100000 ns) | pass (10000 ns) |
| ss | 25 | pass (10000 ns) | pass (10000 ns) |
| ss | 125 | pass (10000 ns) | pass (10000 ns) |
| ff | -40 | pass (10000 ns) | pass (10000 ns) |
| ff | 25 | pass (10000 ns) | pass (10000 ns) |
| ff | 125 | pass (1000 ns) | pass (1000 ns) |
| sf | -40 | pass (100000 ns) | pass (10000 ns) |
| sf | 25 | pass (10000 ns) | pass (10000 ns) |
| sf | 125 | pass (10000 ns) | pass (10000 ns) |
| fs | -40 | pass (10000 ns) | pass (10000 ns) |
| fs | 25 | pass (10000 ns) | pass (10000 ns) |
| fs | 125 | pass (1000 ns) | pass (1000 ns) |

## ls_lh_en_4

Driver hs inv_4; stated VDDL_MIN 0.98 V; 30 of 30 conditions pass; settled by 100000 ns after the last edge everywhere it settled; highest settled current against leakage: 1.413e-11 A vs 1.41e-11 A (x1.0018) at sf -40 C VPWR 1.60 V.

| process | T (C) | VPWR 1.60 V | VPWR 1.95 V |
|---|---|---|---|
| tt | -40 | pass (10000 ns) | pass (10000 ns) |
| tt | 25 | pass (10000 ns) | pass (10000 ns) |
| tt | 125 | pass (10000 ns) | pass (10000 ns) |
| ss | -40 | pass (100000 ns) | pass (10000 ns) |
| ss | 25 | pass (10000 ns) | pass (10000 ns) |
| ss | 125 | pass (10000 ns) | pass (10000 ns) |
| ff | -40 | pass (10000 ns) | pass (10000 ns) |
| ff | 25 | pass (10000 ns) | pass (10000 ns) |
| ff | 125 | pass (1000 ns) | pass (1000 ns) |
| sf | -40 | pass (100000 ns) | pass (10000 ns) |
| sf | 25 | pass (10000 ns) | pass (10000 ns) |
| sf | 125 | pass (10000 ns) | pass (10000 ns) |
| fs | -40 | pass (10000 ns) | pass (10000 ns) |
| fs | 25 | pass (10000 ns) | pass (10000 ns) |
| fs | 125 | pass (1000 ns) | pass (1000 ns) |

## lsclk_lh_2

Driver hs inv_1; stated VDDL_MIN 1.02 V; 30 of 30 conditions pass; settled by 100000 ns after the last edge everywhere it settled; highest settled current against leakage: 4.351e-09 A vs 4.351e-09 A (x1.0000) at ss 125 C VPWR 1.95 V.

| process | T (C) | VPWR 1.60 V | VPWR 1.95 V |
|---|---|---|---|
| tt | -40 | pass (100000 ns) | pass (100000 ns) |
| tt | 25 | pass (100000 ns) | pass (10000 ns) |
| tt | 125 | pass (1000 ns) | pass (1000 ns) |
| ss | -40 | pass (100000 ns) | pass (100000 ns) |
| ss | 25 | pass (100000 ns) | pass (100000 ns) |
| ss | 125 | pass (1000 ns) | pass (1000 ns) |
| ff | -40 | pass (100000 ns) | pass (100000 ns) |
| ff | 25 | pass (10000 ns) | pass (10000 ns) |
| ff | 125 | pass (1000 ns) | pass (100 ns) |
| sf | -40 | pass (100000 ns) | pass (100000 ns) |
| sf | 25 | pass (100000 ns) | pass (100000 ns) |
| sf | 125 | pass (10000 ns) | pass (10000 ns) |
| fs | -40 | pass (100000 ns) | pass (100000 ns) |
| fs | 25 | pass (10000 ns) | pass (1000 ns) |
| fs | 125 | pass (100 ns) | pass (100 ns) |

## lsclk_lh_4

Driver hs inv_4; stated VDDL_MIN 1.00 V; 30 of 30 conditions pass; settled by 100000 ns after the last edge everywhere it settled; highest settled current against leakage: 2.7e-09 A vs 2.7e-09 A (x1.0000) at fs 25 C VPWR 1.95 V.

| process | T (C) | VPWR 1.60 V | VPWR 1.95 V |
|---|---|---|---|
| tt | -40 | pass (100000 ns) | pass (100000 ns) |
| tt | 25 | pass (100000 ns) | pass (10000 ns) |
| tt | 125 | pass (1000 ns) | pass (1000 ns) |
| ss | -40 | pass (100000 ns) | pass (100000 ns) |
| ss | 25 | pass (100000 ns) | pass (100000 ns) |
| ss | 125 | pass (1000 ns) | pass (1000 ns) |
| ff | -40 | pass (100000 ns) | pass (100000 ns) |
| ff | 25 | pass (10000 ns) | pass (10000 ns) |
| ff | 125 | pass (1000 ns) | pass (100 ns) |
| sf | -40 | pass (100000 ns) | pass (100000 ns) |
| sf | 25 | pass (100000 ns) | pass (100000 ns) |
| sf | 125 | pass (10000 ns) | pass (10000 ns) |
| fs | -40 | pass (100000 ns) | pass (100000 ns) |
| fs | 25 | pass (10000 ns) | pass (1000 ns) |
| fs | 125 | pass (100 ns) | pass (100 ns) |

## lsclk_lh_8

Driver hs inv_4; stated VDDL_MIN 1.00 V; 30 of 30 conditions pass; settled by 100000 ns after the last edge everywhere it settled; highest settled current against leakage: 5.014e-09 A vs 5.014e-09 A (x1.0000) at fs 25 C VPWR 1.95 V.

| process | T (C) | VPWR 1.60 V | VPWR 1.95 V |
|---|---|---|---|
| tt | -40 | pass (100000 ns) | pass (100000 ns) |
| tt | 25 | pass (100000 ns) | pass (10000 ns) |
| tt | 125 | pass (1000 ns) | pass (1000 ns) |
| ss | -40 | pass (100000 ns) | pass (100000 ns) |
| ss | 25 | pass (100000 ns) | pass (100000 ns) |
| ss | 125 | pass (1000 ns) | pass (1000 ns) |
| ff | -40 | pass (100000 ns) | pass (100000 ns) |
| ff | 25 | pass (10000 ns) | pass (10000 ns) |
| ff | 125 | pass (1000 ns) | pass (100 ns) |
| sf | -40 | pass (100000 ns) | pass (100000 ns) |
| sf | 25 | pass (100000 ns) | pass (100000 ns) |
| sf | 125 | pass (10000 ns) | pass (10000 ns) |
| fs | -40 | pass (100000 ns) | pass (10000 ns) |
| fs | 25 | pass (10000 ns) | pass (1000 ns) |
| fs | 125 | pass (100 ns) | pass (100 ns) |
