foreach lib $::env(QDLL_LIBS) {
  read_liberty $lib
}
read_db $::env(QDLL_RESULTS)/6_final.odb
read_sdc $::env(QDLL_SDC)
read_spef $::env(QDLL_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# FIGURES
# The fanout count crashes OpenROAD 26Q2 after a timing update unless report_check_types
# has checked fanout first.
report_units
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max capacitance violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"

# The first lead flop resolves for what is left of its half cycle to the decision flops.
set lead_paths [find_timing_paths -from [get_cells -hierarchical lead_fall*] -path_delay max]
if {[llength $lead_paths] == 0} {
  error "no timed path from lead_fall"
}
puts "lead_fall worst slack [sta::format_time [[lindex $lead_paths 0] slack] 2]"

# PATHS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay max -through [get_pins -hierarchical lead_fall*/QN] -format full_clock_expanded
