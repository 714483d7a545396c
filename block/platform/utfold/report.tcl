# Block figures at one corner

set build $::env(BLOCK_BUILD)
set corner $::env(CORNER)
set activity 0.1

# Load the routed block
read_liberty $build/platform/utfold/lib/utfold_$corner.lib
read_db $build/6_final.odb
read_sdc $build/6_final.sdc
read_spef $build/6_final.spef
set_propagated_clock [all_clocks]

# Count instances and area by cell
set block [ord::get_db_block]
set counts [dict create]
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  dict incr counts [$master getName]
  set cell_area [expr { $cell_area + [ord::dbu_to_microns [$master getWidth]] \
    * [ord::dbu_to_microns [$master getHeight]] }]
}
set die [$block getDieArea]
set core [$block getCoreArea]
puts [format "die %.2f x %.2f um, %.1f um2" [ord::dbu_to_microns [$die dx]] \
  [ord::dbu_to_microns [$die dy]] \
  [expr { [ord::dbu_to_microns [$die dx]] * [ord::dbu_to_microns [$die dy]] }]]
puts [format "core %.2f x %.2f um, %.1f um2" [ord::dbu_to_microns [$core dx]] \
  [ord::dbu_to_microns [$core dy]] \
  [expr { [ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]] }]]
puts [format "instances %d, %.1f um2 with taps and fill" [llength [$block getInsts]] $cell_area]
foreach name [lsort [dict keys $counts]] {
  puts "cell $name [dict get $counts $name]"
}

# Check the flops' clock pins against their max_transition
set clock_pins [get_pins -hierarchical */CLK]
set worst_clock_slew 0.0
foreach pin $clock_pins {
  set worst_clock_slew [expr { max($worst_clock_slew, [get_property $pin slew_max]) }]
}
set report_file $build/slew_violators_$corner.txt
report_check_types -max_slew -violators > $report_file
set stream [open $report_file]
set violators [read $stream]
close $stream
set clock_violations [regexp -all -line {^\S+/CLK\s} $violators]
puts [format "%s: %d clock pins, largest slew %.3f ns, %d over max_transition" $corner \
  [llength $clock_pins] $worst_clock_slew $clock_violations]
if { $clock_violations > 0 } {
  puts $violators
  error "$corner: a clock pin's slew is over its max_transition"
}

# Report setup slack and power at the constrained period
set clock [lindex [all_clocks] 0]
set clock_name [get_property $clock name]
set clock_port [get_property $clock sources]
set period [get_property $clock period]
set slack [worst_slack -max]
puts [format "%s: worst setup slack %.3f ns at %.3f ns" $corner $slack $period]
report_checks -path_delay max -format full_clock_expanded
set_power_activity -input -activity $activity
report_power
set power [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "%s: power %.1f uW at %.3f ns with an activity of %s on every input" \
  $corner [expr { $power * 1e6 }] $period $activity]

# Search for the shortest period that meets setup
proc slack_at { name port period } {
  create_clock -name $name -period $period $port
  set_propagated_clock [all_clocks]
  return [worst_slack -max]
}
set low 0.0
set high $period
for { set doubled 0 } { [slack_at $clock_name $clock_port $high] < 0 } { incr doubled } {
  if { $doubled == 10 } {
    error "$corner: setup fails even at $high ns"
  }
  set low $high
  set high [expr { 2 * $high }]
}
while { $high - $low > 0.001 } {
  set middle [expr { ($low + $high) / 2 }]
  if { [slack_at $clock_name $clock_port $middle] < 0 } {
    set low $middle
  } else {
    set high $middle
  }
}
puts [format "%s: shortest period %.3f ns, highest clock %.1f MHz" $corner $high \
  [expr { 1000.0 / $high }]]
report_checks -path_delay max -format full_clock_expanded
