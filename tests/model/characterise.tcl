# tests of the characterisation's arithmetic, output parsing and parameter file; no simulation is run

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. model characterise.tcl]

source [file join $here .. check.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] characterise_test_[pid]]
file mkdir $scratch

# transfer ratio: a cell 0.9 V above its line and one 0.9 V below, each moving its line by 0.3 of its
# swing, with a common kick of 20 mV that must drop out
check "ratio" {characterise::ratio {0.29 0.9} {-0.25 -0.9}} 0.3 1e-12
check "ratio without kick" {characterise::ratio {0.27 0.9} {-0.27 -0.9}} 0.3 1e-12
check "ratio, cells swapped" {characterise::ratio {-0.25 -0.9} {0.29 0.9}} 0.3 1e-12
check "ratio, unequal swings" {characterise::ratio {0.2 0.6} {-0.1 -0.3}} [expr {1.0 / 3.0}] 1e-12
check_error "ratio, no swing" {characterise::ratio {0.1 0.5} {0.1 0.5}} "no difference*"

# drift: the line settles at +0.3 V and then rises 1 mV every 25 ns from the reading before (54.9 ns)
proc drifting {time} { expr {0.9 + 0.3 + 0.04e-3 * ($time - 54.9)} }
check "settled change" {characterise::settled_change {54.9 0.9} [list [list 130 [drifting 130]] [list 155 [drifting 155]]]} 0.3 1e-12
check "settled change, no drift" {characterise::settled_change {54.9 0.9} {{130 1.2} {155 1.2}}} 0.3 1e-12
check_error "settled change, readings swapped" {characterise::settled_change {54.9 0.9} {{155 1.2} {130 1.2}}} "readings out of order*"

# kick: a node 0.1 V above VBLP from a cell 0.3 V above it at r = 0.3 is 10 mV beyond the share; a
# doubled ratio, or either difference taken the wrong way round, gives -80, -190 or +190 mV
check "kick" {characterise::kick 1.0 0.9 0.3 1.2} 0.01 1e-12
check "kick, cell below VBLP" {characterise::kick 0.8 0.9 0.3 0.6} -0.01 1e-12
check "kick, no share" {characterise::kick 0.92 0.9 0.3 0.9} 0.02 1e-12

# settled level: lines at 0.95, 0.90 and 0.85 V with the cell on the first, r = 0.25, settle 12.5 mV
# above their mean
check "settled, cell on the highest line" {characterise::settled {0.95 0.90 0.85} 0.95 0.25} 0.9125 1e-12
check "settled, cell on the lowest line" {characterise::settled {0.95 0.90 0.85} 0.85 0.25} 0.8875 1e-12
check "settled, lines equal" {characterise::settled {0.9 0.9 0.9} 0.9 0.25} 0.9 1e-12
check_error "settled, two lines" {characterise::settled {0.9 0.9} 0.9 0.25} "a group has three lines*"

# the writes: every node of a level at VBLP + r (Vcell - VBLP) plus that level's kick, reference nodes at
# VBLP + r_r (Vdummy - VBLP) plus the section's kick, and every cell restored 30 mV below its level
set vdd 1.8
set r_d 0.3
set r_r 0.28
set level_kicks {0 -0.004 1 0.002 2 0.006 3 0.012}
set section_kicks {l -0.010 c -0.003 r 0.008}
set dummies {l 0.25 c 0.87 r 1.47}
set written_values [dict create]
foreach write $characterise::writes {
    lassign $write cycle column read written
    set cell [expr {$read * $vdd / 3.0}]
    dict set written_values ${cycle}_cell_$column $cell
    dict set written_values ${cycle}_restore_$column [expr {$written * $vdd / 3.0 - 0.03}]
    foreach section {l c r} {
        dict set written_values ${cycle}_data_${section}_$column \
            [expr {0.9 + $r_d * ($cell - 0.9) + [dict get $level_kicks $read]}]
    }
}
foreach cycle {first second} {
    foreach section {l c r} {
        set dummy [dict get $dummies $section]
        dict set written_values ${cycle}_dummy_$section $dummy
        foreach column {t m b} {
            dict set written_values ${cycle}_reference_${section}_$column \
                [expr {0.9 + $r_r * ($dummy - 0.9) + [dict get $section_kicks $section]}]
        }
    }
}
check "write measures" {lsort [dict keys $written_values]} [lsort [characterise::cycle_measures]]
set figures [characterise::cycle_parameters $written_values $vdd $r_d $r_r]
foreach {level expected} $level_kicks {
    check "kick of level $level" {characterise::parameter_value $figures kick_$level} $expected 1e-9
    check "restore of level $level" {characterise::parameter_value $figures restore_$level} -0.03 1e-9
}
foreach {section expected} $section_kicks {
    check "reference kick of section $section" {characterise::parameter_value $figures kick_ref_$section} $expected 1e-9
}
# the second write's row is in section R, so its level-3 lines spread 20 mV either side of the mean
# settle r_d of 20 mV above it
set spread $written_values
dict set spread second_data_l_t [expr {[dict get $written_values second_data_l_t] - 0.02}]
dict set spread second_data_r_t [expr {[dict get $written_values second_data_r_t] + 0.02}]
check "kick from the settled level" {characterise::parameter_value [characterise::cycle_parameters $spread $vdd $r_d $r_r] kick_3} \
    [expr {0.012 + $r_d * 0.02}] 1e-9
check_error "writes, a measure missing" {characterise::cycle_parameters [dict remove $written_values second_data_c_t] $vdd $r_d $r_r} \
    "no value for second_data_c_t"
check_error "writes, a dummy missing" {characterise::cycle_parameters [dict remove $written_values first_dummy_r] $vdd $r_d $r_r} \
    "no value for first_dummy_r"
check_error "writes, cell off its level" {characterise::cycle_parameters [dict replace $written_values first_cell_m 0.65] $vdd $r_d $r_r} \
    "cell of column m*"
check_error "writes, a write missed" {characterise::cycle_parameters [dict replace $written_values second_restore_t 0.6] $vdd $r_d $r_r} \
    "the second write left column t*"

# conductance: 1 uA through 10 mV is 100 uS; the sign follows the current's direction
check "conductance" {characterise::conductance 1e-6 0.905 0.895} 1e-4 1e-12
check "conductance, high and low swapped" {characterise::conductance 1e-6 0.895 0.905} -1e-4 1e-12
check_error "conductance, nothing across" {characterise::conductance 1e-6 0.9 0.9} "no voltage*"

# statistics: sample standard deviation
check "mean" {characterise::mean {1 2 3 4}} 2.5 1e-12
check "sigma" {characterise::sigma {1 2 3 4}} [expr {sqrt(5.0 / 3.0)}] 1e-12
check "sigma of equal values" {characterise::sigma {2 2 2}} 0.0 1e-15
check_error "sigma of one value" {characterise::sigma {1}} "*two values*"
check_error "mean of nothing" {characterise::mean {}} "no values*"
check "largest magnitude, negative last" {characterise::largest_magnitude {2 -3}} 3 1e-12
check "largest magnitude, negative first" {characterise::largest_magnitude {-3 2}} 3 1e-12
check "largest magnitude, positive first" {characterise::largest_magnitude {3 -2}} 3 1e-12

# leakage spread: channels of 1 pA and e pA over a junction of 10 fA, against a nominal 1 pA
check "leakage sigma" {lindex [characterise::leakage_spread [list 1.01e-12 [expr {exp(1) * 1e-12 + 1e-14}]] {1e-14 1e-14} 1e-12] 0} \
    [expr {sqrt(0.5)}] 1e-9
check "leakage shift" {lindex [characterise::leakage_spread [list 1.01e-12 [expr {exp(1) * 1e-12 + 1e-14}]] {1e-14 1e-14} 1e-12] 1} \
    0.5 1e-9
check "leakage shift below nominal" {lindex [characterise::leakage_spread {0.5e-12 0.5e-12} {0 0} 1e-12] 1} [expr {log(0.5)}] 1e-9
check_error "leakage, junction above total" {characterise::leakage_spread {1e-12 1e-12} {2e-12 0} 1e-12} "channel current*"
check_error "leakage, unequal lists" {characterise::leakage_spread {1e-12 1e-12} {0} 1e-12} "*differ in number*"
check_error "leakage, no nominal" {characterise::leakage_spread {1e-12 2e-12} {0 0} 0} "nominal*"

# latch: the later of the winner's 90% and the loser's 10%, from SAE at half the supply
check "resolve, loser later" {characterise::resolve_time 1e-9 2e-9 3e-9 1.8 0.0 1.8} 2e-9 1e-18
check "resolve, winner later" {characterise::resolve_time 1e-9 3e-9 2e-9 1.8 0.0 1.8} 2e-9 1e-18
check_error "resolve, winner low" {characterise::resolve_time 1e-9 2e-9 3e-9 0.9 0.0 1.8} "latch did not resolve*"
check_error "resolve, loser high" {characterise::resolve_time 1e-9 2e-9 3e-9 1.8 1.7 1.8} "latch did not resolve*"

# trim code: sign then magnitude
check "code +4" {characterise::trim_bits 4} {0 1 0 0}
check "code -3" {characterise::trim_bits -3} {1 0 1 1}
check "code 0" {characterise::trim_bits 0} {0 0 0 0}
check_error "code 8" {characterise::trim_bits 8} "*outside*"

# ngspice output
set output {
    {Doing analysis at TEMP = 27.000000 and TNOM = 27.000000}
    {cap_before          =  6.000000e-01}
    {delay               =  3.368578e-10 targ=  5.437845e-09 trig=  5.100987e-09}
    {reference_r_settling=  9.934921e-01}
    {i(vsn_0_vblp) = 3.2114921857e-13}
    {vsn_1#branch = -4.13e-13}
}
check "parse plain" {dict get [characterise::parse_output $output {cap_before}] cap_before} 6.000000e-01
check "parse trig and targ" {dict get [characterise::parse_output $output {delay}] delay} 3.368578e-10
check "parse name against =" {dict get [characterise::parse_output $output {reference_r_settling}] reference_r_settling} 9.934921e-01
check "parse vector" {dict get [characterise::parse_output $output {i(vsn_0_vblp)}] i(vsn_0_vblp)} 3.2114921857e-13
check "parse branch" {dict get [characterise::parse_output $output {vsn_1#branch}] vsn_1#branch} -4.13e-13
check "parse skips other names" {dict size [characterise::parse_output $output {cap_before delay}]} 2
check_error "parse missing measure" {characterise::parse_output $output {cap_after}} "no value for cap_after*"
check_error "parse failed measure" {characterise::parse_output [list {*}$output { meas tran cap_after find v(x) at=12n failed!}] {cap_before}} "ngspice*"
check_error "parse error line" {characterise::parse_output [list {*}$output {Error: no such vector v(x)}] {cap_before}} "ngspice*"
check_error "parse aborted run" {characterise::parse_output [list {*}$output {doAnalyses: TRAN:  Timestep too small} {tran simulation(s) aborted}] {cap_before}} "ngspice*"
check_error "parse garbled value" {characterise::parse_output {{cap_before = 6.0e-01x}} {cap_before}} "*not a finite number*"
check_error "parse nan" {characterise::parse_output {{cap_before = nan}} {cap_before}} "*not a finite number*"
check_error "parse empty value" {characterise::parse_output {{cap_before =}} {cap_before}} "no value for cap_before*"
check "split" {characterise::split_output {a {b = 1} {@@ junction} {b = 2}} "@@ junction"} {{a {b = 1}} {{b = 2}}}
check_error "split without marker" {characterise::split_output {a {b = 1}} "@@ junction"} "no '@@ junction'*"

# parameter file: written with %.6g, read back; a garbled or short line, a name twice or a bad number fails
set path [file join $scratch parameters.txt]
characterise::write_parameters $path {cs 3.00874321e-14 cell.sp r_d 0.3130771 share.sp restore_0 -0.0670493 restore.sp}
set handle [open $path]
set text [read $handle]
close $handle
check "file text" {set text} "cs 3.00874e-14 cell.sp\nr_d 0.313077 share.sp\nrestore_0 -0.0670493 restore.sp\n"
check "file read" {characterise::read_parameters $path} {cs {3.00874e-14 cell.sp} r_d {0.313077 share.sp} restore_0 {-0.0670493 restore.sp}}
check_error "write nan" {characterise::write_parameters $path {cs nan cell.sp}} "*not a finite number*"
check_error "write bad name" {characterise::write_parameters $path {Cs 1 cell.sp}} "bad parameter name*"
foreach {label text pattern} {
    "short line" "cs 3e-14\n" "*expected 'name value deck'*"
    "garbled number" "cs 3e-14f cell.sp\n" "*not a finite number*"
    "name twice" "cs 3e-14 cell.sp\ncs 3e-14 cell.sp\n" "*given twice*"
    "unparsed line" "cs = 3e-14\n" "*not a finite number*"
    "empty file" "" "*holds no parameters*"
} {
    characterise::write_file $path $text
    check_error "read $label" {characterise::read_parameters $path} $pattern
}

# the parameter list: every name once, in order
check "parameter count" {llength [characterise::parameter_names]} 90
set complete {}
foreach name [lreverse [characterise::parameter_names]] { lappend complete $name 1.0 deck.sp }
check "ordered" {lindex [characterise::ordered $complete] 0} vdd
check_error "ordered, one missing" {characterise::ordered [lrange $complete 3 end]} "no value for parameter*"
check_error "ordered, one twice" {characterise::ordered [list {*}$complete cs 1.0 cell.sp]} "parameter cs given twice"
check_error "ordered, one unknown" {characterise::ordered [list {*}$complete extra 1.0 cell.sp]} "unexpected parameters: extra"

# bisection with an ideal amplifier: the measured difference is ratio * amplitude + equalized difference,
# and Q is high when the difference exceeds the offset
proc run_bisection {offsets ratio equalized windows steps} {
    set state [characterise::bisect_init $windows]
    for {set i 0} {$i < $steps} {incr i} {
        set decisions [dict create]
        set differences [dict create]
        dict for {name amplitude} [trim::bisect_amplitudes $state] {
            set difference [expr {$ratio * $amplitude + $equalized}]
            dict set differences $name $difference
            dict set decisions $name [expr {$difference > [dict get $offsets $name]}]
        }
        set state [characterise::bisect_update $state $decisions $differences]
    }
    return $state
}
set offsets {a 0.005 b -0.0123 c 0.0}
set windows [dict map {name offset} $offsets {characterise::window 0 24 0.21 0.002}]
set state [run_bisection $offsets 0.21 0.002 $windows 6]
set measured [characterise::bisect_offsets $state]
check "bisect positive offset" {dict get $measured a} 0.005 0.4e-3
check "bisect negative offset" {dict get $measured b} -0.0123 0.4e-3
check "bisect zero offset" {dict get $measured c} 0.0 0.4e-3
check "bisect unbracketed none" {characterise::bisect_unbracketed $state} {}
check "step lines" {lindex [dict get [characterise::step_lines $state] a] 0} 0.21 1e-9

set outside {a 0.040 b -0.050}
set state [run_bisection $outside 0.21 0 [dict map {name offset} $outside {characterise::window 0 24 0.21 0}] 6]
check "bisect unbracketed both" {characterise::bisect_unbracketed $state} {a b}
check_error "bisect offsets unbracketed" {characterise::bisect_offsets $state} "offset of a is outside*"
set state [characterise::bisect_widen $state {a b}]
check "widened upward" {expr {[dict get $state a low] < 0.040 / 0.21 && [dict get $state a high] > 0.040 / 0.21}} 1
check "widened downward" {expr {[dict get $state b low] < -0.050 / 0.21 && [dict get $state b high] > -0.050 / 0.21}} 1
check_error "empty window" {characterise::bisect_init {a {0.1 0.1}}} "empty window*"
check_error "missing decision" {characterise::bisect_update [characterise::bisect_init {a {-1 1}}] {} {a 0}} "no probe result*"

# a step that barely reaches the input is a broken bench
set state [run_bisection {a 0.001} 0.05 0 {a {-0.1 0.1}} 6]
check_error "step lines, weak coupling" {characterise::step_lines $state} "*does not follow the step*"

check "window low end" {lindex [characterise::window 10 16 0.2 0.002] 0} -0.04 1e-12
check "window high end" {lindex [characterise::window 10 16 0.2 0.002] 1} 0.12 1e-12

# offset figures: a step of 2.5 mV a code and a shift of -20 mV with a spread of its own
set untrimmed {0.001 -0.003 0.005}
set trimmed [lmap value $untrimmed {expr {$value + 4 * 0.0025}}]
set corner [lmap value $untrimmed shift {-0.021 -0.020 -0.019} {expr {$value + $shift}}]
set figures [characterise::offset_figures $untrimmed $trimmed $corner 4]
check "offset sigma" {dict get $figures sigma} 0.004 1e-12
check "offset max" {dict get $figures max} 0.005 1e-12
check "trim step sign and size" {dict get $figures step} 0.0025 1e-12
check "shift mean" {dict get $figures shift_mean} -0.020 1e-12
check "shift sigma" {dict get $figures shift_sigma} 0.001 1e-12
check "offset max, negative largest" {dict get [characterise::offset_figures {0.001 -0.007} {0.011 0.003} {0 0} 4] max} 0.007 1e-12
check_error "offset sets unequal" {characterise::offset_figures {0.001 0.002} {0.01} {0 0} 4} "*different sizes*"

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
