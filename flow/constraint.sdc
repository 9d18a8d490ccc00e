current_design driqo_logic

set ref_period 6.25
set fdiv_period 2.5

# clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fdiv -period $fdiv_period [get_ports fdiv]

# Gray count into the ref domain
# The count reaches ref_clk only through the two-flop synchroniser, and the
# clocks are asynchronous to each other. Every bit must arrive within one fdiv
# period, so that a sample sees at most one bit in change.
set_max_delay $fdiv_period -from [get_clocks fdiv] -to [get_clocks ref_clk] -ignore_clock_latency
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks ref_clk]

# rst_n into the fdiv domain
# Reset holds div_rst_n low, so the MMD is in reset and fdiv is still when
# rst_n is released.
set_false_path -from [get_clocks ref_clk] -to [get_clocks fdiv]

# ports
# Neighbours are registered on ref_clk. Inputs arrive by 20% of the period
# and outputs leave 20% for the next stage.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_load 0.01 [all_outputs]
set_input_delay -clock ref_clk -max [expr 0.2 * $ref_period] $inputs
set_input_delay -clock ref_clk -min 0.1 $inputs
set_output_delay -clock ref_clk -max [expr 0.2 * $ref_period] [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
