# ------------------------------------------------------------------------------
# ts_testmode.sdc  Clocks and port delays of the test-mode counter
# ------------------------------------------------------------------------------

current_design ts_testmode

# ---------------------------------------------------------------- clocks
create_clock -name clk_ref -period 20 [get_ports clk_ref]
create_clock -name fring   -period 50 [get_ports fring]

# Every crossing is synchronised, and count is static while it is shifted out.
set_clock_groups -asynchronous -group clk_ref -group fring

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------- ports
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

set_input_delay  4 -clock clk_ref [get_ports {rst_n test_en}]
set_output_delay 4 -clock clk_ref [get_ports tdo]

# ---------------------------------------------------------------- margins
set_timing_derate -early 0.95
set_timing_derate -late  1.05
