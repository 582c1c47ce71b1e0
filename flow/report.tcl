foreach name {COIFA_RESULTS COIFA_SDC COIFA_CORNER COIFA_LIB COIFA_PHYSICAL} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}
set results $::env(COIFA_RESULTS)
set corner $::env(COIFA_CORNER)

# one corner a session, so that no figure mixes the two
read_liberty $::env(COIFA_LIB)
read_db $results/6_final.odb
read_sdc $::env(COIFA_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# constraints
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if { $problems ne "" } {
  puts $problems
  error "check_setup is not clean at $corner"
}

# paths and limits
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "no timed path at $corner"
  }
}
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                        + [sta::max_fanout_violation_count]}]

puts "coifa $corner setup_slack_ns [format %.3f $setup]"
puts "coifa $corner hold_slack_ns [format %.3f $hold]"
puts "coifa $corner electrical [format %d $electrical]"

if { !$::env(COIFA_PHYSICAL) } {
  exit
}

set antenna [check_antennas]

# taps, fill and decaps have no signal pin and are left out of the count
set block [ord::get_db_block]
set unit [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set signal 0
  foreach term [$master getMTerms] {
    if { [$term getSigType] ni {POWER GROUND} } {
      set signal 1
      break
    }
  }
  if { $signal } {
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($unit * $unit)}]
  }
}

puts "coifa physical antenna [format %d $antenna]"
puts "coifa physical cells $cells"
puts "coifa physical area_um2 [format %.1f $area]"
