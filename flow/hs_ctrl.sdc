# hs_ctrl constraints for the ORFS flow
source /opt/signoff/sdc.tcl

# Clocks
# The rings run near 60 MHz at ff_hot on the drawn core. We time them at 100 MHz, the top of the
# ring budget, so that a faster ring on a later layout stays inside what was closed here.
set clk_period 62.5
set ring_period 10.0

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name ck_bleed -period $ring_period [get_ports ck_bleed]
create_clock -name ck_ref -period $ring_period [get_ports ck_ref]
create_clock -name ck_div -period $ring_period [get_ports ck_div]

# Ring clocks and CLK are unrelated oscillators. The window select enters each ring domain through
# one flop on the ring's falling edge, whose output reaches only the ring's own clock gates half a
# period later. The acknowledge returns through two CLK flops, and the counts are read while the
# counter that drives them is held, so no path between the groups is timed. The watchdog's top
# counter bits reach alarm_set without CLK by design. rst_n is released on a CLK edge and is timed
# against CLK alone.
set_clock_groups -name ring_domains -asynchronous \
  -group [get_clocks clk] -group [get_clocks ck_bleed] -group [get_clocks ck_ref] \
  -group [get_clocks ck_div]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates of the slow and fast corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set data_inputs [get_ports rst_n]
set data_outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $data_outputs

# Port budgets
# rst_n comes from the release flop of hs_alarm on the same CLK edge, and the outputs go to
# kit buffers in front of the slices and to the alarm flop. Both sides get a fifth of the period.
set port_budget [expr {0.2 * $clk_period}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $port_budget $data_inputs
set_input_delay {*}$outside -min 0.0 $data_inputs
set_output_delay {*}$outside -max $port_budget $data_outputs
set_output_delay {*}$outside -min 0.0 $data_outputs
