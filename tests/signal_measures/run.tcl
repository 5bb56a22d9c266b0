# tests of the measures that tools/signal_measures.tcl writes for the signal and words benches; no
# simulation is run

set here [file dirname [file normalize [info script]]]
set script [file join $here .. .. tools signal_measures.tcl]
source [file join $here .. check.tcl]

proc measures {args} {
    exec tclsh $::script {*}$args
}

proc margin_names {text} {
    regexp -all -inline -line {^\.meas tran (m\d+_[lcr][tmb]) param=} $text
}

proc worst_expression {text} {
    if {![regexp -line {^\.meas tran worst_raw_mv param='(.*)'$} $text -> expression]} {
        error "no worst_raw_mv measure"
    }
    return $expression
}

# the worst expression with every margin replaced by a value, evaluated as Tcl's min does
proc worst_of {text values} {
    set expression [worst_expression $text]
    foreach {name value} $values {
        set expression [regsub -all "\\m$name\\M" $expression $value]
    }
    expr $expression
}

set signal [measures]
set words [measures words]

# margins: nine a read, four reads in the signal pattern and 40 in the words pattern
set signal_margins [lmap {line name} [margin_names $signal] {set name}]
set words_margins [lmap {line name} [margin_names $words] {set name}]
check "signal margins" {llength $signal_margins} 36
check "words margins" {llength $words_margins} 360
check "signal margins unique" {llength [lsort -unique $signal_margins]} 36
check "words margins unique" {llength [lsort -unique $words_margins]} 360
check "words begins with the signal pattern" {expr {[lrange $words_margins 0 35] eq $signal_margins}} 1

# each margin enters the worst once
foreach {name text margins} [list signal $signal $signal_margins words $words $words_margins] {
    set expression [worst_expression $text]
    set missing 0
    foreach margin $margins {
        if {[regexp -all "\\m$margin\\M" $expression] != 1} { incr missing }
    }
    check "$name worst names each margin once" {set missing} 0
}

# the worst picks the least, first or last in the list, and with unequal values in both orders
proc values_with {margins low_index low} {
    set values {}
    set index 0
    foreach margin $margins {
        lappend values $margin [expr {$index == $low_index ? $low : 100.0 + $index}]
        incr index
    }
    return $values
}
check "signal worst, first margin least" {worst_of $signal [values_with $signal_margins 0 -3.5]} -3.5 1e-9
check "signal worst, last margin least" {worst_of $signal [values_with $signal_margins 35 7.25]} 7.25 1e-9
check "words worst, first margin least" {worst_of $words [values_with $words_margins 0 12.0]} 12.0 1e-9
check "words worst, last margin least" {worst_of $words [values_with $words_margins 359 -40.0]} -40.0 1e-9
check "words worst, a lone word's margin least" {worst_of $words [values_with $words_margins 200 1.5]} 1.5 1e-9

# known margins: cycle 4 reads level 0 in column T of section L's row 0 (true), so section L's
# amplifier sees the cell on at0 below its reference on at1, sampled 0.2 ns before step 14
check "level 0 below threshold 1: sign and nodes" {
    regexp -line {^\.meas tran m4_lt param='-1\*\(m4_lt_c-m4_lt_r\)\*1000'$} $signal
} 1
check "level 0 against section L: cell node" {
    regexp -line {^\.meas tran m4_lt_c find v\(xcolumn\.xl\.xsection\.at0\) at=5\.773e-07$} $signal
} 1
check "level 0 against section L: reference node" {
    regexp -line {^\.meas tran m4_lt_r find v\(xcolumn\.xl\.xsection\.at1\) at=5\.773e-07$} $signal
} 1

# cycle 6 reads level 3 in column T of section C's row 3 (complement): at or above every threshold,
# so the margin is the cell on at1 less the reference on at0
check "level 3 at threshold 3: sign and nodes" {
    regexp -line {^\.meas tran m6_rt param='1\*\(m6_rt_c-m6_rt_r\)\*1000'$} $signal
} 1
check "level 3 against section R: cell node" {
    regexp -line {^\.meas tran m6_rt_c find v\(xcolumn\.xr\.xsection\.at1\) at=8\.274e-07$} $signal
} 1

# the words pattern: cycle 8 writes a lone 0 in column T of section L's row 0 beside two 3s, and
# cycle 11 reads it, a level 0 below section L's threshold; the words bench measures margins alone
check "words has no storage node" {regexp {xarray} $words} 0
check "words has no restored levels" {regexp -line {^\.meas tran (e\d+_|level\d_error)} $words} 0
check "signal level 3 restored" {
    regexp -line {^\.meas tran e1_t param='\(e1_t_v-3\*vdd/3\)\*1000'$} $signal
} 1
check "lone word read, sign" {
    regexp -line {^\.meas tran m11_lt param='-1\*\(m11_lt_c-m11_lt_r\)\*1000'$} $words
} 1
check "lone word read, level 3 neighbour" {
    regexp -line {^\.meas tran m11_rm param='1\*\(m11_rm_c-m11_rm_r\)\*1000'$} $words
} 1

# a wrong bench name fails
check_error "unknown bench" {measures nokit} "*unknown bench nokit*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
