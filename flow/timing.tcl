foreach lib $::env(FLOW_LIBS) { read_liberty $lib }
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)

set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# ON-CHIP VARIATION
set_timing_derate -early [expr {1.0 - $::env(FLOW_DERATE_PCT) / 100.0}]
set_timing_derate -late [expr {1.0 + $::env(FLOW_DERATE_PCT) / 100.0}]

# SLACK
report_units
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# DERATE READ BACK
# The worst setup and hold paths are timed again with the derate removed, so a derate the timer did not take
# reads as 1. A path from a register is compared on its whole arrival, clock tree included, because a short
# hold path's data delay alone is too small for the timer's single precision. A path from an input port
# leaves out the port's arrival, because input delays are not derated.
proc derated_delay {path_end} {
  set points [get_property $path_end points]
  set start [lindex $points 0]
  set delay [[lindex $points end] arrival]
  if {[[get_property $start pin] is_top_level_port]} {
    set delay [expr {$delay - [$start arrival]}]
  }
  return $delay
}

set worst {}
foreach {side name} {max late min early} {
  set path_end [lindex [find_timing_paths -path_delay $side -sort_by_slack] 0]
  if {$path_end eq ""} { error "no $side path to read the derate from" }
  set points [get_property $path_end points]
  lappend worst $side $name [get_property [lindex $points 0] pin] [get_property [lindex $points end] pin] \
    [derated_delay $path_end]
}

unset_timing_derate
foreach {side name from to derated} $worst {
  set path_end [lindex [find_timing_paths -path_delay $side -through $from -to $to] 0]
  if {$path_end eq ""} { error "the $side path is gone without the derate" }
  set plain [derated_delay $path_end]
  if {$plain <= 0} { error "the $side path has no delay to read the derate from" }
  puts "derate $name [format %.9f [expr {$derated / $plain}]] from [get_full_name $from] to [get_full_name $to]"
}
