set results $::env(FLOW_RESULTS)
set work $::env(FLOW_WORK)
set stdcell_lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# corners
define_corners slow fast
read_liberty -corner slow $stdcell_lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $stdcell_lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb

# The SDC comes before the SPEF, because a load set after the SPEF is timed wrongly.
read_sdc [file join [file dirname [info script]] constraint.sdc]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

# the sign-off derate, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# timing
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
report_worst_slack -max
report_worst_slack -min

# setup, recovery and gating checks are max paths, hold and removal min paths
set setup_slack [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold_slack [expr {[sta::worst_slack_cmd min] * 1e9}]
set worst_slack [expr {min($setup_slack, $hold_slack)}]

# a design without constrained paths has infinite slack
if {abs($worst_slack) > 1e6} {
  error "no constrained path: worst slack $worst_slack ns"
}

# electrical checks at each corner
# report_check_types must come before the violation counters, which crash on a fresh
# session. The counters, taken over both corners, only confirm the parsed reports.
set electrical 0
foreach corner {slow fast} {
  set report $work/checks_$corner.rpt
  report_check_types -scenes $corner -max_slew -max_capacitance -max_fanout -violators > $report
  set file [open $report]
  set text [read $file]
  close $file
  puts $text
  incr electrical [regexp -all -line {\(VIOLATED\)\s*$} $text]
}
set counted [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]
if {($counted > 0) != ($electrical > 0)} {
  error "slew, capacitance and fanout reports show $electrical violations, the counters $counted"
}

# antenna and routing rules on the final layout, filler cells included
set antenna [check_antennas -report_file $work/antennas.rpt]
if {![string is integer -strict $antenna]} {
  error "check_antennas gave no count: '$antenna'"
}
drt::check_drc -output_file $work/drc.rpt
set block [ord::get_db_block]
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} {
  error "check_drc left no DRC markers"
}
set drc [$category getMarkerCount]
set file [open $work/drc.rpt]
set listed [regexp -all -line {^\s*violation type} [read $file]]
close $file
if {$listed != $drc} {
  error "the DRC report lists $listed violations, the markers $drc"
}

# size without filler cells
set cells 0
set area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set area [expr {$area / double([$block getDbUnitsPerMicron]) ** 2}]

puts "setup slack $setup_slack ns, hold slack $hold_slack ns"
puts "drc $drc, antenna $antenna, slew, capacitance and fanout $electrical"

# violations sum the routing DRC markers, the antenna nets, and the slew, capacitance
# and fanout violators at the slow and the fast corner
set file [open $work/report.figures w]
puts $file "worst_slack_ns = [format %.3f $worst_slack]"
puts $file "violations = [expr {$drc + $antenna + $electrical}]"
puts $file "cells = $cells"
puts $file "area_um2 = [format %.1f $area]"
close $file
