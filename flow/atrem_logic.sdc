current_design atrem_logic

set word_period 10.0
set half_period 5.0

# clocks
# wclk is clk200 divided by two in the same chain, and each wclk edge follows a rising clk200 edge.
# The gearbox crossing is therefore timed as a synchronous path from wclk to the next clk200 edge,
# with its hold at the edge both share, and has no exception.
create_clock -name clk200 -period $half_period [get_ports clk200]
create_clock -name wclk -period $word_period [get_ports wclk]

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# wclk rises 0.23, 0.29 and 0.37 ns after clk200 at the slice's pins at ff, tt and ss (the lane's
# prerun). The lag shortens the crossing's setup, so 0.4 ns is added to its setup uncertainty, and it
# only adds to the crossing's hold margin.
set_clock_uncertainty -from [get_clocks wclk] -to [get_clocks clk200] -setup 0.5
set_clock_uncertainty -from [get_clocks wclk] -to [get_clocks clk200] -hold 0.05

# divider edges
set_input_transition 0.15 [get_ports {wclk clk200}]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports on wclk
# rst_n is asserted asynchronously but released on wclk, so its release is timed like any input.
# div_reset is rst_n through one gate and the slice releases the divider on ck, so the word budget
# only bounds the gate's delay.
set word_inputs [all_inputs -no_clocks]
set word_outputs [get_ports {reg_rdata[*] tap[*] trim[*] dcc[*] park zcal_en cmp_sel[*] cmp_swap cmp_strobe div_reset}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $word_inputs
set_input_delay -clock wclk -max [expr 0.3 * $word_period] $word_inputs
set_input_delay -clock wclk -min 0.0 $word_inputs
set_output_delay -clock wclk -max [expr 0.3 * $word_period] $word_outputs
set_output_delay -clock wclk -min 0.0 $word_outputs

# data16 to ser16, which takes it on the next rising clk200
set_output_delay -clock clk200 -max 1.0 [get_ports {data16[*]}]
set_output_delay -clock clk200 -min 0.0 [get_ports {data16[*]}]

# boundary loads
set_load 0.01 [all_outputs]
