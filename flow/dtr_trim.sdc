source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
# clk and cmp arrive through the down-shifters and rst_n from the rail-good detector, and inv_1
# stands in for their output inverters. Every output drives an up-shifter input, about 7 fF of
# 5 V gate, over 100 um of met2 (10 fF).
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# PORT BUDGETS
set outside [at_mean_arrival clk]

# cmp can change only after cmp_clk rises, which takes a falling edge, the up-shifter, the
# comparator and the down-shifter. The SR latch behind the comparator then holds it.
set_input_delay {*}$outside -clock_fall -max 40 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 2 [get_ports cmp]

# Outputs leave 10 ns for the up-shifters, which take 5 ns at most.
set_output_delay {*}$outside -max 10 [get_ports {code[*] search ready}]
set_output_delay {*}$outside -min 0 [get_ports {code[*] search ready}]

# cmp_clk is launched on the falling edge, so its budget counts from that edge.
set_output_delay {*}$outside -clock_fall -max 10 [get_ports cmp_clk]
set_output_delay {*}$outside -clock_fall -min 0 [get_ports cmp_clk]

# ASYNCHRONOUS RESET
# rst_n comes from the rail-good detector with no synchronizer. Its release is bounded to a
# tenth of the period and has no hold check, because a release beside an edge costs one clock.
# The input delay only gives the port a clock, and the bound replaces its recovery check.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay 25 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
