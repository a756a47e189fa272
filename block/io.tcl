# VDDL-domain inputs and the VPWR enables on the left edge, beside the low-to-high shifters'
# VDDL column; every output on the right, beside the isolation cells' column.
set_io_pin_constraint -pin_names {clk_l clkf_l d_l[*] ls_sleep iso_sleep iso_sleep_b} -region left:*
set_io_pin_constraint -pin_names {q[*] clk_o q_l[*]} -region right:*
