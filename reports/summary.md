# ugdomaincross cell summary

Written by `make` (ugdc summary); DRC 'taps' is the cell between two sky130_fd_sc_hs__tapvpwrvgnd_1, 'array' the two-row abutment array with itself, flipped, and kit cells.

| cell | area um^2 | Magic DRC (taps / array) | KLayout DRC (taps / array) | LVS |
|---|---|---|---|---|
| ls_lh_1 | 12.79 | 0 / 0 errors | 0 / 0 errors | match |
| tap_vddl | 3.20 | 0 / 0 errors | 0 / 0 errors | match |
