# `make char` wall time

Written by `ugdc char` when it reused no job: every corner x every bench in a pool of 2 worker(s) on 2 usable core(s), then Liberty and Verilog: 725 s.

<!-- total=725.5 cores=2 -->
