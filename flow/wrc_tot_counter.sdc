# wrc_tot_counter constraints for the flow and its final timing

set clock_period 25.0
set crossing_bound [expr {0.2 * $clock_period}]
set io_delay [expr {0.2 * $clock_period}]

# Clocks
create_clock -name CLK -period $clock_period [get_ports CLK]

# DOUT clocks the catch flag alone. The counter cannot tell two rising edges
# apart within one CLK period, so that is taken as their closest spacing.
create_clock -name DOUT -period $clock_period [get_ports DOUT]

# Crossings
# CLK and DOUT are asynchronous. Instead of a clock group, every path between
# them is held to a fifth of the CLK period and gets no hold check. The catch
# flag and the sampled DOUT thus reach their first synchroniser stages within
# 5 ns of the DOUT edge, far inside the one period of skew that the flag's
# extra stage allows for.
set_max_delay -ignore_clock_latency $crossing_bound -from [get_clocks DOUT] -to [get_clocks CLK]
set_max_delay -ignore_clock_latency $crossing_bound -from [get_clocks CLK] -to [get_clocks DOUT]
set_false_path -hold -from [get_clocks DOUT] -to [get_clocks CLK]
set_false_path -hold -from [get_clocks CLK] -to [get_clocks DOUT]

# Inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# CLEAR enters the counter with no synchroniser, so it must come from CLK's
# domain and is timed as such.
set_input_delay -clock CLK -max $io_delay [get_ports CLEAR]
set_input_delay -clock CLK -min 0 [get_ports CLEAR]

# EN and RANGE enter through synchronisers, and EN also clears the catch flag.
# RST_N can be released at any phase of CLK, because on the first edge after
# it every register is a first synchroniser stage or loads its reset value
# again. All three get the crossing bound and no hold check. Their zero input
# delay only names CLK as their clock, which the bound then overrides.
set async_inputs [get_ports {RST_N EN RANGE}]
set_input_delay -clock CLK 0 $async_inputs
set_max_delay -ignore_clock_latency $crossing_bound -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs
set_load 0.01 [all_outputs]
set_output_delay -clock CLK -max $io_delay [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]

# Derate
set_timing_derate -late 1.05
set_timing_derate -early 0.95
