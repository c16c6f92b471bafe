# ---------------------------------------------------------------------------
# final_timing.tcl : routed logic timing at one library corner
# ---------------------------------------------------------------------------
# A session holds one corner, because several corners in one session mix
# the latencies of the generated clocks.

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_RESULTS)/6_final.odb
read_sdc     $::env(FLOW_SDC)
read_spef    $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set report $::env(FLOW_REPORT)

proc worst_slack {delay} {
  set ends [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1]
  if {[llength $ends] == 0} {
    error "no $delay path is timed"
  }
  return [sta::format_time [[lindex $ends 0] slack] 4]
}

# ---------------------------------------------------------------------------
# Constraints
# ---------------------------------------------------------------------------
check_setup -verbose > $report.check_setup

# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------
report_check_types -min_pulse_width -max_count 100000 -digits 4 > $report.pulse_width
report_checks -path_delay max -format full_clock_expanded -group_path_count 5 > $report.setup
report_checks -path_delay min -format full_clock_expanded -group_path_count 5 > $report.hold

puts "setup_slack_ns = [worst_slack max]"
puts "hold_slack_ns = [worst_slack min]"

foreach clock {tap_i tap_q} {
  set pins [get_full_name [all_registers -clock $clock -clock_pins]]
  puts "${clock}_registers = [llength $pins]"
  foreach pin $pins {
    puts "${clock}_clock_pin = $pin"
    puts "${clock}_cell = [get_name [get_lib_cells -of_objects [get_cells -of_objects [get_pins $pin]]]]"
  }
}
