# ugdomaincross cell summary

Written by `make` (ugdc summary). DRC 'taps': the cell between two sky130_fd_sc_hs__tapvpwrvgnd_1; 'array': the two-row abutment array with itself, flipped, and kit cells. Figures from reports/figures.json at input transition 0.04 ns and load 8 fF; 'vs kit' are ratios ours / kit (area, worse edge delay, energy per cycle) against the kit cell simulated in the same tt session (schematic netlist; ours PEX).

| cell | area um^2 | Magic DRC taps / array | KLayout DRC taps / array | LVS | audit | tt rise / fall ns | ss rise / fall ns | input cap fF (tt) | energy / cycle fJ (tt) | min VDDL V (ss) | vs kit: area, delay, energy |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fill_vddl | 4.80 | 0 / 0 | 0 / 0 | match | clean | - | - | - | - | - | - |
| isoand_1 | 7.99 | 0 / 0 | 0 / 0 | match | clean | 0.1253 / 0.14 | 0.185 / 0.2205 | 1.80 | 46.7 | - | lpflow_inputiso0n_1: 1.28, 1.12, 1.21 |
| isoand_2 | 9.59 | 0 / 0 | 0 / 0 | match | clean | 0.1294 / 0.1292 | 0.1894 / 0.2105 | 2.09 | 59.3 | - | lpflow_inputiso0n_1: 1.53, 1.03, 1.54 |
| isoclk_2 | 11.19 | 0 / 0 | 0 / 0 | match | clean | 0.1341 / 0.1286 | 0.2038 / 0.2076 | 2.03 | 56.7 | - | lpflow_isobufsrc_1: 1.79, 0.75, 1.47 |
| isoor_1 | 7.99 | 0 / 0 | 0 / 0 | match | clean | 0.1136 / 0.1667 | 0.1696 / 0.2873 | 1.97 | 47.6 | - | lpflow_inputiso1p_1: 1.28, 0.87, 1.25 |
| isoor_2 | 9.59 | 0 / 0 | 0 / 0 | match | clean | 0.1042 / 0.1696 | 0.1486 / 0.292 | 2.30 | 60.2 | - | lpflow_inputiso1p_1: 1.53, 0.88, 1.58 |
| ls_hl_1 | 9.59 | 0 / 0 | 0 / 0 | match | clean | 0.05437 / 0.1284 | 0.08352 / 0.1945 | 3.55 | 35.1 | 0.3 | - |
| ls_hl_2 | 15.98 | 0 / 0 | 0 / 0 | match | clean | 0.05705 / 0.1155 | 0.08405 / 0.1724 | 5.08 | 67.1 | 0.3 | - |
| ls_lh_1 | 12.79 | 0 / 0 | 0 / 0 | match | clean | 0.1373 / 0.3219 | 0.227 / 0.5494 | 6.33 | 54.7 | 0.74 | lpflow_lsbuf_lh_isowell_4: 0.32, 0.83, 0.42 |
| ls_lh_2 | 19.18 | 0 / 0 | 0 / 0 | match | clean | 0.1033 / 0.2083 | 0.1681 / 0.3741 | 10.51 | 86.8 | 0.74 | lpflow_lsbuf_lh_isowell_4: 0.48, 0.54, 0.66 |
| ls_lh_4 | 25.57 | 0 / 0 | 0 / 0 | match | clean | 0.09177 / 0.2136 | 0.1523 / 0.4006 | 14.52 | 123.1 | 0.74 | lpflow_lsbuf_lh_isowell_4: 0.64, 0.55, 0.94 |
| ls_lh_en_1 | 20.78 | 0 / 0 | 0 / 0 | match | clean | 0.1718 / 0.3757 | 0.2931 / 0.6583 | 6.97 | 58.8 | 0.76 | lpflow_lsbuf_lh_isowell_4: 0.52, 0.97, 0.45 |
| ls_lh_en_2 | 27.17 | 0 / 0 | 0 / 0 | match | clean | 0.1242 / 0.2223 | 0.2086 / 0.405 | 10.94 | 89.7 | 0.76 | lpflow_lsbuf_lh_isowell_4: 0.68, 0.57, 0.69 |
| tap_vddl | 3.20 | 0 / 0 | 0 / 0 | match | clean | - | - | - | - | - | - |
