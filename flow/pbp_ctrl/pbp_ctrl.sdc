# pbp_ctrl timing constraints

current_design pbp_ctrl

# 50 kHz clock from the always-on domain
set period 20000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# forwarded clock to pbp_clkgen
create_generated_clock -name clk_gated -source [get_ports clk] -combinational [get_ports clk_gated]

# port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# registered outputs
# The bank enables decode the code register and move only under reset.
set registered [get_ports {rst rst_b clk_en bank1 bank1_b bank2 bank2_b bank3 bank3_b}]
set_output_delay -max [expr {0.2 * $period}] -clock clk $registered
set_output_delay -min 0.0 -clock clk $registered

# asynchronous enable
# en has no launching edge. It clears every flip-flop, feeds the first stage of
# the synchroniser, gates the clock and drives pd directly. The zero input delay
# only gives its paths a start, and the 5 ns bound keeps all of them within a
# small part of one period. Hold, removal and the gating hold are false.
set_input_delay 0.0 -clock clk [get_ports en]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# asynchronous code
# fsel has no timing relation to clk and feeds only the first stage of its
# two-flop synchroniser, so every path from it is false.
set_false_path -from [get_ports {fsel[*]}]

# 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
