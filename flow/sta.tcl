# One corner a session, so that no clock latency mixes corners
read_db $::env(WL_CAL_ODB)
foreach lib $::env(WL_CAL_LIBS) {
  read_liberty $lib
}
read_sdc $::env(WL_CAL_FINAL_SDC)
read_spef $::env(WL_CAL_SPEF)
set_propagated_clock [all_clocks]

# CONSTRAINTS AS READ
write_sdc -no_timestamp $::env(WL_CAL_SDC_BACK)
check_setup -verbose -unconstrained_endpoints -no_clock -loops

# SLACK
puts "corner $::env(WL_CAL_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# WORST PATHS
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
