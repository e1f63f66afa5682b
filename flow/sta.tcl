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

# LEAD SAMPLE
# A path end lives only until the next query, so each slack is printed at once.
proc worst_slack {args} {
  set paths [find_timing_paths {*}$args]
  if {[llength $paths] == 0} {
    error "no timed path $args"
  }
  return [sta::format_time [[lindex $paths 0] slack] 2]
}

set lead_clock_pin [get_pins lead_fall*/CLK]
puts "lead setup slack [worst_slack -from [get_ports lead] -path_delay max]"
puts "lead hold slack [worst_slack -from [get_ports lead] -path_delay min]"
set lead_fall_slack [worst_slack -from $lead_clock_pin -path_delay max]
puts "lead_fall worst slack $lead_fall_slack"

# The max delay from lead_fall counts both clocks' insertion delays as the half-cycle check
# does, so the half-cycle slack, which is the time left for the first flop to resolve, is
# its slack plus the part of the half cycle that the SDC keeps back.
puts "lead_fall resolution [format %.2f [expr {$lead_fall_slack + $clk_period / 2 - $lead_max_delay}]]"

# PATHS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay max -from [get_ports lead] -format full_clock_expanded
report_checks -path_delay min -from [get_ports lead] -format full_clock_expanded
report_checks -path_delay max -from $lead_clock_pin -format full_clock_expanded
