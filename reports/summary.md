# ugdomaincross cell summary

Written by `make` (ugdc summary). DRC 'taps': the cell between two sky130_fd_sc_hs__tapvpwrvgnd_1; 'array': the two-row abutment array with itself, flipped, and kit cells. Figures from reports/figures.json at input transition 0.04 ns and load 8 fF; 'vs kit' are ratios ours / kit (area, worse edge delay, energy per cycle) against the kit cell simulated in the same tt session (schematic netlist; ours PEX); 'targets missed': the library's targets (char/targets.yaml) this cell misses, with the reason on its datasheet.

| cell | area um^2 | Magic DRC taps / array | KLayout DRC taps / array | LVS | audit | tt rise / fall ns | ss rise / fall ns | input cap fF (tt) | energy / cycle fJ (tt) | min VDDL V (ss) | vs kit: area, delay, energy | targets missed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fill_vddl | 4.80 | 0 / 0 | 0 / 0 | match | clean | - | - | - | - | - | - | - |
| isoand_1 | 7.99 | 0 / 0 | 0 / 0 | match | clean | 0.1247 / 0.1418 | 0.1873 / 0.2241 | 1.82 | 46.5 | - | lpflow_inputiso0n_1: 1.28, 1.13, 1.21 | none |
| isoand_2 | 9.59 | 0 / 0 | 0 / 0 | match | clean | 0.13 / 0.1317 | 0.1916 / 0.2143 | 2.10 | 59.0 | - | lpflow_inputiso0n_1: 1.53, 1.05, 1.54 | - |
| isoand_4 | 12.79 | 0 / 0 | 0 / 0 | match | clean | 0.1099 / 0.1289 | 0.1544 / 0.2029 | 3.36 | 91.1 | - | lpflow_inputiso0n_1: 2.04, 1.03, 2.38 | none |
| isoandb_1 | 9.59 | 0 / 0 | 0 / 0 | match | clean | 0.1271 / 0.1414 | 0.1907 / 0.2249 | 1.83 | 46.8 | - | lpflow_inputiso0p_1: 1.28, 1.02, 1.17 | none |
| isoandb_2 | 11.19 | 0 / 0 | 0 / 0 | match | clean | 0.1323 / 0.1286 | 0.1953 / 0.2108 | 2.12 | 59.3 | - | lpflow_inputiso0p_1: 1.49, 0.95, 1.49 | - |
| isoandb_4 | 15.98 | 0 / 0 | 0 / 0 | match | clean | 0.1083 / 0.129 | 0.1521 / 0.2036 | 3.38 | 90.4 | - | lpflow_inputiso0p_1: 2.13, 0.93, 2.27 | none |
| isoclk_2 | 11.19 | 0 / 0 | 0 / 0 | match | clean | 0.1351 / 0.1308 | 0.2063 / 0.2111 | 2.03 | 56.7 | - | lpflow_isobufsrc_1: 1.79, 0.74, 1.45 | - |
| isoor_1 | 7.99 | 0 / 0 | 0 / 0 | match | clean | 0.1135 / 0.1687 | 0.1716 / 0.2906 | 1.98 | 47.6 | - | lpflow_inputiso1p_1: 1.28, 0.86, 1.24 | none |
| isoor_2 | 9.59 | 0 / 0 | 0 / 0 | match | clean | 0.1043 / 0.1719 | 0.1504 / 0.2954 | 2.31 | 60.2 | - | lpflow_inputiso1p_1: 1.53, 0.88, 1.57 | - |
| isoor_4 | 12.79 | 0 / 0 | 0 / 0 | match | clean | 0.09731 / 0.2029 | 0.1342 / 0.3521 | 2.98 | 90.4 | - | lpflow_inputiso1p_1: 2.04, 1.04, 2.35 | none |
| isoorb_1 | 9.59 | 0 / 0 | 0 / 0 | match | clean | 0.112 / 0.1699 | 0.1696 / 0.2913 | 2.03 | 47.2 | - | lpflow_inputiso1n_1: 1.28, 0.81, 1.19 | none |
| isoorb_2 | 11.19 | 0 / 0 | 0 / 0 | match | clean | 0.1036 / 0.1725 | 0.1496 / 0.2961 | 2.37 | 60.0 | - | lpflow_inputiso1n_1: 1.49, 0.82, 1.51 | - |
| isoorb_4 | 14.39 | 0 / 0 | 0 / 0 | match | clean | 0.0995 / 0.2061 | 0.1378 / 0.359 | 3.06 | 91.5 | - | lpflow_inputiso1n_1: 1.92, 0.98, 2.30 | none |
| ls_hl_1 | 9.59 | 0 / 0 | 0 / 0 | match | clean | 0.05609 / 0.1298 | 0.08926 / 0.1985 | 3.56 | 37.3 | <= 0.3 (sweep floor) | lpflow_lsbuf_lh_hl_isowell_tap_1: 0.27, 0.21, 0.74 | - |
| ls_hl_2 | 15.98 | 0 / 0 | 0 / 0 | match | clean | 0.0572 / 0.1179 | 0.08714 / 0.177 | 5.09 | 69.0 | <= 0.3 (sweep floor) | lpflow_lsbuf_lh_hl_isowell_tap_1: 0.46, 0.19, 1.37 | - |
| ls_hl_4 | 27.17 | 0 / 0 | 0 / 0 | match | clean | 0.07415 / 0.1644 | 0.09544 / 0.2556 | 7.27 | 150.2 | <= 0.3 (sweep floor) | lpflow_lsbuf_lh_hl_isowell_tap_1: 0.78, 0.27, 2.97 | none |
| ls_lh_1 | 12.79 | 0 / 0 | 0 / 0 | match | clean | 0.1388 / 0.3538 | 0.2327 / 0.6341 | 7.32 | 59.6 | 0.76 | lpflow_lsbuf_lh_isowell_4: 0.32, 0.90, 0.45 | min_vddl_gap 0.34 > 0.02 |
| ls_lh_2 | 19.18 | 0 / 0 | 0 / 0 | match | clean | 0.1041 / 0.2545 | 0.1735 / 0.4816 | 12.22 | 103.8 | 0.74 | lpflow_lsbuf_lh_isowell_4: 0.48, 0.64, 0.78 | min_vddl_gap 0.34 > 0.02 |
| ls_lh_4 | 25.57 | 0 / 0 | 0 / 0 | match | clean | 0.09331 / 0.2716 | 0.1581 / 0.5286 | 16.79 | 157.8 | 0.76 | lpflow_lsbuf_lh_isowell_4: 0.64, 0.69, 1.19 | min_vddl_gap 0.3 > 0.02; energy_vs_kit 1.19 > 1 |
| ls_lh_8 | 36.76 | 0 / 0 | 0 / 0 | match | clean | 0.09355 / 0.302 | 0.1602 / 0.6026 | 25.43 | 315.9 | 0.76 | lpflow_lsbuf_lh_isowell_4: 0.92, 0.76, 2.38 | min_vddl_gap 0.3 > 0.02 |
| ls_lh_en_1 | 20.78 | 0 / 0 | 0 / 0 | match | clean | 0.1741 / 0.4145 | 0.2997 / 0.7594 | 8.08 | 64.9 | 0.76 | lpflow_lsbuf_lh_isowell_4: 0.52, 1.05, 0.49 | min_vddl_gap 0.34 > 0.02 |
| ls_lh_en_2 | 27.17 | 0 / 0 | 0 / 0 | match | clean | 0.1264 / 0.2697 | 0.2141 / 0.5147 | 12.66 | 107.8 | 0.76 | lpflow_lsbuf_lh_isowell_4: 0.68, 0.68, 0.81 | min_vddl_gap 0.34 > 0.02 |
| ls_lh_en_4 | 35.16 | 0 / 0 | 0 / 0 | match | clean | 0.1168 / 0.2838 | 0.2014 / 0.5537 | 17.30 | 163.0 | 0.76 | lpflow_lsbuf_lh_isowell_4: 0.88, 0.72, 1.23 | min_vddl_gap 0.3 > 0.02 |
| lsclk_hl_2 | 9.59 | 0 / 0 | 0 / 0 | match | clean | 0.1005 / 0.1044 | 0.2187 / 0.1485 | 3.04 | 36.0 | 0.94 | lpflow_lsbuf_lh_hl_isowell_tap_1: 0.27, 0.17, 0.71 | min_vddl_gap 0.04 > 0.02; clock_pin_cap 3.04 > 2; energy_vs_kit 0.713 > 0.5 |
| lsclk_hl_4 | 12.79 | 0 / 0 | 0 / 0 | match | clean | 0.1129 / 0.1146 | 0.2091 / 0.1723 | 3.45 | 63.7 | 0.94 | lpflow_lsbuf_lh_hl_isowell_tap_1: 0.36, 0.19, 1.26 | min_vddl_gap 0.06 > 0.02; clock_pin_cap 3.45 > 2; energy_vs_kit 1.26 > 0.5 |
| lsclk_lh_2 | 19.18 | 0 / 0 | 0 / 0 | match | clean | 0.3473 / 0.4013 | 0.592 / 0.7304 | 5.42 | 83.6 | 0.76 | lpflow_lsbuf_lh_isowell_4: 0.48, 1.02, 0.63 | min_vddl_gap 0.34 > 0.02; clock_pin_cap 5.42 > 2; energy_vs_kit 0.629 > 0.5; edge_balance 0.135 > 0.05; duty 3.64 > 2 |
| lsclk_lh_4 | 20.78 | 0 / 0 | 0 / 0 | match | clean | 0.3358 / 0.4042 | 0.557 / 0.7399 | 5.42 | 95.7 | 0.76 | lpflow_lsbuf_lh_isowell_4: 0.52, 1.02, 0.72 | min_vddl_gap 0.32 > 0.02; edge_balance 0.169 > 0.05; duty 3.89 > 2 |
| lsclk_lh_8 | 23.98 | 0 / 0 | 0 / 0 | match | clean | 0.3657 / 0.428 | 0.5892 / 0.7843 | 5.43 | 121.6 | 0.76 | lpflow_lsbuf_lh_isowell_4: 0.60, 1.08, 0.91 | min_vddl_gap 0.32 > 0.02; edge_balance 0.146 > 0.05; duty 3.92 > 2 |
| tap_vddl | 3.20 | 0 / 0 | 0 / 0 | match | clean | - | - | - | - | - | - | - |
