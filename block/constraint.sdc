# The clock is defined where it enters, in the VDDL domain, so every clock path is
# timed through a clock level shifter (u_ls_clk to the flip-flops, u_ls_fwd to the
# forwarded clock clk_o) and CTS builds the tree after u_ls_clk. clk_l and clkf_l carry
# the same clock (two ports so that each VDDL clock net has one sink: see ugdc_block.v).
current_design ugdc_block

set clk_period 5.0
set clk_io_pct 0.2

create_clock -name core_clock -period $clk_period [get_ports {clk_l clkf_l}]

set_input_delay  [expr $clk_period * $clk_io_pct] -clock core_clock [get_ports {d_l* ls_sleep iso_sleep_b}]
# iso_sleep gates the forwarded clock (isoclk_2: SLEEP may change only while CLK is low):
# it is launched off the falling edge
set_input_delay  [expr $clk_period * $clk_io_pct] -clock core_clock -clock_fall [get_ports iso_sleep]
set_output_delay [expr $clk_period * $clk_io_pct] -clock core_clock [all_outputs]
