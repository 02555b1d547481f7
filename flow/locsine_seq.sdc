current_design locsine_seq

set period 3.125

create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]

# each output drives two 1/0.13 um switch gates in the transconductor, a few fF, and up to about
# 100 um of wire; the last 0.5 ns of every step is left to the switches to settle the unit inputs
set_load 0.02 [all_outputs]

# output budgets count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 0.5 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n is asynchronous. Its release may meet any clock edge, because the first edge after reset
# loads zeros everywhere except phase[0], so the bound only keeps the reset net within one cycle.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
