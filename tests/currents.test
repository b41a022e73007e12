# Current ratio tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure currents.tcl]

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

# Trim DAC

# Ideal currents for a 50 uA reference, with relative errors by code
proc DacCurrents {errors} {
    set currents {}
    for {set code 0} {$code < 16} {incr code} {
        set error 0.0
        if {[dict exists $errors $code]} {
            set error [dict get $errors $code]
        }
        lappend currents [expr {50e-6 * (8.0 + $code) / 16.0 * (1.0 + $error)}]
    }
    return $currents
}
set dac_codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

test dac_error-9.1 {ideal DAC has no error} -body {
    dict get [measure::dac_error $dac_codes [DacCurrents {}] 50e-6] error
} -match near9 -result 0

test dac_error-9.2 {worst code first, below its ideal} -body {
    measure::dac_error $dac_codes [DacCurrents {0 -0.035 15 0.03 7 0.01}] 50e-6
} -match near9 -result {error 3.5 code 0}

test dac_error-9.3 {worst code last, below its ideal} -body {
    measure::dac_error $dac_codes [DacCurrents {0 0.03 15 -0.035 7 0.01}] 50e-6
} -match near9 -result {error 3.5 code 15}

test dac_error-9.4 {codes in falling order} -body {
    measure::dac_error [lreverse $dac_codes] [lreverse [DacCurrents {3 0.02 12 -0.041}]] 50e-6
} -match near9 -result {error 4.1 code 12}

test dac_error-9.5 {missing code is refused} -body {
    measure::dac_error [lrange $dac_codes 0 14] [lrange [DacCurrents {}] 0 14] 50e-6
} -returnCodes error -match glob -result {*code 15 is missing}

test dac_error-9.6 {repeated code is refused} -body {
    measure::dac_error [lreplace $dac_codes 9 9 8] [DacCurrents {}] 50e-6
} -returnCodes error -match glob -result {*code 8 appears twice}

test dac_error-9.7 {code 16 is refused} -body {
    measure::dac_error [lreplace $dac_codes 0 0 16] [DacCurrents {}] 50e-6
} -returnCodes error -match glob -result {*code 16 is outside 0 to 15}

test dac_error-9.8 {IREF of zero is refused} -body {
    measure::dac_error $dac_codes [DacCurrents {}] 0
} -returnCodes error -match glob -result {*IREF is 0, must be positive}

test dac_error-9.9 {current with the simulator's sign is refused} -body {
    measure::dac_error $dac_codes [lreplace [DacCurrents {}] 4 4 -3.75e-5] 50e-6
} -returnCodes error -match glob -result {*ITRIM * A at code 4 is negative*}

test dac_error-9.10 {one reference a code, ratio taken code by code} -body {
    set references {}
    set currents {}
    foreach code $dac_codes {
        set reference [expr {50e-6 * (1.0 + 0.01 * ($code - 7))}]
        lappend references $reference
        lappend currents [expr {$reference * (8.0 + $code) / 16.0 * ($code == 5 ? 1.02 : 1.0)}]
    }
    measure::dac_error $dac_codes $currents $references
} -match near9 -result {error 2 code 5}

test dac_error-9.11 {reference list of the wrong length is refused} -body {
    measure::dac_error $dac_codes [DacCurrents {}] {50e-6 50e-6}
} -returnCodes error -match glob -result {*IREF has 2 values, CODES has 16}

test dac_error-9.12 {zero in the reference list is refused} -body {
    measure::dac_error $dac_codes [DacCurrents {}] [lreplace [lrepeat 16 50e-6] 3 3 0]
} -returnCodes error -match glob -result {*IREF element 3 is 0, must be positive}

test dac_error-9.13 {fractional code is refused} -body {
    measure::dac_error [lreplace $dac_codes 3 3 3.5] [DacCurrents {}] 50e-6
} -returnCodes error -match glob -result {*code "3.5" is not a whole number}

# Ratio error
test ratio-2.1 {exact ratio has no error} -body {
    dict get [measure::ratio_error {50e-6 50e-6} {50e-6 50e-6}] error
} -match close -result 0.0

test ratio-2.2 {worst element first} -body {
    set result [measure::ratio_error {48e-6 50.5e-6 50e-6} {50e-6 50e-6 50e-6}]
    format "%.6f %d" [dict get $result error] [dict get $result index]
} -result {4.000000 0}

test ratio-2.3 {worst element last} -body {
    set result [measure::ratio_error {50.5e-6 50e-6 52e-6} {50e-6 50e-6 50e-6}]
    format "%.6f %d" [dict get $result error] [dict get $result index]
} -result {4.000000 2}

test ratio-2.4 {a ratio of 2 is judged against twice the reference} -body {
    dict get [measure::ratio_error {100e-6} {50e-6} 2] error
} -match close -result 0.0

test ratio-2.5 {a current with the simulator's sign is refused} -body {
    measure::ratio_error {-50e-6} {50e-6}
} -returnCodes error -match glob -result {*positive magnitudes*}

test ratio-2.6 {unequal lengths are refused} -body {
    measure::ratio_error {50e-6 50e-6} {50e-6}
} -returnCodes error -match glob -result {*has 1 values*}

test ratio-2.7 {garbled value is refused} -body {
    measure::ratio_error {5o-6} {50e-6}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
