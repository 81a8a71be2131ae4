# pq_sequencer constraints

# Quench clock
create_clock -name clk_q -period 100 -waveform {0 40} [get_ports clk_q]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Delay line return
set_input_delay -clock clk_q -max 20 [get_ports q1_delayed]
set_input_delay -clock clk_q -min 0 [get_ports q1_delayed]

# Outputs to the analog blocks
set_output_delay -clock clk_q -max 20 [all_outputs]
set_output_delay -clock clk_q -min 0 [all_outputs]

# Asynchronous enable
# en has no timing relation to clk_q, and its release reaches a live D input
# only at the first synchroniser stage. It therefore keeps a bound in place of
# clocked checks and has no hold or removal check. The input delay only anchors
# the bound, and 30 ns leave 10 ns inside the macro after the outputs' 20 ns.
set_input_delay -clock clk_q 0 [get_ports en]
set_max_delay 30 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
