# ==============================================================================
# sequencer.sdc        timing constraints of the wake-up sequencer
# ==============================================================================
current_design sequencer

# clock
set period 200.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay

# outputs
# The clock generator samples clk_en on the rising edge of clk, half a period
# after the flops launch it, and the bias and the outside read their inputs
# no sooner.
set outputs [get_ports {bias_pd clk_en ready}]
set_output_delay -clock clk -max  20.0 $outputs
set_output_delay -clock clk -min  -2.0 $outputs

# power-down input
# pd is asynchronous to clk, so its input delay only gives its paths a start.
set_input_delay -clock clk 0.0 [get_ports pd]

# pd has no hold or removal check, since the synchroniser's first flop takes
# its release at any time and every other flop leaves reset holding its value.
set_false_path -hold -from [get_ports pd]

# The release must still reach every flop within a tenth of the period, well
# inside the cycle that the synchroniser adds.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports pd] -to [all_registers]
