###############################################################################
# Created by write_sdc
###############################################################################
current_design sequencer
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 2.5000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.5000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {rising_q[21]$_DFF_PN0_/CLK}] [get_ports {req}]
set_output_delay 0.2500 -clock [get_clocks {clk}] -clock_fall -max -add_delay -reference_pin [get_pins {rising_q[21]$_DFF_PN0_/CLK}] [get_ports {csl}]
set_load -pin_load 0.0200 [get_ports {csl}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {req}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
