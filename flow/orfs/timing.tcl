# ============================================================================
# timing.tcl  derated slack of the routed ramp_ctrl at one corner
# ============================================================================
# openroad -no_init -exit flow/orfs/timing.tcl, with FLOW_ODB, FLOW_SPEF,
# FLOW_SDC and FLOW_LIB set. One Liberty file is read, so that the session
# holds one corner alone.

read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)

set ::clock_tree_built 1
read_sdc  $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late  1.05
set sta_recovery_removal_checks_enabled 1

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
proc worst { delay pins } {
  set ends [find_timing_paths -path_delay $delay -to $pins -group_path_count 1 -endpoint_path_count 1]
  if { [llength $ends] == 0 } {
    error "no $delay path ends at [llength $pins] pins"
  }
  set slack 1e30
  foreach path_end $ends {
    set slack [expr {min($slack, [sta::time_sta_ui [$path_end slack]])}]
  }
  return $slack
}

set release_pins [get_pins -hierarchical */RESET_B]

puts [format "setup_slack_ns = %.4f"    [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "hold_slack_ns = %.4f"     [sta::time_sta_ui [sta::worst_slack_cmd min]]]
puts [format "recovery_slack_ns = %.4f" [worst max $release_pins]]
puts [format "removal_slack_ns = %.4f"  [worst min $release_pins]]
