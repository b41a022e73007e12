# Step response measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]

proc Near {tolerance expected actual} {
    expr {abs($actual - $expected) <= $tolerance * max(1.0, abs($expected))}
}
customMatch percent [list Near 0.01]

# Sample a step response from 0 to 200 ns, step at 50 ns, 0.1 ns apart
proc Wave {body} {
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        lappend times $t
        lappend values [apply [list t $body] $t]
    }
    return [list $times $values]
}

# First order, tau 5 ns, 0.4 V to 0.5 V: no overshoot, 2% after tau ln 50
proc FirstOrder {from to} {
    return [Wave [string map [list FROM $from TO $to] {
        expr {$t < 50e-9 ? FROM : TO + (FROM - TO) * exp(-($t - 50e-9) / 5e-9)}
    }]]
}

# Second order, zeta 0.5, wn 1 rad/ns: overshoot exp(-pi zeta / sqrt(1 - zeta^2)) = 16.3%
proc SecondOrder {from to} {
    return [Wave [string map [list FROM $from TO $to] {
        expr {$t < 50e-9 ? FROM : TO + (FROM - TO) * exp(-0.5e9 * ($t - 50e-9))
            * (cos(0.8660254e9 * ($t - 50e-9)) + 0.5 / 0.8660254 * sin(0.8660254e9 * ($t - 50e-9)))}
    }]]
}

test step-1.1 {a first-order rise has no overshoot} -body {
    lassign [FirstOrder 0.4 0.5] times values
    expr {[dict get [measure::step_response $times $values 50e-9 10e-9] overshoot_pct] < 1e-6}
} -result 1

test step-1.2 {a first-order rise settles to 2% after tau ln 50} -body {
    lassign [FirstOrder 0.4 0.5] times values
    dict get [measure::step_response $times $values 50e-9 10e-9] settling
} -match percent -result [expr {5e-9 * log(50.0)}]

test step-1.3 {a first-order fall settles the same} -body {
    lassign [FirstOrder 0.5 0.4] times values
    dict get [measure::step_response $times $values 50e-9 10e-9] settling
} -match percent -result [expr {5e-9 * log(50.0)}]

test step-1.4 {the step keeps its sign} -body {
    lassign [FirstOrder 0.5 0.4] times values
    dict get [measure::step_response $times $values 50e-9 10e-9] step
} -match percent -result -0.1

test step-2.1 {a second-order rise at zeta 0.5 overshoots 16.3%} -body {
    lassign [SecondOrder 0.4 0.5] times values
    dict get [measure::step_response $times $values 50e-9 10e-9] overshoot_pct
} -match percent -result [expr {100.0 * exp(-acos(-1.0) * 0.5 / sqrt(0.75))}]

test step-2.2 {a second-order fall overshoots below, by the same share} -body {
    lassign [SecondOrder 0.5 0.4] times values
    dict get [measure::step_response $times $values 50e-9 10e-9] overshoot_pct
} -match percent -result [expr {100.0 * exp(-acos(-1.0) * 0.5 / sqrt(0.75))}]

test step-2.3 {a ringing response settles later than its first crossing} -body {
    lassign [SecondOrder 0.4 0.5] times values
    set settling [dict get [measure::step_response $times $values 50e-9 10e-9] settling]
    expr {$settling > 6e-9 && $settling < 9e-9}
} -result 1

test step-3.1 {a response still moving at the end fails} -body {
    lassign [Wave {expr {$t < 50e-9 ? 0.4 : 0.5 - 0.1 * exp(-($t - 50e-9) / 100e-9)}}] times values
    measure::step_response $times $values 50e-9 10e-9
} -returnCodes error -match glob -result {*has not settled*}

test step-3.2 {no step fails} -body {
    lassign [Wave {expr {0.4}}] times values
    measure::step_response $times $values 50e-9 10e-9
} -returnCodes error -match glob -result {*no step*}

test step-3.3 {a NaN fails} -body {
    lassign [FirstOrder 0.4 0.5] times values
    lset values 700 nan
    measure::step_response $times $values 50e-9 10e-9
} -returnCodes error -match glob -result {*not a finite number*}

test step-3.4 {unsorted times fail} -body {
    lassign [FirstOrder 0.4 0.5] times values
    lset times 700 [lindex $times 698]
    measure::step_response $times $values 50e-9 10e-9
} -returnCodes error -match glob -result {*does not increase*}

test step-3.5 {a step outside the data fails} -body {
    lassign [FirstOrder 0.4 0.5] times values
    measure::step_response $times $values 250e-9 10e-9
} -returnCodes error -match glob -result {*does not fit the data*}

test step-3.6 {empty data fail} -body {
    measure::step_response {} {} 50e-9 10e-9
} -returnCodes error -match glob -result {*at least 10*}

cleanupTests
