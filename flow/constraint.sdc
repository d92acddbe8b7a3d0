# trabrok_ctrl: 50 MHz on clk, VDDL = 1.2 V; every port meets the IP's own pins
current_design trabrok_ctrl

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set inputs  [list [get_ports rst_n] [get_ports en] [get_ports speed] [get_ports {trim_in[*]}]]
set outputs [list [get_ports core_on] [get_ports bias_fast] [get_ports cc_small] \
                  [get_ports ready] [get_ports {trim[*]}]]

# the IP's pins: driven by a kit buffer, each output loads a level shifter and its wire
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.010 $outputs
set_max_fanout 8 [current_design]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets from the registers' mean clock arrival: 20% of the period each way
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
