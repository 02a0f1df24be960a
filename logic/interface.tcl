# Setup and hold times at the trim pins of the routed trim_ctrl, at one Liberty corner:
# sta -exit logic/interface.tcl with LIB and RESULTS set, as for slack.tcl
source [file join [file dirname [info script]] timing_setup.tcl]

# with the ports at the clock edge, a pin's setup time is the period less its setup
# slack, its hold time is its hold slack negated, and the period less the outputs' slack
# is their clock-to-output delay
set period [get_property [get_clocks trim_clk] period]
set_input_delay 0 -clock trim_clk [all_inputs -no_clocks]
foreach port {code we rst_n} {
  set pins [get_ports $port*]
  set setup [get_property [lindex [find_timing_paths -from $pins -path_delay max] 0] slack]
  set hold [get_property [lindex [find_timing_paths -from $pins -path_delay min] 0] slack]
  puts [format "%s setup_ns %.3f hold_ns %.3f" $port [expr {$period - $setup}] [expr {-$hold}]]
}
set_output_delay 0 -clock trim_clk [all_outputs]
set out [get_property [lindex [find_timing_paths -to [get_ports sel_n*] -path_delay max] 0] slack]
puts [format "sel_n clock_to_output_ns %.3f" [expr {$period - $out}]]
