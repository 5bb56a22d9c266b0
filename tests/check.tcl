# checks shared by the Tcl tests: a result against its expected value, or an error against a pattern

set passed 0
set failed 0

proc check {name script expected {tolerance {}}} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        puts "FAIL $name: error $result"
        incr failed
        return
    }
    if {$tolerance eq ""} {
        set ok [expr {$result eq $expected}]
    } else {
        set ok [expr {[string is double -strict $result] && abs($result - $expected) <= $tolerance}]
    }
    if {$ok} {
        incr passed
    } else {
        puts "FAIL $name: got $result, expected $expected"
        incr failed
    }
}

proc check_error {name script pattern} {
    global passed failed
    if {[catch {uplevel 1 $script} result] && [string match $pattern $result]} {
        incr passed
    } else {
        puts "FAIL $name: expected an error matching '$pattern', got '$result'"
        incr failed
    }
}
