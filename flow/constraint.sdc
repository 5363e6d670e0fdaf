# ---------------------------------------------------------------------------
# constraint.sdc      sequencer clock, ports and derate
# ---------------------------------------------------------------------------

current_design sequencer

# ---------------------------------------------------------------------------
# clock
# ---------------------------------------------------------------------------
set clk_period 2.5
create_clock -name clk -period $clk_period [get_ports clk]

# ---------------------------------------------------------------------------
# derate
# ---------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# port drive and load
# ---------------------------------------------------------------------------
set inputs  [get_ports {rst_n req we row[*]}]
set outputs [all_outputs]

# Each output drives the kit-cell buffers of one control line and their wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load         0.02 $outputs

# ---------------------------------------------------------------------------
# port budgets
# ---------------------------------------------------------------------------
# Port delays count from the registers' mean clock arrival once the tree is
# built, so the tree's latency is not charged to the ports.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# inputs, 20 % of the period after the rising edge
set_input_delay  {*}$outside -max 0.5  $inputs
set_input_delay  {*}$outside -min 0.0  $inputs

# The outputs change on both edges, so each is held to both. A level
# launched on one edge must settle 20 % of the half period before the other.
set_output_delay {*}$outside -max 0.25 $outputs
set_output_delay {*}$outside -min 0.0  $outputs
set_output_delay {*}$outside -clock_fall -add_delay -max 0.25 $outputs
set_output_delay {*}$outside -clock_fall -add_delay -min 0.0  $outputs
