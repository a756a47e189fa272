# ugdc cell index

One line per cell; figures at tt (quoted slew and load), minimum VDDL at ss. Written by `make datasheets`.

| cell | what | area um^2 | rise / fall ns (tt) | input cap fF | min VDDL V (ss) |
|---|---|---|---|---|---|
| [fill_vddl](fill_vddl/ugdc__fill_vddl.md) | filler carrying the VDDL strap | 4.80 | - | - | - |
| [isoand_1](isoand_1/ugdc__isoand_1.md) | isolation cell | 7.99 | 0.125 / 0.142 | 1.82 | - |
| [isoand_2](isoand_2/ugdc__isoand_2.md) | isolation cell | 9.59 | 0.13 / 0.132 | 2.10 | - |
| [isoand_4](isoand_4/ugdc__isoand_4.md) | isolation cell | 12.79 | 0.11 / 0.129 | 3.36 | - |
| [isoandb_1](isoandb_1/ugdc__isoandb_1.md) | isolation cell | 9.59 | 0.127 / 0.141 | 1.83 | - |
| [isoandb_2](isoandb_2/ugdc__isoandb_2.md) | isolation cell | 11.19 | 0.132 / 0.129 | 2.12 | - |
| [isoandb_4](isoandb_4/ugdc__isoandb_4.md) | isolation cell | 15.98 | 0.108 / 0.129 | 3.38 | - |
| [isoclk_2](isoclk_2/ugdc__isoclk_2.md) | isolation cell | 11.19 | 0.135 / 0.131 | 2.03 | - |
| [isoor_1](isoor_1/ugdc__isoor_1.md) | isolation cell | 7.99 | 0.114 / 0.169 | 1.98 | - |
| [isoor_2](isoor_2/ugdc__isoor_2.md) | isolation cell | 9.59 | 0.104 / 0.172 | 2.31 | - |
| [isoor_4](isoor_4/ugdc__isoor_4.md) | isolation cell | 12.79 | 0.0973 / 0.203 | 2.98 | - |
| [isoorb_1](isoorb_1/ugdc__isoorb_1.md) | isolation cell | 9.59 | 0.112 / 0.17 | 2.03 | - |
| [isoorb_2](isoorb_2/ugdc__isoorb_2.md) | isolation cell | 11.19 | 0.104 / 0.172 | 2.37 | - |
| [isoorb_4](isoorb_4/ugdc__isoorb_4.md) | isolation cell | 14.39 | 0.0995 / 0.206 | 3.06 | - |
| [ls_hl_1](ls_hl_1/ugdc__ls_hl_1.md) | high-to-low level shifter | 9.59 | 0.0561 / 0.13 | 3.56 | <= 0.3 (sweep floor) |
| [ls_hl_2](ls_hl_2/ugdc__ls_hl_2.md) | high-to-low level shifter | 15.98 | 0.0572 / 0.118 | 5.09 | <= 0.3 (sweep floor) |
| [ls_hl_4](ls_hl_4/ugdc__ls_hl_4.md) | high-to-low level shifter | 27.17 | 0.0741 / 0.164 | 7.27 | <= 0.3 (sweep floor) |
| [ls_lh_1](ls_lh_1/ugdc__ls_lh_1.md) | low-to-high level shifter | 12.79 | 0.139 / 0.354 | 7.32 | 0.76 |
| [ls_lh_2](ls_lh_2/ugdc__ls_lh_2.md) | low-to-high level shifter | 19.18 | 0.104 / 0.255 | 12.22 | 0.74 |
| [ls_lh_4](ls_lh_4/ugdc__ls_lh_4.md) | low-to-high level shifter | 25.57 | 0.0933 / 0.272 | 16.79 | 0.76 |
| [ls_lh_8](ls_lh_8/ugdc__ls_lh_8.md) | low-to-high level shifter | 36.76 | 0.0935 / 0.302 | 25.43 | 0.76 |
| [ls_lh_en_1](ls_lh_en_1/ugdc__ls_lh_en_1.md) | low-to-high level shifter | 20.78 | 0.174 / 0.414 | 8.08 | 0.76 |
| [ls_lh_en_2](ls_lh_en_2/ugdc__ls_lh_en_2.md) | low-to-high level shifter | 27.17 | 0.126 / 0.27 | 12.66 | 0.76 |
| [ls_lh_en_4](ls_lh_en_4/ugdc__ls_lh_en_4.md) | low-to-high level shifter | 35.16 | 0.117 / 0.284 | 17.30 | 0.76 |
| [lsclk_hl_2](lsclk_hl_2/ugdc__lsclk_hl_2.md) | high-to-low level shifter | 9.59 | 0.101 / 0.104 | 3.04 | 0.94 |
| [lsclk_hl_4](lsclk_hl_4/ugdc__lsclk_hl_4.md) | high-to-low level shifter | 12.79 | 0.113 / 0.115 | 3.45 | 0.94 |
| [lsclk_lh_2](lsclk_lh_2/ugdc__lsclk_lh_2.md) | low-to-high level shifter | 19.18 | 0.347 / 0.401 | 5.42 | 0.76 |
| [lsclk_lh_4](lsclk_lh_4/ugdc__lsclk_lh_4.md) | low-to-high level shifter | 20.78 | 0.336 / 0.404 | 5.42 | 0.76 |
| [lsclk_lh_8](lsclk_lh_8/ugdc__lsclk_lh_8.md) | low-to-high level shifter | 23.98 | 0.366 / 0.428 | 5.43 | 0.76 |
| [tap_vddl](tap_vddl/ugdc__tap_vddl.md) | well tap carrying the VDDL strap | 3.20 | - | - | - |
