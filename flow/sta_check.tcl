# Read the kit's hs Liberty and ours, link a netlist that puts each of our cells between
# two hs buffers, and report the worst path through every arc of every cell.
# Set by the caller (ugdc.sta): kit_lib, ugdc_libs, netlist, top, arcs {{inst from to} ...}
read_liberty $kit_lib
foreach lib $ugdc_libs {
    read_liberty $lib
}
read_verilog $netlist
link_design $top
# no real clock: a virtual one so input and output delays make constrained paths
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
foreach arc $arcs {
    lassign $arc inst from to
    puts "UGDC_ARC $inst $from $to"
    report_checks -through [get_pins $inst/$from] -through [get_pins $inst/$to] -digits 4
}
puts "UGDC_DONE"
