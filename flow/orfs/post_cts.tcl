# ============================================================================
# post_cts.tcl  timing repair once the clock tree is built
# ============================================================================
# The SDC is read again so that its port delays count from the built tree,
# then setup and hold are repaired at both corners.

set ::clock_tree_built 1
source $::env(RAMP_CTRL_SDC)

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
