# Density case: router time with our cells and with hs stand-ins

Written by `python -m ugdc.upfblock density` on 2026-12-17 11:01 (2 usable cores, ORFS NUM_CORES=2); inputs 614f29c184c68b81. The block of block/upf/ with UGDC_W = 24: OpenROAD inserts the crossing cells from the UPF, the global placer spreads them among the hs logic. Stand-ins: hs buf_1 for a shifter, and2b_1 for isoandb, clkbuf_4 for the clock shifter (block/upf/standin.tcl).

| run | crossing cells | replaced by hs stand-ins | router violations | detailed route s | flow s |
|---|---|---|---|---|---|
| our cells | 51 | 0 | 0 | 38 | 192 |
| hs stand-ins | 51 | 51 | 0 | 24 | 190 |

Router time ratio (ours / stand-ins): 1.58, goal <= 3 (a miss is a row of reports/unmet.md). At least 30 crossing cells, all replaced by stand-ins, 0 violations: met.

<!-- crossing=51 standins=51 violations=0,0 router_s=38.0,24.0 ratio=1.583 cores=2 inputs=614f29c184c68b81 -->
