#!/usr/bin/env tclsh
# block characterisation for the real-number model, run as tclsh model/characterise.tcl OUTFILE

namespace eval characterise {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # design files that a deck may need, leaves first
    variable leaf_cells {cell_array sense_amp precharge wordline_driver control_driver}

    # ngspice lines that mean a command or an analysis failed
    variable failure_pattern {^\s*Error|simulation\(s\) aborted|failed!|doAnalyses: |No circuit loaded|interrupted|Timestep too small|no such vector}

    # mismatched copies of the access device
    variable leakage_copies 64

    # amplifier offsets
    # The coupling ratio is the input step's measured difference per volt of amplitude at tt. Each
    # window is a half width in mV about a centre, and the centres at code +4 are four steps of each
    # level at tt. Eight instances a level and these steps resolve every offset to 1 mV (the untrimmed
    # one to 1.5 mV); more would take the characterisation past 1.5 CPU-minutes a corner. A window that
    # misses an offset is widened, at the cost of its steps again.
    variable offset_instances 8
    variable coupling_ratio 0.21
    variable untrimmed_span 24.0
    variable untrimmed_steps 5
    variable trimmed_centres {l 12.0 c 18.0 r 19.0}
    variable trimmed_span 8.0
    variable trimmed_steps 4
    variable corner_span 16.0
    variable corner_steps 5
    variable widen_rounds 3
    variable trim_code 4
    variable scatter_mv 1.0
    # a diode on 1 uA moves about 0.7 mV/K, so less than half of that means the temperature did not change
    variable sense_slope_v 0.3e-3

    # the two writes of share.sp, each {cycle column level_read level_written}, and the section of each row
    variable writes {
        {first t 0 3} {first m 1 2} {first b 2 1}
        {second t 3 0} {second m 2 1} {second b 1 2}
    }
    variable write_sections {first c second r}
    # a cell read off its level by more than this was not set up as the deck intends
    variable level_tolerance 20e-3
}

# the trim script's line fit, bisection step and netlist scan serve here too
source [file join $characterise::root tools trim.tcl]

# numbers

proc characterise::finite {name value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$name is not a finite number: '$value'"
    }
    return $value
}

# line change of a share at its last reading, less the drift that its last two readings show since the
# reading before the share, each reading being {time voltage}
proc characterise::settled_change {before readings} {
    lassign $before start_time start
    lassign [lindex $readings end-1] early_time early
    lassign [lindex $readings end] late_time late
    if {!($late_time > $early_time && $early_time > $start_time)} { error "readings out of order: $before $readings" }
    set drift [expr {($late - $early) / ($late_time - $early_time)}]
    expr {$late - $start - $drift * ($late_time - $start_time)}
}

# transfer ratio from two cells that share alike, one on each side of their lines, so that a change
# common to both (the word line's kick) drops out, each share being {line_change cell_swing}
proc characterise::ratio {first second} {
    lassign $first change_1 swing_1
    lassign $second change_2 swing_2
    set swing [expr {$swing_1 - $swing_2}]
    if {abs($swing) < 1e-3} { error "no difference of cell swings to share: [list $first $second]" }
    expr {($change_1 - $change_2) / $swing}
}

# shift of an amplifier node beyond the kick-free share of a cell over its group
proc characterise::kick {node vblp ratio cell} {
    expr {($node - $vblp) - $ratio * ($cell - $vblp)}
}

# level at which a group's three lines settle, from the nodes of their amplifiers and the node of the
# line that carries the cell: the cell follows that line through its access device, so the group holds
# Cs V_own + C (V_1 + V_2 + V_3) and settles at the mean plus r (V_own - mean)
proc characterise::settled {nodes own ratio} {
    if {[llength $nodes] != 3} { error "a group has three lines, not [llength $nodes]" }
    set centre [mean $nodes]
    expr {$centre + $ratio * ($own - $centre)}
}

# current from the high to the low node, over the voltage between them
proc characterise::conductance {current high low} {
    set across [expr {$high - $low}]
    if {abs($across) < 1e-4} { error "no voltage across the conductance: $high V and $low V" }
    expr {$current / $across}
}

proc characterise::mean {values} {
    if {[llength $values] == 0} { error "no values for a mean" }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    expr {$sum / [llength $values]}
}

# sample standard deviation
proc characterise::sigma {values} {
    if {[llength $values] < 2} { error "a standard deviation needs two values or more" }
    set centre [mean $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $centre) ** 2}] }
    expr {sqrt($sum / ([llength $values] - 1))}
}

proc characterise::largest_magnitude {values} {
    if {[llength $values] == 0} { error "no values to choose the largest from" }
    set largest 0.0
    foreach value $values { set largest [expr {max($largest, abs($value))}] }
    return $largest
}

# sigma of the logarithm of the copies' channel currents (total less junction), and its mean against the
# nominal device's channel current
proc characterise::leakage_spread {totals junctions nominal} {
    if {[llength $totals] != [llength $junctions]} { error "copies and their junction currents differ in number" }
    if {$nominal <= 0} { error "nominal channel current $nominal A is not positive" }
    set logs {}
    foreach total $totals junction $junctions {
        set channel [expr {$total - $junction}]
        if {$channel <= 0} { error "channel current $channel A of a copy is not positive" }
        lappend logs [expr {log($channel)}]
    }
    list [sigma $logs] [expr {[mean $logs] - log($nominal)}]
}

# the later of the winner's last rise through 90% and the loser's last fall through 10%
proc characterise::resolve_time {enable winner loser winner_end loser_end supply} {
    if {$winner_end < 0.9 * $supply || $loser_end > 0.1 * $supply} {
        error [format "latch did not resolve as driven: outputs %.3f V and %.3f V" $winner_end $loser_end]
    }
    expr {max($winner, $loser) - $enable}
}

proc characterise::trim_bits {code} {
    if {![string is integer -strict $code] || $code < -7 || $code > 7} {
        error "trim code $code is outside -7..7"
    }
    set magnitude [expr {abs($code)}]
    list [expr {$code < 0}] [expr {($magnitude >> 2) & 1}] [expr {($magnitude >> 1) & 1}] [expr {$magnitude & 1}]
}

# ngspice output of "name = value" lines, where the first value counts (a trig/targ measure adds more)

proc characterise::parse_output {lines names} {
    variable failure_pattern
    set values [dict create]
    foreach line $lines {
        if {[regexp $failure_pattern $line]} {
            error "ngspice: [string trim $line]"
        }
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> name value] && $name in $names} {
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} { error "no value for $name in the ngspice output" }
        finite $name [dict get $values $name]
    }
    return $values
}

# the lines before and after a marker line that the deck echoes
proc characterise::split_output {lines marker} {
    set index [lsearch -exact [lmap line $lines {string trim $line}] $marker]
    if {$index < 0} { error "no '$marker' line in the ngspice output" }
    list [lrange $lines 0 [expr {$index - 1}]] [lrange $lines [expr {$index + 1}] end]
}

# parameter file of one "name value deck" line a parameter

proc characterise::format_parameter {name value deck} {
    finite $name $value
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} { error "bad parameter name '$name'" }
    format "%s %.6g %s" $name $value $deck
}

proc characterise::write_parameters {path parameters} {
    set text ""
    foreach {name value deck} $parameters {
        append text [format_parameter $name $value $deck] \n
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# name to {value deck}, where every line must hold a name, a finite number and a deck, and no name twice
proc characterise::read_parameters {path} {
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set result [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[llength $line] != 3} { error "$path:$number: expected 'name value deck', got '$line'" }
        lassign $line name value deck
        finite "$path:$number $name" $value
        if {[dict exists $result $name]} { error "$path:$number: $name given twice" }
        dict set result $name [list $value $deck]
    }
    if {[dict size $result] == 0} { error "$path holds no parameters" }
    return $result
}

# offset bisection
# Each instance has a window of step amplitudes in volts. Every probe records the input difference
# measured just before SAE, and the offset is the mean of the differences on either side of the flip.
# Q high means the difference was above the offset.

proc characterise::bisect_init {windows} {
    set state [dict create]
    dict for {name window} $windows {
        lassign $window low high
        if {!($high > $low)} { error "empty window for $name: $low to $high" }
        dict set state $name [dict create low $low high $high width [expr {$high - $low}] \
                                  difference_low {} difference_high {} probes {}]
    }
    return $state
}


proc characterise::bisect_update {state decisions differences} {
    set amplitudes [trim::bisect_amplitudes $state]
    dict for {name entry} $state {
        foreach table [list $decisions $differences] {
            if {![dict exists $table $name]} { error "no probe result for $name" }
        }
        set amplitude [dict get $amplitudes $name]
        set difference [dict get $differences $name]
        dict lappend entry probes $amplitude $difference
        if {[dict get $decisions $name]} {
            dict set entry high $amplitude
            dict set entry difference_high $difference
        } else {
            dict set entry low $amplitude
            dict set entry difference_low $difference
        }
        dict set state $name $entry
    }
    return $state
}

# instances whose probes all fell on one side of the flip
proc characterise::bisect_unbracketed {state} {
    set names {}
    dict for {name entry} $state {
        if {[dict get $entry difference_low] eq "" || [dict get $entry difference_high] eq ""} {
            lappend names $name
        }
    }
    return $names
}

# a window twice as wide, from the last probe toward the side that no probe reached
proc characterise::bisect_widen {state names} {
    foreach name $names {
        set entry [dict get $state $name]
        set width [expr {2.0 * [dict get $entry width]}]
        if {[dict get $entry difference_high] eq ""} {
            dict set entry high [expr {[dict get $entry low] + $width}]
        } else {
            dict set entry low [expr {[dict get $entry high] - $width}]
        }
        dict set entry width $width
        dict set state $name $entry
    }
    return $state
}

proc characterise::bisect_offsets {state} {
    set result [dict create]
    dict for {name entry} $state {
        set low [dict get $entry difference_low]
        set high [dict get $entry difference_high]
        if {$low eq "" || $high eq ""} { error "offset of $name is outside its bisection window" }
        if {$high < $low} {
            error [format "%s flipped below a difference it did not flip at (%.2f mV against %.2f mV)" \
                       $name [expr {$high * 1e3}] [expr {$low * 1e3}]]
        }
        dict set result $name [expr {($low + $high) / 2.0}]
    }
    return $result
}


# the step's coupling of every instance, from its probes
# A slope far from the expected one, or a probe far off the line, means the step or its reading is broken.
proc characterise::step_lines {state} {
    variable coupling_ratio
    variable scatter_mv
    set result [dict create]
    dict for {name entry} $state {
        lassign [trim::line_fit [dict get $entry probes]] slope intercept miss
        if {$slope < 0.5 * $coupling_ratio || $slope > 2.0 * $coupling_ratio} {
            error [format "input difference of %s does not follow the step: %.3f V/V against %.3f" \
                       $name $slope $coupling_ratio]
        }
        if {$miss > $scatter_mv * 1e-3} {
            error [format "a probe of %s is %.2f mV off the step's line" $name [expr {$miss * 1e3}]]
        }
        dict set result $name [list $slope $intercept]
    }
    return $result
}

# amplitude window that puts the input difference within centre +- span (mV)
proc characterise::window {centre_mv span_mv slope intercept} {
    set low [expr {(($centre_mv - $span_mv) * 1e-3 - $intercept) / $slope}]
    set high [expr {(($centre_mv + $span_mv) * 1e-3 - $intercept) / $slope}]
    list $low $high
}

# the offset figures of one section level, from offsets (V) at 1.8 V and 27 C with codes 0 and +code,
# and at the corner with code 0, instance by instance
proc characterise::offset_figures {untrimmed trimmed corner code} {
    if {[llength $untrimmed] != [llength $trimmed] || [llength $untrimmed] != [llength $corner]} {
        error "offset sets of different sizes"
    }
    set steps {}
    set shifts {}
    foreach base $untrimmed moved $trimmed there $corner {
        lappend steps [expr {($moved - $base) / double($code)}]
        lappend shifts [expr {$there - $base}]
    }
    dict create sigma [sigma $untrimmed] max [largest_magnitude $untrimmed] step [mean $steps] \
        shift_mean [mean $shifts] shift_sigma [sigma $shifts]
}

# decks


# a design file is needed unless the netlist defines all of its subcircuits
proc characterise::needed {file defined} {
    foreach name [trim::defined_subckts $file] {
        if {$name ni $defined} { return 1 }
    }
    return 0
}

# the corner's models and the leaf blocks, which every deck includes by this name
proc characterise::write_corner_blocks {directory header netlist} {
    variable root
    variable leaf_cells
    set text ".include $header\n"
    if {$netlist ne ""} { append text ".include $netlist\n" }
    set defined [trim::defined_subckts $netlist]
    foreach cell $leaf_cells {
        set file [file join $root design $cell.spice]
        if {[needed $file $defined]} { append text ".include $file\n" }
    }
    set handle [open [file join $directory corner_blocks.spice] w]
    puts -nonewline $handle $text
    close $handle
}

# a deck of benches/model copied to the run folder, with $ROOT made the project's root and the design
# files that the netlist already defines left out
proc characterise::place_deck {name directory netlist} {
    variable root
    set handle [open [file join $root benches model $name]]
    set text [read $handle]
    close $handle
    set defined [trim::defined_subckts $netlist]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+\$ROOT/(\S+)} $line -> relative]} {
            set file [file join $root $relative]
            if {![needed $file $defined]} continue
            set line ".include $file"
        }
        lappend lines $line
    }
    set path [file join $directory $name]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}

proc characterise::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# batch run of one deck, with its output in a log beside it
proc characterise::run_batch {deck} {
    set log [file rootname $deck].log
    set status [catch {exec ngspice -b $deck >& $log} message]
    set handle [open $log]
    set lines [split [read $handle] \n]
    close $handle
    if {$status} {
        error "ngspice -b [file tail $deck] failed: $message (see $log)"
    }
    return $lines
}

proc characterise::leakage_copies_text {count} {
    set text "* written by model/characterise.tcl: copies of the data cell, each its own mismatch draw\n"
    set saves {}
    for {set index 1} {$index <= $count} {incr index} {
        append text "xcopy_$index VBLP wl_copies sn_$index VSS dram_cell\n"
        append text "vsn_$index sn_$index 0 0\n"
        lappend saves "i(vsn_$index)"
    }
    append text ".save [join $saves { }]\n"
    return $text
}

proc characterise::amplifier_names {} {
    variable offset_instances
    set names {}
    foreach level {l c r} {
        for {set index 0} {$index < $offset_instances} {incr index} { lappend names ${level}_$index }
    }
    return $names
}

# one SAE driver and row load for every three amplifiers, as a section has
proc characterise::amplifiers_text {} {
    variable offset_instances
    set text "* written by model/characterise.tcl: the mismatched amplifiers\n"
    for {set index 0} {$index < $offset_instances} {incr index} {
        append text "xdsae_$index sae_in sae_$index sapb_$index VDD VSS control_driver m=4\n"
        append text "xlsae_$index sae_$index sapb_$index VDD VSS row_load_ctl\n"
        foreach level {l c r} {
            set name ${level}_$index
            append text "xamp_$name t_$name c_$name sae_$index sapb_$index GEN TRIM3 TRIM2 TRIM1 TRIM0 OFF OFF OFF q_$name qb_$name VDD VSS sense_amp\n"
            append text "xpre_$name t_$name c_$name PRE PREB EQ EQB level_$level VDD VSS precharge\n"
            append text "vamp_$name amp_$name 0 0\n"
            append text "bstepp_$name stepp_$name 0 v=v(amp_$name)*v(step_wave)\n"
            append text "rstepp_$name stepp_$name stepp_${name}_in 100\n"
            append text "cstepp_$name stepp_${name}_in t_$name 1f\n"
            append text "bstepn_$name stepn_$name 0 v=-v(amp_$name)*v(step_wave)\n"
            append text "rstepn_$name stepn_$name stepn_${name}_in 100\n"
            append text "cstepn_$name stepn_${name}_in c_$name 1f\n"
        }
    }
    return $text
}

# ngspice session for the offset probes

namespace eval characterise {
    variable session {}
    variable session_log {}
    variable probe_count 0
}

proc characterise::open_session {deck} {
    variable session
    variable session_log
    set session [open [list |ngspice -p $deck 2>@1] r+]
    fconfigure $session -buffering line
    set session_log [open [file rootname $deck].log w]
    parse_output [send {set num_threads=1}] {}
}

proc characterise::send {commands} {
    variable session
    variable session_log
    puts $session $commands
    puts $session "echo @@end"
    flush $session
    set lines {}
    while {1} {
        if {[gets $session line] < 0} { error "ngspice ended unexpectedly" }
        puts $session_log $line
        if {[string match *@@end* $line] && ![string match *echo* $line]} break
        lappend lines $line
    }
    return $lines
}

proc characterise::close_session {} {
    variable session
    variable session_log
    catch {puts $session quit; flush $session}
    catch {close $session}
    catch {close $session_log}
    set session {}
}

proc characterise::set_condition {supply temperature code} {
    set commands [list "alter vdd dc = $supply" "option temp=$temperature"]
    foreach bit {3 2 1 0} value [trim_bits $code] {
        lappend commands "alter vtrim$bit dc = [expr {$value * $supply}]"
    }
    parse_output [send [join $commands \n]] {}
}

# decisions, input differences and the temperature probe from one transient at the given step amplitudes
proc characterise::probe {supply amplitudes} {
    variable probe_count
    incr probe_count
    set names [amplifier_names]
    set commands {}
    set saves {v(sense)}
    foreach name $names {
        lappend commands "alter vamp_$name dc = [dict get $amplitudes $name]"
        lappend saves v(q_$name) v(t_$name) v(c_$name)
    }
    # Q is read 8 ns after SAE as in the trim cycle, because at ss_cold section L's latch can take
    # 4 ns and a decision read earlier moves its offset. The tolerances are the defaults: at reltol=1e-4
    # and a 0.2 ns step the untrimmed offsets at ss moved by one bisection step at most.
    lappend commands "destroy all" "save [join $saves { }]" "tran 0.5n 48.1n"
    set wanted {msense}
    lappend commands "meas tran msense find v(sense) at=0.4n"
    foreach name $names {
        lappend commands "meas tran mq_$name find v(q_$name) at=48n" \
            "meas tran mt_$name find v(t_$name) at=39.95n" "meas tran mc_$name find v(c_$name) at=39.95n"
        lappend wanted mq_$name mt_$name mc_$name
    }
    set values [parse_output [send [join $commands \n]] $wanted]
    set decisions [dict create]
    set differences [dict create]
    foreach name $names {
        set q [dict get $values mq_$name]
        if {$q > 0.1 * $supply && $q < 0.9 * $supply} {
            puts stderr [format "offset probe %d: %s unresolved, Q at %.3f V" $probe_count $name $q]
        }
        dict set decisions $name [expr {$q > 0.5 * $supply}]
        dict set differences $name [expr {[dict get $values mt_$name] - [dict get $values mc_$name]}]
    }
    list $decisions $differences [dict get $values msense]
}

# bisection of every instance at once, with wider windows for unbracketed instances
proc characterise::measure_offsets {supply windows steps} {
    variable widen_rounds
    set state [bisect_init $windows]
    set sense {}
    for {set step 0} {$step < $steps} {incr step} {
        lassign [probe $supply [trim::bisect_amplitudes $state]] decisions differences sense
        set state [bisect_update $state $decisions $differences]
    }
    for {set round 0} {$round < $widen_rounds} {incr round} {
        set missing [bisect_unbracketed $state]
        if {[llength $missing] == 0} break
        puts stderr "offset windows widened: $missing"
        set state [bisect_widen $state $missing]
        set part [dict filter $state script {name entry} {expr {$name in $missing}}]
        for {set step 0} {$step < $steps} {incr step} {
            set amplitudes [dict merge [trim::bisect_amplitudes $state] [trim::bisect_amplitudes $part]]
            lassign [probe $supply $amplitudes] decisions differences sense
            set part [bisect_update $part \
                          [dict filter $decisions script {name value} {expr {$name in $missing}}] \
                          [dict filter $differences script {name value} {expr {$name in $missing}}]]
        }
        set state [dict merge $state $part]
    }
    list $state [bisect_offsets $state] $sense
}

# the benches

proc characterise::cell_parameters {directory netlist} {
    set deck [place_deck cell.sp $directory $netlist]
    set currents {}
    foreach level {0 1 2 3} {
        foreach line {vblp gnd vdd} { lappend currents "i(vsn_${level}_$line)" }
    }
    set switches {}
    foreach k {1 2 3 4 5} {
        lappend switches "v(high_$k)" "v(low_$k)" "i(vswt_$k)" "i(vref_$k)" "i(vaccess_$k)"
    }
    lassign [split_output [run_batch $deck] "@@ junction"] first second
    set values [parse_output $first [list cap_before cap_after {*}$currents {*}$switches]]
    set junction [parse_output $second $currents]

    # 10 fC into the node
    set step [expr {[dict get $values cap_after] - [dict get $values cap_before]}]
    if {$step <= 0} { error "storage node did not charge: step of $step V" }
    set result [list cs [expr {10e-15 / $step}] cell.sp]
    foreach k {1 2 3 4 5} {
        set high [dict get $values "v(high_$k)"]
        set low [dict get $values "v(low_$k)"]
        lappend result v_g_$k [expr {($high + $low) / 2.0}] cell.sp
        foreach {kind current} {swt vswt ref vref access vaccess} {
            lappend result g_${kind}_$k [conductance [dict get $values "i(${current}_$k)"] $high $low] cell.sp
        }
    }
    foreach level {0 1 2 3} {
        foreach line {vblp gnd vdd} {
            lappend result i_${level}_$line [dict get $values "i(vsn_${level}_$line)"] cell.sp
        }
    }
    foreach level {0 1 2 3} {
        foreach line {vblp gnd vdd} {
            lappend result j_${level}_$line [dict get $junction "i(vsn_${level}_$line)"] cell.sp
        }
    }
    return $result
}

proc characterise::leakage_spread_parameters {directory netlist nominal} {
    variable leakage_copies
    write_file [file join $directory access_copies.spice] [leakage_copies_text $leakage_copies]
    set deck [place_deck leakage_spread.sp $directory $netlist]
    set names {}
    for {set index 1} {$index <= $leakage_copies} {incr index} { lappend names "vsn_${index}#branch" }
    lassign [split_output [run_batch $deck] "@@ junction"] first second
    set totals [parse_output $first $names]
    set junctions [parse_output $second $names]
    set total_list [lmap name $names {dict get $totals $name}]
    set junction_list [lmap name $names {dict get $junctions $name}]
    set low [tcl::mathfunc::min {*}$total_list]
    set high [tcl::mathfunc::max {*}$total_list]
    puts stderr [format "leakage copies: channel and junction from %.4g A to %.4g A" $low $high]
    if {$high <= $low} { error "the mismatched copies of the access device do not differ" }
    lassign [leakage_spread $total_list $junction_list $nominal] sigma shift
    list leak_sigma_ln $sigma leakage_spread.sp leak_mu_ln_shift $shift leakage_spread.sp
}

proc characterise::share_parameters {directory netlist vdd} {
    set deck [place_deck share.sp $directory $netlist]
    set references {ref_l_t ref_l_c ref_c_t ref_c_c ref_r_t ref_r_c}
    set shares {data_t data_m reference_r reference_l}
    # reading times in ns, as in the deck
    set times {54.9 105 130 155}
    set names [list {*}$references data_t_far]
    foreach share $shares {
        foreach reading {cell before 50 75 100} { lappend names ${share}_$reading }
    }
    set values [parse_output [run_batch $deck] [list {*}$names {*}[cycle_measures]]]
    if {abs([dict get $values data_t_far] - [dict get $values data_t_100]) > 1e-3} {
        error [format "the bitline has not settled: %.4f V in section L, %.4f V in R" \
                   [dict get $values data_t_far] [dict get $values data_t_100]]
    }
    set result {}
    foreach parameter {r_d r_r} pair {{data_t data_m} {reference_r reference_l}} {
        set early {}
        set late {}
        foreach share $pair {
            set before [dict get $values ${share}_before]
            set swing [expr {[dict get $values ${share}_cell] - $before}]
            set readings [lmap time [lrange $times 1 end] reading {50 75 100} {list $time [dict get $values ${share}_$reading]}]
            set start [list [lindex $times 0] $before]
            lappend early [list [settled_change $start [lrange $readings 0 1]] $swing]
            lappend late [list [settled_change $start [lrange $readings 1 2]] $swing]
            puts stderr [format "%s: cell %.4f V, line %.4f V before and %.4f V after 100 ns, drift %.3f mV in the last 25 ns" \
                             $share [dict get $values ${share}_cell] $before [dict get $values ${share}_100] \
                             [expr {([dict get $values ${share}_100] - [dict get $values ${share}_75]) * 1e3}]]
        }
        set settling [ratio {*}$early]
        set settled [ratio {*}$late]
        if {abs($settled - $settling) > 0.002} {
            error [format "%s still moves after 75 ns of Signal: %.4f, then %.4f" $parameter $settling $settled]
        }
        lassign [lindex $late 0] change swing
        puts stderr [format "%s %.4f, with a common change (the row's kick) of %.1f mV" $parameter $settled \
                         [expr {($change - $settled * $swing) * 1e3}]]
        lappend result $parameter $settled share.sp
        set ratio($parameter) $settled
    }
    foreach name $references { lappend result $name [dict get $values $name] share.sp }
    lappend result {*}[cycle_parameters $values $vdd $ratio(r_d) $ratio(r_r)]
    return $result
}

proc characterise::cycle_measures {} {
    set names {}
    foreach cycle {first second} {
        foreach column {t m b} { lappend names ${cycle}_cell_$column ${cycle}_restore_$column }
        foreach section {l c r} {
            lappend names ${cycle}_dummy_$section
            foreach column {t m b} { lappend names ${cycle}_data_${section}_$column ${cycle}_reference_${section}_$column }
        }
    }
    return $names
}

proc characterise::measure {values name} {
    if {![dict exists $values $name]} { error "no value for $name" }
    dict get $values $name
}

# kicks and restored levels from the two writes, each figure the mean of the writes that give it
# A kick is taken at the level where the group's lines would settle, not at each amplifier's node,
# because at ss_cold the switches near 0.9 V leave the lines up to 75 mV apart at the sample and the
# model's ladder makes that spread itself. The two writes follow different cycles, and the amplifiers'
# state from the cycle before moves their reference nodes by up to 20 mV, so the reference kick is
# the mean of both.
proc characterise::cycle_parameters {values vdd r_d r_r} {
    variable writes
    variable write_sections
    variable level_tolerance
    set vblp [expr {$vdd / 2.0}]
    foreach write $writes {
        lassign $write cycle column read written
        set cell [measure $values ${cycle}_cell_$column]
        set level [expr {$read * $vdd / 3.0}]
        if {abs($cell - $level) > $level_tolerance} {
            error [format "cell of column %s at %.4f V, not %.4f V, as its row rises in the %s write" \
                       $column $cell $level $cycle]
        }
        set nodes [lmap section {l c r} {measure $values ${cycle}_data_${section}_$column}]
        set own [measure $values ${cycle}_data_[dict get $write_sections $cycle]_$column]
        set shift [kick [settled $nodes $own $r_d] $vblp $r_d $cell]
        lappend kicks($read) $shift
        puts stderr [format "%s write, column %s: kick %.2f mV at level %d, amplifiers %.1f mV apart" $cycle $column \
                         [expr {$shift * 1e3}] $read [expr {([tcl::mathfunc::max {*}$nodes] - [tcl::mathfunc::min {*}$nodes]) * 1e3}]]

        # a write of the wrong code lands a third of VDD away or more, while the access device's clip
        # takes level 3 down by 0.37 V at fs_cold
        set miss [expr {[measure $values ${cycle}_restore_$column] - $written * $vdd / 3.0}]
        if {abs($miss) > $vdd / 4.0} {
            error [format "the %s write left column %s %.0f mV from level %d" $cycle $column [expr {$miss * 1e3}] $written]
        }
        lappend restores($written) $miss
        puts stderr [format "%s write, column %s: level %d restored %.2f mV off" $cycle $column $written [expr {$miss * 1e3}]]
    }
    foreach section {l c r} {
        foreach cycle {first second} {
            set dummy [measure $values ${cycle}_dummy_$section]
            set nodes [lmap column {t m b} {measure $values ${cycle}_reference_${section}_$column}]
            set shift [kick [settled $nodes [measure $values ${cycle}_reference_${section}_m] $r_r] $vblp $r_r $dummy]
            lappend reference_kicks($section) $shift
            puts stderr [format "%s write, section %s: reference kick %.2f mV from a dummy at %.4f V" $cycle $section \
                             [expr {$shift * 1e3}] $dummy]
        }
    }

    set result {}
    foreach level {0 1 2 3} {
        if {![info exists kicks($level)] || ![info exists restores($level)]} { error "no write reads or restores level $level" }
        lappend result kick_$level [mean $kicks($level)] share.sp restore_$level [mean $restores($level)] share.sp
    }
    foreach section {l c r} { lappend result kick_ref_$section [mean $reference_kicks($section)] share.sp }
    return $result
}

proc characterise::wordline_parameters {directory netlist} {
    set deck [place_deck wordline.sp $directory $netlist]
    set values [parse_output [run_batch $deck] {delay rise}]
    list wl_delay [dict get $values delay] wordline.sp wl_rise [dict get $values rise] wordline.sp
}

proc characterise::latch_parameters {directory netlist vdd} {
    set deck [place_deck latch.sp $directory $netlist]
    set names {supply enable}
    foreach level {l c r} { lappend names q_$level qb_$level q_${level}_end qb_${level}_end }
    set values [parse_output [run_batch $deck] $names]
    set result {}
    foreach level {l c r} {
        set time [resolve_time [dict get $values enable] [dict get $values q_$level] [dict get $values qb_$level] \
                      [dict get $values q_${level}_end] [dict get $values qb_${level}_end] [dict get $values supply]]
        lappend result latch_$level $time latch.sp
    }
    return $result
}

proc characterise::offset_parameters {directory netlist vdd temperature} {
    variable coupling_ratio
    variable untrimmed_span
    variable untrimmed_steps
    variable trimmed_centres
    variable trimmed_span
    variable trimmed_steps
    variable corner_span
    variable corner_steps
    variable trim_code
    variable sense_slope_v

    write_file [file join $directory amplifiers.spice] [amplifiers_text]
    set deck [place_deck offset.sp $directory $netlist]
    set names [amplifier_names]
    open_session $deck
    set status [catch {
        # untrimmed at 1.8 V and 27 C
        set_condition 1.8 27 0
        set windows [dict create]
        foreach name $names {
            dict set windows $name [window 0 $untrimmed_span $coupling_ratio 0]
        }
        lassign [measure_offsets 1.8 $windows $untrimmed_steps] state untrimmed sense_nominal
        set lines [step_lines $state]

        # code +4 at 1.8 V and 27 C, which raises the offset by about four steps
        set_condition 1.8 27 $trim_code
        set windows [dict create]
        foreach name $names {
            lassign [dict get $lines $name] slope intercept
            set centre [expr {[dict get $untrimmed $name] * 1e3 + [dict get $trimmed_centres [string index $name 0]]}]
            dict set windows $name [window $centre $trimmed_span $slope $intercept]
        }
        lassign [measure_offsets 1.8 $windows $trimmed_steps] - trimmed -

        # untrimmed at the corner's supply and temperature, which at 1.8 V and 27 C is the first set
        if {$vdd == 1.8 && $temperature == 27} {
            set corner $untrimmed
        } else {
            set_condition $vdd $temperature 0
            set windows [dict create]
            foreach name $names {
                lassign [dict get $lines $name] slope intercept
                dict set windows $name [window [expr {[dict get $untrimmed $name] * 1e3}] $corner_span $slope $intercept]
            }
            lassign [measure_offsets $vdd $windows $corner_steps] - corner sense_corner
            set moved [expr {abs($sense_corner - $sense_nominal)}]
            set expected [expr {$sense_slope_v * abs($temperature - 27)}]
            puts stderr [format "temperature probe: %.4f V at 27 C, %.4f V at %s C" $sense_nominal $sense_corner $temperature]
            if {$moved < $expected} {
                error [format "the temperature probe moved %.2f mV from 27 C to %s C, so the temperature did not change" \
                           [expr {$moved * 1e3}] $temperature]
            }
        }
    } message options]
    close_session
    if {$status} { return -options $options $message }

    set result {}
    foreach level {l c r} {
        set members [lsearch -all -inline -glob $names ${level}_*]
        foreach name $members {
            puts stderr [format "offset %s: %.2f mV untrimmed, %.2f mV at code +%d, %.2f mV at the corner" $name \
                             [expr {[dict get $untrimmed $name] * 1e3}] [expr {[dict get $trimmed $name] * 1e3}] \
                             $trim_code [expr {[dict get $corner $name] * 1e3}]]
        }
        set figures [offset_figures [lmap name $members {dict get $untrimmed $name}] \
                         [lmap name $members {dict get $trimmed $name}] \
                         [lmap name $members {dict get $corner $name}] $trim_code]
        foreach {key parameter} {sigma off_sigma max off_max step trim_step shift_mean shift_mean shift_sigma shift_sigma} {
            lappend result ${parameter}_$level [dict get $figures $key] offset.sp
        }
    }
    return $result
}

# every parameter, in the order of the file
proc characterise::parameter_names {} {
    set names {vdd vpp vblp temp cs}
    foreach k {1 2 3 4 5} { lappend names v_g_$k }
    foreach kind {swt ref access} {
        foreach k {1 2 3 4 5} { lappend names g_${kind}_$k }
    }
    foreach prefix {i j} {
        foreach level {0 1 2 3} {
            foreach line {vblp gnd vdd} { lappend names ${prefix}_${level}_$line }
        }
    }
    lappend names leak_sigma_ln leak_mu_ln_shift r_d r_r ref_l_t ref_l_c ref_c_t ref_c_c ref_r_t ref_r_c
    foreach level {0 1 2 3} { lappend names kick_$level }
    lappend names kick_ref_l kick_ref_c kick_ref_r
    foreach level {0 1 2 3} { lappend names restore_$level }
    lappend names wl_delay wl_rise latch_l latch_c latch_r
    foreach level {l c r} {
        foreach figure {off_sigma off_max trim_step shift_mean shift_sigma} { lappend names ${figure}_$level }
    }
    return $names
}

proc characterise::parameter_value {parameters wanted} {
    foreach {name value deck} $parameters {
        if {$name eq $wanted} { return $value }
    }
    error "no value for parameter $wanted"
}

# the list of {name value deck} in parameter_names' order, where a name missing or given twice fails
proc characterise::ordered {parameters} {
    set table [dict create]
    foreach {name value deck} $parameters {
        if {[dict exists $table $name]} { error "parameter $name given twice" }
        dict set table $name [list $value $deck]
    }
    set result {}
    foreach name [parameter_names] {
        if {![dict exists $table $name]} { error "no value for parameter $name" }
        lappend result $name {*}[dict get $table $name]
        dict unset table $name
    }
    if {[dict size $table] > 0} { error "unexpected parameters: [dict keys $table]" }
    return $result
}

proc characterise::run {outfile} {
    foreach {key fallback} {CORNER tt PROCESS tt VDD 1.8 TEMP 27 VPP 3.3 DIR build/characterise HEADER {} NETLIST {}} {
        set value $fallback
        if {[info exists ::env(SIGNOFF_$key)] && $::env(SIGNOFF_$key) ne ""} { set value $::env(SIGNOFF_$key) }
        set setting($key) $value
    }
    file mkdir $setting(DIR)
    set directory [file normalize $setting(DIR)]
    set ::env(OMP_NUM_THREADS) 1

    # a header of the script's own, and the design's schematics, when run outside sign-off
    if {$setting(HEADER) eq ""} {
        set setting(HEADER) [file join $directory model_header.spice]
        write_file $setting(HEADER) [join [list \
            ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $setting(PROCESS)" \
            ".temp $setting(TEMP)" \
            ".param vdd=$setting(VDD) vpp=$setting(VPP)"] \n]\n
    }
    set netlist $setting(NETLIST)
    write_corner_blocks $directory $setting(HEADER) $netlist
    set vdd $setting(VDD)
    set temperature $setting(TEMP)

    set parameters [list vdd $vdd corner vpp $setting(VPP) corner vblp [expr {$vdd / 2.0}] corner temp $temperature corner]
    set cell [cell_parameters $directory $netlist]
    lappend parameters {*}$cell
    set nominal [expr {[parameter_value $cell i_0_vblp] - [parameter_value $cell j_0_vblp]}]
    lappend parameters {*}[leakage_spread_parameters $directory $netlist $nominal]
    lappend parameters {*}[share_parameters $directory $netlist $vdd]
    lappend parameters {*}[wordline_parameters $directory $netlist]
    lappend parameters {*}[latch_parameters $directory $netlist $vdd]
    lappend parameters {*}[offset_parameters $directory $netlist $vdd $temperature]

    set parameters [ordered $parameters]
    write_parameters $outfile $parameters
    foreach {name value deck} $parameters {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh model/characterise.tcl OUTFILE"
        exit 2
    }
    set outfile [file normalize [lindex $::argv 0]]
    file delete $outfile
    if {[catch {characterise::run $outfile} message]} {
        puts stderr "characterise: $message"
        file delete $outfile
        exit 1
    }
}
