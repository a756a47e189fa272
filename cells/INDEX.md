# ugdc cell index

One line per cell; figures at tt (quoted slew and load), minimum VDDL at ss. Written by `make datasheets`.

| cell | what | area um^2 | rise / fall ns (tt) | input cap fF | min VDDL V (ss) |
|---|---|---|---|---|---|
| [fill_vddl](fill_vddl/ugdc__fill_vddl.md) | filler carrying the VDDL strap | 1.60 | - | - | - |
| [ls_lh_1](ls_lh_1/ugdc__ls_lh_1.md) | low-to-high level shifter | 12.79 | 0.138 / 0.322 | 6.33 | 0.74 |
| [tap_vddl](tap_vddl/ugdc__tap_vddl.md) | well tap carrying the VDDL strap | 3.20 | - | - | - |
