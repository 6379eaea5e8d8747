current_design pll_logic

# CLOCKS
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# fb clocks the band search's Gray counter. Its period is that of the fastest divider output the open
# loop can give (about 1.2 GHz / 10).
create_clock -name fb -period 8.0 [get_ports fb]

# The Gray count is the only word that crosses from fb to ref_clk, through a register on ref_clk's
# fall, so no path between the two clocks is timed.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs  [get_ports {rst_n q addr[*] wdata[*] we}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set_input_delay  {*}$outside -max 4.0 $inputs
set_input_delay  {*}$outside -min 0.2 $inputs
set_output_delay {*}$outside -max 4.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# rst_n clears the reset synchroniser alone, whose two stages take its release into ref_clk.
set_false_path -from [get_ports rst_n]
