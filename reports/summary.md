# ugdomaincross cell summary

Written by `make` (ugdc summary). DRC 'taps': the cell between two sky130_fd_sc_hs__tapvpwrvgnd_1; 'array': the two-row abutment array with itself, flipped, and kit cells. Figures from reports/figures.json at input transition 0.04 ns and load 8 fF; 'vs kit' are ratios ours / kit (area, worse edge delay, energy per cycle) against the kit cell simulated in the same tt session (schematic netlist; ours PEX); 'targets missed': issue 5's targets (char/targets.yaml) this cell misses, with the reason on its datasheet.

| cell | area um^2 | Magic DRC taps / array | KLayout DRC taps / array | LVS | audit | tt rise / fall ns | ss rise / fall ns | input cap fF (tt) | energy / cycle fJ (tt) | min VDDL V (ss) | vs kit: area, delay, energy | targets missed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fill_vddl | 4.80 | 0 / 0 | 0 / 0 | match | clean | - | - | - | - | - | - | - |
| isoand_1 | 7.99 | 0 / 0 | 0 / 0 | match | clean | 0.124 / 0.14 | 0.1848 / 0.2205 | 1.80 | 46.1 | - | lpflow_inputiso0n_1: 1.28, 1.12, 1.21 | none |
| isoand_2 | 9.59 | 0 / 0 | 0 / 0 | match | clean | 0.1284 / 0.1292 | 0.1888 / 0.2105 | 2.09 | 58.5 | - | lpflow_inputiso0n_1: 1.53, 1.04, 1.54 | - |
| isoclk_2 | 11.19 | 0 / 0 | 0 / 0 | match | clean | 0.1341 / 0.1284 | 0.2039 / 0.2078 | 2.03 | 56.9 | - | lpflow_isobufsrc_1: 1.79, 0.75, 1.47 | - |
| isoor_1 | 7.99 | 0 / 0 | 0 / 0 | match | clean | 0.1128 / 0.1669 | 0.1692 / 0.2876 | 1.97 | 47.4 | - | lpflow_inputiso1p_1: 1.28, 0.87, 1.25 | none |
| isoor_2 | 9.59 | 0 / 0 | 0 / 0 | match | clean | 0.1035 / 0.1703 | 0.1489 / 0.292 | 2.30 | 59.8 | - | lpflow_inputiso1p_1: 1.53, 0.88, 1.57 | - |
| ls_hl_1 | 9.59 | 0 / 0 | 0 / 0 | match | clean | 0.05426 / 0.1272 | 0.08549 / 0.1941 | 3.55 | 35.4 | <= 0.3 (sweep floor) | lpflow_lsbuf_lh_hl_isowell_tap_1: 0.27, 0.21, 0.71 | - |
| ls_hl_2 | 15.98 | 0 / 0 | 0 / 0 | match | clean | 0.05645 / 0.115 | 0.08484 / 0.1722 | 5.08 | 66.9 | <= 0.3 (sweep floor) | lpflow_lsbuf_lh_hl_isowell_tap_1: 0.46, 0.19, 1.34 | - |
| ls_lh_1 | 12.79 | 0 / 0 | 0 / 0 | match | clean | 0.1367 / 0.3216 | 0.2272 / 0.5494 | 6.36 | 54.7 | 0.74 | lpflow_lsbuf_lh_isowell_4: 0.32, 0.83, 0.42 | none |
| ls_lh_2 | 19.18 | 0 / 0 | 0 / 0 | match | clean | 0.1023 / 0.2083 | 0.1686 / 0.3741 | 10.55 | 86.5 | 0.74 | lpflow_lsbuf_lh_isowell_4: 0.48, 0.54, 0.67 | none |
| ls_lh_4 | 25.57 | 0 / 0 | 0 / 0 | match | clean | 0.09113 / 0.2136 | 0.153 / 0.4007 | 14.59 | 122.4 | 0.74 | lpflow_lsbuf_lh_isowell_4: 0.64, 0.55, 0.95 | none |
| ls_lh_en_1 | 20.78 | 0 / 0 | 0 / 0 | match | clean | 0.1723 / 0.3761 | 0.2935 / 0.6598 | 7.00 | 59.0 | 0.76 | lpflow_lsbuf_lh_isowell_4: 0.52, 0.97, 0.46 | none |
| ls_lh_en_2 | 27.17 | 0 / 0 | 0 / 0 | match | clean | 0.1243 / 0.2223 | 0.2088 / 0.4054 | 10.99 | 90.0 | 0.76 | lpflow_lsbuf_lh_isowell_4: 0.68, 0.57, 0.70 | none |
| lsclk_lh_2 | 19.18 | 0 / 0 | 0 / 0 | match | clean | 0.347 / 0.3444 | 0.5889 / 0.6504 | 4.35 | 75.8 | 0.76 | lpflow_lsbuf_lh_isowell_4: 0.48, 0.89, 0.59 | clock_pin_cap 4.35 > 2; energy_vs_kit 0.586 > 0.5; duty 20.6 > 2 |
| lsclk_lh_4 | 20.78 | 0 / 0 | 0 / 0 | match | clean | 0.3356 / 0.3465 | 0.5538 / 0.6593 | 4.35 | 88.1 | 0.76 | lpflow_lsbuf_lh_isowell_4: 0.52, 0.89, 0.68 | duty 20.4 > 2 |
| tap_vddl | 3.20 | 0 / 0 | 0 / 0 | match | clean | - | - | - | - | - | - | - |
