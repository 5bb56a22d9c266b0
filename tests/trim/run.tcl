# tests of the trim script's search, bisection and result arithmetic; no simulation is run

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tools trim.tcl]

source [file join $here .. check.tcl]

# amplifier model: offset v0 + code*lsb (mV); Q high when the input difference exceeds the offset
proc model_offset {amplifier code} {
    lassign $amplifier v0 lsb
    expr {$v0 + $code * $lsb}
}

proc run_search {amplifiers} {
    set state [trim::search_init [dict keys $amplifiers]]
    for {set i 0} {$i < 4} {incr i} {
        set decisions [dict create]
        dict for {name code} [trim::search_codes $state] {
            dict set decisions $name [expr {[model_offset [dict get $amplifiers $name] $code] < 0}]
        }
        set state [trim::search_update $state $decisions]
    }
    trim::search_candidates $state
}

# coupling: measured difference in volts = ratio * amplitude + equalized imbalance;
# offsets are counted from the equalized state
proc run_bisection {offsets_mv ratio imbalance_mv range steps} {
    set trim::coupling_ratio 0.1
    set windows [dict map {name offset} $offsets_mv {list [expr {-$range}] $range}]
    set state [trim::bisect_init $windows]
    for {set i 0} {$i < $steps} {incr i} {
        set decisions [dict create]
        set differences [dict create]
        dict for {name amplitude} [trim::bisect_amplitudes $state] {
            set difference [expr {$ratio * $amplitude + $imbalance_mv * 1e-3}]
            dict set differences $name $difference
            dict set decisions $name [expr {$difference * 1e3 - $imbalance_mv > [dict get $offsets_mv $name]}]
        }
        set state [trim::bisect_update $state $decisions $differences]
    }
    trim::bisect_offsets $state
}

# code bits, sign and magnitude
check "code +5" {trim::code_bits 5} {0 1 0 1}
check "code -3" {trim::code_bits -3} {1 0 1 1}
check "code 0" {trim::code_bits 0} {0 0 0 0}
check "code -7" {trim::code_bits -7} {1 1 1 1}
check_error "code 8" {trim::code_bits 8} "*outside*"
check_error "code garbled" {trim::code_bits 2x} "*outside*"

# search: offset -7.3 mV, 2 mV a step, flips between +3 (-1.3 mV) and +4 (+0.7 mV)
check "search negative offset" {dict get [run_search {A {-7.3 2.0}}] A} {3 4}
check "search positive offset" {dict get [run_search {A {7.3 2.0}}] A} {-4 -3}
check "search double step" {dict get [run_search {A {-7.3 4.0}}] A} {1 2}
check "search near zero" {dict get [run_search {A {0.4 2.0}}] A} {-1 0}
check "search clamped high" {dict get [run_search {A {-30.0 2.0}}] A} {7 7}
check "search clamped low" {dict get [run_search {A {30.0 2.0}}] A} {-7 -7}
check "search independent" {run_search {A {-7.3 2.0} B {7.3 2.0}}} {A {3 4} B {-4 -3}}
check "first probe is code 0" {trim::search_codes [trim::search_init {A B}]} {A 0 B 0}
check_error "search missing decision" {trim::search_update [trim::search_init {A B}] {A 1}} "no decision for B"

# bisection: offsets come back in the measured difference, to a quarter millivolt
check "bisect +3.1 mV" {dict get [run_bisection {A 3.1} 0.1 0.0 0.12 7] A} 3.1 0.25
check "bisect -3.1 mV" {dict get [run_bisection {A -3.1} 0.1 0.0 0.12 7] A} -3.1 0.25
check "bisect with imbalance" {dict get [run_bisection {A 3.1} 0.1 0.8 0.12 7] A} 3.1 0.25
check "bisect with negative imbalance" {dict get [run_bisection {A -2.0} 0.1 -2.6 0.12 7] A} -2.0 0.25
check "line intercept" {lindex [trim::line_fit {0.0 0.002 0.1 0.012 -0.05 -0.003}] 1} 0.002 1e-9
check "line slope" {lindex [trim::line_fit {0.0 0.002 0.1 0.012 -0.05 -0.003}] 0} 0.1 1e-9
check "line scatter" {lindex [trim::line_fit {0.0 0.0 0.1 0.01 0.2 0.023}] 2} 0.001 1e-6
check_error "line one probe" {trim::line_fit {0.1 0.012}} "too few*"
check_error "line one amplitude" {trim::line_fit {0.1 0.012 0.1 0.013}} "*one amplitude*"
check "bisect lower coupling" {dict get [run_bisection {A 3.1} 0.06 0.0 0.2 8] A} 3.1 0.25
check_error "bisect coupling under half" {run_bisection {A 1.0} 0.04 0.0 0.3 8} "*does not follow the step*"
check "bisect untrimmed" {dict get [run_bisection {A -21.7} 0.1 0.0 0.30 9] A} -21.7 0.25
check "bisect two amplifiers" {
    set result [run_bisection {A 2.2 B -5.0} 0.1 0.0 0.12 7]
    expr {[dict get $result A] - [dict get $result B]}
} 7.2 0.4
check "window centre" {
    lassign [trim::window 4.0 5.0 0.001 0.166] low high
    expr {($low + $high) / 2}
} 0.018072 1e-6
check "window width" {
    lassign [trim::window -4.0 5.0 -0.002 0.166] low high
    expr {$high - $low}
} 0.060241 1e-6
check "window feeds bisection" {
    set trim::coupling_ratio 0.1
    set windows [dict create A [trim::window 4.0 5.0 0.0008 0.1]]
    set state [trim::bisect_init $windows]
    for {set i 0} {$i < 6} {incr i} {
        set differences [dict map {name amplitude} [trim::bisect_amplitudes $state] {expr {0.1 * $amplitude + 0.0008}}]
        set decisions [dict map {name difference} $differences {expr {$difference * 1e3 - 0.8 > 2.3}}]
        set state [trim::bisect_update $state $decisions $differences]
    }
    dict get [trim::bisect_offsets $state] A
} 2.3 0.25
check_error "bisect outside range" {run_bisection {A 20.0} 0.1 0.0 0.12 7} "*outside the bisection range*"

# widening, through measure_offsets itself with the simulation replaced by a model amplifier:
# the measured difference is 0.1 times the step amplitude, and Q is high above the offset
proc run_widened {offsets_mv range steps rounds} {
    set ::model_offsets $offsets_mv
    rename trim::cycle trim::cycle_ngspice
    proc trim::cycle {supply temperature vpp codes amplitudes {lead 0}} {
        set decisions [dict create]
        set differences [dict create]
        dict for {name amplitude} $amplitudes {
            dict set differences $name [expr {0.1 * $amplitude}]
            dict set decisions $name [expr {0.1 * $amplitude * 1e3 > [dict get $::model_offsets $name]}]
        }
        list $decisions $differences
    }
    set trim::widen_rounds $rounds
    set trim::coupling_ratio 0.1
    set windows [dict map {name offset} $offsets_mv {list [expr {-$range}] $range}]
    set failed [catch {trim::measure_offsets 1.8 27 3.3 {} $windows $steps} result]
    rename trim::cycle {}
    rename trim::cycle_ngspice trim::cycle
    set trim::widen_rounds 3
    if {$failed} { error $result }
    return $result
}
check "unbracketed high" {
    set state [trim::bisect_init {A {-0.1 0.1} B {-0.1 0.1}}]
    set state [trim::bisect_update $state {A 0 B 1} {A 0.0 B 0.0}]
    set state [trim::bisect_update $state {A 0 B 0} {A 0.005 B -0.005}]
    trim::unbracketed $state
} A
check "widen up from last probe" {
    set state [trim::bisect_widen [trim::bisect_update [trim::bisect_init {A {-0.1 0.1}}] {A 0} {A 0.0}] A]
    list [dict get $state A low] [dict get $state A high]
} {0.0 0.4}
check "widen down from last probe" {
    set state [trim::bisect_widen [trim::bisect_update [trim::bisect_init {A {-0.1 0.1}}] {A 1} {A 0.0}] A]
    list [dict get $state A low] [dict get $state A high]
} {-0.4 0.0}
check "bisect widened above" {dict get [run_widened {A 20.0} 0.12 7 3] A} 20.0 0.5
check "bisect widened below" {dict get [run_widened {A -31.0} 0.12 7 3] A} -31.0 0.5
check "bisect widened leaves others" {
    set result [run_widened {A 2.2 B -31.0} 0.12 7 3]
    list [expr {abs([dict get $result A] - 2.2) < 0.25}] [expr {abs([dict get $result B] + 31.0) < 0.5}]
} {1 1}
check_error "bisect far outside after widening" {run_widened {A 500.0} 0.12 7 2} "*outside the bisection range*"
check "bisect inside needs no widening" {dict get [run_widened {A -4.0} 0.12 7 0] A} -4.0 0.25
check_error "bisect reading falls with the step" {
    set state [trim::bisect_init {A {-0.1 0.1}}]
    set state [trim::bisect_update $state {A 1} {A 0.004}]
    set state [trim::bisect_update $state {A 0} {A 0.006}]
    set state [trim::bisect_update $state {A 0} {A 0.007}]
    trim::bisect_offsets $state
} "*does not follow the step*"
check_error "bisect reading off the line" {
    set trim::coupling_ratio 0.166
    set state [trim::bisect_init {A {-0.1 0.1}}]
    foreach {decision difference} {0 0.0 1 0.012 0 0.0026 1 0.0045 0 0.0011} {
        set state [trim::bisect_update $state [list A $decision] [list A $difference]]
    }
    trim::bisect_offsets $state
} "*off the line*"
# readings of 0.166 V/V with 0.2 mV of alternating noise and a flip at 1.33 mV: the last two readings
# reverse, the line still gives the offset
check "bisect reversal within solver noise" {
    set trim::coupling_ratio 0.166
    set state [trim::bisect_init {A {-0.06 0.06}}]
    set noise 0.0002
    for {set i 0} {$i < 7} {incr i} {
        set amplitude [dict get [trim::bisect_amplitudes $state] A]
        set difference [expr {0.166 * $amplitude + $noise}]
        set noise [expr {-$noise}]
        set state [trim::bisect_update $state [list A [expr {0.166 * $amplitude * 1e3 > 1.33}]] [list A $difference]]
    }
    dict get [trim::bisect_offsets $state] A
} 1.33 0.25
check_error "bisect missing result" {trim::bisect_update [trim::bisect_init {A {-0.1 0.1} B {-0.1 0.1}}] {A 1 B 0} {A 0.001}} "no result for B"

# worst absolute value, in both orders
check "worst negative last" {trim::worst {1.2 -3.4}} 3.4
check "worst negative first" {trim::worst {-3.4 1.2}} 3.4
check "worst positive last" {trim::worst {-1.0 3.5}} 3.5
check "worst positive first" {trim::worst {3.5 -1.0}} 3.5
check_error "worst garbled" {trim::worst {1.0 abc}} "not a number*"
check_error "worst empty" {trim::worst {}} "no values*"

# nearer code of the two candidates
check "pick upper" {trim::pick 3 -1.5 4 0.7} 4
check "pick lower" {trim::pick 3 -0.6 4 1.9} 3
check "pick lower, negative codes" {trim::pick -4 -0.2 -3 2.5} -4

# trim step of a section, clamped amplifiers left out
check "section step" {
    trim::section_lsb L {L_T {1 2} L_M {0 1} L_B {7 7} C_T {0 1}} \
        {L_T -1.0 L_M -2.0 L_B 9.0 C_T -5.0} {L_T 2.0 L_M 1.6 L_B 9.0 C_T 5.0}
} 3.3 1e-9
check_error "section step missing" {trim::section_lsb R {L_T {1 2}} {L_T -1.0} {L_T 2.0}} "no trim step*"

# misses beyond 4 mV, either sign
check "misses" {trim::misses {L_T 1.0 R_T 4.6 C_B -4.2} 4.0} {{miss: R_T residual 4.60 mV} {miss: C_B residual -4.20 mV}}
check "no misses" {trim::misses {L_T 1.0 R_T -3.9} 4.0} {}

# ngspice output
check "parse" {trim::parse_results {{ngspice 3 -> echo} {@r q_l_t 1.79} {@r t_l_t 7.2e-01}} {q_l_t t_l_t}} {q_l_t 1.79 t_l_t 7.2e-01}
check_error "parse missing" {trim::parse_results {{@r q_l_t 1.79}} {q_l_t t_l_t}} "no value for t_l_t*"
check_error "parse garbled" {trim::parse_results {{@r q_l_t 1.7.9}} {q_l_t}} "garbled*"
check_error "parse nan" {trim::parse_results {{@r q_l_t nan}} {q_l_t}} "garbled*"
check_error "parse error line" {trim::parse_results {{Error: no such vector as v(q_l_t).} {@r q_l_t 1.79}} {q_l_t}} "ngspice*"
check_error "parse failed measure" {trim::parse_results {{ meas tran q_l_t find v(q_l_t) at=74.1n failed!} {@r q_l_t 1.79}} {q_l_t}} "ngspice*"

# probe slots: restore point 0.1 ns before the step, difference 0.05 ns before SAE, Q 0.5 ns before SAE falls
check "slot 0 times" {trim::slot_times 0} {71.4 74.95 84.5}
check "slot 2 times" {trim::slot_times 2} {71.4 107.95 117.5}
check "slot 0 times after a lead cycle" {trim::slot_times 0 1} {161.4 164.95 174.5}
check "slot 2 times after a lead cycle" {trim::slot_times 2 -1} {161.4 197.95 207.5}
check_error "lead decision outside" {trim::cycle 1.8 27 3.3 {} {} 2} "lead decision 2*"
check_error "lead on a deck without a lead cycle" {set trim::session_lead 0; trim::cycle 1.8 27 3.3 {} {} 1} "*have no lead cycle"
check_error "no lead on a deck with a lead cycle" {set trim::session_lead 1; trim::cycle 1.8 27 3.3 {} {} 0} "*have a lead cycle"
set trim::session_lead 0
check "restored nodes" {llength [trim::restore_nodes]} 135
check "first restored nodes" {lrange [trim::restore_nodes] 0 2} \
    {xcolumn.xl.xsection.at0 xcolumn.xl.xsection.at1 xcolumn.xl.xsection.xsat.st}
check "last restored node" {lindex [trim::restore_nodes] end} xcolumn.xr.xsection.xsab.bm
check "restore elements" {lrange [split [trim::restore_elements {n1 n2}] \n] 2 5} \
    {{v_hold0 hold0 0 0} {s_hold0 n1 hold0 restore 0 hold_switch} {v_hold1 hold1 0 0} {s_hold1 n2 hold1 restore 0 hold_switch}}

# trim pins of a set of codes, sign bit first, at the supply
check "code commands" {lrange [trim::code_commands {L_T -3 L_M 0 L_B 0 C_T 0 C_M 0 C_B 0 R_T 0 R_M 0 R_B 4} 1.8] 0 3} \
    {{alter v_trim_l_t3 dc = 1.8} {alter v_trim_l_t2 dc = 0.0} {alter v_trim_l_t1 dc = 1.8} {alter v_trim_l_t0 dc = 1.8}}
check "code commands last amplifier" {lrange [trim::code_commands {L_T -3 L_M 0 L_B 0 C_T 0 C_M 0 C_B 0 R_T 0 R_M 0 R_B 4} 1.62] end-3 end} \
    {{alter v_trim_r_b3 dc = 0.0} {alter v_trim_r_b2 dc = 1.62} {alter v_trim_r_b1 dc = 0.0} {alter v_trim_r_b0 dc = 0.0}}
check_error "code commands missing amplifier" {trim::code_commands {L_T 1} 1.8} "*L_M*"

# a transient that stops at a probe's breakpoint, and one that fails
check "run paused" {trim::check_run {{145: condition met: stop  when time > 7.46e-08} {doAnalyses: pause requested} {tran simulation interrupted}}} 1
check "run paused, stale reason" {trim::check_run {{145: condition met: stop  when time > 7.46e-08} {doAnalyses: Too many iterations without convergence} {} {tran simulation interrupted}}} 1
check "run ended" {trim::check_run {{No. of Data Rows : 40}}} 0
check_error "run aborted" {trim::check_run {{doAnalyses: TRAN:  Timestep too small; time = 6e-08} {tran simulation(s) aborted}}} "ngspice*"
check_error "run aborted at a pause" {trim::check_run {{145: condition met: stop  when time > 7.46e-08} {doAnalyses: Too many iterations without convergence} {tran simulation(s) aborted}}} "ngspice*"
check_error "interrupted without a pause" {trim::check_run {{doAnalyses: Too many iterations without convergence} {tran simulation interrupted}}} "ngspice*"
check_error "run error" {trim::check_run {{145: condition met: stop  when time > 7.46e-08} {doAnalyses: pause requested} {Error: no such vector}}} "ngspice*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
