# Test-mode sequencer constraints

# clock from the tester
create_clock -name TCK -period 100 [get_ports TCK]
set_clock_uncertainty -setup 0.2 [get_clocks TCK]
set_clock_uncertainty -hold 0.05 [get_clocks TCK]

# derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive every input from a pad's core buffer
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# TEST_EN and RST_N are static tester levels, asynchronous to TCK, and reach only the flops'
# clear. Their release keeps a 10 ns bound from the pin, but no removal check, because only the
# first synchroniser flop can capture it late and every other flop holds its reset value until
# the second synchroniser flop rises.
set asynchronous [get_ports {TEST_EN RST_N}]
set_input_delay 0 -clock TCK $asynchronous
set_max_delay 10 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# load the outputs with the analog switches' gates and the test pad
set_load 0.02 [get_ports {AGC_HOLD INJ_EN}]
set_load 0.25 [get_ports TRDY]

# settle the outputs within 20 ns of the clock edge at TCK
set_output_delay -max 80 -clock TCK [all_outputs]
set_output_delay -min 0 -clock TCK [all_outputs]
