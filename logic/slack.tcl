# Worst setup and hold slack of the routed trim_ctrl at one Liberty corner alone, with
# its parasitics and a 5% derate. Run by logic/flow_bench.py: sta -exit logic/slack.tcl
# with LIB and RESULTS set.
read_liberty $env(LIB)
read_verilog $env(RESULTS)/6_final.v
link_design trim_ctrl
read_sdc $env(RESULTS)/6_final.sdc
read_spef $env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
