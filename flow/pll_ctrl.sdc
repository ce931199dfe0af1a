# clocks
create_clock -name REF -period 25.0 [get_ports ref_clk]

# FB at its fastest, the ring's top at ff_cold (2085 MHz) divided by the smallest N of 14
create_clock -name FB -period 6.7 [get_ports fb]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port electrical
set inputs [list [get_ports rst_n] [get_ports address*] [get_ports write_data*] [get_ports write] \
    [get_ports duty_compare]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $inputs [get_ports ref_clk] [get_ports fb]]
set_load 0.01 [all_outputs]

# register port and outputs
# The host is assumed to launch address, write_data and write on REF and to capture read_data on REF, each side taking
# up to 10 ns of the 25 ns cycle. The controls to pll_core get the same budget. A minimum of 0 leaves the ports no
# hold credit from the host.
set port_inputs [list [get_ports address*] [get_ports write_data*] [get_ports write]]
set_input_delay -clock REF -max 10.0 $port_inputs
set_input_delay -clock REF -min 0.0 $port_inputs
set_output_delay -clock REF -max 10.0 [all_outputs]
set_output_delay -clock REF -min 0.0 [all_outputs]

# asynchronous reset
# rst_n reaches only the reset synchronisers, reset_meta then reset_n on REF and fb_reset_meta then fb_reset_n on FB.
# Its release is therefore bounded rather than timed, and the synchronised resets keep their recovery and removal
# checks.
set_input_delay -clock REF 0.0 [get_ports rst_n]
set_max_delay 6.7 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# duty comparator
# The duty block's latch can resolve late near balance, so OUT is taken as asynchronous to REF. It enters the two-flop
# synchroniser duty_compare_meta, duty_compare_sync, and its input delay on REF places it under the REF to *_meta
# bound below.
set_input_delay -clock REF 0.0 [get_ports duty_compare]

# clock crossings
# REF and FB are asynchronous. The band search's window request and the monitor's request cross to FB, and fb_open
# and monitor_open cross back to REF, each into a two-flop synchroniser (*_meta, then *_sync). Only the first stage
# can go metastable, and its input is bounded by one FB period. The FB counts cross as held data: measure_count,
# monitor_count and monitor_flag load them two REF cycles after the open flag fell, and the count stopped one FB cycle
# before that, so these paths are bounded by one REF period. None of them is timed against the other clock's edge.
# Any other path between the clocks stays timed and shows as a failure.
set meta [get_pins {*_meta*/D}]
set held [get_pins {measure_count*/D monitor_count*/D monitor_flag*/D}]
set_max_delay 6.7 -ignore_clock_latency -from [get_clocks REF] -to $meta
set_max_delay 6.7 -ignore_clock_latency -from [get_clocks FB] -to $meta
set_max_delay 25.0 -ignore_clock_latency -from [get_clocks FB] -to $held
set_false_path -hold -from [get_clocks REF] -to $meta
set_false_path -hold -from [get_clocks FB] -to [concat $meta $held]
