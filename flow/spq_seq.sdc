# ==============================================================================
# spq_seq.sdc  Sequencer constraints, 100 MHz tester clock
# ==============================================================================
current_design spq_seq

# Clock
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Ports
set tester_inputs [get_ports {rst_n start settle[*]}]
set outputs       [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 $outputs

set_input_delay  -clock clk -max 2.0 $tester_inputs
set_input_delay  -clock clk -min 0.1 $tester_inputs
set_output_delay -clock clk -max 2.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# The comparator flag has no timing relation to the clock and is sampled by
# two flops, so only its wire to the first flop is bounded, and it has no hold.
set_input_delay -clock clk 0.0 [get_ports flag]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports flag]
set_false_path -hold -from [get_ports flag]
