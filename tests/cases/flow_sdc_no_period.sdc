current_design samref_seq

create_clock -name clk -period 250.0 [get_ports clk]
