# One corner a session: with both loaded, the divided clock's latency mixes slow and fast.
read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
if { $::env(SPEF) ne "" } {
  read_spef $::env(SPEF)
}
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -group_path_count 1 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 1 -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Endpoints with no check and register pins with no clock count as unconstrained; every other
# complaint of check_setup (missing port delays, loops, generated clocks) is counted beside them.
proc setup_items { args } {
  set count 0
  foreach error [sta::check_timing_cmd {*}$args] {
    incr count [expr {[llength $error] - 1}]
  }
  return $count
}
set unconstrained [setup_items 0 0 0 1 1 0 0]
set setup_items [setup_items 1 1 1 1 1 1 1]

# A latch that borrows shows zero slack at its input and hands the borrowed time to the paths it
# starts, which carry the margin: its input counts only when the borrow runs out.
proc worst { min_max } {
  set worst none
  foreach path_end [find_timing_paths -path_delay $min_max -group_path_count 1000 \
                      -endpoint_path_count 1] {
    set slack [sta::time_sta_ui [$path_end slack]]
    if { [$path_end is_latch_check] && $slack >= 0 } {
      continue
    }
    if { $worst eq "none" || $slack < $worst } {
      set worst $slack
    }
  }
  return $worst
}

set electrical 0
foreach kind {slew capacitance fanout} {
  incr electrical [sta::max_${kind}_violation_count]
}

puts "unconstrained_endpoints = $unconstrained"
puts "check_setup_items = $setup_items"
puts "electrical_violations = $electrical"
foreach {name min_max} {setup_slack_ns max hold_slack_ns min} {
  set slack [worst $min_max]
  if { $slack ne "none" } {
    set slack [format %.4f $slack]
  }
  puts "$name = $slack"
}
