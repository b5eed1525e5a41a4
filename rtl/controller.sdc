# SAR and DWA controller constraints

# clocks
# READY is the comparator's ready strobe. Decisions are about 20 ns apart, so
# we time it as a 20 ns clock that falls at mid-period.
create_clock -name CLK -period 781.25 [get_ports CLK]
create_clock -name READY -period 20 -waveform {0 10} [get_ports READY]
set_propagated_clock [all_clocks]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay 1.0 -clock READY [get_ports DATA]
set_output_delay 2.0 -clock READY [get_ports {DONE MUP MDN LUP LDN SEL*}]
set_output_delay 2.0 -clock CLK [get_ports {DOUT* RUN}]

# RST_N is asserted asynchronously and released through the two-flop synchronizer
set_input_delay 0.0 -clock CLK [get_ports RST_N]
set_false_path -from [get_ports RST_N]

# clock crossings
# The code is loaded by READY in Phi2 and read at the next CLK rise, at least
# 150 ns later. CLK clears the SAR while READY is idle, and the first READY
# fall comes 20 ns after CLK falls. Each crossing keeps a bound for setup and
# has no hold check.
set_max_delay 100 -ignore_clock_latency -from [get_clocks READY] -to [get_clocks CLK]
set_max_delay 10 -ignore_clock_latency -from [get_clocks CLK] -to [get_clocks READY]
set_false_path -hold -from [get_clocks READY] -to [get_clocks CLK]
set_false_path -hold -from [get_clocks CLK] -to [get_clocks READY]
