# Sequencer timing constraints

current_design wigsa_seq

set clk_period 100.0
set io_delay [expr {0.2 * $clk_period}]

# Clock the sequencer at 10 MHz
create_clock -name clk -period $clk_period [get_ports clk]

# Budget the ports at a fifth of the period
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# Derate every delay by 5%
set_timing_derate -late 1.05
set_timing_derate -early 0.95
