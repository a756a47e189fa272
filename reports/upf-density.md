# Density case: router time with our cells and with hs stand-ins

Written by `python -m ugdc.upfblock density` on 2026-12-17 05:58 (2 usable cores, ORFS NUM_CORES=2); inputs 981fe07571f9cc62. The block of block/upf/ with UGDC_W = 24: OpenROAD inserts the crossing cells from the UPF, the global placer spreads them among the hs logic. Stand-ins: hs buf_1 for a shifter, and2b_1 for isoandb, clkbuf_4 for the clock shifter (block/upf/standin.tcl).

| run | crossing cells | replaced by hs stand-ins | router violations | detailed route s | flow s |
|---|---|---|---|---|---|
| our cells | 51 | 0 | 0 | 20 | 111 |
| hs stand-ins | 51 | 51 | 0 | 13 | 101 |

Router time ratio (ours / stand-ins): 1.54, goal <= 3; at least 30 crossing cells, 0 violations: met.

<!-- crossing=51 standins=51 violations=0,0 router_s=20.0,13.0 ratio=1.538 cores=2 inputs=981fe07571f9cc62 -->
