# Density case: router time with our cells and with hs stand-ins

Written by `python -m ugdc.upfblock density` on 2026-12-17 08:33 (2 usable cores, ORFS NUM_CORES=2); inputs 7f57b4881e8b4396. The block of block/upf/ with UGDC_W = 24: OpenROAD inserts the crossing cells from the UPF, the global placer spreads them among the hs logic. Stand-ins: hs buf_1 for a shifter, and2b_1 for isoandb, clkbuf_4 for the clock shifter (block/upf/standin.tcl).

| run | crossing cells | replaced by hs stand-ins | router violations | detailed route s | flow s |
|---|---|---|---|---|---|
| our cells | 51 | 0 | 0 | 23 | 125 |
| hs stand-ins | 51 | 51 | 0 | 14 | 108 |

Router time ratio (ours / stand-ins): 1.64, goal <= 3; at least 30 crossing cells, 0 violations: met.

<!-- crossing=51 standins=51 violations=0,0 router_s=23.0,14.0 ratio=1.643 cores=2 inputs=7f57b4881e8b4396 -->
