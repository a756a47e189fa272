# Inputs (VDDL domain) on the left edge, next to the crossing column; outputs on the right.
set_io_pin_constraint -pin_names {clk_l d_l[*]} -region left:*
set_io_pin_constraint -pin_names {q[*]} -region right:*
