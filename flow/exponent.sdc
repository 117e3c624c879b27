# =============================================================================
# exponent.sdc
# Clocks, port delays and derate of the exponent assembly
# =============================================================================

current_design exponent

# clocks
set clk_period 250.0
create_clock -name phi1 -period $clk_period -waveform {2.0 121.0}   [get_ports phi1]
create_clock -name phi2 -period $clk_period -waveform {127.0 246.0} [get_ports phi2]
set_clock_uncertainty 0.1 [all_clocks]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# decisions
# Each held latch settles 5 ns after its phase falls and may start to change at
# the next strobe, 2 ns before that phase falls again.
set_input_delay -max  5.0 -clock phi1 -clock_fall [get_ports {g1 g3}]
set_input_delay -min -2.0 -clock phi1 -clock_fall [get_ports {g1 g3}]
set_input_delay -max  5.0 -clock phi2 -clock_fall [get_ports g2]
set_input_delay -min -2.0 -clock phi2 -clock_fall [get_ports g2]
set_driving_cell -lib_cell sg13g2_buf_2 [get_ports {g1 g2 g3}]

# The reset is asynchronous and is held over several periods, so its release
# gets no timing of its own.
set_false_path -from [get_ports rst_n]

# outputs
# exp and valid are read 20 ns after phi2 falls, and may change right after it.
set_output_delay -max [expr {$clk_period - 20.0}] -clock phi2 -clock_fall [get_ports {exp[*] valid}]
set_output_delay -min 0.0 -clock phi2 -clock_fall [get_ports {exp[*] valid}]
set_load 0.02 [get_ports {exp[*] valid}]
