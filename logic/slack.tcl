# Worst setup and hold slack of the routed trim_ctrl at one Liberty corner alone. Run by
# logic/flow_bench.py: sta -exit logic/slack.tcl with LIB and RESULTS set.
source [file join [file dirname [info script]] timing_setup.tcl]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
