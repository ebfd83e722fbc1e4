set results $::env(FLOW_RESULTS)
set out $::env(FLOW_OUT)
set corner $::env(FLOW_CORNER)

# DESIGN
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set sta_recovery_removal_checks_enabled 1

proc to_file {name body} {
  set path "$::out/$name"
  uplevel 1 [list sta::redirect_file_begin $path]
  set failed [catch {uplevel 1 $body} message]
  sta::redirect_file_end
  if {$failed} { error $message }
}

if {$corner eq "typical"} {
  # POWER
  read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
  to_file power_typical.rpt {
    report_units
    report_activity_annotation
    report_power -digits 6
  }
  exit
}

# SLACK
to_file timing_$corner.rpt {
  report_units
  report_clock_properties
  puts "setup"
  report_worst_slack -max -digits 4
  puts "hold"
  report_worst_slack -min -digits 4
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
  report_check_types -violators
}

# DERATE
# The worst register path on REF of each kind is reported with the derate
# and again, to the same endpoint, with none. Derates scale delays and not
# slews, so the same path stays the worst and the reader sees the derate that
# was applied.
set ends {}
foreach {side kind} {max late min early} {
  set found [find_timing_paths -path_delay $side -group_path_count 1 -path_group ref \
    -from [all_registers -clock_pins] -to [all_registers -data_pins]]
  if {[llength $found] == 0} { error "no REF path for the $kind derate" }
  set end [[lindex $found 0] pin]
  lappend ends $side $kind $end
  to_file derate_${corner}_${kind}.rpt {
    report_checks -path_delay $side -from [all_registers -clock_pins] -to $end -format full_clock_expanded -digits 4
  }
}

unset_timing_derate
foreach {side kind end} $ends {
  to_file derate_${corner}_${kind}_none.rpt {
    report_checks -path_delay $side -from [all_registers -clock_pins] -to $end -format full_clock_expanded -digits 4
  }
}
