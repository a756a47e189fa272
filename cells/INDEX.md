# ugdc cell index

One line per cell; figures at tt (quoted slew and load), minimum VDDL at ss. Written by `make datasheets`.

| cell | what | area um^2 | rise / fall ns (tt) | input cap fF | min VDDL V (ss) |
|---|---|---|---|---|---|
| [fill_vddl](fill_vddl/ugdc__fill_vddl.md) | filler carrying the VDDL strap | 4.80 | - | - | - |
| [isoand_1](isoand_1/ugdc__isoand_1.md) | isolation cell | 7.99 | 0.124 / 0.14 | 1.80 | - |
| [isoand_2](isoand_2/ugdc__isoand_2.md) | isolation cell | 9.59 | 0.128 / 0.129 | 2.09 | - |
| [isoclk_2](isoclk_2/ugdc__isoclk_2.md) | isolation cell | 11.19 | 0.134 / 0.128 | 2.03 | - |
| [isoor_1](isoor_1/ugdc__isoor_1.md) | isolation cell | 7.99 | 0.113 / 0.167 | 1.97 | - |
| [isoor_2](isoor_2/ugdc__isoor_2.md) | isolation cell | 9.59 | 0.103 / 0.17 | 2.30 | - |
| [ls_hl_1](ls_hl_1/ugdc__ls_hl_1.md) | high-to-low level shifter | 9.59 | 0.0543 / 0.127 | 3.55 | <= 0.3 (sweep floor) |
| [ls_hl_2](ls_hl_2/ugdc__ls_hl_2.md) | high-to-low level shifter | 15.98 | 0.0565 / 0.115 | 5.08 | <= 0.3 (sweep floor) |
| [ls_lh_1](ls_lh_1/ugdc__ls_lh_1.md) | low-to-high level shifter | 12.79 | 0.137 / 0.322 | 6.36 | 0.74 |
| [ls_lh_2](ls_lh_2/ugdc__ls_lh_2.md) | low-to-high level shifter | 19.18 | 0.102 / 0.208 | 10.55 | 0.74 |
| [ls_lh_4](ls_lh_4/ugdc__ls_lh_4.md) | low-to-high level shifter | 25.57 | 0.0911 / 0.214 | 14.59 | 0.74 |
| [ls_lh_en_1](ls_lh_en_1/ugdc__ls_lh_en_1.md) | low-to-high level shifter | 20.78 | 0.172 / 0.376 | 7.00 | 0.76 |
| [ls_lh_en_2](ls_lh_en_2/ugdc__ls_lh_en_2.md) | low-to-high level shifter | 27.17 | 0.124 / 0.222 | 10.99 | 0.76 |
| [lsclk_lh_2](lsclk_lh_2/ugdc__lsclk_lh_2.md) | low-to-high level shifter | 19.18 | 0.347 / 0.344 | 4.35 | 0.76 |
| [lsclk_lh_4](lsclk_lh_4/ugdc__lsclk_lh_4.md) | low-to-high level shifter | 20.78 | 0.336 / 0.346 | 4.35 | 0.76 |
| [tap_vddl](tap_vddl/ugdc__tap_vddl.md) | well tap carrying the VDDL strap | 3.20 | - | - | - |
