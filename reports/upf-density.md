# Density case: router time with our cells and with hs stand-ins

Written by `python -m ugdc.upfblock density` on 2026-12-18 00:56 (2 usable cores, ORFS NUM_CORES=2); inputs 93b5ee380bb94412. The block of block/upf/ with UGDC_W = 24: OpenROAD inserts the crossing cells from the UPF, the global placer spreads them among the hs logic. Stand-ins: hs buf_1 for a shifter, and2b_1 for isoandb, clkbuf_4 for the clock shifter (block/upf/standin.tcl).

| run | crossing cells | replaced by hs stand-ins | router violations | detailed route s | flow s |
|---|---|---|---|---|---|
| our cells | 51 | 0 | 0 | 11 | 80 |
| hs stand-ins | 51 | 51 | 0 | 7 | 73 |

Router time ratio (ours / stand-ins): 1.57, goal <= 3 (a miss is a row of reports/unmet.md). At least 30 crossing cells, all replaced by stand-ins, 0 violations: met.

<!-- crossing=51 standins=51 violations=0,0 router_s=11.0,7.0 ratio=1.571 cores=2 inputs=93b5ee380bb94412 -->
