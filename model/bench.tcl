#!/usr/bin/env tclsh
# model bench: characterise the blocks at the corner, run the model on the signal bench's pattern
# and over the whole array, and run the same pattern on the transistors for comparison

namespace eval model_bench {
    variable failure_pattern {^\s*Error|simulation\(s\) aborted|failed!|doAnalyses: |No circuit loaded|interrupted|Timestep too small|Fatal}
}

# a figure printed as "name = number" by a tool's output; a missing or unreadable one is an error
proc model_bench::figure {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "no $name in the output"
    }
    if {![string is double -strict $value]} {
        error "$name is not a number: $value"
    }
    if {[string match -nocase *n* $value]} {
        error "$name is not finite: $value"
    }
    return [expr {double($value)}]
}

proc model_bench::check_log {text what} {
    variable failure_pattern
    foreach line [split $text \n] {
        if {[regexp $failure_pattern $line]} {
            error "$what failed: [string trim $line]"
        }
    }
}

# the difference that the row judges
proc model_bench::signal_error {model transistors} {
    return [expr {abs($model - $transistors)}]
}

# a deck's includes with $ROOT resolved, written beside the run
proc model_bench::resolve {source root directory} {
    set handle [open $source r]
    set text [read $handle]
    close $handle
    set text [string map [list {$ROOT} $root] $text]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(\S+)$} $line -> path] && [string match "$root/benches/*" $path]} {
            set line ".include [resolve $path $root $directory]"
        }
        lappend lines $line
    }
    set target [file join $directory [file tail $source]]
    set handle [open $target w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $target
}

proc model_bench::run_signal_deck {root directory header netlist} {
    set body [resolve [file join $root benches signal.sp] $root $directory]
    set handle [open $body r]
    set lines [split [read $handle] \n]
    close $handle
    set deck [file join $directory transistors.sp]
    set handle [open $deck w]
    puts $handle [lindex $lines 0]
    puts $handle ".include $header"
    if {$netlist ne ""} { puts $handle ".include $netlist" }
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle
    set log [file join $directory transistors.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "transistor run failed: $message"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    check_log $text "transistor run"
    return [figure $text worst_signal_mv]
}

proc model_bench::run {} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    foreach {key fallback} {DIR build/model HEADER {} NETLIST {}} {
        set value $fallback
        if {[info exists ::env(SIGNOFF_$key)]} { set value $::env(SIGNOFF_$key) }
        set setting($key) $value
    }
    if {$setting(HEADER) eq ""} { error "SIGNOFF_HEADER is not set: the model bench runs under signoff" }
    file mkdir $setting(DIR)
    set directory [file normalize $setting(DIR)]

    # parameters at this corner
    set parameters [file join $directory model_parameters.txt]
    if {[catch {exec tclsh [file join $root model characterise.tcl] $parameters 2>@1} output]} {
        error "characterisation failed: $output"
    }
    set handle [open $parameters r]
    foreach line [split [string trim [read $handle]] \n] {
        lassign $line name value deck
        puts "parameter $name = $value from $deck"
    }
    close $handle

    # the model: signal pattern, then the maps
    set maps [file join $directory maps]
    file mkdir $maps
    set program [file join $root build model signal_tb.vvp]
    if {![file exists $program]} { error "$program is missing: run make" }
    if {[catch {exec vvp -n $program +parameters=$parameters +maps=$maps 2>@1} text]} {
        error "model run failed: $text"
    }
    set handle [open [file join $directory model.log] w]
    puts $handle $text
    close $handle
    check_log $text "model run"
    set model_signal [figure $text signal_mv]
    set wrong_reads [figure $text wrong_reads]
    set access [figure $text access_ns]
    set retention [figure $text retention_us]
    set idle_retention [figure $text idle_retention_us]
    set errors [figure $text level_errors]

    # the transistors on the same pattern
    set transistor_signal [run_signal_deck $root $directory $setting(HEADER) $setting(NETLIST)]

    puts [format "signal_mv = %.3f" $model_signal]
    puts [format "transistor_signal_mv = %.3f" $transistor_signal]
    puts [format "signal_error_mv = %.3f" [signal_error $model_signal $transistor_signal]]
    puts [format "wrong_reads = %d" [expr {int($wrong_reads)}]]
    puts [format "access_ns = %.3f" $access]
    puts [format "retention_us = %.3f" $retention]
    puts [format "idle_retention_us = %.3f" $idle_retention]
    puts [format "level_errors = %d" [expr {int($errors)}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model_bench::run} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
