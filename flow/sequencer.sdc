current_design sequencer

# CLOCK
create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ON-CHIP VARIATION
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PORTS
# Each output drives a level shifter's input, about 20 fF with its wire.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk rst_n test}]
set_load 0.02 [all_outputs]

set_input_delay -clock clk -max 50 [get_ports {rst_n test}]
set_input_delay -clock clk -min 0 [get_ports {rst_n test}]
set_output_delay -clock clk -max 50 [get_ports {rs sn2 sense_en test_en test_pol}]
set_output_delay -clock clk -min 0 [get_ports {rs sn2 sense_en test_en test_pol}]

# REFRESH
# REFRESH is gated by the low half of CLK, so CLK reaches this port through one gate. These
# output delays time that path as data launched by the clock source, the falling edge of CLK
# for the rise of REFRESH and the rising edge for its fall. They time the gate's registered
# inputs as well.
set_output_delay -clock clk -max 50 [get_ports refresh]
set_output_delay -clock clk -min 0 [get_ports refresh]
