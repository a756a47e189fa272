# Characterization throughput (`make bench-char`)

Written by ugdc.char.bench: 25 slew x load points of each of 6 cells at tt, every arc, on 2 usable core(s), pool of 2 worker(s); a job's model load (its deck's bins) at most 0.18 s.

| set-up | wall s | pool faster by |
|---|---|---|
| pool, one job per cell | 7.4 | 1 |
| single deck, every cell | 20.4 | 2.8 |
| one process per (cell, point) | 41.5 | 5.6 |

Pool efficiency (simulation seconds less model loads / (wall x workers)): 0.81.

<!-- corner=tt cells=6 points=25 workers=2 cores=2 model_load_s=0.1842 pool_s=7.371 single_s=20.41 per_point_s=41.53 speedup_vs_per_point=5.635 speedup_vs_single=2.769 efficiency=0.8053 -->
