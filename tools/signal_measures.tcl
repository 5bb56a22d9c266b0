#!/usr/bin/env tclsh
# writes the measures of the signal bench, or with the argument words of the words bench: one line a
# read margin, a restored-level error a written cell
# usage: tclsh tools/signal_measures.tcl > benches/include/signal_measures.spice
#        tclsh tools/signal_measures.tcl words > benches/include/words_measures.spice

set step 5e-9
set cycle_length 125e-9
set first_step 7.55e-9
# end of Isolate, just before the amplifiers are enabled (step 14 of the cycle)
set sense_step 14
set sample_lead 0.2e-9

# cycles of the signal pattern: section, row, levels written and levels read in columns T M B
set pattern {
    {L 0 {0 1 2} {}}
    {R 0 {3 2 1} {}}
    {C 3 {3 2 1} {}}
    {R 1 {0 1 2} {}}
    {L 0 {3 2 1} {0 1 2}}
    {R 0 {} {3 2 1}}
    {C 3 {0 1 2} {3 2 1}}
    {R 1 {} {0 1 2}}
}

# the words bench goes on, as benches/logic/sequencer_cosim.sv does, with a lone level 0 beside two 3s
# in rows 0 and 1 and a lone 3 beside two 0s in rows 2 and 3 of every section, each column in turn
proc lone_word {column lone} {
    lmap x {0 1 2} {expr {$x == $column ? $lone : 3 - $lone}}
}
set bench [lindex $argv 0]
if {$bench ni {"" words}} { error "unknown bench $bench" }
if {$bench eq "words"} {
    foreach row {0 1 2 3} {
        set lone [expr {$row < 2 ? 0 : 3}]
        for {set k 0} {$k <= 3} {incr k} {
            foreach section {L C R} {
                set written [expr {$k < 3 ? [lone_word $k $lone] : {}}]
                set read [expr {$k > 0 ? [lone_word [expr {$k - 1}] $lone] : {}}]
                lappend pattern [list $section $row $written $read]
            }
        }
    }
}

proc node {section name} {
    return "xcolumn.x[string tolower $section].xsection.$name"
}

proc storage {section row column} {
    set side [expr {$row % 2 ? "c" : "t"}]
    return "v([node $section xarray.s[string tolower $column]$row$side])"
}

# a balanced tree of two-argument calls, which keeps the parser's nesting shallow for long lists
proc nested {function names} {
    if {[llength $names] == 1} { return [lindex $names 0] }
    set half [expr {[llength $names] / 2}]
    return "$function\([nested $function [lrange $names 0 $half-1]],[nested $function [lrange $names $half end]]\)"
}

puts "* measures of the [expr {$bench eq {} ? {signal} : $bench}] bench, written by tools/signal_measures.tcl; edit that script, not this file"
puts ""

set margins {}
set errors {0 {} 1 {} 2 {} 3 {}}
set columns {T M B}
set index 0
foreach entry $pattern {
    lassign $entry section row written read
    set start [expr {$first_step + $index * $cycle_length}]
    set complement [expr {$row % 2}]
    if {$read ne ""} {
        set at [expr {$start + $sense_step * $step - $sample_lead}]
        foreach column $columns level $read {
            set x [string tolower $column]
            foreach amplifier {L C R} threshold {1 2 3} {
                set name m${index}_[string tolower $amplifier]$x
                set cell [node $amplifier a${x}$complement]
                set reference [node $amplifier a${x}[expr {1 - $complement}]]
                set sign [expr {$level >= $threshold ? 1 : -1}]
                puts ".meas tran ${name}_c find v($cell) at=[format %.4g $at]"
                puts ".meas tran ${name}_r find v($reference) at=[format %.4g $at]"
                puts ".meas tran $name param='${sign}*(${name}_c-${name}_r)*1000'"
                lappend margins $name
            }
        }
    }
    # the words bench leaves out the storage nodes, which an extracted section does not name
    if {$written ne "" && $bench eq ""} {
        # level left in the cell once the next cycle begins
        set at [expr {$start + $cycle_length - $sample_lead}]
        foreach column $columns level $written {
            set name e${index}_[string tolower $column]
            puts ".meas tran ${name}_v find [storage $section $row $column] at=[format %.4g $at]"
            puts ".meas tran $name param='(${name}_v-$level*vdd/3)*1000'"
            dict lappend errors $level $name
        }
    }
    incr index
}

puts ""
puts ".meas tran worst_raw_mv param='[nested min $margins]'"
if {$bench eq ""} {
    foreach level {0 1 2 3} {
        set absolute {}
        foreach name [dict get $errors $level] { lappend absolute "abs($name)" }
        puts ".meas tran level${level}_error_mv param='[nested max $absolute]'"
    }
}
