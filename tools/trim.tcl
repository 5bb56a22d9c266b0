#!/usr/bin/env tclsh
# Trim search and offset measurement of the nine sense amplifiers of one column group,
# run as one ngspice session a mismatch sample.

namespace eval trim {
    variable amplifiers {L_T L_M L_B C_T C_M C_B R_T R_M R_B}
    variable sections {L C R}

    # the trim cycle's steps, as in benches/include/trim_cycle.spice
    variable step_ns 5.0
    variable start_ns 5.0
    variable isolate_step 13
    variable sense_step 14
    variable read_step 15

    # bench-only input step: applied after isolate, read just before SAE
    variable step_at_ns 1.5

    # probe slots, as in the deck: SAE fires again every slot_ns, and before each firing every node
    # on the amplifiers' side of Isolate is held at its value restore_ns before the step, taken from
    # the cycle's own firing; one cycle at a supply and temperature serves at most max_slots further
    # probes, whatever their codes. Every inner node is held, the fingers' too: without them a
    # slot's decisions differed from a fresh cycle's
    variable slot_ns 16.5
    variable restore_ns 0.1
    variable max_slots 40

    # in use: the measured cycle follows a lead trim cycle of lead_ns whose amplifiers all decide on
    # a step of lead_amplitude volts (about 50 mV at the inputs), high or low by its sign
    variable lead_ns 90.0
    variable lead_amplitude 0.3
    variable amplifier_nodes {st sc sp ft0 ft1 ft2 fc0 fc1 fc2 zt zc qm bm}
    # the latches' decisions move with the time step's tolerance: at the simulator's default of 1e-3
    # section R's untrimmed offsets came out up to 5.7 mV from those at 1e-4 and 3e-5, which agree
    # within 0.05 mV
    variable reltol 1e-4

    # ngspice lines that mean a command failed, wherever they appear in its output
    variable failure_pattern {^\s*Error|simulation\(s\) aborted|failed!|doAnalyses: |No circuit loaded|interrupted|Timestep too small}

    # measured input difference per volt of step amplitude (tt), and the bisection spans in mV;
    # each span is a half width: a candidate code is resolved to about 0.5 mV, the chosen codes'
    # residual at 1.8 V and 27 C to about 0.25 mV, at another corner to about 0.9 mV, and the
    # untrimmed offset to about 1.6 mV
    variable coupling_ratio 0.166
    variable candidate_span 8.0
    variable candidate_steps 5
    variable corner_span 30.0
    variable corner_steps 6
    variable untrimmed_span 50.0
    variable untrimmed_steps 6
    variable search_steps 4
    variable widen_rounds 3
    variable residual_limit_mv 4.0
    variable scatter_mv 2.0
    variable tran_step 1n
}

# codes

proc trim::code_bits {code} {
    if {![string is integer -strict $code] || $code < -7 || $code > 7} {
        error "trim code $code is outside -7..7"
    }
    set magnitude [expr {abs($code)}]
    list [expr {$code < 0}] [expr {($magnitude >> 2) & 1}] [expr {($magnitude >> 1) & 1}] [expr {$magnitude & 1}]
}

proc trim::format_code {code} {
    if {$code > 0} { return "+$code" }
    return $code
}

# code search: Q high at zero input means the offset is negative, so the code goes up

proc trim::search_init {names} {
    set state [dict create]
    foreach name $names { dict set state $name [list -8 8] }
    return $state
}

proc trim::search_codes {state} {
    set codes [dict create]
    dict for {name bounds} $state {
        lassign $bounds low high
        dict set codes $name [expr {($low + $high) >> 1}]
    }
    return $codes
}

proc trim::search_update {state decisions} {
    set codes [search_codes $state]
    dict for {name bounds} $state {
        lassign $bounds low high
        if {![dict exists $decisions $name]} { error "no decision for $name" }
        set middle [dict get $codes $name]
        if {[dict get $decisions $name]} {
            set low $middle
        } else {
            set high $middle
        }
        dict set state $name [list $low $high]
    }
    return $state
}

# the two codes around the flip, clamped to the trim range
proc trim::search_candidates {state} {
    set result [dict create]
    dict for {name bounds} $state {
        lassign $bounds low high
        if {$high - $low != 1} { error "search for $name did not converge: $low $high" }
        dict set result $name [list [expr {max($low, -7)}] [expr {min($high, 7)}]]
    }
    return $result
}

# offset bisection on the step amplitude; each probe records the measured input difference

# windows: amplifier name to {low high} of the step amplitude in volts
proc trim::bisect_init {windows} {
    set state [dict create]
    dict for {name window} $windows {
        lassign $window low high
        dict set state $name [dict create low $low high $high width [expr {$high - $low}] dv_low {} dv_high {} probes {}]
    }
    return $state
}

# amplifiers whose window has not bracketed the flip: every probe gave the same decision
proc trim::unbracketed {state} {
    set names {}
    dict for {name entry} $state {
        if {[dict get $entry dv_low] eq "" || [dict get $entry dv_high] eq ""} { lappend names $name }
    }
    return $names
}

# a window twice as wide, starting at the last probe, on the side that no probe reached
proc trim::bisect_widen {state names} {
    foreach name $names {
        set entry [dict get $state $name]
        set width [expr {2.0 * [dict get $entry width]}]
        if {[dict get $entry dv_high] eq ""} {
            set low [dict get $entry low]
            dict set entry high [expr {$low + $width}]
        } else {
            set high [dict get $entry high]
            dict set entry low [expr {$high - $width}]
        }
        dict set entry width $width
        dict set state $name $entry
    }
    return $state
}

# window of amplitudes that puts the measured difference within target_mv +- span_mv,
# given the difference at zero amplitude and the coupling ratio
proc trim::window {target_mv span_mv zero_v ratio} {
    set center [expr {($target_mv * 1e-3 - $zero_v) / $ratio}]
    set half [expr {$span_mv * 1e-3 / $ratio}]
    list [expr {$center - $half}] [expr {$center + $half}]
}

proc trim::bisect_amplitudes {state} {
    set result [dict create]
    dict for {name entry} $state {
        dict set result $name [expr {([dict get $entry low] + [dict get $entry high]) / 2.0}]
    }
    return $result
}

proc trim::bisect_update {state decisions differences} {
    set amplitudes [bisect_amplitudes $state]
    dict for {name entry} $state {
        foreach table [list $decisions $differences] {
            if {![dict exists $table $name]} { error "no result for $name" }
        }
        set amplitude [dict get $amplitudes $name]
        set difference [dict get $differences $name]
        dict lappend entry probes $amplitude $difference
        if {[dict get $decisions $name]} {
            dict set entry high $amplitude
            dict set entry dv_high $difference
        } else {
            dict set entry low $amplitude
            dict set entry dv_low $difference
        }
        dict set state $name $entry
    }
    return $state
}

# straight line through the probes, difference against amplitude: slope, intercept and the largest
# distance of a probe from the line
proc trim::line_fit {probes} {
    set count [expr {[llength $probes] / 2}]
    if {$count < 2} { error "too few probes for a line through the measured differences" }
    set sum_a 0.0; set sum_d 0.0; set sum_aa 0.0; set sum_ad 0.0
    foreach {amplitude difference} $probes {
        set sum_a [expr {$sum_a + $amplitude}]
        set sum_d [expr {$sum_d + $difference}]
        set sum_aa [expr {$sum_aa + $amplitude * $amplitude}]
        set sum_ad [expr {$sum_ad + $amplitude * $difference}]
    }
    set spread [expr {$count * $sum_aa - $sum_a * $sum_a}]
    if {$spread <= 0} { error "probes at one amplitude only" }
    set slope [expr {($count * $sum_ad - $sum_a * $sum_d) / $spread}]
    set intercept [expr {($sum_d - $slope * $sum_a) / $count}]
    set scatter 0.0
    foreach {amplitude difference} $probes {
        set scatter [expr {max($scatter, abs($difference - $intercept - $slope * $amplitude))}]
    }
    list $slope $intercept $scatter
}

# offset in mV from the equalized state: the line's difference midway between the last probes on
# each side of the flip, less its difference at zero amplitude. A single reading carries up to
# 1 mV of solver noise at ss_cold, so the line, not the last two readings, sets the offset; a line that does
# not rise with the coupling, or readings far off it, mean the step or its reading is broken
proc trim::bisect_offsets {state} {
    variable coupling_ratio
    variable scatter_mv
    set result [dict create]
    dict for {name entry} $state {
        set low [dict get $entry dv_low]
        set high [dict get $entry dv_high]
        if {$low eq "" || $high eq ""} {
            error [format "offset of %s is outside the bisection range (%.4f to %.4f V, last difference %s mV)" \
                       $name [dict get $entry low] [dict get $entry high] \
                       [expr {$low eq "" ? "[expr {$high * 1e3}] with Q high" : "[expr {$low * 1e3}] with Q low"}]]
        }
        lassign [line_fit [dict get $entry probes]] slope intercept scatter
        if {$slope < 0.5 * $coupling_ratio || $slope > 2.0 * $coupling_ratio} {
            error [format "measured difference of %s does not follow the step: %.3f V/V against %.3f" \
                       $name $slope $coupling_ratio]
        }
        set span 0.0
        foreach {amplitude difference} [dict get $entry probes] {
            set span [expr {max($span, abs($difference - $intercept))}]
        }
        set allowed [expr {max($scatter_mv * 1e-3, 0.02 * $span)}]
        if {$scatter > $allowed} {
            error [format "measured difference of %s is %.2f mV off the line through its probes (%.2f mV allowed)" \
                       $name [expr {$scatter * 1e3}] [expr {$allowed * 1e3}]]
        }
        set middle [expr {([dict get $entry low] + [dict get $entry high]) / 2.0}]
        dict set result $name [expr {$slope * $middle * 1e3}]
    }
    return $result
}

# results

proc trim::worst {values} {
    if {[llength $values] == 0} { error "no values to choose the worst from" }
    set worst 0.0
    foreach value $values {
        if {![string is double -strict $value]} { error "not a number: $value" }
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

proc trim::pick {low offset_low high offset_high} {
    if {abs($offset_high) <= abs($offset_low)} { return $high }
    return $low
}

proc trim::section_of {name} { string index $name 0 }

# mean step of a section's amplifiers; clamped searches (equal candidates) carry no step
proc trim::section_lsb {section candidates offsets_low offsets_high} {
    set steps {}
    dict for {name pair} $candidates {
        if {[section_of $name] ne $section} continue
        lassign $pair low high
        if {$high == $low} continue
        lappend steps [expr {([dict get $offsets_high $name] - [dict get $offsets_low $name]) / double($high - $low)}]
    }
    if {[llength $steps] == 0} { error "no trim step measured in section $section" }
    expr {[tcl::mathop::+ {*}$steps] / double([llength $steps])}
}

proc trim::misses {residuals limit} {
    set lines {}
    dict for {name value} $residuals {
        if {abs($value) > $limit} {
            lappend lines [format "miss: %s residual %.2f mV" $name $value]
        }
    }
    return $lines
}

# ngspice output: lines "@r NAME VALUE" between markers
proc trim::parse_results {lines names} {
    variable failure_pattern
    set values [dict create]
    foreach line $lines {
        if {[regexp $failure_pattern $line]} {
            error "ngspice: [string trim $line]"
        }
        if {[regexp {^@r\s+(\S+)\s+(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "garbled value for $name: $value"
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} { error "no value for $name in the ngspice output" }
    }
    return $values
}

# deck

proc trim::node_names {name} {
    lassign [split $name _] section column
    set column [string tolower $column]
    set prefix "xcolumn.x[string tolower $section].xsection"
    list "$prefix.a${column}0" "$prefix.a${column}1"
}

# every node on an amplifier's side of Isolate: its two inputs and the latch's inner nodes
proc trim::restore_nodes {} {
    variable amplifiers
    variable amplifier_nodes
    set nodes {}
    foreach name $amplifiers {
        lassign [split $name _] section column
        set prefix "xcolumn.x[string tolower $section].xsection"
        lappend nodes {*}[node_names $name]
        foreach node $amplifier_nodes {
            lappend nodes "$prefix.xsa[string tolower $column].$node"
        }
    }
    return $nodes
}

# a held source and a 0.1 ohm switch for each node, closed while the deck's restore wave is high;
# open, the switch's 1e15 ohm is below the simulator's own minimum conductance
proc trim::restore_elements {nodes} {
    set text "* written by tools/trim.tcl: the probe slots' restore of the amplifier side\n"
    append text ".model hold_switch sw vt=0.5 vh=0.2 ron=0.1 roff=1e15\n"
    set index 0
    foreach node $nodes {
        append text "v_hold$index hold$index 0 0\n"
        append text "s_hold$index $node hold$index restore 0 hold_switch\n"
        incr index
    }
    return $text
}

# times in ns of a probe in slot k (0 is the cycle's own firing): restore point, input difference, Q;
# after a lead cycle every time is one lead cycle later
proc trim::slot_times {slot {lead 0}} {
    variable lead_ns
    variable start_ns
    variable step_ns
    variable isolate_step
    variable sense_step
    variable read_step
    variable step_at_ns
    variable restore_ns
    variable slot_ns
    set shift [expr {$slot * $slot_ns}]
    set offset [expr {$lead == 0 ? 0.0 : $lead_ns}]
    set restore [expr {$offset + $start_ns + $isolate_step * $step_ns + $step_at_ns - $restore_ns}]
    set before [expr {$offset + $start_ns + $sense_step * $step_ns - 0.05 + $shift}]
    set read [expr {$offset + $start_ns + ($read_step + 1) * $step_ns - 0.5 + $shift}]
    list $restore $before $read
}

proc trim::defined_subckts {file} {
    if {$file eq ""} { return {} }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set names {}
    foreach {- name} [regexp -all -inline -line {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# the kit's header and sign-off's netlist, the design files that the netlist does not define, the plain
# trim deck and its waves, from rest or after a lead cycle
proc trim::write_deck {path header netlist root waves} {
    set deck "trim: column group trim cycle\n"
    append deck ".include $header\n"
    if {$netlist ne ""} { append deck ".include $netlist\n" }
    set defined [defined_subckts $netlist]
    foreach cell {cell_array sense_amp precharge wordline_driver control_driver section column_group} {
        set file [file join $root design $cell.spice]
        set missing 0
        foreach name [defined_subckts $file] {
            if {[lsearch -exact $defined $name] < 0} { set missing 1 }
        }
        if {$missing} { append deck ".include $file\n" }
    }
    variable reltol
    append deck ".option klu bypass=1 reltol=$reltol\n"
    append deck ".include [file join $root benches include trim_cycle.spice]\n"
    append deck ".include [file join $root benches include trim_$waves.spice]\n"
    set restore [file join [file dirname $path] restore.spice]
    append deck ".include $restore\n"
    append deck ".end\n"
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    set handle [open $restore w]
    puts -nonewline $handle [restore_elements [restore_nodes]]
    close $handle
}

# one ngspice session; it reads sign-off's start-up file like every other bench, whose
# compatibility mode and skipped model checks also cut the netlist's loading from 30 s to 5 s

proc trim::open_session {deck log lead} {
    variable session
    variable session_log
    variable session_lead
    variable run
    set session_lead $lead
    set run {}
    set session [open [list |ngspice -p $deck 2>@1] r+]
    fconfigure $session -buffering line
    set session_log [open $log w]
    foreach line [send {set num_threads=1}] {
        if {[regexp -nocase {error|interrupted|no circuit} $line]} {
            error "ngspice could not load the deck: [string trim $line]"
        }
    }
}

proc trim::send {commands} {
    variable session
    variable session_log
    puts $session $commands
    puts $session "echo @@end"
    flush $session
    set lines {}
    while {1} {
        if {[gets $session line] < 0} {
            error "ngspice ended unexpectedly"
        }
        puts $session_log $line
        if {[string match *@@end* $line] && ![string match *echo* $line]} break
        lappend lines $line
    }
    return $lines
}

proc trim::close_session {} {
    variable session
    variable session_log
    catch {puts $session quit; flush $session}
    catch {close $session}
    close $session_log
}

# ngspice output of a transient that may stop at a probe's breakpoint: a pause is not an error.
# A pause reports the breakpoint's condition, a "doAnalyses:" line whose reason may be stale
# (a pause at ss_cold read "Too many iterations without convergence", and resuming went on
# normally) and "simulation interrupted"; a failed run reads "simulation(s) aborted"
proc trim::check_run {lines} {
    variable failure_pattern
    set paused [expr {[lsearch -regexp $lines {condition met: stop}] >= 0}]
    foreach line $lines {
        if {[regexp {condition met: stop} $line]} continue
        if {$paused && [regexp {^\s*doAnalyses: |^\s*(tran )?simulation interrupted\s*$} $line]} continue
        if {[regexp $failure_pattern $line]} {
            error "ngspice: [string trim $line]"
        }
    }
    return $paused
}

# the transient in progress: its supply, temperature and lead decision, and the slot of its last probe;
# whether the session's deck has a lead cycle
namespace eval trim {
    variable run {}
    variable session_lead 0
}

# the trim pins' sources for a set of codes
proc trim::code_commands {codes supply} {
    variable amplifiers
    set commands {}
    foreach name $amplifiers {
        set lower [string tolower $name]
        foreach bit {3 2 1 0} value [code_bits [dict get $codes $name]] {
            lappend commands "alter v_trim_$lower$bit dc = [expr {$value * $supply}]"
        }
    }
    return $commands
}

# one probe with the given codes and step amplitudes; returns decisions and input differences.
# The first probe at a supply and temperature is the trim cycle's own firing; the next ones take
# the following slots of the same transient, which restore the amplifier side to the cycle's state.
# New codes are set while SAE is still high, before the restore. With lead at 1 or -1 the measured
# cycle follows a lead cycle that decided high or low, so every probe starts from the state that
# the lead decision left, as a cycle in use does; at 0 it starts from the operating point
proc trim::cycle {supply temperature vpp codes amplitudes {lead 0}} {
    variable amplifiers
    variable run
    variable max_slots
    variable tran_step
    variable lead_amplitude
    variable session_lead

    if {$lead ni {-1 0 1}} { error "lead decision $lead is not -1, 0 or 1" }
    if {($lead != 0) != $session_lead} {
        error "a probe with lead $lead on a deck whose waves have [expr {$session_lead ? {a} : {no}}] lead cycle"
    }
    set key [list $supply $temperature $vpp $lead]
    set commands {}
    foreach name $amplifiers {
        lappend commands "alter v_amp_[string tolower $name] dc = [dict get $amplitudes $name]"
    }
    if {$run ne "" && [dict get $run key] eq $key && [dict get $run slot] < $max_slots} {
        set slot [expr {[dict get $run slot] + 1}]
        lassign [slot_times $slot $lead] - - read
        lappend commands {*}[code_commands $codes $supply]
        lappend commands "delete all" "stop when time > [expr {$read + 0.1}]n" "resume"
    } else {
        set slot 0
        # sources are altered in place: a reset would reload the models, which costs more than a transient
        foreach {source value} [list v_vdd $supply v_vblp [expr {$supply / 2.0}] v_vpp $vpp] {
            lappend commands "alter $source dc = $value"
        }
        if {$lead != 0} { lappend commands "alter e_lead_base gain = [expr {$lead * $lead_amplitude}]" }
        lappend commands {*}[code_commands $codes $supply]
        lappend commands "option temp=$temperature"
        set saves [lmap node [restore_nodes] {format v(%s) $node}]
        foreach name $amplifiers { lappend saves "v(q_[string tolower $name])" }
        lappend commands "delete all" "destroy all" "save [join $saves { }]"
        lassign [slot_times 0 $lead] - - read
        lassign [slot_times $max_slots $lead] - - last
        lappend commands "stop when time > [expr {$read + 0.1}]n" "tran $tran_step [expr {$last + 0.1}]n"
    }
    check_run [send [join $commands \n]]
    dict set run key $key
    dict set run slot $slot

    lassign [slot_times $slot $lead] restore before read
    set commands {}
    set wanted {}
    foreach name $amplifiers {
        set lower [string tolower $name]
        lassign [node_names $name] true complement
        # a measure named like a node would take that node's later points in a resumed run
        lappend commands "meas tran mq_$lower find v(q_$lower) at=${read}n"
        lappend commands "meas tran mt_$lower find v($true) at=${before}n"
        lappend commands "meas tran mc_$lower find v($complement) at=${before}n"
        foreach kind {q t c} {
            lappend commands "echo @r ${kind}_$lower \$&m${kind}_$lower"
            lappend wanted ${kind}_$lower
        }
    }
    # the lead cycle's decisions, read as the measured cycle's are one lead cycle earlier
    if {$slot == 0 && $lead != 0} {
        lassign [slot_times 0] - - lead_read
        foreach name $amplifiers {
            set lower [string tolower $name]
            lappend commands "meas tran ml_$lower find v(q_$lower) at=${lead_read}n" "echo @r l_$lower \$&ml_$lower"
            lappend wanted l_$lower
        }
    }
    # the cycle's own firing gives the values that every later slot restores
    if {$slot == 0} {
        set index 0
        foreach node [restore_nodes] {
            lappend commands "meas tran mh$index find v($node) at=${restore}n" \
                "alter v_hold$index dc = \$&mh$index" "echo @r h$index \$&mh$index"
            lappend wanted h$index
            incr index
        }
    }

    set values [parse_results [send [join $commands \n]] $wanted]
    if {$slot == 0 && $lead != 0} {
        foreach name $amplifiers {
            set high [expr {[dict get $values l_[string tolower $name]] > 0.5 * $supply}]
            if {$high != ($lead > 0)} { error "lead cycle: $name did not decide [expr {$lead > 0 ? {high} : {low}}]" }
        }
    }
    set decisions [dict create]
    set differences [dict create]
    foreach name $amplifiers {
        set lower [string tolower $name]
        set q [dict get $values q_$lower]
        # a probe right at the offset can leave the latch near its metastable point when Q is read;
        # it is decided at half the supply like any other probe, and reported
        if {$q > 0.2 * $supply && $q < 0.8 * $supply} {
            puts stderr [format "unresolved: %s Q at %.3f V" $name $q]
        }
        dict set decisions $name [expr {$q > 0.5 * $supply}]
        dict set differences $name [expr {[dict get $values t_$lower] - [dict get $values c_$lower]}]
    }
    list $decisions $differences
}

proc trim::zero_amplitudes {} {
    variable amplifiers
    set result [dict create]
    foreach name $amplifiers { dict set result $name 0 }
    return $result
}

# a window that misses the flip is widened and searched again, up to widen_rounds times
proc trim::measure_offsets {supply temperature vpp codes windows steps {lead 0}} {
    variable widen_rounds
    set state [bisect_init $windows]
    for {set i 0} {$i < $steps} {incr i} {
        lassign [cycle $supply $temperature $vpp $codes [bisect_amplitudes $state] $lead] decisions differences
        set state [bisect_update $state $decisions $differences]
    }
    for {set round 0} {$round < $widen_rounds} {incr round} {
        set missing [unbracketed $state]
        if {[llength $missing] == 0} break
        puts stderr "widened: $missing"
        set state [bisect_widen $state $missing]
        set part [dict filter $state script {name entry} {expr {$name in $missing}}]
        for {set i 0} {$i < $steps} {incr i} {
            set amplitudes [dict merge [bisect_amplitudes $state] [bisect_amplitudes $part]]
            lassign [cycle $supply $temperature $vpp $codes $amplitudes $lead] decisions differences
            set part [bisect_update $part [dict filter $decisions script {name value} {expr {$name in $missing}}] \
                          [dict filter $differences script {name value} {expr {$name in $missing}}]]
        }
        set state [dict merge $state $part]
    }
    bisect_offsets $state
}

proc trim::run {} {
    variable amplifiers
    variable sections
    variable search_steps
    variable coupling_ratio
    variable candidate_span
    variable candidate_steps
    variable corner_span
    variable corner_steps
    variable untrimmed_span
    variable untrimmed_steps
    variable residual_limit_mv

    set root [file normalize [file join [file dirname [info script]] ..]]
    foreach {key fallback} {CORNER tt PROCESS tt VDD 1.8 TEMP 27 SEED 1 VPP 3.3 DIR build/trim HEADER {} NETLIST {}} {
        set value $fallback
        if {[info exists ::env(SIGNOFF_$key)]} { set value $::env(SIGNOFF_$key) }
        set setting($key) $value
    }
    file mkdir $setting(DIR)
    set directory [file normalize $setting(DIR)]

    # a header of the script's own when run outside sign-off
    if {$setting(HEADER) eq ""} {
        set setting(HEADER) [file join $directory header.spice]
        set handle [open $setting(HEADER) w]
        puts $handle ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $setting(PROCESS)_mm"
        puts $handle ".option seed=$setting(SEED) num_threads=1"
        puts $handle ".temp $setting(TEMP)"
        puts $handle ".param vdd=$setting(VDD) vpp=$setting(VPP)"
        close $handle
    }

    set deck [file join $directory trim.sp]
    write_deck $deck $setting(HEADER) $setting(NETLIST) $root rest
    open_session $deck [file join $directory ngspice.log] 0

    # search at 1.8 V and 27 C
    set state [search_init $amplifiers]
    for {set i 0} {$i < $search_steps} {incr i} {
        lassign [cycle 1.8 27 3.3 [search_codes $state] [zero_amplitudes]] decisions zero
        set state [search_update $state $decisions]
    }
    set candidates [search_candidates $state]
    puts stderr "search: $candidates"
    puts stderr "equalized differences: $zero"

    # both candidates measured, the one nearer zero kept; the upper one has a positive offset
    set codes_low [dict create]
    set codes_high [dict create]
    set windows_low [dict create]
    set windows_high [dict create]
    foreach name $amplifiers {
        lassign [dict get $candidates $name] low high
        dict set codes_low $name $low
        dict set codes_high $name $high
        if {$low == $high} {
            dict set windows_low $name [window 0 $untrimmed_span 0 $coupling_ratio]
            dict set windows_high $name [window 0 $untrimmed_span 0 $coupling_ratio]
        } else {
            dict set windows_low $name [window [expr {-$candidate_span + 1.0}] $candidate_span 0 $coupling_ratio]
            dict set windows_high $name [window [expr {$candidate_span - 1.0}] $candidate_span 0 $coupling_ratio]
        }
    }
    set offsets_high [measure_offsets 1.8 27 3.3 $codes_high $windows_high $candidate_steps]
    puts stderr "upper candidates: $offsets_high"
    set offsets_low [measure_offsets 1.8 27 3.3 $codes_low $windows_low $candidate_steps]
    puts stderr "lower candidates: $offsets_low"
    set codes [dict create]
    set residuals [dict create]
    foreach name $amplifiers {
        set code [pick [dict get $codes_low $name] [dict get $offsets_low $name] \
                      [dict get $codes_high $name] [dict get $offsets_high $name]]
        dict set codes $name $code
        set source [expr {$code == [dict get $codes_high $name] ? $offsets_high : $offsets_low}]
        dict set residuals $name [dict get $source $name]
    }

    # residual with every amplifier at its chosen code, at the corner's own supply and temperature.
    # An amplifier's step depends on the others' codes through the load they put on SAE, and each
    # candidate was measured with the others at their candidates, so the chosen set is measured again
    set nominal [expr {$setting(VDD) == 1.8 && $setting(TEMP) == 27 && $setting(VPP) == 3.3}]
    set span [expr {$nominal ? $candidate_span : $corner_span}]
    set windows [dict create]
    foreach name $amplifiers {
        dict set windows $name [window [dict get $residuals $name] $span 0 $coupling_ratio]
    }
    set residuals [measure_offsets $setting(VDD) $setting(TEMP) $setting(VPP) $codes $windows $corner_steps]
    set zero_codes [dict map {name code} $codes {expr 0}]
    set windows [dict create]
    foreach name $amplifiers {
        dict set windows $name [window 0 $untrimmed_span 0 $coupling_ratio]
    }
    set untrimmed [measure_offsets $setting(VDD) $setting(TEMP) $setting(VPP) $zero_codes $windows $untrimmed_steps]
    close_session

    # the chosen codes in use, after a lead cycle that decided high and after one that decided low,
    # at 1.8 V and 27 C only
    set in_use [dict create]
    if {$nominal} {
        set deck [file join $directory trim_lead.sp]
        write_deck $deck $setting(HEADER) $setting(NETLIST) $root lead
        open_session $deck [file join $directory ngspice_lead.log] 1
        set windows [dict create]
        foreach name $amplifiers {
            dict set windows $name [window [dict get $residuals $name] $candidate_span 0 $coupling_ratio]
        }
        foreach lead {1 -1} {
            dict set in_use $lead [measure_offsets 1.8 27 3.3 $codes $windows $corner_steps $lead]
        }
        close_session
    }

    foreach name $amplifiers {
        puts [format "code %s %s, residual %.2f mV, untrimmed %.2f mV" $name \
                  [format_code [dict get $codes $name]] [dict get $residuals $name] [dict get $untrimmed $name]]
    }
    puts [format "residual_mv = %.3f" [worst [dict values $residuals]]]
    if {$nominal} {
        foreach name $amplifiers {
            puts [format "in use %s after high %.2f mV, after low %.2f mV" $name \
                      [dict get $in_use 1 $name] [dict get $in_use -1 $name]]
        }
        puts [format "in_use_mv = %.3f" [worst [concat [dict values [dict get $in_use 1]] [dict values [dict get $in_use -1]]]]]
    }
    puts [format "untrimmed_mv = %.3f" [worst [dict values $untrimmed]]]
    foreach section $sections {
        set lsb [section_lsb $section $candidates $offsets_low $offsets_high]
        puts [format "lsb_[string tolower $section]_mv = %.3f" $lsb]
    }
    foreach line [misses $residuals $residual_limit_mv] { puts $line }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {trim::run} message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
