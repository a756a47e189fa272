# Minimum VDDL of the level shifters, driven inputs

Written by `python -m ugdc.char.minvddl` from `char/minvddl.yaml` (PEX netlists; kit models, trimmed). Each data input is driven by an hs inverter on its own rail, extracted by Magic from the kit's hs GDS (the table's driver rule); enables held at the value that passes data; load 0.5 fF. Criterion: outputs within 10 % of their rail (90 %/10 %) 5 ns after the driver's input edge, both edges; VDDL from 1.08 V down in 0.02 V steps to 0.30 V, stopping at the first failing step; minimum = the lowest VDDL down to which every step passes (the floor: every step passed). In the same bench, table and criterion (ugdc.char.floors): the hs floor, the driver into an hs inv_1 on VDDL loaded as the shifter is (what the kit's own VDDL logic does), and the device bound, the best ideal contention-free stage of our devices (an nfet_01v8 of the best width of the table's list discharging a node nothing pulls up, then one VPWR inverter; A's fall through the better of the two ways of making A's complement). Bold: the cell's worst nominal condition.

## Liberty points

Each PVT's hs floor is the highest over the conditions it covers and the drivers; its lowest Liberty point is the floor rounded up to the next 0.05 V.

| PVT | covers | hs floor (V) | lowest point (V) |
|---|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.68 | 0.70 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 0.90 | 0.90 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.76 | 0.80 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.74 | 0.75 |

## Reference stages, driver hs inv_1

| process | T (C) | VPWR (V) | hs floor | device bound | rise: best W (um) | fall: way, best W (um) |
|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.84 | 0.84 | 0.42 | source, 0.8 |
| tt | -40 | 1.95 | 0.84 | 0.84 | 0.42 | source, 1.1 |
| tt | 25 | 1.60 | 0.68 | 0.68 | 0.8 | source, 1.52 |
| tt | 25 | 1.95 | 0.68 | 0.70 | 0.42 | source, 0.8 |
| tt | 125 | 1.60 | 0.50 | 0.54 | 2.1 | inverter, 2.9 |
| tt | 125 | 1.95 | 0.50 | 0.56 | 2.1 | inverter, 1.52 |
| ss | -40 | 1.60 | 0.90 | 0.90 | 0.42 | source, 1.52 |
| ss | -40 | 1.95 | 0.90 | 0.90 | 0.42 | source, 0.58 |
| ss | 25 | 1.60 | 0.74 | 0.74 | 0.58 | source, 0.8 |
| ss | 25 | 1.95 | 0.74 | 0.74 | 0.58 | source, 1.52 |
| ss | 125 | 1.60 | 0.58 | 0.60 | 2.1 | inverter, 2.1 |
| ss | 125 | 1.95 | 0.58 | 0.62 | 1.52 | inverter, 1.1 |
| ff | -40 | 1.60 | 0.76 | 0.76 | 0.42 | source, 1.52 |
| ff | -40 | 1.95 | 0.76 | 0.76 | 0.42 | source, 1.52 |
| ff | 25 | 1.60 | 0.60 | 0.62 | 0.58 | source, 2.1 |
| ff | 25 | 1.95 | 0.60 | 0.64 | 0.42 | source, 1.52 |
| ff | 125 | 1.60 | 0.42 | 0.48 | 2.9 | inverter, 4 |
| ff | 125 | 1.95 | 0.42 | 0.48 | 4 | inverter, 4 |
| sf | -40 | 1.60 | 0.92 | 0.90 | 0.42 | source, 1.52 |
| sf | -40 | 1.95 | 0.92 | 0.90 | 0.42 | source, 2.1 |
| sf | 25 | 1.60 | 0.76 | 0.74 | 0.42 | source, 0.42 |
| sf | 25 | 1.95 | 0.76 | 0.74 | 0.42 | source, 1.52 |
| sf | 125 | 1.60 | 0.50 | 0.52 | 0.42 | source, 2.1 |
| sf | 125 | 1.95 | 0.50 | 0.52 | 0.42 | source, 0.42 |
| fs | -40 | 1.60 | 0.76 | 0.76 | 1.52 | source, 1.52 |
| fs | -40 | 1.95 | 0.76 | 0.78 | 0.8 | source, 0.8 |
| fs | 25 | 1.60 | 0.68 | 0.70 | 1.52 | inverter, 1.1 |
| fs | 25 | 1.95 | 0.68 | 0.70 | 1.52 | inverter, 1.52 |
| fs | 125 | 1.60 | 0.56 | 0.60 | 2.9 | inverter, 2.1 |
| fs | 125 | 1.95 | 0.56 | 0.60 | 4 | inverter, 2.1 |

## Reference stages, driver hs inv_4

| process | T (C) | VPWR (V) | hs floor | device bound | rise: best W (um) | fall: way, best W (um) |
|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.82 | 0.80 | 0.42 | source, 2.1 |
| tt | -40 | 1.95 | 0.82 | 0.80 | 0.42 | source, 2.1 |
| tt | 25 | 1.60 | 0.64 | 0.66 | 0.8 | source, 2.9 |
| tt | 25 | 1.95 | 0.64 | 0.66 | 0.8 | source, 1.52 |
| tt | 125 | 1.60 | 0.48 | 0.52 | 2.9 | source, 2.9 |
| tt | 125 | 1.95 | 0.48 | 0.54 | 4 | source, 2.1 |
| ss | -40 | 1.60 | 0.88 | 0.86 | 0.58 | source, 1.52 |
| ss | -40 | 1.95 | 0.88 | 0.86 | 0.58 | source, 1.52 |
| ss | 25 | 1.60 | 0.72 | 0.72 | 0.58 | source, 1.52 |
| ss | 25 | 1.95 | 0.72 | 0.72 | 0.58 | source, 2.1 |
| ss | 125 | 1.60 | 0.56 | 0.58 | 2.9 | source, 2.1 |
| ss | 125 | 1.95 | 0.56 | 0.58 | 2.1 | source, 2.9 |
| ff | -40 | 1.60 | 0.74 | 0.74 | 0.42 | source, 4 |
| ff | -40 | 1.95 | 0.74 | 0.74 | 0.42 | source, 4 |
| ff | 25 | 1.60 | 0.56 | 0.60 | 1.1 | source, 4 |
| ff | 25 | 1.95 | 0.56 | 0.60 | 1.1 | source, 2.1 |
| ff | 125 | 1.60 | 0.40 | 0.46 | 4 | source, 4 |
| ff | 125 | 1.95 | 0.40 | 0.48 | 4 | source, 2.9 |
| sf | -40 | 1.60 | 0.92 | 0.88 | 0.42 | source, 2.1 |
| sf | -40 | 1.95 | 0.92 | 0.88 | 0.42 | source, 2.1 |
| sf | 25 | 1.60 | 0.74 | 0.72 | 0.42 | source, 2.1 |
| sf | 25 | 1.95 | 0.74 | 0.72 | 0.42 | source, 2.9 |
| sf | 125 | 1.60 | 0.46 | 0.50 | 0.42 | source, 2.9 |
| sf | 125 | 1.95 | 0.46 | 0.50 | 1.52 | source, 4 |
| fs | -40 | 1.60 | 0.74 | 0.74 | 1.52 | source, 1.1 |
| fs | -40 | 1.95 | 0.74 | 0.74 | 1.52 | source, 1.52 |
| fs | 25 | 1.60 | 0.66 | 0.68 | 2.9 | source, 1.52 |
| fs | 25 | 1.95 | 0.66 | 0.68 | 2.9 | source, 2.1 |
| fs | 125 | 1.60 | 0.56 | 0.58 | 4 | inverter, 2.1 |
| fs | 125 | 1.95 | 0.56 | 0.58 | 4 | inverter, 2.1 |

## ls_hl_1

Driver hs inv_1; worst nominal 0.30 V at every condition; stated VDDL_MIN 0.30 V: the worst nominal minimum (a high-to-low shifter's VDDL is its output rail; measured from 1.08 V down to 0.30 V, the table's range); worst gap to the larger of hs floor and device bound -0.18 V at ff 125 C VPWR 1.60 V, ff 125 C VPWR 1.95 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.84 | 0.84 | **0.30** | -0.54 | -0.54 |
| tt | -40 | 1.95 | 0.84 | 0.84 | **0.30** | -0.54 | -0.54 |
| tt | 25 | 1.60 | 0.68 | 0.68 | **0.30** | -0.38 | -0.38 |
| tt | 25 | 1.95 | 0.68 | 0.70 | **0.30** | -0.38 | -0.40 |
| tt | 125 | 1.60 | 0.50 | 0.54 | **0.30** | -0.20 | -0.24 |
| tt | 125 | 1.95 | 0.50 | 0.56 | **0.30** | -0.20 | -0.26 |
| ss | -40 | 1.60 | 0.90 | 0.90 | **0.30** | -0.60 | -0.60 |
| ss | -40 | 1.95 | 0.90 | 0.90 | **0.30** | -0.60 | -0.60 |
| ss | 25 | 1.60 | 0.74 | 0.74 | **0.30** | -0.44 | -0.44 |
| ss | 25 | 1.95 | 0.74 | 0.74 | **0.30** | -0.44 | -0.44 |
| ss | 125 | 1.60 | 0.58 | 0.60 | **0.30** | -0.28 | -0.30 |
| ss | 125 | 1.95 | 0.58 | 0.62 | **0.30** | -0.28 | -0.32 |
| ff | -40 | 1.60 | 0.76 | 0.76 | **0.30** | -0.46 | -0.46 |
| ff | -40 | 1.95 | 0.76 | 0.76 | **0.30** | -0.46 | -0.46 |
| ff | 25 | 1.60 | 0.60 | 0.62 | **0.30** | -0.30 | -0.32 |
| ff | 25 | 1.95 | 0.60 | 0.64 | **0.30** | -0.30 | -0.34 |
| ff | 125 | 1.60 | 0.42 | 0.48 | **0.30** | -0.12 | -0.18 |
| ff | 125 | 1.95 | 0.42 | 0.48 | **0.30** | -0.12 | -0.18 |
| sf | -40 | 1.60 | 0.92 | 0.90 | **0.30** | -0.62 | -0.60 |
| sf | -40 | 1.95 | 0.92 | 0.90 | **0.30** | -0.62 | -0.60 |
| sf | 25 | 1.60 | 0.76 | 0.74 | **0.30** | -0.46 | -0.44 |
| sf | 25 | 1.95 | 0.76 | 0.74 | **0.30** | -0.46 | -0.44 |
| sf | 125 | 1.60 | 0.50 | 0.52 | **0.30** | -0.20 | -0.22 |
| sf | 125 | 1.95 | 0.50 | 0.52 | **0.30** | -0.20 | -0.22 |
| fs | -40 | 1.60 | 0.76 | 0.76 | **0.30** | -0.46 | -0.46 |
| fs | -40 | 1.95 | 0.76 | 0.78 | **0.30** | -0.46 | -0.48 |
| fs | 25 | 1.60 | 0.68 | 0.70 | **0.30** | -0.38 | -0.40 |
| fs | 25 | 1.95 | 0.68 | 0.70 | **0.30** | -0.38 | -0.40 |
| fs | 125 | 1.60 | 0.56 | 0.60 | **0.30** | -0.26 | -0.30 |
| fs | 125 | 1.95 | 0.56 | 0.60 | **0.30** | -0.26 | -0.30 |

Minimum per Liberty PVT (the table's conditions it covers):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.30 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 0.30 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.30 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.30 |

## ls_hl_2

Driver hs inv_1; worst nominal 0.30 V at every condition; stated VDDL_MIN 0.30 V: the worst nominal minimum (a high-to-low shifter's VDDL is its output rail; measured from 1.08 V down to 0.30 V, the table's range); worst gap to the larger of hs floor and device bound -0.18 V at ff 125 C VPWR 1.60 V, ff 125 C VPWR 1.95 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.84 | 0.84 | **0.30** | -0.54 | -0.54 |
| tt | -40 | 1.95 | 0.84 | 0.84 | **0.30** | -0.54 | -0.54 |
| tt | 25 | 1.60 | 0.68 | 0.68 | **0.30** | -0.38 | -0.38 |
| tt | 25 | 1.95 | 0.68 | 0.70 | **0.30** | -0.38 | -0.40 |
| tt | 125 | 1.60 | 0.50 | 0.54 | **0.30** | -0.20 | -0.24 |
| tt | 125 | 1.95 | 0.50 | 0.56 | **0.30** | -0.20 | -0.26 |
| ss | -40 | 1.60 | 0.90 | 0.90 | **0.30** | -0.60 | -0.60 |
| ss | -40 | 1.95 | 0.90 | 0.90 | **0.30** | -0.60 | -0.60 |
| ss | 25 | 1.60 | 0.74 | 0.74 | **0.30** | -0.44 | -0.44 |
| ss | 25 | 1.95 | 0.74 | 0.74 | **0.30** | -0.44 | -0.44 |
| ss | 125 | 1.60 | 0.58 | 0.60 | **0.30** | -0.28 | -0.30 |
| ss | 125 | 1.95 | 0.58 | 0.62 | **0.30** | -0.28 | -0.32 |
| ff | -40 | 1.60 | 0.76 | 0.76 | **0.30** | -0.46 | -0.46 |
| ff | -40 | 1.95 | 0.76 | 0.76 | **0.30** | -0.46 | -0.46 |
| ff | 25 | 1.60 | 0.60 | 0.62 | **0.30** | -0.30 | -0.32 |
| ff | 25 | 1.95 | 0.60 | 0.64 | **0.30** | -0.30 | -0.34 |
| ff | 125 | 1.60 | 0.42 | 0.48 | **0.30** | -0.12 | -0.18 |
| ff | 125 | 1.95 | 0.42 | 0.48 | **0.30** | -0.12 | -0.18 |
| sf | -40 | 1.60 | 0.92 | 0.90 | **0.30** | -0.62 | -0.60 |
| sf | -40 | 1.95 | 0.92 | 0.90 | **0.30** | -0.62 | -0.60 |
| sf | 25 | 1.60 | 0.76 | 0.74 | **0.30** | -0.46 | -0.44 |
| sf | 25 | 1.95 | 0.76 | 0.74 | **0.30** | -0.46 | -0.44 |
| sf | 125 | 1.60 | 0.50 | 0.52 | **0.30** | -0.20 | -0.22 |
| sf | 125 | 1.95 | 0.50 | 0.52 | **0.30** | -0.20 | -0.22 |
| fs | -40 | 1.60 | 0.76 | 0.76 | **0.30** | -0.46 | -0.46 |
| fs | -40 | 1.95 | 0.76 | 0.78 | **0.30** | -0.46 | -0.48 |
| fs | 25 | 1.60 | 0.68 | 0.70 | **0.30** | -0.38 | -0.40 |
| fs | 25 | 1.95 | 0.68 | 0.70 | **0.30** | -0.38 | -0.40 |
| fs | 125 | 1.60 | 0.56 | 0.60 | **0.30** | -0.26 | -0.30 |
| fs | 125 | 1.95 | 0.56 | 0.60 | **0.30** | -0.26 | -0.30 |

Minimum per Liberty PVT (the table's conditions it covers):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.30 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 0.30 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.30 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.30 |

## ls_hl_4

Driver hs inv_4; worst nominal 0.30 V at every condition; stated VDDL_MIN 0.30 V: the worst nominal minimum (a high-to-low shifter's VDDL is its output rail; measured from 1.08 V down to 0.30 V, the table's range); worst gap to the larger of hs floor and device bound -0.16 V at ff 125 C VPWR 1.60 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.82 | 0.80 | **0.30** | -0.52 | -0.50 |
| tt | -40 | 1.95 | 0.82 | 0.80 | **0.30** | -0.52 | -0.50 |
| tt | 25 | 1.60 | 0.64 | 0.66 | **0.30** | -0.34 | -0.36 |
| tt | 25 | 1.95 | 0.64 | 0.66 | **0.30** | -0.34 | -0.36 |
| tt | 125 | 1.60 | 0.48 | 0.52 | **0.30** | -0.18 | -0.22 |
| tt | 125 | 1.95 | 0.48 | 0.54 | **0.30** | -0.18 | -0.24 |
| ss | -40 | 1.60 | 0.88 | 0.86 | **0.30** | -0.58 | -0.56 |
| ss | -40 | 1.95 | 0.88 | 0.86 | **0.30** | -0.58 | -0.56 |
| ss | 25 | 1.60 | 0.72 | 0.72 | **0.30** | -0.42 | -0.42 |
| ss | 25 | 1.95 | 0.72 | 0.72 | **0.30** | -0.42 | -0.42 |
| ss | 125 | 1.60 | 0.56 | 0.58 | **0.30** | -0.26 | -0.28 |
| ss | 125 | 1.95 | 0.56 | 0.58 | **0.30** | -0.26 | -0.28 |
| ff | -40 | 1.60 | 0.74 | 0.74 | **0.30** | -0.44 | -0.44 |
| ff | -40 | 1.95 | 0.74 | 0.74 | **0.30** | -0.44 | -0.44 |
| ff | 25 | 1.60 | 0.56 | 0.60 | **0.30** | -0.26 | -0.30 |
| ff | 25 | 1.95 | 0.56 | 0.60 | **0.30** | -0.26 | -0.30 |
| ff | 125 | 1.60 | 0.40 | 0.46 | **0.30** | -0.10 | -0.16 |
| ff | 125 | 1.95 | 0.40 | 0.48 | **0.30** | -0.10 | -0.18 |
| sf | -40 | 1.60 | 0.92 | 0.88 | **0.30** | -0.62 | -0.58 |
| sf | -40 | 1.95 | 0.92 | 0.88 | **0.30** | -0.62 | -0.58 |
| sf | 25 | 1.60 | 0.74 | 0.72 | **0.30** | -0.44 | -0.42 |
| sf | 25 | 1.95 | 0.74 | 0.72 | **0.30** | -0.44 | -0.42 |
| sf | 125 | 1.60 | 0.46 | 0.50 | **0.30** | -0.16 | -0.20 |
| sf | 125 | 1.95 | 0.46 | 0.50 | **0.30** | -0.16 | -0.20 |
| fs | -40 | 1.60 | 0.74 | 0.74 | **0.30** | -0.44 | -0.44 |
| fs | -40 | 1.95 | 0.74 | 0.74 | **0.30** | -0.44 | -0.44 |
| fs | 25 | 1.60 | 0.66 | 0.68 | **0.30** | -0.36 | -0.38 |
| fs | 25 | 1.95 | 0.66 | 0.68 | **0.30** | -0.36 | -0.38 |
| fs | 125 | 1.60 | 0.56 | 0.58 | **0.30** | -0.26 | -0.28 |
| fs | 125 | 1.95 | 0.56 | 0.58 | **0.30** | -0.26 | -0.28 |

Minimum per Liberty PVT (the table's conditions it covers):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.30 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 0.30 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.30 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.30 |

## ls_lh_1

Driver hs inv_1; worst nominal 0.98 V at sf -40 C VPWR 1.60 V, sf -40 C VPWR 1.95 V; stated VDDL_MIN 1.02 V: the worst nominal minimum, raised in 0.02 V steps until all 200 mismatch samples pass at every condition whose nominal minimum lies within 0.06 V of the worst (kit `_mm` sections, seeds 11, 12, 13, 14, 50 a deck) and at or above its minimum at every PVT; worst gap to the larger of hs floor and device bound +0.34 V at ff 125 C VPWR 1.95 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.84 | 0.84 | 0.88 | +0.04 | +0.04 |
| tt | -40 | 1.95 | 0.84 | 0.84 | 0.90 | +0.06 | +0.06 |
| tt | 25 | 1.60 | 0.68 | 0.68 | 0.76 | +0.08 | +0.08 |
| tt | 25 | 1.95 | 0.68 | 0.70 | 0.84 | +0.16 | +0.14 |
| tt | 125 | 1.60 | 0.50 | 0.54 | 0.76 | +0.26 | +0.22 |
| tt | 125 | 1.95 | 0.50 | 0.56 | 0.84 | +0.34 | +0.28 |
| ss | -40 | 1.60 | 0.90 | 0.90 | 0.94 | +0.04 | +0.04 |
| ss | -40 | 1.95 | 0.90 | 0.90 | 0.96 | +0.06 | +0.06 |
| ss | 25 | 1.60 | 0.74 | 0.74 | 0.80 | +0.06 | +0.06 |
| ss | 25 | 1.95 | 0.74 | 0.74 | 0.86 | +0.12 | +0.12 |
| ss | 125 | 1.60 | 0.58 | 0.60 | 0.78 | +0.20 | +0.18 |
| ss | 125 | 1.95 | 0.58 | 0.62 | 0.86 | +0.28 | +0.24 |
| ff | -40 | 1.60 | 0.76 | 0.76 | 0.82 | +0.06 | +0.06 |
| ff | -40 | 1.95 | 0.76 | 0.76 | 0.84 | +0.08 | +0.08 |
| ff | 25 | 1.60 | 0.60 | 0.62 | 0.74 | +0.14 | +0.12 |
| ff | 25 | 1.95 | 0.60 | 0.64 | 0.82 | +0.22 | +0.18 |
| ff | 125 | 1.60 | 0.42 | 0.48 | 0.74 | +0.32 | +0.26 |
| ff | 125 | 1.95 | 0.42 | 0.48 | 0.82 | +0.40 | +0.34 |
| sf | -40 | 1.60 | 0.92 | 0.90 | **0.98** | +0.06 | +0.08 |
| sf | -40 | 1.95 | 0.92 | 0.90 | **0.98** | +0.06 | +0.08 |
| sf | 25 | 1.60 | 0.76 | 0.74 | 0.82 | +0.06 | +0.08 |
| sf | 25 | 1.95 | 0.76 | 0.74 | 0.84 | +0.08 | +0.10 |
| sf | 125 | 1.60 | 0.50 | 0.52 | 0.68 | +0.18 | +0.16 |
| sf | 125 | 1.95 | 0.50 | 0.52 | 0.76 | +0.26 | +0.24 |
| fs | -40 | 1.60 | 0.76 | 0.76 | 0.82 | +0.06 | +0.06 |
| fs | -40 | 1.95 | 0.76 | 0.78 | 0.92 | +0.16 | +0.14 |
| fs | 25 | 1.60 | 0.68 | 0.70 | 0.84 | +0.16 | +0.14 |
| fs | 25 | 1.95 | 0.68 | 0.70 | 0.92 | +0.24 | +0.22 |
| fs | 125 | 1.60 | 0.56 | 0.60 | 0.84 | +0.28 | +0.24 |
| fs | 125 | 1.95 | 0.56 | 0.60 | 0.92 | +0.36 | +0.32 |

Mismatch trials (200 samples each; search VDDL_MIN: the stated minimum, a PVT: the cell's minimum there):

| search | VDDL (V) | condition | failing samples |
|---|---|---|---|
| VDDL_MIN | 0.98 | fs -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | fs 125 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | fs 25 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.60 V | 23/200 |
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.95 V | 49/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | fs -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | fs 125 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | fs 25 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | sf -40 C VPWR 1.60 V | 2/200 |
| VDDL_MIN | 1.00 | sf -40 C VPWR 1.95 V | 4/200 |
| VDDL_MIN | 1.00 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.00 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.02 | fs -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.02 | fs 125 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.02 | fs 25 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.02 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.02 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.02 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.02 | ss -40 C VPWR 1.95 V | 0/200 |
| tt_025C_1v80 | 0.84 | tt 25 C VPWR 1.95 V | 25/200 |
| tt_025C_1v80 | 0.86 | tt 25 C VPWR 1.95 V | 0/200 |
| ss_n40C_1v60 | 0.94 | ss -40 C VPWR 1.60 V | 85/200 |
| ss_n40C_1v60 | 0.96 | ss -40 C VPWR 1.60 V | 9/200 |
| ss_n40C_1v60 | 0.98 | ss -40 C VPWR 1.60 V | 0/200 |
| ff_n40C_1v95 | 0.84 | ff -40 C VPWR 1.95 V | 58/200 |
| ff_n40C_1v95 | 0.86 | ff -40 C VPWR 1.95 V | 3/200 |
| ff_n40C_1v95 | 0.88 | ff -40 C VPWR 1.95 V | 0/200 |
| ss_100C_1v60 | 0.80 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.80 | ss 25 C VPWR 1.60 V | 86/200 |
| ss_100C_1v60 | 0.82 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.82 | ss 25 C VPWR 1.60 V | 9/200 |
| ss_100C_1v60 | 0.84 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.84 | ss 25 C VPWR 1.60 V | 0/200 |

Minimum per Liberty PVT (the table's conditions it covers; raised where mismatch samples fail):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.86 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 0.98 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.88 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.84 |

## ls_lh_2

Driver hs inv_1; worst nominal 1.00 V at sf -40 C VPWR 1.60 V, sf -40 C VPWR 1.95 V; stated VDDL_MIN 1.04 V: the worst nominal minimum, raised in 0.02 V steps until all 200 mismatch samples pass at every condition whose nominal minimum lies within 0.06 V of the worst (kit `_mm` sections, seeds 11, 12, 13, 14, 50 a deck) and at or above its minimum at every PVT; worst gap to the larger of hs floor and device bound +0.34 V at ff 125 C VPWR 1.95 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.84 | 0.84 | 0.92 | +0.08 | +0.08 |
| tt | -40 | 1.95 | 0.84 | 0.84 | 0.92 | +0.08 | +0.08 |
| tt | 25 | 1.60 | 0.68 | 0.68 | 0.78 | +0.10 | +0.10 |
| tt | 25 | 1.95 | 0.68 | 0.70 | 0.84 | +0.16 | +0.14 |
| tt | 125 | 1.60 | 0.50 | 0.54 | 0.76 | +0.26 | +0.22 |
| tt | 125 | 1.95 | 0.50 | 0.56 | 0.84 | +0.34 | +0.28 |
| ss | -40 | 1.60 | 0.90 | 0.90 | 0.96 | +0.06 | +0.06 |
| ss | -40 | 1.95 | 0.90 | 0.90 | 0.98 | +0.08 | +0.08 |
| ss | 25 | 1.60 | 0.74 | 0.74 | 0.84 | +0.10 | +0.10 |
| ss | 25 | 1.95 | 0.74 | 0.74 | 0.86 | +0.12 | +0.12 |
| ss | 125 | 1.60 | 0.58 | 0.60 | 0.78 | +0.20 | +0.18 |
| ss | 125 | 1.95 | 0.58 | 0.62 | 0.86 | +0.28 | +0.24 |
| ff | -40 | 1.60 | 0.76 | 0.76 | 0.86 | +0.10 | +0.10 |
| ff | -40 | 1.95 | 0.76 | 0.76 | 0.88 | +0.12 | +0.12 |
| ff | 25 | 1.60 | 0.60 | 0.62 | 0.74 | +0.14 | +0.12 |
| ff | 25 | 1.95 | 0.60 | 0.64 | 0.82 | +0.22 | +0.18 |
| ff | 125 | 1.60 | 0.42 | 0.48 | 0.74 | +0.32 | +0.26 |
| ff | 125 | 1.95 | 0.42 | 0.48 | 0.82 | +0.40 | +0.34 |
| sf | -40 | 1.60 | 0.92 | 0.90 | **1.00** | +0.08 | +0.10 |
| sf | -40 | 1.95 | 0.92 | 0.90 | **1.00** | +0.08 | +0.10 |
| sf | 25 | 1.60 | 0.76 | 0.74 | 0.86 | +0.10 | +0.12 |
| sf | 25 | 1.95 | 0.76 | 0.74 | 0.86 | +0.10 | +0.12 |
| sf | 125 | 1.60 | 0.50 | 0.52 | 0.68 | +0.18 | +0.16 |
| sf | 125 | 1.95 | 0.50 | 0.52 | 0.76 | +0.26 | +0.24 |
| fs | -40 | 1.60 | 0.76 | 0.76 | 0.84 | +0.08 | +0.08 |
| fs | -40 | 1.95 | 0.76 | 0.78 | 0.92 | +0.16 | +0.14 |
| fs | 25 | 1.60 | 0.68 | 0.70 | 0.84 | +0.16 | +0.14 |
| fs | 25 | 1.95 | 0.68 | 0.70 | 0.92 | +0.24 | +0.22 |
| fs | 125 | 1.60 | 0.56 | 0.60 | 0.84 | +0.28 | +0.24 |
| fs | 125 | 1.95 | 0.56 | 0.60 | 0.92 | +0.36 | +0.32 |

Mismatch trials (200 samples each; search VDDL_MIN: the stated minimum, a PVT: the cell's minimum there):

| search | VDDL (V) | condition | failing samples |
|---|---|---|---|
| VDDL_MIN | 1.00 | sf -40 C VPWR 1.60 V | 20/200 |
| VDDL_MIN | 1.00 | sf -40 C VPWR 1.95 V | 81/200 |
| VDDL_MIN | 1.00 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.00 | ss -40 C VPWR 1.95 V | 1/200 |
| VDDL_MIN | 1.02 | sf -40 C VPWR 1.60 V | 1/200 |
| VDDL_MIN | 1.02 | sf -40 C VPWR 1.95 V | 8/200 |
| VDDL_MIN | 1.02 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.02 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.04 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.04 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.04 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.04 | ss -40 C VPWR 1.95 V | 0/200 |
| tt_025C_1v80 | 0.84 | tt 25 C VPWR 1.60 V | 0/200 |
| tt_025C_1v80 | 0.84 | tt 25 C VPWR 1.95 V | 23/200 |
| tt_025C_1v80 | 0.86 | tt 25 C VPWR 1.60 V | 0/200 |
| tt_025C_1v80 | 0.86 | tt 25 C VPWR 1.95 V | 1/200 |
| tt_025C_1v80 | 0.88 | tt 25 C VPWR 1.60 V | 0/200 |
| tt_025C_1v80 | 0.88 | tt 25 C VPWR 1.95 V | 0/200 |
| ss_n40C_1v60 | 0.96 | ss -40 C VPWR 1.60 V | 93/200 |
| ss_n40C_1v60 | 0.98 | ss -40 C VPWR 1.60 V | 10/200 |
| ss_n40C_1v60 | 1.00 | ss -40 C VPWR 1.60 V | 0/200 |
| ff_n40C_1v95 | 0.88 | ff -40 C VPWR 1.95 V | 9/200 |
| ff_n40C_1v95 | 0.90 | ff -40 C VPWR 1.95 V | 0/200 |
| ss_100C_1v60 | 0.84 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.84 | ss 25 C VPWR 1.60 V | 14/200 |
| ss_100C_1v60 | 0.86 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.86 | ss 25 C VPWR 1.60 V | 1/200 |
| ss_100C_1v60 | 0.88 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.88 | ss 25 C VPWR 1.60 V | 0/200 |

Minimum per Liberty PVT (the table's conditions it covers; raised where mismatch samples fail):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.88 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 1.00 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.90 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.88 |

## ls_lh_4

Driver hs inv_4; worst nominal 0.96 V at sf -40 C VPWR 1.95 V; stated VDDL_MIN 0.98 V: the worst nominal minimum, raised in 0.02 V steps until all 200 mismatch samples pass at every condition whose nominal minimum lies within 0.06 V of the worst (kit `_mm` sections, seeds 11, 12, 13, 14, 50 a deck) and at or above its minimum at every PVT; worst gap to the larger of hs floor and device bound +0.30 V at ff 125 C VPWR 1.95 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.82 | 0.80 | 0.86 | +0.04 | +0.06 |
| tt | -40 | 1.95 | 0.82 | 0.80 | 0.88 | +0.06 | +0.08 |
| tt | 25 | 1.60 | 0.64 | 0.66 | 0.74 | +0.10 | +0.08 |
| tt | 25 | 1.95 | 0.64 | 0.66 | 0.82 | +0.18 | +0.16 |
| tt | 125 | 1.60 | 0.48 | 0.52 | 0.74 | +0.26 | +0.22 |
| tt | 125 | 1.95 | 0.48 | 0.54 | 0.80 | +0.32 | +0.26 |
| ss | -40 | 1.60 | 0.88 | 0.86 | 0.92 | +0.04 | +0.06 |
| ss | -40 | 1.95 | 0.88 | 0.86 | 0.92 | +0.04 | +0.06 |
| ss | 25 | 1.60 | 0.72 | 0.72 | 0.78 | +0.06 | +0.06 |
| ss | 25 | 1.95 | 0.72 | 0.72 | 0.84 | +0.12 | +0.12 |
| ss | 125 | 1.60 | 0.56 | 0.58 | 0.74 | +0.18 | +0.16 |
| ss | 125 | 1.95 | 0.56 | 0.58 | 0.82 | +0.26 | +0.24 |
| ff | -40 | 1.60 | 0.74 | 0.74 | 0.80 | +0.06 | +0.06 |
| ff | -40 | 1.95 | 0.74 | 0.74 | 0.82 | +0.08 | +0.08 |
| ff | 25 | 1.60 | 0.56 | 0.60 | 0.74 | +0.18 | +0.14 |
| ff | 25 | 1.95 | 0.56 | 0.60 | 0.78 | +0.22 | +0.18 |
| ff | 125 | 1.60 | 0.40 | 0.46 | 0.72 | +0.32 | +0.26 |
| ff | 125 | 1.95 | 0.40 | 0.48 | 0.78 | +0.38 | +0.30 |
| sf | -40 | 1.60 | 0.92 | 0.88 | 0.94 | +0.02 | +0.06 |
| sf | -40 | 1.95 | 0.92 | 0.88 | **0.96** | +0.04 | +0.08 |
| sf | 25 | 1.60 | 0.74 | 0.72 | 0.80 | +0.06 | +0.08 |
| sf | 25 | 1.95 | 0.74 | 0.72 | 0.82 | +0.08 | +0.10 |
| sf | 125 | 1.60 | 0.46 | 0.50 | 0.66 | +0.20 | +0.16 |
| sf | 125 | 1.95 | 0.46 | 0.50 | 0.72 | +0.26 | +0.22 |
| fs | -40 | 1.60 | 0.74 | 0.74 | 0.82 | +0.08 | +0.08 |
| fs | -40 | 1.95 | 0.74 | 0.74 | 0.90 | +0.16 | +0.16 |
| fs | 25 | 1.60 | 0.66 | 0.68 | 0.80 | +0.14 | +0.12 |
| fs | 25 | 1.95 | 0.66 | 0.68 | 0.88 | +0.22 | +0.20 |
| fs | 125 | 1.60 | 0.56 | 0.58 | 0.80 | +0.24 | +0.22 |
| fs | 125 | 1.95 | 0.56 | 0.58 | 0.86 | +0.30 | +0.28 |

Mismatch trials (200 samples each; search VDDL_MIN: the stated minimum, a PVT: the cell's minimum there):

| search | VDDL (V) | condition | failing samples |
|---|---|---|---|
| VDDL_MIN | 0.96 | fs -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.96 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.96 | sf -40 C VPWR 1.95 V | 10/200 |
| VDDL_MIN | 0.96 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.96 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | fs -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.95 V | 0/200 |
| tt_025C_1v80 | 0.82 | tt 25 C VPWR 1.95 V | 8/200 |
| tt_025C_1v80 | 0.84 | tt 25 C VPWR 1.95 V | 0/200 |
| ss_n40C_1v60 | 0.92 | ss -40 C VPWR 1.60 V | 12/200 |
| ss_n40C_1v60 | 0.94 | ss -40 C VPWR 1.60 V | 0/200 |
| ff_n40C_1v95 | 0.82 | ff -40 C VPWR 1.95 V | 90/200 |
| ff_n40C_1v95 | 0.84 | ff -40 C VPWR 1.95 V | 0/200 |
| ss_100C_1v60 | 0.78 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.78 | ss 25 C VPWR 1.60 V | 21/200 |
| ss_100C_1v60 | 0.80 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.80 | ss 25 C VPWR 1.60 V | 0/200 |

Minimum per Liberty PVT (the table's conditions it covers; raised where mismatch samples fail):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.84 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 0.94 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.84 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.80 |

## ls_lh_8

Driver hs inv_4; worst nominal 0.98 V at sf -40 C VPWR 1.95 V; stated VDDL_MIN 1.00 V: the worst nominal minimum, raised in 0.02 V steps until all 200 mismatch samples pass at every condition whose nominal minimum lies within 0.06 V of the worst (kit `_mm` sections, seeds 11, 12, 13, 14, 50 a deck) and at or above its minimum at every PVT; worst gap to the larger of hs floor and device bound +0.30 V at ff 125 C VPWR 1.95 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.82 | 0.80 | 0.88 | +0.06 | +0.08 |
| tt | -40 | 1.95 | 0.82 | 0.80 | 0.90 | +0.08 | +0.10 |
| tt | 25 | 1.60 | 0.64 | 0.66 | 0.76 | +0.12 | +0.10 |
| tt | 25 | 1.95 | 0.64 | 0.66 | 0.82 | +0.18 | +0.16 |
| tt | 125 | 1.60 | 0.48 | 0.52 | 0.74 | +0.26 | +0.22 |
| tt | 125 | 1.95 | 0.48 | 0.54 | 0.80 | +0.32 | +0.26 |
| ss | -40 | 1.60 | 0.88 | 0.86 | 0.94 | +0.06 | +0.08 |
| ss | -40 | 1.95 | 0.88 | 0.86 | 0.94 | +0.06 | +0.08 |
| ss | 25 | 1.60 | 0.72 | 0.72 | 0.80 | +0.08 | +0.08 |
| ss | 25 | 1.95 | 0.72 | 0.72 | 0.84 | +0.12 | +0.12 |
| ss | 125 | 1.60 | 0.56 | 0.58 | 0.74 | +0.18 | +0.16 |
| ss | 125 | 1.95 | 0.56 | 0.58 | 0.82 | +0.26 | +0.24 |
| ff | -40 | 1.60 | 0.74 | 0.74 | 0.82 | +0.08 | +0.08 |
| ff | -40 | 1.95 | 0.74 | 0.74 | 0.84 | +0.10 | +0.10 |
| ff | 25 | 1.60 | 0.56 | 0.60 | 0.74 | +0.18 | +0.14 |
| ff | 25 | 1.95 | 0.56 | 0.60 | 0.80 | +0.24 | +0.20 |
| ff | 125 | 1.60 | 0.40 | 0.46 | 0.72 | +0.32 | +0.26 |
| ff | 125 | 1.95 | 0.40 | 0.48 | 0.78 | +0.38 | +0.30 |
| sf | -40 | 1.60 | 0.92 | 0.88 | 0.96 | +0.04 | +0.08 |
| sf | -40 | 1.95 | 0.92 | 0.88 | **0.98** | +0.06 | +0.10 |
| sf | 25 | 1.60 | 0.74 | 0.72 | 0.82 | +0.08 | +0.10 |
| sf | 25 | 1.95 | 0.74 | 0.72 | 0.84 | +0.10 | +0.12 |
| sf | 125 | 1.60 | 0.46 | 0.50 | 0.68 | +0.22 | +0.18 |
| sf | 125 | 1.95 | 0.46 | 0.50 | 0.74 | +0.28 | +0.24 |
| fs | -40 | 1.60 | 0.74 | 0.74 | 0.84 | +0.10 | +0.10 |
| fs | -40 | 1.95 | 0.74 | 0.74 | 0.90 | +0.16 | +0.16 |
| fs | 25 | 1.60 | 0.66 | 0.68 | 0.82 | +0.16 | +0.14 |
| fs | 25 | 1.95 | 0.66 | 0.68 | 0.88 | +0.22 | +0.20 |
| fs | 125 | 1.60 | 0.56 | 0.58 | 0.80 | +0.24 | +0.22 |
| fs | 125 | 1.95 | 0.56 | 0.58 | 0.86 | +0.30 | +0.28 |

Mismatch trials (200 samples each; search VDDL_MIN: the stated minimum, a PVT: the cell's minimum there):

| search | VDDL (V) | condition | failing samples |
|---|---|---|---|
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.95 V | 4/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.00 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.00 | ss -40 C VPWR 1.95 V | 0/200 |
| tt_025C_1v80 | 0.82 | tt 25 C VPWR 1.60 V | 0/200 |
| tt_025C_1v80 | 0.82 | tt 25 C VPWR 1.95 V | 11/200 |
| tt_025C_1v80 | 0.84 | tt 25 C VPWR 1.60 V | 0/200 |
| tt_025C_1v80 | 0.84 | tt 25 C VPWR 1.95 V | 0/200 |
| ss_n40C_1v60 | 0.94 | ss -40 C VPWR 1.60 V | 10/200 |
| ss_n40C_1v60 | 0.96 | ss -40 C VPWR 1.60 V | 0/200 |
| ff_n40C_1v95 | 0.84 | ff -40 C VPWR 1.95 V | 43/200 |
| ff_n40C_1v95 | 0.86 | ff -40 C VPWR 1.95 V | 0/200 |
| ss_100C_1v60 | 0.80 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.80 | ss 25 C VPWR 1.60 V | 21/200 |
| ss_100C_1v60 | 0.82 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.82 | ss 25 C VPWR 1.60 V | 0/200 |

Minimum per Liberty PVT (the table's conditions it covers; raised where mismatch samples fail):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.84 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 0.96 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.86 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.82 |

## ls_lh_en_1

Driver hs inv_1; worst nominal 0.98 V at sf -40 C VPWR 1.60 V, sf -40 C VPWR 1.95 V; stated VDDL_MIN 1.02 V: the worst nominal minimum, raised in 0.02 V steps until all 200 mismatch samples pass at every condition whose nominal minimum lies within 0.06 V of the worst (kit `_mm` sections, seeds 11, 12, 13, 14, 50 a deck) and at or above its minimum at every PVT; worst gap to the larger of hs floor and device bound +0.34 V at ff 125 C VPWR 1.95 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.84 | 0.84 | 0.90 | +0.06 | +0.06 |
| tt | -40 | 1.95 | 0.84 | 0.84 | 0.90 | +0.06 | +0.06 |
| tt | 25 | 1.60 | 0.68 | 0.68 | 0.76 | +0.08 | +0.08 |
| tt | 25 | 1.95 | 0.68 | 0.70 | 0.84 | +0.16 | +0.14 |
| tt | 125 | 1.60 | 0.50 | 0.54 | 0.76 | +0.26 | +0.22 |
| tt | 125 | 1.95 | 0.50 | 0.56 | 0.84 | +0.34 | +0.28 |
| ss | -40 | 1.60 | 0.90 | 0.90 | 0.96 | +0.06 | +0.06 |
| ss | -40 | 1.95 | 0.90 | 0.90 | 0.96 | +0.06 | +0.06 |
| ss | 25 | 1.60 | 0.74 | 0.74 | 0.82 | +0.08 | +0.08 |
| ss | 25 | 1.95 | 0.74 | 0.74 | 0.86 | +0.12 | +0.12 |
| ss | 125 | 1.60 | 0.58 | 0.60 | 0.78 | +0.20 | +0.18 |
| ss | 125 | 1.95 | 0.58 | 0.62 | 0.86 | +0.28 | +0.24 |
| ff | -40 | 1.60 | 0.76 | 0.76 | 0.84 | +0.08 | +0.08 |
| ff | -40 | 1.95 | 0.76 | 0.76 | 0.84 | +0.08 | +0.08 |
| ff | 25 | 1.60 | 0.60 | 0.62 | 0.72 | +0.12 | +0.10 |
| ff | 25 | 1.95 | 0.60 | 0.64 | 0.82 | +0.22 | +0.18 |
| ff | 125 | 1.60 | 0.42 | 0.48 | 0.74 | +0.32 | +0.26 |
| ff | 125 | 1.95 | 0.42 | 0.48 | 0.82 | +0.40 | +0.34 |
| sf | -40 | 1.60 | 0.92 | 0.90 | **0.98** | +0.06 | +0.08 |
| sf | -40 | 1.95 | 0.92 | 0.90 | **0.98** | +0.06 | +0.08 |
| sf | 25 | 1.60 | 0.76 | 0.74 | 0.84 | +0.08 | +0.10 |
| sf | 25 | 1.95 | 0.76 | 0.74 | 0.84 | +0.08 | +0.10 |
| sf | 125 | 1.60 | 0.50 | 0.52 | 0.66 | +0.16 | +0.14 |
| sf | 125 | 1.95 | 0.50 | 0.52 | 0.76 | +0.26 | +0.24 |
| fs | -40 | 1.60 | 0.76 | 0.76 | 0.84 | +0.08 | +0.08 |
| fs | -40 | 1.95 | 0.76 | 0.78 | 0.92 | +0.16 | +0.14 |
| fs | 25 | 1.60 | 0.68 | 0.70 | 0.84 | +0.16 | +0.14 |
| fs | 25 | 1.95 | 0.68 | 0.70 | 0.92 | +0.24 | +0.22 |
| fs | 125 | 1.60 | 0.56 | 0.60 | 0.84 | +0.28 | +0.24 |
| fs | 125 | 1.95 | 0.56 | 0.60 | 0.92 | +0.36 | +0.32 |

Mismatch trials (200 samples each; search VDDL_MIN: the stated minimum, a PVT: the cell's minimum there):

| search | VDDL (V) | condition | failing samples |
|---|---|---|---|
| VDDL_MIN | 0.98 | fs -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | fs 125 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | fs 25 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.60 V | 47/200 |
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.95 V | 86/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.95 V | 1/200 |
| VDDL_MIN | 1.00 | fs -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | fs 125 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | fs 25 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | sf -40 C VPWR 1.60 V | 3/200 |
| VDDL_MIN | 1.00 | sf -40 C VPWR 1.95 V | 6/200 |
| VDDL_MIN | 1.00 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.00 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.02 | fs -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.02 | fs 125 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.02 | fs 25 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.02 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.02 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.02 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.02 | ss -40 C VPWR 1.95 V | 0/200 |
| tt_025C_1v80 | 0.84 | tt 25 C VPWR 1.95 V | 23/200 |
| tt_025C_1v80 | 0.86 | tt 25 C VPWR 1.95 V | 1/200 |
| tt_025C_1v80 | 0.88 | tt 25 C VPWR 1.95 V | 0/200 |
| ss_n40C_1v60 | 0.96 | ss -40 C VPWR 1.60 V | 13/200 |
| ss_n40C_1v60 | 0.98 | ss -40 C VPWR 1.60 V | 0/200 |
| ff_n40C_1v95 | 0.84 | ff -40 C VPWR 1.95 V | 110/200 |
| ff_n40C_1v95 | 0.86 | ff -40 C VPWR 1.95 V | 5/200 |
| ff_n40C_1v95 | 0.88 | ff -40 C VPWR 1.95 V | 0/200 |
| ss_100C_1v60 | 0.82 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.82 | ss 25 C VPWR 1.60 V | 17/200 |
| ss_100C_1v60 | 0.84 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.84 | ss 25 C VPWR 1.60 V | 0/200 |

Minimum per Liberty PVT (the table's conditions it covers; raised where mismatch samples fail):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.88 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 0.98 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.88 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.84 |

## ls_lh_en_2

Driver hs inv_1; worst nominal 1.02 V at sf -40 C VPWR 1.95 V; stated VDDL_MIN 1.04 V: the worst nominal minimum, raised in 0.02 V steps until all 200 mismatch samples pass at every condition whose nominal minimum lies within 0.06 V of the worst (kit `_mm` sections, seeds 11, 12, 13, 14, 50 a deck) and at or above its minimum at every PVT; worst gap to the larger of hs floor and device bound +0.34 V at ff 125 C VPWR 1.95 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.84 | 0.84 | 0.92 | +0.08 | +0.08 |
| tt | -40 | 1.95 | 0.84 | 0.84 | 0.92 | +0.08 | +0.08 |
| tt | 25 | 1.60 | 0.68 | 0.68 | 0.78 | +0.10 | +0.10 |
| tt | 25 | 1.95 | 0.68 | 0.70 | 0.84 | +0.16 | +0.14 |
| tt | 125 | 1.60 | 0.50 | 0.54 | 0.76 | +0.26 | +0.22 |
| tt | 125 | 1.95 | 0.50 | 0.56 | 0.84 | +0.34 | +0.28 |
| ss | -40 | 1.60 | 0.90 | 0.90 | 0.98 | +0.08 | +0.08 |
| ss | -40 | 1.95 | 0.90 | 0.90 | 0.98 | +0.08 | +0.08 |
| ss | 25 | 1.60 | 0.74 | 0.74 | 0.84 | +0.10 | +0.10 |
| ss | 25 | 1.95 | 0.74 | 0.74 | 0.86 | +0.12 | +0.12 |
| ss | 125 | 1.60 | 0.58 | 0.60 | 0.76 | +0.18 | +0.16 |
| ss | 125 | 1.95 | 0.58 | 0.62 | 0.86 | +0.28 | +0.24 |
| ff | -40 | 1.60 | 0.76 | 0.76 | 0.86 | +0.10 | +0.10 |
| ff | -40 | 1.95 | 0.76 | 0.76 | 0.88 | +0.12 | +0.12 |
| ff | 25 | 1.60 | 0.60 | 0.62 | 0.76 | +0.16 | +0.14 |
| ff | 25 | 1.95 | 0.60 | 0.64 | 0.82 | +0.22 | +0.18 |
| ff | 125 | 1.60 | 0.42 | 0.48 | 0.74 | +0.32 | +0.26 |
| ff | 125 | 1.95 | 0.42 | 0.48 | 0.82 | +0.40 | +0.34 |
| sf | -40 | 1.60 | 0.92 | 0.90 | 1.00 | +0.08 | +0.10 |
| sf | -40 | 1.95 | 0.92 | 0.90 | **1.02** | +0.10 | +0.12 |
| sf | 25 | 1.60 | 0.76 | 0.74 | 0.86 | +0.10 | +0.12 |
| sf | 25 | 1.95 | 0.76 | 0.74 | 0.88 | +0.12 | +0.14 |
| sf | 125 | 1.60 | 0.50 | 0.52 | 0.70 | +0.20 | +0.18 |
| sf | 125 | 1.95 | 0.50 | 0.52 | 0.76 | +0.26 | +0.24 |
| fs | -40 | 1.60 | 0.76 | 0.76 | 0.84 | +0.08 | +0.08 |
| fs | -40 | 1.95 | 0.76 | 0.78 | 0.92 | +0.16 | +0.14 |
| fs | 25 | 1.60 | 0.68 | 0.70 | 0.84 | +0.16 | +0.14 |
| fs | 25 | 1.95 | 0.68 | 0.70 | 0.92 | +0.24 | +0.22 |
| fs | 125 | 1.60 | 0.56 | 0.60 | 0.84 | +0.28 | +0.24 |
| fs | 125 | 1.95 | 0.56 | 0.60 | 0.92 | +0.36 | +0.32 |

Mismatch trials (200 samples each; search VDDL_MIN: the stated minimum, a PVT: the cell's minimum there):

| search | VDDL (V) | condition | failing samples |
|---|---|---|---|
| VDDL_MIN | 1.02 | sf -40 C VPWR 1.60 V | 2/200 |
| VDDL_MIN | 1.02 | sf -40 C VPWR 1.95 V | 13/200 |
| VDDL_MIN | 1.02 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.02 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.04 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.04 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.04 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.04 | ss -40 C VPWR 1.95 V | 0/200 |
| tt_025C_1v80 | 0.84 | tt 25 C VPWR 1.60 V | 0/200 |
| tt_025C_1v80 | 0.84 | tt 25 C VPWR 1.95 V | 33/200 |
| tt_025C_1v80 | 0.86 | tt 25 C VPWR 1.60 V | 0/200 |
| tt_025C_1v80 | 0.86 | tt 25 C VPWR 1.95 V | 0/200 |
| ss_n40C_1v60 | 0.98 | ss -40 C VPWR 1.60 V | 21/200 |
| ss_n40C_1v60 | 1.00 | ss -40 C VPWR 1.60 V | 1/200 |
| ss_n40C_1v60 | 1.02 | ss -40 C VPWR 1.60 V | 0/200 |
| ff_n40C_1v95 | 0.88 | ff -40 C VPWR 1.95 V | 18/200 |
| ff_n40C_1v95 | 0.90 | ff -40 C VPWR 1.95 V | 0/200 |
| ss_100C_1v60 | 0.84 | ss 25 C VPWR 1.60 V | 25/200 |
| ss_100C_1v60 | 0.86 | ss 25 C VPWR 1.60 V | 1/200 |
| ss_100C_1v60 | 0.88 | ss 25 C VPWR 1.60 V | 0/200 |

Minimum per Liberty PVT (the table's conditions it covers; raised where mismatch samples fail):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.86 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 1.02 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.90 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.88 |

## ls_lh_en_4

Driver hs inv_4; worst nominal 0.96 V at sf -40 C VPWR 1.60 V, sf -40 C VPWR 1.95 V; stated VDDL_MIN 0.98 V: the worst nominal minimum, raised in 0.02 V steps until all 200 mismatch samples pass at every condition whose nominal minimum lies within 0.06 V of the worst (kit `_mm` sections, seeds 11, 12, 13, 14, 50 a deck) and at or above its minimum at every PVT; worst gap to the larger of hs floor and device bound +0.30 V at ff 125 C VPWR 1.95 V, fs 125 C VPWR 1.95 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.82 | 0.80 | 0.86 | +0.04 | +0.06 |
| tt | -40 | 1.95 | 0.82 | 0.80 | 0.88 | +0.06 | +0.08 |
| tt | 25 | 1.60 | 0.64 | 0.66 | 0.76 | +0.12 | +0.10 |
| tt | 25 | 1.95 | 0.64 | 0.66 | 0.82 | +0.18 | +0.16 |
| tt | 125 | 1.60 | 0.48 | 0.52 | 0.74 | +0.26 | +0.22 |
| tt | 125 | 1.95 | 0.48 | 0.54 | 0.82 | +0.34 | +0.28 |
| ss | -40 | 1.60 | 0.88 | 0.86 | 0.92 | +0.04 | +0.06 |
| ss | -40 | 1.95 | 0.88 | 0.86 | 0.94 | +0.06 | +0.08 |
| ss | 25 | 1.60 | 0.72 | 0.72 | 0.78 | +0.06 | +0.06 |
| ss | 25 | 1.95 | 0.72 | 0.72 | 0.84 | +0.12 | +0.12 |
| ss | 125 | 1.60 | 0.56 | 0.58 | 0.76 | +0.20 | +0.18 |
| ss | 125 | 1.95 | 0.56 | 0.58 | 0.82 | +0.26 | +0.24 |
| ff | -40 | 1.60 | 0.74 | 0.74 | 0.80 | +0.06 | +0.06 |
| ff | -40 | 1.95 | 0.74 | 0.74 | 0.84 | +0.10 | +0.10 |
| ff | 25 | 1.60 | 0.56 | 0.60 | 0.74 | +0.18 | +0.14 |
| ff | 25 | 1.95 | 0.56 | 0.60 | 0.80 | +0.24 | +0.20 |
| ff | 125 | 1.60 | 0.40 | 0.46 | 0.74 | +0.34 | +0.28 |
| ff | 125 | 1.95 | 0.40 | 0.48 | 0.78 | +0.38 | +0.30 |
| sf | -40 | 1.60 | 0.92 | 0.88 | **0.96** | +0.04 | +0.08 |
| sf | -40 | 1.95 | 0.92 | 0.88 | **0.96** | +0.04 | +0.08 |
| sf | 25 | 1.60 | 0.74 | 0.72 | 0.80 | +0.06 | +0.08 |
| sf | 25 | 1.95 | 0.74 | 0.72 | 0.82 | +0.08 | +0.10 |
| sf | 125 | 1.60 | 0.46 | 0.50 | 0.68 | +0.22 | +0.18 |
| sf | 125 | 1.95 | 0.46 | 0.50 | 0.74 | +0.28 | +0.24 |
| fs | -40 | 1.60 | 0.74 | 0.74 | 0.82 | +0.08 | +0.08 |
| fs | -40 | 1.95 | 0.74 | 0.74 | 0.90 | +0.16 | +0.16 |
| fs | 25 | 1.60 | 0.66 | 0.68 | 0.82 | +0.16 | +0.14 |
| fs | 25 | 1.95 | 0.66 | 0.68 | 0.88 | +0.22 | +0.20 |
| fs | 125 | 1.60 | 0.56 | 0.58 | 0.82 | +0.26 | +0.24 |
| fs | 125 | 1.95 | 0.56 | 0.58 | 0.88 | +0.32 | +0.30 |

Mismatch trials (200 samples each; search VDDL_MIN: the stated minimum, a PVT: the cell's minimum there):

| search | VDDL (V) | condition | failing samples |
|---|---|---|---|
| VDDL_MIN | 0.96 | fs -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.96 | sf -40 C VPWR 1.60 V | 1/200 |
| VDDL_MIN | 0.96 | sf -40 C VPWR 1.95 V | 12/200 |
| VDDL_MIN | 0.96 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.96 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | fs -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.95 V | 0/200 |
| tt_025C_1v80 | 0.82 | tt 25 C VPWR 1.60 V | 0/200 |
| tt_025C_1v80 | 0.82 | tt 25 C VPWR 1.95 V | 35/200 |
| tt_025C_1v80 | 0.84 | tt 25 C VPWR 1.60 V | 0/200 |
| tt_025C_1v80 | 0.84 | tt 25 C VPWR 1.95 V | 0/200 |
| ss_n40C_1v60 | 0.92 | ss -40 C VPWR 1.60 V | 24/200 |
| ss_n40C_1v60 | 0.94 | ss -40 C VPWR 1.60 V | 0/200 |
| ff_n40C_1v95 | 0.84 | ff -40 C VPWR 1.95 V | 1/200 |
| ff_n40C_1v95 | 0.86 | ff -40 C VPWR 1.95 V | 0/200 |
| ss_100C_1v60 | 0.78 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.78 | ss 25 C VPWR 1.60 V | 55/200 |
| ss_100C_1v60 | 0.80 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.80 | ss 25 C VPWR 1.60 V | 0/200 |

Minimum per Liberty PVT (the table's conditions it covers; raised where mismatch samples fail):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.84 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 0.94 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.86 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.80 |

## lsclk_hl_2

Driver hs inv_1; worst nominal 0.94 V at ss -40 C VPWR 1.60 V; stated VDDL_MIN 0.94 V: the worst nominal minimum (a high-to-low shifter's VDDL is its output rail; measured from 1.08 V down to 0.30 V, the table's range); worst gap to the larger of hs floor and device bound +0.04 V at ss -40 C VPWR 1.60 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.84 | 0.84 | 0.30 | -0.54 | -0.54 |
| tt | -40 | 1.95 | 0.84 | 0.84 | 0.30 | -0.54 | -0.54 |
| tt | 25 | 1.60 | 0.68 | 0.68 | 0.30 | -0.38 | -0.38 |
| tt | 25 | 1.95 | 0.68 | 0.70 | 0.30 | -0.38 | -0.40 |
| tt | 125 | 1.60 | 0.50 | 0.54 | 0.30 | -0.20 | -0.24 |
| tt | 125 | 1.95 | 0.50 | 0.56 | 0.30 | -0.20 | -0.26 |
| ss | -40 | 1.60 | 0.90 | 0.90 | **0.94** | +0.04 | +0.04 |
| ss | -40 | 1.95 | 0.90 | 0.90 | 0.30 | -0.60 | -0.60 |
| ss | 25 | 1.60 | 0.74 | 0.74 | 0.30 | -0.44 | -0.44 |
| ss | 25 | 1.95 | 0.74 | 0.74 | 0.30 | -0.44 | -0.44 |
| ss | 125 | 1.60 | 0.58 | 0.60 | 0.30 | -0.28 | -0.30 |
| ss | 125 | 1.95 | 0.58 | 0.62 | 0.30 | -0.28 | -0.32 |
| ff | -40 | 1.60 | 0.76 | 0.76 | 0.30 | -0.46 | -0.46 |
| ff | -40 | 1.95 | 0.76 | 0.76 | 0.30 | -0.46 | -0.46 |
| ff | 25 | 1.60 | 0.60 | 0.62 | 0.30 | -0.30 | -0.32 |
| ff | 25 | 1.95 | 0.60 | 0.64 | 0.30 | -0.30 | -0.34 |
| ff | 125 | 1.60 | 0.42 | 0.48 | 0.30 | -0.12 | -0.18 |
| ff | 125 | 1.95 | 0.42 | 0.48 | 0.30 | -0.12 | -0.18 |
| sf | -40 | 1.60 | 0.92 | 0.90 | 0.30 | -0.62 | -0.60 |
| sf | -40 | 1.95 | 0.92 | 0.90 | 0.30 | -0.62 | -0.60 |
| sf | 25 | 1.60 | 0.76 | 0.74 | 0.30 | -0.46 | -0.44 |
| sf | 25 | 1.95 | 0.76 | 0.74 | 0.30 | -0.46 | -0.44 |
| sf | 125 | 1.60 | 0.50 | 0.52 | 0.30 | -0.20 | -0.22 |
| sf | 125 | 1.95 | 0.50 | 0.52 | 0.30 | -0.20 | -0.22 |
| fs | -40 | 1.60 | 0.76 | 0.76 | 0.30 | -0.46 | -0.46 |
| fs | -40 | 1.95 | 0.76 | 0.78 | 0.30 | -0.46 | -0.48 |
| fs | 25 | 1.60 | 0.68 | 0.70 | 0.30 | -0.38 | -0.40 |
| fs | 25 | 1.95 | 0.68 | 0.70 | 0.30 | -0.38 | -0.40 |
| fs | 125 | 1.60 | 0.56 | 0.60 | 0.30 | -0.26 | -0.30 |
| fs | 125 | 1.95 | 0.56 | 0.60 | 0.30 | -0.26 | -0.30 |

Minimum per Liberty PVT (the table's conditions it covers):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.30 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 0.94 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.30 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.30 |

## lsclk_hl_4

Driver hs inv_4; worst nominal 0.94 V at ss -40 C VPWR 1.60 V; stated VDDL_MIN 0.94 V: the worst nominal minimum (a high-to-low shifter's VDDL is its output rail; measured from 1.08 V down to 0.30 V, the table's range); worst gap to the larger of hs floor and device bound +0.06 V at ss -40 C VPWR 1.60 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.82 | 0.80 | 0.30 | -0.52 | -0.50 |
| tt | -40 | 1.95 | 0.82 | 0.80 | 0.30 | -0.52 | -0.50 |
| tt | 25 | 1.60 | 0.64 | 0.66 | 0.30 | -0.34 | -0.36 |
| tt | 25 | 1.95 | 0.64 | 0.66 | 0.30 | -0.34 | -0.36 |
| tt | 125 | 1.60 | 0.48 | 0.52 | 0.30 | -0.18 | -0.22 |
| tt | 125 | 1.95 | 0.48 | 0.54 | 0.30 | -0.18 | -0.24 |
| ss | -40 | 1.60 | 0.88 | 0.86 | **0.94** | +0.06 | +0.08 |
| ss | -40 | 1.95 | 0.88 | 0.86 | 0.30 | -0.58 | -0.56 |
| ss | 25 | 1.60 | 0.72 | 0.72 | 0.30 | -0.42 | -0.42 |
| ss | 25 | 1.95 | 0.72 | 0.72 | 0.30 | -0.42 | -0.42 |
| ss | 125 | 1.60 | 0.56 | 0.58 | 0.30 | -0.26 | -0.28 |
| ss | 125 | 1.95 | 0.56 | 0.58 | 0.30 | -0.26 | -0.28 |
| ff | -40 | 1.60 | 0.74 | 0.74 | 0.30 | -0.44 | -0.44 |
| ff | -40 | 1.95 | 0.74 | 0.74 | 0.30 | -0.44 | -0.44 |
| ff | 25 | 1.60 | 0.56 | 0.60 | 0.30 | -0.26 | -0.30 |
| ff | 25 | 1.95 | 0.56 | 0.60 | 0.30 | -0.26 | -0.30 |
| ff | 125 | 1.60 | 0.40 | 0.46 | 0.30 | -0.10 | -0.16 |
| ff | 125 | 1.95 | 0.40 | 0.48 | 0.30 | -0.10 | -0.18 |
| sf | -40 | 1.60 | 0.92 | 0.88 | 0.30 | -0.62 | -0.58 |
| sf | -40 | 1.95 | 0.92 | 0.88 | 0.30 | -0.62 | -0.58 |
| sf | 25 | 1.60 | 0.74 | 0.72 | 0.30 | -0.44 | -0.42 |
| sf | 25 | 1.95 | 0.74 | 0.72 | 0.30 | -0.44 | -0.42 |
| sf | 125 | 1.60 | 0.46 | 0.50 | 0.30 | -0.16 | -0.20 |
| sf | 125 | 1.95 | 0.46 | 0.50 | 0.30 | -0.16 | -0.20 |
| fs | -40 | 1.60 | 0.74 | 0.74 | 0.30 | -0.44 | -0.44 |
| fs | -40 | 1.95 | 0.74 | 0.74 | 0.30 | -0.44 | -0.44 |
| fs | 25 | 1.60 | 0.66 | 0.68 | 0.30 | -0.36 | -0.38 |
| fs | 25 | 1.95 | 0.66 | 0.68 | 0.30 | -0.36 | -0.38 |
| fs | 125 | 1.60 | 0.56 | 0.58 | 0.30 | -0.26 | -0.28 |
| fs | 125 | 1.95 | 0.56 | 0.58 | 0.30 | -0.26 | -0.28 |

Minimum per Liberty PVT (the table's conditions it covers):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.30 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 0.94 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.30 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.30 |

## lsclk_lh_2

Driver hs inv_1; worst nominal 0.96 V at sf -40 C VPWR 1.60 V, sf -40 C VPWR 1.95 V; stated VDDL_MIN 1.02 V: the worst nominal minimum, raised in 0.02 V steps until all 200 mismatch samples pass at every condition whose nominal minimum lies within 0.06 V of the worst (kit `_mm` sections, seeds 11, 12, 13, 14, 50 a deck) and at or above its minimum at every PVT; worst gap to the larger of hs floor and device bound +0.34 V at ff 125 C VPWR 1.95 V, fs 125 C VPWR 1.95 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.84 | 0.84 | 0.88 | +0.04 | +0.04 |
| tt | -40 | 1.95 | 0.84 | 0.84 | 0.88 | +0.04 | +0.04 |
| tt | 25 | 1.60 | 0.68 | 0.68 | 0.74 | +0.06 | +0.06 |
| tt | 25 | 1.95 | 0.68 | 0.70 | 0.84 | +0.16 | +0.14 |
| tt | 125 | 1.60 | 0.50 | 0.54 | 0.74 | +0.24 | +0.20 |
| tt | 125 | 1.95 | 0.50 | 0.56 | 0.84 | +0.34 | +0.28 |
| ss | -40 | 1.60 | 0.90 | 0.90 | 0.94 | +0.04 | +0.04 |
| ss | -40 | 1.95 | 0.90 | 0.90 | 0.94 | +0.04 | +0.04 |
| ss | 25 | 1.60 | 0.74 | 0.74 | 0.80 | +0.06 | +0.06 |
| ss | 25 | 1.95 | 0.74 | 0.74 | 0.84 | +0.10 | +0.10 |
| ss | 125 | 1.60 | 0.58 | 0.60 | 0.74 | +0.16 | +0.14 |
| ss | 125 | 1.95 | 0.58 | 0.62 | 0.84 | +0.26 | +0.22 |
| ff | -40 | 1.60 | 0.76 | 0.76 | 0.82 | +0.06 | +0.06 |
| ff | -40 | 1.95 | 0.76 | 0.76 | 0.84 | +0.08 | +0.08 |
| ff | 25 | 1.60 | 0.60 | 0.62 | 0.72 | +0.12 | +0.10 |
| ff | 25 | 1.95 | 0.60 | 0.64 | 0.82 | +0.22 | +0.18 |
| ff | 125 | 1.60 | 0.42 | 0.48 | 0.72 | +0.30 | +0.24 |
| ff | 125 | 1.95 | 0.42 | 0.48 | 0.82 | +0.40 | +0.34 |
| sf | -40 | 1.60 | 0.92 | 0.90 | **0.96** | +0.04 | +0.06 |
| sf | -40 | 1.95 | 0.92 | 0.90 | **0.96** | +0.04 | +0.06 |
| sf | 25 | 1.60 | 0.76 | 0.74 | 0.82 | +0.06 | +0.08 |
| sf | 25 | 1.95 | 0.76 | 0.74 | 0.82 | +0.06 | +0.08 |
| sf | 125 | 1.60 | 0.50 | 0.52 | 0.64 | +0.14 | +0.12 |
| sf | 125 | 1.95 | 0.50 | 0.52 | 0.74 | +0.24 | +0.22 |
| fs | -40 | 1.60 | 0.76 | 0.76 | 0.84 | +0.08 | +0.08 |
| fs | -40 | 1.95 | 0.76 | 0.78 | 0.94 | +0.18 | +0.16 |
| fs | 25 | 1.60 | 0.68 | 0.70 | 0.84 | +0.16 | +0.14 |
| fs | 25 | 1.95 | 0.68 | 0.70 | 0.94 | +0.26 | +0.24 |
| fs | 125 | 1.60 | 0.56 | 0.60 | 0.84 | +0.28 | +0.24 |
| fs | 125 | 1.95 | 0.56 | 0.60 | 0.94 | +0.38 | +0.34 |

Mismatch trials (200 samples each; search VDDL_MIN: the stated minimum, a PVT: the cell's minimum there):

| search | VDDL (V) | condition | failing samples |
|---|---|---|---|
| VDDL_MIN | 0.96 | fs -40 C VPWR 1.95 V | 36/200 |
| VDDL_MIN | 0.96 | fs 125 C VPWR 1.95 V | 35/200 |
| VDDL_MIN | 0.96 | fs 25 C VPWR 1.95 V | 32/200 |
| VDDL_MIN | 0.96 | sf -40 C VPWR 1.60 V | 83/200 |
| VDDL_MIN | 0.96 | sf -40 C VPWR 1.95 V | 103/200 |
| VDDL_MIN | 0.96 | ss -40 C VPWR 1.60 V | 2/200 |
| VDDL_MIN | 0.96 | ss -40 C VPWR 1.95 V | 3/200 |
| VDDL_MIN | 0.98 | fs -40 C VPWR 1.95 V | 11/200 |
| VDDL_MIN | 0.98 | fs 125 C VPWR 1.95 V | 12/200 |
| VDDL_MIN | 0.98 | fs 25 C VPWR 1.95 V | 10/200 |
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.60 V | 5/200 |
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.95 V | 6/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | fs -40 C VPWR 1.95 V | 2/200 |
| VDDL_MIN | 1.00 | fs 125 C VPWR 1.95 V | 2/200 |
| VDDL_MIN | 1.00 | fs 25 C VPWR 1.95 V | 2/200 |
| VDDL_MIN | 1.00 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.00 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.00 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.02 | fs -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.02 | fs 125 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.02 | fs 25 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.02 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.02 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.02 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.02 | ss -40 C VPWR 1.95 V | 0/200 |
| tt_025C_1v80 | 0.84 | tt 25 C VPWR 1.95 V | 56/200 |
| tt_025C_1v80 | 0.86 | tt 25 C VPWR 1.95 V | 17/200 |
| tt_025C_1v80 | 0.88 | tt 25 C VPWR 1.95 V | 4/200 |
| tt_025C_1v80 | 0.90 | tt 25 C VPWR 1.95 V | 0/200 |
| ss_n40C_1v60 | 0.94 | ss -40 C VPWR 1.60 V | 46/200 |
| ss_n40C_1v60 | 0.96 | ss -40 C VPWR 1.60 V | 2/200 |
| ss_n40C_1v60 | 0.98 | ss -40 C VPWR 1.60 V | 0/200 |
| ff_n40C_1v95 | 0.84 | ff -40 C VPWR 1.95 V | 43/200 |
| ff_n40C_1v95 | 0.86 | ff -40 C VPWR 1.95 V | 10/200 |
| ff_n40C_1v95 | 0.88 | ff -40 C VPWR 1.95 V | 2/200 |
| ff_n40C_1v95 | 0.90 | ff -40 C VPWR 1.95 V | 0/200 |
| ss_100C_1v60 | 0.80 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.80 | ss 25 C VPWR 1.60 V | 67/200 |
| ss_100C_1v60 | 0.82 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.82 | ss 25 C VPWR 1.60 V | 5/200 |
| ss_100C_1v60 | 0.84 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.84 | ss 25 C VPWR 1.60 V | 0/200 |

Minimum per Liberty PVT (the table's conditions it covers; raised where mismatch samples fail):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.90 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 0.98 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.90 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.84 |

## lsclk_lh_4

Driver hs inv_4; worst nominal 0.92 V at fs -40 C VPWR 1.95 V, fs 25 C VPWR 1.95 V, sf -40 C VPWR 1.60 V, sf -40 C VPWR 1.95 V; stated VDDL_MIN 1.00 V: the worst nominal minimum, raised in 0.02 V steps until all 200 mismatch samples pass at every condition whose nominal minimum lies within 0.06 V of the worst (kit `_mm` sections, seeds 11, 12, 13, 14, 50 a deck) and at or above its minimum at every PVT; worst gap to the larger of hs floor and device bound +0.32 V at fs 125 C VPWR 1.95 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.82 | 0.80 | 0.84 | +0.02 | +0.04 |
| tt | -40 | 1.95 | 0.82 | 0.80 | 0.84 | +0.02 | +0.04 |
| tt | 25 | 1.60 | 0.64 | 0.66 | 0.72 | +0.08 | +0.06 |
| tt | 25 | 1.95 | 0.64 | 0.66 | 0.82 | +0.18 | +0.16 |
| tt | 125 | 1.60 | 0.48 | 0.52 | 0.72 | +0.24 | +0.20 |
| tt | 125 | 1.95 | 0.48 | 0.54 | 0.80 | +0.32 | +0.26 |
| ss | -40 | 1.60 | 0.88 | 0.86 | 0.90 | +0.02 | +0.04 |
| ss | -40 | 1.95 | 0.88 | 0.86 | 0.90 | +0.02 | +0.04 |
| ss | 25 | 1.60 | 0.72 | 0.72 | 0.76 | +0.04 | +0.04 |
| ss | 25 | 1.95 | 0.72 | 0.72 | 0.82 | +0.10 | +0.10 |
| ss | 125 | 1.60 | 0.56 | 0.58 | 0.72 | +0.16 | +0.14 |
| ss | 125 | 1.95 | 0.56 | 0.58 | 0.82 | +0.26 | +0.24 |
| ff | -40 | 1.60 | 0.74 | 0.74 | 0.78 | +0.04 | +0.04 |
| ff | -40 | 1.95 | 0.74 | 0.74 | 0.80 | +0.06 | +0.06 |
| ff | 25 | 1.60 | 0.56 | 0.60 | 0.70 | +0.14 | +0.10 |
| ff | 25 | 1.95 | 0.56 | 0.60 | 0.78 | +0.22 | +0.18 |
| ff | 125 | 1.60 | 0.40 | 0.46 | 0.70 | +0.30 | +0.24 |
| ff | 125 | 1.95 | 0.40 | 0.48 | 0.78 | +0.38 | +0.30 |
| sf | -40 | 1.60 | 0.92 | 0.88 | **0.92** | +0.00 | +0.04 |
| sf | -40 | 1.95 | 0.92 | 0.88 | **0.92** | +0.00 | +0.04 |
| sf | 25 | 1.60 | 0.74 | 0.72 | 0.76 | +0.02 | +0.04 |
| sf | 25 | 1.95 | 0.74 | 0.72 | 0.76 | +0.02 | +0.04 |
| sf | 125 | 1.60 | 0.46 | 0.50 | 0.62 | +0.16 | +0.12 |
| sf | 125 | 1.95 | 0.46 | 0.50 | 0.70 | +0.24 | +0.20 |
| fs | -40 | 1.60 | 0.74 | 0.74 | 0.82 | +0.08 | +0.08 |
| fs | -40 | 1.95 | 0.74 | 0.74 | **0.92** | +0.18 | +0.18 |
| fs | 25 | 1.60 | 0.66 | 0.68 | 0.82 | +0.16 | +0.14 |
| fs | 25 | 1.95 | 0.66 | 0.68 | **0.92** | +0.26 | +0.24 |
| fs | 125 | 1.60 | 0.56 | 0.58 | 0.82 | +0.26 | +0.24 |
| fs | 125 | 1.95 | 0.56 | 0.58 | 0.90 | +0.34 | +0.32 |

Mismatch trials (200 samples each; search VDDL_MIN: the stated minimum, a PVT: the cell's minimum there):

| search | VDDL (V) | condition | failing samples |
|---|---|---|---|
| VDDL_MIN | 0.92 | fs -40 C VPWR 1.95 V | 95/200 |
| VDDL_MIN | 0.92 | fs 125 C VPWR 1.95 V | 56/200 |
| VDDL_MIN | 0.92 | fs 25 C VPWR 1.95 V | 74/200 |
| VDDL_MIN | 0.92 | sf -40 C VPWR 1.60 V | 6/200 |
| VDDL_MIN | 0.92 | sf -40 C VPWR 1.95 V | 9/200 |
| VDDL_MIN | 0.92 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.92 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.94 | fs -40 C VPWR 1.95 V | 57/200 |
| VDDL_MIN | 0.94 | fs 125 C VPWR 1.95 V | 28/200 |
| VDDL_MIN | 0.94 | fs 25 C VPWR 1.95 V | 39/200 |
| VDDL_MIN | 0.94 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.94 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.94 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.94 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.96 | fs -40 C VPWR 1.95 V | 26/200 |
| VDDL_MIN | 0.96 | fs 125 C VPWR 1.95 V | 5/200 |
| VDDL_MIN | 0.96 | fs 25 C VPWR 1.95 V | 13/200 |
| VDDL_MIN | 0.96 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.96 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.96 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.96 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | fs -40 C VPWR 1.95 V | 3/200 |
| VDDL_MIN | 0.98 | fs 125 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | fs 25 C VPWR 1.95 V | 1/200 |
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | fs -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | fs 125 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | fs 25 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.00 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.00 | ss -40 C VPWR 1.95 V | 0/200 |
| tt_025C_1v80 | 0.82 | tt 25 C VPWR 1.95 V | 60/200 |
| tt_025C_1v80 | 0.84 | tt 25 C VPWR 1.95 V | 29/200 |
| tt_025C_1v80 | 0.86 | tt 25 C VPWR 1.95 V | 5/200 |
| tt_025C_1v80 | 0.88 | tt 25 C VPWR 1.95 V | 0/200 |
| ss_n40C_1v60 | 0.90 | ss -40 C VPWR 1.60 V | 5/200 |
| ss_n40C_1v60 | 0.92 | ss -40 C VPWR 1.60 V | 0/200 |
| ff_n40C_1v95 | 0.80 | ff -40 C VPWR 1.95 V | 102/200 |
| ff_n40C_1v95 | 0.82 | ff -40 C VPWR 1.95 V | 49/200 |
| ff_n40C_1v95 | 0.84 | ff -40 C VPWR 1.95 V | 18/200 |
| ff_n40C_1v95 | 0.86 | ff -40 C VPWR 1.95 V | 2/200 |
| ff_n40C_1v95 | 0.88 | ff -40 C VPWR 1.95 V | 0/200 |
| ss_100C_1v60 | 0.76 | ss 125 C VPWR 1.60 V | 13/200 |
| ss_100C_1v60 | 0.76 | ss 25 C VPWR 1.60 V | 54/200 |
| ss_100C_1v60 | 0.78 | ss 125 C VPWR 1.60 V | 1/200 |
| ss_100C_1v60 | 0.78 | ss 25 C VPWR 1.60 V | 13/200 |
| ss_100C_1v60 | 0.80 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.80 | ss 25 C VPWR 1.60 V | 1/200 |
| ss_100C_1v60 | 0.82 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.82 | ss 25 C VPWR 1.60 V | 0/200 |

Minimum per Liberty PVT (the table's conditions it covers; raised where mismatch samples fail):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.88 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 0.92 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.88 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.82 |

## lsclk_lh_8

Driver hs inv_4; worst nominal 0.92 V at fs -40 C VPWR 1.95 V, fs 25 C VPWR 1.95 V, sf -40 C VPWR 1.60 V, sf -40 C VPWR 1.95 V; stated VDDL_MIN 1.00 V: the worst nominal minimum, raised in 0.02 V steps until all 200 mismatch samples pass at every condition whose nominal minimum lies within 0.06 V of the worst (kit `_mm` sections, seeds 11, 12, 13, 14, 50 a deck) and at or above its minimum at every PVT; worst gap to the larger of hs floor and device bound +0.32 V at fs 125 C VPWR 1.95 V.

| process | T (C) | VPWR (V) | hs floor | device bound | cell | cell - floor | cell - bound |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.60 | 0.82 | 0.80 | 0.84 | +0.02 | +0.04 |
| tt | -40 | 1.95 | 0.82 | 0.80 | 0.84 | +0.02 | +0.04 |
| tt | 25 | 1.60 | 0.64 | 0.66 | 0.72 | +0.08 | +0.06 |
| tt | 25 | 1.95 | 0.64 | 0.66 | 0.82 | +0.18 | +0.16 |
| tt | 125 | 1.60 | 0.48 | 0.52 | 0.72 | +0.24 | +0.20 |
| tt | 125 | 1.95 | 0.48 | 0.54 | 0.80 | +0.32 | +0.26 |
| ss | -40 | 1.60 | 0.88 | 0.86 | 0.90 | +0.02 | +0.04 |
| ss | -40 | 1.95 | 0.88 | 0.86 | 0.90 | +0.02 | +0.04 |
| ss | 25 | 1.60 | 0.72 | 0.72 | 0.76 | +0.04 | +0.04 |
| ss | 25 | 1.95 | 0.72 | 0.72 | 0.82 | +0.10 | +0.10 |
| ss | 125 | 1.60 | 0.56 | 0.58 | 0.72 | +0.16 | +0.14 |
| ss | 125 | 1.95 | 0.56 | 0.58 | 0.82 | +0.26 | +0.24 |
| ff | -40 | 1.60 | 0.74 | 0.74 | 0.78 | +0.04 | +0.04 |
| ff | -40 | 1.95 | 0.74 | 0.74 | 0.80 | +0.06 | +0.06 |
| ff | 25 | 1.60 | 0.56 | 0.60 | 0.70 | +0.14 | +0.10 |
| ff | 25 | 1.95 | 0.56 | 0.60 | 0.78 | +0.22 | +0.18 |
| ff | 125 | 1.60 | 0.40 | 0.46 | 0.70 | +0.30 | +0.24 |
| ff | 125 | 1.95 | 0.40 | 0.48 | 0.78 | +0.38 | +0.30 |
| sf | -40 | 1.60 | 0.92 | 0.88 | **0.92** | +0.00 | +0.04 |
| sf | -40 | 1.95 | 0.92 | 0.88 | **0.92** | +0.00 | +0.04 |
| sf | 25 | 1.60 | 0.74 | 0.72 | 0.76 | +0.02 | +0.04 |
| sf | 25 | 1.95 | 0.74 | 0.72 | 0.76 | +0.02 | +0.04 |
| sf | 125 | 1.60 | 0.46 | 0.50 | 0.62 | +0.16 | +0.12 |
| sf | 125 | 1.95 | 0.46 | 0.50 | 0.70 | +0.24 | +0.20 |
| fs | -40 | 1.60 | 0.74 | 0.74 | 0.82 | +0.08 | +0.08 |
| fs | -40 | 1.95 | 0.74 | 0.74 | **0.92** | +0.18 | +0.18 |
| fs | 25 | 1.60 | 0.66 | 0.68 | 0.82 | +0.16 | +0.14 |
| fs | 25 | 1.95 | 0.66 | 0.68 | **0.92** | +0.26 | +0.24 |
| fs | 125 | 1.60 | 0.56 | 0.58 | 0.82 | +0.26 | +0.24 |
| fs | 125 | 1.95 | 0.56 | 0.58 | 0.90 | +0.34 | +0.32 |

Mismatch trials (200 samples each; search VDDL_MIN: the stated minimum, a PVT: the cell's minimum there):

| search | VDDL (V) | condition | failing samples |
|---|---|---|---|
| VDDL_MIN | 0.92 | fs -40 C VPWR 1.95 V | 110/200 |
| VDDL_MIN | 0.92 | fs 125 C VPWR 1.95 V | 58/200 |
| VDDL_MIN | 0.92 | fs 25 C VPWR 1.95 V | 81/200 |
| VDDL_MIN | 0.92 | sf -40 C VPWR 1.60 V | 8/200 |
| VDDL_MIN | 0.92 | sf -40 C VPWR 1.95 V | 11/200 |
| VDDL_MIN | 0.92 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.92 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.94 | fs -40 C VPWR 1.95 V | 55/200 |
| VDDL_MIN | 0.94 | fs 125 C VPWR 1.95 V | 18/200 |
| VDDL_MIN | 0.94 | fs 25 C VPWR 1.95 V | 36/200 |
| VDDL_MIN | 0.94 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.94 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.94 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.94 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.96 | fs -40 C VPWR 1.95 V | 16/200 |
| VDDL_MIN | 0.96 | fs 125 C VPWR 1.95 V | 4/200 |
| VDDL_MIN | 0.96 | fs 25 C VPWR 1.95 V | 9/200 |
| VDDL_MIN | 0.96 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.96 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.96 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.96 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | fs -40 C VPWR 1.95 V | 3/200 |
| VDDL_MIN | 0.98 | fs 125 C VPWR 1.95 V | 1/200 |
| VDDL_MIN | 0.98 | fs 25 C VPWR 1.95 V | 1/200 |
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.98 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 0.98 | ss -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | fs -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | fs 125 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | fs 25 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | sf -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.00 | sf -40 C VPWR 1.95 V | 0/200 |
| VDDL_MIN | 1.00 | ss -40 C VPWR 1.60 V | 0/200 |
| VDDL_MIN | 1.00 | ss -40 C VPWR 1.95 V | 0/200 |
| tt_025C_1v80 | 0.82 | tt 25 C VPWR 1.95 V | 66/200 |
| tt_025C_1v80 | 0.84 | tt 25 C VPWR 1.95 V | 21/200 |
| tt_025C_1v80 | 0.86 | tt 25 C VPWR 1.95 V | 4/200 |
| tt_025C_1v80 | 0.88 | tt 25 C VPWR 1.95 V | 1/200 |
| tt_025C_1v80 | 0.90 | tt 25 C VPWR 1.95 V | 0/200 |
| ss_n40C_1v60 | 0.90 | ss -40 C VPWR 1.60 V | 7/200 |
| ss_n40C_1v60 | 0.92 | ss -40 C VPWR 1.60 V | 0/200 |
| ff_n40C_1v95 | 0.80 | ff -40 C VPWR 1.95 V | 105/200 |
| ff_n40C_1v95 | 0.82 | ff -40 C VPWR 1.95 V | 45/200 |
| ff_n40C_1v95 | 0.84 | ff -40 C VPWR 1.95 V | 11/200 |
| ff_n40C_1v95 | 0.86 | ff -40 C VPWR 1.95 V | 2/200 |
| ff_n40C_1v95 | 0.88 | ff -40 C VPWR 1.95 V | 0/200 |
| ss_100C_1v60 | 0.76 | ss 125 C VPWR 1.60 V | 10/200 |
| ss_100C_1v60 | 0.76 | ss 25 C VPWR 1.60 V | 60/200 |
| ss_100C_1v60 | 0.78 | ss 125 C VPWR 1.60 V | 1/200 |
| ss_100C_1v60 | 0.78 | ss 25 C VPWR 1.60 V | 8/200 |
| ss_100C_1v60 | 0.80 | ss 125 C VPWR 1.60 V | 0/200 |
| ss_100C_1v60 | 0.80 | ss 25 C VPWR 1.60 V | 0/200 |

Minimum per Liberty PVT (the table's conditions it covers; raised where mismatch samples fail):

| PVT | covers | minimum |
|---|---|---|
| tt_025C_1v80 | tt 25 C 1.60 V, tt 25 C 1.95 V | 0.90 |
| ss_n40C_1v60 | ss -40 C 1.60 V | 0.92 |
| ff_n40C_1v95 | ff -40 C 1.95 V | 0.88 |
| ss_100C_1v60 | ss 25 C 1.60 V, ss 125 C 1.60 V | 0.80 |
