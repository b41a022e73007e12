# Sweep figure tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure sweeps.tcl]

# Compare numbers within a tolerance, relative above 1 and absolute below
proc Near {tolerance expected actual} {
    set expected [regexp -all -inline {[^\s{}]+} $expected]
    set actual [regexp -all -inline {[^\s{}]+} $actual]
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {[string is double -strict $e] && [string is double -strict $a]} {
            if {abs($a - $e) > $tolerance * max(1.0, abs($e))} {
                return 0
            }
        } elseif {$e ne $a} {
            return 0
        }
    }
    return 1
}
customMatch near9 [list Near 1e-9]

proc Close {expected actual} {
    expr {abs($actual - $expected) <= 1e-9 * max(1.0, abs($expected))}
}
customMatch close Close

# Band extremes

test extremes-8.1 {least on the first band point, greatest on the last} -body {
    measure::extremes {3.0e9 3.1e9 3.5e9 4.8e9 4.9e9} {-10 2 5 7 20} 3.1e9 4.8e9
} -match near9 -result {min 2 max 7 fmin_at 3.1e9 fmax_at 4.8e9}

test extremes-8.2 {least on the last band point, greatest on the first} -body {
    measure::extremes {3.0e9 3.1e9 3.5e9 4.8e9 4.9e9} {20 7 5 2 -10} 3.1e9 4.8e9
} -match near9 -result {min 2 max 7 fmin_at 4.8e9 fmax_at 3.1e9}

test extremes-8.3 {data that end below FMAX are refused} -body {
    measure::extremes {3.0e9 3.5e9 4.7e9} {1 2 3} 3.1e9 4.8e9
} -returnCodes error -match glob -result {*below FMAX*}

test extremes-8.4 {one point in the band is refused} -body {
    measure::extremes {3.0e9 4.0e9 5.0e9} {1 2 3} 3.1e9 4.8e9
} -returnCodes error -match glob -result {*1 point(s) from*}

test extremes-8.5 {frequencies that do not increase are refused} -body {
    measure::extremes {3.0e9 4.0e9 3.9e9 5.0e9} {1 2 3 4} 3.1e9 4.8e9
} -returnCodes error -match glob -result {*FREQS element 2 * does not increase*}

test extremes-8.6 {NaN value is refused} -body {
    measure::extremes {3.0e9 4.0e9 5.0e9} {1 NaN 3} 3.1e9 4.8e9
} -returnCodes error -match glob -result {*VALUES element 1 is "NaN", not a finite number}

# Value at a frequency
test value-3.1 {a grid point reads exactly} -body {
    measure::value_at {1 2 3} {10 20 40} 2
} -match close -result 20.0

test value-3.2 {between points, linear} -body {
    measure::value_at {1 2 3} {10 20 40} 2.25
} -match close -result 25.0

test value-3.3 {the ends are inside} -body {
    list [measure::value_at {1 2 3} {10 20 40} 1] [measure::value_at {1 2 3} {10 20 40} 3]
} -result {10.0 40.0}

test value-3.4 {outside the data is refused} -body {
    measure::value_at {1 2 3} {10 20 40} 3.5
} -returnCodes error -match glob -result {*outside the data*}

test value-3.5 {a falling scale is refused} -body {
    measure::value_at {3 2 1} {10 20 40} 2
} -returnCodes error -match glob -result {*does not increase*}

test value-3.6 {a garbled value is refused} -body {
    measure::value_at {1 2 3} {10 x 40} 2
} -returnCodes error -match glob -result {*not a number*}

# Boost
test boost-1.1 {gate at -0.7 times the source gives a boost of 1.7} -body {
    measure::boost {-0.7 0} {1 0}
} -match close -result 1.7

test boost-1.2 {a gate in phase with the source gives 1 - A, not 1 + A} -body {
    measure::boost {0.7 0} {1 0}
} -match close -result 0.3

test boost-1.3 {phase of the source does not matter} -body {
    measure::boost {0 -0.35} {0 0.5}
} -match close -result 1.7

test boost-1.4 {zero source is refused} -body {
    measure::boost {0.1 0} {0 0}
} -returnCodes error -match glob -result {*source phasor is zero*}

test boost-1.5 {a real number where a phasor belongs is refused} -body {
    measure::boost {0.1} {1 0}
} -returnCodes error -match glob -result {*not one complex value*}

test boost-1.6 {NaN is refused} -body {
    measure::boost {nan 0} {1 0}
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
