set results $::env(FLOW_RESULTS)
set work $::env(FLOW_WORK)

read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc [file join [file dirname [info script]] constraint.sdc]
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# The figure is an estimate from set activities, not from a simulation.
# A conversion every 50 cycles moves each register about 1.5 times on average, so data
# nets get 0.05 transitions a cycle, with room for glitches; clocks toggle every cycle.
# The activity is given as a density, because -activity divides by a generated clock's
# period before that is known and gives infinite power.
set period [get_property [get_clocks clk] period]
set_power_activity -global -density [expr {0.05 / $period}]

report_power

# design_power gives internal, switching, leakage and total for the whole design first
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total

set file [open $work/power.figures w]
puts $file "leakage_nw = [format %.2f [expr {$leakage * 1e9}]]"
puts $file "logic_power_uw = [format %.4f [expr {$total * 1e6}]]"
close $file
