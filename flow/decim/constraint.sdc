current_design sinc3_decimator

# 2.048 MHz on clkd, in ns
set clk_period 488.28125
create_clock -name clkd -period $clk_period [get_ports clkd]
set_clock_uncertainty -setup 0.5 [get_clocks clkd]
set_clock_uncertainty -hold 0.05 [get_clocks clkd]
set_clock_transition 0.5 [get_clocks clkd]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clkd]
}

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# bs changes in the first half of the cycle and is taken on the falling edge, so the minimum is
# 0 ns, which holds at every corner
set_input_delay -clock clkd -max 50 [get_ports bs]
set_input_delay -clock clkd -min 0 [get_ports bs]

# rst_n is asynchronous and meets the two-stage synchroniser, so it gets a bound and no hold check
set_max_delay 20 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# the reader takes data and valid on the next rising edge of clkd
set_output_delay -clock clkd -max 100 [all_outputs]
set_output_delay -clock clkd -min 0 [all_outputs]
