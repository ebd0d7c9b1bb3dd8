create_clock -name clock -period 1000 [get_ports {in[0]}]
set_clock_uncertainty -setup 0.2 [get_clocks clock]
set_clock_uncertainty -hold 0.05 [get_clocks clock]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation on cells and nets, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# outputs
# static levels to analog switches, needed 100 ns before the next edge, counted
# from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clock]
set_output_delay {*}$outside -max 100 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# reset and requests
# in[1] asserts asynchronously and is released through a two-flop synchroniser,
# and in[6:2] are sampled by their own first stage, so none of them has a
# relation to the clock. The input delay only gives them a start, their wires
# keep a bound of 1% of the period, and they have no hold or removal check.
set asynchronous [get_ports {in[1] in[2] in[3] in[4] in[5] in[6]}]
set_input_delay 0 -clock clock $asynchronous
set_max_delay 10 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
