# the routed trim_ctrl at one Liberty corner, with its parasitics and a 5% derate
read_liberty $env(LIB)
read_verilog $env(RESULTS)/6_final.v
link_design trim_ctrl
read_sdc $env(RESULTS)/6_final.sdc
read_spef $env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
