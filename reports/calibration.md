# Calibration of the independent bench

Written by `cd tests && python -m indep.calibration`: the bench of tests/indep on the kit's buf_1, clkbuf_2 (Magic-extracted from the hs GDS) against the foundry's hs tt Liberty, at three index points of each cell's own tables; goal: within 15% on delay, transition, internal energy and pin capacitance (leakage excepted: the hs Liberty's comes from older models). Every entry outside it:

| entry | foundry | bench | foundry of bench |
|---|---|---|---|
| hs_clkbuf_2 tt rise_transition X<-A at slew 0.13172 ns, load 0.05657 pF | 0.25016 | 0.21283 | +17.5% |
| hs_clkbuf_2 tt rise_transition X<-A at slew 1.5 ns, load 0.35025 pF | 1.5003 | 1.2803 | +17.2% |

Why: the foundry's clkbuf_2 pull-up is weaker, relative to its buf_1's, than its own layout allows: its GDS holds two of buf_1's output pfets and the models give twice buf_1's drive, while the foundry's rise-transition slopes at large loads give about one and a half; the fall edges, buf_1, and every other entry agree. No condition of the bench (input ramp, load, extraction with or without resistance) changes the ratio of two cells' pull-ups: the foundry's tables came from other models and extraction.
