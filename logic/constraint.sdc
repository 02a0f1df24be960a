# trim_ctrl: the trim clock at 10 MHz, a configuration bus, with 20% of the period
# of input and output delay
current_design trim_ctrl

set clk_period 100.0
set clk_io_pct 0.2

create_clock -name trim_clk -period $clk_period [get_ports clk]

set_input_delay [expr {$clk_period * $clk_io_pct}] -clock trim_clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock trim_clk [all_outputs]
