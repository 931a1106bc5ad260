# One corner of the routed logic: its Liberty, the flow's parasitics and the project's SDC after the tree.
foreach name {IMACAL_LIBERTY IMACAL_ODB IMACAL_SPEF IMACAL_SDC} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "corner_timing: $name is unset or unreadable"
    exit 1
  }
}

set sta_recovery_removal_checks_enabled 1
read_liberty $::env(IMACAL_LIBERTY)
read_db $::env(IMACAL_ODB)
read_spef $::env(IMACAL_SPEF)

set ::clock_tree_built 1
source $::env(IMACAL_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# WORST SLACK
foreach {side name} {max setup min hold} {
  set slack [sta::worst_slack_cmd $side]
  if {$slack > 1e10} {
    puts stderr "corner_timing: no constrained $name path"
    exit 1
  }
  puts [format "%s_slack_ns = %.4f" $name [sta::time_sta_ui $slack]]
}

# CELLS AND UNROUTED NETS
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if {![[$inst getMaster] isFiller]} { incr cells }
}
puts "cells = $cells"
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted_nets = $unrouted"

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
exit 0
