current_design samref_seq

# CLOCK
# 4 MHz, the top of the sequencer's clock range
set period 250.0
create_clock -name clk -period $period [get_ports clk]
# Setup only, because on hold it would ask every short path for 1 ns of delay
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# load and code_in come from the microcontroller on the same clock; the
# outputs go to the trim switches and the comparator's switches
set_input_delay  [expr {0.2 * $period}] -clock clk [get_ports {cmp rst_n load code_in[*]}]
set_output_delay [expr {0.2 * $period}] -clock clk \
    [get_ports {trim[*] done cmp_on cmp_az cmp_ref cmp_latch}]

# The comparator and the reset are asynchronous, and each enters through its own
# two-flop synchroniser
set_false_path -from [get_ports {cmp rst_n}]
