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

# CODE ARRIVALS
# Times from the ideal edge of ck_ctl. The driving cell's delay lies on the arc from the port
# to its loads, so the clock reaches the port where it reaches those loads.
proc code_arrival {port min_max} {
  set times {}
  foreach to {-rise_to -fall_to} {
    set paths [find_timing_paths $to $port -path_delay $min_max]
    if {[llength $paths] == 0} {
      error "no timed path $to [get_full_name $port]"
    }
    lappend times [[lindex $paths 0] data_arrival_time]
  }
  return [sta::format_time [tcl::mathfunc::$min_max {*}$times] 2]
}

proc clock_port_arrival {min_max} {
  set times {}
  foreach pin [get_pins -of_objects [get_nets ck_ctl]] {
    foreach vertex [$pin vertices] {
      set path [sta::vertex_worst_arrival_path_rf $vertex rise $min_max]
      if {$path ne "NULL"} {
        lappend times [$path arrival]
      }
    }
  }
  if {[llength $times] == 0} {
    error "no arrival of ck_ctl rising after its port"
  }
  return [sta::format_time [tcl::mathfunc::$min_max {*}$times] 2]
}

set code_ports {}
foreach port [get_ports {sel_e[*] sel_o[*] wsel[*] sel_e_b[*] sel_o_b[*] wsel_b[*]}] {
  lappend code_ports [get_full_name $port]
}
foreach name [lsort -dictionary $code_ports] {
  foreach min_max {max min} {
    puts "code arrival $min_max $name [code_arrival [get_ports $name] $min_max]"
  }
}
foreach min_max {max min} {
  puts "ck_ctl port arrival $min_max [clock_port_arrival $min_max]"
}
puts "ck_ctl port load max [sta::format_capacitance [[get_nets ck_ctl] capacitance [sta::cmd_scene] max] 2]"

# PATHS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay max -from [get_ports lead] -format full_clock_expanded
report_checks -path_delay min -from [get_ports lead] -format full_clock_expanded
report_checks -path_delay max -from $lead_clock_pin -format full_clock_expanded
