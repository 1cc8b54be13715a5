# PORT BUDGETS FROM THE TREE
set ::clock_tree_built 1
read_sdc $::env(WL_CAL_SDC)

# TIMING REPAIR
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement after timing repair failed: $message"
}
check_placement -verbose
