current_design lansi_ctrl

create_clock -name clk -period 250.0 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# 5% derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The comparators latch at the clock fall and set the digit about 10 ns later,
# so DIG_LO and DIG_HI are launched by the falling edge, with 20 ns allowed.
set_input_delay 50.0 -clock clk [get_ports {rst_n test tstage[*]}]
set_input_delay 20.0 -clock clk -clock_fall [get_ports {dig_lo dig_hi}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# The phases cell times the switches from these outputs, so each must settle
# within 5 ns of the clock edge that moves it. SAMP_A and SAMP_B move at both edges.
set_max_delay 5.0 -to [all_outputs]
set_load 0.02 [all_outputs]

# once the tree is built the flow reads these constraints again, with the tree's own delays
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
