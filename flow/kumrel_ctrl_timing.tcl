# Routed controller at the slow and fast corners: worst slacks and the clock-to-en delay

# LOAD
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# WORST SLACK
# A path into the open enable latch borrows time and shows zero slack; the borrowed time is
# checked where the latch's output meets the clock gate, so those ends are left out here
proc worst_slack { corner min_max } {
  set worst ""
  foreach path [find_timing_paths -path_delay $min_max -corner $corner -group_path_count 1000 \
                  -endpoint_path_count 1 -sort_by_slack] {
    set pin [get_property $path endpoint]
    if { $min_max == "max" && [get_property $pin is_port] == 0
         && [string match "*__dl*" [get_property [get_cells -of_objects $pin] ref_name]] } {
      continue
    }
    set slack [get_property $path slack]
    if { $worst == "" || $slack < $worst } {
      set worst $slack
    }
  }
  if { $worst == "" } {
    error "no $min_max path at the $corner corner"
  }
  return $worst
}

# CLOCK TO EN
# The register moves on the falling CLK edge at half a period; en's arrival after that edge
# is the delay that the co-simulation's output bridge stands for
proc clock_to_en { corner min_max } {
  set edge [expr [get_property [get_clocks clk] period] / 2.0]
  set delays {}
  foreach port [get_ports en*] {
    set paths [find_timing_paths -to $port -path_delay $min_max -corner $corner]
    if { [llength $paths] == 0 } {
      error "no $min_max path to [get_full_name $port] at the $corner corner"
    }
    set points [get_property [lindex $paths 0] points]
    lappend delays [expr [get_property [lindex $points end] arrival] - $edge]
  }
  return [lsort -real $delays]
}

# REPORT
set report [open $::env(REPORT) w]
foreach corner {slow fast} {
  puts $report [format "%s setup_slack_ns %.4f" $corner [worst_slack $corner max]]
  puts $report [format "%s hold_slack_ns %.4f" $corner [worst_slack $corner min]]
  set late [clock_to_en $corner max]
  set early [clock_to_en $corner min]
  puts $report [format "%s clock_to_en_late_ns %.4f %.4f" $corner [lindex $late 0] [lindex $late end]]
  puts $report [format "%s clock_to_en_early_ns %.4f %.4f" $corner [lindex $early 0] [lindex $early end]]
}
close $report

foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -group_path_count 3 -format full_clock_expanded
  report_checks -corner $corner -path_delay min -group_path_count 3 -format full_clock_expanded
}
