# Setup and hold times at the trim pins of the routed trim_ctrl, at one Liberty corner:
# sta -exit logic/interface.tcl with LIB and RESULTS set, as for slack.tcl
read_liberty $env(LIB)
read_verilog $env(RESULTS)/6_final.v
link_design trim_ctrl
read_sdc $env(RESULTS)/6_final.sdc
read_spef $env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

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
