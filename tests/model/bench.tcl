# tests of the model bench's figure reading and comparison; no simulation is run

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. model bench.tcl]

source [file join $here .. check.tcl]

# figures as ngspice and Icarus print them
set spice "Measurements for Transient Analysis\n\nworst_raw_mv        =  8.330000e+01\nworst_signal_mv     =  8.250000e+01\n"
check "ngspice measure" {model_bench::figure $spice worst_signal_mv} 82.5 1e-9
check "the named one, not its neighbour" {model_bench::figure $spice worst_raw_mv} 83.3 1e-9
check "icarus line" {model_bench::figure "reads = 4\nsignal_mv = -12.250\n" signal_mv} -12.25 1e-9
check_error "missing figure" {model_bench::figure "reads = 4\n" signal_mv} "no signal_mv*"
check_error "garbled figure" {model_bench::figure "signal_mv = 8.2.5\n" signal_mv} "*not a number*"
check_error "nan" {model_bench::figure "signal_mv = nan\n" signal_mv} "*not*"
check_error "failed measure" {model_bench::figure "worst_signal_mv = failed\n" worst_signal_mv} "*not a number*"

# the row's difference, in both orders and with a sign change
check "model above" {model_bench::signal_error 90.0 82.5} 7.5 1e-9
check "model below" {model_bench::signal_error 82.5 90.0} 7.5 1e-9
check "twice is not half" {model_bench::signal_error 40.0 80.0} 40.0 1e-9
check "opposite signs" {model_bench::signal_error -5.0 5.0} 10.0 1e-9

# a simulator failure anywhere in a log
check_error "timestep" {model_bench::check_log "tran\nTimestep too small; time = 1e-9\n" run} "run failed*"
check_error "error line" {model_bench::check_log "Error: no such vector\n" run} "run failed*"
check "clean log" {model_bench::check_log "Circuit: signal\nworst_signal_mv = 1\n" run} ""

puts "model bench tests: $passed passed, $failed failed"
if {$failed} { exit 1 }
