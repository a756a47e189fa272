# Unmet figures

Every item of the brief not built yet (brief.yaml) and every stated goal (char/targets.yaml) the measured figures do not meet yet. Written by `ugdc unmet`; `make test` prints it; no release while it has a row.

| scope | figure | measured | limit | why |
|---|---|---|---|---|
| ls_lh_en_ret_1 | next release: retention-friendly enabled shifter (drawn, staged in studies/ret/cells) | not built | built | no cells/ls_lh_en_ret_1/ in the library |
| ls_lh_en_ret_2 | next release: retention-friendly enabled shifter (drawn, staged in studies/ret/cells) | not built | built | no cells/ls_lh_en_ret_2/ in the library |
| ls_lh_1 | minimum VDDL above the larger of hs floor and device bound, worst condition, driven input (V) | 0.34 | <= 0.02 | cold, the cell stops within a step or two of the kit's own VDDL logic (the hs floor) and of the device bound; warm and at the higher VPWR (ff and fs, 125 C, 1.95 V: the table) it stops far above both. The difference is contention: the latch's input nfet, with only VDDL of gate drive, must pull its node down against the cross-coupled hvt pull-up that holds it, while the floor's and the bound's stages have nothing fighting them. Warm and at high VPWR that pull-up is at its strongest against the nfet (a fast pfet at fs, the whole VPWR of gate drive), and the VDDL the nfet needs to win falls far less with the threshold than a contention-free stage's does. The series pfet on each side (gate on that side's input) weakens the pull-up only by VDDL's gate drive; closing the gap needs a latch whose pull-up gives way while the input switches (a load cut off by the input's edge, or a current-limited one). The schematic study's long hvt series pull-ups (studies/) fix fs cold, not the warm corners. |
| ls_lh_2 | minimum VDDL above the larger of hs floor and device bound, worst condition, driven input (V) | 0.34 | <= 0.02 | cold, the cell stops within a step or two of the kit's own VDDL logic (the hs floor) and of the device bound; warm and at the higher VPWR (ff and fs, 125 C, 1.95 V: the table) it stops far above both. The difference is contention: the latch's input nfet, with only VDDL of gate drive, must pull its node down against the cross-coupled hvt pull-up that holds it, while the floor's and the bound's stages have nothing fighting them. Warm and at high VPWR that pull-up is at its strongest against the nfet (a fast pfet at fs, the whole VPWR of gate drive), and the VDDL the nfet needs to win falls far less with the threshold than a contention-free stage's does. The series pfet on each side (gate on that side's input) weakens the pull-up only by VDDL's gate drive; closing the gap needs a latch whose pull-up gives way while the input switches (a load cut off by the input's edge, or a current-limited one). The schematic study's long hvt series pull-ups (studies/) fix fs cold, not the warm corners. |
| ls_lh_4 | minimum VDDL above the larger of hs floor and device bound, worst condition, driven input (V) | 0.3 | <= 0.02 | cold, the cell stops within a step or two of the kit's own VDDL logic (the hs floor) and of the device bound; warm and at the higher VPWR (ff and fs, 125 C, 1.95 V: the table) it stops far above both. The difference is contention: the latch's input nfet, with only VDDL of gate drive, must pull its node down against the cross-coupled hvt pull-up that holds it, while the floor's and the bound's stages have nothing fighting them. Warm and at high VPWR that pull-up is at its strongest against the nfet (a fast pfet at fs, the whole VPWR of gate drive), and the VDDL the nfet needs to win falls far less with the threshold than a contention-free stage's does. The series pfet on each side (gate on that side's input) weakens the pull-up only by VDDL's gate drive; closing the gap needs a latch whose pull-up gives way while the input switches (a load cut off by the input's edge, or a current-limited one). The schematic study's long hvt series pull-ups (studies/) fix fs cold, not the warm corners. |
| ls_lh_4 | energy per cycle / kit cell's (tt) | 1.19 | <= 1 | from a settled start an edge's energy runs until the cell is settled: after A rises OUT creeps on up to VPWR through MP1S (gate at VDDL, barely on) long after X has switched, and that charge, which the former fixed 10 ns window cut off, is now counted, as it is for the kit cell beside it. The larger output stage of this drive puts it just over the kit's figure; a latch without the slow node is the fix. |
| ls_lh_8 | minimum VDDL above the larger of hs floor and device bound, worst condition, driven input (V) | 0.3 | <= 0.02 | cold, the cell stops within a step or two of the kit's own VDDL logic (the hs floor) and of the device bound; warm and at the higher VPWR (ff and fs, 125 C, 1.95 V: the table) it stops far above both. The difference is contention: the latch's input nfet, with only VDDL of gate drive, must pull its node down against the cross-coupled hvt pull-up that holds it, while the floor's and the bound's stages have nothing fighting them. Warm and at high VPWR that pull-up is at its strongest against the nfet (a fast pfet at fs, the whole VPWR of gate drive), and the VDDL the nfet needs to win falls far less with the threshold than a contention-free stage's does. The series pfet on each side (gate on that side's input) weakens the pull-up only by VDDL's gate drive; closing the gap needs a latch whose pull-up gives way while the input switches (a load cut off by the input's edge, or a current-limited one). The schematic study's long hvt series pull-ups (studies/) fix fs cold, not the warm corners. |
| ls_lh_en_1 | minimum VDDL above the larger of hs floor and device bound, worst condition, driven input (V) | 0.34 | <= 0.02 | cold, the cell stops within a step or two of the kit's own VDDL logic (the hs floor) and of the device bound; warm and at the higher VPWR (ff and fs, 125 C, 1.95 V: the table) it stops far above both. The difference is contention: the latch's input nfet, with only VDDL of gate drive, must pull its node down against the cross-coupled hvt pull-up that holds it, while the floor's and the bound's stages have nothing fighting them. Warm and at high VPWR that pull-up is at its strongest against the nfet (a fast pfet at fs, the whole VPWR of gate drive), and the VDDL the nfet needs to win falls far less with the threshold than a contention-free stage's does. The series pfet on each side (gate on that side's input) weakens the pull-up only by VDDL's gate drive; closing the gap needs a latch whose pull-up gives way while the input switches (a load cut off by the input's edge, or a current-limited one). The schematic study's long hvt series pull-ups (studies/) fix fs cold, not the warm corners. |
| ls_lh_en_2 | minimum VDDL above the larger of hs floor and device bound, worst condition, driven input (V) | 0.34 | <= 0.02 | cold, the cell stops within a step or two of the kit's own VDDL logic (the hs floor) and of the device bound; warm and at the higher VPWR (ff and fs, 125 C, 1.95 V: the table) it stops far above both. The difference is contention: the latch's input nfet, with only VDDL of gate drive, must pull its node down against the cross-coupled hvt pull-up that holds it, while the floor's and the bound's stages have nothing fighting them. Warm and at high VPWR that pull-up is at its strongest against the nfet (a fast pfet at fs, the whole VPWR of gate drive), and the VDDL the nfet needs to win falls far less with the threshold than a contention-free stage's does. The series pfet on each side (gate on that side's input) weakens the pull-up only by VDDL's gate drive; closing the gap needs a latch whose pull-up gives way while the input switches (a load cut off by the input's edge, or a current-limited one). The schematic study's long hvt series pull-ups (studies/) fix fs cold, not the warm corners. |
| ls_lh_en_4 | minimum VDDL above the larger of hs floor and device bound, worst condition, driven input (V) | 0.3 | <= 0.02 | cold, the cell stops within a step or two of the kit's own VDDL logic (the hs floor) and of the device bound; warm and at the higher VPWR (ff and fs, 125 C, 1.95 V: the table) it stops far above both. The difference is contention: the latch's input nfet, with only VDDL of gate drive, must pull its node down against the cross-coupled hvt pull-up that holds it, while the floor's and the bound's stages have nothing fighting them. Warm and at high VPWR that pull-up is at its strongest against the nfet (a fast pfet at fs, the whole VPWR of gate drive), and the VDDL the nfet needs to win falls far less with the threshold than a contention-free stage's does. The series pfet on each side (gate on that side's input) weakens the pull-up only by VDDL's gate drive; closing the gap needs a latch whose pull-up gives way while the input switches (a load cut off by the input's edge, or a current-limited one). The schematic study's long hvt series pull-ups (studies/) fix fs cold, not the warm corners. |
| lsclk_hl_2 | minimum VDDL above the larger of hs floor and device bound, worst condition, driven input (V) | 0.04 | <= 0.02 | everywhere but ss -40 C the cell switches down to the table's lowest VDDL, far below the hs floor; at ss -40 C the scan stops where X's last 10 % is too slow, not where the cell stops switching: just under 1 V MU (an nfet from VDDL gated by A) stops at VPWR - Vt, a little under VDDL, and MP2 (VDDL pfets under reverse body bias in the VPWR nwell) is near threshold, so X does not reach 90 % of VDDL within 5 ns; further down MU alone reaches VDDL again. The 50 % points (delay, duty) are MU's and fast throughout (the duty table). ls_hl_1/2 cross the same gap with four times the pull-up width. The half latch of the energy note would close it. |
| lsclk_hl_2 | clock pin capacitance, tt (fF) | 3.04 | <= 2 | A drives three gates, the VPWR input inverter (MN1, MP1) and MU, the nfet pull-up from VDDL that is X's rising edge at every VDDL, and the A poly line that joins them across the cell. MP1 is as wide as the edge balance needs (it sets the falling edge through AB) and MU is the minimum finger (lsclk_hl_4: two). Taking MU off A leaves the rise to VDDL pfets with only VDDL of gate drive under reverse body bias, which do not switch at ss -40 C at the low end of VDDL (studies/hl_clock, the inv2 variants). |
| lsclk_hl_2 | energy per cycle / kit cell's (tt) | 0.713 | <= 0.5 | most of the cycle's energy beyond the load's C V^2 is AB, the one VPWR-swing node, and most of AB is MP2's gates: MP2, the VDDL pfets that finish X's rise above where MU stops (VPWR - Vt), sit in the row's VPWR nwell under reverse body bias and must be wide for the 20-80 % rise to complete within the table's slot at ss with 100 fF. Narrower MP2 (drawn first) met the energy in the schematic study but left that Liberty point unmeasurable. Next step: a half latch (MP2 gated from X through a small VDDL inverter) so that AB carries only MN2. |
| lsclk_hl_4 | minimum VDDL above the larger of hs floor and device bound, worst condition, driven input (V) | 0.06 | <= 0.02 | everywhere but ss -40 C the cell switches down to the table's lowest VDDL, far below the hs floor; at ss -40 C the scan stops where X's last 10 % is too slow, not where the cell stops switching: just under 1 V MU (an nfet from VDDL gated by A) stops at VPWR - Vt, a little under VDDL, and MP2 (VDDL pfets under reverse body bias in the VPWR nwell) is near threshold, so X does not reach 90 % of VDDL within 5 ns; further down MU alone reaches VDDL again. The 50 % points (delay, duty) are MU's and fast throughout (the duty table). ls_hl_1/2 cross the same gap with four times the pull-up width. The half latch of the energy note would close it. |
| lsclk_hl_4 | clock pin capacitance, tt (fF) | 3.45 | <= 2 | A drives three gates, the VPWR input inverter (MN1, MP1) and MU, the nfet pull-up from VDDL that is X's rising edge at every VDDL, and the A poly line that joins them across the cell. MP1 is as wide as the edge balance needs (it sets the falling edge through AB) and MU is the minimum finger (lsclk_hl_4: two). Taking MU off A leaves the rise to VDDL pfets with only VDDL of gate drive under reverse body bias, which do not switch at ss -40 C at the low end of VDDL (studies/hl_clock, the inv2 variants). |
| lsclk_hl_4 | energy per cycle / kit cell's (tt) | 1.26 | <= 0.5 | most of the cycle's energy beyond the load's C V^2 is AB, the one VPWR-swing node, and most of AB is MP2's gates: MP2, the VDDL pfets that finish X's rise above where MU stops (VPWR - Vt), sit in the row's VPWR nwell under reverse body bias and must be wide for the 20-80 % rise to complete within the table's slot at ss with 100 fF. Narrower MP2 (drawn first) met the energy in the schematic study but left that Liberty point unmeasurable. Next step: a half latch (MP2 gated from X through a small VDDL inverter) so that AB carries only MN2. |
| lsclk_lh_2 | minimum VDDL above the larger of hs floor and device bound, worst condition, driven input (V) | 0.34 | <= 0.02 | cold, the cell stops within a step or two of the kit's own VDDL logic (the hs floor) and of the device bound; warm and at the higher VPWR (ff and fs, 125 C, 1.95 V: the table) it stops far above both. The difference is contention: the latch's input nfet, with only VDDL of gate drive, must pull its node down against the cross-coupled hvt pull-up that holds it, while the floor's and the bound's stages have nothing fighting them. Warm and at high VPWR that pull-up is at its strongest against the nfet (a fast pfet at fs, the whole VPWR of gate drive), and the VDDL the nfet needs to win falls far less with the threshold than a contention-free stage's does. The series pfet on each side (gate on that side's input) weakens the pull-up only by VDDL's gate drive; closing the gap needs a latch whose pull-up gives way while the input switches (a load cut off by the input's edge, or a current-limited one). The schematic study's long hvt series pull-ups (studies/) fix fs cold, not the warm corners. |
| lsclk_lh_2 | clock pin capacitance, tt (fF) | 5.42 | <= 2 | A drives MN1's and MP2S's gates and is also the source of MN2, the complement device (gate at VDDL) that pulls OUT low when A falls: OUT's charge returns through the A pin, and that charge is most of the pin's capacitance. The alternative, a VDDL inverter for the complement, puts a pfet on VDDL's gate drive, which does not switch at ss -40 C near 0.8 V, and a VDDL nwell island for it does not fit the hs row beside the VPWR nwell (see ls_hl_1). Missed rather than give up the 0.8 V minimum. |
| lsclk_lh_2 | energy per cycle / kit cell's (tt) | 0.629 | <= 0.5 | at the quoted load the load's own C V^2 is about a third of the cycle's energy; the rest is the latch (OUT swings to VPWR at low VDDL) and the three-stage output buffer that balances the edges. |
| lsclk_lh_2 | |rise - fall| / slower edge (tt) | 0.135 | <= 0.05 | the edges were balanced for a clock, whose input was high only a few nanoseconds before it falls; the Liberty now states each edge from a settled start, and after A has been high that long OUT has crept on up to VPWR through MP1S (gate at VDDL, barely on), so the latch has more to pull down and the fall is the slower edge. With a recent previous edge the two are still balanced (reports/memory.md). Balancing both needs a latch without the slow node. |
| lsclk_lh_2 | duty-cycle error of a 50 % clock, VDDL points at tt and ss (% points) | 3.64 | <= 2 | the duty error is the rising edge at the low end of VDDL at ss (see the table above and the plot): there MN1 is in weak inversion and the rise delay grows several-fold while the falling edge (MN2, then VPWR-only stages) does not. Within 2 points wherever the table shows it; a user needing a 50 % clock at ss should keep VDDL where it does. |
| lsclk_lh_4 | minimum VDDL above the larger of hs floor and device bound, worst condition, driven input (V) | 0.32 | <= 0.02 | cold, the cell stops within a step or two of the kit's own VDDL logic (the hs floor) and of the device bound; warm and at the higher VPWR (ff and fs, 125 C, 1.95 V: the table) it stops far above both. The difference is contention: the latch's input nfet, with only VDDL of gate drive, must pull its node down against the cross-coupled hvt pull-up that holds it, while the floor's and the bound's stages have nothing fighting them. Warm and at high VPWR that pull-up is at its strongest against the nfet (a fast pfet at fs, the whole VPWR of gate drive), and the VDDL the nfet needs to win falls far less with the threshold than a contention-free stage's does. The series pfet on each side (gate on that side's input) weakens the pull-up only by VDDL's gate drive; closing the gap needs a latch whose pull-up gives way while the input switches (a load cut off by the input's edge, or a current-limited one). The schematic study's long hvt series pull-ups (studies/) fix fs cold, not the warm corners. |
| lsclk_lh_4 | |rise - fall| / slower edge (tt) | 0.169 | <= 0.05 | the edges were balanced for a clock, whose input was high only a few nanoseconds before it falls; the Liberty now states each edge from a settled start, and after A has been high that long OUT has crept on up to VPWR through MP1S (gate at VDDL, barely on), so the latch has more to pull down and the fall is the slower edge. With a recent previous edge the two are still balanced (reports/memory.md). Balancing both needs a latch without the slow node. |
| lsclk_lh_4 | duty-cycle error of a 50 % clock, VDDL points at tt and ss (% points) | 3.89 | <= 2 | the duty error is the rising edge at the low end of VDDL at ss (see the table above and the plot): there MN1 is in weak inversion and the rise delay grows several-fold while the falling edge (MN2, then VPWR-only stages) does not. Within 2 points wherever the table shows it; a user needing a 50 % clock at ss should keep VDDL where it does. |
| lsclk_lh_8 | minimum VDDL above the larger of hs floor and device bound, worst condition, driven input (V) | 0.32 | <= 0.02 | cold, the cell stops within a step or two of the kit's own VDDL logic (the hs floor) and of the device bound; warm and at the higher VPWR (ff and fs, 125 C, 1.95 V: the table) it stops far above both. The difference is contention: the latch's input nfet, with only VDDL of gate drive, must pull its node down against the cross-coupled hvt pull-up that holds it, while the floor's and the bound's stages have nothing fighting them. Warm and at high VPWR that pull-up is at its strongest against the nfet (a fast pfet at fs, the whole VPWR of gate drive), and the VDDL the nfet needs to win falls far less with the threshold than a contention-free stage's does. The series pfet on each side (gate on that side's input) weakens the pull-up only by VDDL's gate drive; closing the gap needs a latch whose pull-up gives way while the input switches (a load cut off by the input's edge, or a current-limited one). The schematic study's long hvt series pull-ups (studies/) fix fs cold, not the warm corners. |
| lsclk_lh_8 | |rise - fall| / slower edge (tt) | 0.146 | <= 0.05 | the edges were balanced for a clock, whose input was high only a few nanoseconds before it falls; the Liberty now states each edge from a settled start, and after A has been high that long OUT has crept on up to VPWR through MP1S (gate at VDDL, barely on), so the latch has more to pull down and the fall is the slower edge. With a recent previous edge the two are still balanced (reports/memory.md). Balancing both needs a latch without the slow node. |
| lsclk_lh_8 | duty-cycle error of a 50 % clock, VDDL points at tt and ss (% points) | 3.92 | <= 2 | the duty error is the rising edge at the low end of VDDL at ss (see the table above and the plot): there MN1 is in weak inversion and the rise delay grows several-fold while the falling edge (MN2, then VPWR-only stages) does not. Within 2 points wherever the table shows it; a user needing a 50 % clock at ss should keep VDDL where it does. |
| flow | Liberty files x cells left out (a cell's minimum at the file's PVT above the file's VDDL; every file at or above its PVT's hs floor) | 42 | <= 0 | every PVT now has a point at its hs floor (the kit's own VDDL logic, rounded up), and a cell is in a file only at or above its own minimum at that PVT (mismatch included): the low-to-high shifters stop above the floor (reports/minvddl.md gives the gap at every condition; below the device bound no shifter of our devices can switch), so the floor points and some points above them leave them out. A cell cannot be stated where it does not work; this closes only with shifters that reach the floor. |
| flow | `make char` wall time (s), 2 cores | 726 | <= 360 | the 6-minute figure was set for two corners (tt, ss) and 16 cells; make char now characterizes twelve (PVT, VDDL) points (issue 14) and more cells, the pin power and the max-capacitance probe included; the engine got faster (no reset between transients, transients cut after the last arc, the model library trimmed to each deck's bins) but not by as much as the work grew. |
| flow | `make test` wall time (s), 2 cores | 2.92e+03 | <= 1800 | the suite characterizes twelve points of 30 cells from scratch (test_char's fixture), sweeps every shifter's minimum VDDL over 30 conditions (test_minvddl), measures every cell again on the independent bench at three points (test_indep), runs two blocks through the whole flow (every cell; the UPF block) and a user's design through the ORFS fragment with and without it (test_orfs); on two cores those are most of the time (reports/ci-times.md, per stage), and they keep both cores busy; the DRC decks and the user design's two flows now run side by side. The same machine, with no other load, has given 2-core runs of nearly the same commit that differ by half the shortest, most of it in the ngspice stages: the machine counts as much as the suite. |
| flow | bench-char: pool faster than one process per point by, 2 cores | 5.63 | >= 30 | the baseline, one ngspice process per (cell, point), loads the same model library as the pool, trimmed to the bins of the deck's transistors: a process now starts and loads its models in a fraction of a second (the report states it), so the per-process overhead the 30x was set against (a full library load per point) is gone from both sides, and one process per point costs little more than the pool. |
| independent bench | calibration: hs_clkbuf_2 tt rise_transition X<-A at slew 0.13172 ns, load 0.05657 pF (foundry / bench) | +17.5% | within 15 % | the foundry's clkbuf_2 pull-up is weaker, relative to its buf_1's, than its own layout allows: its GDS holds two of buf_1's output pfets and the models give twice buf_1's drive, while the foundry's rise-transition slopes at large loads give about one and a half; the fall edges, buf_1, and every other entry agree. No condition of the bench (input ramp, load, extraction with or without resistance) changes the ratio of two cells' pull-ups: the foundry's tables came from other models and extraction. |
| independent bench | calibration: hs_clkbuf_2 tt rise_transition X<-A at slew 1.5 ns, load 0.35025 pF (foundry / bench) | +17.2% | within 15 % | the foundry's clkbuf_2 pull-up is weaker, relative to its buf_1's, than its own layout allows: its GDS holds two of buf_1's output pfets and the models give twice buf_1's drive, while the foundry's rise-transition slopes at large loads give about one and a half; the fall edges, buf_1, and every other entry agree. No condition of the bench (input ramp, load, extraction with or without resistance) changes the ratio of two cells' pull-ups: the foundry's tables came from other models and extraction. |
