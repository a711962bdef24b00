# ==========================================================================
# crivreg_seq.sdc - sequencer constraints: 12 MHz clock, asynchronous inputs
# ==========================================================================
current_design crivreg_seq

# ---- clock: 8 to 12 MHz, timed at 12 ----
create_clock -name clk -period 83.3 [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
# once the tree is built (the flow and the figures set clock_tree_built)
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---- ports: drivers, loads, limits ----
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# ---- 5 % derate, early and late ----
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- asynchronous inputs ----
# EN and BIAS_OK enter through two synchronising flops, RST_N is an
# asynchronous clear: a bound on their wires, no hold check.
set async_in [get_ports {EN BIAS_OK RST_N}]
set_input_delay 0 -clock clk $async_in
set_max_delay 20 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# ---- outputs: enables to the core, READY to the SoC ----
set_output_delay -max 10 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
