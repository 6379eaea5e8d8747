set corner  $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

# DESIGN AT ONE CORNER
foreach lib $::env(FLOW_LIBS) { read_liberty $lib }
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
sta::set_recovery_removal_checks_enabled 1
source $::env(FLOW_SDC)

# POWER
# In lock fb runs at the reference rate, so the power figure gives it the reference's period.
if {$corner eq "typ"} {
  create_clock -name fb -period 20.0 [get_ports fb]
  set_propagated_clock [get_clocks fb]
  set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb]
  set_power_activity -global -activity 0.1 -clock [get_clocks ref_clk]
  set_power_activity -input -activity 0.1 -clock [get_clocks ref_clk]
  report_power > $reports/power_$corner.rpt
  set file [open $reports/power_$corner.rpt]
  set text [read $file]
  close $file
  if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> watts]} { error "no total in report_power" }
  puts "power_mw = [format %.3f [expr {$watts * 1e3}]]"
  exit
}

# TIMING
check_setup -verbose > $reports/check_setup_$corner.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > $reports/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical_$corner.rpt
# An unconstrained design reports a slack of about 1e30, which must not pass for a figure.
foreach {name side} {setup_slack -max hold_slack -min} {
  set slack [worst_slack $side]
  if {abs($slack) > 1e3} { error "$name: no constrained path" }
  puts "$name = [format %.4f $slack]"
}

# ROUTING
if {$corner eq "slow"} {
  puts "antenna_violations = [check_antennas -report_file $reports/antenna.rpt]"
  set unrouted 0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
      incr unrouted
      puts "unrouted: [$net getName]"
    }
  }
  puts "unrouted_nets = $unrouted"

  set cells 0
  set area 0.0
  foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER ENDCAP}} continue
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  }
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  puts "cells = $cells"
  puts "area_um2 = [format %.1f [expr {$area / $dbu / $dbu}]]"
}
