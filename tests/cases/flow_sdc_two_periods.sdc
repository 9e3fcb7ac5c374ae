current_design samref_seq

set period 250.0
create_clock -name clk -period $period [get_ports clk]
set period 125.0
