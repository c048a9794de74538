# the constraints again, now with the clocks propagated through the built tree
set ::clock_tree_built 1
source $::env(LIFTICK_SDC)
estimate_parasitics -placement

repair_timing_helper

if { [catch { detailed_placement } message] } {
  error "detailed placement after the repair failed: $message"
}
check_placement -verbose
estimate_parasitics -placement
