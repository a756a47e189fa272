# ugdc cell index

One line per cell; figures at tt (quoted slew and load), minimum VDDL at ss. Written by `make datasheets`.

| cell | what | area um^2 | rise / fall ns (tt) | input cap fF | min VDDL V (ss) |
|---|---|---|---|---|---|
| [fill_vddl](fill_vddl/ugdc__fill_vddl.md) | filler carrying the VDDL strap | 4.80 | - | - | - |
| [isoand_1](isoand_1/ugdc__isoand_1.md) | isolation cell | 7.99 | 0.125 / 0.14 | 1.80 | - |
| [isoand_2](isoand_2/ugdc__isoand_2.md) | isolation cell | 9.59 | 0.129 / 0.129 | 2.09 | - |
| [isoclk_2](isoclk_2/ugdc__isoclk_2.md) | isolation cell | 11.19 | 0.134 / 0.129 | 2.03 | - |
| [isoor_1](isoor_1/ugdc__isoor_1.md) | isolation cell | 7.99 | 0.114 / 0.167 | 1.97 | - |
| [isoor_2](isoor_2/ugdc__isoor_2.md) | isolation cell | 9.59 | 0.104 / 0.17 | 2.30 | - |
| [ls_hl_1](ls_hl_1/ugdc__ls_hl_1.md) | high-to-low level shifter | 9.59 | 0.0544 / 0.128 | 3.55 | 0.3 |
| [ls_hl_2](ls_hl_2/ugdc__ls_hl_2.md) | high-to-low level shifter | 15.98 | 0.057 / 0.116 | 5.08 | 0.3 |
| [ls_lh_1](ls_lh_1/ugdc__ls_lh_1.md) | low-to-high level shifter | 12.79 | 0.137 / 0.322 | 6.33 | 0.74 |
| [ls_lh_2](ls_lh_2/ugdc__ls_lh_2.md) | low-to-high level shifter | 19.18 | 0.103 / 0.208 | 10.51 | 0.74 |
| [ls_lh_4](ls_lh_4/ugdc__ls_lh_4.md) | low-to-high level shifter | 25.57 | 0.0918 / 0.214 | 14.52 | 0.74 |
| [ls_lh_en_1](ls_lh_en_1/ugdc__ls_lh_en_1.md) | low-to-high level shifter | 20.78 | 0.172 / 0.376 | 6.97 | 0.76 |
| [ls_lh_en_2](ls_lh_en_2/ugdc__ls_lh_en_2.md) | low-to-high level shifter | 27.17 | 0.124 / 0.222 | 10.94 | 0.76 |
| [tap_vddl](tap_vddl/ugdc__tap_vddl.md) | well tap carrying the VDDL strap | 3.20 | - | - | - |
