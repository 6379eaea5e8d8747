current_design pll_logic

# CLOCKS
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# fb's period is that of the fastest divider output at the logic, with a margin: 125.8 MHz in the band
# search at ff_cold, N = 10 (bench blocks, fb_max_mhz).
set fb_period 7.0
create_clock -name fb -period $fb_period [get_ports fb]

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

# signoff's own SDC procedures, found by flow/run.sh beside the installed signoff
source $::env(SIGNOFF_SDC)
set outside [at_mean_arrival ref_clk]
set_input_delay  {*}$outside -max 4.0 $inputs
set_input_delay  {*}$outside -min 0.2 $inputs
set_output_delay {*}$outside -max 4.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# rst_n clears the reset synchroniser alone, whose two stages take its release into ref_clk.
set_false_path -from [get_ports rst_n]

# CROSSINGS
# Both Gray counts (ref_watch's into fb, band_search's into ref_clk) are held to one fb period from
# their launching register, clock latency left out, so that no bit can land a whole code after another.
# Hold between the two unrelated clocks has no meaning and is not checked.
set gray_into_fb  [get_pins u_ref_watch.meta*/D]
set gray_into_ref [get_pins u_band_search.gray_sampled*/D]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks ref_clk] -to $gray_into_fb
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to $gray_into_ref
set_false_path -hold -from [get_clocks ref_clk] -to $gray_into_fb
set_false_path -hold -from [get_clocks fb] -to $gray_into_ref

# absent sets the hold pair at once and is released through its two ref_clk stages, so a recovery or
# removal check against ref_clk, which is unrelated to fb, means nothing. Its path on through gone is
# cut as well, because absent only rises once ref_clk has stopped.
set_false_path -from [get_cells u_ref_watch.absent*] -to [get_clocks ref_clk]

# rst_sync_n releases the fb registers at any point of fb's cycle, so their recovery and removal are
# not checked against ref_clk either. The first fb count can be one edge off, which does no harm
# because its readers only take differences.
set_false_path -from [get_cells rst_sync_n*] -to [get_clocks fb]
