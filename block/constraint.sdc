# The clock is defined where it enters, in the VDDL domain, so every clock path is
# timed through the clock level shifter (u_ls_clk) and CTS builds the tree after it.
current_design ugdc_block

set clk_period 5.0
set clk_io_pct 0.2

create_clock -name core_clock -period $clk_period [get_ports clk_l]

set_input_delay  [expr $clk_period * $clk_io_pct] -clock core_clock [get_ports d_l*]
set_output_delay [expr $clk_period * $clk_io_pct] -clock core_clock [all_outputs]
