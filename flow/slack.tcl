# DESIGN AND ONE CORNER
# Only one Liberty corner is loaded, as in sign-off, so that clock latencies
# of the other corner cannot mix into this one.
foreach library $::env(HERON_LIB) {
    read_liberty $library
}
read_db $::env(HERON_ODB)

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(HERON_RCX)
write_spef $::env(HERON_SPEF)
read_spef $::env(HERON_SPEF)

# CONSTRAINTS
# The SPEF is read again after the SDC because a load set after parasitics
# is timed wrongly until they are reannotated.
set ::clock_tree_built 1
read_sdc $::env(HERON_SDC)
read_spef $::env(HERON_SPEF)

# REPORTS
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_clock_skew -digits 4

puts "heron corner $::env(HERON_CORNER)"
puts "heron setup_slack_ns [format %.4f [worst_slack -max]]"
puts "heron hold_slack_ns [format %.4f [worst_slack -min]]"
