set results $::env(FLOW_RESULTS)
set scratch $::env(TIMING_DIR)

read_liberty $::env(TIMING_LIBRARY)
read_db $results/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

proc figure {name value} {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    error "$name is not a number: $value"
  }
  puts "$name = $value"
}

report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} > $scratch/paths.rpt

# an unclocked or unconstrained endpoint would drop out of the worst slack
check_setup -verbose > $scratch/check_setup.rpt
set channel [open $scratch/check_setup.rpt]
set problems [string trim [read $channel]]
close $channel
if {$problems ne ""} {
  error "check_setup is not clean, see $scratch/check_setup.rpt"
}

# slack
figure setup_slack_ns [format %.3f [worst_slack -max]]
figure hold_slack_ns [format %.3f [worst_slack -min]]

# derate as the session holds it, read back through write_sdc
write_sdc -no_timestamp $scratch/applied.sdc
set derate {}
set channel [open $scratch/applied.sdc]
foreach text [split [read $channel] \n] {
  set line [regexp -all -inline {\S+} $text]
  if {[lindex $line 0] ne "set_timing_derate" || [lsearch $line -cell_check] >= 0} {
    continue
  }
  set value [lsearch -inline -regexp [lrange $line 1 end] {^[0-9.]+$}]
  if {[lsearch $line -early] >= 0} {
    set percent [expr {(1.0 - $value) * 100}]
    set edge early
  } elseif {[lsearch $line -late] >= 0} {
    set percent [expr {($value - 1.0) * 100}]
    set edge late
  } else {
    error "derate line without -early or -late: $line"
  }
  set types {}
  foreach type {cell_delay net_delay} {
    if {[lsearch $line -$type] >= 0} { lappend types $type }
  }
  if {$types eq {}} { set types {cell_delay net_delay} }
  foreach type $types { dict lappend derate $type/$edge $percent }
}
close $channel
set least {}
foreach key {cell_delay/early cell_delay/late net_delay/early net_delay/late} {
  if {![dict exists $derate $key]} {
    error "no $key derate in the session"
  }
  foreach percent [dict get $derate $key] {
    if {$least eq {} || $percent < $least} { set least $percent }
  }
}
figure derate_percent [format %.2f $least]

# antennas on the routed database
if {$::env(TIMING_ANTENNAS) ne ""} {
  figure antenna_violations [check_antennas -report_file $scratch/antennas.rpt]
}
